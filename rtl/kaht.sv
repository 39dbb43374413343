// ==============================================================================
// kaht.sv
// Kaht for the chip's simulation: controller and model
// ==============================================================================
`timescale 1ns / 1ps
module kaht (
    input  real        vdd,
    input  real        vss,
    input  real        iref,
    input  logic       clk,
    input  logic       en,
    input  logic       por_n,
    input  logic [1:0] th,
    output logic       done,
    output logic       hot,
    output real        outp,
    output real        outn
);
  logic [5:0] trim;
  logic [1:0] tsd_th;
  logic       cal, half, cmp_clk, cmp, trip;

  kaht_ctrl ctrl (
      .clk    (clk),
      .en     (en),
      .por_n  (por_n),
      .cmp    (cmp),
      .trip   (trip),
      .th     (th),
      .trim   (trim),
      .cal    (cal),
      .half   (half),
      .cmp_clk(cmp_clk),
      .done   (done),
      .hot    (hot),
      .tsd_th (tsd_th)
  );

  kaht_model model (
      .vdd    (vdd),
      .vss    (vss),
      .iref   (iref),
      .cal    (cal),
      .half   (half),
      .b5     (trim[5]),
      .b4     (trim[4]),
      .b3     (trim[3]),
      .b2     (trim[2]),
      .b1     (trim[1]),
      .b0     (trim[0]),
      .cmp_clk(cmp_clk),
      .en     (en),
      .th1    (tsd_th[1]),
      .th0    (tsd_th[0]),
      .hys    (hot),
      .cmp    (cmp),
      .trip   (trip),
      .outp   (outp),
      .outn   (outn)
  );
endmodule
