* kaht_amp: the folded-cascode fully differential amplifier of Kaht, with continuous-time resistive CMFB.
*
* vip is the + input: open loop, outp - outn = +A (vip - vin). In the sensor R2 runs from vip to outn and from
* vin to outp (cells/kaht_rfb.spice), so each side inverts. fp is the folding node of the outp branch (drain of
* the vin device), fn that of the outn branch (drain of the vip device): a current into fp raises outp - outn
* as a positive input does, I(fp) - I(fn) = gm1 (vip - vin). The trim DAC sources up to about 7.5 uA in all
* into fp and fn; the folding nodes sit at 0.26-0.46 V (the boosters' VGS, below).
* Bias (cells/kaht_bias.spice): vbp gates pfet_01v8 L=2 at 10 uA per 16 um, vbpc the lvt cascodes (source
* device's drain 0.3 V below vdd). vbn and vbnc are ports of the plan but not used: see the sinks.
*
* Why this shape (figures from benches/amp.spice and benches/loop.spice):
* - The input device is the DAC's contract: one pfet_01v8_lvt w=400 l=0.5 nf=20 at 25 uA, n-well on the
*   common source. Its gds is about 20 uS (ro 40-55 kOhm), so each folding node sees about 40 kOhm, and a
*   plain NMOS cascode (gm ro about 180) would give only 7 MOhm against the 30-60 MOhm that a loop gain of
*   220 needs beside R1 + R2 and the CM-sense load. So each NMOS cascode is regulated by a one-transistor
*   booster (nfet_01v8_lvt, gain about 70), for about 500 MOhm on that side. The folding node then sits at
*   the booster's VGS (0.26-0.46 V): low enough for the outputs to reach 0.45 V at ss_hot, high enough for
*   the sinks.
* - The PMOS cascodes are lvt L=2 (intrinsic gain about 100, against 21 at L=0.5), at W/L = 48 for 5 uA so that
*   their VSG stays near that of the contract's L=0.5 unit and the source devices keep their 0.3 V. At ss_hot
*   the higher output (1.17 V) leaves them 70-80 mV over Vdsat, where their gain falls to about 20: that side
*   (about 27 MOhm) sets the loop gain there.
* - CM sensing is resistive (a differential-pair CMFB switches off at +/- 0.36 V a side): two 40 MOhm strings
*   of res_high_po, 0.51 pF across each, average the outputs into scm for one PMOS-input error amplifier
*   against vocm = vdd/2. 40 MOhm, not 10: the strings load the outputs differentially, and beside R1 + R2
*   (10.3-12.8 MOhm) and a gm1 of 0.34-0.43 mS at 125 C, 10 MOhm would hold the loop gain under 220, and 29 MOhm
*   left it at 217 at ss_hot (230 at 40 MOhm; docs/design-notes.md). Each
*   string lies in an n-well tied to its own output (the resistor's body terminal), so its 1-2 pF of poly
*   capacitance is bootstrapped and the CM sense stays flat (0.98) to 100 MHz; on vss it dipped to 0.55 near
*   10 kHz, and the output CM took 60-70 us to settle after power-up (see docs/design-notes.md).
*   The error amplifier's vocm-side diode drives the controlled part of the sinks.
* Supply current: tail 50 + output branches 2 x 5 + CMFB 3 + sink bias 3 + boosters 2 x 0.5 + vocm divider 0.2
* = 67 uA at 10 uA per bias unit (budget 80).
* Junction areas: as/ad/ps/pd from the finger count (W/nf fingers, 0.29 um diffusions).
*
* The cell is two parts, so that benches/loop.spice can break the loop between them: kaht_amp_core (every
* transistor) and kaht_amp_fb (C2 and the CM-sense network on the outputs). Devices are probed as
* @m.xdut.xcore.<name>.msky130_fd_pr__<model>[...].
.subckt kaht_amp vdd vss vip vin outp outn fp fn vbp vbpc vbn vbnc
xcore vdd vss vip vin outp outn fp fn vbp vbpc scm kaht_amp_core
xfb vip vin outp outn scm vss kaht_amp_fb
.ends kaht_amp

.subckt kaht_amp_core vdd vss vip vin outp outn fp fn vbp vbpc scm

* ---- tail: 50 uA, five vbp units (16 um per 10 uA), in 8 um fingers as the bias block's own unit (narrow
* pfet_01v8 fingers carry more current per um). At ss_cold (1.62 V, -40 C, input CM 0.85 V) the pair's
* source sits at 1.40 V: the tail keeps about 60 mV over its Vdsat of 0.15 V.
xmt cs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=10 as=13.92 ad=11.6 ps=99.48 pd=82.9

* ---- input pair (the DAC's contract): 25 uA each, weak to moderate inversion (gm/Id 15.5-20 /V: the lvt
* device's slope factor is about 1.8), n-well on the common source (VSG 0.05-0.56 V over the corners)
xmip fn vip cs cs sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=20 as=63.8 ad=58 ps=446.4 pd=405.8
xmin fp vin cs cs sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=20 as=63.8 ad=58 ps=446.4 pd=405.8

* ---- folding sinks, a side: 22.5 uA fixed (fifteen units of W=6 L=2, 1.5 uA each: Vdsat 0.06-0.1 V) from
* the local diode xmsd, and 11-15 uA from the CMFB (xmcsp/xmcsn): the input's 25, the output branch's 5 and
* the DAC's share (2.6-3.75 uA), less the 22.5. The CMFB's share is large so that the error amplifier's split,
* and with it the output CM, moves little with the corner and with the DAC's total current. Not from vbn: its
* density (2.5 uA per square, Vdsat 0.18-0.23 V) needs more than the folding node holds at ff_hot (0.26 V).
* L=2 halves the copy error from the drain voltages.
xmsp fp nsb vss vss sky130_fd_pr__nfet_01v8 w=90 l=2 nf=15 as=13.92 ad=13.92 ps=100.6 pd=100.6
xmsn fn nsb vss vss sky130_fd_pr__nfet_01v8 w=90 l=2 nf=15 as=13.92 ad=13.92 ps=100.6 pd=100.6
* local sink bias: a cascoded 3 uA vbp/vbpc copy (one 4 um finger) into two units
xmbp bp1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmbc nsb vbpc bp1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmsd nsb nsb vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58

* ---- regulated NMOS cascodes: 5 uA a side, W/L = 12 (Vdsat about 0.08 V, gm ro about 180); gate from the booster
xmcp outp yp fp vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58
xmcn outn yn fn vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58
* boosters: nfet_01v8_lvt W/L = 40 at about 0.5 uA, weak inversion: the folding node sits at their VGS
* (0.26 V at ff_hot, 0.30 V at ss_hot, 0.46 V at ss_cold); L=0.5 keeps their gate small on the folding node
xmgp yp fp vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 as=5.8 ad=2.9 ps=41.16 pd=20.58
xmgn yn fn vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 as=5.8 ad=2.9 ps=41.16 pd=20.58
* booster loads: vbp copies of about 0.5 uA (W/L = 1/4)
xmlp yp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmln yn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ---- PMOS cascoded current sources on top: 5 uA a side, one 8 um unit finger of vbp; lvt L=2 cascodes
* (W/L = 48, see above) on vbpc
xmpp xp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmpn xn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmqp outp vbpc xp vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=6 as=18.56 ad=13.92 ps=130.3 pd=97.74
xmqn outn vbpc xn vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=6 as=18.56 ad=13.92 ps=130.3 pd=97.74

* ---- vocm = vdd/2: two equal 4.9 MOhm res_high_po strings (0.18 uA), 0.2 pF to each rail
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
xcvh vdd vocm sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcvl vocm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---- CMFB error amplifier: 3 uA tail (one 4 um finger of vbp); lvt PMOS pair, n-well on its source, W/L = 32
* at L=0.5 (VSG about 0.6 V at ss_cold, so the tail keeps 60 mV over Vdsat under vocm = 0.81 V; a small gate
* keeps scm's capacitance low against the 0.51 pF sense capacitors); NMOS diode loads of the sinks' density at
* L=1 (W=3: a small gate area on ncm keeps its pole near 20 MHz).
* Output CM up: scm up, more current in xme2 and ncm, the sinks pull harder, the outputs come down.
xmet ccs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xme1 ncd scm ccs ccs sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58
xme2 ncm vocm ccs ccs sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58
xmed1 ncd ncd vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmed2 ncm ncm vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
* controlled sinks: 9 x the diode (L=1 like it), 11-15 uA a side over the corners, where the diodes split the
* 3 uA within about 1.2:1: output CM within about 10 mV of vocm with kaht_dac, 20 mV with the benches' stand-in;
* 0 to 27 uA over the CMFB's range
xmcsp fp ncm vss vss sky130_fd_pr__nfet_01v8 w=27 l=1 nf=9 as=4.35 ad=4.35 ps=32.9 pd=32.9
xmcsn fn ncm vss vss sky130_fd_pr__nfet_01v8 w=27 l=1 nf=9 as=4.35 ad=4.35 ps=32.9 pd=32.9

* estimated wire loads: the outputs run about 300 um to the ADC's pins, the folding nodes about 100 um to the DAC
cwop outp vss 12f
cwon outn vss 12f
cwfp fp vss 4f
cwfn fn vss 4f
.ends kaht_amp_core

* kaht_amp_fb: the passives on the outputs, C2 across each R2 and the CM-sense network
.subckt kaht_amp_fb vip vin outp outn scm vss
* ---- C2 across each R2 (R2 in kaht_rfb): 0.51 pF, with R2 = 10 MOhm a closed-loop bandwidth of 31 kHz
xc2p vip outn sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc2n vin outp sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ---- CM sense: 10 x 4.04 MOhm of res_high_po (W 0.35, L 4150) a side into scm, 0.51 pF across each. The
* resistor's body (third terminal) is the n-well under it, tied to the output that drives the string.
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
xcsp outp scm sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcsn outn scm sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* estimated n-well/substrate junction of the two sense-resistor wells (about 30000 um^2 and 700 um each, at
* 0.09 fF/um^2 and 0.58 fF/um from the kit's pnp_05v5 cjc, and 0.8-1.2 V of reverse bias)
cwsp outp vss 2.5p
cwsn outn vss 2.5p
.ends kaht_amp_fb
