# Kaht die-temperature sensor, SKY130

## 1. Description

Kaht (Kelvin Auto-trimmed Hotspot Thermometer) is a die-temperature sensor IP for the SKY130 process. It
delivers a differential voltage proportional to absolute temperature, 10 (kT/q) ln 8 or about 1.79 mV/K, for
the chip's ADC. Two substrate PNPs biased at equal 10 uA currents with a 1:8 emitter area give delta-VBE, and a
folded-cascode fully differential amplifier with a closed-loop gain of R2/R1 = 10 drives the output. At
power-up a SAR controller nulls the amplifier's input offset with a 6-bit current trim on the amplifier's
folding nodes, before the ADC samples. The sensor works from 1.62 to 1.98 V and from -40 to 125 C.

The trim DAC's unit current comes from a replica of the amplifier's input pair held at a fixed input
difference V_x = iref x R(res_high_po). One trim step is therefore a fixed fraction of V_x in millivolts,
whatever the input pair's transconductance does over temperature and process.

The IP is delivered in two parts. kaht_analog holds the seven analog blocks as SPICE subcircuits on the kit's
devices, with the PNP array (kaht_pnp), the feedback resistors (kaht_rfb) and the bias (kaht_bias) drawn in Magic. kaht_ctrl is the
synthesisable SystemVerilog controller, taken through the stock OpenROAD flow on sky130_fd_sc_hd. A
real-number SystemVerilog model, kaht_model, stands for kaht_analog in the chip's own simulation, and the
module kaht (rtl/kaht.sv) joins it with kaht_ctrl, so that the chip sees only vdd, vss, iref, clk, en, done,
outp and outn.

## 2. Block diagram

```
 iref (10 uA) -> kaht_bias --10 uA--> e1 --+    kaht_pnp: e1 centre, e8 ring, dummies round
                           --10 uA--> e8 --+
                                       kaht_insw --- sp -- R1 1 MOhm -- vip --+-- R2 10 MOhm -- outn
                        cal --------->  (run: sp=e1, sn=e8;                   |     C2
                                         cal: sp=sn=e1)   --- sn -- R1 -- vin --+-- R2 --------- outp
                                                       kaht_amp (folded cascode, lvt PMOS pair,
                                                       resistive CM sense) --> outp, outn --> ADC
                             kaht_dac --- folding nodes                        |
                  trim[5:0], half ^                                   kaht_cmp (two-stage preamp,
                                  |                                   StrongARM, SR latch)
 en, clk (100 kHz) --> kaht_ctrl (SAR) <-------------------------------- cmp --+ --> done
```

Each side of the amplifier inverts, so outp - outn = +(R2/R1)(V(e1) - V(e8)). In calibration both R1 ends are
connected to e1, the differential output is 11 times the input-referred offset, and the comparator reads its
sign.

## 3. Pins

The pins of the two parts are listed in the table below. Analog levels are referred to vss.

| Pin | Part | Direction | Description |
|---|---|---|---|
| vdd | kaht_analog | supply | 1.62 to 1.98 V |
| vss | kaht_analog | supply | ground, substrate |
| iref | kaht_analog | input | reference current, 10 uA drawn out of the pin by the chip (section 7) |
| en | both | input | enable, asynchronous, low resets the controller and powers kaht_analog down |
| outp, outn | kaht_analog | output | differential output to the ADC, 2 pF a side |
| cal | both | kaht_ctrl to kaht_analog | high shorts the amplifier's inputs to e1 |
| half | both | kaht_ctrl to kaht_analog | high turns the half-step cell on |
| b5 to b0 | both | kaht_ctrl to kaht_analog | trim code, b5 most significant (trim[5:0] on kaht_ctrl) |
| cmp_clk | both | kaht_ctrl to kaht_analog | comparator clock, a rising edge decides |
| cmp | both | kaht_analog to kaht_ctrl | comparator decision, high when outp > outn |
| clk | kaht_ctrl | input | 100 kHz clock |
| done | kaht_ctrl | output | high when the calibration has finished and the output has settled |

## 4. Operation

### 4.1 Normal operation

With en high and done high, the inputs are connected to the two emitters and the output follows the die
temperature with the closed-loop bandwidth set by R2 and C2 (a time constant of a few microseconds). The trim
code found at power-up is held until en falls. The ADC must sample only while done is high.

### 4.2 Calibration sequence

The controller runs the sequence below on each rising edge of en. en is taken through a two-flip-flop reset
synchroniser, so the state machine is reset at once when en falls and leaves reset on the second clock edge
after en rises.

| Step | Clock cycles | cal | half | Action |
|---|---|---|---|---|
| Reset release | 2 | 1 | 1 | en synchronised, code 32 |
| Wait | 16 | 1 | 1 | bias and common-mode feedback settle |
| Bits 5 to 0 | 6 x 5 | 1 | 1 | trial bit set, 4 cycles of settling, comparator clocked, bit kept if cmp is high |
| Half-step off | 4 | 1 | 0 | the residual offset settles to +/- half a step |
| Release | 4 | 0 | 0 | inputs connected to the emitters, output settles |
| Done | - | 0 | 0 | done high, code held |

At 100 kHz done is raised 56 clock cycles (560 us) after en rises. The half-step cell is on during the search
and off afterwards, which centres the residual offset within about +/- 0.5 of a step instead of [0, 1).

### 4.3 Power-up and power-down

The bias has no zero-current state and needs no start-up circuit. en can be raised together with the supply,
because the 16-cycle wait covers the start-up time given in section 8.

With en low, kaht_analog is powered down. kaht_bias opens the iref pin on the pin's side of its input
diode, so the chip's sink draws no current through the IP and the pin falls towards vss, and it takes every
bias line to its off rail (vbp and vbpc to vdd, vbn and vbnc to vss). The controller is held in reset at the
same time, so cal and half are high and the code is 32. At typical the supply current left is mostly the
output common-mode divider of kaht_amp. At ff, 125 C the leakage of the DAC and the comparator adds about
2.3 uA (section 8). When en rises with the supply up, the bias and the output common mode
settle within the wake time of section 8, which is inside the controller's 18-cycle wait, and a new
calibration follows. en may fall at any point of the sequence: the search then starts again from the
beginning on the next rising edge.

## 5. Electrical characteristics

The table below gives each figure with its limit, its least, typical and greatest value, its source and the
run that made it. Typical is tt, 1.8 V, 27 C. The least and greatest values cover the four corners (tt; ss,
1.62 V, -40 C; ss, 1.62 V, 125 C; ff, 1.98 V, 125 C, with resistors and capacitors at the process's side), the
rows' own temperatures and, where the row has them, fixed-seed mismatch samples. "Schematic" means that the
blocks are simulated from their netlists with junction areas and estimated wire loads, and "extracted" that
kaht_bias, kaht_pnp and kaht_rfb come from their drawn layout (capacitance only).

<!-- datasheet characteristics: start -->
Generated by tools/datasheet_tables.py from `signoff run` in CI (`bash .ci/run` on a clean clone, empty HOME) of 2026-12-26 00:13 UTC on commit a2ca1ac (17 min 2 s for the whole CI on 8 cores).

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Source | Bench | State |
|---|---|---|---|---|---|---|---|---|---|
| PTAT output after power-up calibration, whole circuit, typical | tt | 1.317 | 1.317 | 1.317 | >= -2.02 and <= 2.02 | % | schematic, kaht_bias, kaht_pnp and kaht_rfb extracted | whole | met |
| PTAT output after power-up calibration, whole circuit, every corner | 4 corners | 1.056 | 1.317 | 1.733 | >= -2.32 and <= 2.32 | % | schematic, kaht_bias, kaht_pnp and kaht_rfb extracted | whole | met |
| Input-referred offset after calibration (absolute value), search by the controller | 4 corners, 8 samples each | 0.00123 |  | 0.2173 | <= 0.5 | mV | schematic, kaht_bias, kaht_pnp and kaht_rfb extracted | whole | met |
| Residual offset, stretch | 4 corners, 8 samples each | 0.00123 |  | 0.2173 | <= 0.35 | mV | schematic, kaht_bias, kaht_pnp and kaht_rfb extracted | whole | stretch met |
| Trim reach below the mid code, input-referred | 4 corners at -40 C, 125 C | 11.05 |  | 12.04 | >= 10 | mV | schematic, kaht_bias, kaht_pnp and kaht_rfb extracted | trim | met |
| Trim reach above the mid code, input-referred | 4 corners at -40 C, 125 C | 11.05 |  | 12.04 | >= 10 | mV | schematic, kaht_bias, kaht_pnp and kaht_rfb extracted | trim | met |
| Pre-trim input-referred offset, mean +/- 3 sigma, covered by the trim range | 4 corners, mean -/+ 3 sigma of 20 samples | -4.526 |  | 5.234 | >= -10 and <= 10 (mean +/- 3 sigma) | mV | schematic, kaht_bias, kaht_pnp and kaht_rfb extracted | trim | met |
| Closed-loop differential gain | 4 corners, 20 samples each | 9.935 |  | 9.99 | >= 9.9 and <= 10.1 | V/V | schematic, kaht_bias, kaht_pnp and kaht_rfb extracted | gain | met |
| V(125 C)/V(-40 C), 27 C code held | tt | 1.715 | 1.715 | 1.715 | >= 1.69092 and <= 1.72508 | V/V | schematic, kaht_bias, kaht_pnp and kaht_rfb extracted | ratio | met |
| DC common-to-differential conversion (CMRR >= 55 dB), mean +/- 3 sigma | tt, mean -/+ 3 sigma of 30 samples | -0.0005683 |  | 0.0005821 | >= -0.0017783 and <= 0.0017783 (mean +/- 3 sigma) | V/V | schematic, kaht_bias, kaht_pnp and kaht_rfb extracted | cmrr | met |
| CMRR >= 70 dB, stretch | tt, mean -/+ 3 sigma of 30 samples | -0.0005683 |  | 0.0005821 | >= -0.00031623 and <= 0.00031623 (mean +/- 3 sigma) | V/V | schematic, kaht_bias, kaht_pnp and kaht_rfb extracted | cmrr | stretch missed |
| Differential loop phase margin | 4 corners at -40 C, 27 C, 125 C | 86.31 | 87.95 | 88.76 | >= 60 | deg | schematic, kaht_bias, kaht_pnp and kaht_rfb extracted | loop | met |
| Common-mode loop phase margin | 4 corners at -40 C, 27 C, 125 C | 77.1 | 77.8 | 78.39 | >= 50 | deg | schematic, kaht_bias, kaht_pnp and kaht_rfb extracted | loop | met |
| Bias and common-mode start-up time | 4 corners | 37.29 | 41.25 | 49.36 | <= 100 | us | schematic, kaht_bias, kaht_pnp and kaht_rfb extracted | startup | met |
| Supply current after calibration, reference branch included | tt | 143.2 | 143.2 | 143.2 | <= 200 | uA | schematic, kaht_bias, kaht_pnp and kaht_rfb extracted | whole | met |
| Real-number model against transistors, differential output | 4 corners | 0.02604 | 0.02814 | 0.02814 | <= 2 | mV | model against the schematic, kaht_bias, kaht_pnp and kaht_rfb extracted | model | met |
| Self-checking controller bench around the model: failed checks | no corner, logic simulation | 0 | 0 | 0 | <= 0 | count | RTL with the model (Icarus, Verilator) | logic | met |
| Reset test in Icarus: outputs unknown after reset | no corner, logic simulation | 0 | 0 | 0 | <= 0 | count | RTL with the model (Icarus, Verilator) | logic | met |
| Controller after the stock OpenROAD flow: worst setup and hold slack, slow corner, 5% derate | slow and fast Liberty, routed | 0.3633 | 0.3633 | 0.3633 | >= 0 | ns | routed controller (flow) | flow | met |
| Controller after the stock OpenROAD flow: worst setup and hold slack, fast corner, 5% derate | slow and fast Liberty, routed | 0.1831 | 0.1831 | 0.1831 | >= 0 | ns | routed controller (flow) | flow | met |
| Controller after the stock OpenROAD flow: routing and DRC violations | slow and fast Liberty, routed | 0 | 0 | 0 | <= 0 | count | routed controller (flow) | flow | met |
| [R4] Input switch on-resistance, worst of the three, at the emitters' operating point | 4 corners | 155.8 | 177.4 | 388.8 | <= 1000 | Ohm | schematic, kaht_bias and kaht_pnp extracted | insw | met |
| [R3] Comparator preamplifier gain, both stages | 4 corners | 35.65 | 52.92 | 66.69 | >= 20 | V/V | schematic, kaht_bias and kaht_pnp extracted | cmp | met |
| [R3] Comparator preamplifier output common mode, the StrongARM's input level | 4 corners | 1.304 | 1.495 | 1.642 | >= 1 | V | schematic, kaht_bias and kaht_pnp extracted | cmp | met |
| [R5] Trim step, input-referred (reach from 31.5 steps >= 10 mV needs >= 0.318 mV) | 4 corners at -40 C, 125 C | 0.3507 |  | 0.3823 | >= 0.33 and <= 0.4 | mV | schematic, kaht_bias, kaht_pnp and kaht_rfb extracted | trim | met |
| [R6] DAC DNL at the 31-32 carry, mean +/- 3 sigma under mismatch | tt, mean -/+ 3 sigma of 20 samples | -0.1063 |  | 0.08679 | >= -0.2 and <= 0.2 (mean +/- 3 sigma) | LSB | schematic, kaht_bias and kaht_pnp extracted | dac | met |
| [R9] Input pair tail device Vds - Vdsat | 4 corners | 75.44 | 530.3 | 1095 | >= 50 | mV | schematic, kaht_bias, kaht_pnp and kaht_rfb extracted | amp | met |
| [R7] Amplifier DC loop gain (open-loop gain / 11) with R1 + R2, the CM sense and the comparator as load | 4 corners | 229.5 | 317.6 | 343.7 | >= 220 | V/V | schematic, kaht_bias, kaht_pnp and kaht_rfb extracted | amp | met |
| [A1] Closed-loop gain of every mismatch sample held 0.02 inside the locked gain row | 4 corners, 20 samples each | 9.935 |  | 9.99 | >= 9.92 and <= 10.08 | V/V | schematic, kaht_bias, kaht_pnp and kaht_rfb extracted | gain | met |
| [A1][A6] PTAT output after calibration held 0.32 inside the locked function row at every corner | 4 corners | 1.056 | 1.317 | 1.733 | >= -2 and <= 2 | % | schematic, kaht_bias, kaht_pnp and kaht_rfb extracted | whole | met |
| [A8] I(e1)/I(e8) - 1 of kaht_bias into the PNP pair, every mismatch sample | 4 corners, 20 samples each | -0.2762 |  | 0.4168 | >= -0.75 and <= 0.75 | % | kaht_bias and kaht_pnp extracted | bias | met |
| [A8][A17] PTAT output after calibration within the locked function row in every mismatch sample | 4 corners, 8 samples each | 1.029 |  | 2.284 | >= -2.32 and <= 2.32 | % | schematic, kaht_bias, kaht_pnp and kaht_rfb extracted | whole | met |
| [A9] Supply current with en low and the chip's sink on, transient from 100 us after the supply ramp | tt | 0.1847 | 0.1847 | 0.1847 | <= 1 | uA | schematic, kaht_bias, kaht_pnp and kaht_rfb extracted | wake | met |
| [A9] Supply current with en low and the chip's sink on, every corner | 4 corners | 0.1523 | 0.1847 | 2.689 | <= 5 | uA | schematic, kaht_bias, kaht_pnp and kaht_rfb extracted | wake | met |
| [A9][A16] en rising to the emitter currents and vocm within 1% of final, the chip's sink recovering | 4 corners | 32.49 | 35.45 | 43.36 | <= 100 | us | schematic, kaht_bias, kaht_pnp and kaht_rfb extracted | wake | met |
| [A9] Residual offset of the search that follows en falling in the middle of a search and rising again | tt | 0.178 | 0.178 | 0.178 | <= 0.5 | mV | schematic, kaht_bias, kaht_pnp and kaht_rfb extracted | restart | met |
<!-- datasheet characteristics: end -->

ngspice's devices are silent in a transient, so the amplifier's noise at the comparator is an estimate from
.noise. It is 38.4 to 54.1 uV rms input-referred over the four corners (noise bench in calibration, from the
runs of `make sweep-cal` on commit 42bf546, schematic with kaht_pnp and kaht_rfb extracted).

## 6. Temperature error

The output is compared with the ideal 10 (kT/q) ln 8 and the difference is given in kelvin, as the error of a
reading that takes the ideal slope. Its mean comes from the PNP pair's delta-VBE, which the kit's model puts
1.8 to 2.5% above (kT/q) ln 8 at 10 uA a side (the model's high-injection knee and reverse Early voltage act
on the single unit's higher current density), less the loop's gain error. Its spread comes from the pair's
own mismatch, the emitter currents' ratio, the residual offset within +/- half a trim step and the gain's
spread. The calibration removes the amplifier's offset but none of these, so a chip that needs a smaller
error must trim the slope at one temperature.

The table below gives the function error of the nominal run beside its spread over mismatch samples, which is
what a population of parts shows. Note that the nominal run's offset is zero, so its search ends on the
half-step tie and its residual sits at minus half a step, which lowers its error by 0.3 to 0.45%. The mean of
the samples is therefore the better figure for a typical part. At the hot corners the mean sits close to the
locked +/-2.32% bound, and no design change short of another PNP current density can move it (design notes,
"The PNP pair gives delta-VBE 1.8-2.5% above (kT/q) ln 8").

<!-- datasheet kelvin: start -->
The whole bench runs at each corner once without mismatch (nominal) and in 20 fixed-seed
mismatch samples (schematic, kaht_bias, kaht_pnp and kaht_rfb extracted; `make function-mc` on commit fc493c3, doc/function_mc.md). The error
in kelvin is err_pct / 100 x (T + 273.15). Generated by tools/datasheet_tables.py from those runs.

| Corner | Temperature (C) | Nominal (%) | Mean (%) | Sigma (%) | Greatest (%) | Within +/-2.32% | Nominal (K) | Mean (K) | Sigma (K) | Samples, least .. greatest (K) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V | 27 | 1.317 | 1.710 | 0.261 | 2.211 | 20 of 20 | 3.95 | 5.13 | 0.78 | 3.95 .. 6.64 |
| ss, 1.62 V | -40 | 1.056 | 1.508 | 0.323 | 2.028 | 20 of 20 | 2.46 | 3.52 | 0.75 | 2.36 .. 4.73 |
| ss, 1.62 V | 125 | 1.469 | 1.682 | 0.212 | 2.108 | 20 of 20 | 5.85 | 6.70 | 0.84 | 5.05 .. 8.39 |
| ff, 1.98 V | 125 | 1.733 | 1.984 | 0.177 | 2.284 | 20 of 20 | 6.90 | 7.90 | 0.71 | 6.59 .. 9.09 |

With the code found at 27 C held, the typical sensor reads as below (ratio bench, tt, 1.8 V, schematic, kaht_bias, kaht_pnp and kaht_rfb extracted,
from `signoff run` in CI (`bash .ci/run` on a clean clone, empty HOME) of 2026-12-26 00:13 UTC on commit a2ca1ac (17 min 2 s for the whole CI on 8 cores)). The last column is the error left after the chip scales the reading so that it is exact
at 27 C.

| Temperature (C) | Output (mV) | Ideal (mV) | Error (K) | Error after a slope trim at 27 C (K) |
|---|---|---|---|---|
| -40 | 422.49 | 417.79 | 2.62 | -0.44 |
| 27 | 544.93 | 537.85 | 3.95 | 0.00 |
| 125 | 724.71 | 713.45 | 6.28 | 1.02 |
<!-- datasheet kelvin: end -->

## 7. Reference current interface

iref must be the chip's bias current of the bandgap-over-resistor kind, 10 uA at 27 C, drawn out of the pin
by a sink whose output resistance is at least 10 MOhm. Its reference resistor must be a res_high_po
resistor, so that iref x R(res_high_po) is independent of process and nearly independent of temperature. The
trim step is a fixed fraction of iref x R(res_high_po), so a plain constant current moves the step with the
resistor's corner. The benches model the reference as a 1.2 V source over a res_high_po resistor, mirrored into
iref.

The pin sits one diode below vdd less a small drop in the power-down switch. A sink that leaves itself about
0.25 V at ss, 1.62 V, -40 C keeps its output resistance above 10 MOhm there.

<!-- datasheet pin: start -->
The iref pin's voltage and the drain-source voltage left across the sink's cascode, with the chip's sink
modelled as a cascoded nfet_01v8 mirror, are given below at each corner (bias bench, kaht_bias and kaht_pnp extracted, the
mismatch samples of the row emitter_ratio, from `signoff run` in CI (`bash .ci/run` on a clean clone, empty HOME) of 2026-12-26 00:13 UTC on commit a2ca1ac (17 min 2 s for the whole CI on 8 cores)). Generated by tools/datasheet_tables.py.

| Corner | Process, supply, temperature | Samples | iref pin, mean (V) | iref pin, least (V) | Sink cascode, mean (V) | Sink cascode, least (V) |
|---|---|---|---|---|---|---|
| tt | tt, 1.8 V, 27 C | 20 | 0.567 | 0.565 | 0.374 | 0.371 |
| ss_cold | ss, 1.62 V, -40 C | 20 | 0.306 | 0.304 | 0.150 | 0.147 |
| ss_hot | ss, 1.62 V, 125 C | 20 | 0.515 | 0.513 | 0.293 | 0.290 |
| ff_hot | ff, 1.98 V, 125 C | 20 | 0.859 | 0.857 | 0.615 | 0.612 |
<!-- datasheet pin: end -->

<!-- datasheet iref: start -->
The table below gives the trim step (trim bench, input-referred) and the residual offset after
calibration (whole bench, output / 11 just before release) at each corner and its own temperature, with
the bandgap-over-res_high_po reference (bandgap/R) and with a constant 10 uA iref of the same output
resistance (iconst=1). The last two columns give the whole bench's function error.

| Corner | Process, supply, temperature | Step, bandgap/R (mV) | Step, constant (mV) | Residual, bandgap/R (mV) | Residual, constant (mV) | Error, bandgap/R (%) | Error, constant (%) |
|---|---|---|---|---|---|---|---|
| tt | tt, 1.8 V, 27 C | 0.3570 | 0.3568 | 0.1780 | 0.1779 | 1.317 | 1.316 |
| ss_cold | ss, 1.62 V, -40 C | 0.3549 | 0.3870 | 0.1769 | 0.1928 | 1.056 | 1.143 |
| ss_hot | ss, 1.62 V, 125 C | 0.3507 | 0.4168 | 0.1751 | 0.2079 | 1.469 | 1.746 |
| ff_hot | ff, 1.98 V, 125 C | 0.3691 | 0.3385 | 0.1841 | 0.1689 | 1.733 | 1.564 |

The trim step at -40, 27 and 125 C at each corner's process, supply and passives is given in the table
below. Corners that differ only in temperature share a row.

| Corners | Reference | -40 C (mV) | 27 C (mV) | 125 C (mV) | Spread (%) |
|---|---|---|---|---|---|
| tt | bandgap/R | 0.3673 | 0.3570 | 0.3597 | 2.8 |
| tt | constant 10 uA | 0.3567 | 0.3568 | 0.3810 | 6.6 |
| ss_cold, ss_hot | bandgap/R | 0.3549 | 0.3449 | 0.3507 | 2.8 |
| ss_cold, ss_hot | constant 10 uA | 0.3870 | 0.3874 | 0.4168 | 7.5 |
| ff_hot | bandgap/R | 0.3823 | 0.3699 | 0.3691 | 3.5 |
| ff_hot | constant 10 uA | 0.3208 | 0.3188 | 0.3385 | 6.0 |

Runs: `signoff sim signoff/kaht.toml trim|whole --corner tt,ss_cold,ss_hot,ff_hot --samples 0` with and without `--at iconst=1` (trim also with `--at temp=-40,27,125`), schematic, kaht_bias, kaht_pnp and kaht_rfb extracted; commit 0643e9f.
<!-- datasheet iref: end -->

## 8. Supply current and start-up

The supply current of kaht_analog is taken from a transient after calibration at typical, since a DC operating
point leaves the comparator's latch in its metastable state. The supply current with en low is taken from a
transient as well, from 100 us after the supply ramp, with the chip's sink on. The start-up time is measured
from a supply and iref ramp with en high to the settled bias and output common mode, and the wake time from en
rising with the supply up, which includes the recovery of the chip's sink from its collapsed state. Settled means the
emitter currents and the output common mode within 1% of their final values. The controller's supply is not
simulated, and its figure below is an estimate from the routed design.

<!-- datasheet supply: start -->
The supply figures are listed below. Generated by tools/datasheet_tables.py from `signoff run` in CI (`bash .ci/run` on a clean clone, empty HOME) of 2026-12-26 00:13 UTC on commit a2ca1ac (17 min 2 s for the whole CI on 8 cores).

| Figure | Value | Conditions | Source |
|---|---|---|---|
| kaht_analog supply current | 143.2 uA | tt, 1.8 V, 27 C, after calibration, clock running | whole bench, schematic, kaht_bias, kaht_pnp and kaht_rfb extracted |
| kaht_analog supply current, en low | 0.185 uA at tt, 0.152 .. 2.69 uA | 4 corners, chip's sink on, 100 us after the supply ramp | wake bench, schematic, kaht_bias, kaht_pnp and kaht_rfb extracted |
| Wake, en rising to settled bias and output common mode | 32.5 .. 43.4 us | 4 corners, supply up | wake bench, schematic, kaht_bias, kaht_pnp and kaht_rfb extracted |
| Start-up, supply and iref ramp to settled bias, en high | 37.3 .. 49.4 us | 4 corners | startup bench, schematic, kaht_bias, kaht_pnp and kaht_rfb extracted |
| kaht_ctrl supply power, estimate | 0.168 uW (0.0931 uA at 1.8 V) | typical Liberty, 100 kHz, inputs toggling on one edge in twenty | flow bench, OpenROAD report_power on the routed design |
<!-- datasheet supply: end -->

## 9. Area

The drawn core's areas are signoff's figures for the drawn cells. The other blocks are not drawn yet, so their
areas are estimates from their netlists (tools/area_estimate.py). Each device gets a footprint, resistors and
PNPs at the drawn core's density and MOS devices and capacitors doubled for wiring and guard rings. The
controller's area is the cell area of the routed design from the flow.

<!-- datasheet area: start -->
The areas are listed below. Generated by tools/datasheet_tables.py from `signoff run` in CI (`bash .ci/run` on a clean clone, empty HOME) of 2026-12-26 00:13 UTC on commit a2ca1ac (17 min 2 s for the whole CI on 8 cores).

| Block | Area (um^2) | Source |
|---|---|---|
| kaht_pnp | 1054 | drawn, signoff's figure |
| kaht_rfb | 21284 | drawn, signoff's figure |
| kaht_bias | 16916 | drawn, signoff's figure |
| kaht_insw | 271 | estimate from the netlist, not drawn |
| kaht_amp_core | 16942 | estimate from the netlist, not drawn |
| kaht_amp_fb | 81518 | estimate from the netlist, not drawn |
| kaht_dac | 48473 | estimate from the netlist, not drawn |
| kaht_cmp | 5272 | estimate from the netlist, not drawn |
| kaht_io | 78 | estimate from the netlist, not drawn |
| kaht_ctrl | 1394 | cell area of the routed design (flow bench) |
| Total | 193201 | drawn, routed and estimated parts together, an estimate |
<!-- datasheet area: end -->

## 10. Model

kaht_model (rtl/kaht_model.sv) is a real-number model of kaht_analog with the same pins, real where the
signal is analog. It computes delta-VBE(T) with the kit pair's measured excess over (kT/q) ln 8, the
closed-loop gain from R2/R1, the emitters' re, the switch resistance and the finite loop gain, the input
offset, the trim DAC's step, code deviations and half-step, the comparator's offset and decision, and the
output common mode. Its parameters are fitted at each corner from short block runs by the model bench, which
compares the model with the transistors at -40, 27 and 125 C.

A Monte Carlo of the calibration on the model (`make sweep-cal`, doc/sweep-cal.md, commit 42bf546) drew the
amplifier's and the comparator's offsets, the DAC's unit currents, the step and the decision noise from the
spreads of the transistor benches, 5000 draws at each corner. No draw left a residual offset above 0.5 mV. The
largest was 0.367 mV (ff_hot), and 2 draws of 5000 at ff_hot were above the 0.35 mV of the stretch row.

<!-- datasheet model: start -->
The model's parameters at each corner, as the model bench fitted them from its block runs, and its
agreement with the transistors are listed below. Generated by tools/datasheet_tables.py from `signoff run` in CI (`bash .ci/run` on a clean clone, empty HOME) of 2026-12-26 00:13 UTC on commit a2ca1ac (17 min 2 s for the whole CI on 8 cores).

| Parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| fit_cmp_offset_mv | -0.025 | 0.075 | 0.075 | 0.075 |
| fit_current_ratio | 0.9999 | 0.9999 | 0.9999 | 0.9999 |
| fit_emitter_n | 1.029 | 1.017 | 1.017 | 1.04 |
| fit_excess_125 | 0.02338 | 0.02241 | 0.02241 | 0.02489 |
| fit_excess_27 | 0.02018 | 0.01945 | 0.01945 | 0.0214 |
| fit_excess_m40 | 0.0185 | 0.01788 | 0.01788 | 0.01962 |
| fit_half_lsb | 0.5367 | 0.5377 | 0.5377 | 0.5357 |
| fit_iref_125_ua | 9.43 | 8.372 | 8.372 | 10.94 |
| fit_iref_27_ua | 10.01 | 8.882 | 8.882 | 11.61 |
| fit_iref_m40_ua | 10.3 | 9.137 | 9.137 | 11.95 |
| fit_loop_gain_125 | 285.2 | 279.6 | 279.6 | 287.8 |
| fit_loop_gain_27 | 318.9 | 318.4 | 318.4 | 316.6 |
| fit_loop_gain_m40 | 346.5 | 332.5 | 332.5 | 346.6 |
| fit_noise_mv | 0.04505 | 0.04272 | 0.04272 | 0.04763 |
| fit_offset_drift_125_mv | 1.632e-05 | 2.205e-05 | 2.205e-05 | 1.304e-05 |
| fit_offset_drift_m40_mv | -4.097e-09 | -4.097e-09 | -4.097e-09 | -4.095e-09 |
| fit_offset_mv | 1.456e-08 | 2.502e-08 | 2.502e-08 | 6.369e-09 |
| fit_r1_ohm | 9.988e+05 | 1.1e+06 | 1.1e+06 | 8.81e+05 |
| fit_r_ratio | 10.03 | 10.03 | 10.03 | 10.03 |
| fit_ron_ohm | 169.9 | 269.4 | 269.4 | 125.6 |
| fit_step_mv | 0.3572 | 0.3887 | 0.3887 | 0.3188 |
| fit_step_scale_125 | 1.069 | 1.079 | 1.079 | 1.059 |
| fit_step_scale_m40 | 0.9996 | 0.9999 | 0.9999 | 1.004 |
| fit_vocm_shift_mv | -0.8034 | -5.683 | -5.683 | 4.688 |
| code | 32 | 32 | 32 | 32 |
| err_mv | 0.02814 | 0.02604 | 0.02604 | 0.02652 |
| largest of fit_inl_00_lsb .. fit_inl_63_lsb | 0.03366 | 0.03338 | 0.03338 | 0.03379 |
<!-- datasheet model: end -->

## 11. Typical curves

<!-- datasheet curves: start -->
The first two figures are made by `make plots` (tools/plots.py), the third by layout/plot_core.py.

![Output and its error in kelvin against temperature](output_vs_temperature.png)

Figure 1. Output and its error in kelvin against temperature: kaht_analog at tt (1.8 V), code 32 held, DC sweep -40 to 125 C in 5 C steps (benches/sweep_temp.spice, schematic, kaht_bias, kaht_pnp and kaht_rfb extracted), and rtl/kaht_model.sv with the model bench's fit at tt (schematic, kaht_bias, kaht_pnp and kaht_rfb extracted); commit 0643e9f.

![The offset search at power-up](search_trace.png)

Figure 2. The offset search at power-up: whole bench at tt (1.8 V, 27 C), kaht_ctrl in d_cosim (schematic, kaht_bias, kaht_pnp and kaht_rfb extracted), trace at 1 us steps; commit 0643e9f.

![The drawn cells, kaht_pnp, kaht_rfb and kaht_bias](kaht_core_layout.png)

Figure 3. The drawn cells, kaht_pnp, kaht_rfb and kaht_bias: the cells that `make draw` writes from layout/kaht_core.tcl, drawn by layout/plot_core.py.
<!-- datasheet curves: end -->
