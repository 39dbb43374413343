Kaht cmp: comparator preamplifier, offset and decisions
* ==============================================================================
* cmp.spice
* Comparator gain, offset, decisions and input load
* ==============================================================================

.include ../cells/kaht_bias.spice
.include ../cells/kaht_pnp.spice
.include ../cells/kaht_cmp.spice
.include iref.spice
* vdd: the corner's supply, a .param that signoff supplies.

* ---- Supplies ------------------------------------------------------------------------------------------
vdd vdd 0 {vdd}
* The comparator's own supply, through a 0 V sense source.
vidd vdd vdd_cmp 0

* ---- Reference and bias -----------------------------------------------------------------------------------
* The chip's iref (benches/iref.spice: 1.2 V over res_high_po, 10 MOhm source) into kaht_bias, whose emitter
* outputs feed the PNP pair and whose idac feeds 60 kOhm (about the DAC's input level).
xref vdd 0 iref kaht_iref_src
xbias vdd 0 vdd iref e1 e8 vbp vbpc vbn vbnc idac ith kaht_bias
* the threshold copy into its string's level in kaht_tsd
vith ith 0 {vdd/2}
xpnp e1 e8 0 kaht_pnp
xridac idac 0 0 sky130_fd_pr__res_high_po w=0.35 l=60

* ---- Input drive: vcm +/- vd/2, 10 kOhm and 2 pF a side ---------------------------------------------------
vcm cm 0 dc {vdd/2} ac 0
* vd: the differential step sequence (values relative to the preamp's null); vtrim: the null, set from the
* DC run. vdiff = vd + vtrim.
* Clocked sequence, one value a 2 us clock period, changed 20 ns after each falling edge (mV, relative to the
* null): -150 +1 +150 -1 -150 +0.5 +150 -0.5 -150 +5 +150 -5 +720 -0.5 -720 +0.5 (expected q: 0 1 1 0 0 1 1 0
* 0 1 1 0 1 0 0 1), then a staircase from -0.6 to +0.6 mV in 0.05 mV steps (the whole comparator's threshold).
vd vd1 0 dc 0 ac 1 pwl(
+ 0.000u -150m 2.020u -150m 2.021u 1m 4.020u 1m 4.021u 150m 6.020u 150m 6.021u -1m 8.020u -1m 8.021u -150m
+ 10.020u -150m 10.021u 0.5m 12.020u 0.5m 12.021u 150m 14.020u 150m 14.021u -0.5m 16.020u -0.5m 16.021u -150m
+ 18.020u -150m 18.021u 5m 20.020u 5m 20.021u 150m 22.020u 150m 22.021u -5m 24.020u -5m 24.021u 720m
+ 26.020u 720m 26.021u -0.5m 28.020u -0.5m 28.021u -720m 30.020u -720m 30.021u 0.5m 32.020u 0.5m
+ 32.021u -0.6m 34.020u -0.6m 34.021u -0.55m 36.020u -0.55m 36.021u -0.5m 38.020u -0.5m 38.021u -0.45m
+ 40.020u -0.45m 40.021u -0.4m 42.020u -0.4m 42.021u -0.35m 44.020u -0.35m 44.021u -0.3m 46.020u -0.3m
+ 46.021u -0.25m 48.020u -0.25m 48.021u -0.2m 50.020u -0.2m 50.021u -0.15m 52.020u -0.15m 52.021u -0.1m
+ 54.020u -0.1m 54.021u -0.05m 56.020u -0.05m 56.021u 0m 58.020u 0m 58.021u 0.05m 60.020u 0.05m 60.021u 0.1m
+ 62.020u 0.1m 62.021u 0.15m 64.020u 0.15m 64.021u 0.2m 66.020u 0.2m 66.021u 0.25m 68.020u 0.25m 68.021u 0.3m
+ 70.020u 0.3m 70.021u 0.35m 72.020u 0.35m 72.021u 0.4m 74.020u 0.4m 74.021u 0.45m 76.020u 0.45m 76.021u 0.5m
+ 78.020u 0.5m 78.021u 0.55m 80.020u 0.55m 80.021u 0.6m
+ )
vtrim vdiff vd1 dc 0
eip sp cm vdiff 0 0.5
ein sn cm vdiff 0 -0.5
rsp sp inp_c 10k noisy=0
rsn sn inn_c 10k noisy=0
csp inp_c 0 2p
csn inn_c 0 2p
* Input current sense for the input capacitance.
visp inp_c inp 0
visn inn_c inn 0

* ---- Clock: 1 ns edges through a kit buffer -------------------------------------------------------------
.param tper=2u
vck ckin 0 dc 0 pulse(0 {vdd} {tper/2} 1n 1n {tper/2-1n} {tper})
rck ckin cka 1k
xbck cka 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
* estimated wire load: about 200 um of met2 from the controller's edge, as in kaht_analog
cwclk clk 0 8f

* ---- Device under test ----------------------------------------------------------------------------------
xdut vdd_cmp 0 inp inn clk q vbn vbnc kaht_cmp
* q's next stage: the kit buffer that kaht_analog puts before the controller.
xbq q 0 0 vdd vdd qbuf sky130_fd_sc_hd__buf_1
cwq q 0 8f
* Start the SR latch in a defined state (q = 0).
.ic v(xdut.sq)=0 v(xdut.sqb)={vdd}
.nodeset v(xdut.sq)=0 v(xdut.sqb)={vdd}

.control
set num_threads=1
let tper = 2u

* ---- 1. DC transfer, clk low: gains, output CM, offset ----------------------------------------------------
dc vd -10m 10m 0.05m
let vo1 = v(xdut.o1p) - v(xdut.o1n)
let vo2 = v(xdut.o2p) - v(xdut.o2n)
let vin = v(vdiff)
let g1 = deriv(vo1) / deriv(vin)
let gt = deriv(vo2) / deriv(vin)
let vcm2 = (v(xdut.o2p) + v(xdut.o2n)) / 2
let vs1 = v(xdut.s1)
* vx: the input that nulls the preamp's output; the gains are taken there.
let vx = -1
meas dc vx when vo2=0
if vx = -1
  echo "error: the preamp's output does not cross zero in +/-10 mV"
  quit 1
end
let gtot = -1
let gst1 = -1
let vcmo = -1
let gt0 = -1
let vo2_0 = -1e9
let vs1x = -1
meas dc gtot find gt when vo2=0
meas dc gst1 find g1 when vo2=0
meas dc vcmo find vcm2 when vo2=0
meas dc gt0 find gt at=0
meas dc vo2_0 find vo2 at=0
meas dc vs1x find vs1 when vo2=0
if gtot = -1 or gst1 = -1 or vcmo = -1 or gt0 = -1 or vo2_0 = -1e9 or vs1x = -1
  echo "error: a DC measure found nothing"
  quit 1
end
let preamp_gain = gtot
let preamp_gain1 = gst1
let preamp_gain2 = gtot / gst1
let preamp_vout_cm_v = vcmo
* Shorted inputs (vd = 0): output over the gain. Positive: the comparator trips below zero input.
let preamp_offset_mv = 1000 * vo2_0 / gt0
echo "preamp_gain = $&preamp_gain"
echo "preamp_gain1 = $&preamp_gain1"
echo "preamp_gain2 = $&preamp_gain2"
echo "preamp_vout_cm_v = $&preamp_vout_cm_v"
echo "preamp_offset_mv = $&preamp_offset_mv"
* Stage 1's sink: its drain (the pair's common source) against its Vdsat of about 150 mV at ss_cold.
let tail1_vds_mv = 1000 * vs1x
echo "tail1_vds_mv = $&tail1_vds_mv"
set gain = "$&preamp_gain"
set vnull = "$&vx"
alter vtrim dc = $vnull

* ---- 2. Input capacitance a side at 100 kHz, clk low, at the null ---------------------------------------
ac lin 1 100k 100k
let cin_dm = imag(i(visp) / v(inp)) / (2 * pi * 100k)
let cin_dm_ff = 1e15 * real(cin_dm)
echo "cin_dm_ff = $&cin_dm_ff"
alter @vd[acmag] = 0
alter @vcm[acmag] = 1
ac lin 1 100k 100k
let cin_cm = imag(i(visp) / v(inp)) / (2 * pi * 100k)
let cin_cm_ff = 1e15 * real(cin_cm)
echo "cin_cm_ff = $&cin_cm_ff"
alter @vcm[acmag] = 0
alter @vd[acmag] = 1

* ---- 3. Noise estimate: output noise of the preamp over its DC gain (the latch sees the output) ----------
noise v(xdut.o2p, xdut.o2n) vd dec 20 1k 10g
print all
let preamp_noise_uv_est = 1e6 * onoise_total / $gain
echo "preamp_noise_uv_est = $&preamp_noise_uv_est"

* ---- 4. Clocked decisions -------------------------------------------------------------------------------
save v(q) v(clk) v(vdd) i(vidd) v(xdut.la) v(xdut.lb)
tran 2n 82u 0 10n
let vh = v(vdd)[0] / 2
* q read 0.1 us before each falling clock edge.
compose qexp values 0 1 1 0 0 1 1 0 0 1 1 0 1 0 0 1
let nwrong = 0
let k = 0
while k < 16
  let tk = k * tper + 1.9u
  let idx = mean(time lt tk) * length(time)
  let bit = v(q)[idx] gt vh
  let nwrong = nwrong + abs(bit - qexp[k])
  let k = k + 1
end
let wrong_decisions = nwrong
echo "wrong_decisions = $&wrong_decisions"
* Decision time: the cell's clk pin crossing vdd/2 to q crossing vdd/2, at +1 mV (cycle 1, q rises) and
* -1 mV (cycle 3, q falls); the larger is reported.
let tr1 = -1
let tr3 = -1
meas tran tr1 trig v(clk) val=$&vh rise=2 targ v(q) val=$&vh rise=1 td=2.5u
meas tran tr3 trig v(clk) val=$&vh rise=4 targ v(q) val=$&vh fall=1 td=6.5u
if tr1 = -1 or tr3 = -1
  echo "error: no decision found at +/-1 mV"
  quit 1
end
let t_dec_ns = 1e9 * max(tr1, tr3)
echo "t_dec_ns = $&t_dec_ns"
* Whole comparator threshold from the staircase (cycles 16-40): the first step that reads q = 1.
let thr = -1e3
let k = 16
while k < 41
  let tk = k * tper + 1.9u
  let idx = mean(time lt tk) * length(time)
  let bit = v(q)[idx] gt vh
  if bit = 1 and thr = -1e3
    let thr = -0.6m + 0.05m * (k - 16)
  end
  let k = k + 1
end
if thr = -1e3 or thr = -0.6m
  echo "error: the staircase did not bracket the comparator's threshold"
  quit 1
end
* Threshold: midway between the last 0 and the first 1; input-referred offset = -(null + threshold).
let cmp_offset_mv = -1000 * ($vnull + thr - 0.025m)
let latch_offset_mv = -1000 * (thr - 0.025m)
echo "cmp_offset_mv = $&cmp_offset_mv"
echo "latch_offset_mv = $&latch_offset_mv"
* Idle supply current: clk low, cycle 2 (inputs settled).
let idd = -1
meas tran idd avg i(vidd) from=4.3u to=4.95u
if idd = -1
  echo "error: no idle current"
  quit 1
end
let idd_cmp_ua = 1e6 * idd
echo "idd_cmp_ua = $&idd_cmp_ua"
* Mean supply current over clocked cycles 1-4 (2 us period), for the record.
let iddc = -1
meas tran iddc avg i(vidd) from=2u to=10u
let idd_clocked_ua = 1e6 * iddc
echo "idd_clocked_ua = $&idd_clocked_ua"
.endc
.end
