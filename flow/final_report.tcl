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

# CLOCK TREES
# Cells and sinks below every clock gate, level by level, which flow/synth_spice.py copies.
set block [ord::get_db_block]
set report [open $::env(REPORTS_DIR)/flow_clock_trees.rpt w]
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] ne "sg13g2_lgcp_1"} {
        continue
    }
    set nets [list [[$inst findITerm GCLK] getNet]]
    set levels {}
    while {[llength $nets]} {
        set buffers {}
        set sinks 0
        foreach net $nets {
            foreach iterm [$net getITerms] {
                if {![$iterm isInputSignal]} {
                    continue
                }
                set sink [$iterm getInst]
                if {[string match sg13g2_buf_* [[$sink getMaster] getName]]} {
                    lappend buffers $sink
                } else {
                    incr sinks
                }
            }
        }
        set parts {}
        if {[llength $buffers]} {
            set cells [lsort -unique [lmap buffer $buffers {[$buffer getMaster] getName}]]
            lappend parts "[llength $buffers] [join $cells /]"
        }
        if {$sinks} {
            lappend parts "$sinks sinks"
        }
        lappend levels [join $parts ", "]
        set nets [lmap buffer $buffers {[$buffer findITerm X] getNet}]
    }
    puts $report "[$inst getName]: [join $levels {; }]"
}
close $report
