Kaht sweep_temp: output from -40 to 125 C with the trim code held
* ==============================================================================
* sweep_temp.spice
* Output over temperature with a code held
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
dc temp -40 125 5
* the sweep's scale is not a vector: rebuilt from its start and step, and its length checked by the reader
let points = length(v(dout))
let temp_c = -40 + 5 * vector(points)
let vd_mv = v(dout) * 1000
let vc_mv = v(cout) * 1000
* error in kelvin of a reading that takes the ideal slope 10 (k/q) ln 8
let err_k = v(dout) / (10 * 8.617333262e-5 * ln(8)) - (temp_c + 273.15)
let v_m40_mv = vd_mv[0]
let v_125_mv = vd_mv[points - 1]
let ratio = v_125_mv / v_m40_mv
let err_k_min = vecmin(err_k)
let err_k_max = vecmax(err_k)
print points v_m40_mv v_125_mv ratio err_k_min err_k_max
set wr_singlescale
set wr_vecnames
wrdata sweep.txt temp_c vd_mv vc_mv err_k
.endc
.end
