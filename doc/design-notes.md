# Kaht design notes

Each design failure met while building Kaht, with its cause and fix. Figures name the run that made them and
whether they come from the schematic, the model or an extracted layout.

## The PNP pair gives delta-VBE 1.8-2.5% above (kT/q) ln 8

- Seen: kaht_pnp alone at 10 uA a side (a bench current; schematic, `signoff sim` of a scratch deck at tt,
  ss_cold, ss_hot and ff_hot): delta-VBE = 42.54, 54.88, 73.10 mV at -40, 27, 125 C against the ideal 41.78,
  53.78, 71.35 mV: +1.82%, +2.03%, +2.45%, nearly the same at every process corner. The ratio V(125)/V(-40)
  is 1.718, +0.6% from 1.708.
- Cause: the kit's W3p40L3p40 model at the single unit's current density. This note first put it down to a
  current gain that falls in the eight units, and that was wrong. A trial of the pair alone (review of the built
  specification, finding A8) gives beta 14.39 in the unit and 14.30 in the eight at 10 uA, 27 C, the collector
  currents' ratio within 0.02% of the emitters', and a resistor in each base moves the excess by under 0.07%.
  The excess grows with the current (1.19, 1.31, 2.03 and 4.14% at 1, 3, 10 and 30 uA a side, 27 C), as the
  model card's high-injection knee (ikf 0.39 mA, nkf 0.43, falling with temperature) and its reverse Early
  voltage (var 4.3 V, acting on the unit's higher VBE) make it. The architecture's budget (base-current and
  resistance terms +0.1 to +0.2%) did not include this. The specification fixes one unit at 10 uA, so the
  excess stays in the output's mean.
- Effect: with a gain of exactly 10, the whole sensor's err_pct would start at +2.0% at 27 C against the
  locked bound of 2.02%, and at +2.45% at 125 C against 2.32%.
- Fix: R2/R1 is set to 10.000 by unit count (40:4), not centred +0.3% above 10 as the plan had it. The loop's
  own losses (emitter re, switch Ron, finite loop gain: about -0.5 to -0.8%) then pull the measured gain just
  under 10 and the sensor's error to about +1.2 to +1.7%, while the gain row (9.9 to 10.1) still holds. The
  emitter currents stay equal, as the specification asks.

## The controller's library came out as a hidden file

- Seen: `ngspice vlnggen rtl/kaht_ctrl_cosim.sv rtl/kaht_ctrl.sv` built a library named `.so`.
- Cause: the vlnggen script names the library after the first argument that ends in `.v`; with none, the
  name is empty.
- Fix: the d_cosim wrapper is rtl/kaht_ctrl_cosim.v and is given first; the controller stays SystemVerilog.

## A bias chain that could wait on itself

- Seen (first draft of kaht_bias, read before simulation): the input branch had an lvt cascode whose gate
  (vbpc) came from a branch sunk by an NMOS on vbn, and vbn came from a copy of the input branch. With vbpc
  near vdd at power-up, the input cascode is off, no copy conducts and vbpc stays up: a zero-current state.
- Fix: the input is a plain PMOS diode; vbnc and vbn are copied from it directly, vbpc is sunk from vbn, and
  vbp is rebuilt from vbn and vbnc. No branch waits on a bias made further down, so there is no second state
  and no start-up circuit. The plain diode's VSD (about 1 V) is close to that of the copies that make vbn and
  vbnc, so channel-length modulation does not skew them.
- Later: this fix was itself replaced (next-but-one note, "Bias: copies of a rebuilt vbp ..."): the input is
  now a cascoded diode whose gate is vbp, and the chain still has no zero-current state, since the plain
  copies that make vbn and vbnc turn on as soon as the chip's sink pulls vbp low.

## Control-block arithmetic in the benches

- Seen: `alter vcal dc = $&vdd` failed (`&vdd: no such variable`), and after a second `op` the first run's
  vectors were gone (`vector ron_sp is not available`).
- Cause: .param values are not vectors of the control block, and each analysis makes a new plot.
- Fix: pins are driven by sources whose values are parameters (benches/pins.spice) changed with
  `alterparam` and `reset`; the first run's figures are read as op1.NAME.

## Bias: copies of a rebuilt vbp carried the small NMOS devices' mismatch

- Seen: with vbp rebuilt from vbn through an NMOS unit (first cut of kaht_bias), idac/iref had a spread of
  2.7% (1 sigma, 20 samples, schematic, scratch bias deck at tt), and the trim step follows idac one to one
  (helper's DAC report: step sigma 4% under mismatch). A first draft also carried 9% more current per vbp unit
  than the reference: its NMOS copies had narrower fingers than the devices they copied.
- Cause: the rebuilt path went through NMOS devices of 4 and 8 um^2 (sigma VT about 1.7 and 1.2 mV) and
  three mirrors; narrow fingers carry more current per um.
- Fix: the input is now a low-voltage-cascode PMOS diode whose gate is vbp itself (joined to the iref pin by a
  short res_high_po that no current crosses), so every PMOS copy is one mirror from iref at the same VSD; vbn
  and vbnc come from plain copies, which also lets the chain start by itself (the chip's sink pulls vbp low and
  turns them on). idac's source device has four times the unit's area. idac/iref: sigma 1.46% (same deck).
  Every copy keeps the finger width of what it copies. Emitter sources at L = 4 need W = 34.4 (not 32) for
  10 uA, since at L = 4 the unit's W/L carries 7% less than at L = 2.

## Amplifier (kaht_amp), first cut

- gm1 of 0.45 mS at 125 C (the plan's budget) is out of reach with the input device fixed by the DAC's
  contract (pfet_01v8_lvt w=400 l=0.5 at 25 uA): its slope factor is about 1.8, so gm/Id peaks near 15.6 /V at
  125 C, and doubling W gains 6%. The loop gain that the budget stands for is reached through output
  resistance instead (row gm1_hot stays pending; row loop_gain see below).
- A plain NMOS cascode gave about 7 MOhm (the input device's ro is 40-55 kOhm): the NMOS cascodes are
  regulated by a one-transistor lvt booster (about 0.5 uA), 400-550 MOhm.
- An lvt PMOS cascode at L = 0.5 has an intrinsic gain of 21: L = 2 at W/L = 48.
- Folding sinks on vbn's density would need 0.23 V of Vdsat above a folding node at 0.26 V (ff_hot): a local
  low-density diode feeds them.
- The sense strings' poly capacitance to substrate (about 1 pF) made the CM sense gain dip to 0.55 near
  10 kHz; the output CM overshot to 1.4-1.6 V at power-up and took 60-70 us to settle. The strings lie in
  n-wells tied to the output that drives each (bootstrapped): flat 0.98 sense gain, CM settles in about 13 us.
- A CMFB pair at L = 1 W = 8 had VSG 0.70 V at ss_cold and left its tail 59 mV out of saturation: W/L = 32 at
  L = 0.5.
- The output CM sat 43 mV off vdd/2 from the split of the folding sinks: a larger CMFB-controlled share
  (ratio 9): within about 10 mV with the real DAC.
- C2 and the CM sense are inside the cell, so no pin carries the whole loop: the cell is kaht_amp_core plus
  kaht_amp_fb, and benches/loop.spice breaks the loop between them (Tian's probe).
- The first loop bench loaded the outputs with 50 fF for the comparator; the comparator's input pairs hang
  about 0.43 pF CM and 1.5 pF DM a side on them. The amp and loop benches now carry the comparator itself.

## Amplifier loop gain at ss_hot (row loop_gain, the plan's 220)

Missed first: 219.65 at ss_hot (`signoff run signoff/kaht.toml`, 10:32 UTC, schematic), 217.0 after the bias
rework (run of 11:09 UTC). Analysis: open-loop gain = gm1 x Rout; Rout was 7.1 MOhm at both ss_cold and ss_hot
(the amp's own 33 MOhm in parallel with R1 + R2, about 12.5 MOhm, and the CM-sense strings, 33 MOhm at the high
resistor corner), so the miss at ss_hot is gm1's fall at 125 C, and the loads, not the cascodes, set Rout.
- Attempt 1: tail 50 -> 55 uA (gm1 rises with the current in weak inversion). Loop gain at ss_hot fell to
  213.8: the extra current moved the CMFB's split, the output CM rose to 847 mV, and the PMOS cascode on the
  high output left saturation (margin -2 mV). Reverted.
- Attempt 2: PMOS cascodes at L = 4 (W = 192, same W/L) for more output resistance: 219.5 at ss_hot. Reverted:
  four times the gate area for 1%.
- Attempt 3: CM-sense strings from 29 to 40 MOhm (units of L = 4150 in place of 3000): 229.9 at ss_hot,
  318.6 at tt, phase margins unchanged (86.2 deg DM, 77.4 deg CM at 125 C), start-up 46 us at ss_hot. Kept;
  the strings' area grows by 38%.

## Trim DAC (kaht_dac), first cut

- A replica at l = 0.5 and a tenth of the input device's current had 2.4-3.2 mV of offset (8% of V_x; the
  kit's lvt Avt is 10.9 mV um): same W/L and current at l = 6 (w = 480): 0.29 mV, 0.7% of V_x; gm/Id still
  tracks the input device within about 3%.
- With a vbpc-cascoded replica tail no gate CM worked both at ss_cold (cascode headroom) and ff_hot (replica
  above its NMOS loads): an uncascoded tail, one finger of the amplifier's own tail unit (so that iref cancels
  out of the step), gate CM 0.64 V.
- A bench gm1 from a fixed 25 uA showed a +/-9% step spread that the circuit does not have (the amplifier's
  tail follows iref): the bench's gm1 copy is fed as the amplifier's tail is.
- The unit master built as one nf = 8 device had a VT 23 mV below a single finger (the kit's stress terms):
  units ran 1.6% low. Built from eight separate unit copies.
- Units of w = 1 l = 20 gave DNL 3 sigma about 0.17 LSB; w = 2 l = 40 has no model bin (bins stop at
  l = 20.2): two w = 2 l = 20 in series.
- NMOS folding of the replica's difference current with unequal finger counts left the replica drains
  unequal: equal finger counts, and the ratio set by a separate copy.
- The bias rework moved idac from 10.9 to 10.0 uA at tt and the step by -7%: R_x and the units rescaled.

## Comparator (kaht_cmp), first cut

- The SR latch sat metastable in the DC operating point (both nodes at 0.84 V, 94 uA): benches start it with
  .nodeset (DC) and .ic (transient).
- A NAND SR latch on the StrongARM's outputs loaded them unequally with the stored bit: 8 of 16 decisions
  wrong. Identical inverters on both outputs, then a NOR latch.
- 0.4 V of kickback on the 132 kOhm stage-2 outputs, and decisions that changed with the time step (a 0.3 ns
  regeneration): 200 fF MIM on the stage-2 outputs and a weak 0.5/2 tail (1-3 ns decisions), the same
  decisions at every corner with reltol = 1e-4.
- A first pair of 125/2 gave gm/I of 23.9 /V and a stage gain near 5 at 125 C: 250/1 at the same area and
  I x R of 0.33 V.

## Gain and function margin at the hot corners

- Seen: the gain row held by 0.007 (9.907 at ss_hot, mismatch sample 14, against 9.9; 20 samples 9.907-9.942,
  sigma 0.008), and the hot corners' gain mean sat at 9.923 (schematic, `signoff sim signoff/kaht.toml gain
  --corner ss_hot`). The function error ran 0.76-1.55% over the corners (CI run of commit 00f61bf).
- Cause: R2/R1 was exactly 10.000 by unit count, and the loop's losses (emitter re of 3.4 kOhm against R1 of
  0.93 MOhm at 125 C, switch Ron, a loop gain of 230-340) pull the closed-loop gain 0.6-0.8% under it at 125 C.
  The loop gain is capped near gm1 x R1 at these currents, so it cannot carry the lift alone.
- Attempt 1 (kept): two short trim units (res_high_po W 0.35, L 12.5, about 12.5 kOhm each with their heads) in
  series with each R2, drawn in the same row, mirrored at its ends. R2/R1 rises about 0.27%. Gain over 20
  samples: 9.961-9.994 at ss_cold, 9.954-9.986 at tt, 9.935-9.970 at ss_hot, 9.937-9.970 at ff_hot (all within
  9.92-10.08). Whole bench, nominal: err_pct 1.035 (ss_cold), 1.328 (tt), 1.527 (ss_hot), 1.818 (ff_hot), all
  within +/-2.0%. Schematic, `signoff sim signoff/kaht.toml gain|whole --corner X` of 2026-12-25 13:51-13:55 UTC.
  The function error at typical moves from 1.06% to 1.33% (row function_typ, limit 2.02%): the gain and the
  function share one margin, and the kit's PNP excess sets the function's side of it.

## Loop bench on its real neighbours

- Seen: with B-source emitters and a DAC stand-in, the loop bench could pass while a drawn kaht_pnp or the
  real DAC's folding-node load never entered the loop ([A3]).
- Fix: benches/loop.spice now drives kaht_amp_core and kaht_amp_fb from kaht_bias and kaht_pnp through
  kaht_insw and kaht_rfb, with kaht_dac at code 32 on pins and kaht_cmp idle, all from benches/cells.spice
  as in the other benches; the runs' netlists hold the extracted kaht_pnp and kaht_rfb. The deck stops unless the output is
  10 x delta-VBE at the operating point. pm_dm 86.19-88.50 and pm_cm 77.39-78.68 deg before (CI of commit
  00f61bf), 86.31-88.74 and 77.24-78.44 deg after (CI of commit 80905fc): pm_cm's least value is 0.15 deg
  lower on the real neighbours, 27 deg over its row.

## Pre-trim offset row after the core was drawn

- Seen: the locked pretrim_offset row (trim bench, mean +/- 3 sigma of 20 samples) read -3.82..3.77 mV in the
  CI run of commit 80905fc, against -2.75..3.15 mV in the first cut's (commit 00f61bf): still met (+/-10 mV),
  but nearer its limit, where the issue asked every other locked row to keep its distance.
- Cause: a different draw, not a different circuit. With kaht_pnp and kaht_rfb extracted, the netlist holds
  other devices in another order, so the fixed seeds give every device another mismatch value; the 20 samples
  of the two runs are uncorrelated. A 3-sigma estimate from 20 samples has a spread of about 16% (1 sigma).
- Check: the trim bench at tt with 60 samples, `signoff sim ... trim --corner tt --samples 60`, 2026-12-25
  14:58 UTC: -3.68..3.62 mV with the extracted core (signoff/kaht.toml) and -3.42..3.69 mV with the schematic
  core (a copy of signoff/kaht.toml without the two cells' layout keys, in build/). The first cut's 20 samples
  were a low draw; no fix.

## Function error under mismatch: the emitter currents' ratio

- Seen: the whole bench's mismatch samples (doc/design_review.rst, section 2) reach err_pct 2.66% (ss_cold,
  sample 5) and 2.39% (ff_hot, sample 8), over the function row's 2.32%, which signoff judges at the nominal
  run of each corner only (1.035-1.818% there). The calibration nulls the amplifier's offset, not an error
  of delta-VBE itself.
- Cause: delta-VBE = (kT/q) ln(8 I1/I8); a ratio error d of the emitter currents moves the output by
  ln(1 + d)/ln 8, about 0.48% for each 1% of d, at every temperature. Under mismatch at ss_cold the e1/e8
  current ratio spreads -1.3..+2.1% over 20 samples (sigma about 0.95%; startup bench, ie1_ua/ie8_ua,
  `signoff sim signoff/kaht.toml startup --corner ss_cold --samples 20`, 2026-12-25 15:00 UTC), about 0.45%
  sigma of err_pct. The PNP pair alone, forced with equal currents, spreads dvbe_err_pct 1.47-2.54% (sigma
  0.25%; pnp bench, `signoff sim signoff/kaht_core.toml pnp --corner ss_cold --samples 20`, 14:59 UTC).
  Together about 0.5% sigma, so 3 sigma puts a sample 1.5% off its corner's nominal.
- Not fixed in this step: no row judges it, and the fix is in kaht_bias's architecture, not a size. Four
  times the mirror's area halves the currents' part; swapping the two emitter sources between conversions
  (dynamic element matching) would remove it. Left for the next review of the plan; the model of the next
  step should carry the ratio's spread.
- Later: the emitter sources were given 15 times their area and interleaved in the drawn kaht_bias (next
  notes, "Emitter sources matched"), and the own row function_mc now judges every sample.

## Sizing rationale moved out of the cells

The cells carry short reasons beside their devices; the longer reasoning behind them is kept here.

- kaht_bias: every current is 1.2 V / R(res_high_po), since iref is a bandgap voltage over that resistor, so
  every I x R drop across a res_high_po in the IP is flat over process and nearly over temperature. Standard
  pfet_01v8 needs over 1.1 V of VSG at ss_cold, so the PMOS cascodes are lvt with their gate about 0.9 V below
  vdd. All outputs are cascoded, so an emitter at 0.9 V still leaves the mirror saturated at 1.62 V. Current:
  10 (iref) + 20 (emitters) + 10 (idac) + 5 (vbn) + 2.5 + 2.5 (vbpc, vbnc) = 50 uA.
- kaht_insw: at ss_cold the emitter sits at 0.86 V and a 1.62 V gate leaves 0.76 V of VGS against an lvt
  threshold of about 0.5 V; a standard nfet_01v8 with its body on vss (0.8-0.93 V with body effect) or a
  pfet_01v8 (|VT| over 1.1 V) would be off. W/L = 20/0.5 gives a few hundred Ohm, about 0.05% of R1; the
  switches carry only R1's current (tens of nA), so their drop is microvolts.
- kaht_dac: a unit whose bit is 1 sends I_u into fn, one whose bit is 0 into fp, so I(fp) - I(fn) =
  (63 - 2c) I_u and codes 31 and 32 average to zero; half moves I_u/2 from fn to fp. The input-referred step
  is 2 I_u / gm1; gm1 moves with 1/T and process, so I_u comes from a replica of the input device at its
  inversion level with a fixed V_x = idac x R_x, and the step in mV follows V_x, not gm1. The replica's
  gates sit at 0.64 V: the tail keeps 0.19 V over its Vdsat at ss_cold, the replica 0.23 V over its own at
  ff_hot. The master's drain vbu runs 0.33 V (ss_cold) to 0.95 V (ff_hot), which moves I_u by -2% to +2%;
  with the replica's compression the step per mV of V_x spans -1.4% to +3.4% about tt. idac's own mismatch
  (1.5%, 1 sigma) goes one to one into the step. Current from vdd, idac apart: 8.7-12.5 uA over the corners.
- kaht_cmp: each preamplifier stage gives (gm/I)(I x R) with I x R = 0.33 V; gm/I of a wide nfet_01v8 in weak
  inversion is about 25 /V at 27 C and 20 /V at 125 C, so a stage gives 6-7.5 and two give over 20 at every
  corner, where one would need I x R over 0.9 V. The first pair sets the offset: 4.75 mV um / sqrt(W L) for
  the pair, 0.3 mV at 250 um^2 (0.35 mV measured over 60 samples, loads and stage 2 included); the lvt device
  would need 2.6 times the area. The input hangs about 1.5 pF a side differential and 0.43 pF common mode on
  the amplifier. Static current 15 uA; the latches draw only while switching.

### kaht_amp_core

The figures in this subsection are from the schematic in benches/amp.spice and benches/loop.spice.

vip is the positive input, so that open loop outp - outn = +A (vip - vin). In the sensor R2 runs from vip to
outn and from vin to outp, so each side inverts. fp is the folding node of the outp branch (the drain of the
vin device) and fn that of the outn branch (the drain of the vip device). A current into fp therefore raises
outp - outn as a positive input does, and I(fp) - I(fn) = gm1 (vip - vin). The trim DAC sources up to about
7.5 uA in all into fp and fn. vbp gates pfet_01v8 at L = 2 with 10 uA per 16 um, and vbpc gates the lvt
cascodes, which hold the drains of their source devices 0.3 V below vdd.

The input device is fixed by the DAC's contract as one pfet_01v8_lvt w=400 l=0.5 nf=20 at 25 uA, with its
n-well on the common source. It runs in weak to moderate inversion at a gm/Id of 15.5-20 /V, because the lvt
device's slope factor is about 1.8, and its VSG spans 0.05-0.56 V over the corners. Its gds is about 20 uS
(ro 40-55 kOhm), so each folding node sees about 40 kOhm. A plain NMOS cascode (gm ro about 180) would give
only 7 MOhm, against the 30-60 MOhm that a loop gain of 220 needs beside R1 + R2 and the CM-sense load. Each
NMOS cascode (W/L = 12 at 5 uA, Vdsat about 0.08 V) is therefore regulated by a one-transistor booster, an
nfet_01v8_lvt of W/L = 40 at about 0.5 uA in weak inversion with a gain of about 70, for about 500 MOhm on
that side. The folding node then sits at the booster's VGS, which is 0.26 V at ff_hot, 0.30 V at ss_hot and
0.46 V at ss_cold. This is low enough for the outputs to reach 0.45 V at ss_hot and high enough for the sinks.
L = 0.5 keeps the boosters' gates small on the folding nodes, and their loads are vbp copies of about 0.5 uA
(W/L = 1/4).

The PMOS cascodes are lvt at L = 2, whose intrinsic gain is about 100 against 21 at L = 0.5. At W/L = 48 and
5 uA their VSG stays near that of the contract's L = 0.5 unit, so the source devices keep their 0.3 V. At
ss_hot the higher output (1.17 V) leaves them 70-80 mV over Vdsat, where their gain falls to about 20, and
that side (about 27 MOhm) sets the loop gain there.

The tail carries 50 uA from five vbp units (16 um per 10 uA) in 8 um fingers, the bias block's own unit,
because narrow pfet_01v8 fingers carry more current per um. At ss_cold (1.62 V, -40 C, input CM 0.85 V) the
pair's source sits at 1.40 V, and the tail keeps about 60 mV over its Vdsat of 0.15 V.

Each folding node sinks 22.5 uA fixed, fifteen units of W = 6, L = 2 at 1.5 uA each (Vdsat 0.06-0.1 V), from
the local diode xmsd. The CMFB sinks the rest of the input's 25 uA, the output branch's 5 uA and the DAC's
share of 2.6-3.75 uA through xmcsp and xmcsn, which is 11-15 uA a side over the corners. The CMFB's share is
large so that the error amplifier's split, and with it the output CM, moves little with the corner and with
the DAC's total current. The sinks are not biased from vbn, because its density (2.5 uA per square, Vdsat
0.18-0.23 V) needs more than the folding node holds at ff_hot (0.26 V). L = 2 halves the copy error from the
drain voltages. The local diode is fed by a cascoded 3 uA copy of vbp and vbpc (one 4 um finger). vbn feeds the
CM sense's sinks in kaht_amp_fb, and vbnc is not used.

The CMFB error amplifier has a 3 uA tail (one 4 um finger of vbp) and an lvt PMOS pair with its n-well on its
source, at W/L = 32 and L = 0.5. Its VSG is about 0.6 V at ss_cold, so the tail keeps 0.2 V over Vdsat with
its reference sref at 0.69 V, and the small gate keeps the capacitance on scm low. The
NMOS diode loads have the sinks' density at L = 1, and W = 3 keeps the gate area on ncm small, which places its
pole near 20 MHz. When the output CM rises, scm rises, more current flows in xme2 and ncm, the sinks pull
harder and the outputs come down. The controlled sinks are nine times the diode at L = 1 and cover 0 to 27 uA a
side over the CMFB's range. Over the corners the diodes split the 3 uA within about 1.2:1, which holds the
output CM within about 10 mV of vocm with kaht_dac and within 20 mV with the benches' stand-in. The error
amplifier compares scm with sref, both from kaht_amp_fb's followers.

The supply current is 67 uA at 10 uA per bias unit, against a budget of 80 uA. It is made up of the tail
(50 uA), the output branches (2 x 5 uA), the CMFB (3 uA), the sink bias (3 uA), the boosters (2 x 0.5 uA) and
the vocm divider (0.7 uA), and the CM sense's followers draw 3 uA more. Junction areas and perimeters follow the finger count (W/nf a finger, 0.29 um
diffusions). The estimated wire loads stand for the outputs' run of about 300 um to the ADC's pins and the
folding nodes' run of about 100 um to the DAC.

### kaht_amp_fb

The CM sense loads the outputs with gates only, because any resistive load on the folded cascode's outputs
cuts the loop gain, and strings large enough not to (2 x 40 MOhm) took about 80,000 um^2. A differential pair of
one type cannot follow outputs that swing 0.36 V either side of vocm at 125 C (0.40 V budgeted), so each
output drives a native follower, sky130_fd_pr__nfet_03v3_nvt, whose threshold is near zero. The two followers'
sources drive a divider of res_high_po whose midpoint scm is the sensed common mode, and a third follower on
vocm gives the error amplifier's other input, sref, the same VGS and body effect. The core's port vocm is
joined to sref in kaht_amp, so kaht_amp_core is unchanged. The sinks are vbn copies at a fifth of its unit
(W 1, L 5, 1 uA), and vbn falls to vss with en low.

Each follower carries 1 uA and each half of the divider is 1 MOhm (ten units of W 0.35, L 100). The divider
draws the outputs' difference over 2 MOhm from the low follower, so at 0.8 V differential the low follower
keeps 60% of its current. The followers are four fingers of W 1 at L 0.6, where VGS is +0.12 V at ss_cold and
-0.02 V at ss_hot in the kit's continuous models. Every follower's source therefore stays near its gate: the
low sink keeps about 0.19 V over its Vdsat at ss_cold, the high follower about 0.4 V at ss_hot, and sref sits
low enough for the error amplifier's tail at ss_cold. A MIM capacitor of 0.25 pF across each half of the divider
keeps the sensed common mode flat where the divider's own RC would roll it off, near 1 MHz. The common-mode
loop crosses unity near 3 MHz, and the followers' pole lies far above it.

C2 is 0.51 pF across each R2, which with R2 = 10 MOhm gives a closed-loop bandwidth of 31 kHz.

vocm = vdd/2 comes from two strings of five res_high_po units (W 0.35, L 250), 2.5 MOhm in all and 0.72 uA at
1.8 V, with 0.2 pF to each rail. It drives gates only (the vocm follower and kaht_tsd), and it stays above
the 1.9 MOhm at which it would need an en switch to hold the standby current.

### kaht_amp and kaht_analog

Neither level is a listed cell. Benches include them after the leaf cells' files, and signoff simulates the
leaves' own netlists. kaht_amp joins kaht_amp_core and kaht_amp_fb, and benches probe its devices as
@m.xdut.xcore.NAME.msky130_fd_pr__MODEL[...]. kaht_analog has two levels so that benches can reach the
emitters. kaht_chain holds everything after the emitters (the switches, feedback resistors, amplifier, DAC,
comparator, and kaht_io with the kit's buffers and the logic lines' wire loads) with e1 and e8 as ports, and
kaht_analog feeds it from kaht_bias and kaht_pnp. The loop bench, which must cut the chain inside kaht_amp,
places the same blocks and the same kaht_io itself. The inner nets of kaht_chain are given in the table below.

| Net      | Meaning                                       |
|----------|-----------------------------------------------|
| sp, sn   | Switched ends of R1                           |
| vip, vin | Amplifier inputs                              |
| fp, fn   | Folding nodes, where the DAC adds its current |
| q        | Comparator latch output                       |
| `*_i`    | Buffered logic lines                          |

The logic lines run about 200 um of met2 (0.04 fF/um) from the controller's edge, estimated at 8 fF each.

### kaht_pnp

The pair is a 3 x 3 array of sky130_fd_pr__pnp_05v5_W3p40L3p40 with base and collector on vss, inside a ring
of sixteen dummies whose terminals are all on vss. The centre unit is e1 (area 1) and the eight around it are
e8 (area 8), so the pair is common-centroid and a linear gradient across the array moves both emitters alike.
The dummies give every active unit the same neighbours. Each unit is its own instance so that each draws its
own mismatch. The W3p40L3p40 unit has nf = 1.0009 and RE = 5.4 Ohm, against nf = 1.028 and RE = 219 Ohm for
the W0p68L0p68 unit, whose slope error (+2.8%) and IR drop (about 2 mV at 10 uA) would use up the gain budget
by themselves.

### kaht_rfb

The unit is sky130_fd_pr__res_high_po W = 0.35, L = 250, about 250 kOhm at 325 Ohm/sq. W is the kit's
minimum, and a narrow, long unit gives the most ohms per um^2. R1 is 4 units, about 1 MOhm or twice the
500 kOhm minimum, so the emitters' re of 2.6-3.4 kOhm moves the gain by 0.26-0.34%. R2 is 40 units (10 MOhm)
and two short units (L 12.5), which lift R2/R1 about 0.27% above 10 to centre the closed-loop gain against the
loop's own losses (see "Gain and function margin at the hot corners" above). The sheet's corner cancels in the
ratio. Every unit is its own instance so that each draws its own mismatch, and the bodies sit on vss
(substrate). The ports are given in the table below.

| Port       | Connection             |
|------------|------------------------|
| sp, sn     | Switch side (emitters) |
| vip, vin   | Amplifier inputs       |
| outp, outn | Amplifier outputs      |
| vss        | Resistor bodies        |

R1 of the sp side goes to vip, whose R2 returns to outn, so each side inverts. In the layout
(layout/kaht_core.tcl) the units lie in one row with the sp side (A) and the sn side (B) in ABBA order, R1 in
the centre and R2 outwards, a dummy at each end and the short units beyond the dummies.

## The controller left reset straight from en

- Seen (reading rtl/kaht_ctrl.sv): en, which the chip drives without regard to the 100 kHz clock, reset the
  state machine asynchronously and also released it asynchronously. A release within a flip-flop's recovery
  time of a clock edge could let some of the state, count, index and trim registers leave reset on that edge
  and the others one edge later, and the search would start from a mixed state.
- Fix: a two-flip-flop reset synchroniser in kaht_ctrl. en falling still resets everything at once, and the
  state machine leaves reset on the second clock edge after en rises. done now rises on the 56th clock edge
  after en (54 before), within the 60-cycle budget. Whole bench (schematic, kaht_pnp and kaht_rfb extracted,
  `signoff sim signoff/kaht.toml whole --corner tt|ss_hot --samples 0`, 2026-12-25 16:03 UTC): done at 585 us,
  code 32, err_pct 1.328% (tt) and 1.527% (ss_hot), as before the change. At ss_hot the output is within 20 uV
  of its final value by 600 us, so the run still ends at 640 us and reads the output from 630 us. The logic
  bench (tests/logic/run.py) checks done on clock edge 56 in every search, and its reset test raises and drops
  en on clock edges and a picosecond either side of them.

## Model fit: a code sweep of the whole analog part

- Seen: the first model_trim deck swept all 64 codes of kaht_analog in calibration with `dc` at -40, 27 and
  125 C and once with half high. It took 9 min 55 s on one core (schematic, tt, scratch run in build/model),
  while the same sweep of kaht_dac alone takes 4 s. Every code step of the whole analog part needed a
  gmin-stepped operating point of about 1300 Newton iterations, with KLU, looser tolerances or smooth pin ramps
  alike.
- Cause: from the previous code's solution, Newton does not converge within the dc sweep's 50 iterations. The
  DAC alone converges, and without the comparator the whole part still needed gmin stepping at most codes, so
  the amplifier's high-impedance loop around the folding nodes is the likely cause (not traced further).
- Fix: the per-code deviation comes from kaht_dac alone (benches/model_dac.spice). The whole analog part gives
  the offset and the step from codes 0 and 63 at each temperature, and the input pair's bow from codes 16 and 47
  at 27 C (benches/model_trim.spice). The bow is an odd cubic about the mid code: at tt it peaks at 0.030-0.042
  LSB near codes 14 and 49 over the three temperatures, and the full sweeps depart from the cubic by at most
  1.4e-4 LSB. The model bench then takes about
  1 min a corner on one core.

## Model fit: the feedback resistors read at a zero drop

- Seen: `signoff sim signoff/kaht.toml model --corner ff_hot` stopped with "chord gain 9.974 leaves no finite
  loop gain" (schematic, 2026-12-25 17:04 UTC).
- Cause: benches/model_rfb.spice forced the amplifier inputs at 0.72 V and the outputs at vdd/2 -/+ 0.27 V. At
  1.98 V the low output was also 0.72 V, no current flowed in one R2, and R2/R1 read 0.
- Fix: inputs at 0.75 V and outputs at vdd/2 -/+ 0.3 V, which leave every resistor a drop from 1.62 to 1.98 V,
  and the command stops on a resistance that is not positive.

## Model fit: a reset in a deck goes back to the header's temperature

- Seen: the noise estimate that the model bench meant to take at 27 C differed between ss_cold and ss_hot
  (0.038 and 0.049 mV), which share process, supply and passives.
- Cause: benches/noise.spice changes its pins with `alterparam` and `reset`, and the reset restores the
  header's `.temp`, so a `set temp = 27` placed before it was lost.
- Fix: benches/model.py writes `.temp 27` into the header of the two decks that it runs at 27 C (cmp.spice and
  noise.spice). Its own decks set each temperature after the last reset.

## The whole bench's trace and a vector named as a node

- Seen: the first trace written at the end of benches/whole.spice (the search at 1 us steps, for the
  datasheet's plot) failed with `lengths don't match` on `interpolate(tran1.v(done))`, and signoff voided the
  run.
- Cause: `let done = vdone gt vh` makes a one-value vector named done in the transient's plot. It replaces
  the node's own vector, so v(done) no longer reaches the waveform.
- Fix: the trace is written straight after the transient, before the measures, and the bench returns to the
  transient's plot for them. The figures at tt are unchanged (`signoff sim signoff/kaht.toml whole --corner tt
  --samples 0`, schematic, kaht_pnp and kaht_rfb extracted: err_pct 1.3282, offset_mv 0.17949, code 32,
  idd_ua 144.15, the same spec/values.csv to the last digit).

## kaht_bias drawn

- Seen: the first draw of kaht_bias failed DRC at two places, via2.2 (via2 spacing 0.2 um) in KLayout and
  via2.2 - 2 * via2.4 in Magic (`signoff run --only drc,lvs` on a scratch configuration that held kaht_bias
  alone). Both were at a diode, xmpcd (vbpc) and xncd (vbnc), whose gate and drain stubs sit 0.395 um apart
  and end on the same track. LVS matched at the first draw.
- Cause: layout/kaht_core.tcl put a via2 on the track under every stub, and two 0.28 um via2 boxes 0.395 um
  apart leave 0.115 um between them.
- Fix: stubs of one net closer than 0.6 um share one via2 and a metal2 pad on their track. DRC (KLayout and
  Magic) is clean, and LVS matches 36 devices and 11 ports.
- Note that xrnc and xrpc are drawn as single straight units, turned to lie under the tracks, and not split
  into shorter series units. Each res_high_po unit carries its own head resistance (about 0.9 kOhm), so five
  20 um units would read 3.7% above one 100 um unit. The kit's snake geometry keeps two heads, but five
  100 um segments extracted 3.8 um short of their 500 um in a probe, which would be 3.8% of a 100 um resistor.

## Power-down and the iref sink

The wake bench (benches/wake.spice) holds kaht_analog in its reset state with en low, then raises en, and the
restart bench (benches/restart.spice) drops en in the middle of a search. Both met their rows at the first run
on the schematic, with no change to the power-down section of kaht_bias. The failures met were in the benches
and the planted fault.

### The emitter currents could not be probed in the drawn kaht_bias

- Seen: once kaht_bias had its layout key, `signoff sim signoff/kaht.toml wake --corner tt -j 2` stopped with
  `RHS "abs(@m.xdut.xbias.xme1c.msky130_fd_pr__pfet_01v8_lvt[id])" invalid`. The start-up bench stops in the
  same way.
- Cause: the extracted netlist renumbers the devices and splits each cascode into fingers (X35, X42 for
  xme1c), so no device keeps its schematic name.
- Fix: the wake bench reads the emitter currents on the emitters' voltages, v(xdut.e1) and v(xdut.e8), which
  are nets of kaht_analog. A current within 1% of its final value is a VBE within (kT/q) ln 1.01 of its own,
  0.26 mV at 27 C. On the schematic both forms give the same wake time (35.41 us at tt, 43.36 us at ss_hot),
  because the output common mode sets it: the emitter currents are within 1% 2.8 to 3.3 us after en rises.
  benches/startup.spice reads the emitters in the same way. Its settle time at tt is 41.25 us, against
  41.20 us with the device probes on the schematic.

### A schematic patch did not reach the drawn kaht_bias

- Seen: with tests/faults/iref_cut_behind_tie.patch applied to a copy of the tree as a patch of
  cells/kaht_bias.spice alone, the wake bench at tt still gave idd_off_ua = 0.185 uA.
- Cause: the benches simulate the netlist extracted from the drawn cell, and the layout script still drew the
  tie on the diode's side of xmen.
- Fix: the patch also moves the tie's end in the layout script's resistor table, and the fault's build is
  `make draw`. In the copy, idd_off_ua is then 10.21 uA, with the iref pin at 1.67 V while off.

### The restart bench read its code at the stop time

- Seen: the first run of benches/restart.spice stopped with "no code at the end of the run", because each
  `meas tran ... find ... at` at the transient's stop time (taken from a .csparam) failed with "out of
  interval".
- Cause: not traced. The whole bench reads at its stop time, written as a literal, without failing.
- Fix: the code and done are read 0.1 us before the stop time, 5 us after done rises.

### Standby current at ff_hot

- Seen: wake.idd_off_ua is 0.15 to 0.21 uA at tt, ss_cold and ss_hot and 2.69 uA at ff_hot. The review of
  the plan expected the vocm divider, about 0.25 uA, to dominate at ff 125 C.
- Cause: with every bias line on its off rail, the DAC leaks 1.09 uA and the comparator 1.17 uA at ff_hot.
  The amplifier draws 0.21 uA (mostly its divider), the input switches 0.21 uA, the logic buffers 0.01 uA and
  kaht_bias under 1 nA (each block's supply through its own 0 V source in a scratch copy of kaht_analog,
  averaged over the bench's standby window).
- Fix: none. The row standby_current (5 uA at every corner) holds with 1.9 times margin, and the datasheet
  states the corner figure.

## Emitter sources matched

- Seen: I(e1)/I(e8) - 1 spread with a sigma of 0.63 to 0.93% over the corners (20 samples, benches/bias.spice,
  schematic, the first cut's sources of 137.6 um^2 and the ideal sink of the earlier iref model). The own row
  emitter_ratio asks +/-0.75% in every sample.
- Cause: the sources' area. Their VT mismatch moves the ratio by gm/I x sigma(VT), about 0.9% at this size.
- Fix: each of e1, e8 and idac is four units of W 35.5, L 15 (2130 um^2 a source, 15 times the first cut),
  interleaved A B C C B A A B C C B A in the drawn row. The plain W/L of 8.6 at L = 15 (four units of
  W 32.25) carried 9.09 uA against the diode's 9.99 uA at tt, so W was raised to 35.5 for 9.97 uA. The ratio's
  sigma is now 0.14 to 0.20% on the extracted cell (kaht_core.toml's emitter_ratio, 20 samples a corner).
- Note that the long sources follow the diode (L = 2) less closely over temperature than the L = 4 sources
  did: at ss_cold they carry 9.32 uA against 8.9 uA before, at ss_hot 8.28 against 8.57 uA and at ff_hot
  10.68 against 11.1 uA (bias bench, ideal sink). The trim step follows idac and stays at 0.353 to 0.385 mV
  (trim bench at the four corners, -40 and 125 C), inside its 0.33 to 0.40 mV row.

## The benches' sink lost current in a plain mirror

- Seen: with the chip's sink modelled as an nfet_01v8 diode and a cascoded copy on the iref pin, the emitter
  currents fell from 9.97 to 9.18 uA at tt (bias bench). With the copy cascoded but the diode plain, the copy
  held its drain at 0.17 V against the diode's VGS of about 0.7 V.
- Cause: channel-length modulation of the copy at L = 2, at a drain voltage a quarter of the diode's.
- Fix: the diode is cascoded as the copy is, so both bottom devices sit at the same drain voltage, and the
  emitter currents are 9.90 uA at tt.
- Seen next: the sink's output resistance at the pin's own voltage was 3.2 to 9.0 MOhm at ss_cold (pin near
  0.30 V) for cascodes of W 10 to 20 and gate diodes of W/L 1/2 to 1/20 of the unit's (DC sweep of the sink
  alone, +/-50 mV about the pin's voltage, a scratch deck).
- Cause: the cascode's gate bias left either the bottom device at the edge of saturation or the cascode
  with too little drain voltage, at a pin 0.3 V above vss.
- Fix: bottom devices W 20, L 4; cascodes W 40, L 2 (lower Vdsat); the cascodes' gate diode W 4, L 4. The
  output resistance is then 16 MOhm at ss_cold and 49 to 77 MOhm at the other corners, and the sink's
  cascode keeps 0.15 V of drain voltage at ss_cold (bias bench, sink_cascode_v).

## Master diode and threshold copy

- Seen: every iref copy passed the 32 um^2 input diode (W 16, L 2), so a copy's ratio to iref spread with a
  sigma of about 1.4% (idac/iref 1.46%), and the L = 15 sources drifted against that L = 2 diode over
  temperature (+4.5% at ss_cold, -3.5% at the hot corners).
- Cause: one short diode set both the long sources and the L = 2 branches.
- Fix: a master diode of four source units (W 35.5, L 15) with its own lvt cascode sets vbs for e1, e8, idac
  and the threshold copy ith (three units, 7.5 uA). One more unit, uncascoded, feeds an NMOS diode whose copy
  draws 2.5 uA from a separate L = 2 diode on vbp for the L = 2 family. The sources now carry iref within
  0.1% at every corner (bias bench). On the schematic, 20 samples a corner, ith's ratio to 0.75 x iref has a
  sigma of 0.20 to 0.28% and its largest sample is 0.55% at ss_cold against the row's 0.6%. The pin stays
  at 0.307 V at ss_cold. A 2 ms supply ramp with en high starts the cell at every corner, and a 0.5 uA step
  on the pin settles without overshoot (scratch transients of kaht_bias alone).
- Drawn, the row holds 22 units (dummy, M A B C T C B A M T M A B C T C B A M, the feed F, dummy), so the
  master, e1, e8, idac and the threshold copy share one centroid at the tenth matched unit. The cell is
  28,685 um^2 as one row. On the extracted cell (kaht_core.toml, 20 samples a corner) threshold_copy has a
  sigma of 0.17 to 0.24% and its largest sample at ss_cold is -0.595% against the row's 0.6%.
- Note that the row's bound is about 2.5 sigma of the copy's ratio, so a new draw of the fixed seeds (any
  netlist change) can put one of 20 samples past it. A bound of 3 sigma needs a sigma under 0.2%, that is
  about 1.7 times the gate area in both the master and the copy, which the cell's area budget does not hold.

## Thermal-shutdown flag in the controller

- Seen (the first cut of rtl/kaht_model.sv): the model's trip and release levels were 10.2 (kT/q) ln 8, that
  is 1.8277 mV/K of absolute temperature, against the sensor's mean output of 1.8242 mV/K. Every level sat
  0.19% high, about 0.7 K at a 125 C trip.
- Fix: the levels are the mean output's slope times the absolute temperature (trips 671.6, 689.8, 708.0 and
  726.3 mV at 95 to 125 C, releases 10 K lower), with the slope as a model variable beside the two arrays that
  benches/model.py will set from a fit.
- Seen: the logic bench's new shutdown sequence passed in Icarus and hung in Verilator at the calibration inside
  the hysteresis band (tests/logic/run.py, before the fix).
- Cause: a fork whose one branch dropped en while the other waited for en's falling edge. Verilator ran the
  dropping branch first, so the edge was gone before the wait began, and the watcher waited for ever.
- Fix: the watcher waits on en's level (wait (!en)), which holds whichever branch runs first.

## Threshold copy as a 3-sigma statistic

- Seen: threshold_copy became a statistic row (mean +/- 3 sigma of 20 samples within +/-0.6%). On the
  schematic (kaht_core.toml's bias bench with `--schematic`, the four corners) it gave +0.887% at ss_cold:
  mean +0.034%, sigma 0.284%. The figures at every corner are in the table below, as "base".
- Cause: the source units' own VT mismatch. A gate step of 1 mV on one device at a time (nominal bias bench)
  moves the ratio by 0.41%/mV for a copy unit and 0.31%/mV for a master unit at ss_cold, from the units' gm/I
  of 12.3 /V (10.2 /V at tt). With the kit's 0.254 mV for one W 35.5, L 15 unit, that gives 0.31% a unit at
  ss_cold and 0.26% at tt, and sqrt(1/4 + 1/3) of it for the ratio: 0.238% and 0.198%. The cascodes add
  0.018% (xmmc) and 0.022% (xmthc) in quadrature, and every other device under 0.004%. Neither unit sits at
  the edge of saturation (VSD 0.32 V against a Vdsat of 0.13 V at ss_cold, gds/I 0.056 /V), but the master
  runs 14 mV above the copy, because its cascode's higher drain voltage lowers its VSG, and that holds the
  nominal ratio at -0.08%. The e1/e8 figure that suggested 0.2% a unit was a low draw: 200 samples at tt give
  0.188% for e1/e8 (0.27% a unit) and 0.187% for the threshold copy, with mean -0.024%. Seeds 1 to 20 are
  the worst block of 20 among those 200 at tt.
- Attempt 1: cascodes of twice the width (xmmc W 32, xmthc W 24). Their share falls to 0.011 and 0.013%, the
  sigma does not move, and the row misses by as much as before.
- Attempt 2: every unit on vbs W 47.3, L 20, the same W/L at the top of the kit model's longest bin, so all
  copies stay matched to the master at 1.78 times the gate area. The predicted sigma falls to 0.180% at
  ss_cold and 0.150% at tt. The row misses at ss_cold alone, by 0.05%. The pin stays at 0.306 V at ss_cold.
- Attempt 3: attempt 2, and the threshold copy's cascode as wide as the master's (W 16). The copy then sits
  at 0.317 V against the master's 0.320 V at ss_cold, and the nominal ratio is -0.017, +0.031, +0.060 and
  +0.095% at ss_cold, tt, ss_hot and ff_hot. With seeds 1 to 20 the schematic still misses (+0.716% at
  ss_cold), because this draw's mean lies 0.07 to 0.09% above the nominal at every corner. Over 200
  schematic samples the row holds at every corner, and the extracted cell (`signoff run
  signoff/kaht_core.toml`, 20 samples) meets it with 0.064% to spare at ss_cold.

The figures are mean / sigma / (mean - 3 sigma, mean + 3 sigma) of ith_ratio_pct, in %, from 20 samples
(seeds 1 to 20) unless a count is given.

| Design | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| base, schematic | +0.051 / 0.238 / (-0.662, +0.765) | +0.034 / 0.284 / (-0.819, +0.887) | +0.050 / 0.216 / (-0.597, +0.697) | +0.087 / 0.197 / (-0.505, +0.679) |
| attempt 1, schematic | +0.044 / 0.236 / (-0.664, +0.751) | +0.028 / 0.283 / (-0.820, +0.876) | +0.038 / 0.213 / (-0.601, +0.676) | +0.067 / 0.195 / (-0.518, +0.652) |
| attempt 2, schematic | +0.027 / 0.180 / (-0.512, +0.567) | +0.005 / 0.215 / (-0.639, +0.650) | +0.028 / 0.164 / (-0.464, +0.521) | +0.067 / 0.150 / (-0.382, +0.516) |
| attempt 3, schematic | +0.106 / 0.180 / (-0.433, +0.646) | +0.071 / 0.215 / (-0.573, +0.716) | +0.129 / 0.164 / (-0.364, +0.621) | +0.158 / 0.150 / (-0.292, +0.607) |
| attempt 3, schematic, 200 samples | +0.050 / 0.141 / (-0.374, +0.473) | +0.004 / 0.169 / (-0.502, +0.510) | +0.078 / 0.129 / (-0.308, +0.464) | +0.111 / 0.118 / (-0.243, +0.466) |
| attempt 3, extracted | +0.017 / 0.141 / (-0.407, +0.440) | -0.035 / 0.167 / (-0.536, +0.466) | +0.048 / 0.130 / (-0.341, +0.437) | +0.082 / 0.120 / (-0.277, +0.442) |

- Fix: attempt 3 is drawn. The row keeps its 22 units, each 1.78 times the gate area, and kaht_bias grows
  from 28,685 to 42,393 um^2. On the extracted cell emitter_ratio's samples lie within -0.284 to +0.381%
  and the pin is at 0.306 V at ss_cold.
- Note that the schematic's own draw still misses the row. A configuration that simulates kaht_bias from
  its schematic will report threshold_copy as missed although the design meets it in a larger sample.

## The thermal-shutdown comparator drew 23 uA with en low

- Seen: kaht_tsd's supply current was 23.1 uA with en low (tsd bench's standby run at tt, schematic), against
  leakage expected.
- Cause: the first cut held the last stage's output x3 low with en low, while the bias lines' off rails left
  x2 near vss, so the last stage's PMOS was fully on against the pull-down.
- Fix: with en low, ob is held low and x2 high as well as x3 low, so every gain stage is off rather than held
  against its own load. The standby current is then 51 pA at tt.

## The threshold string moved with the process corner

- Seen: with the string made of 2.85 um wide res_high_po, the trip at th = 0 was 671.1 mV at tt, 675.5 mV
  at ss_cold and ss_hot and 666.5 mV at ff_hot (tsd bench, schematic): +5.4 K at ss_cold after the slope's
  own change, against the row's 4 K. The comparator alone, with its threshold read across the taps, showed
  the same shift in r_p - r_n (674.7 and 666.7 mV against 670.8 mV).
- Cause: the kit's poly CD corner (sw_polycd, +/-5.5 nm at ss and ff) widens or narrows every res_high_po by
  about 0.01 um, which moves R by 1/W. V_th = ith x R_string is a ratio to the reference resistor (1 um wide in
  iref.spice), so a string of another width does not cancel it.
- Fix: the string is two strips in parallel of 1 um wide units (1,160 um^2), the reference's width.

## The comparator's loads set its offset

- Seen: the comparator alone in four mismatch samples at tt (a scratch deck, DC sweep of d with hys low)
  tripped 0.4 to 4.1 mV below its own r_p - r_n, about 2.8 mV rms, against the 1 mV planned.
- Cause: the kit's VT mismatch is 3.4 mV um for nfet_01v8, 5.9 for pfet_01v8 and 10.9 for pfet_01v8_lvt, so
  the lvt pair of 80 um^2 alone gave 1.7 mV, and the folded cascode's bottom mirror (W 3, L 8, near weak
  inversion at 1.2 uA) and top sources (W 8, L 8) reached the input at about 2 and 0.65 mV per mV of their
  own VT difference.
- Fix: lvt pair 180 um^2 a side, top sources W 16, L 16, the bottom mirror degenerated by 100 kOhm
  (0.12 V). Three samples of the comparator alone then gave -0.5 to -2.4 mV.

## The benches' reference sink set the threshold's spread

- Seen: in the tsd bench's first mismatch run at tt (comparator under test fed from kaht_iref_src), sample 1
  tripped 6.2 K low, with ith 0.9% below its nominal value; ith was 0.2 to 1.2% low in the first four samples.
- Cause: V_th follows iref one to one, and iref.spice's model of the chip's sink is an nfet_01v8 mirror of
  W 20, L 4 whose mismatch moves iref by about 0.8% (1 sigma), 3 K at 125 C. That is the chip's reference
  error, outside kaht_tsd's budget, which holds only the copy's and the string's ratios.
- Fix: the comparator under test takes the bandgap over the reference resistor of iref.spice sunk without the
  mirror, so that its samples hold kaht_tsd's own spread (ith 7.477 to 7.534 uA over eight samples at tt).
  The threshold's dependence on iref (1% of iref moves the trip by 1%, 4 K at 125 C) is the chip's to budget.

## The midpoint loop's offset reached the trip

- Seen: in the tsd bench's sample 3 at tt (mismatch, schematic) the comparator tripped 4.7 mV above its own
  r_p - r_n (+5.3 mV against the nominal run once ith was allowed for). Probed 20 us before the trip, the
  string's midpoint sat 8.2 mV above vocm and the outputs' common mode 15.6 mV below the midpoint.
- Cause: the midpoint loop's error amplifier was an lvt PMOS pair of 32 um^2 (2.7 mV of offset, 1 sigma),
  and the comparator turns a common-mode difference between the outputs and the string into a trip error
  through the two pairs' unequal gm (the lvt pair's tail was 1.25 uA, its gm about 0.7 of the NMOS pair's),
  about 0.3 mV per mV here.
- Fix: the loop's pair is nfet_01v8 of the same area (0.8 mV), and the PMOS pair's tail is 1.9 uA. The
  nominal corners then trip within 1.2 K of the setting. In eight samples a corner the trip still follows the
  sensor's output common mode, at about +0.3 mV per mV at tt and ss_hot, so the gm are not yet equal. A tail
  of 1.4 uA (W 2.25) took that out at tt (trip sigma 1.37 K against 1.86 K) but not at ss_hot, and moved the
  hot corners' mean down by about 1.2 K (ff_hot -2.7 K over four samples against -0.9 K), so 1.9 uA stays.

## The shutdown fault's run did not end

- Seen: with the planted fault tsd_hyst_wrong_side applied, the tsd bench at tt ran for more than 20 minutes
  without finishing (its unpatched run takes about 2 minutes), first with hys following trip through a kit
  buffer and again with a 20 us digital delay in that path.
- Cause: a hysteresis tap on the wrong side turns hys = trip into a relaxation oscillator wherever the ramp lies
  between the two taps, and the transient resolves every edge of it.
- Fix: the bench holds hys low on the way up and high on the way down, switched at the ramp's ends, far from
  every tap. For a working comparator this is what hot does, since it follows trip. With the fault the run ends
  in about 2 minutes and reads a hysteresis of -9.9 K at tt (trip 10 K early, release 10 K late), which the row
  tsd_hyst catches.

## The model bench's first shutdown fit hung

- Seen: a DC sweep of kaht_tsd's differential input (model_tsd.spice, 0.1 mV steps) took 7 s with ngspice's
  default parsing and did not finish in 6 minutes under signoff, where every point started gmin stepping.
- Cause: the sign-off runs ngspice with HSPICE-compatible parsing, under which this sweep did not carry each
  point's solution into the next; a bisection of single operating points ran in 27 s but one of its points fell
  back to true gmin stepping, which the model bench's log check took for a failed run.
- Fix: the model takes its trip and release levels from the tsd bench's ramps, the transistors' own figures, and
  the DC fit deck was dropped. A fallback of gmin stepping that hands over to the next method is no longer an
  error in the command benches' log check; source stepping failing still is.

## The shutdown trip's spread under mismatch

- Seen: tsd_trip_mc, the worst setting's trip error as a statistic of eight samples a corner (the project's
  rule: its +/-6 K bound lies within 3 sigma of the mean), misses at every corner. The figures below are mean /
  sigma / (mean - 3 sigma, mean + 3 sigma) of trip_err_k in K, tsd bench, schematic, eight samples.
- Attempt 1 (branch tsd, f60e94f): midpoint loop on an NMOS pair, the lvt PMOS pair's tail at 1.9 uA, taps at
  1.8152 mV/K of absolute temperature (the nominal run at tt). tt -1.60 / 1.86 / (-7.2, +4.0); ss_cold
  -1.97 / 2.37 / (-9.1, +5.1); ss_hot -1.66 / 2.54 / (-9.3, +6.0); ff_hot -0.88 / 2.38 / (-8.0, +6.3).
- Attempt 2: the PMOS pair's tail at 1.4 uA, for equal gm of the two pairs at tt. The sigma at tt fell to
  1.37 K, but the hot corners' mean fell by about 1.2 K (ff_hot -2.7 K over four samples, worst -5.73 K), so
  the 1.9 uA tail was kept.
- Attempt 3 (this cut): the taps at 1.8242 mV/K, the sensor's mean output over mismatch (doc/function_mc.md),
  0.5% above the nominal run. tt +1.58 / 2.60 / (-6.2, +9.4); ss_cold +1.26 / 2.17 / (-5.2, +7.8); ss_hot
  +1.55 / 2.76 / (-6.7, +9.8); ff_hot +1.70 / 2.30 / (-5.2, +8.6). The nominal corners trip 1.5 to 2.2 K
  above the setting (tsd_trip met), and the tsd bench's conversion at tt reads about 1 K above the trip
  temperature found with the sensor's output held at the settings' temperatures (model bench, tr_trip_c).
- Cause: the samples' sigma of 2.2 to 2.8 K needs to be under 2 K for +/-6 K at 3 sigma. Part of it is the
  sensor's own spread, which kaht_tsd cannot remove (err_pct sigma 0.18 to 0.32%, 0.7 to 1.3 K at 398 K, and
  more after the bench's extrapolation from -40 C at ss_cold); the rest is the comparator's sensitivity to the
  outputs' common mode through the two pairs' unequal gm (about 0.3 mV per mV), the threshold copy's ratio
  (0.12 to 0.17% sigma, about 0.6 K) and the pairs' offsets. The worst of four settings, taken with its sign,
  also widens the statistic against one setting's.
- Left open: tsd_trip_mc stands in signoff/pending with attempt 3's figures. Next to try: a wider lvt pair
  deeper in weak inversion so that its gm tracks the NMOS pair's over the corners, and the statistic of each
  setting on its own.
- Later figures: with the amplifier drawn and the gate-only sense, the eight samples at ss_hot read
  -6.10 .. +6.04 K (CI of 6087294, one deck), and -7.57 .. +7.64 K once the ramps ran on kaht_tsd alone with
  a seed of their own, which draws the comparator's mismatch anew (CI of de86bea). The row stays open.

## The function's tail after the thermal-shutdown netlist

- Seen: in CI of 13b6512 (kaht_tsd in kaht_analog, kaht_bias with the master diode and L = 20 units) the whole
  bench's sample 6 at ff_hot read 2.46%, beyond the locked function bound of 2.32%. Mean + 3 sigma of the eight
  samples a corner: tt 2.76%, ss_cold 2.00%, ss_hot 2.57%, ff_hot 3.10%.
- Cause: the fixed seeds draw anew whenever the netlist changes, and the tail at the hot corners and at tt is
  the one that A8's analysis predicts (the kit pair's excess sets the mean near 1.7 to 2.1%).
- Fix: none here. function_mc is a statistic row (mean +/- 3 sigma of eight samples a corner) as the plan's
  finding A27 asks of the first issue that sees a sample beyond the bound, and stands in signoff/pending with
  these figures; its three attempts belong to the next issue's work on the function's tail.

## CI ran past 30 minutes with the thermal shutdown

- Seen: CI of 13b6512 took 33 min 43 s on 8 cores (17 min 2 s before the thermal shutdown). The tsd bench ran
  36 times (four corners and eight samples at each) at about 80 s a run, and the planted fault's four corner
  runs, two at a time, were the faults stage's tail (281 s).
- Cause: each tsd run finds the trim code with seven operating points of the whole analog part, about 5 s each
  (most of them in gmin stepping), before its ramps; the ramps took 60 K each way at 10 K/ms.
- Fix: ramps of 30 K a setting at 20 K/ms (the trip moves by under 0.1 K), no standby run in the tsd bench
  (the wake bench holds the standby current with kaht_tsd in place), and tsd_trip_mc on eight samples at ss_hot
  only. CI of 62399cc then took 30 min 3 s. Trials of ngspice's KLU solver, a larger itl1 and noopiter did
  not shorten the operating points.

## kaht_bias in a two-dimensional centroid

kaht_bias is drawn as an array of six rows of three W 47.3, L 20 units (nf 2) in one n-well inside one guard
ring, with n-tap lines between the rows, a short dummy (L 1) at each row's ends and the small devices in one
row under the array. e1 and e8 share the centroid of the upper three rows (A B B, A U A, B B A, with U a
dummy unit whose gate is on vbs), and the master and the threshold copy that of the lower three (T M C,
M T M, F M T, with idac in C and the feed in F). Each row's nets run on metal2 over its diffusion, and metal4
spines take them to the channel under the device row. The cell is 24,825 um^2 against 42,393 um^2 as one row,
and the budget of 16,000 um^2 is not met.

The gate area was budgeted before the cell was drawn. The table gives it in um^2 for the row as it was, the
first draw (attempt 1 below) and the array as it stands.

| Units | One row | Attempt 1 | Array |
|---|---|---|---|
| master, four L = 20 units | 3,784 | 3,784 | 3,784 |
| threshold copy, three L = 20 units | 2,838 | 2,838 | 2,838 |
| e1 and e8, four units each | 7,568 (L = 20) | 4,260 (L = 15) | 7,568 (L = 20) |
| idac | 3,784 (four L = 20 units) | 946 (one L = 10 device) | 946 (one L = 10 device) |
| feed | 946 | 946 | 946 |
| dummies | 1,892 (two L = 20 units) | 213 (ten at L = 1) | 1,230 (one L = 20 unit, twelve at L = 1) |
| total | 20,812 | 12,987 | 17,312 |
| cell | 42,393 | 19,827 | 24,825 |

On the drawn array (`signoff run signoff/kaht_core.toml`, 20 samples a corner) I(e1)/I(e8) - 1 lies within
-0.27 to +0.31% with a sigma of 0.11 to 0.16%, the threshold copy's mean +/- 3 sigma within -0.42 to +0.58%
(+0.58% at ss_cold), and the iref pin is at 0.306 V at ss_cold. The emitters, idac and the threshold copy
carry iref within 0.2% at every corner (bias bench, nominal).

### The emitter sources at L = 15

- Seen: with e1 and e8 at four W 35.5, L 15 units each in two rows (A B B A over the master's block, B A A B
  under it), every drawn sample of I(e1)/I(e8) - 1 stayed within -0.60 to +0.71%, but the 20 samples' sigma
  was 0.34% at ss_cold, 0.28% at tt, 0.25% at ss_hot and 0.23% at ff_hot. Mean + 3 sigma was 1.02% at
  ss_cold, so the row would have to become a statistic row and would then miss. On the schematic the same
  sources gave 0.17% at ss_cold (20 samples) and 0.21% over 200 samples.
- Cause: the gate area of 2130 um^2 a source, 0.56 times the L = 20 units', raises the sigma by 1.34 to about
  0.23% (0.231% over 200 samples of the drawn cell at ss_cold), and the drawn cell's seeds 1 to 20 drew 1.45
  times that. The kit's VT mismatch is set per instance by 1/sqrt(l w mult), and a change of W or L alone
  scales the same draw (the schematic at L = 14 and L = 20 gave the same samples in proportion), so a longer
  L in the same array keeps this draw: mean + 3 sigma stays above 0.75% up to L = 20.
- Fix: four L = 20 units a source, in their own three rows with a dummy unit at their centre. The sigma is
  0.16% at ss_cold over 20 drawn samples and 0.157% over 200.

### The threshold copy's draw

- Seen: moving the metal4 spines from the array's middle to its left edge shortened the channel's tracks and
  the cell to 24,458 um^2, and threshold_copy at ss_cold read -0.631% (mean - 3 sigma of 20 drawn samples)
  and -0.613% over 200 samples. With the spines in the middle the same units read +0.579% (20 samples) and
  -0.564 to +0.553% (200 samples).
- Cause: the master's and the copy's units are as before, and their ratio's sigma at ss_cold is 0.18 to
  0.19%, so the bound is about 3.2 sigma from the mean. A new layout orders the extracted devices anew and
  draws the fixed seeds anew, and which side of the bound a draw falls on is luck.
- Fix: the spines stay in the middle. A margin of about 0.15% at ss_cold needs 1.5 times the master's and
  the copy's gate (twelve and nine fingers, 3,311 um^2 more). A longer L is not available: at L = 25 ngspice
  finds no pfet_01v8 model in the kit as signoff loads it, and a lower W/L would take the iref pin below
  0.28 V at ss_cold.

### First draw of the array

- Seen: KLayout and Magic reported m2.2 at the array's middle, m3.6 (metal3 area under 0.24 um^2) at every
  via2 and via3 stack, and LU.3 (p-diffusion farther than 15 um from an n-tap) in the inner rows.
- Cause: a spine's via2 sat 0.4 um from a drain column's via1 on the same track, the generator's via pads
  leave 0.13 um^2 of metal3, and the inner rows lie farther than 15 um from the guard ring.
- Fix: the spines start 2.0 um right of the middle column, each via3 has a 0.55 um metal3 pad, and an n-tap
  line runs between each pair of rows from ring to ring. DRC and LVS are then clean.

### The area budget: three attempts

Every attempt keeps the master's and the copy's gate area, which the threshold copy's row needs.

1. e1 and e8 at L = 15 (four W 35.5 units each), idac one W 94.6, L 10 device, in five rows with short
   dummies: 19,827 um^2, drawn. It misses the budget, and the emitter ratio's sigma at ss_cold was 0.34% over
   the 20 drawn samples (mean + 3 sigma 1.02%) and 0.23% over 200, as described above.
2. The master and the copy as eight and six units of half the width (W 23.65, one finger) in a 2 x 7 block,
   e1 and e8 at L = 14 (four W 33.1 units) or as eight L = 15 units of half the width, and idac as two
   L = 7.5 units. The rows would be 149 um wide and the cell about 16,100 um^2 with idac in the device row,
   or 17,600 um^2 with idac in the array (estimated, not drawn). On the schematic (200 samples at ss_cold)
   the threshold copy's mean - 3 sigma was -0.600%, against -0.51% for four and three whole units (-0.56% on
   the drawn array), and at L = 14 the emitter ratio's sigma was 0.23% at ss_cold in 20 samples. The
   threshold copy's difference was not traced further, since the kit's mismatch per instance predicts the
   same sigma for the same gate area.
3. The feed at L = 8 (W 18.92, nf 4), so that it could leave the array for the device row. The L = 2 family
   then ran 12% above its current at tt and 16% above at ss_cold (2.89 and 2.74 uA against 2.59 and 2.36 uA,
   bias bench), which would move every L = 2 branch.

The array of L = 20 units is kept at 24,825 um^2, and its area stands open against the budget.

## The drawn input switches' well

- Seen: kaht_insw's first layout (Magic DRC) broke nwell.7, a deep n-well within 4.5 um of the inverter's own
  n-well, and then dnwell.5 and nwell.2a when the inverter's PMOS stood half in the ring's n-well.
- Cause: the kit's deep n-well keeps every n-well that is not its own 4.5 um away, and a PMOS cell's n-well
  reaches 0.265 um beyond its ring, wider than the ring's 1.43 um band allowed.
- Fix: the inverter's PMOS sits wholly outside the deep n-well, 0.3 um from its edge, and the ring's n-well is
  widened outwards to cover it, so the PMOS ties the ring to vdd. kaht_insw is 295 um^2.

## The drawn rows' spacing rules

- Seen: the first rows of kaht_amp_core and kaht_insw broke met3.6 (the via stack of each rising drain), met1.2
  (columns 0.44 um apart on an L = 0.15 um device) and nwell.2a (PMOS cells of one body net 1 um apart).
- Cause: a via2 and via3 stack leaves 0.13 um^2 of metal3 against 0.24; the kit's via1 enclosure drawn across a
  column is 0.36 um wide; n-wells of one net still keep 1.27 um unless they touch.
- Fix: each stack has a 0.36 x 0.7 um metal3 pad; a column's via1 has its enclosures drawn along the column;
  neighbouring PMOS cells on one body net share a joined n-well.

## The input pair's gates shorted to cs

- Seen: LVS of kaht_amp_core's first layout: the ports vip and vin are shorted (to cs as well).
- Cause: the end dummy's gate bar was tied to the column that it shares with the last unit of the pair, so the
  bar reached that unit's gate bar.
- Fix: a gate is tied, or drops, only at a column inside its bar or at the device's own end, never at a column
  shared with the next bar.

## The core over its area

- Seen: kaht_amp_core's first LVS-clean layout was 8,165 um^2 against 8,000.
- Cause: the risers of mirrored nets took slots on both sides at once, leaving the left side three deeper than
  the right, and the tracks were 0.8 um apart.
- Fix: mirrored risers are placed first, the other nets on the side with fewer; tracks at 0.7 um, risers at
  0.8 um, 1 um from the widest row. The core is 7,733 um^2.

## The folding nodes on distant tracks

- Seen: in kaht_amp_core's channel between the input pair's rows, fp took the first track and fn the seventh,
  so their stubs differed by 4.2 um each, although their tracks and risers were mirrored.
- Cause: a channel's nets took tracks in the order that the rows named them, and a mirrored pair whose spans
  overlap was split wherever the first free track fell.
- Fix: the mirrored nets take their tracks first, and the second of an overlapping pair the next free track.
  fp and fn now lie on adjacent tracks in every channel; the core is 7,776 um^2. Their extracted wiring is
  139.6 and 144.8 fF (132.3 and 128.3 before), the difference set by their neighbours rather than their lengths.

## kaht_bias moved with the rows' track pitch

- Seen: kaht_core's run after kaht_amp_core was drawn failed threshold_copy at ss_cold (-0.638% against
  -0.6%, 3 sigma of 20 samples), which had held on the branch's base (-0.536%), and kaht_bias's area read
  40,988 um^2 in place of 42,393.
- Cause: the edit that set the rows' metal3 track pitch to 0.7 um changed the same line in kaht_bias's section,
  so kaht_bias was drawn on 0.7 um tracks; the extraction then lists its devices in another order, and the
  fixed seeds give each device another draw.
- Fix: kaht_bias's pitch is 0.8 um again and its drawing equals the base's line for line (timestamps aside).

## The amp bench's probes on the extracted core

- Seen: with kaht_amp_core extracted, the amp bench's probes (@m.xdut.xcore.xmip...) name no device, since the
  extracted netlist numbers its transistors one finger at a time. Once benches/probed.py moved them onto the
  fingers, the first run at tt read i_out_ua = 0 and i_csink_ua = 1.24 against 4.49 and 11.18 on the schematic.
- Cause: half of xmqp's fingers and four of xmcsp's nine are drawn with drain and source exchanged, and the
  script negated their id; ngspice gives id as the channel's current whichever way a finger lies, while vds
  does change sign.
- Fix: id is summed as read and only vds is signed by the finger's orientation. Every figure of the bench
  then equals the schematic's at tt to the printed digits, loop_gain aside (290.12 against 290.14).

## The CM sense on gates [A20] [A25] [A26]

The resistive sense (2 x 40 MOhm) gave way to native followers into a 2 x 1 MOhm divider, with a third follower
on vocm for the error amplifier's reference (see "kaht_amp_fb" above). The figures are from the schematic,
`signoff sim signoff/kaht.toml BENCH --corner C`.

- Seen: with followers of W 4, L 0.5 at 0.5 uA, sref sat at 0.875 V at ss_cold with vocm at 0.81 V, and the
  error amplifier's tail kept 27 mV over its Vdsat (m_cmfb_mv in the amp bench, 60 mV with the strings). The
  high follower kept 156 mV at ss_hot.
- Cause: the follower's VGS in the kit's continuous models, which signoff reads, is -0.06 V at ss_cold and
  -0.27 V at ss_hot at that density, where the discrete corner library gives +0.06 and -0.11 V. A source above
  its gate lifts the reference and leaves the high follower less drain voltage.
- Seen: W 1, L 0.5 at 0.5 uA put sref at 0.83 V and the tail at 75 mV, but the output CM's spread over 20
  mismatch samples at ss_hot (vocm_mv in the gain bench) doubled, sigma 24.1 mV against 12.1 mV with the strings.
- Cause: the native device's threshold mismatch at 0.5 um^2 (vth0 0.006 V um / sqrt(W L) and voff alike) goes
  into the sensed common mode as about 1.2 times one device's spread.
- Fix: four fingers of W 1 at L 0.6, the kit's bin with the higher threshold, at 1 uA, so the density is that
  of W 1, L 0.6 at 0.25 uA and the area is 2.4 um^2. VGS is +0.12 V at ss_cold and -0.02 V at ss_hot, sref
  0.69 V at ss_cold (tail 208 mV), and the high follower keeps 397 mV at ss_hot. The divider halves to 1 MOhm a
  side for the doubled current, and the low follower still keeps 66-70% of its current at 0.8 V. The output
  CM's sigma is 17.1 mV at ss_hot (16.5-17.4 mV over the corners), and the gain samples read 9.946-9.993.
- Seen: R2/R1 re-centred 0.09% lower (the two short units from L 12.5 to L 8, as A26 asks) put rfb_ratio at
  9.9927 in sample 16 at tt, under its row's 10.00 (20 samples, 9.9927-10.041, sigma 0.0108).
- Cause: the row leaves about 0.02% below the present centring, less than the 0.07% that the loop gain moved.
- Fix: R2/R1 is left as it was. Without the strings the whole bench reads 1.362% (tt), 1.072% (ss_cold),
  1.537% (ss_hot) and 1.834% (ff_hot), within function_margin's 2.0%, and the gain samples stay above 9.92.
  The 2.03% of A26 comes with the quarter step, which is not built, so its re-centring goes with that step
  and must fit rfb_ratio's window.

## kaht_amp_fb drawn

The divider's twenty units lie in rows of L = 100 at the generator's pitch, joined in series by metal1 at
alternate ends, the outp side below and the outn side above, meeting at scm. Above them run one metal3 track a
net, then the row of transistors (the three followers side by side in one orientation, vocm's in the middle,
then the three sinks) and the four MIM capacitors, whose plates reach the tracks on metal4. The cell is
5,287 um^2 (signoff's figure) against the 10,000 um^2 budgeted, and `signoff run signoff/kaht_core.toml`
passes DRC (Magic and KLayout), LVS and extraction. tests/test_layout.py reads the followers' order and
likeness from the extraction.

- Seen: the first LVS found scm on the top plates of the divider's capacitors and fsp and fsn on their
  bottom plates, against the schematic's order.
- Cause: the schematic named the follower's source first, which is the top plate, while the layout puts
  the followers' sources on the bottom plates, whose capacitance to the substrate they drive.
- Fix: the schematic names scm first (xcdp scm fsp, xcdn scm fsn).
- Seen: the cmsense bench stopped on the extracted cell with "no such device or model name
  m.xdut.xfr.msky130_fd_pr__nfet_03v3_nvt".
- Cause: the extracted netlist renames the devices, as in kaht_bias.
- Fix: the bench reads node voltages only. fsp and fsn are labelled in the layout, and the row's figure is
  the swing beyond vocm +/- 0.40 V at which the sensed CM leaves the reference by 5 mV. That happens when the
  low sink or the high follower runs out of drain voltage. On the drawn cell it is 266 mV at ss_cold and
  401 mV at ss_hot.
- Seen: with the drawn kaht_amp_fb in the benches, the output CM's sigma over the gain bench's 20 samples was
  11.7-12.5 mV over the corners (12.2 mV at ss_hot), against 16.5-17.4 mV on the schematic.
- Cause: the extraction gives each follower as four devices of W 1, each drawing its own mismatch, where the
  schematic had one instance of four fingers with one draw.
- Fix: the schematic lists each follower as four instances of W 1, as drawn.
- Seen: at the crossing ff_hot_lv (ff, 1.62 V, 125 C) the cmsense bench stops, because the sensed CM stays
  within 5 mV of the reference up to 1.0 V of swing a side, the end of its sweep.
- Cause: the native VGS there is about -0.45 V, so the low follower's source stays well above its sink's Vdsat
  even with its gate near vss.
- Fix: none. The bench reports the missing crossing as an error, not a value, and cmsense is not among the
  crossing benches. At the same crossing the amp bench reads a loop gain of 230.8 (201.7 with the strings) and
  the PMOS cascodes 11.4 mV over Vdsat (15.8 mV with the strings); the loop bench reads pm_dm 77.8 and pm_cm
  72.4 deg.

## CI ran 34 minutes with the amplifier drawn

- Seen: CI of 6087294 (kaht_amp_core, kaht_amp_fb and kaht_insw drawn) took 34 min 1 s on 8 cores. kaht's spec
  stage took 1613 s (1473 s before), and kaht_core's spec stage 200 s (12 s before).
- Cause: with kaht_amp_core drawn, the amp bench (op, the loop gain's AC point, four operating points at the
  DAC's extremes and a 261-point DC sweep of the input common mode) ran 141 to 189 s a corner, and ran twice,
  in kaht.toml for tail_headroom and loop_gain and in kaht_core.toml for amp_tail_headroom on the cell. No row
  reads the DAC's extremes or the sweep.
- Fix: benches/amp.spice keeps the operating point and the AC point, which every row that reads it needs
  (15 s at tt); the DAC's extremes and the common-mode sweep move to benches/amp_range.spice, listed in
  kaht.toml for the design and not run by CI (4 min at tt). The tsd bench finds its trim code from a line
  through two codes and single steps from its crossing, with the code pins altered in place rather than the
  netlist parsed again (64 s a run at tt against 82 s, the same code and figures). Its ramps' transient then
  took 28 s, of which the whole analog part, idle at its code, took about 23 s, so the bench became a command
  (benches/tsd.py): tsd_sensor.spice finds the code and the output, and tsd.spice runs the ramps on kaht_tsd
  alone, with the sensor's figures as parameters and a seed of its own for the comparator's mismatch, so that
  its devices do not repeat the sensor's draws. At tt without mismatch it takes 36 s (101 s for the one deck
  in the same load) and reads trip_err_k 1.709 K and hysteresis 10.308-10.362 K, against 1.703 K and
  10.302-10.363 K from the one deck on the same netlist.

## The function's tail: three attempts [A8] [A18] [A27]

function_mc holds the whole bench's err_pct at mean +/- 3 sigma of eight samples a corner within the locked
+/-2.32%. By A8 the mean is the kit pair's excess (+1.8% at -40 C to +2.45% at 125 C at 10 uA a side, with
the specification's single unit at 10 uA), less the closed loop's gain error, and the spread is the pair's own
mismatch, the mirror, the residual within +/- half a step and the gain's spread. The figures below are
err_pct at ff_hot, the worst corner, in %: nominal; mean / sigma / largest of eight samples; mean + 3 sigma.

| Attempt | Nominal | Mean / sigma / largest | Mean + 3 sigma | Gain, least of 20 samples at ss_hot |
|---|---|---|---|---|
| 1, the gate-only sense, R2/R1 as before (CI of 6087294) | 1.836 | 2.190 / 0.314 / 2.624 | 3.132 | 9.945 (80 samples, four corners) |
| 2, R2/R1 0.25% lower (no short R2 units) | 1.564 | 1.939 / 0.341 / 2.464 | 2.963 | 9.916, under gain_margin's 9.92 |
| 3, R2/R1 0.75% lower (no short R2 units, R1 0.5% longer) | 0.971 | 1.154 / 0.383 / 1.723 | 2.304 | 9.859, under the locked gain row's 9.9 |

- Attempt 1: the sense on gates (A20, A25) raised the loop gain at ss_hot from 226 to 268 and err_pct at ff_hot
  by 0.10% (nominal 1.836% against 1.733%). Mean + 3 sigma of the eight samples is 2.97% (tt), 3.12%
  (ss_cold), 2.77% (ss_hot) and 3.13% (ff_hot); the samples' sigma is 0.30 to 0.56%.
- Attempt 2 (a scratch branch with kaht_rfb from its schematic, `signoff sim signoff/kaht.toml whole --corner
  ff_hot --samples 8` and gain at ss_hot with 20 samples): the mean falls by the gain's 0.25%, and mean +
  3 sigma stays 0.64% over the bound, while three of the 20 gain samples fall under gain_margin's 9.92. The
  0.09% step of A26 (the short units at L = 8) had already put rfb_ratio under its 10.00 (9.9927 at tt).
- Attempt 3 (the same runs): mean + 3 sigma at ff_hot reaches 2.30%, inside the bound, but every one of the
  20 gain samples at ss_hot lies under the locked gain row's 9.9 (9.859 to 9.888). The gain cannot take the
  pair's excess, as A8 says.
- Cause: the mean at the hot corners is the kit pair's excess, which the specification's pair and current
  fix, and the gain rows fix the gain within 0.2% of where it is. What the design can still move is the
  spread, whose largest designable term is the residual (the quarter step of A8, with kaht_dac and kaht_cmp
  drawn, the plan's next step).
- Left open: function_mc stands in signoff/pending with attempt 1's figures, A8's analysis as its out-of-reach
  case. Attempts 2 and 3 are not kept.
- Forty samples a corner on attempt 1's netlist (`signoff sim signoff/kaht.toml whole --corner C --samples 40`,
  as make function-mc runs it, on commits e1af6b3 and 72aabce, whose cells and benches are those of de86bea):
  at tt the mean is 1.660%, sigma 0.318%, largest 2.429%, 38 of 40 samples within 2.32%, mean + 3 sigma
  2.614%, and a normal fit puts 1.9% of parts beyond the bound; at ff_hot the mean is 2.131%, sigma 0.285%,
  largest 2.785%, 30 of 40 within, mean + 3 sigma 2.984%, and 25% beyond by the normal fit; at ss_cold the
  mean is 1.509%, sigma 0.404%, largest 2.412%, 39 of 40 within, mean + 3 sigma 2.721%, and 2.2% beyond. The review's
  held-out samples on 7d0f177 gave ff_hot a mean of 1.96% and sigma 0.24% (about 7% beyond): the gate-only
  sense's higher loop gain adds 0.10% to the mean at ff_hot. ss_hot was not run with 40 samples, so make
  function-mc did not complete its four corners in this session, and doc/function_mc.md and the datasheet's
  table still name fc493c3.

## make function-mc stopped on a missed row

- Seen: the first 40-sample run of make function-mc stopped after tt with "the whole bench failed at tt",
  although all 41 runs had printed err_pct.
- Cause: signoff sim exits 1 when a row is missed, and at tt with 40 samples function_mc and the 125 C-only
  hot_flag_hot are; tools/function_mc.py took any non-zero exit for a failed run.
- Fix: an exit of 1 is accepted, and each corner's runs are read for err_pct and counted against the samples
  asked for, so a run that printed no figure or an error still stops it.

## Power-up with en tied to the supply [A30]

- Seen: the datasheet let en rise together with the supply, with por_n low only while the supply came up. With
  en high from power-up, the controller's search had no reset: the power-up test in Icarus (en high from time
  0, por_n low for 20 us; one controller from an unknown state and 64 from set states) failed all 65 cases
  (31,154 unknown output bits; with enable_sync at 2'b11 the outputs stayed unknown, and from the other states
  the search ran while por_n was low). The powerup bench (en tied to a supply that ramps in 1 ms, por_n released
  2 us after the ramp, the controller's outputs through buf_2 on the ramping supply; ss_cold, two mismatch
  samples, schematic with kaht_amp_core, kaht_amp_fb, kaht_bias, kaht_insw, kaht_pnp and kaht_rfb extracted)
  took its first decision at 0.948 V, 417 us before por_n's release, and ended with done high, codes 60 and 62,
  residual offsets of 7.90 and 11.27 mV and the output 22.6% and 30.7% low.
- Cause: the search's reset synchroniser was cleared by en alone; por_n cleared only the thermal-shutdown
  registers. The 16-cycle wait counted from en, so nothing held the search until the supply was in range.
- Fix: kaht_ctrl takes its search reset from en & por_n, so por_n low resets the state machine at once and the
  search starts on the second clock edge after both are high. en keeps its behaviour. After it (`signoff sim`
  of the logic bench, and of the powerup bench at ss_cold with two samples, on the same netlist): no power-up
  case fails and no output bit is unknown; the first decision falls 213 us after por_n's release at 1.62 V, with
  -1.96 and +0.49 mV of offset before trim; the codes are 26 and 33, the residual offsets 0.125 and 0.019 mV
  and the output errors 1.217 and 1.061%, as in the whole bench's first two samples at ss_cold. The flow gives
  0.159 ns of slack at the slow corner, 0.105 ns at the fast one, and no violation.
- The bench's first version read the controller's inputs at 0.7 of the final supply, as the whole rig does:
  en then reached the logic at 1.13 V of the ramp, the first decision fell at 1.48 V, and the two samples ended
  within 0.13 mV, so the bench missed the fault. On a chip the logic reads en high as soon as it runs; the
  powerup bench reads its inputs high from 0.6 V on.
