Kaht whole: power-up, calibration and release with the controller in d_cosim
* ==============================================================================
* whole.spice
* Whole sensor with its controller, power-up to release
* ==============================================================================
* ---- include -----------------------------------------------------------------------------------------------
.include cells.spice
.include iref.spice
.include balun.spice
* ---- options -----------------------------------------------------------------------------------------------
.option method=gear reltol=1e-4
* ---- parameters --------------------------------------------------------------------------------------------
* the clock (100 kHz) and the enable time. The supply ramps in 10 us and por_n is released at 5 us. The run
* ends at 640 us (tran below): en at 30 us, done on the 56th clock edge after it (585 us), the output settled
* by 600 us at ss_hot and read from 630 us.
.param tclk=10u ten=30u tramp=10u tpor=5u
* ---- force -------------------------------------------------------------------------------------------------
* supply, reference, clock, dut, controller and loads (benches/whole_rig.spice), the controller's drivers
* (benches/whole_drive.spice); en rises once
.include whole_rig.spice
.include whole_drive.spice
ven ens 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
* ---- save --------------------------------------------------------------------------------------------------
.save v(dout) v(cout) v(cal) v(half) v(done) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(cmp_clk) v(cmp) i(vdd) v(tk) v(mid) v(en)
+ v(hot) v(trip)
* ---- control -----------------------------------------------------------------------------------------------
.control
set num_threads=1
tran 20n 640u 0 100n
* ---- trace -------------------------------------------------------------------------------------------------
* the search at 1 us steps into the run's folder (trace.txt), for the datasheet's plot. It is written before the
* measures, since the figure done below takes the node's name.
set run = $curplot
setplot new
compose time start=0 stop=640u step=1u
setscale time
let dout = interpolate({$run}.v(dout))
let cal = interpolate({$run}.v(cal))
let half = interpolate({$run}.v(half))
let done = interpolate({$run}.v(done))
let cmp_clk = interpolate({$run}.v(cmp_clk))
let cmp = interpolate({$run}.v(cmp))
let b5 = interpolate({$run}.v(b5))
let b4 = interpolate({$run}.v(b4))
let b3 = interpolate({$run}.v(b3))
let b2 = interpolate({$run}.v(b2))
let b1 = interpolate({$run}.v(b1))
let b0 = interpolate({$run}.v(b0))
let mid = interpolate({$run}.v(mid))
set wr_singlescale
set wr_vecnames
wrdata trace.txt dout cal half done cmp_clk cmp b5 b4 b3 b2 b1 b0 mid
setplot $run
* ---- figures -----------------------------------------------------------------------------------------------
meas tran t_en when v(en) = v(mid) rise = 1
meas tran t_rel when v(cal) = v(mid) fall = 1
meas tran t_done when v(done) = v(mid) rise = 1
* the residual offset, read with the inputs still shorted and the half-step off, just before release
let t_res = t_rel - 0.5e-6
meas tran vd_res find v(dout) at = $&t_res
let offset_mv = abs(vd_res) / 11 * 1000
* the output after release, settled (the run ends 6 clock cycles after done)
meas tran vd_out avg v(dout) from = 630u to = 640u
meas tran vc_out avg v(cout) from = 630u to = 640u
meas tran temp_c avg v(tk) from = 630u to = 640u
let ideal = 10 * 8.617333262e-5 * (temp_c + 273.15) * ln(8)
let err_pct = 100 * (vd_out / ideal - 1)
let vocm_mv = vc_out * 1000
* supply current after calibration, from the transient (the clock still runs; the comparator is idle)
meas tran idd avg i(vdd) from = 620u to = 640u
let idd_ua = -idd * 1e6
* the code found, read off the buffered pins at the end
meas tran vb5 find v(b5) at = 640u
meas tran vb4 find v(b4) at = 640u
meas tran vb3 find v(b3) at = 640u
meas tran vb2 find v(b2) at = 640u
meas tran vb1 find v(b1) at = 640u
meas tran vb0 find v(b0) at = 640u
meas tran vdone find v(done) at = 640u
meas tran vhot find v(hot) at = 640u
meas tran vh find v(mid) at = 640u
let code = 32 * (vb5 gt vh) + 16 * (vb4 gt vh) + 8 * (vb3 gt vh) + 4 * (vb2 gt vh) + 2 * (vb1 gt vh) + (vb0 gt vh)
let done = vdone gt vh
* the controller's hot flag with th = 115 C (whole_rig.spice): 1 at 125 C, 0 at 27 and -40 C
let hot = vhot gt vh
let search_us = (t_done - t_en) * 1e6
print err_pct offset_mv code idd_ua done vocm_mv search_us hot
.endc
.end
