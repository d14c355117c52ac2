# ------------------------------------------------------------------------------------------
# seq_sta.tcl : routed sequencer at one corner: slack and violations
# ------------------------------------------------------------------------------------------
# SEQ_LIBS: the corner's Liberty; SEQ_RESULTS: the flow's results; SEQ_SDC: the constraints
foreach lib $::env(SEQ_LIBS) { read_liberty $lib }
read_db $::env(SEQ_RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)
read_spef $::env(SEQ_RESULTS)/6_final.spef

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Signal nets with two or more terminals and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted }
}

puts "figure setup_slack_ns [worst_slack -max]"
puts "figure hold_slack_ns [worst_slack -min]"
puts "figure antenna_violations [check_antennas]"
puts "figure unrouted_nets $unrouted"
