Kaht cmsense: headroom of the CM sense with the outputs at vocm +/- 0.40 V
* ==============================================================================
* cmsense.spice
* CM sense headroom and error at full output swing
* ==============================================================================
* The figures come from node voltages only, because the extracted cell renames its devices.

* ---- include -----------------------------------------------------------------------------------------------
.include ../cells/kaht_amp_fb.spice

* ---- options -----------------------------------------------------------------------------------------------
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

* ---- force -------------------------------------------------------------------------------------------------
* outputs vswing apart either side of vocm, moved together by dcm
vdd vdd 0 {vdd}
vocm vocm 0 {vdd / 2}
vdcm dcm 0 dc 0
vswing swing 0 dc 0.40
boutp outp 0 v = v(vocm) + v(dcm) + v(swing)
boutn outn 0 v = v(vocm) + v(dcm) - v(swing)
* inputs at the emitters' common mode
vvip vip 0 0.65
vvin vin 0 0.65
* vbn as kaht_bias makes it, 5 uA into W/L = 1
ivbn vdd vbn 5u
xnb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ---- dut ---------------------------------------------------------------------------------------------------
xdut vdd 0 vip vin outp outn vocm vbn scm sref kaht_amp_fb

* ---- control -----------------------------------------------------------------------------------------------
.control
set num_threads=1

* operating point at full swing: the low sink's and the high follower's drain voltages
op
let sink_low_vds_mv = 1e3 * v(xdut.fsn)
let follower_high_vds_mv = 1e3 * (v(vdd) - v(xdut.fsp))
let vref_mv = 1e3 * v(sref)
let vscm_mv = 1e3 * v(scm)
print sink_low_vds_mv follower_high_vds_mv vref_mv vscm_mv

* CM error: the outputs' common mode, from vocm, at which the sense equals the reference
dc vdcm -0.1 0.1 0.001
let balance = v(scm) - v(sref)
meas dc cm_at when balance=0
if length(cm_at) > 0
  let cm_err_mv = 1e3 * cm_at
  print cm_err_mv
else
  echo "error: the sense did not cross its reference within 100 mV of vocm"
  quit 1
end

* Headroom: the swing beyond 0.40 V a side at which the sensed CM leaves the reference by 5 mV, when the low
* sink or the high follower runs out of drain voltage
dc vswing 0.40 1.0 0.002
let shift = abs(v(scm) - v(sref))
meas dc swing_at when shift=5m rise=1
if length(swing_at) > 0 and shift[0] < 5m
  let headroom_mv = 1e3 * (swing_at - 0.40)
  print headroom_mv
else
  echo "error: the sensed CM did not leave its reference by 5 mV between 0.40 and 1.0 V of swing"
  quit 1
end
.endc
.end
