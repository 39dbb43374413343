// ==============================================================================
// kaht_ctrl_cosim.v
// kaht_ctrl with one input and one output vector for d_cosim
// ==============================================================================
// Named .v because ngspice vlnggen names its library after the first .v file. d_cosim maps the first node
// of an instance's bracket list to the vector's top bit: [clk en por_n cmp trip th1 th0] and
// [b5 b4 b3 b2 b1 b0 cal half cmp_clk done hot tsd_th1 tsd_th0].
`timescale 1ns / 1ps
module kaht_ctrl_cosim (
    input  logic [6:0]  din,
    output logic [12:0] dout
);
  logic [5:0] trim;
  logic [1:0] tsd_th;
  logic cal, half, cmp_clk, done, hot;
  kaht_ctrl u_ctrl (
      .clk(din[6]),
      .en(din[5]),
      .por_n(din[4]),
      .cmp(din[3]),
      .trip(din[2]),
      .th(din[1:0]),
      .trim(trim),
      .cal(cal),
      .half(half),
      .cmp_clk(cmp_clk),
      .done(done),
      .hot(hot),
      .tsd_th(tsd_th)
  );
  assign dout = {trim, cal, half, cmp_clk, done, hot, tsd_th};
endmodule
