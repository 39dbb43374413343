Kaht pnp: delta-VBE of the PNP pair at 10 uA an emitter, against (kT/q) ln 8
* ==============================================================================
* pnp.spice
* Delta-VBE error of kaht_pnp at equal emitter currents
* ==============================================================================

* ---- include -----------------------------------------------------------------------------------------------
.include ../cells/kaht_pnp.spice

* ---- options -----------------------------------------------------------------------------------------------
* tight, since 0.01% of delta-VBE is about 5 uV
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

* ---- force -------------------------------------------------------------------------------------------------
ie1 0 e1 10u
ie8 0 e8 10u
btk tk 0 v = temper

* ---- dut ---------------------------------------------------------------------------------------------------
xdut e1 e8 0 kaht_pnp

* ---- save --------------------------------------------------------------------------------------------------
.save v(e1) v(e8) v(tk)

* ---- control -----------------------------------------------------------------------------------------------
.control
set num_threads=1
op
let dvbe_mv      = (v(e1) - v(e8)) * 1000
let ideal_mv     = 1000 * 8.617333262e-5 * (v(tk) + 273.15) * ln(8)
let dvbe_err_pct = 100 * (dvbe_mv / ideal_mv - 1)
print dvbe_err_pct dvbe_mv
.endc
.end
