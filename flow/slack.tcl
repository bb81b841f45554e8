# MAHLO trim decoder slack at one corner

# Load the final design with one Liberty corner
read_liberty $::env(SLACK_LIBERTY)
read_verilog $::env(SLACK_NETLIST)
link_design mahlo_ctrl
read_spef $::env(SLACK_SPEF)
read_sdc $::env(SLACK_SDC)

# Count pins that no timed path reaches
set untimed 0
foreach port [all_inputs] {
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
