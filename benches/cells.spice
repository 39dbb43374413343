* The leaf cells of Kaht and the two levels that join them, for the benches to .include in one line.
.include ../cells/kaht_bias.spice
.include ../cells/kaht_pnp.spice
.include ../cells/kaht_insw.spice
.include ../cells/kaht_rfb.spice
.include ../cells/kaht_amp.spice
.include ../cells/kaht_dac.spice
.include ../cells/kaht_cmp.spice
.include ../cells/kaht_analog.spice
