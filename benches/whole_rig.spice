* ==============================================================================
* whole_rig.spice
* Whole sensor with its controller, en and the output drivers left to the deck
* ==============================================================================
* From the deck: tclk, the supply's ramp time tramp, por_n's release time tpor, the enable's source on node ens,
* and the controller's output drivers from b5s .. th0x to b5 .. th0 (whole_drive.spice, or standard cells).
* th, the thermal-shutdown setting (0 to 3), may come from the deck too.
.param th=2

* ---- force -------------------------------------------------------------------------------------------------
* supply ramp from 0 V, the reference current with it, clock and enable with 1 ns edges
* through a 1 kOhm source impedance
vdd vdd 0 pwl(0 0 {tramp} {vdd})
xref vdd 0 iref kaht_iref_src
vclk clks 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk clks clk 1k
cclk clk 0 5f
ren ens en 1k
cen en 0 5f
* the chip's power-on reset, and the setting th held on two pins
vpor pors 0 pwl(0 0 {tpor} 0 {tpor+1n} {vdd})
rpor pors por 1k
vth1 th1s 0 {vdd * floor(th / 2)}
rth1 th1s th1c 1k
vth0 th0s 0 {vdd * (th - 2 * floor(th / 2))}
rth0 th0s th0c 1k

* ---- dut ---------------------------------------------------------------------------------------------------
* the analog blocks, the controller in d_cosim, and bridges with explicit delays
xdut vdd 0 iref en cal half b5 b4 b3 b2 b1 b0 cmp_clk cmp th1 th0 hot trip outp outn kaht_analog
aadc [clk en por cmp trip th1c th0c] [dclk den dpor dcmp dtrip dth1 dth0] tologic
* the logic's input thresholds, 0.3 and 0.7 of the supply; a deck may set vil and vih after this file (the last
* .param wins)
.param vil={0.3*vdd} vih={0.7*vdd}
.model tologic adc_bridge(in_low={vil} in_high={vih} rise_delay=1n fall_delay=1n)
actrl [dclk den dpor dcmp dtrip dth1 dth0] [db5 db4 db3 db2 db1 db0 dcal dhalf dcclk ddone dhot dtsd1 dtsd0]
+ null ctrl
.model ctrl d_cosim simulation="$ROOT/build/rtl/kaht_ctrl_cosim.so"
adac [db5 db4 db3 db2 db1 db0 dcal dhalf dcclk ddone dhot dtsd1 dtsd0]
+ [b5s b4s b3s b2s b1s b0s cals halfs cclks done hots th1x th0x] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)

* ---- loads -------------------------------------------------------------------------------------------------
* the ADC and the output balun (benches/adc_load.spice)
.include adc_load.spice
* the die temperature in C as a node, for the ideal output 10 (kT/q) ln 8; half the supply as a node, the
* logic threshold of the measures
btk tk 0 v = temper
vmid mid 0 {vdd/2}
