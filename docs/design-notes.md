# Kaht design notes

Each design failure met while building Kaht, with its cause and fix. Figures name the run that made them and
whether they come from the schematic, the model or an extracted layout.

## The PNP pair gives delta-VBE 1.8-2.5% above (kT/q) ln 8

- Seen: kaht_pnp alone at 10 uA a side (a bench current; schematic, `signoff sim` of a scratch deck at tt,
  ss_cold, ss_hot and ff_hot): delta-VBE = 42.54, 54.88, 73.10 mV at -40, 27, 125 C against the ideal 41.78,
  53.78, 71.35 mV: +1.82%, +2.03%, +2.45%, nearly the same at every process corner. The ratio V(125)/V(-40)
  is 1.718, +0.6% from 1.708.
- Cause: the kit's W3p40L3p40 model. Its current gain falls at the lower current density of the eight units
  (beta about 14 at 10 uA in the single unit), so the collector currents are not in the emitters' 1:8 ratio.
  The architecture's budget (base-current and resistance terms +0.1 to +0.2%) did not include this.
- Effect: with a gain of exactly 10, the whole sensor's err_pct would start at +2.0% at 27 C against the
  locked bound of 2.02%, and at +2.45% at 125 C against 2.32%.
- Fix: R2/R1 is set to 10.000 by unit count (40:4), not centred +0.3% above 10 as the plan had it. The loop's
  own losses (emitter re, switch Ron, finite loop gain: about -0.5 to -0.8%) then pull the measured gain just
  under 10 and the sensor's error to about +1.2 to +1.7%, while the gain row (9.9 to 10.1) still holds. The
  emitter currents stay equal, as the specification asks.

## The controller's library came out as a hidden file

- Seen: `ngspice vlnggen rtl/kaht_ctrl_cosim.sv rtl/kaht_ctrl.sv` built a library named `.so`.
- Cause: the vlnggen script names the library after the first argument that ends in `.v`; with none, the
  name is empty.
- Fix: the d_cosim wrapper is rtl/kaht_ctrl_cosim.v and is given first; the controller stays SystemVerilog.

## A bias chain that could wait on itself

- Seen (first draft of kaht_bias, read before simulation): the input branch had an lvt cascode whose gate
  (vbpc) came from a branch sunk by an NMOS on vbn, and vbn came from a copy of the input branch. With vbpc
  near vdd at power-up, the input cascode is off, no copy conducts and vbpc stays up: a zero-current state.
- Fix: the input is a plain PMOS diode; vbnc and vbn are copied from it directly, vbpc is sunk from vbn, and
  vbp is rebuilt from vbn and vbnc. No branch waits on a bias made further down, so there is no second state
  and no start-up circuit. The plain diode's VSD (about 1 V) is close to that of the copies that make vbn and
  vbnc, so channel-length modulation does not skew them.

## Control-block arithmetic in the benches

- Seen: `alter vcal dc = $&vdd` failed (`&vdd: no such variable`), and after a second `op` the first run's
  vectors were gone (`vector ron_sp is not available`).
- Cause: .param values are not vectors of the control block, and each analysis makes a new plot.
- Fix: pins are driven by sources whose values are parameters (benches/pins.spice) changed with
  `alterparam` and `reset`; the first run's figures are read as op1.NAME.
