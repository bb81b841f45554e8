# MAHLO trim search register constraints

current_design mahlo_ctrl

# Clock the search at the product's highest rate
set period 1000.0
create_clock -name clk -period $period [get_ports CLK]

# Time the comparator from CLK's falling edge
# The comparator decides at the falling edge and its output settles 150 ns later.
set_input_delay 150.0 -clock clk -clock_fall [get_ports CMP]

# Time the static and asynchronous inputs against the clock
# EN and TRIM are static and CAL and RDY pass through synchronisers, so a fifth of the period
# is a loose bound that still times their paths to the outputs, the first stages and the resets.
set static_inputs [get_ports {EN TRIM0 TRIM1 TRIM2 CAL RDY}]
set_input_delay [expr {0.2 * $period}] -clock clk $static_inputs
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]

# Drive inputs from a small cell
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]

# Load outputs with the switch gates and wires
# FSB drives four pfet gates of W 4 um L 0.35 um, one in each group, and CSB one of W 8 um L 0.35 um,
# at about 10 fF/um2 with overlap; ENB drives the bias and amplifier enables, CMPON and DONE a wire.
set_load 0.070 [get_ports {FSB*}]
set_load 0.035 [get_ports {CSB*}]
set_load 0.050 [get_ports ENB]
set_load 0.020 [get_ports {CMPON DONE}]

# Derate cell and wire delays by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
