# ==============================================================================
# kaht_ctrl.sdc
# kaht_ctrl timing: 100 kHz clock and port budgets
# ==============================================================================
current_design kaht_ctrl

# ---- clock -------------------------------------------------------------------------------------------------
set clk_period 10000
create_clock -name clk -period $clk_period [get_ports clk]

# ---- drive and load ----------------------------------------------------------------------------------------
set inputs  [get_ports {en por_n cmp trip th[*]}]
set outputs [get_ports {trim[*] cal half cmp_clk done hot tsd_th[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X $inputs

# a kit buffer in kaht_io and 200 um of met2
set_load 0.01 $outputs

# ---- derate ------------------------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- port budgets ------------------------------------------------------------------------------------------
# Budgets count from the registers' mean clock arrival once the tree is built, from the ideal clock before.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# en, por_n and trip are asynchronous, and half a period only bounds their reset paths for recovery and removal
# and trip's first synchroniser stage
set_input_delay {*}$outside -max [expr {0.5 * $clk_period}] [get_ports {en por_n trip}]
set_input_delay {*}$outside -min 0 [get_ports {en por_n trip}]

# th from the chip's registers on the same clock, with half a period for its route
set_input_delay {*}$outside -max [expr {0.5 * $clk_period}] [get_ports {th[*]}]
set_input_delay {*}$outside -min 0 [get_ports {th[*]}]

# cmp within twice the comparator's 1 us decision for its buffers and line, and at once after cmp_clk rises
set_input_delay {*}$outside -max 2000 [get_ports cmp]
set_input_delay {*}$outside -min 0 [get_ports cmp]

# trim, cal and half settle the DAC and switches over four cycles, so a fifth of one is left to the lines
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [get_ports {trim[*] cal half}]
set_output_delay {*}$outside -min 0 [get_ports {trim[*] cal half}]

# cmp_clk to the comparator's buf_2 and line, since its decision is in cmp's budget
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [get_ports cmp_clk]
set_output_delay {*}$outside -min 0 [get_ports cmp_clk]

# done, hot and tsd_th with half a period for their route, since the chip's logic samples done and hot on the
# next edge, and kaht_tsd's taps reach hot only through trip's synchroniser
set_output_delay {*}$outside -max [expr {0.5 * $clk_period}] [get_ports {done hot tsd_th[*]}]
set_output_delay {*}$outside -min 0 [get_ports {done hot tsd_th[*]}]
