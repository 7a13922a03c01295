`timescale 1ns/1ps

module sequencer_tb;

  logic        rst_n, por_n, zcd;
  logic [3:0]  below, above;
  logic [4:0]  tm;
  logic        en_p1, en_p2, en_n1, en_n2, oxp, oxn, atest_drive, atest_level;
  logic [3:0]  brp, brn;
  logic [7:0]  tap_select;
  logic [23:0] observed;

  sequencer dut (.*);

  // bit order of benches/sequencer_cosim.v
  assign observed = {atest_level, atest_drive, tap_select, oxn, oxp, brn, brp, en_n2, en_n1, en_p2, en_p1};

  integer failures = 0;
  integer unknown_outputs = 0;
  integer checks = 0;
  integer steps = 0;
  integer listed = 0;
  integer max_listed = 50;

  // reset test
  task automatic expect_known(input string label);
    integer bit_index;
    for (bit_index = 0; bit_index < 24; bit_index++)
      if (observed[bit_index] !== 1'b0 && observed[bit_index] !== 1'b1) begin
        unknown_outputs++;
        $display("unknown %s output bit %0d is %b", label, bit_index, observed[bit_index]);
      end
  endtask

  task automatic power_up;
    rst_n = 1'bx;
    por_n = 1'b0;
    zcd   = 1'bx;
    below = 'x;
    above = 'x;
    tm    = 'x;
    #5 expect_known("power-up");

    zcd = 1'b0;
    #5 zcd = 1'b1;
    #5 expect_known("power-up, zcd moving");

    // TM is tied or driven by the tester whenever the pin reset lets it be decoded
    rst_n = 1'b0;
    tm    = '0;
    #5 por_n = 1'b1;
    #5 expect_known("pin reset, comparators unknown");
    zcd = 1'b0;
    #5 expect_known("pin reset, comparators unknown, zcd moving");

    tm = 'x;
    #5 rst_n = 1'b1;
    #5 expect_known("released, TM unknown");
  endtask

  task automatic reset_in_run;
    below = 'x;
    above = 'x;
    #3 rst_n = 1'b0;
    tm = '0;
    #1 expect_known("pin reset in a run");
    rst_n = 1'bx;
    tm    = 'x;
    por_n = 1'b0;
    #1 expect_known("power-on reset in a run");
  endtask

  // vectors from the reference model
  task automatic run_vectors(input string path);
    integer handle, count;
    logic [15:0] word;
    logic [23:0] expected;
    string tag;

    handle = $fopen(path, "r");
    if (handle == 0) begin
      $display("error: cannot open %s", path);
      $finish;
    end
    while (!$feof(handle)) begin
      count = $fscanf(handle, "%h %h %s\n", word, expected, tag);
      if (count != 3) begin
        if (!$feof(handle)) begin
          $display("error: unreadable vector after step %0d", steps);
          $finish;
        end
      end else begin
        rst_n = word[0];
        por_n = word[15];
        below = word[5:2];
        above = word[9:6];
        tm    = word[14:10];
        #20 zcd = word[1];
        #20;
        steps++;
        checks++;
        if (observed !== expected) begin
          failures++;
          if (listed < max_listed) begin
            listed++;
            $display("miss %s expected %h observed %h", tag, expected, observed);
          end
        end
      end
    end
    $fclose(handle);
  endtask

  // directed cases of the spare-half rules, checked as properties of the outputs, apart from the reference
  // model's vectors (which carry the same cases worked by hand); below and above in the order P1, P2, N1, STO
  localparam logic [3:0] P1 = 4'b0001, P2 = 4'b0010, N1 = 4'b0100, STO = 4'b1000, ALL = 4'b1111;
  localparam integer RUN_HOLD = 8;
  localparam integer SYNC = 2;  // crossings from a BELOW sample to its request

  task automatic step_crossing(input logic [3:0] low_levels, input logic [3:0] high_levels);
    below = low_levels;
    above = high_levels;
    #20 zcd = !zcd;
    #20;
    steps++;
  endtask

  task automatic restart;
    rst_n = 1'b0;
    por_n = 1'b1;
    tm    = '0;
    below = '0;
    above = '0;
    #20 zcd = 1'b0;
    #20 rst_n = 1'b1;
    #20;
  endtask

  task automatic expect_that(input string label, input logic holds);
    checks++;
    if (holds !== 1'b1) begin
      failures++;
      if (listed < max_listed) begin
        listed++;
        $display("miss directed %s", label);
      end
    end
  endtask

  // the enable of an output, and the ox output of the half decided at the latest crossing
  function automatic logic enabled(input logic [3:0] wanted);
    return |(wanted & {en_n2, en_n1, en_p2, en_p1});
  endfunction

  function automatic logic decided_run();
    return zcd ? oxn : oxp;
  endfunction

  // a run entered on a half of the given sign with every output above; the other polarity's output then
  // asks alone, and must be served within RUN_HOLD crossings of its request
  task automatic lone_request_in_run(input string label, input logic negative_first, input logic [3:0] lone);
    integer count, served;
    logic ended;
    restart();
    if (negative_first) begin
      step_crossing('0, ALL & ~P1);  // VOUTP1 keeps its reset request and takes the first positive half
      step_crossing('0, ALL);
    end else
      step_crossing('0, ALL);
    step_crossing('0, ALL);
    expect_that({label, ": a run starts on the spare half"}, decided_run());
    step_crossing(lone, ALL & ~lone);
    served = -1;
    ended = 1'b0;
    for (count = 1; count <= SYNC + RUN_HOLD + 4 && served < 0; count++) begin
      step_crossing('0, ALL & ~lone);
      if (enabled(lone))
        served = count;
      else if (ended)
        // once the run has ended, no run is decided while the request waits
        expect_that({label, ": no run re-entered while the request waits"}, !decided_run());
      ended |= !decided_run();
    end
    expect_that({label, ": the lone request is served within the run hold"},
                served > 0 && served <= SYNC + RUN_HOLD);
  endtask

  task automatic directed_rules;
    integer count;
    logic seen;

    // fill: VOUTP2 cleared and left inside its window while VOUTP1 sits above and the negatives ask
    restart();
    step_crossing('0, P1 | P2);
    seen = 1'b0;
    for (count = 0; count < 4; count++) begin
      step_crossing('0, P1);
      seen |= !zcd && en_p2;
    end
    expect_that("fill_positive: a positive spare half charges VOUTP2", seen);

    // fill: VSTO cleared and left inside its window while VOUTN1 sits above and the positives ask
    restart();
    step_crossing('0, N1 | STO);
    seen = 1'b0;
    for (count = 0; count < 4; count++) begin
      step_crossing('0, N1);
      seen |= zcd && en_n2;
    end
    expect_that("fill_negative: a negative spare half charges VSTO", seen);

    // a lone request of the other polarity arriving during a run
    lone_request_in_run("n1_in_positive_run", 1'b0, N1);
    lone_request_in_run("p2_in_negative_run", 1'b1, P2);
    lone_request_in_run("p1_in_negative_run", 1'b1, P1);
    // the restart half cannot reach VOUTP1, so the negative spare half after it must stay out of a run
    lone_request_in_run("p1_in_positive_run", 1'b0, P1);

    // a lone request holds the run, a second one ends it at the crossing where it is latched
    restart();
    step_crossing('0, ALL);
    step_crossing('0, ALL);
    step_crossing('0, ALL);
    step_crossing(STO, ALL & ~STO);
    for (count = 0; count < SYNC; count++) begin
      step_crossing('0, ALL & ~STO);
      expect_that("two_requests_end_run: a lone request holds the run", decided_run());
    end
    step_crossing(P2, ALL & ~STO & ~P2);
    step_crossing('0, ALL & ~STO & ~P2);
    expect_that("two_requests_end_run: the run holds until the second request", decided_run());
    step_crossing('0, ALL & ~STO & ~P2);
    expect_that("two_requests_end_run: the second request ends the run", !decided_run());
  endtask

  initial begin
    string path;
    if (!$value$plusargs("vectors=%s", path)) begin
      $display("error: no +vectors=FILE");
      $finish;
    end

    power_up();
    run_vectors(path);
    directed_rules();
    reset_in_run();

    $display("summary failures=%0d unknown_outputs=%0d checks=%0d", failures, unknown_outputs, checks);
    $finish;
  end

endmodule
