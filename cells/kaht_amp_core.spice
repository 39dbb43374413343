* ==============================================================================
* kaht_amp_core.spice
* Folded-cascode amplifier core, every transistor
* ==============================================================================
.subckt kaht_amp_core vdd vss vip vin outp outn fp fn vbp vbpc scm vocm

* ---- tail --------------------------------------------------------------------------------------------------
* 50 uA, five vbp units in 8 um fingers, 60 mV over Vdsat at ss_cold
xmt cs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=10 as=13.92 ad=11.6 ps=99.48 pd=82.9

* ---- input pair --------------------------------------------------------------------------------------------
* the DAC's contract, 25 uA each, n-well on the common source
xmip fn vip cs cs sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=20 as=63.8 ad=58 ps=446.4 pd=405.8
xmin fp vin cs cs sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=20 as=63.8 ad=58 ps=446.4 pd=405.8

* ---- folding sinks -----------------------------------------------------------------------------------------
* 22.5 uA fixed a side, fifteen 1.5 uA units at L=2 for a small copy error
xmsp fp nsb vss vss sky130_fd_pr__nfet_01v8 w=90 l=2 nf=15 as=13.92 ad=13.92 ps=100.6 pd=100.6
xmsn fn nsb vss vss sky130_fd_pr__nfet_01v8 w=90 l=2 nf=15 as=13.92 ad=13.92 ps=100.6 pd=100.6
* local sink bias, a cascoded 3 uA copy into two units
xmbp bp1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmbc nsb vbpc bp1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmsd nsb nsb vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58

* ---- regulated NMOS cascodes -------------------------------------------------------------------------------
* 5 uA a side, W/L = 12
xmcp outp yp fp vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58
xmcn outn yn fn vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58
* boosters, W/L = 40 in weak inversion, short for a small gate on the folding node
xmgp yp fp vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 as=5.8 ad=2.9 ps=41.16 pd=20.58
xmgn yn fn vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 as=5.8 ad=2.9 ps=41.16 pd=20.58
* booster loads, about 0.5 uA
xmlp yp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmln yn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ---- PMOS current sources ----------------------------------------------------------------------------------
* 5 uA a side, one 8 um finger of vbp
xmpp xp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmpn xn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
* lvt cascodes, L=2 for gain, W/L = 48 for the sources' 0.3 V
xmqp outp vbpc xp vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=6 as=18.56 ad=13.92 ps=130.3 pd=97.74
xmqn outn vbpc xn vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=6 as=18.56 ad=13.92 ps=130.3 pd=97.74

* ---- CMFB error amplifier ----------------------------------------------------------------------------------
* 3 uA tail, one 4 um finger of vbp
xmet ccs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* W/L = 32 at L=0.5 for the tail's headroom at ss_cold
xme1 ncd scm ccs ccs sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58
xme2 ncm vocm ccs ccs sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58
* diode loads, narrow for the ncm pole near 20 MHz
xmed1 ncd ncd vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmed2 ncm ncm vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
* controlled sinks, nine times the diode, 11-15 uA a side
xmcsp fp ncm vss vss sky130_fd_pr__nfet_01v8 w=27 l=1 nf=9 as=4.35 ad=4.35 ps=32.9 pd=32.9
xmcsn fn ncm vss vss sky130_fd_pr__nfet_01v8 w=27 l=1 nf=9 as=4.35 ad=4.35 ps=32.9 pd=32.9
.ends kaht_amp_core
