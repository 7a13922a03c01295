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

  initial begin
    string path;
    if (!$value$plusargs("vectors=%s", path)) begin
      $display("error: no +vectors=FILE");
      $finish;
    end

    power_up();
    run_vectors(path);
    reset_in_run();

    $display("summary failures=%0d unknown_outputs=%0d checks=%0d", failures, unknown_outputs, checks);
    $finish;
  end

endmodule
