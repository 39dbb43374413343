* ==============================================================================
* kaht_amp_fb.spice
* C2 and resistive CM sense of the amplifier
* ==============================================================================
.subckt kaht_amp_fb vip vin outp outn scm vss

* ---- C2 ----------------------------------------------------------------------------------------------------
* 0.51 pF across each R2, 31 kHz closed-loop bandwidth
xc2p vip outn sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc2n vin outp sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ---- CM sense ----------------------------------------------------------------------------------------------
* 40 MOhm a side for the loop gain at ss_hot. Each string's body, the n-well under it, is tied to the output
* that drives the string, because its poly capacitance to a well on vss made the CM sense dip near 10 kHz.
xrsp0 outp rsp1 outp sky130_fd_pr__res_high_po w=0.35 l=4150
xrsp1 rsp1 rsp2 outp sky130_fd_pr__res_high_po w=0.35 l=4150
xrsp2 rsp2 rsp3 outp sky130_fd_pr__res_high_po w=0.35 l=4150
xrsp3 rsp3 rsp4 outp sky130_fd_pr__res_high_po w=0.35 l=4150
xrsp4 rsp4 rsp5 outp sky130_fd_pr__res_high_po w=0.35 l=4150
xrsp5 rsp5 rsp6 outp sky130_fd_pr__res_high_po w=0.35 l=4150
xrsp6 rsp6 rsp7 outp sky130_fd_pr__res_high_po w=0.35 l=4150
xrsp7 rsp7 rsp8 outp sky130_fd_pr__res_high_po w=0.35 l=4150
xrsp8 rsp8 rsp9 outp sky130_fd_pr__res_high_po w=0.35 l=4150
xrsp9 rsp9 scm outp sky130_fd_pr__res_high_po w=0.35 l=4150
xrsn0 outn rsn1 outn sky130_fd_pr__res_high_po w=0.35 l=4150
xrsn1 rsn1 rsn2 outn sky130_fd_pr__res_high_po w=0.35 l=4150
xrsn2 rsn2 rsn3 outn sky130_fd_pr__res_high_po w=0.35 l=4150
xrsn3 rsn3 rsn4 outn sky130_fd_pr__res_high_po w=0.35 l=4150
xrsn4 rsn4 rsn5 outn sky130_fd_pr__res_high_po w=0.35 l=4150
xrsn5 rsn5 rsn6 outn sky130_fd_pr__res_high_po w=0.35 l=4150
xrsn6 rsn6 rsn7 outn sky130_fd_pr__res_high_po w=0.35 l=4150
xrsn7 rsn7 rsn8 outn sky130_fd_pr__res_high_po w=0.35 l=4150
xrsn8 rsn8 rsn9 outn sky130_fd_pr__res_high_po w=0.35 l=4150
xrsn9 rsn9 scm outn sky130_fd_pr__res_high_po w=0.35 l=4150
* 0.51 pF across each string
xcsp outp scm sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcsn outn scm sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ---- estimated well junctions ------------------------------------------------------------------------------
* about 30000 um^2 and 700 um a well
cwsp outp vss 2.5p
cwsn outn vss 2.5p
.ends kaht_amp_fb
