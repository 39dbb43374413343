* ==============================================================================
* kaht_cmp.spice
* Calibration comparator: two preamplifier stages, StrongARM, SR latch
* ==============================================================================
.subckt kaht_cmp vdd vss inp inn clk q vbn vbnc

* ---- stage 1 ---------------------------------------------------------------------------------------------
* 10 uA sink, uncascoded: the pair's source sits at 0.22 V at ss_cold, room for one device only
xm1t s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
* pair: 250 um^2 a side for 0.3 mV of offset (1 sigma); weak inversion at 5 uA
xm1a o1n inp s1 vss sky130_fd_pr__nfet_01v8 w=250 l=1 nf=50 as=72.5 ad=72.5 ps=500.58 pd=500.58
xm1b o1p inn s1 vss sky130_fd_pr__nfet_01v8 w=250 l=1 nf=50 as=72.5 ad=72.5 ps=500.58 pd=500.58
* estimated wire loads
cws1 s1 vss 5f
cwo1a o1n vss 5f
cwo1b o1p vss 5f
* loads: 66 kOhm (I x R = 0.33 V); wide units for 0.06 mV of input-referred mismatch
xr1a0 vdd r1a1 vss sky130_fd_pr__res_high_po w=1.41 l=70.3
xr1a1 r1a1 r1a2 vss sky130_fd_pr__res_high_po w=1.41 l=70.3
xr1a2 r1a2 r1a3 vss sky130_fd_pr__res_high_po w=1.41 l=70.3
xr1a3 r1a3 o1n vss sky130_fd_pr__res_high_po w=1.41 l=70.3
xr1b0 vdd r1b1 vss sky130_fd_pr__res_high_po w=1.41 l=70.3
xr1b1 r1b1 r1b2 vss sky130_fd_pr__res_high_po w=1.41 l=70.3
xr1b2 r1b2 r1b3 vss sky130_fd_pr__res_high_po w=1.41 l=70.3
xr1b3 r1b3 o1p vss sky130_fd_pr__res_high_po w=1.41 l=70.3

* ---- stage 2 ---------------------------------------------------------------------------------------------
* 5 uA sink, cascoded: the input CM at vdd - 0.3 V leaves room
xm2t t2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm2c s2 vbnc t2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* pair: 60 um^2 a side, its 0.6 mV divided by stage 1's gain
xm2a o2n o1p s2 vss sky130_fd_pr__nfet_01v8 w=40 l=1.5 nf=8 as=11.6 ad=11.6 ps=80.58 pd=80.58
xm2b o2p o1n s2 vss sky130_fd_pr__nfet_01v8 w=40 l=1.5 nf=8 as=11.6 ad=11.6 ps=80.58 pd=80.58
* loads: 132 kOhm (I x R = 0.33 V), output CM about vdd - 0.3 V for the StrongARM
xr2a0 vdd r2a1 vss sky130_fd_pr__res_high_po w=0.69 l=68.8
xr2a1 r2a1 r2a2 vss sky130_fd_pr__res_high_po w=0.69 l=68.8
xr2a2 r2a2 r2a3 vss sky130_fd_pr__res_high_po w=0.69 l=68.8
xr2a3 r2a3 o2n vss sky130_fd_pr__res_high_po w=0.69 l=68.8
xr2b0 vdd r2b1 vss sky130_fd_pr__res_high_po w=0.69 l=68.8
xr2b1 r2b1 r2b2 vss sky130_fd_pr__res_high_po w=0.69 l=68.8
xr2b2 r2b2 r2b3 vss sky130_fd_pr__res_high_po w=0.69 l=68.8
xr2b3 r2b3 o2p vss sky130_fd_pr__res_high_po w=0.69 l=68.8
* 200 fF a side takes the StrongARM's kickback (0.4 V without, 60 mV with) and bands the noise to 5 MHz
xc2a o2n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2b o2p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---- StrongARM latch ------------------------------------------------------------------------------------
* The tail is a weak 0.5/2 switch on purpose: a strong one resolves in 0.3 ns, kicks back harder, and gives
* decisions that ngspice's time-step control gets wrong near threshold.
xm3t tl clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58
* pair: 3 um^2 a side, its 2.7 mV divided by the preamplifier's gain
xm3a pa o2p tl vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 as=1.74 ad=1.74 ps=12.58 pd=12.58
xm3b pb o2n tl vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 as=1.74 ad=1.74 ps=12.58 pd=12.58
* cross-coupled inverters
xm4a la lb pa vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm4b lb la pb vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm5a la lb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm5b lb la vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
* precharge
xm6a la clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm6b lb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm6c pa clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm6d pb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ---- output inverters and NOR SR latch -------------------------------------------------------------------
* One equal inverter on each of la and lb, so that the stored bit never loads them unequally.
xm7a sa la vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm7b sa la vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xm8a sb lb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm8b sb lb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* SR latch
xm9a n9 sb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm9b sq sqb n9 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm9c sq sb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xm9d sq sqb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xm10a n10 sa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm10b sqb sq n10 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm10c sqb sa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xm10d sqb sq vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* output, with a like dummy on sq
xm11a q sqb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm11b q sqb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm11c qd sq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm11d qd sq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends kaht_cmp
