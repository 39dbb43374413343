* ==============================================================================
* amp_rig.spice
* Neighbours of kaht_amp for the amp bench
* ==============================================================================

* ---- parameters --------------------------------------------------------------------------------------------
* DAC stand-in widths and the drive's offset
.param wdp=4 wdn=4 vos=0

* ---- bias and emitters -------------------------------------------------------------------------------------
vdd vdd 0 {vdd}
xref vdd 0 iref kaht_iref_src
xbias vdd 0 vdd iref e1 e8 vbp vbpc vbn vbnc idac ith kaht_bias
* the threshold copy into its string's level in kaht_tsd
vith ith 0 {vdd/2}
xpnp e1 e8 0 kaht_pnp
* the DAC's input level
ridac idac 0 50k

* ---- emitter-side drive ------------------------------------------------------------------------------------
* common mode 0.85, 0.75 and 0.57 V at -40, 27 and 125 C, and vcx for the input range sweep
bcm ec0 0 v = 0.85 - 1.4925e-3 * (temper + 40) - 2.086e-6 * (temper + 40) * (temper - 27)
vcx ec ec0 dc 0
* ep - en = (kT/q) ln 8 + vos, joined to ep1 and en1 in the bench
bep ep 0 v = v(ec) + 0.5 * 8.617333262e-5 * (temper + 273.15) * 2.0794415 + vos / 2
ben en 0 v = v(ec) - 0.5 * 8.617333262e-5 * (temper + 273.15) * 2.0794415 - vos / 2
* the emitters' re at 10 uA
rep ep1 sp 2.6k
ren en1 sn 2.6k

* ---- feedback resistors ------------------------------------------------------------------------------------
xrfb sp sn vip vin outp outn 0 kaht_rfb

* ---- trim DAC stand-in -------------------------------------------------------------------------------------
* about 3 uA a side at wdp = wdn = 4, as kaht_dac gives 2.6 uA at mid code
xdpp dp1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wdp} l=2 as={0.29*wdp} ad={0.29*wdp} ps={2*wdp+0.58} pd={2*wdp+0.58}
xdpc fp vbpc dp1 vdd sky130_fd_pr__pfet_01v8_lvt w={wdp} l=0.5 as={0.29*wdp} ad={0.29*wdp} ps={2*wdp+0.58} pd={2*wdp+0.58}
xdnp dn1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wdn} l=2 as={0.29*wdn} ad={0.29*wdn} ps={2*wdn+0.58} pd={2*wdn+0.58}
xdnc fn vbpc dn1 vdd sky130_fd_pr__pfet_01v8_lvt w={wdn} l=0.5 as={0.29*wdn} ad={0.29*wdn} ps={2*wdn+0.58} pd={2*wdn+0.58}
* estimated DAC output capacitance
cdacp fp 0 0.1p
cdacn fn 0 0.1p

* ---- loads -------------------------------------------------------------------------------------------------
* ADC sampling capacitors
cadcp outp 0 2p
cadcn outn 0 2p
* the comparator, about 0.4 pF CM and 1.5 pF DM a side, idle with its clock low
xcmp vdd 0 outp outn cmpclk cmpq vbn vbnc kaht_cmp
rcmpclk cmpclk 0 500
* the comparator's latch from a defined state (its DC operating point has none)
.nodeset v(xcmp.sq)=0 v(xcmp.sqb)={vdd}
