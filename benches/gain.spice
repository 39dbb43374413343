Kaht gain: closed-loop differential gain through the bench balun
* ==============================================================================
* gain.spice
* Closed-loop differential gain at the operating point
* ==============================================================================
* ---- include -----------------------------------------------------------------------------------------------
.include cells.spice
.include iref.spice
.include balun.spice
.include pins.spice
.include emitter_rig.spice
* ---- options -----------------------------------------------------------------------------------------------
.option reltol=1e-6 abstol=1e-14 vntol=1e-9
* ---- save --------------------------------------------------------------------------------------------------
.save v(dout) v(cout) v(din) v(cin)
* ---- control -----------------------------------------------------------------------------------------------
.control
set num_threads=1
* the input balun's d stepped -/+ 5 mV about 10 x delta-VBE
alterparam code=32
alterparam vt=-5m
reset
op
let vdm = v(dout)
alterparam vt=5m
reset
op
let vdp = v(dout)
let gain = (vdp - op1.vdm) / 10m
let vout_mv = (vdp + op1.vdm) / 2 * 1000
let vcm_in_mv = v(cin) * 1000
let vocm_mv = v(cout) * 1000
print gain vout_mv vcm_in_mv vocm_mv
.endc
.end
