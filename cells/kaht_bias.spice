* kaht_bias: the wide-swing cascode bias of Kaht, fed from the chip's reference current.
* iref: a pin from which the chip's bias generator sinks 10 uA (a bandgap voltage over a res_high_po resistor),
* so every current here is 1.2 V / R(res_high_po), and every I x R drop across a res_high_po below is flat
* over process and nearly over temperature.
* Contract with the other blocks (10 uA per unit): vbp gates pfet_01v8 L=2 at 10 uA per 16 um of W;
* vbpc gates pfet_01v8_lvt L=0.5 cascodes (10 uA per 16 um), holding the source device's drain I x Rpc = 0.3 V
* below vdd; vbn gates nfet_01v8 L=2 at 10 uA per 4 um; vbnc gates nfet_01v8 L=0.5 cascodes (10 uA per 4 um),
* holding the sink's drain I x Rnc = 0.25 V above vss. e1, e8: 10 uA each into the PNP emitters; idac: 10 uA
* into the DAC. All outputs are cascoded, so a 0.9 V emitter at 1.62 V still leaves the mirror saturated.
* Standard pfet_01v8 needs |VGS| over 1.1 V at ss_cold, so the PMOS cascodes are lvt (|VT| about 0.45 V) and
* their gate sits about 0.9 V below vdd, inside the supply at every corner.
* Current: 10 (iref) + 10 (vbp) + 10 + 10 (emitters) + 10 (idac) + 5 (vbn) + 2.5 + 2.5 (vbpc, vbnc) = 60 uA.
.subckt kaht_bias vdd vss iref e1 e8 vbp vbpc vbn vbnc idac

* ---- input: a plain PMOS diode takes the chip's 10 uA; its VSD (about 1 V) is close to that of the two copies
* below that make vbn and vbnc, so their ratio is not skewed by channel-length modulation. There is no cascode
* here, so nothing in the chain waits on a bias made further down: the bias needs no start-up circuit.
* W/L = 16/2: about 10x the PMOS specific current at 10 uA (Vdsat about 0.15-0.2 V)
xmi iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 as=2.32 ad=2.32 ps=20.6 pd=20.6

* ---- vbnc: 2.5 uA (W/4 copy of the input) into an NMOS diode of the cascode's density (W = 1 for a quarter
* of 10 uA) on top of Rnc (100 kOhm of res_high_po: I x R = 0.25 V) ------------------------------------------
xmv vbnc iref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.6 pd=8.6
xncd vbnc vbnc rnc1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.6 pd=2.6
xrnc rnc1 vss vss sky130_fd_pr__res_high_po w=0.35 l=100

* ---- vbn: 5 uA (W/2 copy) into a low-voltage-cascode NMOS diode, half the unit (W = 2) ----------------------
xmn vbn iref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.6 pd=16.6
xnbc vbn vbnc nb1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.6 pd=4.6
xnb nb1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.6 pd=4.6

* ---- vbpc: 2.5 uA through Rpc (120 kOhm of res_high_po: I x R = 0.3 V) and an lvt diode of the cascode's
* density (W = 4 for a quarter of 10 uA), sunk by an NMOS quarter unit on vbn ---------------------------------
xrpc vdd rpc1 vss sky130_fd_pr__res_high_po w=0.35 l=120
xmpcd vbpc vbpc rpc1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.6 pd=8.6
xnpc vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.6 pd=2.6

* ---- vbp: 10 uA from an NMOS unit on vbn/vbnc into a low-voltage-cascode PMOS diode (unit W = 16) ---------
xnp1 np1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.6 pd=8.6
xnp2 vbp vbnc np1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.6 pd=8.6
xmp0c vbp vbpc vp0 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 as=2.32 ad=2.32 ps=20.6 pd=20.6
xmp0 vp0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 as=2.32 ad=2.32 ps=20.6 pd=20.6

* ---- emitter currents: W = 32, L = 4 (the unit's W/L), four times its area, for I(e1)/I(e8) within about
* 0.4% (1 sigma); each its own instance so that they mismatch independently ----------------------------------
xme1 ve1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=4 as=4.64 ad=4.64 ps=41.2 pd=41.2
xme1c e1 vbpc ve1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 as=2.32 ad=2.32 ps=20.6 pd=20.6
xme8 ve8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=4 as=4.64 ad=4.64 ps=41.2 pd=41.2
xme8c e8 vbpc ve8 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 as=2.32 ad=2.32 ps=20.6 pd=20.6

* ---- idac: a cascoded unit copy for the DAC's reference -------------------------------------------------------
xmid vid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 as=2.32 ad=2.32 ps=20.6 pd=20.6
xmidc idac vbpc vid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 as=2.32 ad=2.32 ps=20.6 pd=20.6

* estimated wire loads: the bias lines run to all four other blocks (about 300 um of met1 each)
cwbp vbp vss 12f
cwbpc vbpc vss 12f
cwbn vbn vss 12f
cwbnc vbnc vss 12f
.ends kaht_bias
