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
* Current: 10 (iref) + 10 + 10 (emitters) + 10 (idac) + 5 (vbn) + 2.5 + 2.5 (vbpc, vbnc) = 50 uA.
.subckt kaht_bias vdd vss iref e1 e8 vbp vbpc vbn vbnc idac

* ---- input: a low-voltage-cascode PMOS diode takes the chip's 10 uA, and its gate is vbp itself, so every
* PMOS copy (emitters, idac, the amplifier's tail, the DAC's replica tail) is one mirror from iref with the
* same VSD (0.3 V under the cascode): a first draft rebuilt vbp through an NMOS copy and had a 2.7% (1 sigma)
* spread of idac/iref from its small NMOS devices. W/L = 16/2: about 10x the PMOS specific current at 10 uA
* (Vdsat about 0.15-0.2 V).
xmi vp0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 as=2.32 ad=2.32 ps=20.6 pd=20.6
xmic iref vbpc vp0 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 as=2.32 ad=2.32 ps=20.6 pd=20.6
* the diode connection, through a short res_high_po (about 3 kOhm) that no current crosses: with vbp's wire
* and gate capacitance (about 0.2 pF) it also filters the chip's noise on iref above about 250 MHz
xrtie iref vbp vss sky130_fd_pr__res_high_po w=0.35 l=2
* Start-up: at power-up vbpc may sit high and hold xmic off; the chip's sink then pulls iref and vbp low,
* which turns on the plain copies below (xmn, xmv: no cascode), so vbn rises, the vbpc branch conducts and
* xmic turns on. No branch waits on itself, so no start-up circuit is needed.

* ---- vbnc: 2.5 uA (W/4 plain copy) into an NMOS diode of the cascode's density (W = 1 for a quarter of
* 10 uA) on top of Rnc (100 kOhm of res_high_po: I x R = 0.25 V) ------------------------------------------
xmv vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.6 pd=8.6
xncd vbnc vbnc rnc1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.6 pd=2.6
xrnc rnc1 vss vss sky130_fd_pr__res_high_po w=0.35 l=100

* ---- vbn: 5 uA (W/2 plain copy) into a low-voltage-cascode NMOS diode, half the unit (one 2 um finger) -----
xmn vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.6 pd=16.6
xnbc vbn vbnc nb1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.6 pd=4.6
xnb nb1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.6 pd=4.6

* ---- vbpc: 2.5 uA through Rpc (120 kOhm of res_high_po: I x R = 0.3 V) and an lvt diode of the cascode's
* density (W = 4 for a quarter of 10 uA), sunk by an NMOS quarter unit on vbn (one 2 um finger at L = 4) ---
xrpc vdd rpc1 vss sky130_fd_pr__res_high_po w=0.35 l=120
xmpcd vbpc vbpc rpc1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.6 pd=8.6
xnpc vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.6 pd=4.6

* ---- emitter currents: L = 4, four times the unit's area, for I(e1)/I(e8) within about
* 0.4% (1 sigma); W = 34.4 rather than 32, since at L = 4 the unit's W/L carries 7% less than at L = 2 (tt);
* each its own instance so that they mismatch independently -------------------------------------------------
xme1 ve1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=34.4 l=4 nf=4 as=4.99 ad=4.99 ps=43.6 pd=43.6
xme1c e1 vbpc ve1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 as=2.32 ad=2.32 ps=20.6 pd=20.6
xme8 ve8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=34.4 l=4 nf=4 as=4.99 ad=4.99 ps=43.6 pd=43.6
xme8c e8 vbpc ve8 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 as=2.32 ad=2.32 ps=20.6 pd=20.6

* ---- idac: a cascoded copy for the DAC's reference, sized as the emitters' (four times the unit's area): the
* trim step follows idac one to one -------------------------------------------------------------------------
xmid vid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=34.4 l=4 nf=4 as=4.99 ad=4.99 ps=43.6 pd=43.6
xmidc idac vbpc vid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 as=2.32 ad=2.32 ps=20.6 pd=20.6

* estimated wire loads: the bias lines run to all four other blocks (about 300 um of met1 each)
cwbp vbp vss 12f
cwbpc vbpc vss 12f
cwbn vbn vss 12f
cwbnc vbnc vss 12f
.ends kaht_bias
