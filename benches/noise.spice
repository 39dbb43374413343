* noise: the sensor's input-referred noise in calibration, an estimate from .noise (ngspice's devices are
* silent in transient, so the noise that the comparator sees while it decides can only be estimated here).
* kaht_analog in calibration (both R1 ends on e1, noise gain 11) at the mid code, the half-step on, as during
* the search; the output noise at the balun's d, integrated from 1 Hz to 100 MHz, over 11. The sparse solver:
* KLU breaks .noise.
* Include
.include cells.spice
.include iref.spice
.include balun.spice
.include pins.spice
* Options
.option sparse
* Force
vdd vdd 0 {vdd}
xref vdd 0 iref kaht_iref_src
* DUT
xdut vdd 0 iref cal half b5 b4 b3 b2 b1 b0 cmp_clk cmp outp outn kaht_analog
.include adc_load.spice
* .noise needs an input source with an AC value; this one drives nothing (its resistor is shorted by it)
vnref nref 0 dc 0 ac 1
rnref nref 0 1meg
* the comparator's latch from a defined state (its DC operating point has none)
.nodeset v(xdut.xchain.xcmp.sq)=0 v(xdut.xchain.xcmp.sqb)={vdd}
* Save
* (no .save: ngspice keeps no noise data when a .save names only nodes)
* Control
.control
set num_threads=1
alterparam calon=1
alterparam halfon=1
alterparam code=32
reset
noise v(dout) vnref dec 20 1 100meg
setplot noise2
let onoise_uv_est = onoise_total * 1e6
let noise_in_uv_est = onoise_total / 11 * 1e6
let noise_3sigma_mv_est = 3 * onoise_total / 11 * 1e3
print onoise_uv_est noise_in_uv_est noise_3sigma_mv_est
.endc
.end
