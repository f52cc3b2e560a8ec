# Tulpix channel logic on the 100 MHz pump clock

# mean clock arrival
source /opt/signoff/sdc.tcl

set tracks [get_ports {rst_n enable frame_end}]
set outputs [all_outputs]

# clock
create_clock -name clk -period 10 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# drive, load and derate
# 20 fF stands for the pump's switch gates or a short track to the column readout.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 $outputs
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# global tracks
# rst_n, enable and frame_end leave registers on clk in the periphery and cross the matrix,
# so the track may take 4 ns of the period, and clock-to-output plus the shortest track at
# least 1 ns. rst_n also releases the falling-edge sampling flop, half a period later.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 4.0 $tracks
set_input_delay {*}$outside -min 1.0 $tracks

# comparator and level detector
# comp and above have no clock, so only their paths to the flops that sample them (the
# falling-edge sampling flop and the overrange flag) are bounded, and the input delay merely
# starts each path. Those flops are the first synchroniser stages, so hold is not checked.
set detectors [get_ports {comp above}]
set_input_delay 0.0 -clock clk $detectors
set_max_delay 2.0 -ignore_clock_latency -from $detectors
set_false_path -hold -from $detectors

# outputs
# The periphery's readout registers take count, the flags and pump_strobe on clk, and 3 ns
# covers the track and their setup, with no hold of their own. pump drives the pump's
# switches, and the same budget bounds its delay from the clock.
set_output_delay {*}$outside -max 3.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
