# Kaht

Kaht (Kelvin Auto-trimmed Hotspot Thermometer) is a SKY130 die-temperature sensor IP for an optical-link
transceiver, whose laser-driver bias loop needs the die temperature. Two substrate PNPs at equal 10 uA and a
1:8 emitter area give delta-VBE = (kT/q) ln 8; a folded-cascode fully differential amplifier of gain R2/R1 = 10
turns it into a differential output of 10 (kT/q) ln 8, about 1.79 mV/K (418, 538 and 713 mV at -40, 27 and
125 C), for the chip's ADC. At power-up a SAR controller nulls the amplifier's offset with a 6-bit current trim
before the ADC samples. It works from 1.62 to 1.98 V and from -40 to 125 C. A thermal-shutdown comparator on
the same output raises hot above 95, 105, 115 or 125 C (th[1:0]), with 10 K of hysteresis, for the laser
driver's protection.

What sets it apart: the trim DAC's unit current comes from a replica of the amplifier's input pair with a fixed
input difference V_x = iref x R(res_high_po), so one trim step is a fixed fraction of V_x in millivolts,
whatever the input pair's gm does with temperature and process (0.35-0.38 mV at every corner, where a
constant-current trim would move by x1.7 over temperature).

## Block diagram

```
 iref (10 uA, bandgap/R) -> kaht_bias --10 uA--> e1 --+   kaht_pnp: 3x3 PNP array (e1 centre, e8 ring)
 en ----------------------> (off with en low)
    vbp vbpc vbn vbnc <----+   +-------10 uA--> e8 --+
                                                 kaht_insw --- sp -- R1 1 MOhm -- vip --+-- R2 10 MOhm -- outn
                                    cal ------>  (run: sp=e1, sn=e8;                    |    C2
                                                  cal: sp=sn=e1)   --- sn -- R1 -- vin --+-- R2 --------- outp
                                                                kaht_amp (folded cascode, lvt PMOS pair,
                                                                native-follower CM sense) --> outp/outn --> ADC
                                       kaht_dac --- fp/fn (folding nodes)                   |   2 pF a side
                       trim[5:0], half ^                                     kaht_cmp (2-stage preamp
                                       |                                     + StrongARM + SR latch)
 en, clk (100 kHz) --> kaht_ctrl (SystemVerilog SAR; Verilator in ngspice via d_cosim) <-- cmp --+ --> done
 por_n, th[1:0] ----->      |  ^                                                           |
                            |  +-- trip -- kaht_tsd (NMOS pair on outp, lvt PMOS pair on outn, <--+
                            |              threshold: an iref copy in a res_high_po string on vocm)
                            +--> hot (also kaht_tsd's hysteresis tap)
```

Each side of the amplifier inverts: outp - outn = +(R2/R1)(e1 - e8). In calibration both R1 ends sit on e1, the
output is 11 x (offset + trim), and the comparator reads its sign. The controller takes en and the chip's
power-on reset por_n together through a reset synchroniser (two cycles), so that por_n holds the search while
the supply comes up even with en tied high. It then waits 16 cycles, tries bits 5..0 with 4 settling cycles
each, turns the half-step off (the residual offset is read there), releases the inputs and raises done after
56 cycles (560 us at 100 kHz).

en also powers the analog part down: with en low kaht_bias opens the iref pin ahead of its input diode, so the
chip's sink draws nothing through the IP, and takes every bias line to its off rail. The emitter and DAC sources
are four interleaved units each, so that I(e1)/I(e8) holds within 0.75% in every mismatch sample. A master
diode of four such units sets them and the thermal-shutdown threshold's copy (three units, 7.5 uA); one more
unit feeds the short-channel branches through an NMOS mirror.

kaht_tsd compares outp with vocm + V_th/2 on an NMOS pair and outn with vocm - V_th/2 on an lvt PMOS pair,
both summed in one folded cascode, with the outputs and vocm on gates only. V_th is the threshold copy of iref
in a res_high_po string whose midpoint a local loop holds at vocm, so it is a multiple of the chip's bandgap
and free of the resistor corner; its taps sit on the sensor's mean output over mismatch, 1.8242 mV/K. The
controller synchronises trip, gives the chip hot and feeds hot back as the hysteresis tap. hot is held through
a recalibration (en does not reset it) and is cleared only by the chip's power-on reset por_n.

## Results

The whole sensor (`signoff run signoff/kaht.toml`): every row runs on the schematic of the other blocks with
the drawn kaht_amp_core, kaht_amp_fb, kaht_insw, kaht_bias, kaht_pnp and kaht_rfb extracted from their layout (C
only, from Magic); the last column names the netlist as signoff's report gives it, or what the project's command
ran. Every row of the specification is built and met. signoff/pending holds two of the project's own rows, both
statistics of mismatch samples: function_mc, the function error's mean + 3 sigma over eight samples a corner
(up to 3.13% at ff_hot against the locked 2.32%; the nominal runs meet the locked function row; out of reach by
A8's analysis after three recorded attempts), and tsd_trip_mc, the shutdown trip's mean +/- 3 sigma at ss_hot.
The drawn core's configuration holds one more: area_bias, kaht_bias's 24,825 um^2 against the 16,000 um^2
budgeted. The verdicts of kaht and kaht_core are therefore SIGNOFF OPEN. The stretch row cmrr_stretch is missed
and gates nothing. The datasheet (doc/datasheet.md) gives every figure with its source and run.

<!-- results: start -->
Generated by tools/results_table.py from CI (`bash .ci/run` on a clean clone, empty HOME) of 2026-12-27 01:07 UTC on commit 6f2b869 (78 min 27 s for the whole CI on 8 cores); every figure is from the netlist named in the last
column. Typical: tt, 1.8 V, 27 C. Corners: tt, ss_cold, ss_hot and ff_hot at their temperatures and
the rows' own temperatures. Mismatch: the fixed-seed samples that signoff draws for the row.

| row | limit | unit | typical | corners | mismatch | state | from |
|---|---|---|---|---|---|---|---|
| function_typ | >= -2.02 and <= 2.02 | % | 1.362 | 1.362 |  | met | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted |
| function | >= -2.32 and <= 2.32 | % | 1.362 | 1.071 .. 1.836 |  | met | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted |
| offset_cal | <= 0.5 | mV |  |  | 0.002888 .. 0.2212 | met | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted |
| offset_cal_stretch | <= 0.35 | mV |  |  | 0.002888 .. 0.2212 | stretch met | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted |
| trim_range_neg | >= 10 | mV |  | 10.88 .. 12.05 |  | met | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted |
| trim_range_pos | >= 10 | mV |  | 10.88 .. 12.05 |  | met | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted |
| pretrim_offset | >= -10 and <= 10 (mean +/- 3 sigma) | mV |  |  | -4.382 .. 4.484 | met | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted |
| gain | >= 9.9 and <= 10.1 | V/V |  |  | 9.945 .. 9.993 | met | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted |
| ptat_ratio | >= 1.69092 and <= 1.72508 | V/V | 1.716 | 1.716 |  | met | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted |
| cmrr | >= -0.0017783 and <= 0.0017783 (mean +/- 3 sigma) | V/V |  |  | -0.000472 .. 0.0004657 | met | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted |
| cmrr_stretch | >= -0.00031623 and <= 0.00031623 (mean +/- 3 sigma) | V/V |  |  | -0.000472 .. 0.0004657 | stretch missed | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted |
| pm_dm | >= 60 | deg |  | 68.34 .. 78.54 |  | met | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted |
| pm_cm | >= 50 | deg |  | 66.09 .. 70.65 |  | met | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted |
| startup | <= 100 | us | 47.23 | 41.41 .. 55.86 |  | met | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted |
| supply_current | <= 200 | uA | 154.2 | 154.2 |  | met | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted |
| model_agree | <= 2 | mV | 0.05783 | 0.05008 .. 0.06215 |  | met | model against the schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted |
| logic_bench | <= 0 | count | 0 | 0 |  | met | RTL with the model (Icarus, Verilator) |
| logic_reset | <= 0 | count | 0 | 0 |  | met | RTL with the model (Icarus, Verilator) |
| flow_slack_slow | >= 0 | ns | 0.1591 | 0.1591 |  | met | routed controller (flow) |
| flow_slack_fast | >= 0 | ns | 0.1047 | 0.1047 |  | met | routed controller (flow) |
| flow_violations | <= 0 | count | 0 | 0 |  | met | routed controller (flow) |
| switch_ron | <= 1000 | Ohm | 177.5 | 155.8 .. 389.7 |  | met | schematic, kaht_bias, kaht_insw and kaht_pnp extracted |
| preamp_gain | >= 20 | V/V | 44.09 | 30.91 .. 51.57 |  | met | schematic, kaht_bias and kaht_pnp extracted |
| preamp_level | >= 1 | V | 1.525 | 1.329 .. 1.662 |  | met | schematic, kaht_bias and kaht_pnp extracted |
| trim_step | >= 0.33 and <= 0.4 | mV |  | 0.3453 .. 0.3827 |  | met | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted |
| dac_dnl | >= -0.2 and <= 0.2 (mean +/- 3 sigma) | LSB |  |  | -0.09183 .. 0.1012 | met | schematic, kaht_bias and kaht_pnp extracted |
| tail_headroom | >= 50 | mV | 544.1 | 91.48 .. 1105 |  | met | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_pnp and kaht_rfb extracted |
| sense_headroom | >= 50 | mV |  | 266.3 .. 401.1 |  | met | kaht_amp_fb extracted |
| loop_gain | >= 220 | V/V | 357 | 267.8 .. 372.9 |  | met | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_pnp and kaht_rfb extracted |
| gain_margin | >= 9.92 and <= 10.08 | V/V |  |  | 9.945 .. 9.993 | met | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted |
| function_margin | >= -2 and <= 2 | % | 1.362 | 1.071 .. 1.836 |  | met | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted |
| emitter_ratio | >= -0.75 and <= 0.75 | % |  |  | -0.2724 .. 0.3139 | met | kaht_bias and kaht_pnp extracted |
| function_mc | >= -2.32 and <= 2.32 (mean +/- 3 sigma) | % |  |  | -0.2196 .. 3.132 | missed (signoff/pending) | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted |
| standby_current_tt | <= 1 | uA | 0.7251 | 0.7251 |  | met | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted |
| standby_current | <= 5 | uA | 0.7251 | 0.6067 .. 3.33 |  | met | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted |
| wake_time | <= 100 | us | 41.83 | 36.52 .. 49.77 |  | met | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted |
| restart_offset | <= 0.5 | mV | 0.1789 | 0.1789 |  | met | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted |
| logic_power_up | <= 0 | count | 0 | 0 |  | met | RTL with the model (Icarus, Verilator) |
| logic_power_up_unknown | <= 0 | count | 0 | 0 |  | met | RTL with the model (Icarus, Verilator) |
| powerup_done | >= 1 |  |  |  | 1 | met | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted |
| powerup_first_decision | >= 0 | us |  |  | 213 | met | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted |
| powerup_sample_offset | >= 0.5 (mean) | share |  |  | 0.5 | met | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted |
| powerup_offset | <= 0.5 | mV |  |  | 0.01938 .. 0.1251 | met | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted |
| tsd_trip | >= -4 and <= 4 | K | 1.708 | 1.663 .. 1.832 |  | met | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted |
| tsd_trip_mc | >= -6 and <= 6 (mean +/- 3 sigma) | K |  |  | -7.569 .. 7.636 | missed (signoff/pending) | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted |
| tsd_hyst | >= 8 | K | 10.31 | 10.13 .. 10.34 |  | met | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted |
| tsd_hyst_wide | <= 12 | K | 10.36 | 10.22 .. 10.41 |  | met | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted |
| tsd_current | <= 15 | uA | 12.08 | 10.11 .. 13.46 |  | met | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted |
| threshold_copy | >= -0.6 and <= 0.6 (mean +/- 3 sigma) | % |  |  | -0.4146 .. 0.5785 | met | kaht_bias and kaht_pnp extracted |
| model_tsd | <= 1 | K | 0.038 | 0.0304 .. 0.038 |  | met | model against the schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted |
| hot_flag_hot | >= 1 |  |  | 1 |  | met | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted |
| hot_flag_cold | <= 0 |  | 0 | 0 |  | met | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted |
<!-- results: end -->

The drawn core alone (`signoff run signoff/kaht_core.toml`: DRC, LVS, extraction and one row on each cell):

<!-- results kaht_core: start -->
Generated by tools/results_table.py from CI (`bash .ci/run` on a clean clone, empty HOME) of 2026-12-27 01:07 UTC on commit 6f2b869 (78 min 27 s for the whole CI on 8 cores); every figure is from the netlist named in the last
column. Typical: tt, 1.8 V, 27 C. Corners: tt, ss_cold, ss_hot and ff_hot at their temperatures and
the rows' own temperatures. Mismatch: the fixed-seed samples that signoff draws for the row.

| row | limit | unit | typical | corners | mismatch | state | from |
|---|---|---|---|---|---|---|---|
| pnp_dvbe | >= 1 and <= 3 | % |  | 1.778 .. 2.485 |  | met | layout |
| rfb_ratio | >= 10 and <= 10.06 |  |  |  | 10 .. 10.05 | met | layout |
| emitter_ratio | >= -0.75 and <= 0.75 | % |  |  | -0.2724 .. 0.3139 | met | layout |
| threshold_copy | >= -0.6 and <= 0.6 (mean +/- 3 sigma) | % |  |  | -0.4146 .. 0.5785 | met | layout |
| iref_pin | >= 0.28 | V | 0.5647 | 0.3058 .. 0.8543 |  | met | layout |
| switch_ron | <= 1000 | Ohm | 177.5 | 155.8 .. 389.7 |  | met | layout |
| amp_tail_headroom | >= 50 | mV | 544.1 | 91.48 .. 1105 |  | met | layout |
| sense_headroom | >= 50 | mV |  | 266.3 .. 401.1 |  | met | layout |
| area_amp_core | <= 8000 | um^2 |  | 7776 |  | met | layout |
| area_amp_fb | <= 10000 | um^2 |  | 5287 |  | met | layout |
| area_insw | <= 500 | um^2 |  | 294.6 |  | met | layout |
| area_bias | <= 16000 | um^2 |  | 2.482e+04 |  | missed (signoff/pending) | layout |
<!-- results kaht_core: end -->

## The drawn cells

![The drawn cells as layout/kaht_core.tcl draws them](doc/kaht_core_layout.png)

kaht_pnp: 25 substrate PNPs in a 5 x 5 grid, e1 on the centre unit, e8 on the eight units of the ring around
it, 16 dummies (emitters on vss) on the outer ring; 1053.7 um^2. kaht_rfb: both sides' R1 and R2 as 88
res_high_po units in one row, ABBA, R1 at the centre, a dummy at each end, and each side's two short R2 trim
units outside the dummies, one at each end of the row; 21284 um^2. kaht_bias: a 3 x 6 array of PMOS units of
W 47.3, L 20 in one n-well inside one guard ring, with n-tap lines between the rows; e1 and e8 (A, B) share the
centroid of the upper three rows (A B B, A U A, B B A, U a dummy with its gate on vbs), the master diode (M,
four units) and the threshold copy (T, three units) that of the lower three (T M C, M T M, F M T, with idac in
C as one W 94.6, L 10 device and the feed in F); each row ends in a short dummy, and the cascodes, the L = 2
diode, the NMOS bias, the power-down devices and the resistors stand in one row under the array; 24825 um^2,
over the 16,000 um^2 budget (signoff/pending). kaht_amp_core: the input pair's fingers in two rows, ABBA over
BAAB, with a dummy at each end, in one n-well on the common source; the folding sinks, cascodes, boosters,
PMOS sources and cascodes and the CMFB pair in pairs mirrored about the pair's axis, fp/fn and outp/outn on
adjacent tracks of the same layers; 7776 um^2. kaht_amp_fb: the three native followers side by side (outp,
vocm, outn) with their sinks, the 2 x 1 MOhm divider and the MIM capacitors (C2 and the divider's); 5287 um^2.
kaht_insw: the three lvt switches in a deep n-well, split into two isolated p-wells on their bodies e1 and
e8, and the cal inverter; 295 um^2. Areas from the CI run above (signoff's figures). The picture is made by
layout/plot_core.py (KLayout's Python module) from the cells that `make draw` writes, and is committed with it.

## Use

Set up and run the main job (the whole sensor at 27 C: the trim code that the controller finds, then that code
held on the pins and the output at -40, 27 and 125 C):

    make typ

Pass the tests (pytest of the bench balun and of the drawn core's matching, then `signoff run` on every
configuration in signoff/, then the pending list):

    make test

`make corners` runs the whole sensor and the trim bench at every corner and in a fixed-seed mismatch run, and
prints the offset before trim (trim bench, offset_pre_mv) and after it (whole bench, offset_mv).

`make layout` draws kaht_pnp, kaht_rfb, kaht_bias, kaht_amp_core, kaht_amp_fb and kaht_insw from layout/kaht_core.tcl into build/layout/, signs them
off with `signoff run signoff/kaht_core.toml` (DRC, LVS, extraction and each cell's own row), and
simulates the extracted core in the gain, cmrr and whole benches at typical. `make draw` only draws it.

`make crossings` runs each block's shortest bench once at each crossing of process, passives, supply and
temperature (crossings/kaht_crossings.toml, outside CI), two runs at a time, and writes their table
(tools/crossings_table.py) to build/crossings/table.rst; doc/design_review.rst holds the last one.
`make model` runs the model bench at every corner: short block runs fit the real-number model
(rtl/kaht_model.sv), the model calibrates at 27 C with the controller in Icarus, and its output at -40, 27 and
125 C is compared with the transistors' with the same code held (model.err_mv, the locked model_agree row). The
model's hot takes its trip and release levels from the tsd bench's ramps, and the temperature at which the
model trips is compared with the one at which the transistors' output reaches the same level (model.tsd_err_k,
the own row model_tsd).

`make sweep-cal` runs a long Monte Carlo of the calibration on the model, outside CI: block runs under mismatch
give the spreads of the amplifier's and the comparator's offsets, the DAC's units and the step, then 5000
fixed-seed searches a corner run in Verilator (tools/sweep_cal.py). It writes doc/sweep-cal.md, failures
included.

`make function-mc` runs the whole sensor at every corner once without mismatch and in 40 fixed-seed mismatch
samples, outside CI, and writes the function error's spread (mean, sigma, least, greatest, the samples within
the locked bound, mean -/+ 3 sigma and a normal fit's share beyond the bound, in percent and in kelvin) to
doc/function_mc.md (tools/function_mc.py).

`make plots` makes the datasheet's runs and plots, outside CI (tools/plots.py, which needs matplotlib): the
output against temperature on transistors and on the model, the search trace of a whole run, and the trim
step and residual offset with a constant iref.

Needs: PDK_ROOT with sky130A, ngspice (with d_cosim and `ngspice vlnggen`), Verilator, Icarus Verilog, Magic,
Netgen, KLayout, OpenROAD and Yosys with the stock OpenROAD flow in FLOW_HOME, Python 3 with pytest, and
**signoff**, the machine's sign-off command, which the project requires: `make test` runs it, and its last
line is the verdict. Only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that failed is in
signoff/pending, and SIGNOFF FAIL or ERROR fails CI. CI (`.ci/run`) installs make, g++ and pytest, checks the
tools, builds the controller from source, draws the core from its script and runs `make test`.

Times on this machine (8 cores), measured on 2026-12-25 with the extracted core: `make typ` 83 s; `make layout`
97 s; `make model` 5 min 5 s (four corners one after another); `make sweep-cal` 7 min 22 s (two runs at a time);
`make plots` 9 min; on 2026-12-25 and 26 with kaht_bias drawn as well: `make function-mc` 19 min 42 s (six runs at
a time); `make crossings` about 8 min. CI (`bash .ci/run` on a clean clone with an empty HOME) took 28 min 1 s
on commit de86bea, with kaht_amp_core, kaht_amp_fb and kaht_insw drawn (34 min 1 s on 6087294, before the amp
bench's range sweeps left CI and the tsd bench's ramps left the whole analog part out; 30 min 17 s on 4e39517).
On the machine of 2026-12-27, CI took 78 min 27 s on commit 6f2b869, with the powerup bench added (its two
runs took 13 to 14 min each, beside the others): kaht's spec stage took 4,231 s and its faults 396 s. The
cause of the rest of the rise was not measured; the same benches were not timed on both machines.
`make plots` and `make sweep-cal` were not run again after the thermal-shutdown netlist, so the figures that
they make name their earlier commits; `make crossings` ran on 6087294, and `make function-mc` (40 samples a
corner) on the commit that doc/function_mc.md names.

## Layout of the project

- cells/: one block a file (kaht_bias, kaht_pnp, kaht_rfb, kaht_insw, kaht_amp_core, kaht_amp_fb, kaht_vocm,
  kaht_dac, kaht_cmp, kaht_tsd), kaht_amp.spice, which joins the amplifier's core, its output network and its common-mode reference, and kaht_analog.spice,
  which joins the blocks (kaht_io: the kit's buffers and wire loads on the controller's side; kaht_chain: all
  after the emitters; kaht_analog: the whole analog part).
  kaht_rfb.spice is generated by cells/gen_rfb.py.
- layout/: kaht_core.tcl, the Magic script that draws kaht_pnp, kaht_rfb, kaht_bias, kaht_amp_core, kaht_amp_fb and kaht_insw with the kit's devices. The cells
  are drawn into build/layout/ and are never committed.
- rtl/: the SAR controller (kaht_ctrl.sv), its d_cosim wrapper (kaht_ctrl_cosim.v), the real-number model
  of the analog part (kaht_model.sv) and kaht.sv, which joins the controller and the model as the whole IP for
  the chip's own simulation (the logic bench and the calibration Monte Carlo use it).
- flow/: the controller through the stock OpenROAD flow on sky130hd (config.mk, kaht_ctrl.sdc) and the script
  that runs it and reads the routed design's slack, violations, area and power (flow.sh, final.tcl).
- benches/: plain ngspice decks, one figure family a deck; balun.spice (the bench balun), tian.spice (the loop
  probe), iref.spice (the chip's bandgap-over-R reference as the benches model it), pins.spice (the controller's
  outputs held on pins), code_pins.spice (a swept trim code decoded to the pins), adc_load.spice (the ADC's load
  and the output balun), bias.spice (kaht_bias alone into the PNP pair), wake.spice (power-down and wake),
  whole_rig.spice (the whole, restart and powerup decks' rig), whole_drive.spice (the whole and restart decks'
  500 Ohm drivers), restart.spice (en dropped in a search), powerup.spice (en tied to a supply that ramps in
  1 ms, por_n released after the ramp, the controller's outputs through buf_2 on that supply), emitter_rig.spice (the gain, cmrr and model_loop decks' drive), amp_rig.spice (all
  around the amplifier in the amp and amp_range benches; amp_range.spice, the DAC's extremes and the input
  common-mode sweep, which no row reads and CI does not run); pnp.spice and rfb.spice (the drawn cells' own rows); ratio.py (a
  command bench: the whole sensor calibrates at 27 C, then DC with that code held); model.py with its decks
  model_*.spice and model_tb.sv (the command bench that fits the model and compares it with the transistors);
  netlist_runs.py (what the command benches share); probed.py (the amp benches' device probes moved onto the
  extracted core's fingers); sweep_temp.spice (the output from -40 to 125 C with a code held, for the
  datasheet); tsd.py (a command bench: tsd_sensor.spice finds the sensor's code and output at the corner, then
  tsd.spice ramps kaht_tsd alone through its trip and release, converted to kelvin with that output) and
  model_hot.spice (the output at 95 to 125 C with a code held, for the model's
  trip).
- signoff/: kaht.toml (benches, cells, the project's own rows, planted faults), kaht.limits.toml (a byte copy
  of the locked limits), kaht_core.toml (the drawn core's sign-off), pending.
- crossings/: the crossing corners, outside CI.
- tests/: pytest of the bench balun, of the drawn core's matching and of the project's own measurements;
  logic/ holds the controller's self-checking bench around the model (Icarus and Verilator), its reset test and
  the calibration Monte Carlo's testbench; cases/ holds the tests' inputs, faults/ the planted bugs.
- tools/: the generators of the README's results table, of the review record's and the datasheet's tables, the
  area estimate of the blocks not yet drawn, the calibration Monte Carlo and the datasheet's plots.
- doc/: datasheet.md, design_review.rst (the design review's findings, their severity, fix and the runs that
  cover them), design-notes.md (each design failure met, its cause and fix), sweep-cal.md (the calibration
  Monte Carlo's report), function_mc.md (the function error's spread under mismatch) and the datasheet's PNG
  plots.
