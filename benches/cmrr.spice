Kaht cmrr: DC common-to-differential conversion through the bench balun
* ==============================================================================
* cmrr.spice
* DC common-to-differential conversion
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
.save v(dout) v(cout) v(cin)
* ---- control -----------------------------------------------------------------------------------------------
.control
set num_threads=1
* d stepped -/+ 5 mV for Add, then c -/+ 50 mV for Acd
alterparam code=32
alterparam vt=-5m
reset
op
let vdm = v(dout)
alterparam vt=5m
reset
op
let vdp = v(dout)
alterparam vt=0
alterparam vct=-50m
reset
op
let vcm = v(dout)
alterparam vct=50m
reset
op
let add = (op2.vdp - op1.vdm) / 10m
let acd = (v(dout) - op3.vcm) / 100m
let cm_to_dm = acd / add
let cmrr_db = -20 * log10(abs(cm_to_dm) + 1e-12)
print cm_to_dm cmrr_db add acd
.endc
.end
