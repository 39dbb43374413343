* kaht_cmp: the calibration comparator. Two resistively loaded preamplifier stages, an NMOS StrongARM latch
* and an SR latch holding q.
*
* inp/inn: the amplifier's outputs (outp/outn), common mode vdd/2 (0.81-0.99 V). In calibration the
* differential input is 11 x (offset + trim), a few tenths of a mV to about +/-150 mV; in run mode up to
* +/-0.72 V, unclocked (clk low), where the cell only hangs its gate capacitance on the amplifier.
* clk: from the controller through a kit hd buffer; high evaluates, low precharges. q = 1 when inp > inn,
* set a few ns after the rising edge and held while clk is low.
* vbn/vbnc: kaht_bias's NMOS sink gate (nfet_01v8 L=2, 10 uA per 4 um) and its cascode gate (L=0.5, 10 uA
* per 4 um). vbn follows iref = bandgap / R(res_high_po), so the loads' I x R holds across the resistor's
* corner and temperature; the gain then follows only gm/I, i.e. 1/(n kT/q) in weak inversion.
*
* Gain: each stage A = (gm/I) x (I x R). I x R is 0.33 V by design (0.30 V on kaht_bias's vbn, whose copy
* into an uncascoded sink runs about 8% low); gm/I of a wide nfet_01v8 in weak inversion is about 25 /V at
* 27 C and 20 /V at 125 C (n about 1.5), so a stage gives about 7.5 at 27 C and 6 at 125 C, and two >= 20 at
* every corner. One stage would need I x R >= 0.9 V.
* Offset: the first pair dominates. sky130 nfet_01v8 mismatch is 3.36 mV um in VT only (continuous models),
* so sigma(pair) = 4.75 mV um / sqrt(W L); W L = 250 um^2 gives 0.30 mV. nfet_01v8 rather than the lvt
* device: the lvt's VT mismatch is 5.46 mV um, which needs 2.6 x the area (and input capacitance).
* Load mismatch: 2.06 % um / sqrt(W L) a resistor, times I/gm (about 40 mV): 0.06 mV for stage 1.
* Stage 2 and the latch are divided by the gain before them.
* Input capacitance: the pair's area, which the offset sets, costs about 1.5 pF a side for a differential
* input (0.9 pF gate, 0.5 pF Miller on Cgd) and 0.43 pF for a common-mode one. Kickback at the pins through
* 10 kOhm is about 2 uV differential and 50 uV common mode.
* Static current: 10 uA (stage 1) + 5 uA (stage 2) at the contract's density; the latches draw only while
* switching.
*
* Junction areas: as = ad = W x 0.29 um^2, ps = pd = 2 (W + 0.29) um (W the total width).
.subckt kaht_cmp vdd vss inp inn clk q vbn vbnc

* ---- Stage 1: nfet_01v8 pair on a 10 uA sink, 66 kOhm res_high_po loads -----------------------------------
* Sink: 4 um at L=2 on vbn = 10 uA (the bias contract). No cascode: at ss_cold the input CM is 0.81 V and the
* pair's source sits at 0.22 V, against the sink's Vdsat of 0.15 V: room for one L=2 device, not a cascode.
xm1t s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
* Pair: W/L = 250/1 at 5 uA a side is deep in weak inversion (VGS about 0.12 V below VT, gm/I near
* 1/(n Ut)); W L = 250 um^2 for offset (0.31 mV by Pelgrom; the preamp measures 0.35 mV, 1 sigma, over 60
* samples, loads and stage 2 included). L=1 rather than 2 at the same area: 6% more gm/I
* and a source 30 mV higher, for a like input capacitance. One instance a side, each its own mismatch draw.
xm1a o1n inp s1 vss sky130_fd_pr__nfet_01v8 w=250 l=1 nf=50 as=72.5 ad=72.5 ps=500.58 pd=500.58
xm1b o1p inn s1 vss sky130_fd_pr__nfet_01v8 w=250 l=1 nf=50 as=72.5 ad=72.5 ps=500.58 pd=500.58
* estimated wire loads: the pair's 50 fingers a side span about 60 um (met1, s1 and both drains)
cws1 s1 vss 5f
cwo1a o1n vss 5f
cwo1b o1p vss 5f
* Loads: 66 kOhm a side (5 uA x 66 kOhm = 0.33 V), four W=1.41 units of 16.5 kOhm in series; W L = 397 um^2
* a side keeps the load mismatch at 0.15 % (0.06 mV at the input).
xr1a0 vdd r1a1 vss sky130_fd_pr__res_high_po w=1.41 l=70.3
xr1a1 r1a1 r1a2 vss sky130_fd_pr__res_high_po w=1.41 l=70.3
xr1a2 r1a2 r1a3 vss sky130_fd_pr__res_high_po w=1.41 l=70.3
xr1a3 r1a3 o1n vss sky130_fd_pr__res_high_po w=1.41 l=70.3
xr1b0 vdd r1b1 vss sky130_fd_pr__res_high_po w=1.41 l=70.3
xr1b1 r1b1 r1b2 vss sky130_fd_pr__res_high_po w=1.41 l=70.3
xr1b2 r1b2 r1b3 vss sky130_fd_pr__res_high_po w=1.41 l=70.3
xr1b3 r1b3 o1p vss sky130_fd_pr__res_high_po w=1.41 l=70.3

* ---- Stage 2: nfet_01v8 pair on a cascoded 5 uA sink, 132 kOhm loads --------------------------------------
* Input CM is vdd - 0.3 V, so the sink can be cascoded (vbnc): its current then ignores the CM and supply.
xm2t t2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm2c s2 vbnc t2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* Pair: W/L = 40/1.5 at 2.5 uA a side, weak inversion; W L = 60 um^2 (0.61 mV, /7 at the input).
xm2a o2n o1p s2 vss sky130_fd_pr__nfet_01v8 w=40 l=1.5 nf=8 as=11.6 ad=11.6 ps=80.58 pd=80.58
xm2b o2p o1n s2 vss sky130_fd_pr__nfet_01v8 w=40 l=1.5 nf=8 as=11.6 ad=11.6 ps=80.58 pd=80.58
* Loads: 132 kOhm a side (2.5 uA x 132 kOhm = 0.33 V): output CM about vdd - 0.3 V for the StrongARM.
* Four W=0.69 units of 33 kOhm: their mismatch is divided by stage 1's gain.
xr2a0 vdd r2a1 vss sky130_fd_pr__res_high_po w=0.69 l=68.8
xr2a1 r2a1 r2a2 vss sky130_fd_pr__res_high_po w=0.69 l=68.8
xr2a2 r2a2 r2a3 vss sky130_fd_pr__res_high_po w=0.69 l=68.8
xr2a3 r2a3 o2n vss sky130_fd_pr__res_high_po w=0.69 l=68.8
xr2b0 vdd r2b1 vss sky130_fd_pr__res_high_po w=0.69 l=68.8
xr2b1 r2b1 r2b2 vss sky130_fd_pr__res_high_po w=0.69 l=68.8
xr2b2 r2b2 r2b3 vss sky130_fd_pr__res_high_po w=0.69 l=68.8
xr2b3 r2b3 o2p vss sky130_fd_pr__res_high_po w=0.69 l=68.8
* 200 fF MIM on each output: soaks up the StrongARM's kickback (its internal nodes swing 1.8 V in 1 ns next
* to 132 kOhm nodes: 0.4 V of kickback without, 60 mV with) and sets stage 2's bandwidth near 5 MHz, which
* also limits the noise that the latch samples.
xc2a o2n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2b o2p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---- StrongARM latch --------------------------------------------------------------------------------------
* clk low: tail off, la/lb and the pair's drains pa/pb precharged to vdd. clk high: the pair integrates,
* the cross-coupled inverters regenerate; the side whose gate is higher falls: la falls when o2p > o2n,
* i.e. when inp > inn. Speed is not an issue (1 us budget), so the pair is sized for offset: W L = 3 um^2
* a side (sigma 2.7 mV, divided by the preamp gain of 35-65).
* Tail: W/L = 0.5/2, a weak switch (about 20 uA on): the pair integrates for about 1 ns before the latch
* regenerates, which the 1 us budget affords. A strong tail (4/0.15) resolves in 0.3 ns: less integration,
* more kickback, and decisions that ngspice's default time-step control gets wrong near threshold.
xm3t tl clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58
xm3a pa o2p tl vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 as=1.74 ad=1.74 ps=12.58 pd=12.58
xm3b pb o2n tl vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 as=1.74 ad=1.74 ps=12.58 pd=12.58
* Cross-coupled inverters (la, lb).
xm4a la lb pa vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm4b lb la pb vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm5a la lb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm5b lb la vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
* Precharge switches on la, lb, pa, pb.
xm6a la clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm6b lb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm6c pa clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm6d pb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ---- Output inverters and NOR SR latch ---------------------------------------------------------------
* la and lb each drive one identical inverter, whose input load does not depend on the latch's state (a NAND
* latch hung on la/lb directly loads them unequally with the stored bit and gives the StrongARM hysteresis).
* sa = not la, sb = not lb: both low while precharged; sa goes high when inp > inn.
xm7a sa la vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm7b sa la vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xm8a sb lb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm8b sb lb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* NOR SR latch: sq = nor(sb, sqb), sqb = nor(sa, sq). sa high sets sq, sb high resets it, both low hold.
xm9a n9 sb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm9b sq sqb n9 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm9c sq sb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xm9d sq sqb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xm10a n10 sa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm10b sqb sq n10 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm10c sqb sa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xm10d sqb sq vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* Output: q = not sqb through an inverter, and a like dummy on sq, so the port's load never unbalances the
* latch.
xm11a q sqb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm11b q sqb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm11c qd sq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm11d qd sq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends kaht_cmp
