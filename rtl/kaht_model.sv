// ==============================================================================
// kaht_model.sv
// Real-number model of kaht_analog
// ==============================================================================
`timescale 1ns / 1ps
module kaht_model (
    input  real  vdd,
    input  real  vss,
    input  real  iref,
    input  logic cal,
    input  logic half,
    input  logic b5,
    input  logic b4,
    input  logic b3,
    input  logic b2,
    input  logic b1,
    input  logic b0,
    input  logic cmp_clk,
    input  logic en,
    input  logic th1,
    input  logic th0,
    input  logic hys,
    output logic cmp,
    output logic trip,
    output real  outp,
    output real  outn
);
  // ---- physical constants ---------------------------------------------------------------------------------
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE    = 1.602176634e-19;
  localparam real KELVIN    = 273.15;

  // ---- parameters: typical defaults (tt), set by a testbench ----------------------------------------------
  real    temp_c              = 27.0;       // die temperature (C)
  real    offset_mv           = 0.0;        // amplifier input offset at 27 C
  real    offset_drift_m40_mv = 0.0;        // offset at -40 C less that at 27 C
  real    offset_drift_125_mv = 0.0;        // offset at 125 C less that at 27 C
  real    cmp_offset_mv       = 0.0;        // at the comparator's input: it trips at outp - outn = -offset
  real    step_mv             = 0.358;      // trim step, input-referred, at iref = 10 uA and 27 C
  real    step_scale_m40      = 1.0;        // step at -40 C over that at 27 C, at equal iref (tt fit: 0.97)
  real    step_scale_125      = 1.0;        // step at 125 C over that at 27 C, at equal iref (tt fit: 1.11)
  real    inl_lsb[0:63];                    // each code's deviation from the line through codes 0 and 63
  real    half_lsb            = 0.537;      // half-step cell, in steps
  real    noise_mv            = 0.045;      // rms, input-referred, one draw a decision
  integer seed                = 1;

  // pair: excess of delta-VBE over (kT/q) ln(8 I1/I8), and I1/I8 from kaht_bias
  real    excess_m40          = 0.0182;
  real    excess_27           = 0.0203;
  real    excess_125          = 0.0240;
  real    current_ratio       = 1.0;

  // loop: resistors, emitters, switch and loop gain
  real    r_ratio             = 10.027;     // R2 / R1
  real    r1_ohm              = 0.999e6;
  real    ron_ohm             = 170.0;
  real    emitter_n           = 1.027;      // re = n kT / (q iref)
  real    loop_gain_m40       = 348.0;
  real    loop_gain_27        = 321.0;
  real    loop_gain_125       = 287.0;

  // output
  real    vocm_shift_mv       = -0.5;       // output common mode less (vdd + vss) / 2
  real    tau_us              = 5.1;        // settling, R2 C2; 0 settles at once
  real    update_ns           = 1000.0;     // output update interval while settling

  // thermal shutdown: outp - outn at which trip rises (hys low) and falls (hys high), for th = 0 .. 3
  real    output_slope_mv     = 1.8242;     // sensor's mean output over absolute temperature (mV/K)
  real    trip_mv[0:3];
  real    release_mv[0:3];

  // ---- equations ------------------------------------------------------------------------------------------
  // Quadratic through the three fitted temperatures
  function automatic real over_temperature(input real at_m40, input real at_27, input real at_125,
                                           input real t);
    real l0, l1, l2;
    l0 = (t - 27.0) * (t - 125.0) / ((-40.0 - 27.0) * (-40.0 - 125.0));
    l1 = (t + 40.0) * (t - 125.0) / ((27.0 + 40.0) * (27.0 - 125.0));
    l2 = (t + 40.0) * (t - 27.0) / ((125.0 + 40.0) * (125.0 - 27.0));
    return at_m40 * l0 + at_27 * l1 + at_125 * l2;
  endfunction

  function automatic real thermal_voltage(input real t);
    return BOLTZMANN * (t + KELVIN) / CHARGE;
  endfunction

  // no reference current, no emitter current: a floor keeps re finite
  function automatic real emitter_current();
    return (iref > 1.0e-12) ? iref : 1.0e-12;
  endfunction

  // delta-VBE = (kT/q) ln(8 I1/I8) (1 + excess(T))
  function automatic real dvbe_v(input real t);
    return thermal_voltage(t) * $ln(8.0 * current_ratio) * (1.0 + over_temperature(excess_m40, excess_27,
                                                                              excess_125, t));
  endfunction

  function automatic real loop_gain(input real t);
    return over_temperature(loop_gain_m40, loop_gain_27, loop_gain_125, t);
  endfunction

  function automatic real emitter_re(input real t);
    return emitter_n * thermal_voltage(t) / emitter_current();
  endfunction

  // G = (R2/R1) R1 / (R1 + re + Ron) LG / (1 + LG)
  function automatic real gain(input real t);
    real lg;
    lg = loop_gain(t);
    return r_ratio * r1_ohm / (r1_ohm + emitter_re(t) + ron_ohm) * lg / (1.0 + lg);
  endfunction

  // Inputs shorted to e1: both R1 ends on one node, so re drops out
  function automatic real noise_gain(input real t);
    real lg;
    lg = loop_gain(t);
    return (1.0 + r_ratio * r1_ohm / (r1_ohm + ron_ohm)) * lg / (1.0 + lg);
  endfunction

  function automatic real offset_at(input real t);
    return offset_mv + over_temperature(offset_drift_m40_mv, 0.0, offset_drift_125_mv, t);
  endfunction

  // The step scales with iref, because V_x = iref R_x
  function automatic real step_at(input real t);
    return step_mv * emitter_current() / 10.0e-6 * over_temperature(step_scale_m40, 1.0, step_scale_125, t);
  endfunction

  // A higher code moves the output down, half high moves it up
  function automatic real trim_mv(input logic [5:0] code, input logic half_on);
    return -step_at(temp_c) * (code - 31.5 + inl_lsb[code] - (half_on ? half_lsb : 0.0));
  endfunction

  function automatic real residual_mv();
    return offset_at(temp_c) + trim_mv({b5, b4, b3, b2, b1, b0}, half);
  endfunction

  // Differential output the loop settles to
  function automatic real target_v();
    real vd;
    vd = noise_gain(temp_c) * residual_mv() * 1.0e-3;
    if (!cal) vd += gain(temp_c) * dvbe_v(temp_c);
    return vd;
  endfunction

  // Typical thresholds: the mean output at 95, 105, 115 and 125 C, releases 10 K lower
  initial
    for (int setting = 0; setting < 4; setting++) begin
      trip_mv[setting]    = output_slope_mv * (95.0 + 10.0 * setting + KELVIN);
      release_mv[setting] = output_slope_mv * (85.0 + 10.0 * setting + KELVIN);
    end

  // ---- output: first-order settling towards the target ----------------------------------------------------
  real  vd_start = 0.0;
  real  vd_final = 0.0;
  real  t_change = 0.0;
  event retarget;

  function automatic real vd_now();
    if (tau_us <= 0.0) return vd_final;
    return vd_final + (vd_start - vd_final) * $exp(-($realtime - t_change) / (tau_us * 1.0e3));
  endfunction

  // A new target starts a new exponential from the present value; call update() after setting a parameter
  task automatic update();
    vd_start = vd_now();
    vd_final = target_v();
    t_change = $realtime;
    ->retarget;
  endtask

  always @(cal, half, b5, b4, b3, b2, b1, b0, iref, vdd, vss) update();

  // Outputs step every update_ns while settling, and wait for a new target once within 1 uV
  always begin
    outp = (vdd + vss) / 2.0 + vocm_shift_mv * 1.0e-3 + vd_now() / 2.0;
    outn = (vdd + vss) / 2.0 + vocm_shift_mv * 1.0e-3 - vd_now() / 2.0;
    if ((vd_now() - vd_final) ** 2 < 1.0e-12) @(retarget);
    else #(update_ns);
  end

  // ---- comparator: decides on the rising edge, holds between ----------------------------------------------
  initial cmp = 1'b0;

  always @(posedge cmp_clk) begin
    real noise_v;
    noise_v = noise_gain(temp_c) * noise_mv * 1.0e-3 * $dist_normal(seed, 0, 1000000) / 1.0e6;
    cmp <= (vd_now() + cmp_offset_mv * 1.0e-3 + noise_v) > 0.0;
  end

  // ---- thermal-shutdown comparator: continuous, on the stepped output -------------------------------------
  assign trip = en && (outp - outn) * 1.0e3 > (hys ? release_mv[{th1, th0}] : trip_mv[{th1, th0}]);
endmodule
