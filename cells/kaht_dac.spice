* kaht_dac: the 6-bit current trim DAC of Kaht, sourcing into the amplifier's folding nodes fp and fn.
*
* Code c = b5..b0 (b5 the MSB). A unit whose bit is 1 sends I_u into fn, one whose bit is 0 into fp:
* I(fp) - I(fn) = (63 - 2c) I_u, one step 2 I_u, codes 31 and 32 average to zero. half high moves a half unit
* (I_u/2) from fn to fp: +I_u differential, half a step, with I(fp) + I(fn) unchanged.
* The input-referred step is 2 I_u / gm1 (gm1: one input device of kaht_amp, pfet_01v8_lvt w=400 l=0.5 nf=20
* at 25 uA of its vbp tail). gm1 moves with 1/T and process, so I_u is made from a replica of that device at
* its inversion level with a small fixed input difference V_x = idac x R_x: I_u ~ gm_rep V_x, and the step, in
* mV, follows V_x (process-flat: idac is a bandgap voltage over res_high_po) rather than gm1.
*
*   idac (10 uA) -> R_x (3.9 kOhm, V_x = 39.5 mV) -> R_cm (64 kOhm: gates at 0.64 V) -> vss
*   replica pair ma/mb (lvt w=480 l=6, the input device's current per square), tail 5 uA from vbp
*   dI = I_a - I_b: nc (copy of I_b) takes I_b out of the a side, nd takes the rest (about 1.75 uA)
*   no (3/8 of nd) sinks 0.375 dI from the unit master (8 units in a low-voltage-cascode diode) on vbu
*   units: a pfet_01v8 w=2 l=40 source on vbu, an lvt cascode on vbpc, an NMOS steering pair to fp or fn
* Top two bits unary (three segments of 16 units), b3..b0 binary (8, 4, 2, 1 units), decoded by the cell's
* own static gates. Every unit is its own instance, so each draws its own mismatch (common-centroid later).
* Current from vdd (idac's 10 uA apart): tail 5 + master 0.66 + 64 units x 82 nA = 11 uA at tt, 8.7-12.5 uA
* over the four corners (budget 15 uA).
* vbn and vbnc are not used by this cut (ports kept for the architecture's pin list).

.subckt kaht_dac vdd vss idac fp fn b5 b4 b3 b2 b1 b0 half vbp vbpc vbn vbnc

* ---- unit source: two pfet_01v8 w=2 l=20 in series (w=2 l=40 in effect; the kit's bins stop at l=20) -----
* About 90 nA at 0.2 V of overdrive. pfet_01v8's Avt is half that of lvt; at 80 um^2 a unit, sigma(I)/I is
* about 0.5%, 0.03 LSB at the 31-32 carry, where 31 units switch.
.subckt kaht_dac_src vdd vbu s
xs1 m vbu vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs2 s vbu m vdd sky130_fd_pr__pfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends kaht_dac_src

* ---- one unit: source on vbu, cascode on vbpc, steering on the cascode's drain side ---------------------------
* lvt w=0.42 l=0.5 cascode, as in each of the master's eight, so unit and master sources see the same drain
* voltage. NMOS switches: 1.3 V of gate drive on the 0.3 V folding node at 1.62 V; the off one has VDS about
* 0, so it leaks nothing, and the unit's current is the same whichever way it goes.
.subckt kaht_dac_unit vdd vss vbu vbpc fp fn selp seln
xs vdd vbu s kaht_dac_src
xc o vbpc s vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xp o selp fp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xn o seln fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
.ends kaht_dac_unit

* ---- half unit: two unit sources in series: about I_u/2 (0.53-0.54 I_u over the corners) ----------------
.subckt kaht_dac_halfu vdd vss vbu vbpc fp fn selp seln
xs1 vdd vbu s1 kaht_dac_src
xs2 s1 vbu s kaht_dac_src
xc o vbpc s vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xp o selp fp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xn o seln fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
.ends kaht_dac_halfu

* ---- static CMOS of kit transistors for the decoder (the inputs are static during a trial) --------------------
.subckt kaht_dac_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
.ends kaht_dac_inv

.subckt kaht_dac_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xna y a m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xnb m b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
.ends kaht_dac_nand2

.subckt kaht_dac_nor2 a b y vdd vss
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xpb y b m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
.ends kaht_dac_nor2


* ---- V_x: idac through R_x and R_cm, res_high_po W=0.35 as the reference's own resistor -----------------------
* R_x: five 19.7 kOhm units in parallel (3.9 kOhm; V_x = 39.5 mV at 10 uA): each unit's heads are 4% of it,
* and five units cut the 1% (1 sigma) mismatch of one to 0.45%. R_cm (64 kOhm) puts the gates at 0.64 V,
* inside the window that every corner leaves: the tail keeps 0.19 V over its Vdsat at ss_cold (1.62 V, VSG of
* the replica 0.63 V), the replica 0.23 V over its own at ff_hot (VSG 0.14 V against the 0.53 V of its NMOS
* loads). idac x R_x is the step's scale: idac's own mismatch error (1.5% sigma of idac/iref, from the bias
* block's one-mirror copy: docs/design-notes.md) goes one to one into the step.
xrx0 idac ga vss sky130_fd_pr__res_high_po w=0.35 l=18.8
xrx1 idac ga vss sky130_fd_pr__res_high_po w=0.35 l=18.8
xrx2 idac ga vss sky130_fd_pr__res_high_po w=0.35 l=18.8
xrx3 idac ga vss sky130_fd_pr__res_high_po w=0.35 l=18.8
xrx4 idac ga vss sky130_fd_pr__res_high_po w=0.35 l=18.8
xrcm ga vss vss sky130_fd_pr__res_high_po w=0.35 l=63.5

* ---- replica pair: the input device's current per square (25 uA per 800 squares), at L=6 --------------------
* w=480 l=6 (24 fingers of 20 um, as the input device's) at 2.5 uA a side: 80 squares. Its gm/Id follows that
* of the w=400 l=0.5 input device within about 3% over the four corners, and 2880 um^2 a side holds the
* pair's offset to 0.29 mV (1 sigma, the kit's lvt Avt of 10.9 mV um), 0.7% of V_x; an l=0.5 replica of the
* same current would be 2.4 mV. Body on the common source, as the input pair. ma, on the lower gate (ga),
* carries the larger current. About 25 pF of gate a side: ga settles with about 64 kOhm x 25 pF = 1.6 us.
xma da ga sr sr sky130_fd_pr__pfet_01v8_lvt w=480 l=6 nf=24 as=69.6 ad=69.6 ps=526.8 pd=526.8
xmb db idac sr sr sky130_fd_pr__pfet_01v8_lvt w=480 l=6 nf=24 as=69.6 ad=69.6 ps=526.8 pd=526.8
* tail: one 8 um finger of the amplifier's own tail (pfet_01v8 w=80 l=2 nf=10 on vbp), 5 uA: the replica's
* current follows the amplifier's over iref, process and the tail's own VDS. Not cascoded, as the amplifier's
* (a vbpc cascode would leave the pair no room at ss_cold).
xmt sr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* ---- dI = I_a - I_b: nb takes I_b, nc copies it out of the a side, nd carries the rest -----------------------
* nfet w=4 l=16 fingers, each its own instance (nf would change the model's stress terms between the groups).
* nb, nc and nd have eight each, as dI is close to I_b: da and db, and so the VDS of nb and nc and of ma and
* mb, stay within about 10 mV. At about 0.2 uA a finger: moderate inversion, VGS 0.53-0.66 V; sigma(I)/I of
* an eight-finger group about 0.2%.
xnb0 db db vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnb1 db db vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnb2 db db vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnb3 db db vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnb4 db db vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnb5 db db vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnb6 db db vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnb7 db db vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnc0 da db vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnc1 da db vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnc2 da db vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnc3 da db vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnc4 da db vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnc5 da db vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnc6 da db vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnc7 da db vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnd0 da da vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnd1 da da vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnd2 da da vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnd3 da da vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnd4 da da vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnd5 da da vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnd6 da da vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnd7 da da vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
* no: three of nd's fingers, 0.375 dI into the master of 8 units: I_u = 0.047 dI. Its drain (vbu) runs
* 0.33 V (ss_cold) to 0.95 V (ff_hot) against nd's 0.53-0.66 V, which moves I_u by -2% to +2% (no room for a
* cascode under vbu at ss_cold). With the replica's compression at ss_cold, the step per mV of V_x spans -1.4%
* (ss_cold) to +3.4% (ff_hot) about tt.
xno0 vbu da vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xno1 vbu da vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xno2 vbu da vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58

* ---- unit master: eight units' sources and cascodes, as separate copies of the unit's own devices, in a
* low-voltage-cascode diode (vbu on the cascodes' drain). vbu = vdd - VSG: 0.33 V at ss_cold, 0.2 V over no's
* Vdsat; the master's sources see the units' drain voltage, since their cascodes carry the same current each.
xpu0 vdd vbu pu0 kaht_dac_src
xpc0 vbu vbpc pu0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xpu1 vdd vbu pu1 kaht_dac_src
xpc1 vbu vbpc pu1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xpu2 vdd vbu pu2 kaht_dac_src
xpc2 vbu vbpc pu2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xpu3 vdd vbu pu3 kaht_dac_src
xpc3 vbu vbpc pu3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xpu4 vdd vbu pu4 kaht_dac_src
xpc4 vbu vbpc pu4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xpu5 vdd vbu pu5 kaht_dac_src
xpc5 vbu vbpc pu5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xpu6 vdd vbu pu6 kaht_dac_src
xpc6 vbu vbpc pu6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xpu7 vdd vbu pu7 kaht_dac_src
xpc7 vbu vbpc pu7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
* wire load: vbu and vbpc run along the 65-unit array (about 300 um of met1)
cwbu vbu vss 15f
cwbpc vbpc vss 15f
cwfp fp vss 15f
cwfn fn vss 15f

* ---- decoder: b5 b4 to a thermometer t1 t2 t3 (16 units each), b3..b0 buffered; true and complement --------
xi5 b5 t2b vdd vss kaht_dac_inv
xi5b t2b t2 vdd vss kaht_dac_inv
xo54 b5 b4 t1b vdd vss kaht_dac_nor2
xo54b t1b t1 vdd vss kaht_dac_inv
xa54 b5 b4 t3b vdd vss kaht_dac_nand2
xa54b t3b t3 vdd vss kaht_dac_inv
xi3 b3 n3 vdd vss kaht_dac_inv
xi3b n3 p3 vdd vss kaht_dac_inv
xi2 b2 n2 vdd vss kaht_dac_inv
xi2b n2 p2 vdd vss kaht_dac_inv
xi1 b1 n1 vdd vss kaht_dac_inv
xi1b n1 p1 vdd vss kaht_dac_inv
xi0 b0 n0 vdd vss kaht_dac_inv
xi0b n0 p0 vdd vss kaht_dac_inv
xih half hn vdd vss kaht_dac_inv
xihb hn hp vdd vss kaht_dac_inv

* ---- unit array: a unit goes to fn when its signal is 1 (selp = complement, seln = true) -------------------
* t1: 16 units
xut1_0 vdd vss vbu vbpc fp fn t1b t1 kaht_dac_unit
xut1_1 vdd vss vbu vbpc fp fn t1b t1 kaht_dac_unit
xut1_2 vdd vss vbu vbpc fp fn t1b t1 kaht_dac_unit
xut1_3 vdd vss vbu vbpc fp fn t1b t1 kaht_dac_unit
xut1_4 vdd vss vbu vbpc fp fn t1b t1 kaht_dac_unit
xut1_5 vdd vss vbu vbpc fp fn t1b t1 kaht_dac_unit
xut1_6 vdd vss vbu vbpc fp fn t1b t1 kaht_dac_unit
xut1_7 vdd vss vbu vbpc fp fn t1b t1 kaht_dac_unit
xut1_8 vdd vss vbu vbpc fp fn t1b t1 kaht_dac_unit
xut1_9 vdd vss vbu vbpc fp fn t1b t1 kaht_dac_unit
xut1_10 vdd vss vbu vbpc fp fn t1b t1 kaht_dac_unit
xut1_11 vdd vss vbu vbpc fp fn t1b t1 kaht_dac_unit
xut1_12 vdd vss vbu vbpc fp fn t1b t1 kaht_dac_unit
xut1_13 vdd vss vbu vbpc fp fn t1b t1 kaht_dac_unit
xut1_14 vdd vss vbu vbpc fp fn t1b t1 kaht_dac_unit
xut1_15 vdd vss vbu vbpc fp fn t1b t1 kaht_dac_unit
* t2: 16 units
xut2_0 vdd vss vbu vbpc fp fn t2b t2 kaht_dac_unit
xut2_1 vdd vss vbu vbpc fp fn t2b t2 kaht_dac_unit
xut2_2 vdd vss vbu vbpc fp fn t2b t2 kaht_dac_unit
xut2_3 vdd vss vbu vbpc fp fn t2b t2 kaht_dac_unit
xut2_4 vdd vss vbu vbpc fp fn t2b t2 kaht_dac_unit
xut2_5 vdd vss vbu vbpc fp fn t2b t2 kaht_dac_unit
xut2_6 vdd vss vbu vbpc fp fn t2b t2 kaht_dac_unit
xut2_7 vdd vss vbu vbpc fp fn t2b t2 kaht_dac_unit
xut2_8 vdd vss vbu vbpc fp fn t2b t2 kaht_dac_unit
xut2_9 vdd vss vbu vbpc fp fn t2b t2 kaht_dac_unit
xut2_10 vdd vss vbu vbpc fp fn t2b t2 kaht_dac_unit
xut2_11 vdd vss vbu vbpc fp fn t2b t2 kaht_dac_unit
xut2_12 vdd vss vbu vbpc fp fn t2b t2 kaht_dac_unit
xut2_13 vdd vss vbu vbpc fp fn t2b t2 kaht_dac_unit
xut2_14 vdd vss vbu vbpc fp fn t2b t2 kaht_dac_unit
xut2_15 vdd vss vbu vbpc fp fn t2b t2 kaht_dac_unit
* t3: 16 units
xut3_0 vdd vss vbu vbpc fp fn t3b t3 kaht_dac_unit
xut3_1 vdd vss vbu vbpc fp fn t3b t3 kaht_dac_unit
xut3_2 vdd vss vbu vbpc fp fn t3b t3 kaht_dac_unit
xut3_3 vdd vss vbu vbpc fp fn t3b t3 kaht_dac_unit
xut3_4 vdd vss vbu vbpc fp fn t3b t3 kaht_dac_unit
xut3_5 vdd vss vbu vbpc fp fn t3b t3 kaht_dac_unit
xut3_6 vdd vss vbu vbpc fp fn t3b t3 kaht_dac_unit
xut3_7 vdd vss vbu vbpc fp fn t3b t3 kaht_dac_unit
xut3_8 vdd vss vbu vbpc fp fn t3b t3 kaht_dac_unit
xut3_9 vdd vss vbu vbpc fp fn t3b t3 kaht_dac_unit
xut3_10 vdd vss vbu vbpc fp fn t3b t3 kaht_dac_unit
xut3_11 vdd vss vbu vbpc fp fn t3b t3 kaht_dac_unit
xut3_12 vdd vss vbu vbpc fp fn t3b t3 kaht_dac_unit
xut3_13 vdd vss vbu vbpc fp fn t3b t3 kaht_dac_unit
xut3_14 vdd vss vbu vbpc fp fn t3b t3 kaht_dac_unit
xut3_15 vdd vss vbu vbpc fp fn t3b t3 kaht_dac_unit
* b3: 8 units
xub3_0 vdd vss vbu vbpc fp fn n3 p3 kaht_dac_unit
xub3_1 vdd vss vbu vbpc fp fn n3 p3 kaht_dac_unit
xub3_2 vdd vss vbu vbpc fp fn n3 p3 kaht_dac_unit
xub3_3 vdd vss vbu vbpc fp fn n3 p3 kaht_dac_unit
xub3_4 vdd vss vbu vbpc fp fn n3 p3 kaht_dac_unit
xub3_5 vdd vss vbu vbpc fp fn n3 p3 kaht_dac_unit
xub3_6 vdd vss vbu vbpc fp fn n3 p3 kaht_dac_unit
xub3_7 vdd vss vbu vbpc fp fn n3 p3 kaht_dac_unit
* b2: 4 units
xub2_0 vdd vss vbu vbpc fp fn n2 p2 kaht_dac_unit
xub2_1 vdd vss vbu vbpc fp fn n2 p2 kaht_dac_unit
xub2_2 vdd vss vbu vbpc fp fn n2 p2 kaht_dac_unit
xub2_3 vdd vss vbu vbpc fp fn n2 p2 kaht_dac_unit
* b1: 2 units
xub1_0 vdd vss vbu vbpc fp fn n1 p1 kaht_dac_unit
xub1_1 vdd vss vbu vbpc fp fn n1 p1 kaht_dac_unit
* b0: 1 unit
xub0_0 vdd vss vbu vbpc fp fn n0 p0 kaht_dac_unit
* half step: ha always into fp, hb into fp while half is high, into fn while low
xha vdd vss vbu vbpc fp fn vdd vss kaht_dac_halfu
xhb vdd vss vbu vbpc fp fn hp hn kaht_dac_halfu
.ends kaht_dac
