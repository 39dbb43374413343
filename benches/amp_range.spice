Kaht amp range: kaht_amp at the DAC's extremes and over the input common mode
* ==============================================================================
* amp_range.spice
* Amplifier headroom at the DAC's extremes and over the input common-mode range
* ==============================================================================

* ---- include -----------------------------------------------------------------------------------------------
.include ../cells/kaht_bias.spice
.include ../cells/kaht_pnp.spice
.include ../cells/kaht_rfb.spice
.include ../cells/kaht_amp_core.spice
.include ../cells/kaht_amp_fb.spice
.include ../cells/kaht_vocm.spice
.include ../cells/kaht_amp.spice
.include ../cells/kaht_cmp.spice
.include iref.spice
.include amp_rig.spice

* ---- options -----------------------------------------------------------------------------------------------
.option reltol=1e-6 abstol=1e-14 vntol=1e-9

* ---- force -------------------------------------------------------------------------------------------------
* the drive joined to the emitters' re
vacp ep ep1 0
vacn en en1 0

* ---- dut ---------------------------------------------------------------------------------------------------
* supply read by a 0 V source
vidd vdd vdda 0
xdut vdda 0 vip vin outp outn fp fn vbp vbpc vbn vbnc vocm kaht_amp

* ---- control -----------------------------------------------------------------------------------------------
.control
set num_threads=1

* output at mid code
op
let vo_mid = v(outp) - v(outn)

* DAC at its extremes, 7.5 uA each way
* The drive is moved by minus a tenth of the output's change, because a trim this large only occurs against
* an offset that it cancels. The output then returns to 10 x delta-VBE, as in a trimmed amplifier.
alterparam wdp=12
alterparam wdn=0.42
reset
op
let vos1 = -(v(outp) - v(outn) - op1.vo_mid) / 10
alterparam vos=$&vos1
reset
op
let mx1a = min(@m.xdut.xcore.xmcp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmcp.msky130_fd_pr__nfet_01v8[vdsat], @m.xdut.xcore.xmcn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmcn.msky130_fd_pr__nfet_01v8[vdsat])
let mx1b = min(@m.xdut.xcore.xmsp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmsp.msky130_fd_pr__nfet_01v8[vdsat], @m.xdut.xcore.xmsn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmsn.msky130_fd_pr__nfet_01v8[vdsat])
let mx1c = min(@m.xdut.xcore.xmcsp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmcsp.msky130_fd_pr__nfet_01v8[vdsat], @m.xdut.xcore.xmcsn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmcsn.msky130_fd_pr__nfet_01v8[vdsat])
let mx1d = min(abs(@m.xdut.xcore.xmqp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xmqp.msky130_fd_pr__pfet_01v8_lvt[vdsat]), abs(@m.xdut.xcore.xmqn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xmqn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let mx1e = min(abs(@m.xdut.xcore.xmip.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xmip.msky130_fd_pr__pfet_01v8_lvt[vdsat]), abs(@m.xdut.xcore.xmin.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xmin.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let mx1 = min(min(mx1a, mx1b), min(min(mx1c, mx1d), mx1e))
let dac1_ua = 1e6 * (@m.xdpp.msky130_fd_pr__pfet_01v8[id] - @m.xdnp.msky130_fd_pr__pfet_01v8[id])
alterparam wdp=0.42
alterparam wdn=12
alterparam vos=0
reset
op
let vos2 = -(v(outp) - v(outn) - op1.vo_mid) / 10
alterparam vos=$&vos2
reset
op
let mx2a = min(@m.xdut.xcore.xmcp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmcp.msky130_fd_pr__nfet_01v8[vdsat], @m.xdut.xcore.xmcn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmcn.msky130_fd_pr__nfet_01v8[vdsat])
let mx2b = min(@m.xdut.xcore.xmsp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmsp.msky130_fd_pr__nfet_01v8[vdsat], @m.xdut.xcore.xmsn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmsn.msky130_fd_pr__nfet_01v8[vdsat])
let mx2c = min(@m.xdut.xcore.xmcsp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmcsp.msky130_fd_pr__nfet_01v8[vdsat], @m.xdut.xcore.xmcsn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmcsn.msky130_fd_pr__nfet_01v8[vdsat])
let mx2d = min(abs(@m.xdut.xcore.xmqp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xmqp.msky130_fd_pr__pfet_01v8_lvt[vdsat]), abs(@m.xdut.xcore.xmqn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xmqn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let mx2e = min(abs(@m.xdut.xcore.xmip.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xmip.msky130_fd_pr__pfet_01v8_lvt[vdsat]), abs(@m.xdut.xcore.xmin.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xmin.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let mx2 = min(min(mx2a, mx2b), min(min(mx2c, mx2d), mx2e))
let dac2_ua = 1e6 * (@m.xdpp.msky130_fd_pr__pfet_01v8[id] - @m.xdnp.msky130_fd_pr__pfet_01v8[id])
let margin_dac_mv = 1e3 * min(op3.mx1, mx2)
let vout_dac_mv = 1e3 * (v(outp) - v(outn))
let trim_dac_mv = 1e3 * op2.vos1 / 1.1
let dac1_ua = op3.dac1_ua
print dac1_ua dac2_ua trim_dac_mv vout_dac_mv margin_dac_mv

* input CM range 0.45-0.95 V at full output
alterparam wdp=4
alterparam wdn=4
alterparam vos=0
reset
save v(vip) v(vin) @m.xdut.xcore.xmt.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xmt.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xmip.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xmip.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xmin.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xmin.msky130_fd_pr__pfet_01v8_lvt[vdsat]
dc vcx -0.6 0.7 0.005
let vcmi = (v(vip) + v(vin)) / 2
let mtail = abs(@m.xdut.xcore.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmt.msky130_fd_pr__pfet_01v8[vdsat])
let mip = abs(@m.xdut.xcore.xmip.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xmip.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let min_ = abs(@m.xdut.xcore.xmin.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xmin.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let minp = (mip + min_ - abs(mip - min_)) / 2
meas dc mt950 find mtail when vcmi=0.95 rise=1
meas dc mi450 find minp when vcmi=0.45 rise=1
if length(mt950) * length(mi450) > 0
  let tail_margin_cm950_mv = 1e3 * mt950
  let in_margin_cm450_mv = 1e3 * mi450
  print tail_margin_cm950_mv in_margin_cm450_mv
else
  echo "error: the sweep did not reach an input CM of 0.45 and 0.95 V"
end
.endc
.end
