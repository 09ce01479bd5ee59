# CLOCK
create_clock -name clk -period 50000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
# The trim load is the gate capacitance of one OTA trim input and its wire,
# which the flow bench reads from the circuit netlist and passes in femtofarads.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk reset}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports cmp]
set_load [expr {$::env(LAPIS_TRIM_LOAD_FF) / 1000.0}] [get_ports {trim[*]}]
set_load 0.02 [get_ports {sel[*] cal_n osh_n[*] strobe run cal_done}] ;# a few gates and their wire

# PORTS
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# cmp comes from the latch that strobe fires at the falling edge, and the
# slowest latch decision is under 10 ns.
set_input_delay {*}$outside -clock_fall -max 20 [get_ports cmp]
set_input_delay {*}$outside -clock_fall -min 2 -add_delay [get_ports cmp]

# Every output must settle within 1 us of the clock edge that launches it,
# rising or falling. Each line after the first adds its delay, because one
# without -add_delay removes those already set on the port.
set outputs [all_outputs]
set_output_delay {*}$outside -max 24000 $outputs
set_output_delay {*}$outside -min 0 -add_delay $outputs
set_output_delay {*}$outside -clock_fall -max 24000 -add_delay $outputs
set_output_delay {*}$outside -clock_fall -min 0 -add_delay $outputs

# reset is asynchronous and reaches only the set pins of the synchroniser,
# which retimes its release. Its path keeps a bound but no hold check.
set_max_delay 1000 -ignore_clock_latency -from [get_ports reset]
set_false_path -hold -from [get_ports reset]
