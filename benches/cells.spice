* ==============================================================================
* cells.spice
* Every cell and joining level, in one include
* ==============================================================================
.include ../cells/kaht_bias.spice
.include ../cells/kaht_pnp.spice
.include ../cells/kaht_insw.spice
.include ../cells/kaht_rfb.spice
.include ../cells/kaht_amp_core.spice
.include ../cells/kaht_amp_fb.spice
.include ../cells/kaht_vocm.spice
.include ../cells/kaht_dac.spice
.include ../cells/kaht_cmp.spice
.include ../cells/kaht_tsd.spice
.include ../cells/kaht_amp.spice
.include ../cells/kaht_analog.spice
