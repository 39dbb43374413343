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
A28, of which A19 and A21 are built with the comparator and the rest belong to the next issue). Each finding is listed below with the case that fails without its fix,
its severity, the fix or the reason for none, and the test or run that covers it. Severity is high where a
binding row fails, medium where a row holds with too little margin or a fault could pass unseen, and low where
only a record or a budget is affected. Locked rows are the specification's (signoff/kaht.limits.toml); own rows
are the project's (signoff/kaht.toml, signoff/kaht_core.toml).

Figures today are from `signoff run signoff/kaht.toml` (SIGNOFF PASS) and `signoff run signoff/kaht_core.toml`
(SIGNOFF PASS) in CI (`bash .ci/run` on a clean clone, empty HOME) of 2026-12-26 00:13 UTC on commit a2ca1ac,
on the schematic with kaht_bias, kaht_pnp and kaht_rfb extracted from their layout (signoff/kaht_core.toml on
the layout alone), unless a row names another run. The rows A11, A13 to A15, A19 and A21 and the function's
samples of A8 are from CI of 2026-12-26 06:15 UTC on commit 62399cc (SIGNOFF OPEN for kaht, only own rows in
signoff/pending, and SIGNOFF PASS for kaht_core; 30 min 3 s on 8 cores), after the thermal-shutdown netlist;
the README's results table holds every row from that run.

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
     - Own rows emitter_ratio (kaht.toml and, on the extracted cell, kaht_core.toml) and function_mc. emitter_ratio -0.28..+0.42% over 20 samples at every corner (met, +/-0.75); function_mc 1.03-2.28% over 8 samples at every corner (met, +/-2.32; ff_hot 1.84-2.28%). `make function-mc` (doc/function_mc.md, commit fc493c3, 20 samples a corner, extracted kaht_bias, kaht_pnp and kaht_rfb): every sample within 2.32%; ff_hot mean 1.98%, sigma 0.18%, largest 2.28%; ss_cold mean 1.51%, sigma 0.32%, largest 2.03%. Mean + 3 sigma at ff_hot is 2.51%, so a part beyond the bound remains possible at the hot corners, as the plan's analysis says. After the thermal-shutdown netlist (CI on 62399cc) sample 6 at ff_hot read 2.46%, so function_mc became a statistic row as A27 asks: mean + 3 sigma of 8 samples 2.00% (ss_cold), 2.76% (tt), 2.57% (ss_hot) and 3.10% (ff_hot), missed and in signoff/pending with A8's analysis; the nominal function row is met (1.01-1.76%).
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
     - Own rows tsd_trip, tsd_trip_mc, tsd_hyst, tsd_hyst_wide, tsd_current (tsd bench), hot_flag_hot, hot_flag_cold (whole bench, th at 115 C), model_tsd (model bench); planted fault tsd_hyst_wrong_side. tsd_trip +1.49..+2.22 K over the corners (met, +/-4; the trip temperature with the code held is +0.0..+2.6 K, datasheet section 9.2); tsd_hyst 10.17-10.41 K (met, 8-12); tsd_current 10.1-13.5 uA (met, <= 15); hot 1 at ss_hot and ff_hot, 0 at tt and ss_cold (met); model_tsd 0.046-0.050 K (met, <= 1). tsd_trip_mc, mean +/- 3 sigma of 8 samples at ss_hot, -6.75..+9.90 K (missed, in signoff/pending after three recorded attempts, doc/design-notes.md). tsd_hyst_wrong_side caught by tsd_hyst: -9.9 K.
   * - A12
     - Seven of nine analog cells were undrawn.
     - low
     - The rest drawn, each with its own row, then one placed kaht_analog.
     - kaht_bias is now drawn (A10); kaht_insw, kaht_amp_core, kaht_amp_fb, kaht_dac and kaht_cmp are not yet.
   * - A13
     - The threshold copy's ratio to iref would be about five times its budget, through the 32 um^2 input diode.
     - medium
     - Input diode and threshold copy about 1500 um^2 each; an own row on the copy's ratio.
     - Own row threshold_copy, mean +/- 3 sigma of 20 samples a corner, in kaht.toml and on the extracted cell in kaht_core.toml: -0.536..+0.466% (met, +/-0.6). A master diode of four source units and a copy of three, every unit W 47.3, L 20 (946 um^2 of gate a unit: 3,784 um^2 in the master, 2,838 um^2 in the copy); the first cut at L = 15 missed as a statistic (0.89% at ss_cold), three attempts in doc/design-notes.md.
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
     - function_mc (A8): met at its first run, and in signoff/pending since it became a statistic row on 62399cc (A8, A27). With the mirror matched the spread at ff_hot is 0.18% sigma (20 samples), against 0.41% before.

   * - A19
     - The iref pin sits at 0.306 V at ss_cold, and no row holds it.
     - low
     - The pin stays on the master diode through the tie; own row iref_pin.
     - Own row iref_pin in kaht_core.toml (bias bench, extracted cell): 0.306-0.854 V over the corners (met, >= 0.28; least at ss_cold).
   * - A21
     - A13's larger diode would also feed the L = 2 copies, and the L = 15 sources drift against an L = 2 diode.
     - medium
     - A master diode of four source units with its own cascode for the long family (e1, e8, idac, the threshold copy); one more unit, uncascoded, feeds an NMOS mirror that draws the 2.5 uA of a separate L = 2 diode.
     - threshold_copy and emitter_ratio (-0.28..+0.38% over 20 extracted samples a corner, met, +/-0.75); startup 40.8-56.8 us and wake_time 36.2-49.7 us at every corner (met, <= 100); standby_current 0.152-2.69 uA (met, <= 5). kaht_bias is drawn as one row of 22 units, 42,393 um^2, over the 16,000 um^2 that A24 budgets (doc/design-notes.md).


2. Whole sensor under mismatch
------------------------------

.. samples: start

The whole bench's mismatch samples, generated by tools/samples_table.py from CI (`bash .ci/run` on a clean clone, empty HOME) of 2026-12-26 06:15 UTC on commit 62399cc (30 min 3 s for the whole CI on 8 cores). Each sample
calibrates at its corner and is read after release: the function error err_pct (%), the residual
offset offset_mv (mV, input-referred) and the code found. The netlist is the
schematic, kaht_bias, kaht_pnp and kaht_rfb extracted.

======== ======   =======   =========   ====
corner   sample   err_pct   offset_mv   code
======== ======   =======   =========   ====
tt            1     1.828       0.162     31
tt            2     2.211       0.135     31
tt            3     1.461       0.061     32
tt            4     1.850       0.047     24
tt            5     1.448       0.071     34
tt            6     2.101       0.085     30
tt            7     1.217       0.152     35
tt            8     1.769       0.042     29
ss_cold       1     1.097       0.099     32
ss_cold       2     1.469       0.099     32
ss_cold       3     1.423       0.025     32
ss_cold       4     1.398       0.009     24
ss_cold       5     1.500       0.036     34
ss_cold       6     1.728       0.000     30
ss_cold       7     1.133       0.061     35
ss_cold       8     1.381       0.076     29
ss_hot        1     1.581       0.040     31
ss_hot        2     2.089       0.059     31
ss_hot        3     1.453       0.131     32
ss_hot        4     1.965       0.017     24
ss_hot        5     1.314       0.102     34
ss_hot        6     2.024       0.032     30
ss_hot        7     1.479       0.108     35
ss_hot        8     1.654       0.009     29
ff_hot        1     1.859       0.029     31
ff_hot        2     2.313       0.008     31
ff_hot        3     1.770       0.146     32
ff_hot        4     2.428       0.105     24
ff_hot        5     1.519       0.161     34
ff_hot        6     2.462       0.095     30
ff_hot        7     2.179       0.140     34
ff_hot        8     2.161       0.129     29
======== ======   =======   =========   ====

.. samples: end

3. Crossings
------------

Each block's shortest bench, once at each crossing that the ranges allow (specification, Closing the
corners), outside CI: `make crossings`. No block stopped working and no row that holds at every corner was
missed at any crossing, so no case was added as a row and none is listed. Note that the iref pin falls to
0.275 V with slow devices and low resistors at -40 C (ss_rlow_cold), where the chip's sink keeps only
0.10 V across its cascode, against 0.15 V at ss_cold. The wake bench is not in `make crossings`, because
signoff would hold its typical-only row standby_current_tt at every crossing. It was run at the six
crossings with the same commands (`signoff sim crossings/kaht_crossings.toml wake --corner C --at temp=T
--samples 0 -j 1`, commit 9666b6b): the standby current is 0.17 to 2.64 uA (ff_rhigh_hot the highest) and the
wake time 30.9 to 40.2 us, within the every-corner rows standby_current (5 uA) and wake_time (100 us).

Generated by tools/crossings_table.py from the runs of make crossings (build/crossings/), ending
2026-12-25 23:52 UTC on commit 9666b6b;
every figure is from the schematic, with the drawn cells that a bench uses extracted (insw, dac, cmp, bias:
kaht_bias and kaht_pnp; loop, gain, startup: kaht_bias and kaht_pnp and kaht_rfb).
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


=======  ================  ========================================================================  ==============  =============  ==============  =============  ==============  ==============
Bench    Figure            Row                                                                       ss_cold_hv      ff_hot_lv      ss_rlow_cold    ss_rlow_hot    ff_rhigh_cold   ff_rhigh_hot
=======  ================  ========================================================================  ==============  =============  ==============  =============  ==============  ==============
insw     ron_run           none                                                                      119.7           206.4          309             236.1          104.1           146.7
insw     ron_cal           none                                                                      127.9           228.9          388.5           264            110.5           155.8
insw     ron_max_ohm       switch_ron (own) <= 1000                                                  127.9, met      228.9, met     388.9, met      264, met       110.6, met      155.8, met
dac      step_mv           none                                                                      0.3559          0.3619         0.3665          0.3582         0.3673          0.3604
dac      range_pos_mv      none                                                                      11.21           11.4           11.54           11.28          11.57           11.35
dac      half_lsb          none                                                                      0.532           0.5424         0.5313          0.5417         0.5321          0.5456
dac      sat_unit_mv       none                                                                      259.2           271.3          219.3           173.1          346.9           308
dac      sat_tail_mv       none                                                                      545.3           601.6          141.7           438.8          710.4           1017
dac      sat_rep_mv        none                                                                      602.2           203            610.2           330.6          470.3           195.9
cmp      preamp_gain       preamp_gain (own) >= 20                                                   70.98, met      38.34, met     64.92, met      34.68, met     76.14, met      41.65, met
cmp      preamp_vout_cm_v  preamp_level (own) >= 1                                                   1.691, met      1.284, met     1.329, met      1.305, met     1.675, met      1.64, met
cmp      tail1_vds_mv      none                                                                      364.7           359.5          208             334.4          390.8           521.1
cmp      wrong_decisions   none                                                                      0               0              0               0              0               0
cmp      t_dec_ns          none                                                                      1.453           2.359          2.31            3.168          1.041           1.38
loop     vocm_mv           none                                                                      983.7           822.4          805.7           817.7          988.5           997.7
loop     op_gain           none                                                                      9.951           9.959          9.945           9.958          9.95            9.963
loop     ugf_dm_mhz        none                                                                      6.989           5.103          8.055           5.402          6.585           4.435
loop     pm_dm_deg         pm_dm (locked) >= 60                                                      88.37, met      86.91, met     88.68, met      87.01, met     88.44, met      86.09, met
loop     ugf_cm_mhz        none                                                                      3.344           2.625          4.202           2.833          3.081           2.114
loop     pm_cm_deg         pm_cm (locked) >= 50                                                      76.65, met      78.49, met     77.46, met      77.43, met     78.23, met      78.37, met
gain     gain              gain (locked) >= 9.9 and <= 10.1; gain_margin (own) >= 9.92 and <= 10.08  9.979, met      9.935, met     9.967, met      9.932, met     9.981, met      9.962, met
gain     vout_mv           none                                                                      422.4           725.5          423             726.1          422             724
gain     vocm_mv           none                                                                      983.7           822.4          805.7           817.7          988.5           997.7
startup  settle_us         startup (locked) <= 100                                                   42.7, met       40.41, met     38.18, met      41.15, met     41.59, met      44.95, met
startup  ve1_mv            none                                                                      853.1           561.4          853             564.1          850.9           561.5
startup  ve8_mv            none                                                                      810.5           488.1          810.3           490.7          808.4           488.3
bias     ratio_pct         emitter_ratio (own) >= -0.75 and <= 0.75                                  -0.006407, met  -0.01299, met  -0.008661, met  -0.01542, met  -0.006388, met  -0.009571, met
bias     ie1_ua            none                                                                      9.3             10.57          12.6            11.19          8.716           7.76
bias     iref_pin_v        none                                                                      0.6636          0.5048         0.2751          0.4721         0.691           0.9007
bias     sink_cascode_v    none                                                                      0.5058          0.2626         0.1002          0.222          0.5385          0.6832
=======  ================  ========================================================================  ==============  =============  ==============  =============  ==============  ==============
