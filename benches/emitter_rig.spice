* ==============================================================================
* emitter_rig.spice
* Emitter drive of the gain and cmrr benches
* ==============================================================================
.param vt=0 vct=0
vdd vdd 0 {vdd}
xref vdd 0 iref kaht_iref_src
xbias vdd 0 en iref e1 e8 vbp vbpc vbn vbnc idac ith kaht_bias
xpnp e1 e8 0 kaht_pnp
* d and c copy the emitters, d scaled by v(drive); kT/(q 10 uA) a side gives back their source resistance
vdrive drive 0 1
bind din 0 v = v(drive) * (v(e1) - v(e8)) + {vt}
binc cin 0 v = (v(e1) + v(e8)) / 2 + {vct}
xbi din cin e1s e8s kaht_balun
bre1 e1s e1r i = v(e1s, e1r) / (8.617333262e-5 * (temper + 273.15) / 10u)
bre8 e8s e8r i = v(e8s, e8r) / (8.617333262e-5 * (temper + 273.15) / 10u)
xchain vdd 0 en e1r e8r idac ith vbp vbpc vbn vbnc cal half b5 b4 b3 b2 b1 b0 cmp_clk cmp th1 th0 hot trip outp outn
+ kaht_chain
* loads: the ADC and the output balun (benches/adc_load.spice)
.include adc_load.spice
* the comparator's latch from a defined state (its DC operating point has none)
.nodeset v(xchain.xcmp.sq)=0 v(xchain.xcmp.sqb)={vdd}
