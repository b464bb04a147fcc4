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

# UNROUTED NETS
# A signal net with two or more pins and no wire in the final database was never routed.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] ne "SIGNAL"} { continue }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} { continue }
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts "unrouted_nets = $unrouted"
