..
   ==============================================================================
   design_review.rst
   Kaht design review record
   ==============================================================================

Kaht design review record
=========================

1. Findings and their tests
---------------------------

The plan was reviewed before any circuit existed (findings R1 to R9), the first cut of the whole circuit
was reviewed again (findings A1 to A7), and the built specification with the plan beyond it once more
(findings A8 to A17; A11 to A15 are the thermal-shutdown comparator's), and the finished bias once more (A18 to
A28, of which A19 and A21 were built with the comparator, A18, A20 and A22 to A27 with the amplifier drawn,
and A28 belongs to the quarter step, not yet built), and two findings after it: the output load (A29) and power-up with en tied high (A30). Each finding is listed below with the case that fails without its fix,
its severity, the fix or the reason for none, and the test or run that covers it. Severity is high where a
binding row fails, medium where a row holds with too little margin or a fault could pass unseen, and low where
only a record or a budget is affected. Locked rows are the specification's (signoff/kaht.limits.toml); own rows
are the project's (signoff/kaht.toml, signoff/kaht_core.toml).

Figures today are from `signoff run signoff/kaht.toml` (SIGNOFF PASS) and `signoff run signoff/kaht_core.toml`
(SIGNOFF PASS) in CI (`bash .ci/run` on a clean clone, empty HOME) of 2026-12-26 00:13 UTC on commit a2ca1ac,
on the schematic with kaht_bias, kaht_pnp and kaht_rfb extracted from their layout (signoff/kaht_core.toml on
the layout alone), unless a row names another run. The rows A11, A13 to A15, A19 and A21 and the function's
samples of A8 were first read in CI of 2026-12-26 06:15 UTC on commit 62399cc, after the thermal-shutdown
netlist. The rows A8, A11 to A13, A17 to A27 give their figures from CI of 2026-12-26 10:55 UTC on commit de86bea
(SIGNOFF OPEN for kaht and for kaht_core, only own rows in signoff/pending; 28 min 1 s on 8 cores) or from CI
of 6087294 on the same netlist, with kaht_amp_core, kaht_amp_fb, kaht_insw, kaht_bias, kaht_pnp and kaht_rfb
extracted; the README's results table holds every row from the run of de86bea.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 22 30

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Test or run, figure today
   * - R1
     - A CMFB of differential pairs switches off at the full output (ss_hot, 357 mV from vocm a side).
     - high
     - Resistive CM sensing (two 40 MOhm res_high_po strings) into one error amplifier.
     - Locked pm_cm on the loop bench at the full output; whole bench vocm_mv. pm_cm 77.1-78.4 deg over the corners at -40, 27 and 125 C (met, >= 50); output CM of the whole bench 801, 899, 812 and 1003 mV at ss_cold, tt, ss_hot and ff_hot.
   * - R2
     - Benches at a balanced operating point pass while the circuit at 10 x delta-VBE fails.
     - medium
     - Every bench that judges the amplifier runs at 10 x delta-VBE(T) and the emitters' common mode.
     - gain, cmrr and loop benches print their operating point. Operating point printed: gain bench 537.5 mV out at 712 mV input CM (tt, 27 C); loop bench closed-loop gain 9.949-9.960 at the operating point over the corners.
   * - R3
     - One resistively loaded preamplifier stage can't give a gain of 20 with headroom at ss_hot.
     - high
     - Two stages of about x5 to x8 each, I x R about 0.3 V.
     - Own rows preamp_gain and preamp_level (cmp bench) at every corner. preamp_gain 35.7-66.7 (met, >= 20); preamp_level 1.30-1.64 V (met, >= 1).
   * - R4
     - Standard-device switches are off at ss_cold (emitter at 0.85 V).
     - high
     - nfet_01v8_lvt switches with the body on the emitter side (p-well in deep n-well).
     - Own row switch_ron (insw bench) at every corner; planted fault switch_body_on_vss. switch_ron 156-389 Ohm (met, <= 1000; worst ss_cold); switch_body_on_vss caught by switch_ron: 1179 Ohm at ss_cold.
   * - R5
     - A trim step from a resistor drop and a constant current follows the resistor corner (reach 9.1 mV).
     - high
     - Replica-biased DAC with V_x = idac x R(res_high_po); iref modelled as a bandgap over res_high_po.
     - Own row trim_step; locked trim_range_neg and trim_range_pos at -40 and 125 C. trim_step 0.351-0.382 mV (met, 0.33-0.40); trim_range_neg and trim_range_pos 11.05-12.04 mV (met, >= 10).
   * - R6
     - The residual budget left out DNL, noise and settling (0.58 mV with 0.5 LSB of DNL).
     - medium
     - Top bits unary, unit cells of 80 um^2, 4 cycles a bit; every term in the budget.
     - Locked offset_cal (8 samples a corner); own row dac_dnl; noise bench (estimate from .noise). offset_cal 0.001-0.217 mV over 32 samples (met, <= 0.5); dac_dnl -0.106..0.087 LSB, mean +/- 3 sigma (met, +/-0.2). The noise bench has no row, so `signoff run` skips it; run alone (`signoff sim signoff/kaht.toml noise --corner tt|ss_hot`, 2026-12-25 14:50 UTC, extracted core, estimate from .noise) it gives 45.1 and 48.6 uV rms input-referred, 3 sigma 0.135 and 0.146 mV, above the plan's 0.10 mV; the residual still holds (offset_cal above). `make sweep-cal` (doc/sweep-cal.md, commit 42bf546, on the model with spreads from the transistor benches and the noise estimate) found no residual above 0.5 mV in 5000 draws at each corner; the largest was 0.367 mV (ff_hot).
   * - R7
     - The gain budget assumed nominal resistors and a gm1 that 20 uA does not give.
     - high
     - Gain-boosted NMOS cascodes and 40 MOhm CM strings for a loop gain over 220; R2/R1 centred (A1).
     - Locked gain row, 20 samples at every corner; own row loop_gain. gain 9.935-9.990 over 20 samples at every corner (met, 9.9-10.1); loop_gain 230-344 (met, >= 220; worst ss_hot).
   * - R8
     - Three settling cycles a bit are only 4.5 tau at ss_hot.
     - medium
     - Four cycles a bit.
     - Whole bench at ss_hot (locked function and offset_cal). Whole bench at ss_hot: err_pct 1.469%, offset_mv 0.175, code 32; offset_cal at ss_hot within the 32 samples above. The search trace at tt is the datasheet's figure 2 (doc/search_trace.png, `make plots` on commit 42bf546): each trial settles within its 4 cycles.
   * - R9
     - The input pair's tail loses its headroom at ss_cold with the n-well on vdd.
     - high
     - n-well of the pair on its common source; lvt bin with small kt1.
     - Own row tail_headroom (amp bench) at every corner. tail_headroom 75-1095 mV (met, >= 50; worst ss_cold).
   * - A1
     - The gain row held by 0.007 (9.907 at ss_hot, sample 14); function error up to 2.27% in the whole
       bench's mismatch samples, where no row judges it.
     - medium
     - Two short trim units a side lift R2/R1 by 0.27% (doc/design-notes.md, "Gain and function margin").
     - Locked gain and function rows; the whole bench's mismatch samples in section 2. gain_margin 9.935-9.990 over 20 samples at every corner (met, 9.92-10.08); function_margin 1.056-1.733% over the corners (met, +/-2.0); function 1.056-1.733% (met, +/-2.32). The mismatch samples, which reached 2.66% before A8, are now judged by the own row function_mc (A8).
   * - A2
     - gm1 of 0.45 mS at 125 C needs about 72 uA of tail in an lvt pair.
     - low
     - Budget withdrawn; the loop gain that it stood for is a row of its own.
     - Own row loop_gain. loop_gain 230-344 (met, >= 220); gm1 at 125 C 0.337 mS (ss_hot) and 0.423 mS (ff_hot), printed by the amp bench, judged by no row.
   * - A3
     - The loop bench ran on B-source emitters and a DAC stand-in, so a drawn kaht_pnp never entered the loop.
     - medium
     - The loop bench drives the amplifier from kaht_bias, kaht_pnp, kaht_insw and kaht_rfb, with kaht_dac on
       pins and kaht_cmp idle; kaht_amp_core and kaht_amp_fb are leaf cells.
     - Locked pm_dm and pm_cm with the extracted kaht_pnp and kaht_rfb in the loop. pm_dm 86.3-88.8 deg (met, >= 60); pm_cm 77.1-78.4 deg (met, >= 50); both with kaht_bias, kaht_pnp and kaht_rfb extracted in the loop.
   * - A4
     - The plan did not say how the core is drawn or judged.
     - medium
     - layout/kaht_core.tcl draws kaht_pnp and kaht_rfb; signoff/kaht_core.toml signs them off; every locked
       row of signoff/kaht.toml runs on the extracted core.
     - DRC, LVS and extraction in signoff/kaht_core.toml, own rows pnp_dvbe and rfb_ratio. signoff/kaht_core.toml SIGNOFF PASS: DRC clean, LVS 25 devices and 3 ports (kaht_pnp), 92 devices and 7 ports (kaht_rfb) and 36 devices and 11 ports (kaht_bias) match; pnp_dvbe 1.78-2.49% (met, 1.0-3.0); rfb_ratio 10.001-10.05 over 20 samples (met, 10.00-10.06).
   * - A5
     - The review record had no severity and no fix-or-reason column.
     - low
     - This file.
     - This file.
   * - A6
     - A1's two margins collide at 125 C (gain for every sample over 9.92 puts the function error near 1.8%
       before the residual's 0.29%).
     - medium
     - Function target +/-2.0% at every corner; R2/R1 above 10 by a short R2 segment, no larger units.
     - Locked gain and function rows; residual of the whole bench at the hot corners. function_margin at ss_hot 1.469% and at ff_hot 1.733% (met, +/-2.0); offset_cal at the hot corners within the 32 samples above.
   * - A7
     - e1 on a corner unit, or an A and a B unit swapped, passes DRC, LVS and every DC figure.
     - medium
     - A layout test reads the drawn cells' devices, positions and nets.
     - tests/test_layout.py in `make test`; planted fault layout_swap_ab (signoff/kaht_core.toml) caught: the layout test exits 1 and names where ABBA puts the swapped units.

   * - A8
     - The main function misses its locked bound under mismatch and the nominal run hides it: 6 of 20 whole
       samples above 2.32% at ff_hot (fbcbbc1); I(e1)/I(e8) sigma 0.95%.
     - high
     - Emitter and DAC sources of four units each at 15 times the area, interleaved in the drawn kaht_bias; the
       function's distribution reported from samples. The mean is the kit pair's excess and stays.
     - Own rows emitter_ratio (kaht.toml and, on the extracted cell, kaht_core.toml) and function_mc. emitter_ratio -0.28..+0.42% over 20 samples at every corner (met, +/-0.75); function_mc 1.03-2.28% over 8 samples at every corner (met, +/-2.32; ff_hot 1.84-2.28%). `make function-mc` (doc/function_mc.md, commit fc493c3, 20 samples a corner, extracted kaht_bias, kaht_pnp and kaht_rfb): every sample within 2.32%; ff_hot mean 1.98%, sigma 0.18%, largest 2.28%; ss_cold mean 1.51%, sigma 0.32%, largest 2.03%. Mean + 3 sigma at ff_hot is 2.51%, so a part beyond the bound remains possible at the hot corners, as the plan's analysis says. After the thermal-shutdown netlist (CI on 62399cc) sample 6 at ff_hot read 2.46%, so function_mc became a statistic row as A27 asks: mean + 3 sigma of 8 samples 2.00% (ss_cold), 2.76% (tt), 2.57% (ss_hot) and 3.10% (ff_hot), missed and in signoff/pending with A8's analysis; the nominal function row is met (1.01-1.76%). With the amplifier drawn (CI of de86bea): emitter_ratio -0.27..+0.31% (met); function_mc mean + 3 sigma 2.77-3.13% (missed, in signoff/pending after three recorded attempts, A27); the nominal function row 1.07-1.84% (met).
   * - A9
     - No power-down: the analog part draws 130-163 uA whatever en does.
     - medium
     - en through a kit buffer into kaht_bias: the iref pin cut ahead of the tie, vbp and vbpc to vdd, vbn and
       vbnc to vss; the controller resets on the same en.
     - Own rows standby_current_tt, standby_current, wake_time (wake bench) and restart_offset (restart bench); fault iref_cut_behind_tie. standby_current 0.152-2.69 uA (met, <= 5; ff_hot the highest, DAC and comparator leakage); standby_current_tt 0.185 uA (met, <= 1); wake_time 32.5-43.4 us (met, <= 100); restart_offset 0.178 mV after en dropped with bits 5 to 3 decided (met, <= 0.5); iref_cut_behind_tie caught by standby_current_tt: 10.2 uA at tt.
   * - A10
     - The emitter sources' matching was undrawn, so no gradient was seen by any row.
     - medium
     - kaht_bias drawn by layout/kaht_core.tcl, the source units in one row between dummies; a layout test of
       their order and centroid.
     - kaht_core.toml: DRC clean, LVS 36 devices and 11 ports, emitter_ratio on the extracted cell (above); tests/test_layout.py; layout fault bias_swap_e1_e8 caught (the layout test names where the interleave puts the units). kaht_bias is 561.5 x 30.1 um, 16916 um^2.
   * - A11
     - The thermal-shutdown comparator does not exist.
     - medium
     - kaht_tsd in kaht_analog: an NMOS pair on outp against vocm + V_th/2 and an lvt PMOS pair on outn against
       vocm - V_th/2, summed in one folded cascode; V_th from a 7.5 uA iref copy in a 1 um res_high_po string
       (1,170 um^2) with taps at 1.8242 mV/K, the sensor's mean output; th[1:0] by taps, hysteresis one tap lower.
     - Own rows tsd_trip, tsd_trip_mc, tsd_hyst, tsd_hyst_wide, tsd_current (tsd bench), hot_flag_hot, hot_flag_cold (whole bench, th at 115 C), model_tsd (model bench); planted fault tsd_hyst_wrong_side. tsd_trip +1.49..+2.22 K over the corners (met, +/-4; the trip temperature with the code held is +0.0..+2.6 K, datasheet section 9.2); tsd_hyst 10.17-10.41 K (met, 8-12); tsd_current 10.1-13.5 uA (met, <= 15); hot 1 at ss_hot and ff_hot, 0 at tt and ss_cold (met); model_tsd 0.046-0.050 K (met, <= 1). tsd_trip_mc, mean +/- 3 sigma of 8 samples at ss_hot, -6.75..+9.90 K (missed, in signoff/pending after three recorded attempts, doc/design-notes.md). tsd_hyst_wrong_side caught by tsd_hyst: -9.9 K. With the amplifier drawn and the ramps on kaht_tsd alone with a seed of their own (tsd.py, CI of de86bea): tsd_trip +1.66..+1.83 K (met), tsd_hyst 10.13-10.41 K (met), tsd_current 10.1-13.5 uA (met), model_tsd 0.030-0.038 K (met), tsd_trip_mc -7.57..+7.64 K (missed, signoff/pending).
   * - A12
     - Seven of nine analog cells were undrawn.
     - low
     - The rest drawn, each with its own row, then one placed kaht_analog.
     - kaht_bias (A10, A22), kaht_amp_core, kaht_amp_fb and kaht_insw are drawn, each with one row on the cell alone in kaht_core.toml and its layout key in both configurations, so every locked row runs with the amplifier and the input switch extracted; kaht_vocm, kaht_dac, kaht_cmp and kaht_tsd are not yet drawn, and no placed kaht_analog exists.
   * - A13
     - The threshold copy's ratio to iref would be about five times its budget, through the 32 um^2 input diode.
     - medium
     - Input diode and threshold copy about 1500 um^2 each; an own row on the copy's ratio.
     - Own row threshold_copy, mean +/- 3 sigma of 20 samples a corner, in kaht.toml and on the extracted cell in kaht_core.toml: -0.41..+0.58% on the two-dimensional array of A22 (met, +/-0.6; -0.536..+0.466% as one row); the bound lies about 3.2 sigma from the mean at ss_cold, so a new draw of the seeds can miss it (doc/design-notes.md, "The threshold copy's draw"). A master diode of four source units and a copy of three, every unit W 47.3, L 20 (946 um^2 of gate a unit: 3,784 um^2 in the master, 2,838 um^2 in the copy); the first cut at L = 15 missed as a statistic (0.89% at ss_cold), three attempts in doc/design-notes.md.
   * - A14
     - The controller's hot rules lose the hysteresis on every en cycle.
     - medium
     - hot held in a register that en does not reset.
     - kaht_ctrl: trip synchronised by two flip-flops; hot follows it only from the third edge after done, is held from en falling, and is cleared only by the new power-on reset por_n; hot drives kaht_tsd's hysteresis tap. Logic bench (Icarus and Verilator): the sequence hot, cool into the band, en cycled, still hot, cool below the release, por_n, with 15 checks and 0 failures; logic_bench and logic_reset met; the reset test reads hot and tsd_th.
   * - A15
     - Centring the threshold string on vocm would load a 2.4 MOhm node.
     - medium
     - vocm on a gate only, the string's midpoint held by a local loop.
     - vocm reaches the gate of the midpoint loop's NMOS pair only; every locked row runs with kaht_tsd in kaht_analog and in the loop bench. Whole bench vocm_mv 799.0, 898.2, 811.7 and 1003.0 mV at ss_cold, tt, ss_hot and ff_hot (801, 899, 812 and 1003 mV before kaht_tsd); pm_dm, pm_cm and loop_gain met (loop_gain 226.5 at ss_hot, >= 220).
   * - A16
     - The benches' iref sink had no compliance, so power-down would be judged on a pin driven far below vss.
     - medium
     - The chip's sink modelled as a cascoded nfet_01v8 mirror (benches/iref.spice), in every bench that feeds iref.
     - wake_time (the sink's recovery included) and standby_current above; the iref pin falls to within 1 uV of vss with en low (wake bench, every corner). Bias bench: the pin sits at 0.306 V at ss_cold with 0.15 V across the sink's cascode, and the sink's output resistance there is 16 MOhm (doc/design-notes.md, "The benches' sink lost current in a plain mirror"); at the crossing ss_rlow_cold it is 0.275 V with 0.10 V (section 3).
   * - A17
     - The function_mc estimate had the residual's sign reversed, and the mirror was not the lever at 125 C.
     - low
     - A8 rewritten on the measured samples; function_mc written with its best figure.
     - function_mc (A8): met at its first run, and in signoff/pending since it became a statistic row on 62399cc (A8, A27). With the mirror matched the spread at ff_hot was 0.18% sigma (20 samples on fc493c3), against 0.41% before; with the amplifier drawn see A18.

   * - A18
     - The function's tail at ff_hot is wider than the project's own samples showed: 4 of 32 held-out samples above 2.32%, about 7% beyond by a normal fit.
     - high
     - make function-mc at 40 samples a corner, reporting the count within the bound, mean + 3 sigma and a normal fit's share beyond; the quarter step (A12) is the lever, not built.
     - Forty samples a corner of the whole bench on the netlist of de86bea (doc/design-notes.md, "The function's tail: three attempts"): tt 38 of 40 within, mean 1.660%, sigma 0.318%, mean + 3 sigma 2.614%, 1.9% beyond by the normal fit; ff_hot 30 of 40 within, mean 2.131%, sigma 0.285%, mean + 3 sigma 2.984%, 25% beyond; ss_cold 39 of 40 within, mean 1.509%, sigma 0.404%, mean + 3 sigma 2.721%, 2.2% beyond. ss_hot was not run with 40 samples, so make function-mc did not complete its four corners in this session, so doc/function_mc.md and the datasheet's table still name fc493c3.
   * - A19
     - The iref pin sits at 0.306 V at ss_cold, and no row holds it.
     - low
     - The pin stays on the master diode through the tie; own row iref_pin.
     - Own row iref_pin in kaht_core.toml (bias bench, extracted cell, CI of 6087294): 0.306-0.854 V over the corners (met, >= 0.28; least at ss_cold). `make crossings` (commit 6087294): 0.277 V at ss_rlow_cold, under the row's bound, listed in section 3; the datasheet's interface section gives the least voltage at every corner and crossing as the sink's compliance.
   * - A20
     - The resistive common-mode sense (2 x 41.5 MOhm of res_high_po) would make the drawn IP far larger than its goal.
     - medium
     - A sense on gates only (A25): native followers on outp, outn and vocm into a 2 x 1 MOhm divider in kaht_amp_fb; the vocm divider 2.5 MOhm; kaht_amp_fb drawn.
     - kaht_core.toml (CI of 6087294): kaht_amp_fb 5,287 um^2 (own row area_amp_fb, met, <= 10,000), DRC and LVS clean, sense_headroom on the cell. Locked rows with the amplifier extracted: pm_cm 66.1-70.6 deg (met, >= 50), pm_dm 68.3-78.5 deg (met, >= 60), loop_gain 267.8-372.9 (met, >= 220, least at ss_hot). Layout test: the followers side by side (outp, vocm, outn) and drawn alike; fault fb_follower_order caught.
   * - A21
     - A13's larger diode would also feed the L = 2 copies, and the L = 15 sources drift against an L = 2 diode.
     - medium
     - A master diode of four source units with its own cascode for the long family (e1, e8, idac, the threshold copy); one more unit, uncascoded, feeds an NMOS mirror that draws the 2.5 uA of a separate L = 2 diode.
     - threshold_copy (-0.41..+0.58% as mean +/- 3 sigma of 20 extracted samples a corner, met, +/-0.6) and emitter_ratio (-0.27..+0.31% over 20 extracted samples a corner, met, +/-0.75), both on the two-dimensional array (A22); startup 41.4-55.9 us and wake_time 36.5-49.8 us at every corner (met, <= 100); standby_current 0.61-3.33 uA (met, <= 5); all from CI of 6087294. At the crossings startup reads 45.0-50.2 us (`make crossings`) and wake_time 38.6-45.2 us (section 3).

   * - A22
     - kaht_bias was drawn as a 561 x 30 um sliver, each unit in its own well and ring.
     - low
     - A 3 x 6 array of W 47.3, L 20 units in one n-well with one guard ring: e1 and e8 share the centroid of the upper three rows, the master and the threshold copy that of the lower three; short dummies at the row ends, n-tap lines between the rows.
     - kaht_core.toml (CI of 6087294): DRC and LVS clean, 24,825 um^2 (42,393 as one row); layout test of the six rows and of the two centroids in x and y; fault bias_swap_e1_e8 caught.
   * - A23
     - A 0.45 V iref pin cannot be reached without losing the bias's start-up.
     - medium
     - The pin stays on the master diode through the tie, held at 0.28 V or more; the feed uncascoded.
     - iref_pin and the crossings (A19); startup and wake_time at every corner and at the crossings (A21, section 3); the en toggle in a search: restart_offset 0.179 mV at tt (met, <= 0.5; restart bench, CI of de86bea). The 2 ms supply ramp (a scratch copy of benches/startup.spice with the supply ramped over 2 ms and the run at 2.2 ms, not committed; `signoff sim` at the four corners on the netlist of 6087294): the emitters and the output common mode lie within 1% of their final values from 1,980 us at every corner, before the ramp ends at 2,000 us, and settle at the startup bench's levels (e1 852.7 mV, e8 810.2 mV, vocm 799.6 mV at ss_cold).
   * - A24
     - kaht_bias cannot fit 10,000 um^2 once A13 and A21 are built; the plan budgets 16,000 um^2.
     - medium
     - Three attempts to fit 16,000 um^2 (doc/design-notes.md, "The area budget: three attempts"): e1 and e8 at L = 15 (19,827 um^2, emitter_ratio's sigma 0.34% at ss_cold), half-width master and copy units (about 16,100 um^2 estimated, threshold_copy -0.600% at ss_cold over 200 schematic samples), the feed at L = 8 (the L = 2 family 12-16% high). The units that threshold_copy and emitter_ratio need are 17,312 um^2 of gate.
     - Own row area_bias in kaht_core.toml: 24,825 um^2 against 16,000 (missed, in signoff/pending).
   * - A25
     - A sense of one device type cannot follow both outputs.
     - medium
     - Native followers (nfet_03v3_nvt, four W 1, L 0.6 units each at 1 uA) on outp, outn and vocm; the divider 1 MOhm a side, so the low follower keeps 66-70% of its current at 0.8 V differential.
     - Own row sense_headroom (cmsense bench, kaht.toml and on the drawn cell in kaht_core.toml): the swing beyond vocm +/- 0.40 V before the sensed CM leaves its reference by 5 mV, 266 mV at ss_cold and 401 mV at ss_hot (met, >= 50). pm_cm as A20. At the crossing ff_hot_lv the bench finds no limit within its sweep and stops with an error (doc/design-notes.md); cmsense is not a crossing bench.
   * - A26
     - Removing the strings lifts the loop gain and the hot corners' error.
     - low
     - R2/R1 re-centred 0.09% lower was tried and broke rfb_ratio (9.9927 at tt against 10.00), so R2/R1 stays; the 2.03% of A26 arises only with the quarter step, which is not built.
     - function_margin 1.07-1.84% (met, +/-2.0; ff_hot 1.836%, against 1.733% with the strings) and gain_margin 9.945-9.993 over 80 samples (met, >= 9.92), CI of 6087294; loop_gain 267.8 at ss_hot (226.5 with the strings).
   * - A27
     - function_mc as a count of eight fixed samples re-rolls with every netlist change.
     - medium
     - function_mc is a 3-sigma statistic of the whole bench's eight samples a corner, in signoff/pending with A8's analysis as its out-of-reach case after three recorded attempts (the gate-only sense, R2/R1 0.25% and 0.75% lower; doc/design-notes.md).
     - function_mc, CI of de86bea: mean + 3 sigma 2.97% (tt), 3.12% (ss_cold), 2.77% (ss_hot), 3.13% (ff_hot) against 2.32% (missed, signoff/pending). Attempt 3 brings ff_hot to 2.30% only with every gain sample at ss_hot under the locked 9.9.
   * - A28
     - A seven-bit search overruns the controller's 60-cycle budget.
     - low
     - Not built: it belongs with the quarter step, kaht_dac and kaht_cmp drawn (the plan's next step).
     - None yet.
   * - A29
     - A switched-capacitor ADC leaves outp and outn unloaded between samples, while the loops take their margin from 2 pF a side.
     - medium
     - Datasheet pin table and section 4.1: at least 2 pF a side stays connected at all times.
     - Document only; the loop bench, which gives pm_dm and pm_cm, loads each output with 2 pF.
   * - A30
     - en tied high: the search has no reset and runs during the supply ramp.
     - high
     - Search reset from en & por_n; por_n low until vdd is in range.
     - Rows logic_power_up, logic_power_up_unknown and powerup_* (ss_cold, two samples).

2. Whole sensor under mismatch
------------------------------

.. samples: start

The whole bench's mismatch samples, generated by tools/samples_table.py from CI (`bash .ci/run` on a clean clone, empty HOME) of 2026-12-27 01:07 UTC on commit 6f2b869 (78 min 27 s for the whole CI on 8 cores). Each sample
calibrates at its corner and is read after release: the function error err_pct (%), the residual
offset offset_mv (mV, input-referred) and the code found. The netlist is the
schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted.

======== ======   =======   =========   ====
corner   sample   err_pct   offset_mv   code
======== ======   =======   =========   ====
tt            1     1.433       0.048     33
tt            2     1.417       0.068     26
tt            3     1.239       0.221     37
tt            4     2.393       0.160     31
tt            5     1.676       0.105     34
tt            6     1.801       0.079     30
tt            7     1.452       0.102     41
tt            8     2.260       0.088     26
ss_cold       1     1.061       0.019     33
ss_cold       2     1.217       0.125     26
ss_cold       3     1.160       0.066     37
ss_cold       4     2.412       0.148     31
ss_cold       5     1.749       0.169     34
ss_cold       6     0.702       0.191     31
ss_cold       7     1.325       0.027     41
ss_cold       8     1.993       0.009     26
ss_hot        1     1.796       0.048     33
ss_hot        2     1.237       0.103     26
ss_hot        3     1.989       0.040     36
ss_hot        4     2.193       0.147     31
ss_hot        5     1.678       0.109     34
ss_hot        6     1.972       0.003     30
ss_hot        7     1.840       0.119     41
ss_hot        8     2.139       0.062     26
ff_hot        1     2.036       0.093     33
ff_hot        2     1.773       0.045     26
ff_hot        3     2.137       0.087     36
ff_hot        4     2.500       0.138     31
ff_hot        5     1.802       0.011     34
ff_hot        6     2.226       0.040     30
ff_hot        7     2.421       0.066     40
ff_hot        8     2.624       0.174     26
======== ======   =======   =========   ====

.. samples: end

3. Crossings
------------

Each block's shortest bench, once at each crossing that the ranges allow (specification, Closing the
corners), outside CI: `make crossings`. No block stopped working. One row that holds at every corner is
missed at a crossing, and that case is listed here rather than mended: the iref pin falls to 0.277 V with
slow devices and low resistors at -40 C (ss_rlow_cold), under the 0.28 V of the own row iref_pin (kaht_core.toml,
0.306 V at ss_cold), and the chip's sink keeps only 0.10 V across its cascode there, against 0.15 V at
ss_cold. A23 shows that the pin cannot be raised without losing the bias's start-up, so the datasheet's
interface section gives the pin's least voltage at every corner and crossing as the compliance that the
chip's sink must leave itself. The wake bench is not in `make crossings`, because
signoff would hold its typical-only row standby_current_tt at every crossing. It was run at the six
crossings with the same commands (`signoff sim crossings/kaht_crossings.toml wake --corner C --at temp=T
--samples 0 -j 1`, on the netlist of de86bea, commit b5f43be): the standby current is 0.69 to 3.12 uA
(ff_rhigh_hot the highest) and the wake time 38.6 to 45.2 us, within the every-corner rows standby_current
(5 uA) and wake_time (100 us); the emitters and vocm return to the startup bench's levels.

Generated by tools/crossings_table.py from the runs of make crossings (build/crossings/), ending
2026-12-26 10:51 UTC on commit 6087294;
every figure is from the schematic, with the drawn cells that a bench uses extracted (insw: kaht_bias and
kaht_insw and kaht_pnp; dac, cmp, bias: kaht_bias and kaht_pnp; loop, gain, startup: kaht_amp_core and
kaht_amp_fb and kaht_bias and kaht_insw and kaht_pnp and kaht_rfb).
Each column is a corner of crossings/kaht_crossings.toml at its own temperature:

- ss_cold_hv (ss, 1.98 V, -40 C, R and C high);
- ff_hot_lv (ff, 1.62 V, 125 C, R and C low);
- ss_rlow_cold (ss, 1.62 V, -40 C, R and C low);
- ss_rlow_hot (ss, 1.62 V, 125 C, R and C low);
- ff_rhigh_cold (ff, 1.98 V, -40 C, R and C high);
- ff_rhigh_hot (ff, 1.98 V, 125 C, R and C high).

A figure with a row that holds at every corner (locked in signoff/kaht.limits.toml, or the project's own
in signoff/kaht.toml) is marked met or missed. A row judged on mismatch statistics is held to the
nominal run here. Other figures are the few that show the block at its operating point; the runs'
logs hold every figure.


=======  ================  ========================================================================  ==============  ============  =============  =============  ==============  =============
Bench    Figure            Row                                                                       ss_cold_hv      ff_hot_lv     ss_rlow_cold   ss_rlow_hot    ff_rhigh_cold   ff_rhigh_hot
=======  ================  ========================================================================  ==============  ============  =============  =============  ==============  =============
insw     ron_run           none                                                                      119.8           206.9         309.1          236.8          104.1           147.1
insw     ron_cal           none                                                                      128             228.9         388.5          264.3          110.5           155.9
insw     ron_max_ohm       switch_ron (own) <= 1000                                                  128, met        228.9, met    388.9, met     264.3, met     110.5, met      155.9, met
dac      step_mv           none                                                                      0.3472          0.3737        0.351          0.3571         0.3735          0.3794
dac      range_pos_mv      none                                                                      10.94           11.77         11.06          11.25          11.77           11.95
dac      half_lsb          none                                                                      0.5326          0.5429        0.5317         0.5425         0.5326          0.5458
dac      sat_unit_mv       none                                                                      235.9           249.6         196.3          159.9          314.7           285.3
dac      sat_tail_mv       none                                                                      569.4           591.1         180.2          451.7          705.4           990.1
dac      sat_rep_mv        none                                                                      590.5           229.7         587.7          330.6          490.4           236.1
cmp      preamp_gain       preamp_gain (own) >= 20                                                   58.33, met      33.24, met    51.73, met     30.68, met     61.45, met      36.86, met
cmp      preamp_vout_cm_v  preamp_level (own) >= 1                                                   1.723, met      1.311, met    1.366, met     1.327, met     1.711, met      1.663, met
cmp      tail1_vds_mv      none                                                                      367.7           362.7         211.5          337.1          394.2           523.9
cmp      wrong_decisions   none                                                                      0               0             0              0              0               0
cmp      t_dec_ns          none                                                                      1.476           2.351         2.351          3.105          1.095           1.381
loop     vocm_mv           none                                                                      983.8           820.6         804.4          822.1          981.7           994.7
loop     op_gain           none                                                                      9.955           9.963         9.95           9.963          9.952           9.966
loop     ugf_dm_mhz        none                                                                      13.15           9.161         14.18          9.771          12.03           8.274
loop     pm_dm_deg         pm_dm (locked) >= 60                                                      75.51, met      72.03, met    77.72, met     71.41, met     77.26, met      68.84, met
loop     ugf_cm_mhz        none                                                                      4.121           3.573         5.265          3.705          3.939           3.017
loop     pm_cm_deg         pm_cm (locked) >= 50                                                      69.72, met      68.44, met    70.51, met     69.89, met     68.49, met      66.23, met
gain     gain              gain (locked) >= 9.9 and <= 10.1; gain_margin (own) >= 9.92 and <= 10.08  9.982, met      9.944, met    9.97, met      9.94, met      9.983, met      9.967, met
gain     vout_mv           none                                                                      422.5           726.1         423            726.5          422.2           724.7
gain     vocm_mv           none                                                                      983.7           820.6         804.3          822            981.6           994.6
startup  settle_us         startup (locked) <= 100                                                   50.23, met      44.97, met    45.22, met     46.08, met     48.43, met      50.09, met
startup  ve1_mv            none                                                                      852.8           562.6         852.3          564            851.4           563.4
startup  ve8_mv            none                                                                      810.2           489.3         809.7          490.6          808.9           490.2
bias     ratio_pct         emitter_ratio (own) >= -0.75 and <= 0.75                                  -0.007227, met  -0.0173, met  -0.01125, met  -0.01997, met  -0.007031, met  -0.01108, met
bias     ith_ratio_pct     threshold_copy (own) >= -0.6 and <= 0.6                                   0.01844, met    0.06465, met  -0.01709, met  0.06977, met   0.02086, met    0.08646, met
bias     ie1_ua            none                                                                      9.144           10.94         12.19          11.18          8.946           8.201
bias     iref_pin_v        none                                                                      0.6641          0.4999        0.2772         0.4714         0.6879          0.8944
bias     sink_cascode_v    none                                                                      0.5063          0.2577        0.1022         0.2213         0.5354          0.677
=======  ================  ========================================================================  ==============  ============  =============  =============  ==============  =============
