// ==============================================================================
// kaht_ctrl_cosim.v
// kaht_ctrl with one input and one output vector for d_cosim
// ==============================================================================
// Named .v because ngspice vlnggen names its library after the first .v file. d_cosim maps the first node
// of an instance's bracket list to the vector's top bit: [clk en cmp] and
// [b5 b4 b3 b2 b1 b0 cal half cmp_clk done].
`timescale 1ns / 1ps
module kaht_ctrl_cosim (
    input  logic [2:0] din,
    output logic [9:0] dout
);
  logic [5:0] trim;
  logic cal, half, cmp_clk, done;
  kaht_ctrl u_ctrl (
      .clk(din[2]),
      .en(din[1]),
      .cmp(din[0]),
      .trim(trim),
      .cal(cal),
      .half(half),
      .cmp_clk(cmp_clk),
      .done(done)
  );
  assign dout = {trim, cal, half, cmp_clk, done};
endmodule
