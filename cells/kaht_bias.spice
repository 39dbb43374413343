* ==============================================================================
* kaht_bias.spice
* Cascode bias mirror from the chip's reference current
* ==============================================================================
.subckt kaht_bias vdd vss iref e1 e8 vbp vbpc vbn vbnc idac

* ---- input diode ------------------------------------------------------------------------------------------
* Low-voltage-cascode diode on vbp itself: every PMOS copy is one mirror from iref at the same VSD.
xmi vp0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 as=2.32 ad=2.32 ps=20.6 pd=20.6
xmic iref vbpc vp0 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 as=2.32 ad=2.32 ps=20.6 pd=20.6
* diode tie: 3 kOhm that no current crosses, a filter on iref's noise above 250 MHz
xrtie iref vbp vss sky130_fd_pr__res_high_po w=0.35 l=2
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

* ---- emitter currents ------------------------------------------------------------------------------------
* Four times the unit's area for I(e1)/I(e8) within 0.4% (1 sigma); W = 34.4, since at L = 4 the unit's W/L
* carries 7% less than at L = 2.
xme1 ve1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=34.4 l=4 nf=4 as=4.99 ad=4.99 ps=43.6 pd=43.6
xme1c e1 vbpc ve1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 as=2.32 ad=2.32 ps=20.6 pd=20.6
xme8 ve8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=34.4 l=4 nf=4 as=4.99 ad=4.99 ps=43.6 pd=43.6
xme8c e8 vbpc ve8 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 as=2.32 ad=2.32 ps=20.6 pd=20.6

* ---- idac --------------------------------------------------------------------------------------------------
* sized as the emitters': the trim step follows idac one to one
xmid vid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=34.4 l=4 nf=4 as=4.99 ad=4.99 ps=43.6 pd=43.6
xmidc idac vbpc vid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 as=2.32 ad=2.32 ps=20.6 pd=20.6

* estimated wire loads
cwbp vbp vss 12f
cwbpc vbpc vss 12f
cwbn vbn vss 12f
cwbnc vbnc vss 12f
.ends kaht_bias
