Kaht wake: supply current with en low, then bias and output common mode from en rising
* ==============================================================================
* wake.spice
* Standby current and wake time on en
* ==============================================================================
* ---- include -----------------------------------------------------------------------------------------------
.include cells.spice
.include iref.spice
.include balun.spice
* ---- options -----------------------------------------------------------------------------------------------
.option method=gear reltol=1e-4
* ---- parameters --------------------------------------------------------------------------------------------
* The supply is up at 10 us. The standby current is averaged from 110 us (100 us after the ramp) until en
* rises at 160 us, and the run ends 200 us later, about five start-up times.
.param tstandby=110u ten=160u tend=360u
.csparam tstandby={tstandby} ten={ten} tend={tend}
* ---- force -------------------------------------------------------------------------------------------------
* the supply ramp; the controller's reset outputs rise with the supply through 500 Ohm
vdd vdd 0 pwl(0 0 10u {vdd})
xref vdd 0 iref kaht_iref_src
bpin pin 0 v = v(vdd)
rcal pin cal 500
rhalf pin half 500
rb5 pin b5 500
rb4 b4 0 500
rb3 b3 0 500
rb2 b2 0 500
rb1 b1 0 500
rb0 b0 0 500
rclk cmp_clk 0 500
rth1 th1 0 500
rth0 th0 0 500
rhot hot 0 500
* en with a 1 ns edge through a 1 kOhm source impedance
ven ens 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
ren ens en 1k
cen en 0 5f
vmid mid 0 {vdd/2}
btk tk 0 v = temper
* ---- dut ---------------------------------------------------------------------------------------------------
xdut vdd 0 iref en cal half b5 b4 b3 b2 b1 b0 cmp_clk cmp th1 th0 hot trip outp outn kaht_analog
* loads: the ADC and the output balun (benches/adc_load.spice)
.include adc_load.spice
* ---- save --------------------------------------------------------------------------------------------------
.save v(xdut.e1) v(xdut.e8) v(cout) v(en) v(mid) v(tk) v(iref) i(vdd)
* ---- control -----------------------------------------------------------------------------------------------
.control
set num_threads=1
tran 10n $&tend 0 50n
let ve1 = v(xdut.e1)
let ve8 = v(xdut.e8)
let vcm = v(cout)
let n = length(time) - 1

* ---- standby -----------------------------------------------------------------------------------------------
let idd_off = 1
let vpin_off = -1
meas tran idd_off avg i(vdd) from = $&tstandby to = $&ten
meas tran vpin_off avg v(iref) from = $&tstandby to = $&ten
if idd_off = 1 or vpin_off = -1
  echo "error: no standby window in the transient"
  quit 1
end
let idd_off_ua = -idd_off * 1e6
let iref_pin_off_v = vpin_off

* ---- wake --------------------------------------------------------------------------------------------------
let t_en = -1
meas tran t_en when v(en) = v(mid) rise = 1
if t_en = -1
  echo "error: en did not rise"
  quit 1
end
* The emitter currents are read on the emitters' voltages, since the drawn kaht_bias keeps no device names
* to probe: a current within 1% of its final value is a VBE within (kT/q) ln 1.01 of its own (0.26 mV at 27 C).
let vbe_band = 8.617333262e-5 * (v(tk)[0] + 273.15) * ln(1.01)
* out of band: more than 1% from the final value; the last such time ends the wake. The last 50 us must be
* in band, or the run's end is no final value.
let off = (abs(ve1 - ve1[n]) gt vbe_band) + (abs(ve8 - ve8[n]) gt vbe_band) + (abs(vcm / vcm[n] - 1) gt 0.01)
let t_last = vecmax((off gt 0) * time)
if t_last lt t_en or t_last gt tend - 50u
  echo "error: the bias or the output common mode did not settle after en rose"
  quit 1
end
let wake_us = (t_last - t_en) * 1e6
let ve1_mv = ve1[n] * 1000
let ve8_mv = ve8[n] * 1000
let vocm_mv = vcm[n] * 1000
print idd_off_ua iref_pin_off_v wake_us ve1_mv ve8_mv vocm_mv
.endc
.end
