define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# the flow extracts one set of parasitics, so both corners share it
read_spef -corner slow $::env(RESULTS_DIR)/6_final.spef
read_spef -corner fast $::env(RESULTS_DIR)/6_final.spef

# an endpoint left untimed would hide from the slack below
check_setup -verbose > $::env(REPORTS_DIR)/7_check_setup.rpt

# the violation counts crash in this OpenROAD unless a check report has run first
report_check_types -max_slew -max_capacitance -max_fanout -violators > $::env(REPORTS_DIR)/7_electrical.rpt

set report [open $::env(REPORTS_DIR)/7_slack.rpt w]
foreach corner {slow fast} {
    puts $report [format "%s setup %.4f" $corner [worst_slack -corner $corner -max]]
    puts $report [format "%s hold %.4f" $corner [worst_slack -corner $corner -min]]
}
puts $report "max_slew [sta::max_slew_violation_count]"
puts $report "max_capacitance [sta::max_capacitance_violation_count]"
puts $report "max_fanout [sta::max_fanout_violation_count]"
close $report
