* ==============================================================================
* kaht_tsd.spice
* Thermal-shutdown comparator on the sensor's output
* ==============================================================================
.subckt kaht_tsd vdd vss en outp outn vocm ith th1 th0 hys trip vbp vbpc vbn vbnc

* ---- threshold string ----------------------------------------------------------------------------------------
* ith (7.5 uA) from the top tap down to n4, so that r_p - r_n = ith x R of the section between the taps chosen.
* The taps are 95 to 125 C in 10 K steps, and 85 C for the 95 C setting's release, at 1.8242 mV/K x T_K: the
* sensor's mean output over mismatch, 0.5% above its nominal run at tt, so that the samples' trips centre on the
* setting. Two strips in parallel, 1 um wide as the reference resistor is, because the kit's poly CD corner moves
* R by about 1/W. 1,170 um^2 in all.
xrp43a ith p3 vss sky130_fd_pr__res_high_po w=1 l=6.30
xrp43b ith p3 vss sky130_fd_pr__res_high_po w=1 l=6.30
xrp32a p3 p2 vss sky130_fd_pr__res_high_po w=1 l=6.34
xrp32b p3 p2 vss sky130_fd_pr__res_high_po w=1 l=6.34
xrp21a p2 p1 vss sky130_fd_pr__res_high_po w=1 l=6.30
xrp21b p2 p1 vss sky130_fd_pr__res_high_po w=1 l=6.30
xrp10a p1 p0 vss sky130_fd_pr__res_high_po w=1 l=6.34
xrp10b p1 p0 vss sky130_fd_pr__res_high_po w=1 l=6.34
xrpma p0 mid vss sky130_fd_pr__res_high_po w=1 l=267.16
xrpmb p0 mid vss sky130_fd_pr__res_high_po w=1 l=267.16
xrnma mid n0 vss sky130_fd_pr__res_high_po w=1 l=267.16
xrnmb mid n0 vss sky130_fd_pr__res_high_po w=1 l=267.16
xrn01a n0 n1 vss sky130_fd_pr__res_high_po w=1 l=6.34
xrn01b n0 n1 vss sky130_fd_pr__res_high_po w=1 l=6.34
xrn12a n1 n2 vss sky130_fd_pr__res_high_po w=1 l=6.30
xrn12b n1 n2 vss sky130_fd_pr__res_high_po w=1 l=6.30
xrn23a n2 n3 vss sky130_fd_pr__res_high_po w=1 l=6.34
xrn23b n2 n3 vss sky130_fd_pr__res_high_po w=1 l=6.34
xrn34a n3 n4 vss sky130_fd_pr__res_high_po w=1 l=6.30
xrn34b n3 n4 vss sky130_fd_pr__res_high_po w=1 l=6.30

* ---- midpoint loop -------------------------------------------------------------------------------------------
* The sink at the string's foot carries ith itself, and its gate holds mid at vocm. vocm reaches a gate only.
* NMOS pair, 32 um^2 a side: its offset moves the string's centre against the outputs' common mode, which
* reaches the trip through the two pairs' unequal gm (0.3 mV per mV was seen with an lvt PMOS pair here)
xmet ets vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmea ed mid ets vss sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmeb eo vocm ets vss sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmed ed ed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmeo eo ed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* sink, W/L = 4 for 0.25 V of VDS at the foot (n4 sits near vdd/2 - 0.36 V)
xmsk n4 eo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* Miller capacitor across the sink: the foot is a second high-impedance node, and this splits the two poles.
xcc eo n4 sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* ---- tap select ----------------------------------------------------------------------------------------------
* tap index = th + 1 - hys, on gates only: the switches carry no current, so their resistance does not matter
xith1 th1 vss vss vdd vdd th1b sky130_fd_sc_hd__inv_1
xith0 th0 vss vss vdd vdd th0b sky130_fd_sc_hd__inv_1
xihys hys vss vss vdd vdd hysb sky130_fd_sc_hd__inv_1
xien en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1

* r_p side, PMOS switches (on with the gate low), near vdd/2 + 0.35 V
xspu0a pu0 th0 p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xspu0b pu0 th0b p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xspu1a pu1 th0 p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xspu1b pu1 th0b ith vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xspua pu th1 pu0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xspub pu th1b pu1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xspd0a pd0 th0 p0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xspd0b pd0 th0b p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xspd1a pd1 th0 p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xspd1b pd1 th0b p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xspda pd th1 pd0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xspdb pd th1b pd1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xspu rp hys pu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xspd rp hysb pd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* r_n side, NMOS switches (on with the gate high), near vdd/2 - 0.35 V
xsnu0a nu0 th0b n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsnu0b nu0 th0 n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsnu1a nu1 th0b n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsnu1b nu1 th0 n4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsnua nu th1b nu0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsnub nu th1 nu1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsnd0a nd0 th0b n0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsnd0b nd0 th0 n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsnd1a nd1 th0b n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsnd1b nd1 th0 n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsnda nd th1b nd0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsndb nd th1 nd1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsnu rn hysb nu vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsnd rn hys nd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* ---- NMOS pair: outp against r_p -----------------------------------------------------------------------------
* 1.25 uA tail, a quarter of the vbn unit
xmnt nts vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 40 um^2 a side, 0.54 mV (1 sigma) by the kit's 3.4 mV um; weak inversion
xmna fa outp nts vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 as=2.9 ad=2.9 ps=22.9 pd=22.9
xmnb fb rp nts vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 as=2.9 ad=2.9 ps=22.9 pd=22.9

* ---- PMOS pair: outn against r_n -----------------------------------------------------------------------------
* 1.9 uA tail, three quarters of the vbp unit, so that its gm meets the NMOS pair's at the trip
xmpt pts vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 as=0.87 ad=0.87 ps=6.58 pd=6.58
* lvt for the source's headroom with the gates at 0.45 V; 180 um^2 a side, 0.81 mV (1 sigma) by the kit's
* 10.9 mV um, three times the NMOS's
xmpa gb outn pts pts sky130_fd_pr__pfet_01v8_lvt w=60 l=3 nf=10 as=8.7 ad=8.7 ps=67.8 pd=67.8
xmpb ga rn pts pts sky130_fd_pr__pfet_01v8_lvt w=60 l=3 nf=10 as=8.7 ad=8.7 ps=67.8 pd=67.8

* ---- summing stage -------------------------------------------------------------------------------------------
* Both pairs' currents meet in one folded cascode: the NMOS pair folds into the top, the PMOS pair into the
* bottom, and ob rises when outp - outn exceeds r_p - r_n.
* top sources about 1.2 uA, long and wide (256 um^2): their copy error reaches the input at 0.65 mV per mV
xmta fa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 nf=2 as=2.32 ad=2.32 ps=18.9 pd=18.9
xmtb fb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 nf=2 as=2.32 ad=2.32 ps=18.9 pd=18.9
* cascodes at the vbpc diode's density
xmca oa vbpc fa vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmcb ob vbpc fb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmda oa vbnc ga vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.15 ad=0.15 ps=1.58 pd=1.58
xmdb ob vbnc gb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.15 ad=0.15 ps=1.58 pd=1.58
* bottom mirror on oa, degenerated by 100 kOhm (I x R = 0.12 V): near weak inversion its VT mismatch reached
* the input at about 2 mV per mV
xmba ga oa sba vss sky130_fd_pr__nfet_01v8 w=3 l=8 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmbb gb oa sbb vss sky130_fd_pr__nfet_01v8 w=3 l=8 as=0.87 ad=0.87 ps=6.58 pd=6.58
xrba sba vss vss sky130_fd_pr__res_high_po w=0.35 l=100
xrbb sbb vss vss sky130_fd_pr__res_high_po w=0.35 l=100

* ---- gain stages ---------------------------------------------------------------------------------------------
* Two current-limited stages, so that the logic gate never sees a mid-rail input at the balanced point
* 0.6 uA load
xm2l x2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm2 x2 ob vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 as=0.44 ad=0.44 ps=4.08 pd=4.08
* 0.5 uA load
xm3 x3 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm3l x3 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42

* ---- output and power-down -----------------------------------------------------------------------------------
* trip is 1 when hot, forced to 0 with en low
xand x3 en vss vss vdd vdd trip sky130_fd_sc_hd__and2_1
* With en low the bias lines go to their off rails. ob is held low and x2 high, so that no stage is left
* half on with a floating gate; x3 is held low. The loop's mirror is held high and its output left alone,
* since mid and vocm keep its pair on: holding both ends would draw current through the pair.
xmoed ed en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmob ob enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmo2 x2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmo3 x3 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends kaht_tsd
