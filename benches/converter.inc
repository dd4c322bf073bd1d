* WHOLE CONVERTER WITH THE RTL CONTROLLER
* The deck supplies vdd, vref, vinp and vinn, the clock source clk_source, and rst_n, en, start, test and
* test_scan.
.include $ROOT/cells/adc_core.spice
.include $ROOT/build/ctrl_harness.inc

* OPERATING POINT
* The controller holds sample low in reset, so the run starts in hold with the top plates floating.
* With the extracted array the operating point then failed at slow (NaN on every node). 1 TOhm from
* every node to ground solves it and droops a held top plate by under 1 uV over a conversion.
.option rshunt=1e12

* CONTROLLER
* d_cosim delays every output by 1 ns unless told otherwise. It is set to 1 ps so that the edges
* seen by the analog blocks are timed by the bridges and the kit buffers alone.
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/adc_ctrl.vvp"] delay=1p
xctrl clk rst_n en start test test_scan dec_a dec_b sample cmp_en pd cmp_clk delta_a
+ a_hi10 a_hi9 a_hi8 a_hi7 a_hi6 a_hi5 a_hi4 a_hi3 a_hi2 a_hi1 a_hi0
+ a_lo10 a_lo9 a_lo8 a_lo7 a_lo6 a_lo5 a_lo4 a_lo3 a_lo2 a_lo1 a_lo0
+ b_hi10 b_hi9 b_hi8 b_hi7 b_hi6 b_hi5 b_hi4 b_hi3 b_hi2 b_hi1 b_hi0
+ b_lo10 b_lo9 b_lo8 b_lo7 b_lo6 b_lo5 b_lo4 b_lo3 b_lo2 b_lo1 b_lo0
+ data_a11 data_a10 data_a9 data_a8 data_a7 data_a6 data_a5 data_a4 data_a3 data_a2 data_a1 data_a0
+ data_b11 data_b10 data_b9 data_b8 data_b7 data_b6 data_b5 data_b4 data_b3 data_b2 data_b1 data_b0
+ data_valid scan_out scan_frame vdd 0 adc_ctrl_harness

* CLOCK BUFFER
* The bench clock drives the controller alone. The comparators take cmp_clk, the controller's gated
* clock, through the harness's own buffer. The clock buffer has a supply of its own, because the
* power benches count it with the synthesised controller's run.
vdd_clock vdd_clock 0 {vdd}
xclk clk clk_source vdd_clock 0 sg13g2_buf_4

* CONVERTER
xcore vinp vinn cmp_clk sample cmp_en delta_a
+ a_hi10 a_hi9 a_hi8 a_hi7 a_hi6 a_hi5 a_hi4 a_hi3 a_hi2 a_hi1 a_hi0
+ a_lo10 a_lo9 a_lo8 a_lo7 a_lo6 a_lo5 a_lo4 a_lo3 a_lo2 a_lo1 a_lo0
+ b_hi10 b_hi9 b_hi8 b_hi7 b_hi6 b_hi5 b_hi4 b_hi3 b_hi2 b_hi1 b_hi0
+ b_lo10 b_lo9 b_lo8 b_lo7 b_lo6 b_lo5 b_lo4 b_lo3 b_lo2 b_lo1 b_lo0
+ dec_a dec_b pd vdd vref 0 adc_core

* DECISION LOADS
* Each decision drives one data input of the controller's flip-flop and about 150 um of Metal2 from
* its comparator to the controller (0.17 fF/um, the Metal2 figure of the kit's OpenROAD platform).
* The flip-flops have their own supply, because their power is counted with the logic.
vdd_load vdd_load 0 {vdd}
xload_a load_qa clk dec_a vdd_load vdd_load 0 sg13g2_dfrbpq_1
xload_b load_qb clk dec_b vdd_load vdd_load 0 sg13g2_dfrbpq_1
cwire_dec_a dec_a 0 25f
cwire_dec_b dec_b 0 25f
