Kaht rfb: R2/R1 of each side of the feedback resistors
* ==============================================================================
* rfb.spice
* R2/R1 of each side at the operating point
* ==============================================================================

* ---- include -----------------------------------------------------------------------------------------------
.include ../cells/kaht_rfb.spice

* ---- options -----------------------------------------------------------------------------------------------
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

* ---- force -------------------------------------------------------------------------------------------------
* Inputs at the emitters' common mode, sp/sn 9 mV apart and the outputs at 10 times that, as in the loop
.param vcm=0.65
vvip vip 0 {vcm}
vvin vin 0 {vcm}
vsp  sp  0 {vcm + 4.5m}
vsn  sn  0 {vcm - 4.5m}
voutn outn 0 {vcm - 45m}
voutp outp 0 {vcm + 45m}

* ---- DUT ---------------------------------------------------------------------------------------------------
xdut sp sn vip vin outp outn 0 kaht_rfb

* ---- save --------------------------------------------------------------------------------------------------
.save v(sp) v(sn) v(vip) v(vin) v(outp) v(outn) i(vsp) i(vsn) i(voutp) i(voutn)

* ---- control -----------------------------------------------------------------------------------------------
.control
set num_threads=1
op
let r1_sp = (v(sp) - v(vip)) / -i(vsp)
let r2_sp = (v(vip) - v(outn)) / i(voutn)
let r1_sn = (v(sn) - v(vin)) / -i(vsn)
let r2_sn = (v(vin) - v(outp)) / i(voutp)
let ratio_sp = r2_sp / r1_sp
let ratio_sn = r2_sn / r1_sn
let r1_kohm = r1_sp / 1000
let r2_kohm = r2_sp / 1000
print r1_kohm r2_kohm
let ratio = ratio_sp
print ratio
let ratio = ratio_sn
print ratio
.endc
.end
