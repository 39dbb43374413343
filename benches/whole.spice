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
* the clock (100 kHz) and the enable time. The run ends at 640 us (tran below): en at 30 us, done on
* the 56th clock edge after it (585 us), the output settled by 600 us at ss_hot and read from 630 us.
.param tclk=10u ten=30u
* ---- force -------------------------------------------------------------------------------------------------
* supply ramp 0 to vdd in 10 us, the reference current with it, clock and enable with 1 ns edges
* through a 1 kOhm source impedance
vdd vdd 0 pwl(0 0 10u {vdd})
xref vdd 0 iref kaht_iref_src
vclk clks 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk clks clk 1k
cclk clk 0 5f
ven ens 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
ren ens en 1k
cen en 0 5f
* ---- dut ---------------------------------------------------------------------------------------------------
* the analog blocks, the controller in d_cosim, and bridges with explicit delays
xdut vdd 0 iref en cal half b5 b4 b3 b2 b1 b0 cmp_clk cmp outp outn kaht_analog
aadc [clk en cmp] [dclk den dcmp] tologic
.model tologic adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1n fall_delay=1n)
actrl [dclk den dcmp] [db5 db4 db3 db2 db1 db0 dcal dhalf dcclk ddone] null ctrl
.model ctrl d_cosim simulation="$ROOT/build/rtl/kaht_ctrl_cosim.so"
adac [db5 db4 db3 db2 db1 db0 dcal dhalf dcclk ddone] [b5s b4s b3s b2s b1s b0s cals halfs cclks done] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
* the controller's output drivers: 500 Ohm, as a small standard cell's
rb5 b5s b5 500
rb4 b4s b4 500
rb3 b3s b3 500
rb2 b2s b2 500
rb1 b1s b1 500
rb0 b0s b0 500
rcal cals cal 500
rhalf halfs half 500
rcclk cclks cmp_clk 500
* loads: the ADC and the output balun (benches/adc_load.spice)
.include adc_load.spice
* the die temperature in C as a node, for the ideal output 10 (kT/q) ln 8; half the supply as a node, the
* logic threshold of the measures
btk tk 0 v = temper
vmid mid 0 {vdd/2}
* ---- save --------------------------------------------------------------------------------------------------
.save v(dout) v(cout) v(cal) v(half) v(done) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(cmp_clk) v(cmp) i(vdd) v(tk) v(mid) v(en)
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
meas tran vh find v(mid) at = 640u
let code = 32 * (vb5 gt vh) + 16 * (vb4 gt vh) + 8 * (vb3 gt vh) + 4 * (vb2 gt vh) + 2 * (vb1 gt vh) + (vb0 gt vh)
let done = vdone gt vh
let search_us = (t_done - t_en) * 1e6
print err_pct offset_mv code idd_ua done vocm_mv search_us
.endc
.end
