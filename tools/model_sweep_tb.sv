// ==============================================================================
// model_sweep_tb.sv
// Model output over temperature with a code held
// ==============================================================================
`timescale 1ns / 1ps
module kaht_model_sweep_tb;
  localparam int unsigned MAX_POINTS = 64;
  localparam int unsigned SETTLE_NS = 200000;

  real        vdd = 1.8;
  real        vss = 0.0;
  real        iref = 10.0e-6;
  real        iref_at[0:2];                      // fitted at -40, 27 and 125 C
  real        temperature[0:MAX_POINTS-1];
  int         points = 0;
  logic [5:0] code = 6'd32;
  logic       cal = 1'b1;
  logic       half = 1'b1;
  logic       cmp_clk = 1'b0;
  logic       en = 1'b1;
  logic [1:0] th = 2'd2;
  logic       hys = 1'b0;
  logic       cmp, trip;
  real        outp, outn;

  kaht_model model (
      .vdd(vdd), .vss(vss), .iref(iref), .cal(cal), .half(half), .b5(code[5]), .b4(code[4]), .b3(code[3]),
      .b2(code[2]), .b1(code[1]), .b0(code[0]), .cmp_clk(cmp_clk), .en(en), .th1(th[1]), .th0(th[0]),
      .hys(hys), .cmp(cmp), .trip(trip), .outp(outp), .outn(outn)
  );

  initial begin
    // after the model's own declarations have taken their defaults
    #1;
`include "model_fit.svh"
`include "model_sweep.svh"
    if (points < 1 || points > MAX_POINTS) begin
      $display("error: %0d temperatures, 1 to %0d allowed", points, MAX_POINTS);
      $finish;
    end

    // ---- code held, inputs on the emitters --------------------------------------------------------------
    cal  = 1'b0;
    half = 1'b0;
    $display("code = %0d", code);
    for (int i = 0; i < points; i++) begin
      model.temp_c = temperature[i];
      iref = model.over_temperature(iref_at[0], iref_at[1], iref_at[2], temperature[i]);
      model.update();
      #(SETTLE_NS);
      $display("point %.3f %.9f", temperature[i], (outp - outn) * 1.0e3);
    end
    $finish;
  end
endmodule
