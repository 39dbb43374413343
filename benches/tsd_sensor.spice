Kaht tsd sensor: the sensor's trim code and output at the corner, for the thermal-shutdown ramps
* ==============================================================================
* tsd_sensor.spice
* The sensor's code, output and common mode for tsd.py
* ==============================================================================
* ---- include -----------------------------------------------------------------------------------------------
.include cells.spice
.include iref.spice
.include balun.spice
.include pins.spice
* ---- options -----------------------------------------------------------------------------------------------
.option method=gear reltol=1e-4
.csparam vh={vdd / 2}
* ---- force -------------------------------------------------------------------------------------------------
vdd vdd 0 {vdd}
xref vdd 0 iref kaht_iref_src
* the die temperature in C as a node
btk tk 0 v = temper

* ---- sensor ------------------------------------------------------------------------------------------------
* kaht_analog at its trim code, its own kaht_tsd at th = 0 (pins.spice)
xsen vdd 0 iref en cal half b5 b4 b3 b2 b1 b0 cmp_clk cmp th1 th0 hot trip outp outn kaht_analog
.include adc_load.spice
* the comparator's latch from a defined state (its DC operating point has none)
.nodeset v(xsen.xchain.xcmp.sq)=0 v(xsen.xchain.xcmp.sqb)={vdd}

* ---- save --------------------------------------------------------------------------------------------------
.save v(outp) v(outn) v(tk)
* ---- control -----------------------------------------------------------------------------------------------
.control
set num_threads=1

* ---- trim code ---------------------------------------------------------------------------------------------
* The controller's search ends on the largest code whose outp > outn with the inputs shorted and the half-step
* cell on, which on a monotone DAC is the code found here: a line through codes 16 and 48, then single steps
* from its crossing until the sign changes. The code pins are altered in place (pins.spice), since a reset
* parses the whole netlist again.
alterparam calon=1
alterparam halfon=1
alterparam code = 16
reset
set try = 16
set n = 0
set step = 0
set done = 0
set found = 0
while $done = 0
  if $n > 0
    set weight = 32
    foreach bit 5 4 3 2 1 0
      let level = 2 * vh * (floor($try / $weight) - 2 * floor($try / (2 * $weight)))
      alter vpb$bit dc = $&level
      let half = $weight / 2
      set weight = "$&half"
    end
  end
  op
  let diff = v(outp) - v(outn)
  let above = $try + 1
  let below = $try - 1
  if $n = 0
    set d16 = "$&diff"
    set try = 48
  else
    if $n = 1
      let cross = floor(16 + 32 * $d16 / ($d16 - diff))
      if cross < 0
        let cross = 0
      end
      if cross > 63
        let cross = 63
      end
      set try = "$&cross"
    else
      if diff > 0
        set found = $try
        if $step < 0 | $try = 63
          set done = 1
        else
          set step = 1
          set try = "$&above"
        end
      else
        if $step > 0 | $try = 0
          set done = 1
        else
          set step = -1
          set try = "$&below"
        end
      end
    end
  end
  let next = $n + 1
  set n = "$&next"
end

* ---- sensor output -----------------------------------------------------------------------------------------
alterparam calon=0
alterparam halfon=0
alterparam code = $found
reset
op
let code = $found
let t_k = v(tk) + 273.15
let v_out = v(outp) - v(outn)
let slope_mv_k = 1000 * v_out / t_k
let v_cm = (v(outp) + v(outn)) / 2
let vcm_mv = 1000 * v_cm
let v_lo = v_out * (75 + 273.15) / t_k
let v_hi = v_out * (105 + 273.15) / t_k
let v_step = v_out * 10 / t_k
echo "code = $&code"
echo "slope_mv_k = $&slope_mv_k"
echo "vcm_mv = $&vcm_mv"

* the ramps' ends for tsd.spice: 75 and 105 C on the sensor's output, and a 10 K step
let ramp_lo_v = v_lo
let ramp_hi_v = v_hi
let ramp_step_v = v_step
let ramp_cm_v = v_cm
echo "ramp_lo_v = $&ramp_lo_v"
echo "ramp_hi_v = $&ramp_hi_v"
echo "ramp_step_v = $&ramp_step_v"
echo "ramp_cm_v = $&ramp_cm_v"
.endc
.end
