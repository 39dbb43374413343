* kaht_insw: the input switches between the PNP emitters and the feedback resistors' R1 ends.
*   e1 - sp: always on (it matches the other two in the signal path)
*   e8 - sn: on in run (cal low)
*   e1 - sn: on in calibration (cal high): both R1 ends on e1, so the amplifier sees zero input
* Three equal nfet_01v8_lvt switches, each with its body on the emitter side, so that no body effect adds to
* its threshold: at ss_cold the emitter sits at 0.86 V and a 1.62 V gate leaves 0.76 V of VGS against an lvt
* threshold of about 0.5 V, where a standard nfet_01v8 with its body on vss (0.8-0.93 V with body effect)
* would be off, and a pfet_01v8 (|VT| over 1.1 V) would be too [R4]. The body is a p-well in deep n-well
* (the deep n-well on vdd). W/L = 20/0.5 gives Ron of a few hundred Ohm, about 0.05% of R1 (1 MOhm).
* The switches carry only R1's current (a few tens of nA), so Ron's drop is microvolts.
* cal comes from the controller through a kit buffer; the run switch's gate is its complement, from this
* cell's own inverter.
.subckt kaht_insw vdd vss cal e1 e8 sp sn
* always-on switch, gate on vdd
xs1 e1 vdd sp e1 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 as=2.9 ad=2.9 ps=31.6 pd=31.6
* run switch: on while cal is low
xs8 e8 calb sn e8 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 as=2.9 ad=2.9 ps=31.6 pd=31.6
* calibration switch: on while cal is high
xsc e1 cal sn e1 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 as=2.9 ad=2.9 ps=31.6 pd=31.6
* inverter for calb: minimum-size standard devices, it drives one gate (about 20 fF)
xinvp calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinvn calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* estimated wire loads: sp and sn run from the PNP array to the resistor array (about 100 um of met1)
cwsp sp vss 4f
cwsn sn vss 4f
.ends kaht_insw
