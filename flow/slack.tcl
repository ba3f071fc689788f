# ------------------------------------------------------------------------------
# slack.tcl
# Slack and design rules of the routed sequencer
# ------------------------------------------------------------------------------

# ---------------------------------------------------------------- design
read_db $::env(RESULTS_DIR)/6_final.odb
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# ---------------------------------------------------------------- paths
set report $::env(REPORTS_DIR)/slack_paths.rpt
check_setup -verbose >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
foreach corner $::env(CORNERS) {
    report_checks -corner $corner -path_delay max -format full_clock_expanded >> $report
    report_checks -corner $corner -path_delay min -format full_clock_expanded >> $report
}

# ---------------------------------------------------------------- slack
# Written in one go at the end, so a failed run leaves no file.
set lines {}
foreach corner $::env(CORNERS) {
    lappend lines "slack $corner setup [format %.4f [sta::worst_slack -corner $corner -max]]"
    lappend lines "slack $corner hold [format %.4f [sta::worst_slack -corner $corner -min]]"
}
set file [open $::env(REPORTS_DIR)/slack_corners.txt w]
puts $file [join $lines \n]
close $file

# ---------------------------------------------------------------- design rules
# Liberty's slew, capacitance and fanout limits over both corners.
set lines {}
lappend lines "violators max_slew [sta::max_slew_violation_count]"
lappend lines "violators max_capacitance [sta::max_capacitance_violation_count]"
lappend lines "violators max_fanout [sta::max_fanout_violation_count]"
set file [open $::env(REPORTS_DIR)/design_rules.txt w]
puts $file [join $lines \n]
close $file
