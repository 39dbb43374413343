* The amplifier rig of the amp and loop benches: everything around kaht_amp but the amplifier itself.
* - kaht_bias on the chip's reference (benches/iref.spice), its emitter outputs on the PNP pair, idac into
*   50 kOhm (the DAC's input level);
* - the emitter-side drive as the PNPs would give it: ep - en = (kT/q) ln 8 + vos at the corner's temperature,
*   common mode 0.85 / 0.75 / 0.57 V at -40 / 27 / 125 C (a quadratic through those points) plus vcx; the
*   bench joins ep to ep1 and en to en1 (the amp bench with its AC test input, the loop bench with 0 V);
* - 2.6 kOhm a side (the emitters' re at 10 uA) into kaht_rfb, which closes the loop from outp/outn to vip/vin;
* - a stand-in for the trim DAC: cascoded vbp/vbpc copies (16 um per 10 uA) into each folding node, about
*   3 uA each at wdp = wdn = 4 (kaht_dac: 64 units of 82 nA, 2.6 uA a side at 27 C, at mid code), with an
*   estimated 0.1 pF of DAC output a node;
* - the outputs' loads: the ADC's 2 pF a side and the comparator kaht_cmp itself (its input pairs hang about
*   0.4 pF CM and 1.5 pF DM a side on the outputs), idle with its clock low through 500 Ohm.
* The bench places the amplifier between vip/vin, outp/outn and fp/fn, biased by vbp and vbpc.
.param wdp=4 wdn=4 vos=0
vdd vdd 0 {vdd}
xref vdd 0 iref kaht_iref_src
xbias vdd 0 iref e1 e8 vbp vbpc vbn vbnc idac kaht_bias
xpnp e1 e8 0 kaht_pnp
ridac idac 0 50k

* ---- emitter-side drive (vcx moves the common mode for the input range sweep of the amp bench)
bcm ec0 0 v = 0.85 - 1.4925e-3 * (temper + 40) - 2.086e-6 * (temper + 40) * (temper - 27)
vcx ec ec0 dc 0
bep ep 0 v = v(ec) + 0.5 * 8.617333262e-5 * (temper + 273.15) * 2.0794415 + vos / 2
ben en 0 v = v(ec) - 0.5 * 8.617333262e-5 * (temper + 273.15) * 2.0794415 - vos / 2
rep ep1 sp 2.6k
ren en1 sn 2.6k
xrfb sp sn vip vin outp outn 0 kaht_rfb

* ---- trim DAC stand-in and its output capacitance (estimate)
xdpp dp1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wdp} l=2 as={0.29*wdp} ad={0.29*wdp} ps={2*wdp+0.58} pd={2*wdp+0.58}
xdpc fp vbpc dp1 vdd sky130_fd_pr__pfet_01v8_lvt w={wdp} l=0.5 as={0.29*wdp} ad={0.29*wdp} ps={2*wdp+0.58} pd={2*wdp+0.58}
xdnp dn1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wdn} l=2 as={0.29*wdn} ad={0.29*wdn} ps={2*wdn+0.58} pd={2*wdn+0.58}
xdnc fn vbpc dn1 vdd sky130_fd_pr__pfet_01v8_lvt w={wdn} l=0.5 as={0.29*wdn} ad={0.29*wdn} ps={2*wdn+0.58} pd={2*wdn+0.58}
cdacp fp 0 0.1p
cdacn fn 0 0.1p

* ---- loads: the ADC's sampling capacitor and the comparator, its latch started from a defined state
cadcp outp 0 2p
cadcn outn 0 2p
xcmp vdd 0 outp outn cmpclk cmpq vbn vbnc kaht_cmp
rcmpclk cmpclk 0 500
.nodeset v(xcmp.sq)=0 v(xcmp.sqb)={vdd}
