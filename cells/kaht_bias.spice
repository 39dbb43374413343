* ==============================================================================
* kaht_bias.spice
* Cascode bias mirror from the chip's reference current
* ==============================================================================
.subckt kaht_bias vdd vss en iref e1 e8 vbp vbpc vbn vbnc idac ith

* ---- master diode ------------------------------------------------------------------------------------------
* Four units of W 47.3, L 20 on vbs, which with the threshold copy's three set that ratio's sigma. L = 20 is
* the top of the kit model's longest bin, and a lower W/L would lower the iref pin.
xmmu1 vm0 vbs vdd vdd sky130_fd_pr__pfet_01v8 w=47.3 l=20 nf=2 as=6.24 ad=6.24 ps=48.7 pd=48.7
xmmu2 vm0 vbs vdd vdd sky130_fd_pr__pfet_01v8 w=47.3 l=20 nf=2 as=6.24 ad=6.24 ps=48.7 pd=48.7
xmmu3 vm0 vbs vdd vdd sky130_fd_pr__pfet_01v8 w=47.3 l=20 nf=2 as=6.24 ad=6.24 ps=48.7 pd=48.7
xmmu4 vm0 vbs vdd vdd sky130_fd_pr__pfet_01v8 w=47.3 l=20 nf=2 as=6.24 ad=6.24 ps=48.7 pd=48.7
xmmc irefi vbpc vm0 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 as=2.32 ad=2.32 ps=20.6 pd=20.6
* diode tie: 3 kOhm that no current crosses, a filter on iref's noise with the units' gate capacitance
xrtie irefi vbs vss sky130_fd_pr__res_high_po w=0.35 l=2
* No start-up circuit: with vbpc high at power-up, the chip's sink pulls vbs low, the feed unit turns on and
* its NMOS copy pulls vbp low, so the plain copies xmn and xmv turn on first and no branch waits on itself.

* ---- feed to the L = 2 diode -------------------------------------------------------------------------------
* One master unit, uncascoded, into an NMOS diode. Its VSD is about 1 V against the master's 0.3 V, so the
* L = 2 family runs 2.5% above a quarter of iref (2.56 uA at tt). At L = 8 it would run 12-16% above. The
* NMOS pair is long for matching, and its copy stays saturated with its drain at vbp (0.33 V at ss_cold).
xmfu nfd vbs vdd vdd sky130_fd_pr__pfet_01v8 w=47.3 l=20 nf=2 as=6.24 ad=6.24 ps=48.7 pd=48.7
xnfd nfd nfd vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.6 pd=8.6
xnfc vbpi nfd vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.6 pd=8.6

* ---- L = 2 diode -------------------------------------------------------------------------------------------
* 2.5 uA at the density of the L = 2 family (amplifier, DAC, comparator and the branches below)
xmi vp0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.6 pd=8.6
xmic vbpi vbpc vp0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.6 pd=8.6
xrtiep vbpi vbp vss sky130_fd_pr__res_high_po w=0.35 l=2

* ---- vbnc --------------------------------------------------------------------------------------------------
* 2.5 uA into a diode of the cascode's density on Rnc (100 kOhm, I x R = 0.25 V)
xmv vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.6 pd=8.6
xncd vbnc vbnc rnc1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.6 pd=2.6
xrnc rnc1 vss vss sky130_fd_pr__res_high_po w=0.35 l=100

* ---- vbn ---------------------------------------------------------------------------------------------------
* 5 uA into a low-voltage-cascode diode
xmn vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.6 pd=16.6
xnbc vbn vbnc nb1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.6 pd=4.6
xnb nb1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.6 pd=4.6

* ---- vbpc --------------------------------------------------------------------------------------------------
* 2.5 uA through Rpc (120 kOhm, I x R = 0.3 V) and an lvt diode of the cascode's density
xrpc vdd rpc1 vss sky130_fd_pr__res_high_po w=0.35 l=120
xmpcd vbpc vbpc rpc1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.6 pd=8.6
xnpc vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.6 pd=4.6

* ---- emitter and DAC sources -----------------------------------------------------------------------------
* Four master units a source. At L = 15 (2130 um^2 a source) I(e1)/I(e8) had a sigma of 0.23% at ss_cold on
* the drawn cell, and 20 samples put its mean + 3 sigma past 0.75%.
xme1u1 ve1 vbs vdd vdd sky130_fd_pr__pfet_01v8 w=47.3 l=20 nf=2 as=6.24 ad=6.24 ps=48.7 pd=48.7
xme1u2 ve1 vbs vdd vdd sky130_fd_pr__pfet_01v8 w=47.3 l=20 nf=2 as=6.24 ad=6.24 ps=48.7 pd=48.7
xme1u3 ve1 vbs vdd vdd sky130_fd_pr__pfet_01v8 w=47.3 l=20 nf=2 as=6.24 ad=6.24 ps=48.7 pd=48.7
xme1u4 ve1 vbs vdd vdd sky130_fd_pr__pfet_01v8 w=47.3 l=20 nf=2 as=6.24 ad=6.24 ps=48.7 pd=48.7
xme8u1 ve8 vbs vdd vdd sky130_fd_pr__pfet_01v8 w=47.3 l=20 nf=2 as=6.24 ad=6.24 ps=48.7 pd=48.7
xme8u2 ve8 vbs vdd vdd sky130_fd_pr__pfet_01v8 w=47.3 l=20 nf=2 as=6.24 ad=6.24 ps=48.7 pd=48.7
xme8u3 ve8 vbs vdd vdd sky130_fd_pr__pfet_01v8 w=47.3 l=20 nf=2 as=6.24 ad=6.24 ps=48.7 pd=48.7
xme8u4 ve8 vbs vdd vdd sky130_fd_pr__pfet_01v8 w=47.3 l=20 nf=2 as=6.24 ad=6.24 ps=48.7 pd=48.7
* idac needs no close match to iref: one device at the master's W/L and L = 10 carries it within 0.3%
xmid vid vbs vdd vdd sky130_fd_pr__pfet_01v8 w=94.6 l=10 nf=4 as=6.24 ad=6.24 ps=48.7 pd=48.7

* ---- threshold copy ----------------------------------------------------------------------------------------
* Three master units, 7.5 uA
xmthu1 vth vbs vdd vdd sky130_fd_pr__pfet_01v8 w=47.3 l=20 nf=2 as=6.24 ad=6.24 ps=48.7 pd=48.7
xmthu2 vth vbs vdd vdd sky130_fd_pr__pfet_01v8 w=47.3 l=20 nf=2 as=6.24 ad=6.24 ps=48.7 pd=48.7
xmthu3 vth vbs vdd vdd sky130_fd_pr__pfet_01v8 w=47.3 l=20 nf=2 as=6.24 ad=6.24 ps=48.7 pd=48.7

* dummies: one master unit at the centre of e1's and e8's block, its gate on vbs like its neighbours', and a
* short one at each end of the six rows
xmdumc vdd vbs vdd vdd sky130_fd_pr__pfet_01v8 w=47.3 l=20 nf=2 as=6.24 ad=6.24 ps=48.7 pd=48.7
xmdum1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=23.65 l=1 as=6.86 ad=6.86 ps=47.9 pd=47.9
xmdum2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=23.65 l=1 as=6.86 ad=6.86 ps=47.9 pd=47.9
xmdum3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=23.65 l=1 as=6.86 ad=6.86 ps=47.9 pd=47.9
xmdum4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=23.65 l=1 as=6.86 ad=6.86 ps=47.9 pd=47.9
xmdum5 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=23.65 l=1 as=6.86 ad=6.86 ps=47.9 pd=47.9
xmdum6 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=23.65 l=1 as=6.86 ad=6.86 ps=47.9 pd=47.9
xmdum7 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=23.65 l=1 as=6.86 ad=6.86 ps=47.9 pd=47.9
xmdum8 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=23.65 l=1 as=6.86 ad=6.86 ps=47.9 pd=47.9
xmdum9 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=23.65 l=1 as=6.86 ad=6.86 ps=47.9 pd=47.9
xmdum10 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=23.65 l=1 as=6.86 ad=6.86 ps=47.9 pd=47.9
xmdum11 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=23.65 l=1 as=6.86 ad=6.86 ps=47.9 pd=47.9
xmdum12 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=23.65 l=1 as=6.86 ad=6.86 ps=47.9 pd=47.9

* cascodes
xme1c e1 vbpc ve1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 as=2.32 ad=2.32 ps=20.6 pd=20.6
xme8c e8 vbpc ve8 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 as=2.32 ad=2.32 ps=20.6 pd=20.6
xmidc idac vbpc vid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 as=2.32 ad=2.32 ps=20.6 pd=20.6
* The threshold copy's cascode is as wide as the master's. At its lower drain voltage it needs the wider
* channel to hold the copy at the master's VSD.
xmthc ith vbpc vth vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 as=2.32 ad=2.32 ps=20.6 pd=20.6

* ---- power-down ------------------------------------------------------------------------------------------
* The cut sits on the pin's side of the tie, so with en low the chip's sink has no path to vbs's pull-up.
* The NMOS passes the pin at 0.3 V (ss_cold) with its gate at vdd.
xmen iref en irefi vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.6 pd=4.6
xmenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.6 pd=2.6
xmenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.6 pd=1.6

* off rails: PMOS gates to vdd, NMOS gates to vss
xmobs vbs en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.6 pd=2.6
xmobp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.6 pd=2.6
xmobpc vbpc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.6 pd=2.6
xmobf nfd enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.6 pd=2.6
xmobn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.6 pd=2.6
xmobnc vbnc enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.6 pd=2.6
.ends kaht_bias
