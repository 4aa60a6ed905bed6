# Worst slack of the routed edge_counter at one corner, with only that corner's library loaded

# With both corners in one session, the divided ring clocks take the slow corner's latency at the
# fast one too, so each corner is timed alone, as sign-off does.
set corner $::env(TIMING_CORNER)
foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_1_fill.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set report $::env(REPORTS_DIR)/6_timing_$corner.rpt
puts "corner $corner, routed, extracted parasitics"
report_worst_slack -max > $report
report_worst_slack -min >> $report
report_tns >> $report
report_checks -path_delay min_max -group_path_count 1 -format full_clock_expanded >> $report
