* ==============================================================================
* kaht_bias.spice
* Cascode bias mirror from the chip's reference current
* ==============================================================================
.subckt kaht_bias vdd vss en iref e1 e8 vbp vbpc vbn vbnc idac

* ---- input diode ------------------------------------------------------------------------------------------
* Low-voltage-cascode diode on vbp itself: every PMOS copy is one mirror from iref at the same VSD.
xmi vp0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 as=2.32 ad=2.32 ps=20.6 pd=20.6
xmic irefi vbpc vp0 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 as=2.32 ad=2.32 ps=20.6 pd=20.6
* diode tie: 3 kOhm that no current crosses, a filter on iref's noise above 250 MHz
xrtie irefi vbp vss sky130_fd_pr__res_high_po w=0.35 l=2
* No start-up circuit: with vbpc high at power-up, the chip's sink pulls vbp low and the plain copies xmn and
* xmv turn on first, so no branch waits on itself.

* ---- vbnc --------------------------------------------------------------------------------------------------
* 2.5 uA into a diode of the cascode's density on Rnc (100 kOhm, I x R = 0.25 V)
xmv vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.6 pd=8.6
xncd vbnc vbnc rnc1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.6 pd=2.6
xrnc rnc1 vss vss sky130_fd_pr__res_high_po w=0.35 l=100

* ---- vbn ---------------------------------------------------------------------------------------------------
* 5 uA into a low-voltage-cascode diode, half the unit
xmn vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.6 pd=16.6
xnbc vbn vbnc nb1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.6 pd=4.6
xnb nb1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.6 pd=4.6

* ---- vbpc --------------------------------------------------------------------------------------------------
* 2.5 uA through Rpc (120 kOhm, I x R = 0.3 V) and an lvt diode of the cascode's density
xrpc vdd rpc1 vss sky130_fd_pr__res_high_po w=0.35 l=120
xmpcd vbpc vbpc rpc1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.6 pd=8.6
xnpc vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.6 pd=4.6

* ---- emitter and DAC sources -----------------------------------------------------------------------------
* Four units a source, 15 times the first cut's area, for I(e1)/I(e8) within 0.75% at 3 sigma.
* The units are interleaved in layout (A B C C B A A B C C B A). W/L is 9.5, since at L = 15 the diode's
* W/L of 8 carries 9% less. I(e1)/I(e8) sigma 0.14-0.20% over the corners, extracted (bias bench, 20 samples).
xme1u1 ve1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=35.5 l=15 nf=2 as=4.68 ad=4.68 ps=36.9 pd=36.9
xme1u2 ve1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=35.5 l=15 nf=2 as=4.68 ad=4.68 ps=36.9 pd=36.9
xme1u3 ve1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=35.5 l=15 nf=2 as=4.68 ad=4.68 ps=36.9 pd=36.9
xme1u4 ve1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=35.5 l=15 nf=2 as=4.68 ad=4.68 ps=36.9 pd=36.9
xme8u1 ve8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=35.5 l=15 nf=2 as=4.68 ad=4.68 ps=36.9 pd=36.9
xme8u2 ve8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=35.5 l=15 nf=2 as=4.68 ad=4.68 ps=36.9 pd=36.9
xme8u3 ve8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=35.5 l=15 nf=2 as=4.68 ad=4.68 ps=36.9 pd=36.9
xme8u4 ve8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=35.5 l=15 nf=2 as=4.68 ad=4.68 ps=36.9 pd=36.9
xmidu1 vid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=35.5 l=15 nf=2 as=4.68 ad=4.68 ps=36.9 pd=36.9
xmidu2 vid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=35.5 l=15 nf=2 as=4.68 ad=4.68 ps=36.9 pd=36.9
xmidu3 vid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=35.5 l=15 nf=2 as=4.68 ad=4.68 ps=36.9 pd=36.9
xmidu4 vid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=35.5 l=15 nf=2 as=4.68 ad=4.68 ps=36.9 pd=36.9

* dummies at the row's ends
xmdum1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=35.5 l=15 nf=2 as=4.68 ad=4.68 ps=36.9 pd=36.9
xmdum2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=35.5 l=15 nf=2 as=4.68 ad=4.68 ps=36.9 pd=36.9

* cascodes
xme1c e1 vbpc ve1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 as=2.32 ad=2.32 ps=20.6 pd=20.6
xme8c e8 vbpc ve8 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 as=2.32 ad=2.32 ps=20.6 pd=20.6
xmidc idac vbpc vid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 as=2.32 ad=2.32 ps=20.6 pd=20.6

* ---- power-down ------------------------------------------------------------------------------------------
* The cut sits on the pin's side of the tie, so with en low the chip's sink has no path to vbp's pull-up.
* The NMOS passes the pin at 0.3 V (ss_cold) with its gate at vdd.
xmen iref en irefi vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.6 pd=4.6
xmenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.6 pd=2.6
xmenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.6 pd=1.6

* off rails: PMOS gates to vdd, NMOS gates to vss
xmobp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.6 pd=2.6
xmobpc vbpc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.6 pd=2.6
xmobn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.6 pd=2.6
xmobnc vbnc enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.6 pd=2.6
.ends kaht_bias
