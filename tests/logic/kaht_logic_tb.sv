// ==============================================================================
// kaht_logic_tb.sv
// Self-checking controller bench around the sensor model
// ==============================================================================
`timescale 1ns / 1ps
module kaht_logic_tb;
  localparam realtime CLOCK_PERIOD = 10us;
  localparam int PLANNED_CYCLES = 2 + 16 + 6 * (4 + 1) + 4 + 4;
  localparam int BUDGET_CYCLES = 60;
  localparam int TIMEOUT_CYCLES = 100;
  localparam int HOLD_CYCLES = 5;
  localparam int SETTLE_CYCLES = 4;
  localparam int NOISE_SEED = 20261225;
  localparam real NOISE_MV = 0.033;
  localparam real NOISE_SIGMAS = 4.5;

  real vdd = 1.8;
  real vss = 0.0;
  real iref = 10.0e-6;
  logic clk = 1'b0;
  logic clock_on = 1'b1;
  logic en = 1'b0;
  logic por_n = 1'b0;
  logic [1:0] th = 2'd0;
  logic cmp;
  logic [5:0] trim;
  logic [1:0] tsd_th;
  logic cal, half, cmp_clk, done, hot, trip;
  real outp, outn;

  int failures = 0;
  int checks = 0;
  int hot_checks = 0;
  int hot_failures = 0;
  int searches = 0;
  int cycles = 0;
  int strobes = 0;
  int done_cycle = -1;

  kaht dut (.*);

  // the controller's side, read inside the sensor
  assign trim    = dut.trim;
  assign cal     = dut.cal;
  assign half    = dut.half;
  assign cmp_clk = dut.cmp_clk;
  assign cmp     = dut.cmp;
  assign tsd_th  = dut.tsd_th;
  assign trip    = dut.trip;

  // ---- clock and counters ---------------------------------------------------------------------------------
  // clock_on low holds clk at its present level, as a stopped oscillator would.
  always begin
    #(CLOCK_PERIOD / 2);
    if (clock_on) clk = ~clk;
  end

  always @(posedge clk) cycles++;
  always @(posedge cmp_clk) strobes++;
  always @(posedge done) if (done_cycle < 0) done_cycle = cycles;

  // ---- checks ---------------------------------------------------------------------------------------------
  task automatic check(input bit passed, input string what);
    checks++;
    if (!passed) begin
      failures++;
      $display("FAIL at %.1f us: %s", $realtime / 1.0e3, what);
    end
  endtask

  task automatic check_hot(input bit passed, input string what);
    hot_checks++;
    if (!passed) hot_failures++;
    check(passed, what);
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real residual_at(input int code);
    return dut.model.offset_mv + dut.model.trim_mv(6'(code), 1'b0);
  endfunction

  function automatic real largest_dnl_lsb();
    real largest = 0.0;
    for (int code = 1; code < 64; code++) begin
      real dnl = magnitude(dut.model.inl_lsb[code] - dut.model.inl_lsb[code-1]);
      if (dnl > largest) largest = dnl;
    end
    return largest;
  endfunction

  // The search keeps the residual within (-h, 1 - h + DNL] steps, h the half-step, and a code other than the
  // one with the smallest |residual| is accepted only within the DNL and the half-step's distance from 0.5.
  // The output's settling after four cycles widens both bounds. Noise of at most n on one decision moves that
  // decision's threshold by n and the chosen code's |residual| by up to 2n against the ideal code's.
  task automatic check_result(input string label, input real noise_mv);
    int  found = int'(trim);
    int  ideal = 0;
    real step = dut.model.step_mv * iref / 10.0e-6;
    real half_step = dut.model.half_lsb;
    real dnl = largest_dnl_lsb();
    real settle_lsb = 32.0 * $exp(-SETTLE_CYCLES * CLOCK_PERIOD / (dut.model.tau_us * 1.0e3));
    real residual = residual_at(found);
    real code_margin, residual_bound;

    for (int code = 1; code < 64; code++)
      if (magnitude(residual_at(code)) < magnitude(residual_at(ideal))) ideal = code;

    code_margin = (magnitude(2.0 * half_step - 1.0) + dnl + settle_lsb) * step + 2.0 * noise_mv + 1.0e-9;
    residual_bound = ((half_step > 0.5 ? half_step : 1.0 - half_step) + dnl + settle_lsb) * step + noise_mv
                   + 1.0e-9;

    check(magnitude(residual) <= magnitude(residual_at(ideal)) + code_margin,
          $sformatf("%s: offset %.4f mV, code %0d (residual %.4f mV), ideal %0d (residual %.4f mV)", label,
                    dut.model.offset_mv, found, residual, ideal, residual_at(ideal)));

    if ((ideal == 0 || ideal == 63) && magnitude(residual_at(ideal)) > residual_bound)
      check(found == ideal, $sformatf("%s: offset %.4f mV beyond the range, code %0d, not the end code %0d",
                                      label, dut.model.offset_mv, found, ideal));
    else
      check(magnitude(residual) <= residual_bound,
            $sformatf("%s: offset %.4f mV, residual %.4f mV above %.4f mV", label, dut.model.offset_mv,
                      residual, residual_bound));

    check(done_cycle == PLANNED_CYCLES,
          $sformatf("%s: done on clock edge %0d, planned %0d", label, done_cycle, PLANNED_CYCLES));
    check(strobes == 6, $sformatf("%s: %0d comparator strobes, not 6", label, strobes));
    check(cal == 1'b0 && half == 1'b0, $sformatf("%s: cal %b half %b at done", label, cal, half));
  endtask

  task automatic check_reset_values(input string label);
    check(trim == 6'd32 && cal && half && !cmp_clk && !done,
          $sformatf("%s: trim %0d cal %b half %b cmp_clk %b done %b after en fell", label, trim, cal, half,
                    cmp_clk, done));
  endtask

  // ---- sequences ------------------------------------------------------------------------------------------
  task automatic wait_cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  // en falls, the model takes its new offset, and en rises a quarter period after a falling clock edge.
  task automatic start_search(input real offset_mv);
    en = 1'b0;
    wait_cycles(3);
    dut.model.offset_mv = offset_mv;
    dut.model.update();
    @(negedge clk);
    #(CLOCK_PERIOD / 4);
    cycles = 0;
    strobes = 0;
    done_cycle = -1;
    en = 1'b1;
    searches++;
  endtask

  task automatic finish_search(input string label, input real noise_mv);
    int   waited = 0;
    logic [5:0] code;
    while (!done && waited < TIMEOUT_CYCLES) begin
      @(negedge clk);
      waited++;
    end
    check(done, $sformatf("%s: no done within %0d cycles", label, TIMEOUT_CYCLES));
    if (!done) return;
    check_result(label, noise_mv);

    code = trim;
    wait_cycles(HOLD_CYCLES);
    check(trim == code && done, $sformatf("%s: code or done not held after done", label));
  endtask

  task automatic search(input string label, input real offset_mv, input real noise_mv);
    start_search(offset_mv);
    finish_search(label, noise_mv);
  endtask

  // Offsets from -36 to +36 steps in quarter steps: zero, every code's centre and every tie between two codes
  // (odd multiples of half a step and whole steps), the range's ends and beyond them.
  task automatic sweep(input string label, input int stride);
    real step = dut.model.step_mv;
    for (int quarter = -144; quarter <= 144; quarter += stride)
      search($sformatf("%s, %0d/4 step", label, quarter), quarter * step / 4.0, 0.0);
  endtask

  task automatic set_dac(input real step_mv, input real half_lsb);
    dut.model.step_mv = step_mv;
    dut.model.half_lsb = half_lsb;
    for (int code = 0; code < 64; code++) dut.model.inl_lsb[code] = 0.0;
  endtask

  // en falls some cycles into a search, or at the next strobe after them, and a fresh search follows.
  task automatic drop_en(input int cycle, input bit at_strobe, input real first_mv, input real second_mv);
    string label = $sformatf("en dropped at cycle %0d%s", cycle, at_strobe ? " and a strobe" : "");
    start_search(first_mv);
    wait_cycles(cycle);
    if (at_strobe) @(posedge cmp_clk);
    #(CLOCK_PERIOD / 8);
    en = 1'b0;
    #1;
    check_reset_values(label);
    search({"search after ", label}, second_mv, 0.0);
  endtask

  // ---- thermal shutdown -----------------------------------------------------------------------------------
  function automatic real output_mv();
    return (outp - outn) * 1.0e3;
  endfunction

  // The die's temperature changes with en high, and the outputs settle over the cycles that follow.
  task automatic set_die(input real temp_c, input int cycles);
    dut.model.temp_c = temp_c;
    dut.model.update();
    wait_cycles(cycles);
  endtask

  task automatic wait_done(input string label);
    int waited = 0;
    while (!done && waited < TIMEOUT_CYCLES) begin
      @(negedge clk);
      waited++;
    end
    check_hot(done, $sformatf("%s: no done within %0d cycles", label, TIMEOUT_CYCLES));
  endtask

  // The setting is 105 C. The die is taken above the trip, into the band and below the release, and a
  // calibration inside the band, whose shorted inputs read cold, must leave hot set.
  task automatic shutdown_sequence();
    localparam int SETTING = 1;
    localparam real HOT_C = 110.0, BAND_C = 100.0, COLD_C = 90.0;
    localparam int SYNC_EDGES = 3, COOL_CYCLES = 10;

    real trip_level = dut.model.trip_mv[SETTING];
    real release_level = dut.model.release_mv[SETTING];
    bit  held = 1'b1;
    bit  read_cold = 1'b0;

    th = 2'(SETTING);
    dut.model.offset_mv = 0.0;
    wait_cycles(2);
    check_hot(tsd_th == 2'(SETTING) && !hot,
              $sformatf("th %0d: tsd_th %0d, hot %b at 27 C", SETTING, tsd_th, hot));

    // hot after the search's done
    dut.model.temp_c = HOT_C;
    start_search(0.0);
    wait_done($sformatf("%.0f C", HOT_C));
    check_hot(output_mv() > trip_level,
              $sformatf("%.0f C: output %.3f mV not above the trip %.3f mV", HOT_C, output_mv(), trip_level));
    wait_cycles(SYNC_EDGES - 1);
    check_hot(!hot, $sformatf("%.0f C: hot before the third edge after done", HOT_C));
    wait_cycles(1);
    check_hot(hot, $sformatf("%.0f C: hot not set on the third edge after done", HOT_C));

    // into the band: held at the release level
    set_die(BAND_C, COOL_CYCLES);
    check_hot(output_mv() > release_level && output_mv() < trip_level,
              $sformatf("%.0f C: output %.3f mV outside the band %.3f to %.3f mV", BAND_C, output_mv(),
                        release_level, trip_level));
    check_hot(hot && trip, $sformatf("%.0f C: hot %b trip %b inside the band", BAND_C, hot, trip));

    // a new calibration inside the band
    fork
      start_search(0.0);
      begin
        wait (!en);
        while (!en || !done) begin
          @(negedge clk);
          if (!hot) held = 1'b0;
          if (!trip) read_cold = 1'b1;
        end
      end
    join
    check_hot(read_cold, $sformatf("%.0f C: trip never low during the calibration", BAND_C));
    check_hot(held, $sformatf("%.0f C: hot fell during the calibration", BAND_C));
    wait_cycles(COOL_CYCLES);
    check_hot(hot && trip, $sformatf("%.0f C: hot %b trip %b after the calibration, output %.3f mV", BAND_C, hot,
                                     trip, output_mv()));

    // below the release
    set_die(COLD_C, COOL_CYCLES);
    check_hot(output_mv() < release_level,
              $sformatf("%.0f C: output %.3f mV not below the release %.3f mV", COLD_C, output_mv(),
                        release_level));
    check_hot(!hot, $sformatf("%.0f C: hot still set below the release", COLD_C));

    // hot again, then the power-on reset
    set_die(HOT_C, COOL_CYCLES);
    check_hot(hot, $sformatf("%.0f C: hot not set again", HOT_C));
    #(CLOCK_PERIOD / 8);
    por_n = 1'b0;
    #1;
    check_hot(!hot && tsd_th == 2'd0, $sformatf("por_n low: hot %b tsd_th %0d", hot, tsd_th));
    wait_cycles(2);
    por_n = 1'b1;

    en = 1'b0;
    th = 2'd0;
    set_die(27.0, 2);
  endtask

  // ---- cases ----------------------------------------------------------------------------------------------
  initial begin
    real step;
    #1;
    dut.model.noise_mv = 0.0;
    dut.model.seed = NOISE_SEED;
    dut.model.cmp_offset_mv = 0.0;

    if (PLANNED_CYCLES > BUDGET_CYCLES) $fatal(1, "logic bench: the plan takes %0d cycles", PLANNED_CYCLES);
    wait_cycles(2);
    por_n = 1'b1;

    // straight DAC, exact half-step
    set_dac(0.36, 0.5);
    sweep("straight", 1);

    // both ends of the step's range
    set_dac(0.33, 0.5);
    sweep("step 0.33 mV", 2);
    set_dac(0.40, 0.5);
    sweep("step 0.40 mV", 2);

    // DNL of +0.2 and -0.2 LSB at the major carry, and a ripple of +/-0.2 every eight codes
    set_dac(0.36, 0.53);
    for (int code = 0; code < 64; code++) dut.model.inl_lsb[code] = code < 32 ? -0.1 : 0.1;
    sweep("carry +0.2 LSB", 1);
    for (int code = 0; code < 64; code++) dut.model.inl_lsb[code] = code < 32 ? 0.1 : -0.1;
    sweep("carry -0.2 LSB", 1);
    for (int code = 0; code < 64; code++) dut.model.inl_lsb[code] = (code / 8) % 2 == 0 ? 0.1 : -0.1;
    sweep("ripple 0.2 LSB", 1);

    // en dropped in the wait, in a settling cycle, during a strobe and in the release; then a fresh search
    set_dac(0.36, 0.5);
    step = dut.model.step_mv;
    drop_en(10, 1'b0, -20.25 * step, 13.75 * step);
    drop_en(33, 1'b0, -20.25 * step, 13.75 * step);
    drop_en(36, 1'b1, 5.25 * step, -9.25 * step);
    drop_en(54, 1'b0, 29.75 * step, -0.75 * step);

    // clock stopped low in a settling cycle, and high during a strobe, then restarted
    start_search(7.25 * step);
    wait_cycles(31);
    #(CLOCK_PERIOD / 4);
    clock_on = 1'b0;
    #(60 * CLOCK_PERIOD);
    clock_on = 1'b1;
    finish_search("clock stopped low for 60 cycles", 0.0);

    start_search(-25.75 * step);
    @(posedge cmp_clk);
    @(posedge cmp_clk);
    #(CLOCK_PERIOD / 8);
    clock_on = 1'b0;
    #(25 * CLOCK_PERIOD);
    clock_on = 1'b1;
    finish_search("clock stopped high for 25 cycles during a strobe", 0.0);

    // comparator noise with a fixed seed, every eighth of a step across the range
    dut.model.noise_mv = NOISE_MV;
    for (int eighth = -252; eighth <= 252; eighth += 3)
      search($sformatf("noise %.3f mV rms, %0d/8 step", NOISE_MV, eighth), eighth * step / 8.0,
             NOISE_SIGMAS * NOISE_MV);
    dut.model.noise_mv = 0.0;

    // thermal shutdown, after every search at 27 C has left hot low
    check_hot(!hot, "hot set at 27 C");
    shutdown_sequence();

    en = 1'b0;
    $display("logic bench: %0d searches, %0d checks", searches, checks);
    if (checks == 0) $fatal(1, "logic bench: no check ran");
    $display("hot_checks = %0d", hot_checks);
    $display("hot_failures = %0d", hot_failures);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
