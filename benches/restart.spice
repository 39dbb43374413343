Kaht restart: en dropped in the middle of the search, then a second search to release
* ==============================================================================
* restart.spice
* Search restarted by en falling and rising again
* ==============================================================================
* ---- include -----------------------------------------------------------------------------------------------
.include cells.spice
.include iref.spice
.include balun.spice
* ---- options -----------------------------------------------------------------------------------------------
.option method=gear reltol=1e-4
* ---- parameters --------------------------------------------------------------------------------------------
* en rises at 30 us and falls at 360 us, with bits 5 to 3 decided and bit 2 on trial. It rises again at
* 400 us, and the second search releases the inputs at 915 us and raises done at 955 us. The supply ramps in
* 10 us and por_n is released at 5 us.
.param tclk=10u ten=30u tdown=360u tup=400u tend=960u tramp=10u tpor=5u
.csparam tend={tend}
* ---- force -------------------------------------------------------------------------------------------------
* supply, reference, clock, dut, controller and loads (benches/whole_rig.spice), the controller's drivers
* (benches/whole_drive.spice); en rises, falls and rises
.include whole_rig.spice
.include whole_drive.spice
ven ens 0 pwl(0 0 {ten} 0 {ten+1n} {vdd} {tdown} {vdd} {tdown+1n} 0 {tup} 0 {tup+1n} {vdd})
* ---- save --------------------------------------------------------------------------------------------------
.save v(dout) v(cal) v(half) v(done) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(cmp_clk) v(mid) v(en) i(vdd)
* ---- control -----------------------------------------------------------------------------------------------
.control
set num_threads=1
tran 20n $&tend 0 100n
let vh = v(mid)[0]

* ---- en ----------------------------------------------------------------------------------------------------
let t_en1 = -1
let t_down = -1
let t_en2 = -1
meas tran t_en1 when v(en) = v(mid) rise = 1
meas tran t_down when v(en) = v(mid) fall = 1
meas tran t_en2 when v(en) = v(mid) rise = 2
if t_en1 = -1 or t_down = -1 or t_en2 = -1
  echo "error: en did not rise, fall and rise again"
  quit 1
end

* ---- first search, cut ------------------------------------------------------------------------------------
* the code on the pins just before en fell
let t_cut = t_down - 0.5u
let vc5 = -1
let vc4 = -1
let vc3 = -1
let vc2 = -1
let vc1 = -1
let vc0 = -1
meas tran vc5 find v(b5) at = $&t_cut
meas tran vc4 find v(b4) at = $&t_cut
meas tran vc3 find v(b3) at = $&t_cut
meas tran vc2 find v(b2) at = $&t_cut
meas tran vc1 find v(b1) at = $&t_cut
meas tran vc0 find v(b0) at = $&t_cut
if vc5 = -1 or vc4 = -1 or vc3 = -1 or vc2 = -1 or vc1 = -1 or vc0 = -1
  echo "error: no code before en fell"
  quit 1
end
let code_cut = 32 * (vc5 gt vh) + 16 * (vc4 gt vh) + 8 * (vc3 gt vh) + 4 * (vc2 gt vh) + 2 * (vc1 gt vh) + (vc0 gt vh)

* ---- en low ------------------------------------------------------------------------------------------------
* The outputs must hold the reset state (cal, half and b5 high, the rest low) from 1 us after en fell until
* it rose again; the supply current is averaged over the last 20 us of it.
let t_low = t_down + 1u
let t_quiet = t_en2 - 20u
let cal_min = -1
let half_min = -1
let b5_min = -1
let b4_max = -1
let b3_max = -1
let b2_max = -1
let b1_max = -1
let b0_max = -1
let clk_max = -1
let done_max = -1
let idd_low = 1
meas tran cal_min min v(cal) from = $&t_low to = $&t_en2
meas tran half_min min v(half) from = $&t_low to = $&t_en2
meas tran b5_min min v(b5) from = $&t_low to = $&t_en2
meas tran b4_max max v(b4) from = $&t_low to = $&t_en2
meas tran b3_max max v(b3) from = $&t_low to = $&t_en2
meas tran b2_max max v(b2) from = $&t_low to = $&t_en2
meas tran b1_max max v(b1) from = $&t_low to = $&t_en2
meas tran b0_max max v(b0) from = $&t_low to = $&t_en2
meas tran clk_max max v(cmp_clk) from = $&t_low to = $&t_en2
meas tran done_max max v(done) from = $&t_low to = $&t_en2
meas tran idd_low avg i(vdd) from = $&t_quiet to = $&t_en2
let found = (cal_min ne -1) * (half_min ne -1) * (b5_min ne -1) * (b4_max ne -1) * (b3_max ne -1)
let found = found * (b2_max ne -1) * (b1_max ne -1) * (b0_max ne -1) * (clk_max ne -1) * (done_max ne -1)
if found = 0 or idd_low = 1
  echo "error: no measure while en was low"
  quit 1
end
let high_held = (cal_min gt vh) * (half_min gt vh) * (b5_min gt vh)
let low_held = (b4_max lt vh) * (b3_max lt vh) * (b2_max lt vh) * (b1_max lt vh) * (b0_max lt vh)
let reset_held = high_held * low_held * (clk_max lt vh) * (done_max lt vh)
let idd_low_ua = -idd_low * 1e6

* ---- second search -----------------------------------------------------------------------------------------
let t_rel = -1
let t_done = -1
meas tran t_rel when v(cal) = v(mid) fall = 1
meas tran t_done when v(done) = v(mid) rise = 1
if t_rel lt t_en2 or t_done lt t_en2
  echo "error: the second search did not release the inputs and raise done"
  quit 1
end
* the residual offset, read with the inputs still shorted and the half-step off, just before release
let t_res = t_rel - 0.5u
let vd_res = -1e3
meas tran vd_res find v(dout) at = $&t_res
if vd_res = -1e3
  echo "error: no residual offset"
  quit 1
end
let offset_mv = abs(vd_res) / 11 * 1000
let t_read = tend - 0.1u
let vb5 = -1
let vb4 = -1
let vb3 = -1
let vb2 = -1
let vb1 = -1
let vb0 = -1
let vdone = -1
meas tran vb5 find v(b5) at = $&t_read
meas tran vb4 find v(b4) at = $&t_read
meas tran vb3 find v(b3) at = $&t_read
meas tran vb2 find v(b2) at = $&t_read
meas tran vb1 find v(b1) at = $&t_read
meas tran vb0 find v(b0) at = $&t_read
meas tran vdone find v(done) at = $&t_read
if vb5 = -1 or vb4 = -1 or vb3 = -1 or vb2 = -1 or vb1 = -1 or vb0 = -1 or vdone = -1
  echo "error: no code at the end of the run"
  quit 1
end
let code = 32 * (vb5 gt vh) + 16 * (vb4 gt vh) + 8 * (vb3 gt vh) + 4 * (vb2 gt vh) + 2 * (vb1 gt vh) + (vb0 gt vh)
let done_end = vdone gt vh
let search_us = (t_done - t_en2) * 1e6
print code_cut reset_held idd_low_ua code done_end offset_mv search_us
.endc
.end
