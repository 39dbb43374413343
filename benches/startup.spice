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
* ---- dut ---------------------------------------------------------------------------------------------------
xdut vdd 0 iref en cal half b5 b4 b3 b2 b1 b0 cmp_clk cmp outp outn kaht_analog
* loads: the ADC and the output balun (benches/adc_load.spice)
.include adc_load.spice
* ---- save --------------------------------------------------------------------------------------------------
.save v(cout) @m.xdut.xbias.xme1c.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbias.xme8c.msky130_fd_pr__pfet_01v8_lvt[id]
* ---- control -----------------------------------------------------------------------------------------------
.control
set num_threads=1
tran 10n 200u 0 50n
let ie1 = abs(@m.xdut.xbias.xme1c.msky130_fd_pr__pfet_01v8_lvt[id])
let ie8 = abs(@m.xdut.xbias.xme8c.msky130_fd_pr__pfet_01v8_lvt[id])
let vcm = v(cout)
let n = length(time) - 1
* out of band: more than 1% from the final value; the last such time is the settling time
let off = (abs(ie1 / ie1[n] - 1) gt 0.01) + (abs(ie8 / ie8[n] - 1) gt 0.01) + (abs(vcm / vcm[n] - 1) gt 0.01)
let settle_us = vecmax((off gt 0) * time) * 1e6
let ie1_ua = ie1[n] * 1e6
let ie8_ua = ie8[n] * 1e6
let vocm_mv = vcm[n] * 1000
print settle_us ie1_ua ie8_ua vocm_mv
.endc
.end
