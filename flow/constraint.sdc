# MAHLO trim decoder constraints

current_design mahlo_ctrl

# Time every pin-to-pin path against a virtual clock
# The pins are static, so the period is a loose bound that still catches a broken path.
set period 10.0
create_clock -name vclk -period $period

# Budget a fifth of the period on each side
set_input_delay [expr {0.2 * $period}] -clock vclk [all_inputs]
set_output_delay [expr {0.2 * $period}] -clock vclk [all_outputs]

# Drive inputs from a small cell
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]

# Load outputs with the switch gates and wires
# SELB drives a W 8 um L 0.35 um pfet gate, SEL a W 2 um nfet gate, ENB the bias and amplifier enables.
set_load 0.030 [get_ports {SELB*}]
set_load 0.010 [get_ports {SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7}]
set_load 0.050 [get_ports ENB]

# Derate cell and wire delays by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
