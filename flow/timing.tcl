# LOAD
read_db $::env(FINAL_ODB)
read_liberty $::env(CORNER_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FINAL_SPEF)
report_parasitic_annotation -report_unannotated

# SLACK
puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3

# LATEST THERMOMETER ARRIVAL
# The latest arrival at the therm pins that meets setup is their input delay plus the worst
# setup slack of the paths that start there.
set therm_end [find_timing_paths -from [get_ports {therm[*]}] -path_delay max]
set therm_start [lindex [get_property $therm_end points] 0]
set therm_pin [get_property $therm_end endpoint]
puts "therm_required_ns = [format %.4f [expr {[get_property $therm_start arrival] + [get_property $therm_end slack]}]]"
puts "clock_period_ns = [format %.4f [get_property [get_clocks clk] period]]"
puts "therm_path = [get_full_name [get_property $therm_end startpoint]] to [get_full_name $therm_pin]\
 ([get_property [get_cells -of_objects $therm_pin] ref_name])"

# UNROUTED NETS
# A signal net with two or more pins and no wire in the final database was never routed.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] ne "SIGNAL"} { continue }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} { continue }
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts "unrouted_nets = $unrouted"
