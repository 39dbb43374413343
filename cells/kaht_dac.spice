* ==============================================================================
* kaht_dac.spice
* 6-bit replica-biased current trim DAC into the folding nodes
* ==============================================================================
.subckt kaht_dac vdd vss idac fp fn b5 b4 b3 b2 b1 b0 half vbp vbpc vbn vbnc

* ---- unit source -----------------------------------------------------------------------------------------
* Two w=2 l=20 in series, since the kit's bins stop at l=20; 80 um^2 for 0.5% (1 sigma) a unit.
.subckt kaht_dac_src vdd vbu s
xs1 m vbu vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs2 s vbu m vdd sky130_fd_pr__pfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends kaht_dac_src

* ---- unit --------------------------------------------------------------------------------------------------
* cascode as in the master, so that unit and master sources see one drain voltage
.subckt kaht_dac_unit vdd vss vbu vbpc fp fn selp seln
xs vdd vbu s kaht_dac_src
xc o vbpc s vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xp o selp fp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xn o seln fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
.ends kaht_dac_unit

* ---- half unit -------------------------------------------------------------------------------------------
* two unit sources in series: 0.53-0.54 I_u over the corners
.subckt kaht_dac_halfu vdd vss vbu vbpc fp fn selp seln
xs1 vdd vbu s1 kaht_dac_src
xs2 s1 vbu s kaht_dac_src
xc o vbpc s vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xp o selp fp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xn o seln fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
.ends kaht_dac_halfu

* ---- decoder gates ---------------------------------------------------------------------------------------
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


* ---- V_x -------------------------------------------------------------------------------------------------
* R_x: five units in parallel, 3.9 kOhm, V_x = 39.5 mV at 10 uA; mismatch 0.45% (1 sigma)
xrx0 idac ga vss sky130_fd_pr__res_high_po w=0.35 l=18.8
xrx1 idac ga vss sky130_fd_pr__res_high_po w=0.35 l=18.8
xrx2 idac ga vss sky130_fd_pr__res_high_po w=0.35 l=18.8
xrx3 idac ga vss sky130_fd_pr__res_high_po w=0.35 l=18.8
xrx4 idac ga vss sky130_fd_pr__res_high_po w=0.35 l=18.8
* R_cm: the replica gates at 0.64 V, the one window that ss_cold and ff_hot both leave
xrcm ga vss vss sky130_fd_pr__res_high_po w=0.35 l=63.5

* ---- replica pair ----------------------------------------------------------------------------------------
* The input device's current per square at l=6: gm/Id tracks it within 3%, offset 0.29 mV (0.7% of V_x).
xma da ga sr sr sky130_fd_pr__pfet_01v8_lvt w=480 l=6 nf=24 as=69.6 ad=69.6 ps=526.8 pd=526.8
xmb db idac sr sr sky130_fd_pr__pfet_01v8_lvt w=480 l=6 nf=24 as=69.6 ad=69.6 ps=526.8 pd=526.8
* tail: one finger of the amplifier's own tail, so that the replica follows it; uncascoded for ss_cold
xmt sr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* ---- difference current dI = I_a - I_b ------------------------------------------------------------------
* Single-finger instances, eight a group, so that da and db stay within 10 mV; nf would change the stress
* terms between the groups.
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
* 3/8 of dI into the master: I_u = 0.047 dI; no room for a cascode under vbu at ss_cold
xno0 vbu da vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xno1 vbu da vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xno2 vbu da vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58

* ---- unit master: eight unit copies in a low-voltage-cascode diode ---------------------------------------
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
* estimated wire loads
cwbu vbu vss 15f
cwbpc vbpc vss 15f
cwfp fp vss 15f
cwfn fn vss 15f

* ---- decoder: b5 b4 to thermometer, b3..b0 buffered ------------------------------------------------------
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

* ---- unit array: a unit whose bit is 1 goes to fn ----------------------------------------------------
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
* half step
xha vdd vss vbu vbpc fp fn vdd vss kaht_dac_halfu
xhb vdd vss vbu vbpc fp fn hp hn kaht_dac_halfu
.ends kaht_dac
