* cmrr: DC common-to-differential conversion at the emitters' operating point, through the bench balun
* The input balun's c is stepped by -/+ 50 mV about the emitters' common mode (Acd), and its d by -/+ 5 mV
* (Add), all with 10 x delta-VBE at the output. cm_to_dm = Acd / Add (signed); cmrr_db = 20 log10 |Add/Acd|.
* Include
.include cells.spice
.include iref.spice
.include balun.spice
.include pins.spice
.include emitter_rig.spice
* Options
.option reltol=1e-6 abstol=1e-14 vntol=1e-9
* Save
.save v(dout) v(cout) v(cin)
* Control
.control
set num_threads=1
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
