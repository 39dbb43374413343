Kaht amp: kaht_amp at the operating point, in its feedback network
* ==============================================================================
* amp.spice
* Amplifier operating point, loop gain and headroom margins
* (the DAC's extremes and the input common-mode range are in amp_range.spice)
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
* AC test input for loop_gain
vacp ep ep1 dc 0 ac 0.5
vacn en en1 dc 0 ac -0.5

* ---- dut ---------------------------------------------------------------------------------------------------
* supply read by a 0 V source
vidd vdd vdda 0
xdut vdda 0 vip vin outp outn fp fn vbp vbpc vbn vbnc vocm kaht_amp

* ---- control -----------------------------------------------------------------------------------------------
.control
set num_threads=1

* operating point at mid code
op
let gmp = @m.xdut.xcore.xmip.msky130_fd_pr__pfet_01v8_lvt[gm]
let gmn = @m.xdut.xcore.xmin.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm1_ms = 1e3 * (gmp + gmn) / 2
let vd_in_mv = 1e3 * (v(ep) - v(en))
let vo_mid = v(outp) - v(outn)
let vcm_in_mv = 1e3 * (v(vip) + v(vin)) / 2
let vout_dm_mv = 1e3 * (v(outp) - v(outn))
let vocm_mv = 1e3 * (v(outp) + v(outn)) / 2
let gain_cl = (v(outp) - v(outn)) / (v(sp) - v(sn))
let gain_src = (v(outp) - v(outn)) / (v(ep) - v(en))
let idd_amp_ua = 1e6 * i(vidd)
let vfold_mv = 1e3 * (v(fp) + v(fn)) / 2
* Vds - Vdsat of each source and cascode
let tail_headroom_mv = 1e3 * (abs(@m.xdut.xcore.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmt.msky130_fd_pr__pfet_01v8[vdsat]))
let m_psrc_mv = 1e3 * min(abs(@m.xdut.xcore.xmpp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmpp.msky130_fd_pr__pfet_01v8[vdsat]), abs(@m.xdut.xcore.xmpn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmpn.msky130_fd_pr__pfet_01v8[vdsat]))
let m_pcas_mv = 1e3 * min(abs(@m.xdut.xcore.xmqp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xmqp.msky130_fd_pr__pfet_01v8_lvt[vdsat]), abs(@m.xdut.xcore.xmqn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xmqn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_ncas_mv = 1e3 * min(@m.xdut.xcore.xmcp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmcp.msky130_fd_pr__nfet_01v8[vdsat], @m.xdut.xcore.xmcn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmcn.msky130_fd_pr__nfet_01v8[vdsat])
let m_sink_mv = 1e3 * min(@m.xdut.xcore.xmsp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmsp.msky130_fd_pr__nfet_01v8[vdsat], @m.xdut.xcore.xmsn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmsn.msky130_fd_pr__nfet_01v8[vdsat])
let m_csink_mv = 1e3 * min(@m.xdut.xcore.xmcsp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmcsp.msky130_fd_pr__nfet_01v8[vdsat], @m.xdut.xcore.xmcsn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmcsn.msky130_fd_pr__nfet_01v8[vdsat])
let m_in_mv = 1e3 * min(abs(@m.xdut.xcore.xmip.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xmip.msky130_fd_pr__pfet_01v8_lvt[vdsat]), abs(@m.xdut.xcore.xmin.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xmin.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_cmfb_mv = 1e3 * (abs(@m.xdut.xcore.xmet.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmet.msky130_fd_pr__pfet_01v8[vdsat]))
let m_boost_mv = 1e3 * min(abs(@m.xdut.xcore.xmlp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmlp.msky130_fd_pr__pfet_01v8[vdsat]), abs(@m.xdut.xcore.xmln.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmln.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_min_mv = min(min(min(tail_headroom_mv, m_psrc_mv), min(m_pcas_mv, m_ncas_mv)), min(min(m_sink_mv, m_csink_mv), min(m_in_mv, min(m_cmfb_mv, m_boost_mv))))
let i_csink_ua = 1e6 * @m.xdut.xcore.xmcsp.msky130_fd_pr__nfet_01v8[id]
let i_out_ua = 1e6 * @m.xdut.xcore.xmqp.msky130_fd_pr__pfet_01v8_lvt[id]
print gm1_ms vd_in_mv vcm_in_mv vout_dm_mv vocm_mv gain_cl gain_src idd_amp_ua vfold_mv
print tail_headroom_mv m_psrc_mv m_pcas_mv m_ncas_mv m_sink_mv m_csink_mv m_in_mv m_cmfb_mv m_boost_mv margin_min_mv
print i_csink_ua i_out_ua

* DC loop gain, AC at 1 Hz
ac lin 1 1 1
let aol = real((v(outp) - v(outn)) / (v(vip) - v(vin)))
let loop_gain = aol / 11
print loop_gain
.endc
.end
