Kaht model_dac: the trim DAC's current at every code and its half step
* ==============================================================================
* model_dac.spice
* Trim DAC transfer for the model's fit
* ==============================================================================
* ---- include -----------------------------------------------------------------------------------------------
.include cells.spice
.include iref.spice
.include code_pins.spice
* ---- options -----------------------------------------------------------------------------------------------
.option reltol=1e-6 abstol=1e-15
* ---- force -------------------------------------------------------------------------------------------------
vdd vdd 0 {vdd}
xref vdd 0 iref kaht_iref_src
xbias vdd 0 vdd iref e1 e8 vbp vbpc vbn vbnc idac ith kaht_bias
* the threshold copy into its string's level in kaht_tsd
vith ith 0 {vdd/2}
xpnp e1 e8 0 kaht_pnp
* ---- pins --------------------------------------------------------------------------------------------------
* vcode sweeps 0..63 and vhalf is 0 or 1, decoded to 0/vdd, each through 500 Ohm and a kit buffer
vcode code 0 0
vhalf hsel 0 0
xcode vdd code hsel b5 b4 b3 b2 b1 b0 half kaht_code_buffered
* ---- dut ---------------------------------------------------------------------------------------------------
* the folding nodes held at 0.3 V, near the amplifier's booster VGS
xdac vdd 0 idac fp fn b5 b4 b3 b2 b1 b0 half vbp vbpc vbn vbnc kaht_dac
vfp fp 0 0.3
vfn fn 0 0.3
* ---- save --------------------------------------------------------------------------------------------------
.save i(vfp) i(vfn)
* ---- control -----------------------------------------------------------------------------------------------
* The differential current out of the folding-node sources (nA) at each code with half low, then at code 32
* with half low and high.
.control
set num_threads=1
set numdgt=10
set width=200
set temp = 27
dc vcode 0 63 1
let dac_na = 1e9 * (i(vfp) - i(vfn))
echo "dac half 0"
print dac_na
alter vcode dc = 32
dc vhalf 0 1 1
let dac_half_na = 1e9 * (i(vfp) - i(vfn))
echo "dac code 32"
print dac_half_na
.endc
.end
