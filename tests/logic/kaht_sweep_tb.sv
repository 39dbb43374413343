// ==============================================================================
// kaht_sweep_tb.sv
// Calibration draws of the controller around the sensor model
// ==============================================================================
`timescale 1ns / 1ps
module kaht_sweep_tb;
  localparam realtime CLOCK_PERIOD = 10us;
  localparam int TIMEOUT_CYCLES = 100;
  localparam int RESET_CYCLES = 3;
  localparam int CODES = 64;

  real vdd = 1.8;
  real vss = 0.0;
  real iref = 10.0e-6;
  logic clk = 1'b0;
  logic en = 1'b0;
  logic por_n = 1'b0;
  logic [1:0] th = 2'd0;
  logic hot;
  logic cmp;
  logic [5:0] trim;
  logic cal, half, cmp_clk, done;
  real outp, outn;

  int cycles = 0;
  int strobes = 0;
  int draws = 0;

  kaht dut (.*);

  // the controller's side, read inside the sensor
  assign trim    = dut.trim;
  assign cal     = dut.cal;
  assign half    = dut.half;
  assign cmp_clk = dut.cmp_clk;
  assign cmp     = dut.cmp;

  // ---- clock and counters ---------------------------------------------------------------------------------
  always #(CLOCK_PERIOD / 2) clk = ~clk;

  always @(posedge clk) cycles++;
  always @(posedge cmp_clk) strobes++;

  // ---- one draw -------------------------------------------------------------------------------------------
  // en is held low while the model takes the draw's values, then one whole search runs. A line of the draws
  // file holds draw, seed, temp_c, offset_mv, cmp_offset_mv, step_mv, half_lsb and noise_mv, then the 64 values
  // of inl_lsb. A result line holds draw, done_cycle, strobes, code and residual_mv, with done_cycle -1 when
  // done did not rise within the time-out.
  task automatic run_draw(input int draws_file, input int results_file, input int draw, input int seed,
                          input real temp_c, input real offset_mv, input real cmp_offset_mv,
                          input real step_mv, input real half_lsb, input real noise_mv);
    real value;
    int  done_cycle;

    en = 1'b0;
    dut.model.temp_c = temp_c;
    dut.model.offset_mv = offset_mv;
    dut.model.cmp_offset_mv = cmp_offset_mv;
    dut.model.step_mv = step_mv;
    dut.model.half_lsb = half_lsb;
    dut.model.noise_mv = noise_mv;
    dut.model.seed = seed;

    // The draw's offset and step are those of its corner at the corner's temperature, so the model's own
    // drift of the offset and scaling of the step over temperature are held at none.
    dut.model.offset_drift_m40_mv = 0.0;
    dut.model.offset_drift_125_mv = 0.0;
    dut.model.step_scale_m40 = 1.0;
    dut.model.step_scale_125 = 1.0;

    for (int code = 0; code < CODES; code++) begin
      if ($fscanf(draws_file, "%f", value) != 1)
        $fatal(1, "sweep bench: draw %0d has fewer than %0d inl_lsb values", draw, CODES);
      dut.model.inl_lsb[code] = value;
    end
    dut.model.update();

    repeat (RESET_CYCLES) @(negedge clk);
    #(CLOCK_PERIOD / 4);
    cycles = 0;
    strobes = 0;
    en = 1'b1;

    while (!done && cycles < TIMEOUT_CYCLES) @(negedge clk);
    done_cycle = done ? cycles : -1;
    $fdisplay(results_file, "%0d %0d %0d %0d %.6f", draw, done_cycle, strobes, trim, dut.model.residual_mv());
  endtask

  // ---- draws ----------------------------------------------------------------------------------------------
  initial begin
    string draws_path, results_path;
    int draws_file, results_file, fields, draw, seed;
    real temp_c, offset_mv, cmp_offset_mv, step_mv, half_lsb, noise_mv;

    if (!$value$plusargs("draws=%s", draws_path)) $fatal(1, "sweep bench: no +draws=FILE");
    if (!$value$plusargs("results=%s", results_path)) $fatal(1, "sweep bench: no +results=FILE");
    draws_file = $fopen(draws_path, "r");
    if (draws_file == 0) $fatal(1, "sweep bench: cannot read %s", draws_path);
    results_file = $fopen(results_path, "w");
    if (results_file == 0) $fatal(1, "sweep bench: cannot write %s", results_path);

    repeat (RESET_CYCLES) @(negedge clk);
    por_n = 1'b1;

    forever begin
      fields = $fscanf(draws_file, "%d %d %f %f %f %f %f %f", draw, seed, temp_c, offset_mv, cmp_offset_mv,
                       step_mv, half_lsb, noise_mv);
      if (fields <= 0 && $feof(draws_file)) break;
      if (fields != 8) $fatal(1, "sweep bench: line %0d of %s unread (%0d fields)", draws + 1, draws_path, fields);
      run_draw(draws_file, results_file, draw, seed, temp_c, offset_mv, cmp_offset_mv, step_mv, half_lsb,
               noise_mv);
      draws++;
    end

    en = 1'b0;
    $fclose(draws_file);
    $fclose(results_file);
    if (draws == 0) $fatal(1, "sweep bench: no draw in %s", draws_path);
    $display("draws = %0d", draws);
    $display("tau_us = %g", dut.model.tau_us);
    $finish;
  end
endmodule
