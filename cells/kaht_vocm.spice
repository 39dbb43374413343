* ==============================================================================
* kaht_vocm.spice
* Output common-mode reference, half the supply
* ==============================================================================
.subckt kaht_vocm vdd vss vocm
* vdd/2 from two 4.9 MOhm strings, 0.18 uA
xrv0 vdd rv1 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrv1 rv1 rv2 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrv2 rv2 rv3 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrv3 rv3 rv4 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrv4 rv4 vocm vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrv5 vocm rv6 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrv6 rv6 rv7 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrv7 rv7 rv8 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrv8 rv8 rv9 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrv9 rv9 vss vss sky130_fd_pr__res_high_po w=0.35 l=1000
* 0.2 pF to each rail
xcvh vdd vocm sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcvl vocm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends kaht_vocm
