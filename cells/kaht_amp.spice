* ==============================================================================
* kaht_amp.spice
* Amplifier core and its output passives joined
* ==============================================================================
* Include this file after the three leaves' files and keep it out of the cell list, because signoff must
* simulate the leaves' own netlists.
.subckt kaht_amp vdd vss vip vin outp outn fp fn vbp vbpc vbn vbnc vocm
* vbnc unused
xvocm vdd vss vocm kaht_vocm
xcore vdd vss vip vin outp outn fp fn vbp vbpc scm sref kaht_amp_core
xfb vdd vss vip vin outp outn vocm vbn scm sref kaht_amp_fb
.ends kaht_amp
