set results $env(FLOW_RESULTS)
set corner $env(FLOW_CORNER)
set spef [file join $env(FLOW_WORK) 6_final_$corner.spef]

foreach library $env(FLOW_LIBRARIES) {
  read_liberty $library
}
read_db [file join $results 6_final.odb]

# the platform has one set of extraction rules, so the slow corner takes its
# resistance and capacitance 15% up and the fast corner 15% down
set factor [dict get {slow 1.15 fast 0.85} $corner]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $env(RCX_RULES)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $spef

# the parasitics are read again after the constraints, since a load set after a SPEF is timed wrongly until the next read
read_spef $spef
set ::clock_tree_built 1
source $env(FLOW_SDC)
read_spef $spef

# every register on the clock
set registers [llength [all_registers -edge_triggered]]
set clocked [llength [all_registers -edge_triggered -clock [all_clocks]]]
if {$registers == 0 || $clocked != $registers} {
  error "$clocked of $registers registers are clocked at the $corner corner"
}

report_checks -path_delay max -group_path_count 5 -format end
report_checks -path_delay min -group_path_count 5 -format end
report_checks -path_delay min_max -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [worst_slack -max]
set hold [worst_slack -min]
foreach slack [list $setup $hold] {
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "no constrained path at the $corner corner"
  }
}
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts "slew_violations = [sta::max_slew_violation_count]"
puts "capacitance_violations = [sta::max_capacitance_violation_count]"
puts "fanout_violations = [sta::max_fanout_violation_count]"
