* loop: AC loop gain of kaht_amp, differential and common mode, by Tian's method (benches/tian.spice)
* The loop is broken at the amplifier's outputs: between the active core (kaht_amp_core, whose outputs are oap
* and oan here) and everything the outputs drive: the cell's own C2 and CM-sense network (kaht_amp_fb), R2 of
* kaht_rfb, the ADC's 2 pF and the comparator kaht_cmp (idle) a side. Every loop, the differential one through
* R2 and C2 and the common-mode one through the CM sense, passes that break. kaht_amp is exactly kaht_amp_core
* plus kaht_amp_fb (cells/kaht_amp.spice), instantiated here as its two parts.
* Operating point as in benches/amp.spice (the same rig, benches/amp_rig.spice): full differential output,
* kaht_bias, the DAC stand-in at its mid code.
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
.include amp_rig.spice

.option reltol=1e-6 abstol=1e-14 vntol=1e-9

* the drive, without a test input
vjp ep ep1 0
vjn en en1 0
* the amplifier, broken between its core and its output network
xcore vdd 0 vip vin oap oan fp fn vbp vbpc scm kaht_amp_core
xpr oap oan outp outn kaht_tian
xfb vip vin outp outn scm 0 kaht_amp_fb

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
