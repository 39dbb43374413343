Kaht noise: input-referred noise in calibration, an estimate from .noise
* ==============================================================================
* noise.spice
* Input-referred noise in calibration
* ==============================================================================
* ---- include -----------------------------------------------------------------------------------------------
.include cells.spice
.include iref.spice
.include balun.spice
.include pins.spice
* ---- options -----------------------------------------------------------------------------------------------
* the sparse solver: KLU breaks .noise
.option sparse
* ---- force -------------------------------------------------------------------------------------------------
vdd vdd 0 {vdd}
xref vdd 0 iref kaht_iref_src
* ---- dut ---------------------------------------------------------------------------------------------------
xdut vdd 0 iref en cal half b5 b4 b3 b2 b1 b0 cmp_clk cmp th1 th0 hot trip outp outn kaht_analog
.include adc_load.spice
* .noise needs an input source with an AC value; this one drives nothing (its resistor is shorted by it)
vnref nref 0 dc 0 ac 1
rnref nref 0 1meg
* the comparator's latch from a defined state (its DC operating point has none)
.nodeset v(xdut.xchain.xcmp.sq)=0 v(xdut.xchain.xcmp.sqb)={vdd}
* ---- save --------------------------------------------------------------------------------------------------
* (no .save: ngspice keeps no noise data when a .save names only nodes)
* ---- control -----------------------------------------------------------------------------------------------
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
