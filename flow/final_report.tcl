set ::clock_tree_built 1
source $::env(ADC_CTRL_SDC)

# SLACK AT EACH CORNER
foreach corner $::env(CORNERS) {
    report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 4 \
        > $::env(REPORTS_DIR)/flow_setup_$corner.rpt
    report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 4 \
        > $::env(REPORTS_DIR)/flow_hold_$corner.rpt
}

# CONSTRAINTS AS TIMED
write_sdc -no_timestamp $::env(REPORTS_DIR)/flow_timed.sdc
