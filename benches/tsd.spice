Kaht tsd ramps: the thermal-shutdown comparator alone, its trip and release on the sensor's slope
* ==============================================================================
* tsd.spice
* Thermal-shutdown trip and release against the sensor's slope (run by tsd.py)
* ==============================================================================
* ---- include -----------------------------------------------------------------------------------------------
.include cells.spice
.include iref.spice
.include balun.spice
* ---- options -----------------------------------------------------------------------------------------------
.option method=gear reltol=1e-4
* ---- parameters --------------------------------------------------------------------------------------------
* The first ramp's ends dlo and dhi (75 and 105 C on the sensor's slope), the step dstep between the settings'
* ramps (10 K), the common mode vcm and the sensor's slope (mV/K) are set by tsd.py from tsd_sensor.spice. Each
* setting th = 0 to 3 has one segment of tseg: up from 20 K below its trip to 10 K above it in tramp with the
* hysteresis tap off, down in tramp with it on, a pause at the bottom; the last ramp reaches 135 C.
* The ramp runs at 20 K/ms. Against 10 K/ms the trip rose by 0.05 K and the release fell by 0.07 K (tt), so the
* comparator's delay adds about 0.1 K here.
.param dlo=0.6 dhi=0.75 dstep=0.018 vcm=0.9 slope=1.82 tsden=1 tramp=1.5m tseg=3.25m
.csparam tseg={tseg} tramp={tramp} tend={4 * tseg} vh={vdd / 2} slope={slope}
* ---- force -------------------------------------------------------------------------------------------------
vdd vdd 0 {vdd}

* ---- comparator under test ---------------------------------------------------------------------------------
* Its reference is the bandgap over the reference resistor without the chip's mirror (iref.spice): that
* mirror's mismatch (about 0.8% of iref, 1 sigma) is the chip's, and moves the threshold one to one with iref.
xtref vdd 0 tiref kaht_iref_ideal
* its own bias and vocm divider; its supply and ith each read by a 0 V source
xtbias vdd 0 ten tiref te1 te8 tvbp tvbpc tvbn tvbnc tidac tithb kaht_bias
xtpnp te1 te8 0 kaht_pnp
rtidac tidac 0 50k
xtvocm vdd 0 tvocm kaht_vocm
vten ten 0 {vdd * tsden}
vddt vdd tvdd 0
vith tithb tith 0
xtsd tvdd 0 ten tp tn tvocm tith tth1 tth0 thys ttrip tvbp tvbpc tvbn tvbnc kaht_tsd
* In the IP hys is hot, which follows trip through the controller. Here it is low on the way up and high on the
* way down, switched at the ramp's ends, far from every tap, so that a tap on the wrong side shows as a wrong
* level rather than as an oscillation of the loop through the controller.
vthys thyss 0 pulse(0 {vdd} {tramp} 1u 1u {tramp - 2u} {tseg})
rthys thyss thys 500
* trip's load in kaht_analog, the controller's kit buffer
xbtrip ttrip 0 0 vdd vdd ttripb sky130_fd_sc_hd__buf_1
* the setting steps at each segment's start: th0 every segment, th1 every second one
vtth0 tth0 0 pulse(0 {vdd} {tseg} 1u 1u {tseg - 1u} {2 * tseg})
vtth1 tth1 0 pulse(0 {vdd} {2 * tseg} 1u 1u {2 * tseg - 1u} {4 * tseg})
* outputs through the balun: the sensor's measured common mode and a triangle in d, repeated each segment and
* stepped up 10 K a setting
vramp d1 0 pwl(0 {dlo} {tramp} {dhi} {2 * tramp} {dlo} {tseg} {dlo}) r=0
vstair d d1 pwl(0 0 {tseg} 0 {tseg + 1u} {dstep} {2 * tseg} {dstep} {2 * tseg + 1u} {2 * dstep} {3 * tseg}
+ {2 * dstep} {3 * tseg + 1u} {3 * dstep})
vcm c 0 {vcm}
xtbal d c tp tn kaht_balun
rd d 0 1e10
rc c 0 1e10

* ---- save --------------------------------------------------------------------------------------------------
.save v(d) v(ttrip) i(vddt) i(vith)
* ---- control -----------------------------------------------------------------------------------------------
.control
set num_threads=1

* ---- ramps -------------------------------------------------------------------------------------------------
* the comparator under test at the sensor's output common mode, d from 75 to 135 C and back, th = 0 to 3
tran 5u $&tend 0 20u

* ---- trip and release --------------------------------------------------------------------------------------
* each crossing searched in its own ramp, so that a setting that never trips cannot borrow another's; a crossing
* not found prints an error and no figure
let missing = 0
let trip_err_k = 0
let hyst_min_k = 1e3
let hyst_max_k = -1e3
let idd_ua = 0
foreach n 0 1 2 3
  let t0 = $n * tseg
  let t1 = t0 + tramp
  let t2 = t0 + 2 * tramp
  let t_up = -1
  let t_dn = -1
  meas tran t_up when v(ttrip) = $&vh rise = 1 from = $&t0 to = $&t1
  meas tran t_dn when v(ttrip) = $&vh fall = 1 from = $&t1 to = $&t2
  let found = (t_up >= t0) & (t_dn >= t1)
  if t_up < t0
    echo "error: setting $n did not trip on the way up"
    let missing = missing + 1
    let t_up = t1
  end
  if t_dn < t1
    echo "error: setting $n did not release on the way down"
    let missing = missing + 1
    let t_dn = t2
  end
  meas tran d_up find v(d) at = $&t_up
  meas tran d_dn find v(d) at = $&t_dn
  * supply and ith 20 us (0.2 K) before the trip, with the comparator near balance
  let t_bal = t_up - 20u
  meas tran i_bal find i(vddt) at = $&t_bal
  meas tran ith_bal find i(vith) at = $&t_bal
  let trip_mv = 1000 * d_up
  let release_mv = 1000 * d_dn
  let trip_c = trip_mv / $&slope - 273.15
  let release_c = release_mv / $&slope - 273.15
  let err_k = trip_c - (95 + 10 * $n)
  let hyst_k = trip_c - release_c
  if found
    echo "trip_mv_$n = $&trip_mv"
    echo "release_mv_$n = $&release_mv"
    echo "trip_c_$n = $&trip_c"
    echo "release_c_$n = $&release_c"
  end
  if abs(err_k) > abs(trip_err_k)
    let trip_err_k = err_k
  end
  if hyst_k < hyst_min_k
    let hyst_min_k = hyst_k
  end
  if hyst_k > hyst_max_k
    let hyst_max_k = hyst_k
  end
  if 1e6 * (i_bal + ith_bal) > idd_ua
    let idd_ua = 1e6 * (i_bal + ith_bal)
  end
end
if missing = 0
  echo "trip_err_k = $&trip_err_k"
  echo "hyst_min_k = $&hyst_min_k"
  echo "hyst_max_k = $&hyst_max_k"
  echo "idd_ua = $&idd_ua"
end

.endc
.end
