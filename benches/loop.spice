Kaht loop: amplifier loop gain on its neighbours, differential and common mode
* ==============================================================================
* loop.spice
* Amplifier loop gain on its neighbours, Tian's probe
* ==============================================================================
* The probe sits between kaht_amp_core and kaht_amp_fb, where both the differential loop (R2, C2) and the
* common-mode loop (the CM sense) pass. Every other block is as in kaht_chain, in run mode.

* ---- include -----------------------------------------------------------------------------------------------
.include cells.spice
.include iref.spice
.include balun.spice
.include tian.spice
.include pins.spice

* ---- options -----------------------------------------------------------------------------------------------
.option reltol=1e-6 abstol=1e-14 vntol=1e-9

* ---- force -------------------------------------------------------------------------------------------------
vdd vdd 0 {vdd}
xref vdd 0 iref kaht_iref_src

* ---- bias and emitters -------------------------------------------------------------------------------------
xbias vdd 0 en iref e1 e8 vbp vbpc vbn vbnc idac ith kaht_bias
xpnp e1 e8 0 kaht_pnp

* ---- chain, broken between core and output network ---------------------------------------------------------
xinsw vdd 0 cal_i e1 e8 sp sn kaht_insw
xrfb sp sn vip vin outp outn 0 kaht_rfb
xvocm vdd 0 vocm kaht_vocm
xcore vdd 0 vip vin oap oan fp fn vbp vbpc scm sref kaht_amp_core
xpr oap oan outp outn kaht_tian
xfb vdd 0 vip vin outp outn vocm vbn scm sref kaht_amp_fb
xdac vdd 0 idac fp fn b5_i b4_i b3_i b2_i b1_i b0_i half_i vbp vbpc vbn vbnc kaht_dac
xcmp vdd 0 outp outn cmp_clk_i q vbn vbnc kaht_cmp
xtsd vdd 0 en outp outn vocm ith th1_i th0_i hys_i trip_a vbp vbpc vbn vbnc kaht_tsd

* ---- controller's side, as in kaht_chain -------------------------------------------------------------------
xio vdd 0 cal half b5 b4 b3 b2 b1 b0 cmp_clk cmp th1 th0 hot trip cal_i half_i b5_i b4_i b3_i b2_i b1_i b0_i
+ cmp_clk_i q th1_i th0_i hys_i trip_a kaht_io

* ---- loads -------------------------------------------------------------------------------------------------
.include adc_load.spice

* The comparator's latch has no defined DC state: start it from one side.
.nodeset v(xcmp.sq)=0 v(xcmp.sqb)={vdd}

* ---- save --------------------------------------------------------------------------------------------------
.save v(e1) v(e8) v(vip) v(vin) v(oap) v(oan) v(outp) v(outn) v(dout) v(cout) i(v.xpr.vtp) i(v.xpr.vtn)

* ---- control -----------------------------------------------------------------------------------------------
.control
set num_threads=1

* operating point: code 32, half off, run mode
alterparam code=32
alterparam calon=0
alterparam halfon=0
reset
op
let dvbe_mv = 1e3 * (v(e1) - v(e8))
let vecm_mv = 1e3 * (v(e1) + v(e8)) / 2
let vicm_mv = 1e3 * (v(vip) + v(vin)) / 2
let vout_dm_mv = 1e3 * v(dout)
let vocm_mv = 1e3 * v(cout)
let op_gain = vout_dm_mv / dvbe_mv
print dvbe_mv vecm_mv vicm_mv vout_dm_mv vocm_mv op_gain

* The loop must be judged at the full differential output: stop if the chain is not there.
if op_gain < 9.5 or op_gain > 10.5
  echo "error: the output is not 10 x delta-VBE at the operating point"
  quit 1
end

* ---- differential mode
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
if real(tl[0]) <= 0
  echo "error: the differential loop is not negative feedback at 1 Hz"
  quit 1
end
let ugf_dm = -1
let ph_dm = 1e9
meas ac ugf_dm when tmag=1 fall=1
meas ac ph_dm find tph when tmag=1 fall=1
if ugf_dm <= 0 or ph_dm = 1e9
  echo "error: no differential unity-gain crossing"
  quit 1
end
let dc_loop_gain_db = db(tl[0])
let pm_dm_deg = 180 + ph_dm
let ugf_dm_mhz = ugf_dm / 1e6
print dc_loop_gain_db ugf_dm_mhz pm_dm_deg

* ---- common mode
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
if real(tl[0]) <= 0
  echo "error: the common-mode loop is not negative feedback at 1 Hz"
  quit 1
end
let ugf_cm = -1
let ph_cm = 1e9
meas ac ugf_cm when tmag=1 fall=1
meas ac ph_cm find tph when tmag=1 fall=1
if ugf_cm <= 0 or ph_cm = 1e9
  echo "error: no common-mode unity-gain crossing"
  quit 1
end
let dc_loop_gain_cm_db = db(tl[0])
let pm_cm_deg = 180 + ph_cm
let ugf_cm_mhz = ugf_cm / 1e6
print dc_loop_gain_cm_db ugf_cm_mhz pm_cm_deg
.endc
.end
