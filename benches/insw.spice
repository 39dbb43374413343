Kaht insw: input switch on-resistance at the emitters
* ==============================================================================
* insw.spice
* Input switch on-resistance
* ==============================================================================
* ---- include -----------------------------------------------------------------------------------------------
.include ../cells/kaht_bias.spice
.include ../cells/kaht_pnp.spice
.include ../cells/kaht_insw.spice
.include iref.spice
* ---- options -----------------------------------------------------------------------------------------------
.option reltol=1e-5
* ---- force -------------------------------------------------------------------------------------------------
* supply, the reference current, cal through a kit buffer from a source with 1 ns edges
vdd vdd 0 {vdd}
xref vdd 0 iref kaht_iref_src
.param calon=0
vcal calsrc 0 {calon*vdd}
xbcal calsrc 0 0 vdd vdd cal sky130_fd_sc_hd__buf_1
* ---- dut ---------------------------------------------------------------------------------------------------
* bias, PNPs, switches; each switched node carries a 100 nA test current to ground, about what R1
* takes, read by a 0 V source
xbias vdd 0 vdd iref e1 e8 vbp vbpc vbn vbnc idac ith kaht_bias
* the threshold copy into its string's level in kaht_tsd
vith ith 0 {vdd/2}
xpnp e1 e8 0 kaht_pnp
xsw vdd 0 cal e1 e8 sp sn kaht_insw
isp sp isp0 100n
vsp isp0 0 0
isn sn isn0 100n
vsn isn0 0 0
vidac idac 0 0.6
* ---- save --------------------------------------------------------------------------------------------------
.save v(e1) v(e8) v(sp) v(sn) i(vsp) i(vsn)
* ---- control -----------------------------------------------------------------------------------------------
.control
set num_threads=1
op
let ron_sp = (v(e1) - v(sp)) / i(vsp)
let ron_run = (v(e8) - v(sn)) / i(vsn)
alterparam calon=1
reset
op
let ron_cal = (v(e1) - v(sn)) / i(vsn)
let ron_max_ohm = op1.ron_sp
if op1.ron_run gt ron_max_ohm
  let ron_max_ohm = op1.ron_run
end
if ron_cal gt ron_max_ohm
  let ron_max_ohm = ron_cal
end
* the first run's figures, brought into this plot
let ron_sp = op1.ron_sp
let ron_run = op1.ron_run
print ron_sp ron_run ron_cal ron_max_ohm
.endc
.end
