Kaht cmsense: headroom of the CM sense with the outputs at vocm +/- 0.40 V
* ==============================================================================
* cmsense.spice
* CM sense headroom and error at full output swing
* ==============================================================================

* ---- include -----------------------------------------------------------------------------------------------
.include ../cells/kaht_amp_fb.spice

* ---- options -----------------------------------------------------------------------------------------------
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

* ---- force -------------------------------------------------------------------------------------------------
* outputs 0.80 V apart about vocm, moved together by dcm
.param swing=0.40
vdd vdd 0 {vdd}
vocm vocm 0 {vdd / 2}
vdcm dcm 0 dc 0
boutp outp 0 v = v(vocm) + v(dcm) + swing
boutn outn 0 v = v(vocm) + v(dcm) - swing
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

* operating point at full swing
op
let i_ref_ua = 1e6 * @m.xdut.xfr.msky130_fd_pr__nfet_03v3_nvt[id]
let i_low_ua = 1e6 * @m.xdut.xfn.msky130_fd_pr__nfet_03v3_nvt[id]
let i_high_ua = 1e6 * @m.xdut.xfp.msky130_fd_pr__nfet_03v3_nvt[id]
let low_share = i_low_ua / i_ref_ua
let sink_low_mv = 1e3 * (@m.xdut.xkn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xkn.msky130_fd_pr__nfet_01v8[vdsat])
let follower_high_mv = 1e3 * (@m.xdut.xfp.msky130_fd_pr__nfet_03v3_nvt[vds] - @m.xdut.xfp.msky130_fd_pr__nfet_03v3_nvt[vdsat])
let headroom_mv = min(sink_low_mv, follower_high_mv)
let vref_mv = 1e3 * v(sref)
let vscm_mv = 1e3 * v(scm)
print i_ref_ua i_high_ua i_low_ua low_share vref_mv vscm_mv
print sink_low_mv follower_high_mv headroom_mv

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
.endc
.end
