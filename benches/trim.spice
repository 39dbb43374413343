Kaht trim: trim reach, step and offset before trim
* ==============================================================================
* trim.spice
* Trim reach, step and offset before trim
* ==============================================================================
* ---- include -----------------------------------------------------------------------------------------------
.include cells.spice
.include iref.spice
.include balun.spice
.include pins.spice
* ---- options -----------------------------------------------------------------------------------------------
.option reltol=1e-5
* ---- force -------------------------------------------------------------------------------------------------
vdd vdd 0 {vdd}
xref vdd 0 iref kaht_iref_src
* ---- dut ---------------------------------------------------------------------------------------------------
xdut vdd 0 iref en cal half b5 b4 b3 b2 b1 b0 cmp_clk cmp th1 th0 hot trip outp outn kaht_analog
* loads: the ADC and the output balun (benches/adc_load.spice)
.include adc_load.spice
* the comparator's latch from a defined state (its DC operating point has none)
.nodeset v(xdut.xchain.xcmp.sq)=0 v(xdut.xchain.xcmp.sqb)={vdd}
* ---- save --------------------------------------------------------------------------------------------------
.save v(dout) v(cout)
* ---- control -----------------------------------------------------------------------------------------------
.control
set num_threads=1
* input-referred = differential output / 11; the mid point is the mean of codes 31 and 32
alterparam calon=1
alterparam halfon=0
alterparam code=0
reset
op
let vd0 = v(dout)
alterparam code=31
reset
op
let vd31 = v(dout)
alterparam code=32
reset
op
let vd32 = v(dout)
alterparam code=63
reset
op
let vd63 = v(dout)
let mid = (op2.vd31 + op3.vd32) / 2
let offset_pre_mv = mid / 11 * 1000
let range_pos_mv = (op1.vd0 - mid) / 11 * 1000
let range_neg_mv = (mid - vd63) / 11 * 1000
let step_mv = (op1.vd0 - vd63) / 11 / 63 * 1000
let vocm_cal_mv = v(cout) * 1000
print offset_pre_mv range_pos_mv range_neg_mv step_mv vocm_cal_mv
.endc
.end
