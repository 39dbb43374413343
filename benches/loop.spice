* loop: AC loop gain of kaht_amp, differential and common mode, by Tian's method (benches/tian.spice)
* The loop is broken at the amplifier's outputs: between the active core (kaht_amp_core, whose outputs are oap
* and oan here) and everything the outputs drive: the cell's own C2 and CM-sense network (kaht_amp_fb), R2 of
* kaht_rfb, the ADC's 2 pF and the comparator kaht_cmp (idle) a side. Every loop, the differential one through R2 and C2
* and the common-mode one through the CM sense, passes that break. kaht_amp is exactly kaht_amp_core plus
* kaht_amp_fb (cells/kaht_amp.spice), instantiated here as its two parts.
* Operating point as in benches/amp.spice: full differential output (sp - sn = (kT/q) ln 8 at the temperature,
* through 2.6 kOhm a side, common mode 0.85 / 0.75 / 0.57 V at -40 / 27 / 125 C), kaht_bias, and a stand-in for
* the DAC at its mid code (one 4 um vbp finger, about 3 uA, into each folding node: kaht_dac's 64 units of
* 82 nA give 2.6 uA a side at 27 C) with an estimated 0.1 pF of DAC output a node.
* Four AC runs: DM voltage and current injection, CM voltage and current injection.
* Figures: pm_dm_deg, ugf_dm_mhz, dc_loop_gain_db (DM, at 1 Hz), pm_cm_deg, ugf_cm_mhz, dc_loop_gain_cm_db,
* vout_dm_mv and vocm_mv (the operating point).
.include ../cells/kaht_bias.spice
.include ../cells/kaht_pnp.spice
.include ../cells/kaht_rfb.spice
.include ../cells/kaht_amp.spice
.include ../cells/kaht_cmp.spice
.include iref.spice
.include tian.spice

.option reltol=1e-6 abstol=1e-14 vntol=1e-9

vdd vdd 0 {vdd}
xref vdd 0 iref kaht_iref_src
xbias vdd 0 iref e1 e8 vbp vbpc vbn vbnc idac kaht_bias
xpnp e1 e8 0 kaht_pnp
ridac idac 0 50k

* emitter-side drive, as in benches/amp.spice
bep ep 0 v = 0.85 - 1.4925e-3 * (temper + 40) - 2.086e-6 * (temper + 40) * (temper - 27) + 0.5 * 8.617333262e-5 * (temper + 273.15) * 2.0794415
ben en 0 v = 0.85 - 1.4925e-3 * (temper + 40) - 2.086e-6 * (temper + 40) * (temper - 27) - 0.5 * 8.617333262e-5 * (temper + 273.15) * 2.0794415
rep ep sp 2.6k
ren en sn 2.6k
xrfb sp sn vip vin outp outn 0 kaht_rfb

* the amplifier, broken between its core and its output network
xcore vdd 0 vip vin oap oan fp fn vbp vbpc scm kaht_amp_core
xpr oap oan outp outn kaht_tian
xfb vip vin outp outn scm 0 kaht_amp_fb

* trim DAC stand-in at mid code (as in benches/amp.spice), and its output capacitance (estimate)
xdpp dp1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdpc fp vbpc dp1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdnp dn1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdnc fn vbpc dn1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
cdacp fp 0 0.1p
cdacn fn 0 0.1p

* loads: the ADC's sampling capacitor and the comparator's input
cadcp outp 0 2p
cadcn outn 0 2p
* the comparator itself (its input pairs hang about 0.4 pF CM and 1.5 pF DM a side on the outputs), idle
* with its clock low through 500 Ohm, its latch started from a defined state
xcmp vdd 0 outp outn cmpclk cmpq vbn vbnc kaht_cmp
rcmpclk cmpclk 0 500
.nodeset v(xcmp.sq)=0 v(xcmp.sqb)={vdd}

.control
set num_threads=1
save all
op
let vout_dm_mv = 1e3 * (v(outp) - v(outn))
let vocm_mv = 1e3 * (v(outp) + v(outn)) / 2
print vout_dm_mv vocm_mv
* ---------------- differential mode
alterparam pol=-1
alterparam uv=1
alterparam ui=0
reset
ac dec 40 1 1g
let tv = -(v(oap) - v(oan)) / (v(outp) - v(outn))
alterparam uv=0
alterparam ui=1
reset
ac dec 40 1 1g
let ib = -(i(v.xpr.vtp) - i(v.xpr.vtn))
let ti = (1 - ib) / ib
let tvv = ac1.tv
let tl = (tvv * ti - 1) / (tvv + ti + 2)
let tmag = mag(tl)
let tph = 180 / pi * cph(tl)
let dc_loop_gain_db = db(tl[0])
meas ac ugf_dm when tmag=1 fall=1
meas ac ph_dm find tph when tmag=1 fall=1
if ugf_dm > 0
  let pm_dm_deg = 180 + ph_dm
  let ugf_dm_mhz = ugf_dm / 1e6
  print dc_loop_gain_db ugf_dm_mhz pm_dm_deg
else
  echo "error: no differential unity-gain crossing"
end
* ---------------- common mode
alterparam pol=1
alterparam uv=1
alterparam ui=0
reset
ac dec 40 1 1g
let tv = -(v(oap) + v(oan)) / (v(outp) + v(outn))
alterparam uv=0
alterparam ui=1
reset
ac dec 40 1 1g
let ib = -(i(v.xpr.vtp) + i(v.xpr.vtn))
let ti = (1 - ib) / ib
let tvv = ac3.tv
let tl = (tvv * ti - 1) / (tvv + ti + 2)
let tmag = mag(tl)
let tph = 180 / pi * cph(tl)
let dc_loop_gain_cm_db = db(tl[0])
meas ac ugf_cm when tmag=1 fall=1
meas ac ph_cm find tph when tmag=1 fall=1
if ugf_cm > 0
  let pm_cm_deg = 180 + ph_cm
  let ugf_cm_mhz = ugf_cm / 1e6
  print dc_loop_gain_cm_db ugf_cm_mhz pm_cm_deg
else
  echo "error: no common-mode unity-gain crossing"
end
.endc
.end
