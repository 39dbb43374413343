Kaht bias: emitter currents' ratio of kaht_bias into the PNP pair
* ==============================================================================
* bias.spice
* Emitter current ratio of kaht_bias alone
* ==============================================================================

* ---- include -----------------------------------------------------------------------------------------------
.include ../cells/kaht_bias.spice
.include ../cells/kaht_pnp.spice
.include iref.spice

* ---- options -----------------------------------------------------------------------------------------------
.option reltol=1e-6 abstol=1e-15

* ---- force -------------------------------------------------------------------------------------------------
vdd vdd 0 {vdd}
xref vdd 0 iref kaht_iref_src

* ---- dut ---------------------------------------------------------------------------------------------------
* The emitters into the pair, so each source sees its own VBE; idac at the DAC's input level.
xbias vdd 0 vdd iref e1 e8 vbp vbpc vbn vbnc idac ith kaht_bias
* the threshold copy into its string's level in kaht_tsd
vith ith 0 {vdd/2}
ve1 e1 pe1 0
ve8 e8 pe8 0
xpnp pe1 pe8 0 kaht_pnp
vidac idac 0 0.6

* ---- save --------------------------------------------------------------------------------------------------
.save v(iref) v(e1) v(e8) v(vbp) v(xref.ns) i(ve1) i(ve8) i(vidac)

* ---- control -----------------------------------------------------------------------------------------------
.control
set num_threads=1
op
let ratio_pct  = 100 * (i(ve1) / i(ve8) - 1)
let ie1_ua     = i(ve1) * 1e6
let ie8_ua     = i(ve8) * 1e6
let idac_ua    = i(vidac) * 1e6
let iref_pin_v = v(iref)
* the headroom left to the chip's sink: its cascode's drain-source voltage
let sink_cascode_v = v(iref) - v(xref.ns)
print ratio_pct ie1_ua ie8_ua idac_ua iref_pin_v sink_cascode_v
.endc
.end
