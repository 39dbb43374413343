Kaht model_pair: the emitters' delta-VBE, currents, re and switch on-resistance
* ==============================================================================
* model_pair.spice
* Emitter pair, bias and switches for the model's fit
* ==============================================================================
* ---- include -----------------------------------------------------------------------------------------------
.include cells.spice
.include iref.spice
* ---- options -----------------------------------------------------------------------------------------------
* tight, since 0.01% of delta-VBE is about 5 uV
.option reltol=1e-6 abstol=1e-15 vntol=1e-9
* ---- force -------------------------------------------------------------------------------------------------
vdd vdd 0 {vdd}
xref vdd 0 irefs kaht_iref_src
viref iref irefs 0
* ---- dut ---------------------------------------------------------------------------------------------------
* Each emitter current is read by a 0 V source. vtest steps through 0, 1 and 2. At 0 the test currents are
* off, at 1 they push 100 nA into both emitters (re), and at 2 they draw 100 nA out of both switched nodes
* (Ron).
xbias vdd 0 vdd iref e1b e8b vbp vbpc vbn vbnc idac ith kaht_bias
* the threshold copy into its string's level in kaht_tsd
vith ith 0 {vdd/2}
ve1 e1b e1 0
ve8 e8b e8 0
xpnp e1 e8 0 kaht_pnp
vcal cal 0 0
xsw vdd 0 cal e1 e8 sp sn kaht_insw
vidac idac 0 0.6
vtest test 0 0
bte1 0 e1 i = 100n * max(0, 1 - abs(v(test) - 1))
bte8 0 e8 i = 100n * max(0, 1 - abs(v(test) - 1))
btsp sp 0 i = 100n * max(0, v(test) - 1)
btsn sn 0 i = 100n * max(0, v(test) - 1)
* ---- save --------------------------------------------------------------------------------------------------
.save v(e1) v(e8) v(sp) v(sn) i(ve1) i(ve8) i(viref)
* ---- control -----------------------------------------------------------------------------------------------
.control
set num_threads=1
set numdgt=10
foreach t -40 27 125
  set temp = $t
  dc vtest 0 2 1
  let dvbe_mv = 1000 * (v(e1)[0] - v(e8)[0])
  let ie1_ua = 1e6 * i(ve1)[0]
  let ie8_ua = 1e6 * i(ve8)[0]
  let iref_ua = 1e6 * i(viref)[0]
  let re1_ohm = (v(e1)[1] - v(e1)[0]) / 100n
  let re8_ohm = (v(e8)[1] - v(e8)[0]) / 100n
  let ron_sp_ohm = (v(e1)[2] - v(sp)[2]) / 100n
  let ron_sn_ohm = (v(e8)[2] - v(sn)[2]) / 100n
  echo "at temp $t"
  print dvbe_mv ie1_ua ie8_ua iref_ua re1_ohm re8_ohm ron_sp_ohm ron_sn_ohm
end
.endc
.end
