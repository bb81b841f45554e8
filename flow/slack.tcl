# MAHLO trim search register slack at one corner

# Load the final design with one Liberty corner
read_liberty $::env(SLACK_LIBERTY)
read_verilog $::env(SLACK_NETLIST)
link_design mahlo_ctrl
read_spef $::env(SLACK_SPEF)
read_sdc $::env(SLACK_SDC)

# Time the routed clock tree
# The SDC's clocks are ideal until the flow builds the tree, and the final design has it.
set_propagated_clock [all_clocks]

# Name the ports whose clock reaches registers
set clock_ports {}
foreach clock [all_clocks] {
  if {[llength [all_registers -clock [get_name $clock]]] > 0} {
    foreach source [get_property $clock sources] {
      lappend clock_ports [get_full_name $source]
    }
  }
}

# Count pins that no timed path reaches
# A clock port starts no data path, so it counts as timed when its clock reaches a register.
set untimed 0
foreach port [all_inputs] {
  if {[get_full_name $port] in $clock_ports} {
    continue
  }
  if {[llength [find_timing_paths -from $port -path_delay min_max]] == 0} {
    puts "untimed input [get_full_name $port]"
    incr untimed
  }
}
foreach port [all_outputs] {
  if {[llength [find_timing_paths -to $port -path_delay min_max]] == 0} {
    puts "untimed output [get_full_name $port]"
    incr untimed
  }
}

# Report the worst paths and slacks
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
puts "untimed_ports = $untimed"
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
