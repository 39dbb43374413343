// ==============================================================================
// model_tb.sv
// Model calibration at 27 C, output at three temperatures, shutdown trips
// ==============================================================================
`timescale 1ns / 1ps
module kaht_model_tb;
  localparam int unsigned DONE_CYCLES = 200;
  localparam real TRIP_STEP_K = 0.02;
  localparam real TRIP_SETTLE_NS = 60000.0;

  real        vdd = 1.8;
  real        vss = 0.0;
  real        iref = 10.0e-6;
  real        iref_at[0:2];
  logic       en = 1'b0;
  logic       por_n = 1'b0;
  logic       clk = 1'b0;
  logic [1:0] th = 2'd2;
  logic [5:0] trim;
  logic [1:0] tsd_th;
  logic       cal, half, cmp_clk, cmp, done, trip, hot;
  real        outp, outn;

  kaht_ctrl ctrl (
      .clk(clk), .en(en), .por_n(por_n), .cmp(cmp), .trip(trip), .th(th), .trim(trim), .cal(cal), .half(half),
      .cmp_clk(cmp_clk), .done(done), .hot(hot), .tsd_th(tsd_th)
  );

  kaht_model model (
      .vdd(vdd), .vss(vss), .iref(iref), .cal(cal), .half(half), .b5(trim[5]), .b4(trim[4]), .b3(trim[3]),
      .b2(trim[2]), .b1(trim[1]), .b0(trim[0]), .cmp_clk(cmp_clk), .en(en), .th1(tsd_th[1]), .th0(tsd_th[0]),
      .hys(hot), .cmp(cmp), .trip(trip), .outp(outp), .outn(outn)
  );

  // 100 kHz
  always #5000 clk = ~clk;

  task automatic read_at(input int index, input real temperature, input string name);
    model.temp_c = temperature;
    iref = iref_at[index];
    model.update();
    #200000;
    $display("model_v_%s_mv = %.6f", name, (outp - outn) * 1.0e3);
  endtask

  // iref between the fitted temperatures, straight lines through them
  function automatic real iref_between(input real temperature);
    if (temperature < 27.0) return iref_at[0] + (iref_at[1] - iref_at[0]) * (temperature + 40.0) / 67.0;
    return iref_at[1] + (iref_at[2] - iref_at[1]) * (temperature - 27.0) / 98.0;
  endfunction

  task automatic hold_at(input real temperature);
    model.temp_c = temperature;
    iref = iref_between(temperature);
    model.update();
    #(TRIP_SETTLE_NS);
  endtask

  // The die warms from 6 K below the setting in 0.02 K steps, each held for ten settling time constants; the
  // trip is read halfway between the last step with trip low and the first with it high.
  task automatic trip_at(input int setting);
    real temperature;
    real nominal;
    hold_at(27.0);
    th = setting[1:0];
    #(TRIP_SETTLE_NS);
    nominal = 95.0 + 10.0 * setting;
    temperature = nominal - 6.0;
    hold_at(temperature);
    while (!trip && temperature < nominal + 15.0) begin
      temperature += TRIP_STEP_K;
      hold_at(temperature);
    end
    if (!trip) begin
      $display("error: the model did not trip at setting %0d below %.1f C", setting, temperature);
      $finish;
    end
    $display("model_trip_c_%0d = %.4f", setting, temperature - TRIP_STEP_K / 2.0);
  endtask

  initial begin
    // after the model's own declarations have taken their defaults
    #1;
`include "model_fit.svh"
    model.temp_c = 27.0;
    iref = iref_at[1];
    model.update();

    // ---- calibration at 27 C ------------------------------------------------------------------------------
    #50000 por_n = 1'b1;
    #50000 en = 1'b1;
    for (int cycle = 0; cycle < DONE_CYCLES && !done; cycle++) @(posedge clk);
    if (!done) begin
      $display("error: the controller did not finish in %0d cycles", DONE_CYCLES);
      $finish;
    end
    $display("code = %0d", trim);

    // ---- output with the code held ------------------------------------------------------------------------
    read_at(0, -40.0, "m40");
    read_at(1, 27.0, "27");
    read_at(2, 125.0, "125");

    // ---- shutdown trips ----------------------------------------------------------------------------------
    for (int setting = 0; setting < 4; setting++) trip_at(setting);
    $finish;
  end
endmodule
