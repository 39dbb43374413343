Kaht dac: trim DAC step, reach, DNL and half step
* ==============================================================================
* dac.spice
* Trim DAC step, reach, DNL and half step
* ==============================================================================
.include ../cells/kaht_bias.spice
.include ../cells/kaht_pnp.spice
.include ../cells/kaht_dac.spice
.include iref.spice
.include code_pins.spice

vdd vdd 0 {vdd}
* the DAC's own supply, read apart from the bias block's
vddd vdd vddac 0

* ---- the chip's reference current and the bias block -----------------------------------------------------
xref vdd 0 iref kaht_iref_src
xbias vdd 0 vdd iref e1 e8 vbp vbpc vbn vbnc idac ith kaht_bias
* the threshold copy into its string's level in kaht_tsd
vith ith 0 {vdd/2}
xpnp e1 e8 0 kaht_pnp

* ---- the DAC, into the folding-node stand-ins ---------------------------------------------------------------
vidac idac idacd 0
xdac vddac 0 idacd fp fn b5 b4 b3 b2 b1 b0 half vbp vbpc vbn vbnc kaht_dac
vfp fp 0 0.3
vfn fn 0 0.3

* ---- gm1: a copy of one input device, gate on e1 (the input common mode), drain on 0.3 V (the folding node)
xm1 d1 e1 s1 s1 sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=20 as=116 ad=116 ps=801.6 pd=801.6
xmt1 s1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=5 as=11.6 ad=11.6 ps=82.9 pd=82.9
vd1 d1 0 0.3
* the same at a fixed 25 uA
xm2 d2 e1 s2 s2 sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=20 as=116 ad=116 ps=801.6 pd=801.6
i2 vdd s2 25u
vd2 d2 0 0.3

* ---- code and half: vcode sweeps 0..63, vhalf is 0 or 1; decoded to 0/vdd, 1 kOhm, hd buffer --------------
vcode code 0 0
vhalf hsel 0 0
xcode vdd code hsel b5 b4 b3 b2 b1 b0 half kaht_code_buffered rs=1k

.control
set num_threads=1
* ---- op1: code 32, half low: gm1, V_x, supply, the replica's threshold difference, headroom -----------------
alter vcode dc = 32
op
let gm1 = @m.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm2 = @m.xm2.msky130_fd_pr__pfet_01v8_lvt[gm]
let vx = v(idacd) - v(xdac.ga)
let idd = i(vddd)
let idacu = i(vidac)
let vos = abs(@m.xdac.xmb.msky130_fd_pr__pfet_01v8_lvt[vth]) - abs(@m.xdac.xma.msky130_fd_pr__pfet_01v8_lvt[vth])
let d = i(vfp) - i(vfn)
let vds_sat_u = v(xdac.xut1_0.xs.m) - v(xdac.xut1_0.s) - @m.xdac.xut1_0.xs.xs2.msky130_fd_pr__pfet_01v8[vdsat]
let vsd_t = v(vddac) - v(xdac.sr)
let vds_sat_t = vsd_t - @m.xdac.xmt.msky130_fd_pr__pfet_01v8[vdsat]
let vsd_r = v(xdac.sr) - v(xdac.db)
let vds_sat_r = vsd_r - @m.xdac.xmb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vds_sat_o = v(xdac.vbu) - @m.xdac.xno0.msky130_fd_pr__nfet_01v8[vdsat]
* ---- op2: half high, same code: the half step -------------------------------------------------------------
alter vhalf dc = 1
op
let d = i(vfp) - i(vfn)
alter vhalf dc = 0
* ---- code sweep 0..63, half low ---------------------------------------------------------------------------
dc vcode 0 63 1
let d0 = i(vfp) - i(vfn)
* ---- figures -------------------------------------------------------------------------------------------
if length(d0) = 64 and op1.gm1 > 0 and op1.vx > 0
  let step = (d0[0] - d0[63]) / 63
  let mid = (d0[31] + d0[32]) / 2
  let steps = d0[0,62] - d0[1,63]
  let dnl = steps / step - 1
  let step_na = 1e9 * step
  let step_mv = 1e3 * step / op1.gm1
  let step_i25_mv = 1e3 * step / op1.gm2
  let range_pos_mv = 1e3 * (d0[0] - mid) / op1.gm1
  let range_neg_mv = 1e3 * (mid - d0[63]) / op1.gm1
  let dnl_3132_lsb = dnl[31]
  let dnl_max_lsb = vecmax(abs(dnl))
  let half_lsb = (op2.d - op1.d) / step
  let vx_mv = 1e3 * op1.vx
  let replica_offset_pct = 100 * op1.vos / op1.vx
  let idd_dac_ua = 1e6 * op1.idd
  let gm1_ms = 1e3 * op1.gm1
  let idac_ua = 1e6 * op1.idacu
  let sat_unit_mv = 1e3 * op1.vds_sat_u
  let sat_tail_mv = 1e3 * op1.vds_sat_t
  let sat_rep_mv = 1e3 * op1.vds_sat_r
  let sat_no_mv = 1e3 * op1.vds_sat_o
  print step_na step_mv range_pos_mv range_neg_mv dnl_3132_lsb dnl_max_lsb half_lsb
  print vx_mv replica_offset_pct idd_dac_ua gm1_ms idac_ua step_i25_mv
  print sat_unit_mv sat_tail_mv sat_rep_mv sat_no_mv
else
  echo error: the code sweep or the operating point did not complete
end
.endc
.end
