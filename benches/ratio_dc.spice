Kaht ratio_dc: output at -40, 27 and 125 C with the trim code held
* ==============================================================================
* ratio_dc.spice
* Output at -40, 27 and 125 C with a code held
* ==============================================================================
* ---- include -----------------------------------------------------------------------------------------------
.include cells.spice
.include iref.spice
.include balun.spice
.include pins.spice
* ---- force -------------------------------------------------------------------------------------------------
vdd vdd 0 {vdd}
xref vdd 0 iref kaht_iref_src
* ---- dut ---------------------------------------------------------------------------------------------------
xdut vdd 0 iref en cal half b5 b4 b3 b2 b1 b0 cmp_clk cmp th1 th0 hot trip outp outn kaht_analog
.include adc_load.spice
* the comparator's latch from a defined state (its DC operating point has none)
.nodeset v(xdut.xchain.xcmp.sq)=0 v(xdut.xchain.xcmp.sqb)={vdd}
* ---- save --------------------------------------------------------------------------------------------------
.save v(dout) v(cout)
* ---- control -----------------------------------------------------------------------------------------------
.control
set num_threads=1
alterparam calon=0
alterparam halfon=0
reset
set temp = -40
op
let v_m40_mv = v(dout) * 1000
set temp = 27
op
let v_27_mv = v(dout) * 1000
set temp = 125
op
let v_125_mv = v(dout) * 1000
* each op has its own plot: bring the first two runs' figures into the last one
let v_m40_mv = op1.v_m40_mv
let v_27_mv = op2.v_27_mv
let ratio = v_125_mv / v_m40_mv
print v_m40_mv v_27_mv v_125_mv ratio
.endc
.end
