module sequencer (
    input  logic       rst_n,
    input  logic       por_n,
    input  logic       zcd,
    input  logic [3:0] below,
    input  logic [3:0] above,
    input  logic [4:0] tm,
    output logic       en_p1,
    output logic       en_p2,
    output logic       en_n1,
    output logic       en_n2,
    output logic [3:0] brp,
    output logic [3:0] brn,
    output logic       oxp,
    output logic       oxn,
    output logic [7:0] tap_select,
    output logic       atest_drive,
    output logic       atest_level
);

  // held in reset by the pin and by the power-on reset until VDD and the rails are valid
  logic reset_n;
  assign reset_n = rst_n & por_n;

  // action codes, equal to the branch that the following half selects
  localparam logic [1:0] HIGH      = 2'd0;
  localparam logic [1:0] LOW       = 2'd1;
  localparam logic [1:0] FREE      = 2'd2;
  localparam logic [1:0] FREEWHEEL = 2'd3;

  // crossings that a run lasts once MOX has closed, unless two outputs request
  localparam int RUN_HOLD = 8;
  localparam logic [2:0] RUN_FULL = RUN_HOLD - 1;

  // outputs that a half starting from an empty tank can charge (bit order of below)
  localparam logic [3:0] AFTER_FREEWHEEL = 4'b0010;

  // both-edge flip-flops
  // Every crossing is an active edge, so each stage is a rising and a falling flop whose
  // xor is the stage value. Only one of the pair changes at a time, so the xor is clean.
  logic [7:0] first_rise, first_fall, second_rise, second_fall;
  logic [3:0] request_rise, request_fall;
  logic [7:0] first, second;
  logic [3:0] request, request_next;

  assign first        = first_rise ^ first_fall;
  assign second       = second_rise ^ second_fall;
  assign request      = request_rise ^ request_fall;
  // A request sets from the second flip-flop and clears from the first: the first has a whole
  // half to resolve before the next crossing samples the action, and an output above its high
  // tap then takes one half less.
  assign request_next = (request | second[3:0]) & ~first[7:4];

  always_ff @(posedge zcd or negedge reset_n) begin
    if (!reset_n) begin
      first_rise   <= '0;
      second_rise  <= '0;
      request_rise <= 4'b1111;
    end else begin
      first_rise   <= {above, below} ^ first_fall;
      second_rise  <= first ^ second_fall;
      request_rise <= request_next ^ request_fall;
    end
  end

  always_ff @(negedge zcd or negedge reset_n) begin
    if (!reset_n) begin
      first_fall   <= '0;
      second_fall  <= '0;
      request_fall <= '0;
    end else begin
      first_fall   <= {above, below} ^ first_rise;
      second_fall  <= first ^ second_rise;
      request_fall <= request_next ^ request_rise;
    end
  end

  // halves of the run that ends with the latest half decided, less one, held at RUN_HOLD - 1
  logic [2:0] run_halves_rise, run_halves_fall, run_halves;
  logic       run_held;

  assign run_halves = run_halves_rise ^ run_halves_fall;
  assign run_held   = run_halves != RUN_FULL;

  // action table
  function automatic logic reachable(input logic [1:0] output_index, input logic [1:0] previous);
    return previous != FREEWHEEL || AFTER_FREEWHEEL[output_index];
  endfunction

  // alternation, pairing and reachability among the wanted outputs
  function automatic logic [1:0] charge(
      input logic       negative,
      input logic [1:0] previous,
      input logic       high,
      input logic       low,
      input logic       alternate
  );
    logic [1:0] choice, other;
    logic [1:0] high_index, low_index;

    high_index = negative ? 2'd2 : 2'd0;
    low_index  = negative ? 2'd3 : 2'd1;
    if (high && low) begin
      if (!negative)
        choice = alternate ? HIGH : LOW;
      else
        choice = (previous == HIGH || previous == FREE) ? HIGH : LOW;
      other = (choice == HIGH) ? LOW : HIGH;
      if (reachable(choice == HIGH ? high_index : low_index, previous))
        return choice;
      if (reachable(other == HIGH ? high_index : low_index, previous))
        return other;
      return FREE;
    end
    if (reachable(high ? high_index : low_index, previous))
      return high ? HIGH : LOW;
    return FREE;
  endfunction

  function automatic logic [1:0] decide(
      input logic       negative,
      input logic [1:0] previous,
      input logic [3:0] word,
      input logic [3:0] above_sample,
      input logic       held,
      input logic       alternate
  );
    logic       high, low, fill_high, fill_low, several;

    high      = negative ? word[2] : word[0];
    low       = negative ? word[3] : word[1];
    fill_high = negative ? !above_sample[2] : !above_sample[0];
    fill_low  = negative ? !above_sample[3] : !above_sample[1];
    several   = (word & (word - 4'd1)) != 4'b0000;

    // run hold
    if (previous == FREEWHEEL && held && !several)
      return FREEWHEEL;

    if (high || low)
      return charge(negative, previous, high, low, alternate);

    // fill
    if (fill_high || fill_low)
      return charge(negative, previous, fill_high, fill_low, alternate);

    // both above: a run only while nothing is requested
    return word == 4'b0000 ? FREEWHEEL : FREE;
  endfunction

  logic [1:0] action_positive, action_negative;
  logic [1:0] next_positive, next_negative;
  logic       alternate;
  logic [2:0] run_halves_next_rise, run_halves_next_fall;

  // ABOVE from the first flip-flop, as for the request clear
  assign next_negative = decide(1'b1, action_positive, request_next, first[7:4], run_held, alternate);
  assign next_positive = decide(1'b0, action_negative, request_next, first[7:4], run_held, alternate);

  // run length
  assign run_halves_next_rise = (next_negative == FREEWHEEL && action_positive == FREEWHEEL)
                                ? (run_held ? run_halves + 3'd1 : run_halves) : 3'd0;
  assign run_halves_next_fall = (next_positive == FREEWHEEL && action_negative == FREEWHEEL)
                                ? (run_held ? run_halves + 3'd1 : run_halves) : 3'd0;

  always_ff @(posedge zcd or negedge reset_n) begin
    if (!reset_n)
      run_halves_rise <= '0;
    else
      run_halves_rise <= run_halves_next_rise ^ run_halves_fall;
  end

  always_ff @(negedge zcd or negedge reset_n) begin
    if (!reset_n)
      run_halves_fall <= '0;
    else
      run_halves_fall <= run_halves_next_fall ^ run_halves_rise;
  end

  logic       run_en_p1, run_en_p2, run_en_n1, run_en_n2, run_oxp, run_oxn;
  logic [3:0] run_brp, run_brn;

  // rising crossing: the coming negative half
  always_ff @(posedge zcd or negedge reset_n) begin
    if (!reset_n) begin
      action_negative <= FREE;
      run_en_n1       <= 1'b0;
      run_en_n2       <= 1'b0;
      run_oxn         <= 1'b0;
      run_brn         <= 4'b0100;
    end else begin
      action_negative <= next_negative;
      run_en_n1       <= next_negative == HIGH;
      run_en_n2       <= next_negative == LOW;
      run_oxn         <= next_negative == FREEWHEEL;
      run_brn         <= 4'b0001 << action_positive;
    end
  end

  // falling crossing: the coming positive half
  always_ff @(negedge zcd or negedge reset_n) begin
    if (!reset_n) begin
      action_positive <= FREE;
      alternate       <= 1'b0;
      run_en_p1       <= 1'b0;
      run_en_p2       <= 1'b0;
      run_oxp         <= 1'b0;
      run_brp         <= 4'b0100;
    end else begin
      action_positive <= next_positive;
      if (next_positive == HIGH || next_positive == LOW)
        alternate <= next_positive == LOW;
      run_en_p1       <= next_positive == HIGH;
      run_en_p2       <= next_positive == LOW;
      run_oxp         <= next_positive == FREEWHEEL;
      run_brp         <= 4'b0001 << action_negative;
    end
  end

  // production test mode
  // TM is taken only while RST_N holds the sequencer in reset and VDD is valid, so a code on the
  // pins can never force a switch while the tank is driven and the sequencer runs.
  logic       testing, select_level, select_tap;
  logic [2:0] index;
  logic [7:0] levels;

  assign testing      = !rst_n && por_n;
  assign select_level = testing && tm >= 5'd8 && tm <= 5'd15;
  assign select_tap   = testing && tm >= 5'd16 && tm <= 5'd23;
  assign index        = tm[2:0];

  // BELOW then ABOVE, and the low then the high tap, of VOUTP1, VOUTP2, VOUTN1 and VSTO
  assign levels = {above[3], below[3], above[2], below[2], above[1], below[1], above[0], below[0]};

  assign en_p1       = run_en_p1 || (testing && tm == 5'd1);
  assign en_p2       = run_en_p2 || (testing && tm == 5'd2);
  assign en_n1       = run_en_n1 || (testing && tm == 5'd3);
  assign en_n2       = run_en_n2 || (testing && tm == 5'd4);
  assign oxp         = run_oxp || (testing && tm == 5'd5);
  assign oxn         = run_oxn || (testing && tm == 5'd5);
  assign brp         = run_brp;
  assign brn         = run_brn;
  assign atest_drive = select_level;
  assign atest_level = select_level && levels[index];
  assign tap_select  = select_tap ? 8'b1 << index : 8'b0;

endmodule
