Kaht model_trim: offset, trim step and the input pair's bow, in calibration
* ==============================================================================
* model_trim.spice
* Trim transfer in calibration for the model's fit
* ==============================================================================
* ---- include -----------------------------------------------------------------------------------------------
.include cells.spice
.include iref.spice
.include balun.spice
.include code_pins.spice
* ---- options -----------------------------------------------------------------------------------------------
.option reltol=1e-6 abstol=1e-14 vntol=1e-9
* ---- force -------------------------------------------------------------------------------------------------
vdd vdd 0 {vdd}
xref vdd 0 iref kaht_iref_src
* ---- pins --------------------------------------------------------------------------------------------------
* vcode steps the code, decoded to 0 or vdd, and each pin goes through 500 Ohm as in pins.spice. Half is low.
vcode code 0 0
xcode vdd code 0 b5 b4 b3 b2 b1 b0 half kaht_code_pins
vpcal pcal 0 {vdd}
rpcal pcal cal 500
rpen pcal en 500
rpclk cmp_clk 0 500
* thermal-shutdown setting 95 C, hysteresis tap off
rpth1 th1 0 500
rpth0 th0 0 500
rphot hot 0 500
* ---- dut ---------------------------------------------------------------------------------------------------
xdut vdd 0 iref en cal half b5 b4 b3 b2 b1 b0 cmp_clk cmp th1 th0 hot trip outp outn kaht_analog
.include adc_load.spice
* the comparator's latch from a defined state (its DC operating point has none)
.nodeset v(xdut.xchain.xcmp.sq)=0 v(xdut.xchain.xcmp.sqb)={vdd}
* ---- save --------------------------------------------------------------------------------------------------
.save v(dout)
* ---- control -----------------------------------------------------------------------------------------------
* The differential output (mV) at codes 0 and 63, half low, at each temperature, and at codes 16 and 47 at
* 27 C, where the input pair's curvature is largest. Each code change costs a gmin-stepped operating point,
* so the codes are few.
.control
set num_threads=1
set numdgt=10
foreach t -40 27 125
  set temp = $t
  dc vcode 0 63 63
  let vout_mv = 1000 * v(dout)
  echo "at temp $t"
  print vout_mv
end
set temp = 27
dc vcode 16 47 31
let vout_mv = 1000 * v(dout)
echo "at temp 27 codes 16 47"
print vout_mv
.endc
.end
