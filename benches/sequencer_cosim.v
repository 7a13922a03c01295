// ngspice can step back by up to one analog step after a digital event, and the Icarus shim reports
// any step back longer than one tick as an error, so the tick is a whole nanosecond.
`timescale 1ns/1ns

// din  [0] rst_n, [1] zcd, [5:2] below, [9:6] above, [14:10] tm, [15] por_n
// dout [0] en_p1, [1] en_p2, [2] en_n1, [3] en_n2, [7:4] brp, [11:8] brn, [12] oxp, [13] oxn,
//      [21:14] tap_select, [22] atest_drive, [23] atest_level
module sequencer_cosim (
    input  wire [15:0] din,
    output wire [23:0] dout
);

  // A comparator output still between the bridge's thresholds at a crossing reaches Icarus as x.
  // A flip-flop resolves such a level to 0 or 1; here each input bit keeps its last defined value,
  // so no x enters the both-edge flip-flops, where it would stay until the next reset.
  reg [15:0] held;
  integer i;
  always @(din)
    for (i = 0; i < 16; i = i + 1)
      if (din[i] === 1'b0 || din[i] === 1'b1) held[i] = din[i];

  sequencer core (
      .rst_n      (held[0]),
      .por_n      (held[15]),
      .zcd        (held[1]),
      .below      (held[5:2]),
      .above      (held[9:6]),
      .tm         (held[14:10]),
      .en_p1      (dout[0]),
      .en_p2      (dout[1]),
      .en_n1      (dout[2]),
      .en_n2      (dout[3]),
      .brp        (dout[7:4]),
      .brn        (dout[11:8]),
      .oxp        (dout[12]),
      .oxn        (dout[13]),
      .tap_select (dout[21:14]),
      .atest_drive(dout[22]),
      .atest_level(dout[23])
  );

endmodule
