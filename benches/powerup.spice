Kaht powerup: en tied to the supply, a 1 ms supply ramp, por_n released after it, calibration to release
* ==============================================================================
* powerup.spice
* Whole sensor with en tied to the supply and por_n alone holding the search
* ==============================================================================
* The datasheet lets en rise together with the supply (section 4.3), so en is the supply itself here and only
* the chip's power-on reset por_n, released 2 us after the ramp ends, can hold the search until the supply is in
* range. The controller's outputs reach kaht_analog through the kit's buf_2 on the same ramping supply, so that
* they follow the supply as the chip's own logic would.
* ---- include -----------------------------------------------------------------------------------------------
.include cells.spice
.include iref.spice
.include balun.spice
* ---- options -----------------------------------------------------------------------------------------------
.option method=gear reltol=1e-4
* ---- parameters --------------------------------------------------------------------------------------------
* a 1 ms ramp; por_n released at 1002 us; done on the 56th clock edge after the release (1555 us); the output
* read from 1600 us, 45 us after done as in the whole bench
.param tclk=10u tramp=1m tpor={1m+2u} tread=1600u tend=1610u
.csparam tread={tread}
.csparam tend={tend}
* ---- force -------------------------------------------------------------------------------------------------
* supply, reference, clock, dut, controller and loads (benches/whole_rig.spice); en tied to the supply
.include whole_rig.spice
ven ens vdd 0
* The controller reads its inputs as a CMOS gate on the ramping supply would, high from about 0.6 V on, so that
* en tied to the supply is high to it from early in the ramp, as on a chip.
.param vil=0.3 vih=0.6
* the controller's drivers: buf_2 from the ramping supply, each driving its pin directly (no wiring load)
xbb5 b5s 0 0 vdd vdd b5 sky130_fd_sc_hd__buf_2
xbb4 b4s 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
xbb3 b3s 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
xbb2 b2s 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xbb1 b1s 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xbb0 b0s 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
xbcal cals 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
xbhalf halfs 0 0 vdd vdd half sky130_fd_sc_hd__buf_2
xbcclk cclks 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
xbhot hots 0 0 vdd vdd hot sky130_fd_sc_hd__buf_2
xbth1 th1x 0 0 vdd vdd th1 sky130_fd_sc_hd__buf_2
xbth0 th0x 0 0 vdd vdd th0 sky130_fd_sc_hd__buf_2
* ---- save --------------------------------------------------------------------------------------------------
.save v(vdd) v(dout) v(cout) v(cal) v(done) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(cmp_clk) v(por) v(mid) v(tk)
* ---- control -----------------------------------------------------------------------------------------------
.control
set num_threads=1
tran 20n $&tend 0 100n
let vh = v(mid)[0]

* ---- the search --------------------------------------------------------------------------------------------
* por_n's release, the first decision and the release of the inputs. A search that never strobes or never
* releases the inputs leaves its measure at -1 and ends the run with an error.
let t_por = -1
let t_first = -1
let t_rel = -1
meas tran t_por when v(por) = v(mid) rise = 1
meas tran t_first when v(cmp_clk) = v(mid) rise = 1
meas tran t_rel when v(cal) = v(mid) fall = 1
if t_por = -1 or t_first = -1 or t_rel = -1
  echo "error: por_n never released, no decision, or the inputs never released"
  quit 1
end
* the supply at the first decision, and the offset that the comparator saw there (code 32, half step on)
let t_before = t_first - 0.1u
meas tran first_decision_v find v(vdd) at = $&t_first
meas tran vd_first find v(dout) at = $&t_before
let untrimmed_mv = vd_first / 11 * 1000
* 1 where that offset is more than 1 mV (about three steps) from zero, so that a search on a low supply shows
let untrimmed_far = abs(untrimmed_mv) gt 1
* the residual offset, read with the inputs still shorted and the half step off, just before release
let t_res = t_rel - 0.5u
meas tran vd_res find v(dout) at = $&t_res
let offset_mv = abs(vd_res) / 11 * 1000
let first_after_por_us = (t_first - t_por) * 1e6

* ---- after release -----------------------------------------------------------------------------------------
meas tran vd_out avg v(dout) from = $&tread to = $&tend
meas tran temp_c avg v(tk) from = $&tread to = $&tend
let ideal = 10 * 8.617333262e-5 * (temp_c + 273.15) * ln(8)
let err_pct = 100 * (vd_out / ideal - 1)
* done and the code on the buffered pins at the end, most significant bit first
meas tran vdone find v(done) at = $&tend
let done = vdone gt vh
let code = 0
foreach pin b5 b4 b3 b2 b1 b0
  meas tran vpin find v($pin) at = $&tend
  let code = 2 * code + (vpin gt vh)
end
print done offset_mv untrimmed_mv untrimmed_far first_decision_v first_after_por_us code err_pct
.endc
.end
