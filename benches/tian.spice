* kaht_tian: Tian's loop-gain probe for a differential pair of wires, .included by benches/loop.spice
* (M. Tian, V. Visvanathan, J. Hantgan, K. Kundert, "Striving for small-signal stability", IEEE Circuits and
* Devices Magazine, 2001). Each side: a 0 V source in series with the wire and a 0 A current source into the
* junction. a (ap, an): the side that drives (the amplifier's output); b (bp, bn): the side that the loop
* returns through (feedback network and loads). Two AC runs per mode:
*   uv = 1, ui = 0: voltage injection, V(bp) - V(ap) = 1/2 (and pol/2 on n);
*   uv = 0, ui = 1: current injection, 1/2 (and pol/2 on n) into the junction.
* pol = -1 injects differentially (DM), pol = +1 in common (CM). In each mode (d = difference or sum of the two
* sides, as the mode):
*   Tv = -V_d(a) / V_d(b)                     (voltage run)
*   Ti = (1 - I_d(b)) / I_d(b)                (current run; I_d(b) = current into the b side, per unit injected)
*   T  = (Tv Ti - 1) / (Tv + Ti + 2)          (Middlebrook's combination, which Tian's equals)
* with the closed loop's characteristic 1 + T, T > 0 at DC for negative feedback; PM = 180 + phase(T) at |T| = 1.
* The current into the b side through vtp is -i(vtp) (ngspice counts a source's current into its + node).
.param uv=1 ui=0 pol=-1
.subckt kaht_tian ap an bp bn
vtp bp ap dc 0 ac {0.5 * uv}
vtn bn an dc 0 ac {0.5 * uv * pol}
itp 0 ap dc 0 ac {0.5 * ui}
itn 0 an dc 0 ac {0.5 * ui * pol}
.ends kaht_tian
