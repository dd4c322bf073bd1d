set clk_period 62.5

# CLOCKS
# cmp_clk is the gated clock on its way out to the two comparators, so it is a clock of its own at
# its port, with the clock gate and the tree in its latency. Its load is the comparators' two clock
# inputs (about 2.5 fF each) and 300 um of Metal2 (50 fF).
create_clock -name clk -period $clk_period [get_ports clk]
create_generated_clock -name cmp_clk -source [get_ports clk] -divide_by 1 [get_ports cmp_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_load 0.055 [get_ports cmp_clk]

# The flow reads this file again once the tree is built, and the tree is timed from then on.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set decisions      [get_ports {dec_a dec_b}]
set controls       [get_ports {rst_n en start test test_scan}]
set analog_outputs [get_ports {sample cmp_en pd delta_a a_hi[*] a_lo[*] b_hi[*] b_lo[*]}]
set data_outputs   [get_ports {data_a[*] data_b[*] data_valid scan_out scan_frame}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Each analog control drives one kit buffer (sg13g2_buf_1 or _2, 2.1 to 2.5 fF) beside the block.
set_load 0.005 $analog_outputs
set_load 0.010 $data_outputs

# COMPARATOR DECISIONS
# The comparators evaluate while cmp_clk is low, and their SR latches hold each decision until after
# the next rising edge, so the inputs are timed from its falling edge. A decision may take 25 ns (the
# comparator row allows 4 ns at 1 mV, and smaller inputs take longer), which leaves the controller
# 6.25 ns.
set_input_delay -clock cmp_clk -clock_fall -max 25.0 $decisions
set_input_delay -clock cmp_clk -clock_fall -min 0.0 $decisions

# CONTROL INPUTS
# rst_n, en, start, test and test_scan come from registers of the microcontroller on the rising edge
# of the same clock, and their paths outside are given 40% of the period. rst_n asserts asynchronously
# but is released on a clock edge, so it keeps its recovery and removal checks. A minimum of zero
# makes hold repair cover a source with no clock-to-output delay.
set_input_delay -clock clk -max [expr {0.4 * $clk_period}] $controls
set_input_delay -clock clk -min 0.0 $controls

# ANALOG CONTROLS
# The DAC steps on the rising edge and must settle before the comparators evaluate on the falling
# edge of cmp_clk. The controller gets 3 ns after the rising edge, and the drivers and the array get
# the rest of the high half. pd is timed with them.
set_output_delay -clock cmp_clk -clock_fall -max [expr {$clk_period / 2 - 3.0}] $analog_outputs
set_output_delay -clock cmp_clk -clock_fall -min 0.0 $analog_outputs

# DATA OUTPUTS
# Captured by the microcontroller on the next rising edge, with 40% of the period for its side.
set_output_delay -clock clk -max [expr {0.4 * $clk_period}] $data_outputs
set_output_delay -clock clk -min 0.0 $data_outputs
