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
    output logic       oxn
);

  // held in reset by the pin and by the power-on reset until VDD and the rails are valid
  logic reset_n;
  assign reset_n = rst_n & por_n;

  // action codes, equal to the branch that the following half selects
  localparam logic [1:0] HIGH  = 2'd0;
  localparam logic [1:0] LOW   = 2'd1;
  localparam logic [1:0] FREE  = 2'd2;
  localparam logic [1:0] DWELL = 2'd3;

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
  assign request_next = (request | second[3:0]) & ~second[7:4];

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

  // action table
  // A half with no request of its polarity is free. It begins with a dwell (MOX closed for a
  // fixed time at its crossing) after a 2.2 V half and whenever nothing at all is requested,
  // so that the tank takes in less power in the halves that follow.
  function automatic logic [1:0] decide(
      input logic       negative,
      input logic [1:0] previous,
      input logic [3:0] word,
      input logic       alternate
  );
    logic high, low;

    high = negative ? word[2] : word[0];
    low  = negative ? word[3] : word[1];

    if (high && low) begin
      if (!negative)
        return alternate ? HIGH : LOW;
      return previous == LOW ? LOW : HIGH;
    end
    if (high)
      return HIGH;
    if (low)
      return LOW;
    if (previous == HIGH || word == 4'b0000)
      return DWELL;
    return FREE;
  endfunction

  logic [1:0] action_positive, action_negative;
  logic [1:0] next_positive, next_negative;
  logic       alternate;

  assign next_negative = decide(1'b1, action_positive, request_next, alternate);
  assign next_positive = decide(1'b0, action_negative, request_next, alternate);

  // rising crossing: the coming negative half
  always_ff @(posedge zcd or negedge reset_n) begin
    if (!reset_n) begin
      action_negative <= FREE;
      en_n1           <= 1'b0;
      en_n2           <= 1'b0;
      oxn             <= 1'b0;
      brn             <= 4'b0100;
    end else begin
      action_negative <= next_negative;
      en_n1           <= next_negative == HIGH;
      en_n2           <= next_negative == LOW;
      oxn             <= next_negative == DWELL;
      brn             <= 4'b0001 << action_positive;
    end
  end

  // falling crossing: the coming positive half
  always_ff @(negedge zcd or negedge reset_n) begin
    if (!reset_n) begin
      action_positive <= FREE;
      alternate       <= 1'b0;
      en_p1           <= 1'b0;
      en_p2           <= 1'b0;
      oxp             <= 1'b0;
      brp             <= 4'b0100;
    end else begin
      action_positive <= next_positive;
      if (next_positive == HIGH || next_positive == LOW)
        alternate <= next_positive == LOW;
      en_p1 <= next_positive == HIGH;
      en_p2 <= next_positive == LOW;
      oxp   <= next_positive == DWELL;
      brp   <= 4'b0001 << action_negative;
    end
  end

endmodule
