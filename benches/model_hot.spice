Kaht model_hot: output at the shutdown settings' temperatures with the trim code held
* ==============================================================================
* model_hot.spice
* Output at 95, 105, 115 and 125 C with a code held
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
.save v(dout)
* ---- control -----------------------------------------------------------------------------------------------
.control
set num_threads=1
set numdgt=10
alterparam calon=0
alterparam halfon=0
reset
foreach t 95 105 115 125
  set temp = $t
  op
  let v_mv = v(dout) * 1000
  echo "at temp $t"
  print v_mv
end
.endc
.end
