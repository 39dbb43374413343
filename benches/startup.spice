Kaht startup: bias and output common mode from a supply ramp
* ==============================================================================
* startup.spice
* Bias and output common-mode start-up
* ==============================================================================
* ---- include -----------------------------------------------------------------------------------------------
.include cells.spice
.include iref.spice
.include balun.spice
* ---- options -----------------------------------------------------------------------------------------------
.option method=gear reltol=1e-4
* ---- force -------------------------------------------------------------------------------------------------
* the supply ramp; the controller's reset outputs rise with the supply through 500 Ohm
vdd vdd 0 pwl(0 0 10u {vdd})
xref vdd 0 iref kaht_iref_src
bpin pin 0 v = v(vdd)
ren pin en 500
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
btk tk 0 v = temper
* ---- dut ---------------------------------------------------------------------------------------------------
xdut vdd 0 iref en cal half b5 b4 b3 b2 b1 b0 cmp_clk cmp th1 th0 hot trip outp outn kaht_analog
* loads: the ADC and the output balun (benches/adc_load.spice)
.include adc_load.spice
* ---- save --------------------------------------------------------------------------------------------------
.save v(cout) v(xdut.e1) v(xdut.e8) v(tk)
* ---- control -----------------------------------------------------------------------------------------------
.control
set num_threads=1
tran 10n 200u 0 50n
let ve1 = v(xdut.e1)
let ve8 = v(xdut.e8)
let vcm = v(cout)
let n = length(time) - 1
* The emitter currents are read on the emitters' voltages, since the drawn kaht_bias keeps no device names
* to probe: a current within 1% of its final value is a VBE within (kT/q) ln 1.01 of its own.
let vbe_band = 8.617333262e-5 * (v(tk)[0] + 273.15) * ln(1.01)
* out of band: more than 1% from the final value; the last such time is the settling time
let off = (abs(ve1 - ve1[n]) gt vbe_band) + (abs(ve8 - ve8[n]) gt vbe_band) + (abs(vcm / vcm[n] - 1) gt 0.01)
let settle_us = vecmax((off gt 0) * time) * 1e6
let ve1_mv = ve1[n] * 1000
let ve8_mv = ve8[n] * 1000
let vocm_mv = vcm[n] * 1000
print settle_us ve1_mv ve8_mv vocm_mv
.endc
.end
