* ==============================================================================
* kaht_amp_fb.spice
* C2 and the gate-loading CM sense of the amplifier
* ==============================================================================
.subckt kaht_amp_fb vdd vss vip vin outp outn vocm vbn scm sref

* ---- C2 ----------------------------------------------------------------------------------------------------
* 0.51 pF across each R2, 31 kHz closed-loop bandwidth
xc2p vip outn sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc2n vin outp sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ---- followers ---------------------------------------------------------------------------------------------
* Native, 1 uA, VGS +0.12 V (ss_cold) to -0.02 V (ss_hot), so the low sink and the high follower stay saturated.
* L = 0.6 and four units a follower, each its own instance as drawn, for a low reference and a small CM spread.
* xfr gives sref the same VGS and body effect.
xfp0 vdd outp fsp vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfp1 vdd outp fsp vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfp2 vdd outp fsp vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfp3 vdd outp fsp vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfn0 vdd outn fsn vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfn1 vdd outn fsn vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfn2 vdd outn fsn vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfn3 vdd outn fsn vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfr0 vdd vocm sref vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfr1 vdd vocm sref vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfr2 vdd vocm sref vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfr3 vdd vocm sref vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ---- sinks -------------------------------------------------------------------------------------------------
* 1 uA each, a fifth of vbn's unit
xkp fsp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkn fsn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkr sref vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ---- divider -----------------------------------------------------------------------------------------------
* 1 MOhm a side, so the low follower keeps about two thirds of its current at 0.8 V differential
xrdp0 fsp rdp_1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrdp1 rdp_1 rdp_2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrdp2 rdp_2 rdp_3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrdp3 rdp_3 rdp_4 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrdp4 rdp_4 rdp_5 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrdp5 rdp_5 rdp_6 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrdp6 rdp_6 rdp_7 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrdp7 rdp_7 rdp_8 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrdp8 rdp_8 rdp_9 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrdp9 rdp_9 scm vss sky130_fd_pr__res_high_po w=0.35 l=100
xrdn0 fsn rdn_1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrdn1 rdn_1 rdn_2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrdn2 rdn_2 rdn_3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrdn3 rdn_3 rdn_4 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrdn4 rdn_4 rdn_5 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrdn5 rdn_5 rdn_6 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrdn6 rdn_6 rdn_7 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrdn7 rdn_7 rdn_8 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrdn8 rdn_8 rdn_9 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrdn9 rdn_9 scm vss sky130_fd_pr__res_high_po w=0.35 l=100
* 0.25 pF across each half against the divider's pole
xcdp scm fsp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcdn scm fsn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends kaht_amp_fb
