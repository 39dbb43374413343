* kaht_pnp: the delta-VBE pair, a 3x3 array of sky130_fd_pr__pnp_05v5_W3p40L3p40 (base and collector on vss).
* The unit at the centre is e1 (area 1); the eight round it are e8 (area 8), so the pair is common-centroid and
* a linear gradient across the array moves both emitters alike. Each unit is its own instance, so that each
* draws its own mismatch (m= would share one draw).
* W3p40L3p40: nf = 1.0009 and RE = 5.4 Ohm, against nf = 1.028 and RE = 219 Ohm of the W0p68L0p68 unit, whose
* slope error (+2.8%) and IR drop (about 2 mV at 10 uA) would use up the gain budget by themselves.
.subckt kaht_pnp e1 e8 vss
* centre unit: the single emitter
xq0 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
* ring of eight: the 8x emitter, parallel at the array's metal
xq1 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq4 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq5 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq6 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq7 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends kaht_pnp
