# Kaht die-temperature sensor, SKY130

## 1. Description

Kaht (Kelvin Auto-trimmed Hotspot Thermometer) is a die-temperature sensor IP for the SKY130 process. It
delivers a differential voltage proportional to absolute temperature, 10 (kT/q) ln 8 or about 1.79 mV/K, for
the chip's ADC. Two substrate PNPs biased at equal 10 uA currents with a 1:8 emitter area give delta-VBE, and a
folded-cascode fully differential amplifier with a closed-loop gain of R2/R1 = 10 drives the output. At
power-up a SAR controller nulls the amplifier's input offset with a 6-bit current trim on the amplifier's
folding nodes, before the ADC samples. The sensor works from 1.62 to 1.98 V and from -40 to 125 C. A
thermal-shutdown comparator on the same output raises hot when the die passes 95, 105, 115 or 125 C, with
10 K of hysteresis, for a laser driver's protection (section 9).

The trim DAC's unit current comes from a replica of the amplifier's input pair held at a fixed input
difference V_x = iref x R(res_high_po). One trim step is therefore a fixed fraction of V_x in millivolts,
whatever the input pair's transconductance does over temperature and process.

The IP is delivered in two parts. kaht_analog holds the analog blocks as SPICE subcircuits on the kit's
devices, with the PNP array (kaht_pnp), the feedback resistors (kaht_rfb) and the bias (kaht_bias) drawn in Magic. kaht_ctrl is the
synthesisable SystemVerilog controller, taken through the stock OpenROAD flow on sky130_fd_sc_hd. A
real-number SystemVerilog model, kaht_model, stands for kaht_analog in the chip's own simulation, and the
module kaht (rtl/kaht.sv) joins it with kaht_ctrl, so that the chip sees only vdd, vss, iref, clk, en, por_n,
th[1:0], done, hot, outp and outn.

## 2. Block diagram

```
 iref (10 uA) -> kaht_bias --10 uA--> e1 --+    kaht_pnp: e1 centre, e8 ring, dummies round
                           --10 uA--> e8 --+
                                       kaht_insw --- sp -- R1 1 MOhm -- vip --+-- R2 10 MOhm -- outn
                        cal --------->  (run: sp=e1, sn=e8;                   |     C2
                                         cal: sp=sn=e1)   --- sn -- R1 -- vin --+-- R2 --------- outp
                                                       kaht_amp (folded cascode, lvt PMOS pair,
                                                       native-follower CM sense) --> outp, outn --> ADC
                             kaht_dac --- folding nodes                        |
                  trim[5:0], half ^                                   kaht_cmp (two-stage preamp,
                                  |                                   StrongARM, SR latch)
 en, clk (100 kHz) --> kaht_ctrl (SAR) <-------------------------------- cmp --+ --> done
 por_n, th[1:0] ----->      |  ^                                      kaht_tsd (two pairs on outp,
                            |  +---------------------------------- trip  outn; threshold string on
                            +--> hot (also the hysteresis tap) -->        an iref copy) --> hot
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
| outp, outn | kaht_analog | output | differential output to the ADC; at least 2 pF a side must stay connected at all times (section 4.1) |
| cal | both | kaht_ctrl to kaht_analog | high shorts the amplifier's inputs to e1 |
| half | both | kaht_ctrl to kaht_analog | high turns the half-step cell on |
| b5 to b0 | both | kaht_ctrl to kaht_analog | trim code, b5 most significant (trim[5:0] on kaht_ctrl) |
| cmp_clk | both | kaht_ctrl to kaht_analog | comparator clock, a rising edge decides |
| cmp | both | kaht_analog to kaht_ctrl | comparator decision, high when outp > outn |
| th1, th0 | both | kaht_ctrl to kaht_analog | shutdown setting registered by kaht_ctrl (tsd_th[1:0] on kaht_ctrl) |
| hot | both | kaht_ctrl to kaht_analog, and out to the chip | die above the shutdown setting; also selects kaht_tsd's hysteresis tap |
| trip | both | kaht_analog to kaht_ctrl | kaht_tsd's comparator output, asynchronous, low with en low |
| clk | kaht_ctrl | input | 100 kHz clock |
| por_n | kaht_ctrl | input | the chip's power-on reset, active low, asynchronous; low holds the calibration in reset and clears hot and the setting; must stay low until vdd is within 1.62 to 1.98 V |
| th[1:0] | kaht_ctrl | input | shutdown setting: 0, 1, 2, 3 for 95, 105, 115, 125 C |
| done | kaht_ctrl | output | high when the calibration has finished and the output has settled |

## 4. Operation

### 4.1 Normal operation

With en high and done high, the inputs are connected to the two emitters and the output follows the die
temperature with the closed-loop bandwidth set by R2 and C2 (a time constant of a few microseconds). The trim
code found at power-up is held until en falls. The ADC must sample only while done is high.

At least 2 pF a side must stay connected to outp and outn at all times, because the differential and
common-mode phase margins of section 5 depend on that load. An ADC that connects its sampling capacitor only
while it samples needs a fixed 2 pF a side beside it.

### 4.2 Calibration sequence

The controller runs the sequence below on each rising edge of en, and on the release of por_n with en high.
en and por_n together are taken through a two-flip-flop reset synchroniser, so the state machine is reset at
once when either falls and leaves reset on the second clock edge after both are high.

| Step | Clock cycles | cal | half | Action |
|---|---|---|---|---|
| Reset release | 2 | 1 | 1 | en and por_n synchronised, code 32 |
| Wait | 16 | 1 | 1 | bias and common-mode feedback settle |
| Bits 5 to 0 | 6 x 5 | 1 | 1 | trial bit set, 4 cycles of settling, comparator clocked, bit kept if cmp is high |
| Half-step off | 4 | 1 | 0 | the residual offset settles to +/- half a step |
| Release | 4 | 0 | 0 | inputs connected to the emitters, output settles |
| Done | - | 0 | 0 | done high, code held |

At 100 kHz done is raised 56 clock cycles (560 us) after en rises or por_n is released, whichever is later. The half-step cell is on during the search
and off afterwards, which centres the residual offset within about +/- 0.5 of a step instead of [0, 1).

### 4.3 Power-up and power-down

The bias has no zero-current state and needs no start-up circuit.

por_n is the chip's power-on reset. It must stay low until vdd is within 1.62 to 1.98 V. While it is low the
calibration is held in reset as with en low (cal and half high, code 32, done low), hot is cleared and the
registered shutdown setting is 95 C, so that kaht_tsd never compares against an undefined tap. The search
starts only after por_n is released, so en can be raised together with the supply or tied to it: the
calibration then runs in full after por_n's release, and the 16-cycle wait covers the start-up time given in
section 8. The powerup bench shows this with en tied to a supply that ramps in 1 ms and por_n released 2 us
after the ramp, at ss, 1.62 V, -40 C in two mismatch samples. en does not clear hot (section 9).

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
Generated by tools/datasheet_tables.py from CI (`bash .ci/run` on a clean clone, empty HOME) of 2026-12-27 01:07 UTC on commit 6f2b869 (78 min 27 s for the whole CI on 8 cores).

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Source | Bench | State |
|---|---|---|---|---|---|---|---|---|---|
| PTAT output after power-up calibration, whole circuit, typical | tt | 1.362 | 1.362 | 1.362 | >= -2.02 and <= 2.02 | % | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted | whole | met |
| PTAT output after power-up calibration, whole circuit, every corner | 4 corners | 1.071 | 1.362 | 1.836 | >= -2.32 and <= 2.32 | % | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted | whole | met |
| Input-referred offset after calibration (absolute value), search by the controller | 4 corners, 8 samples each | 0.002888 |  | 0.2212 | <= 0.5 | mV | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted | whole | met |
| Residual offset, stretch | 4 corners, 8 samples each | 0.002888 |  | 0.2212 | <= 0.35 | mV | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted | whole | stretch met |
| Trim reach below the mid code, input-referred | 4 corners at -40 C, 125 C | 10.88 |  | 12.05 | >= 10 | mV | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted | trim | met |
| Trim reach above the mid code, input-referred | 4 corners at -40 C, 125 C | 10.88 |  | 12.05 | >= 10 | mV | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted | trim | met |
| Pre-trim input-referred offset, mean +/- 3 sigma, covered by the trim range | 4 corners, mean -/+ 3 sigma of 20 samples | -4.382 |  | 4.484 | >= -10 and <= 10 (mean +/- 3 sigma) | mV | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted | trim | met |
| Closed-loop differential gain | 4 corners, 20 samples each | 9.945 |  | 9.993 | >= 9.9 and <= 10.1 | V/V | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted | gain | met |
| V(125 C)/V(-40 C), 27 C code held | tt | 1.716 | 1.716 | 1.716 | >= 1.69092 and <= 1.72508 | V/V | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted | ratio | met |
| DC common-to-differential conversion (CMRR >= 55 dB), mean +/- 3 sigma | tt, mean -/+ 3 sigma of 30 samples | -0.000472 |  | 0.0004657 | >= -0.0017783 and <= 0.0017783 (mean +/- 3 sigma) | V/V | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted | cmrr | met |
| CMRR >= 70 dB, stretch | tt, mean -/+ 3 sigma of 30 samples | -0.000472 |  | 0.0004657 | >= -0.00031623 and <= 0.00031623 (mean +/- 3 sigma) | V/V | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted | cmrr | stretch missed |
| Differential loop phase margin | 4 corners at -40 C, 27 C, 125 C | 68.34 | 74.31 | 78.54 | >= 60 | deg | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted | loop | met |
| Common-mode loop phase margin | 4 corners at -40 C, 27 C, 125 C | 66.09 | 67.88 | 70.65 | >= 50 | deg | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted | loop | met |
| Bias and common-mode start-up time | 4 corners | 41.41 | 47.23 | 55.86 | <= 100 | us | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted | startup | met |
| Supply current after calibration, reference branch included | tt | 154.2 | 154.2 | 154.2 | <= 200 | uA | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted | whole | met |
| Real-number model against transistors, differential output | 4 corners | 0.05008 | 0.05783 | 0.06215 | <= 2 | mV | model against the schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted | model | met |
| Self-checking controller bench around the model: failed checks | no corner, logic simulation | 0 | 0 | 0 | <= 0 | count | RTL with the model (Icarus, Verilator) | logic | met |
| Reset test in Icarus: outputs unknown after reset | no corner, logic simulation | 0 | 0 | 0 | <= 0 | count | RTL with the model (Icarus, Verilator) | logic | met |
| Controller after the stock OpenROAD flow: worst setup and hold slack, slow corner, 5% derate | slow and fast Liberty, routed | 0.1591 | 0.1591 | 0.1591 | >= 0 | ns | routed controller (flow) | flow | met |
| Controller after the stock OpenROAD flow: worst setup and hold slack, fast corner, 5% derate | slow and fast Liberty, routed | 0.1047 | 0.1047 | 0.1047 | >= 0 | ns | routed controller (flow) | flow | met |
| Controller after the stock OpenROAD flow: routing and DRC violations | slow and fast Liberty, routed | 0 | 0 | 0 | <= 0 | count | routed controller (flow) | flow | met |
| [R4] Input switch on-resistance, worst of the three, at the emitters' operating point | 4 corners | 155.8 | 177.5 | 389.7 | <= 1000 | Ohm | schematic, kaht_bias, kaht_insw and kaht_pnp extracted | insw | met |
| [R3] Comparator preamplifier gain, both stages | 4 corners | 30.91 | 44.09 | 51.57 | >= 20 | V/V | schematic, kaht_bias and kaht_pnp extracted | cmp | met |
| [R3] Comparator preamplifier output common mode, the StrongARM's input level | 4 corners | 1.329 | 1.525 | 1.662 | >= 1 | V | schematic, kaht_bias and kaht_pnp extracted | cmp | met |
| [R5] Trim step, input-referred (reach from 31.5 steps >= 10 mV needs >= 0.318 mV) | 4 corners at -40 C, 125 C | 0.3453 |  | 0.3827 | >= 0.33 and <= 0.4 | mV | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted | trim | met |
| [R6] DAC DNL at the 31-32 carry, mean +/- 3 sigma under mismatch | tt, mean -/+ 3 sigma of 20 samples | -0.09183 |  | 0.1012 | >= -0.2 and <= 0.2 (mean +/- 3 sigma) | LSB | schematic, kaht_bias and kaht_pnp extracted | dac | met |
| [R9] Input pair tail device Vds - Vdsat | 4 corners | 91.48 | 544.1 | 1105 | >= 50 | mV | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_pnp and kaht_rfb extracted | amp | met |
| [A25] CM sense: swing beyond vocm +/- 0.40 V before the sensed CM leaves its reference by 5 mV | 2 corners | 266.3 |  | 401.1 | >= 50 | mV | kaht_amp_fb extracted | cmsense | met |
| [R7] Amplifier DC loop gain (open-loop gain / 11) with R1 + R2, the CM sense and the comparator as load | 4 corners | 267.8 | 357 | 372.9 | >= 220 | V/V | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_pnp and kaht_rfb extracted | amp | met |
| [A1] Closed-loop gain of every mismatch sample held 0.02 inside the locked gain row | 4 corners, 20 samples each | 9.945 |  | 9.993 | >= 9.92 and <= 10.08 | V/V | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted | gain | met |
| [A1][A6] PTAT output after calibration held 0.32 inside the locked function row at every corner | 4 corners | 1.071 | 1.362 | 1.836 | >= -2 and <= 2 | % | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted | whole | met |
| [A8] I(e1)/I(e8) - 1 of kaht_bias into the PNP pair, every mismatch sample | 4 corners, 20 samples each | -0.2724 |  | 0.3139 | >= -0.75 and <= 0.75 | % | kaht_bias and kaht_pnp extracted | bias | met |
| [A8][A17][A27] PTAT output after calibration within the locked function row, mean +/- 3 sigma under mismatch | 4 corners, mean -/+ 3 sigma of 8 samples | -0.2196 |  | 3.132 | >= -2.32 and <= 2.32 (mean +/- 3 sigma) | % | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted | whole | missed (signoff/pending) |
| [A9] Supply current with en low and the chip's sink on, transient from 100 us after the supply ramp | tt | 0.7251 | 0.7251 | 0.7251 | <= 1 | uA | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted | wake | met |
| [A9] Supply current with en low and the chip's sink on, every corner | 4 corners | 0.6067 | 0.7251 | 3.33 | <= 5 | uA | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted | wake | met |
| [A9][A16] en rising to the emitter currents and vocm within 1% of final, the chip's sink recovering | 4 corners | 36.52 | 41.83 | 49.77 | <= 100 | us | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted | wake | met |
| [A9] Residual offset of the search that follows en falling in the middle of a search and rising again | tt | 0.1789 | 0.1789 | 0.1789 | <= 0.5 | mV | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted | restart | met |
| [A30] Power-up test in Icarus, en high from power-up and por_n pulsed: cases without one whole search to the code | no corner, logic simulation | 0 | 0 | 0 | <= 0 | count | RTL with the model (Icarus, Verilator) | logic | met |
| [A30] Power-up test in Icarus, en high from power-up: output bits unknown from por_n's fall on | no corner, logic simulation | 0 | 0 | 0 | <= 0 | count | RTL with the model (Icarus, Verilator) | logic | met |
| [A30] done at the end of a calibration with en tied to the supply, a 1 ms ramp and por_n released after it | ss_cold, 2 samples each | 1 |  | 1 | >= 1 |  | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted | powerup | met |
| [A30] The search's first decision after por_n's release, en tied to the supply | ss_cold, 2 samples each | 213 |  | 213 | >= 0 | us | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted | powerup | met |
| [A30] Share of the power-up samples whose offset at the first decision is over 1 mV, so that the bench can fail | ss_cold, mean of 2 samples | 0.5 |  | 0.5 | >= 0.5 (mean) | share | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted | powerup | met |
| [A30] Residual offset after a calibration with en tied to the supply, a 1 ms ramp and por_n released after it | ss_cold, 2 samples each | 0.01938 |  | 0.1251 | <= 0.5 | mV | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted | powerup | met |
| [A11] Trip of kaht_tsd against its setting, worst of the four, the sensor's own output converting volts to kelvin | 4 corners | 1.663 | 1.708 | 1.832 | >= -4 and <= 4 | K | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted | tsd | met |
| [A11][A13] Trip of kaht_tsd against its setting, worst of the four, mean +/- 3 sigma under mismatch | ss_hot, mean -/+ 3 sigma of 8 samples | -7.569 |  | 7.636 | >= -6 and <= 6 (mean +/- 3 sigma) | K | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted | tsd | missed (signoff/pending) |
| [A11] Hysteresis of kaht_tsd, trip less release, least of the four settings | 4 corners | 10.13 | 10.31 | 10.34 | >= 8 | K | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted | tsd | met |
| [A11] Hysteresis of kaht_tsd, trip less release, largest of the four settings | 4 corners | 10.22 | 10.36 | 10.41 | <= 12 | K | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted | tsd | met |
| [A11] kaht_tsd's supply current with its threshold copy, en high | 4 corners | 10.11 | 12.08 | 13.46 | <= 15 | uA | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted | tsd | met |
| [A13] Threshold copy's ratio to the iref pin's current, less 1, mean +/- 3 sigma under mismatch | 4 corners, mean -/+ 3 sigma of 20 samples | -0.4146 |  | 0.5785 | >= -0.6 and <= 0.6 (mean +/- 3 sigma) | % | kaht_bias and kaht_pnp extracted | bias | met |
| [A11] The model's trip temperature against the transistors', worst of the four settings | 4 corners | 0.0304 | 0.038 | 0.038 | <= 1 | K | model against the schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted | model | met |
| [A14] hot after the search with th at 115 C, die at 125 C | 2 corners | 1 |  | 1 | >= 1 |  | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted | whole | met |
| [A14] hot after the search with th at 115 C, die at 27 C or -40 C | 2 corners | 0 | 0 | 0 | <= 0 |  | schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted | whole | met |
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

The project's row function_mc holds the mean + 3 sigma of the whole bench's eight samples a corner within the
locked 2.32%. With the amplifier drawn and its gate-only common-mode sense (CI of 2026-12-26 10:55 UTC on commit
de86bea) it reads 2.97% at tt, 3.12% at ss_cold, 2.77% at ss_hot and 3.13% at ff_hot, and stands open in
signoff/pending: the gain rows hold the gain within 0.2%, and the pair's excess fixes the mean (design notes,
"The function's tail: three attempts"). Forty samples a corner on the same netlist give, at tt, 38 of 40 parts
within the bound, mean 1.660%, sigma 0.318%, mean + 3 sigma 2.614% and 1.9% of parts beyond by a normal fit,
at ff_hot 30 of 40 within, mean 2.131%, sigma 0.285%, mean + 3 sigma 2.984% and 25% beyond by a normal fit,
and at ss_cold 39 of 40 within, mean 1.509%, sigma 0.404%, mean + 3 sigma 2.721% and 2.2% beyond (schematic with the amplifier, input switch, kaht_bias, kaht_pnp and kaht_rfb extracted; `signoff sim
signoff/kaht.toml whole --corner C --samples 40` on commits e1af6b3 and 72aabce). A chip that needs every
part within 2.32% at 125 C must trim the slope. The table below is from `make function-mc` on the earlier
netlist of fc493c3 (resistive sense, amplifier not drawn); ss_hot was not run again with 40 samples.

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
mismatch samples of the row emitter_ratio, from CI (`bash .ci/run` on a clean clone, empty HOME) of 2026-12-27 01:07 UTC on commit 6f2b869 (78 min 27 s for the whole CI on 8 cores)). Generated by tools/datasheet_tables.py.

| Corner | Process, supply, temperature | Samples | iref pin, mean (V) | iref pin, least (V) | Sink cascode, mean (V) | Sink cascode, least (V) |
|---|---|---|---|---|---|---|
| tt | tt, 1.8 V, 27 C | 20 | 0.565 | 0.563 | 0.372 | 0.371 |
| ss_cold | ss, 1.62 V, -40 C | 20 | 0.306 | 0.304 | 0.150 | 0.149 |
| ss_hot | ss, 1.62 V, 125 C | 20 | 0.513 | 0.510 | 0.290 | 0.289 |
| ff_hot | ff, 1.98 V, 125 C | 20 | 0.855 | 0.852 | 0.610 | 0.608 |
<!-- datasheet pin: end -->

At the six crossings of process, passives, supply and temperature (`make crossings` on commit 6087294, bias
bench without mismatch, schematic with kaht_bias and kaht_pnp extracted) the pin sits at 0.664 V (ss_cold_hv),
0.500 V (ff_hot_lv), 0.277 V (ss_rlow_cold), 0.471 V (ss_rlow_hot), 0.688 V (ff_rhigh_cold) and 0.894 V
(ff_rhigh_hot), with 0.506, 0.258, 0.102, 0.221, 0.535 and 0.677 V across the benches' sink cascode. The
pin's least voltage over the corners and crossings, 0.277 V at slow devices, low resistors, 1.62 V and
-40 C, is the compliance that the chip's sink must leave itself: a sink that keeps its output resistance
above 10 MOhm with its output at 0.27 V serves the IP everywhere.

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
The supply figures are listed below. Generated by tools/datasheet_tables.py from CI (`bash .ci/run` on a clean clone, empty HOME) of 2026-12-27 01:07 UTC on commit 6f2b869 (78 min 27 s for the whole CI on 8 cores).

| Figure | Value | Conditions | Source |
|---|---|---|---|
| kaht_analog supply current | 154.2 uA | tt, 1.8 V, 27 C, after calibration, clock running | whole bench, schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted |
| kaht_analog supply current, en low | 0.725 uA at tt, 0.607 .. 3.33 uA | 4 corners, chip's sink on, 100 us after the supply ramp | wake bench, schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted |
| Wake, en rising to settled bias and output common mode | 36.5 .. 49.8 us | 4 corners, supply up | wake bench, schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted |
| Start-up, supply and iref ramp to settled bias, en high | 41.4 .. 55.9 us | 4 corners | startup bench, schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted |
| kaht_ctrl supply power, estimate | 0.263 uW (0.146 uA at 1.8 V) | typical Liberty, 100 kHz, inputs toggling on one edge in twenty | flow bench, OpenROAD report_power on the routed design |
<!-- datasheet supply: end -->

## 9. Thermal shutdown

### 9.1 Operation

kaht_tsd compares the sensor's own output with a threshold and needs no clock. An NMOS pair compares outp with
r_p = vocm + V_th/2 and an lvt PMOS pair compares outn with r_n = vocm - V_th/2, and their currents are summed
in one folded-cascode stage, so that trip rises when outp - outn exceeds V_th. Both outputs and vocm are taken
on gates only, so the comparator loads neither the closed loop's output nor the common-mode reference.

V_th is a copy of iref (7.5 uA, three source units of kaht_bias against the four of its master diode) in a
res_high_po string of the reference resistor's width, whose midpoint a local loop holds at vocm. V_th is
therefore a multiple of the chip's bandgap voltage, free of the resistor corner. It follows the bandgap one to
one, so an error of 1% in the bandgap moves the trip by about 1% of its absolute temperature, 3.7 K at 95 C and
4.0 K at 125 C. The taps sit at 1.8242 mV/K times the absolute temperature, the sensor's mean output over
mismatch, not the ideal 10 (kT/q) ln 8.

| th[1:0] | Trip | Release | V_th at trip (mV) | V_th at release (mV) |
|---|---|---|---|---|
| 0 | 95 C | 85 C | 671.6 | 653.3 |
| 1 | 105 C | 95 C | 689.8 | 671.6 |
| 2 | 115 C | 105 C | 708.0 | 689.8 |
| 3 | 125 C | 115 C | 726.3 | 708.0 |

kaht_ctrl registers th[1:0] and passes it to kaht_tsd. trip is synchronised by two flip-flops on clk, and hot
follows it only from the third clock edge after done rises, the first edge at which the synchroniser holds a
sample taken after the calibration. en does not reset hot, because a new calibration shorts the amplifier's
inputs, which then read cold. From en falling until the first reading after the next done, hot is held, and
kaht_tsd's hysteresis tap follows the held value, so that a die inside the hysteresis band resumes at the
release level. Only por_n low clears hot (and sets the registered setting to 95 C). With en low, trip is held
low and kaht_tsd draws leakage only.

### 9.2 Characteristics

<!-- datasheet shutdown: start -->
Trip and release of each setting at each corner without mismatch are listed below (tsd bench, schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted,
from CI (`bash .ci/run` on a clean clone, empty HOME) of 2026-12-27 01:07 UTC on commit 6f2b869 (78 min 27 s for the whole CI on 8 cores)). Each is the sensor's output at which trip rises or falls on the slow ramp, converted to
temperature with the slope of the sensor's own output at the corner. Generated by
tools/datasheet_tables.py.

| Corner | Slope (mV/K) | 95 C (C) | 105 C (C) | 115 C (C) | 125 C (C) | Hysteresis (K) | Current (uA) |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 1.8163 | 96.6 / 86.2 | 106.6 / 96.3 | 116.7 / 106.3 | 126.7 / 116.4 | 10.31 .. 10.36 | 12.08 |
| ss, 1.62 V, -40 C | 1.8111 | 96.4 / 86.0 | 106.5 / 96.1 | 116.6 / 106.2 | 126.7 / 116.3 | 10.34 .. 10.41 | 10.91 |
| ss, 1.62 V, 125 C | 1.8195 | 96.8 / 86.6 | 106.7 / 96.6 | 116.7 / 106.5 | 126.6 / 116.5 | 10.13 .. 10.22 | 10.11 |
| ff, 1.98 V, 125 C | 1.8248 | 96.7 / 86.4 | 106.6 / 96.4 | 116.6 / 106.3 | 126.5 / 116.3 | 10.18 .. 10.26 | 13.46 |

The trip error of the worst setting in each mismatch sample (the row tsd_trip_mc's runs) is summarised
below.

| Corner | Samples | Mean (K) | Sigma (K) | Least (K) | Greatest (K) |
|---|---|---|---|---|---|
| ss_hot | 8 | 0.03 | 2.53 | -3.20 | 4.42 |

The bench's conversion extrapolates the sensor's output at the corner's temperature as proportional to
absolute temperature. The model bench finds the trip temperature itself, where the sensor's output with
its code held (DC at 95 to 125 C) reaches the same trip level (schematic, kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted). Both are listed below, in C.

| Corner | 95 C: held / bench | 105 C | 115 C | 125 C | Model's trip, largest difference (K) |
|---|---|---|---|---|---|
| tt | 95.83 / 96.60 | 105.71 / 106.62 | 115.64 / 116.69 | 125.52 / 126.71 | 0.038 |
| ss_cold | 95.00 / 96.42 | 104.92 / 106.48 | 114.90 / 116.59 | 124.83 / 126.66 | 0.030 |
| ss_hot | 97.10 / 96.83 | 106.92 / 106.75 | 116.78 / 116.70 | 126.58 / 126.60 | 0.034 |
| ff_hot | 97.03 / 96.67 | 106.82 / 106.58 | 116.70 / 116.58 | 126.50 / 126.52 | 0.037 |
<!-- datasheet shutdown: end -->

The bandgap's own tolerance and the chip's current mirror on the iref pin are not in these figures: the
comparator under test takes an exact 1.2 V over the reference resistor, sunk without the modelled mirror. Both
move the trip one to one with iref, 4 K at 125 C for 1% of iref, and belong to the chip's budget. The threshold
copy's ratio to iref under mismatch is the row threshold_copy (section 5).

## 10. Area

The drawn core's areas are signoff's figures for the drawn cells: kaht_pnp, kaht_rfb, kaht_bias, kaht_insw,
kaht_amp_core and kaht_amp_fb. kaht_bias, at 24,825 um^2, is over the 16,000 um^2 that the plan budgets, since
the units that its threshold copy and emitter ratio need are 17,312 um^2 of gate (open in signoff/pending).
The other blocks are not drawn yet, so their areas are estimates from their netlists (tools/area_estimate.py). Each device gets a footprint, resistors and
PNPs at the drawn core's density and MOS devices and capacitors doubled for wiring and guard rings. The
controller's area is the cell area of the routed design from the flow.

<!-- datasheet area: start -->
The areas are listed below. Generated by tools/datasheet_tables.py from CI (`bash .ci/run` on a clean clone, empty HOME) of 2026-12-27 01:07 UTC on commit 6f2b869 (78 min 27 s for the whole CI on 8 cores).

| Block | Area (um^2) | Source |
|---|---|---|
| kaht_pnp | 1054 | drawn, signoff's figure |
| kaht_rfb | 21284 | drawn, signoff's figure |
| kaht_bias | 24825 | drawn, signoff's figure |
| kaht_insw | 295 | drawn, signoff's figure |
| kaht_amp_core | 7776 | drawn, signoff's figure |
| kaht_amp_fb | 5287 | drawn, signoff's figure |
| kaht_vocm | 2989 | estimate from the netlist, not drawn |
| kaht_dac | 48473 | estimate from the netlist, not drawn |
| kaht_cmp | 5272 | estimate from the netlist, not drawn |
| kaht_tsd | 6073 | estimate from the netlist, not drawn |
| kaht_io | 108 | estimate from the netlist, not drawn |
| kaht_ctrl | 1729 | cell area of the routed design (flow bench) |
| Total | 125164 | drawn, routed and estimated parts together, an estimate |
<!-- datasheet area: end -->

## 11. Model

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
agreement with the transistors are listed below. Generated by tools/datasheet_tables.py from CI (`bash .ci/run` on a clean clone, empty HOME) of 2026-12-27 01:07 UTC on commit 6f2b869 (78 min 27 s for the whole CI on 8 cores).

| Parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| fit_cmp_offset_mv | -0.025 | 0.075 | 0.075 | 0.225 |
| fit_current_ratio | 0.9999 | 0.9999 | 0.9999 | 0.9999 |
| fit_emitter_n | 1.019 | 1.018 | 1.018 | 1.021 |
| fit_excess_125 | 0.02374 | 0.02263 | 0.02263 | 0.02539 |
| fit_excess_27 | 0.02029 | 0.01944 | 0.01944 | 0.02162 |
| fit_excess_m40 | 0.01847 | 0.01773 | 0.01773 | 0.0197 |
| fit_half_lsb | 0.5375 | 0.5388 | 0.5388 | 0.5362 |
| fit_iref_125_ua | 9.43 | 8.372 | 8.372 | 10.94 |
| fit_iref_27_ua | 10.01 | 8.881 | 8.881 | 11.61 |
| fit_iref_m40_ua | 10.3 | 9.137 | 9.137 | 11.95 |
| fit_loop_gain_125 | 332.2 | 322.8 | 322.8 | 339.4 |
| fit_loop_gain_27 | 358.2 | 352.5 | 352.5 | 360.6 |
| fit_loop_gain_m40 | 380.8 | 358.5 | 358.5 | 387.5 |
| fit_noise_mv | 0.04551 | 0.04331 | 0.04331 | 0.04794 |
| fit_offset_drift_125_mv | 9.576e-06 | 1.294e-05 | 1.294e-05 | 7.637e-06 |
| fit_offset_drift_m40_mv | 6.816e-09 | 1.364e-08 | 1.364e-08 | -9.552e-09 |
| fit_offset_mv | 2.729e-08 | 5.867e-08 | 5.867e-08 | 2.137e-08 |
| fit_r1_ohm | 9.988e+05 | 1.1e+06 | 1.1e+06 | 8.81e+05 |
| fit_r_ratio | 10.03 | 10.03 | 10.03 | 10.03 |
| fit_ron_ohm | 170 | 270 | 270 | 125.5 |
| fit_step_mv | 0.3589 | 0.3864 | 0.3864 | 0.3231 |
| fit_step_scale_125 | 1.091 | 1.103 | 1.103 | 1.078 |
| fit_step_scale_m40 | 0.9835 | 0.9788 | 0.9788 | 0.9912 |
| fit_tsd_release_0_mv | 652.8 | 650.5 | 654.6 | 656.1 |
| fit_tsd_release_1_mv | 671.1 | 668.8 | 672.7 | 674.4 |
| fit_tsd_release_2_mv | 689.3 | 687 | 690.8 | 692.5 |
| fit_tsd_release_3_mv | 707.6 | 705.4 | 708.9 | 710.7 |
| fit_tsd_trip_0_mv | 671.6 | 669.3 | 673.2 | 674.9 |
| fit_tsd_trip_1_mv | 689.8 | 687.5 | 691.2 | 692.9 |
| fit_tsd_trip_2_mv | 708.1 | 705.9 | 709.3 | 711.2 |
| fit_tsd_trip_3_mv | 726.3 | 724.1 | 727.3 | 729.3 |
| fit_vocm_shift_mv | -2.93 | -5.059 | -5.059 | -0.6217 |
| code | 32 | 32 | 32 | 32 |
| err_mv | 0.05783 | 0.06215 | 0.06215 | 0.05008 |
| tsd_err_k | 0.038 | 0.0304 | 0.0338 | 0.0374 |
| largest of fit_inl_00_lsb .. fit_inl_63_lsb | 0.03497 | 0.03413 | 0.03413 | 0.03555 |
<!-- datasheet model: end -->

## 12. Typical curves

<!-- datasheet curves: start -->
The first two figures are made by `make plots` (tools/plots.py), the third by layout/plot_core.py.

![Output and its error in kelvin against temperature](output_vs_temperature.png)

Figure 1. Output and its error in kelvin against temperature: kaht_analog at tt (1.8 V), code 32 held, DC sweep -40 to 125 C in 5 C steps (benches/sweep_temp.spice, schematic, kaht_bias, kaht_pnp and kaht_rfb extracted), and rtl/kaht_model.sv with the model bench's fit at tt (schematic, kaht_bias, kaht_pnp and kaht_rfb extracted); commit 0643e9f.

![The offset search at power-up](search_trace.png)

Figure 2. The offset search at power-up: whole bench at tt (1.8 V, 27 C), kaht_ctrl in d_cosim (schematic, kaht_bias, kaht_pnp and kaht_rfb extracted), trace at 1 us steps; commit 0643e9f.

![The drawn cells](kaht_core_layout.png)

Figure 3. The drawn cells, kaht_pnp, kaht_rfb, kaht_bias, kaht_amp_core, kaht_amp_fb and kaht_insw: the cells that `make draw` writes from layout/kaht_core.tcl, drawn by layout/plot_core.py.
<!-- datasheet curves: end -->
