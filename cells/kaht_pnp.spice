* ==============================================================================
* kaht_pnp.spice
* Delta-VBE pair, common-centroid PNP array
* ==============================================================================
* Each unit is a separate instance, because copies made with m share one mismatch draw.
.subckt kaht_pnp e1 e8 vss

* e1 at the centre, 3.4 um units for an ideality of 1.0009
xq0 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40

* ring of eight, e8
xq1 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq4 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq5 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq6 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq7 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40

* dummy ring of sixteen
xq9 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq10 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq11 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq12 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq13 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq14 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq15 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq16 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq17 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq18 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq19 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq20 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq21 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq22 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq23 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq24 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends kaht_pnp
