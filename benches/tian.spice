* ==============================================================================
* tian.spice
* Tian's loop-gain probe for a differential pair
* ==============================================================================
* M. Tian, V. Visvanathan, J. Hantgan, K. Kundert, "Striving for small-signal stability", IEEE Circuits and
* Devices Magazine, 2001. Side a drives, side b returns the loop. uv = 1: voltage injection, ui = 1: current
* injection; pol = -1 differential, +1 common mode. With d the difference or sum of the sides:
*   Tv = -V_d(a) / V_d(b),  Ti = (1 - I_d(b)) / I_d(b),  T = (Tv Ti - 1) / (Tv + Ti + 2)
.param uv=1 ui=0 pol=-1
.subckt kaht_tian ap an bp bn
vtp bp ap dc 0 ac {0.5 * uv}
vtn bn an dc 0 ac {0.5 * uv * pol}
itp 0 ap dc 0 ac {0.5 * ui}
itn 0 an dc 0 ac {0.5 * ui * pol}
.ends kaht_tian
