* ==============================================================================
* iref.spice
* Chip reference current, bandgap over res_high_po
* ==============================================================================
.subckt kaht_iref_src vdd vss iref
* the bandgap voltage, following the supply until it reaches 1.2 V (for start-up benches)
bbg bg vss v = {min(1.2, max(0, v(vdd, vss) - 0.3))}
xrref bg rr vss sky130_fd_pr__res_high_po w=1 l=368
vsense rr vss 0
* the chip's mirror: sinks from iref what flows in the reference resistor
fref iref vss vsense 1
rout iref vss 10meg
.ends kaht_iref_src
