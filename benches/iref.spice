* ==============================================================================
* iref.spice
* Chip reference current, bandgap over res_high_po
* ==============================================================================
* iconst = 1 puts a constant 10 uA in place of the bandgap over res_high_po
.param iconst=0
.subckt kaht_iref_src vdd vss iref

* ---- reference current -------------------------------------------------------------------------------------
* the bandgap voltage, following the supply until it reaches 1.2 V (for start-up benches)
bbg bg vss v = {min(1.2, max(0, v(vdd, vss) - 0.3))}
xrref bg rr vss sky130_fd_pr__res_high_po w=1 l=368
vsense rr vss 0
* The chip's mirror takes what flows in the reference resistor into its diodes. The constant current is
* the bandgap voltage over 120 kOhm of no temperature coefficient, so that it also follows the supply.
fref   vss nd vsense {1 - iconst}
gref   vss nd bg vss {iconst * 10u / 1.2}
fcas   vss nc vsense {1 - iconst}
gcas   vss nc bg vss {iconst * 10u / 1.2}

* ---- sink on the pin ---------------------------------------------------------------------------------------
* Wide-swing cascode, the diode cascoded alike so that the copy sits at the diode's own drain voltage. The
* cascodes' gate diode at a fifth of the unit's W/L leaves the copy 0.16 V of drain voltage at ss_cold,
* where the pin sits at 0.31 V. Output resistance 16 MOhm there, 49-77 MOhm at the other corners.
xmdc nd nc ndd vss sky130_fd_pr__nfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.6 pd=80.6
xmd  ndd nd vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 as=5.8 ad=5.8 ps=40.6 pd=40.6
xmcd nc nc vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.6 pd=8.6
xms  ns nd vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 as=5.8 ad=5.8 ps=40.6 pd=40.6
xmsc iref nc ns vss sky130_fd_pr__nfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.6 pd=80.6
.ends kaht_iref_src

* ---- kaht_iref_ideal -----------------------------------------------------------------------------------------
* The same bandgap over the same resistor, sunk without the chip's mirror, for a block whose threshold follows
* iref one to one. The sink gives way below 0.1 V, so that the pin has somewhere to go with en low.
.subckt kaht_iref_ideal vdd vss iref
bbg bg vss v = {min(1.2, max(0, v(vdd, vss) - 0.3))}
xrref bg rr vss sky130_fd_pr__res_high_po w=1 l=368
vsense rr vss 0
bsink iref vss i = i(vsense) * min(1, max(0, v(iref, vss) / 0.1))
.ends kaht_iref_ideal

