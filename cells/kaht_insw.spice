* ==============================================================================
* kaht_insw.spice
* Input switches between the emitters and R1
* ==============================================================================
.subckt kaht_insw vdd vss cal e1 e8 sp sn

* ---- switches ----------------------------------------------------------------------------------------------
* Three equal nfet_01v8_lvt devices, each with its body on the emitter side (p-well in deep n-well): with the
* body on vss the threshold rises about 0.2 V and Ron passes 1 kOhm at ss_cold.
* always on, gate on vdd
xs1 e1 vdd sp e1 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 as=2.9 ad=2.9 ps=31.6 pd=31.6
* run: on while cal is low
xs8 e8 calb sn e8 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 as=2.9 ad=2.9 ps=31.6 pd=31.6
* calibration: on while cal is high
xsc e1 cal sn e1 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 as=2.9 ad=2.9 ps=31.6 pd=31.6

* ---- cal inverter ------------------------------------------------------------------------------------------
xinvp calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinvn calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

.ends kaht_insw
