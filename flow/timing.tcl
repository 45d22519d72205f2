# ROUTED DESIGN AT ONE CORNER
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(TIMING_LIBERTY)
read_spef $::env(FLOW_RESULTS)/6_final.spef

set ::clock_tree_built 1
set ::sta_recovery_removal_checks_enabled 1
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# CHECKS
set corner $::env(TIMING_CORNER)
set report $::env(TIMING_REPORTS)/timing_$corner.rpt
report_parasitic_annotation -report_unannotated > $report
check_setup -verbose >> $report
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 3 >> $report
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 3 >> $report

# A design with no constrained path reads an infinite slack.
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach slack [list $setup $hold] {
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "no constrained path at $corner"
  }
}
puts "slack $corner setup [format %.3f $setup] hold [format %.3f $hold]"
