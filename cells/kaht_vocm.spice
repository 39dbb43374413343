* ==============================================================================
* kaht_vocm.spice
* Output common-mode reference, half the supply
* ==============================================================================
.subckt kaht_vocm vdd vss vocm
* vdd/2 from two 1.25 MOhm strings, 0.72 uA at 1.8 V. It drives gates only, and 2.5 MOhm keeps the standby
* current under 1 uA without an en switch.
xrv0 vdd rv1 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrv1 rv1 rv2 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrv2 rv2 rv3 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrv3 rv3 rv4 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrv4 rv4 vocm vss sky130_fd_pr__res_high_po w=0.35 l=250
xrv5 vocm rv6 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrv6 rv6 rv7 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrv7 rv7 rv8 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrv8 rv8 rv9 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrv9 rv9 vss vss sky130_fd_pr__res_high_po w=0.35 l=250
* 0.2 pF to each rail
xcvh vdd vocm sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcvl vocm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends kaht_vocm
