bidbranch ADC: supply current of the synthesised controller over one conversion
.include $SIGNOFF_HEADER
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $SIGNOFF_NETLIST
.include $ROOT/build/adc_ctrl_synth.spice

* SUPPLIES
* The loads have their own supply because their switching is already counted in the converter run.
* The clock buffer stays on vdd and is counted here only, because converter.inc gives it a supply of
* its own. The gates that cmp_clk drives are charged from vdd in both runs, so their switching is
* counted twice and the total is slightly high.
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* CLOCK, RESET AND MODE
* The clock buffer is the converter's and drives the clock gate alone, because the netlist carries
* its own clock tree.
vclk clk_pulse 0 pulse(0 {vdd} 0 100p 100p 31.15n 62.5n)
rclk clk_pulse clk_source 100
xclk clk clk_source vdd 0 sg13g2_buf_4
vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
ven en 0 pwl(0 0 40n 0 40.1n {vdd})
vstart start 0 {vdd}
vtest test 0 0
vscan test_scan 0 0

* DECISIONS
* Sources vdec_a and vdec_b replay the decisions recorded in the converter run, into the wire that
* converter.inc gives each decision. Without it the run stopped at slow with timestep too small.
.include power_decisions.inc
rdec_a dec_a_source dec_a 100
rdec_b dec_b_source dec_b 100
cwire_dec_a dec_a 0 25f
cwire_dec_b dec_b 0 25f

* CONTROLLER
xctrl clk rst_n en start test test_scan dec_a dec_b sample cmp_en pd cmp_clk a_hi10 a_hi9 a_hi8
+ a_hi7 a_hi6 a_hi5 a_hi4 a_hi3 a_hi2 a_hi1 a_hi0 a_lo10 a_lo9 a_lo8 a_lo7 a_lo6 a_lo5 a_lo4
+ a_lo3 a_lo2 a_lo1 a_lo0 b_hi10 b_hi9 b_hi8 b_hi7 b_hi6 b_hi5 b_hi4 b_hi3 b_hi2 b_hi1 b_hi0
+ b_lo10 b_lo9 b_lo8 b_lo7 b_lo6 b_lo5 b_lo4 b_lo3 b_lo2 b_lo1 b_lo0 delta_a data_a11 data_a10
+ data_a9 data_a8 data_a7 data_a6 data_a5 data_a4 data_a3 data_a2 data_a1 data_a0 data_b11
+ data_b10 data_b9 data_b8 data_b7 data_b6 data_b5 data_b4 data_b3 data_b2 data_b1 data_b0
+ data_valid scan_out scan_frame vdd 0 adc_ctrl_synth

* POWER-DOWN AND COMPARATOR CLOCK LOADS
* pd drives the gates of the bias's cut and discharge devices, and cmp_clk the clock inputs of the
* two comparators' gates and 300 um of Metal2. The devices are those of the bias and the comparator,
* with their channels tied to the rails.
xload_pd_p vload pd vload vload sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_pd_n 0 pd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload_clk_pa vload cmp_clk vload vload sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_clk_na 0 cmp_clk 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xload_clk_pb vload cmp_clk vload vload sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_clk_nb 0 cmp_clk 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwire_cmp_clk cmp_clk 0 50f

* CONTROL LOADS
* Each control output drives the kit buffer that it drives in the converter, plus 5 fF of wire.
xload_sample load_sample sample vload 0 sg13g2_buf_2
xload_cmp_en load_cmp_en cmp_en vload 0 sg13g2_buf_2
xload_delta_a load_delta_a delta_a vload 0 sg13g2_buf_1
xload_a_hi10 load_a_hi10 a_hi10 vload 0 sg13g2_buf_1
xload_a_hi9 load_a_hi9 a_hi9 vload 0 sg13g2_buf_1
xload_a_hi8 load_a_hi8 a_hi8 vload 0 sg13g2_buf_1
xload_a_hi7 load_a_hi7 a_hi7 vload 0 sg13g2_buf_1
xload_a_hi6 load_a_hi6 a_hi6 vload 0 sg13g2_buf_1
xload_a_hi5 load_a_hi5 a_hi5 vload 0 sg13g2_buf_1
xload_a_hi4 load_a_hi4 a_hi4 vload 0 sg13g2_buf_1
xload_a_hi3 load_a_hi3 a_hi3 vload 0 sg13g2_buf_1
xload_a_hi2 load_a_hi2 a_hi2 vload 0 sg13g2_buf_1
xload_a_hi1 load_a_hi1 a_hi1 vload 0 sg13g2_buf_1
xload_a_hi0 load_a_hi0 a_hi0 vload 0 sg13g2_buf_1
xload_a_lo10 load_a_lo10 a_lo10 vload 0 sg13g2_buf_1
xload_a_lo9 load_a_lo9 a_lo9 vload 0 sg13g2_buf_1
xload_a_lo8 load_a_lo8 a_lo8 vload 0 sg13g2_buf_1
xload_a_lo7 load_a_lo7 a_lo7 vload 0 sg13g2_buf_1
xload_a_lo6 load_a_lo6 a_lo6 vload 0 sg13g2_buf_1
xload_a_lo5 load_a_lo5 a_lo5 vload 0 sg13g2_buf_1
xload_a_lo4 load_a_lo4 a_lo4 vload 0 sg13g2_buf_1
xload_a_lo3 load_a_lo3 a_lo3 vload 0 sg13g2_buf_1
xload_a_lo2 load_a_lo2 a_lo2 vload 0 sg13g2_buf_1
xload_a_lo1 load_a_lo1 a_lo1 vload 0 sg13g2_buf_1
xload_a_lo0 load_a_lo0 a_lo0 vload 0 sg13g2_buf_1
xload_b_hi10 load_b_hi10 b_hi10 vload 0 sg13g2_buf_1
xload_b_hi9 load_b_hi9 b_hi9 vload 0 sg13g2_buf_1
xload_b_hi8 load_b_hi8 b_hi8 vload 0 sg13g2_buf_1
xload_b_hi7 load_b_hi7 b_hi7 vload 0 sg13g2_buf_1
xload_b_hi6 load_b_hi6 b_hi6 vload 0 sg13g2_buf_1
xload_b_hi5 load_b_hi5 b_hi5 vload 0 sg13g2_buf_1
xload_b_hi4 load_b_hi4 b_hi4 vload 0 sg13g2_buf_1
xload_b_hi3 load_b_hi3 b_hi3 vload 0 sg13g2_buf_1
xload_b_hi2 load_b_hi2 b_hi2 vload 0 sg13g2_buf_1
xload_b_hi1 load_b_hi1 b_hi1 vload 0 sg13g2_buf_1
xload_b_hi0 load_b_hi0 b_hi0 vload 0 sg13g2_buf_1
xload_b_lo10 load_b_lo10 b_lo10 vload 0 sg13g2_buf_1
xload_b_lo9 load_b_lo9 b_lo9 vload 0 sg13g2_buf_1
xload_b_lo8 load_b_lo8 b_lo8 vload 0 sg13g2_buf_1
xload_b_lo7 load_b_lo7 b_lo7 vload 0 sg13g2_buf_1
xload_b_lo6 load_b_lo6 b_lo6 vload 0 sg13g2_buf_1
xload_b_lo5 load_b_lo5 b_lo5 vload 0 sg13g2_buf_1
xload_b_lo4 load_b_lo4 b_lo4 vload 0 sg13g2_buf_1
xload_b_lo3 load_b_lo3 b_lo3 vload 0 sg13g2_buf_1
xload_b_lo2 load_b_lo2 b_lo2 vload 0 sg13g2_buf_1
xload_b_lo1 load_b_lo1 b_lo1 vload 0 sg13g2_buf_1
xload_b_lo0 load_b_lo0 b_lo0 vload 0 sg13g2_buf_1
cwire_sample sample 0 5f
cwire_cmp_en cmp_en 0 5f
cwire_delta_a delta_a 0 5f
cwire_a_hi10 a_hi10 0 5f
cwire_a_hi9 a_hi9 0 5f
cwire_a_hi8 a_hi8 0 5f
cwire_a_hi7 a_hi7 0 5f
cwire_a_hi6 a_hi6 0 5f
cwire_a_hi5 a_hi5 0 5f
cwire_a_hi4 a_hi4 0 5f
cwire_a_hi3 a_hi3 0 5f
cwire_a_hi2 a_hi2 0 5f
cwire_a_hi1 a_hi1 0 5f
cwire_a_hi0 a_hi0 0 5f
cwire_a_lo10 a_lo10 0 5f
cwire_a_lo9 a_lo9 0 5f
cwire_a_lo8 a_lo8 0 5f
cwire_a_lo7 a_lo7 0 5f
cwire_a_lo6 a_lo6 0 5f
cwire_a_lo5 a_lo5 0 5f
cwire_a_lo4 a_lo4 0 5f
cwire_a_lo3 a_lo3 0 5f
cwire_a_lo2 a_lo2 0 5f
cwire_a_lo1 a_lo1 0 5f
cwire_a_lo0 a_lo0 0 5f
cwire_b_hi10 b_hi10 0 5f
cwire_b_hi9 b_hi9 0 5f
cwire_b_hi8 b_hi8 0 5f
cwire_b_hi7 b_hi7 0 5f
cwire_b_hi6 b_hi6 0 5f
cwire_b_hi5 b_hi5 0 5f
cwire_b_hi4 b_hi4 0 5f
cwire_b_hi3 b_hi3 0 5f
cwire_b_hi2 b_hi2 0 5f
cwire_b_hi1 b_hi1 0 5f
cwire_b_hi0 b_hi0 0 5f
cwire_b_lo10 b_lo10 0 5f
cwire_b_lo9 b_lo9 0 5f
cwire_b_lo8 b_lo8 0 5f
cwire_b_lo7 b_lo7 0 5f
cwire_b_lo6 b_lo6 0 5f
cwire_b_lo5 b_lo5 0 5f
cwire_b_lo4 b_lo4 0 5f
cwire_b_lo3 b_lo3 0 5f
cwire_b_lo2 b_lo2 0 5f
cwire_b_lo1 b_lo1 0 5f
cwire_b_lo0 b_lo0 0 5f

* OBSERVATION LOADS
cwire_data_a11 data_a11 0 3f
cwire_data_a10 data_a10 0 3f
cwire_data_a9 data_a9 0 3f
cwire_data_a8 data_a8 0 3f
cwire_data_a7 data_a7 0 3f
cwire_data_a6 data_a6 0 3f
cwire_data_a5 data_a5 0 3f
cwire_data_a4 data_a4 0 3f
cwire_data_a3 data_a3 0 3f
cwire_data_a2 data_a2 0 3f
cwire_data_a1 data_a1 0 3f
cwire_data_a0 data_a0 0 3f
cwire_data_b11 data_b11 0 3f
cwire_data_b10 data_b10 0 3f
cwire_data_b9 data_b9 0 3f
cwire_data_b8 data_b8 0 3f
cwire_data_b7 data_b7 0 3f
cwire_data_b6 data_b6 0 3f
cwire_data_b5 data_b5 0 3f
cwire_data_b4 data_b4 0 3f
cwire_data_b3 data_b3 0 3f
cwire_data_b2 data_b2 0 3f
cwire_data_b1 data_b1 0 3f
cwire_data_b0 data_b0 0 3f
cwire_data_valid data_valid 0 3f
cwire_scan_out scan_out 0 3f
cwire_scan_frame scan_frame 0 3f

.save vdd#branch v(clk) v(sample) v(data_valid)
+ v(data_a11) v(data_a10) v(data_a9) v(data_a8) v(data_a7) v(data_a6) v(data_a5) v(data_a4) v(data_a3) v(data_a2) v(data_a1) v(data_a0)
+ v(data_b11) v(data_b10) v(data_b9) v(data_b8) v(data_b7) v(data_b6) v(data_b5) v(data_b4) v(data_b3) v(data_b2) v(data_b1) v(data_b0)

* A 10 ns step limit makes this run faster. Between clock edges every gate is static, so the longer
* steps lose no charge. The KLU solver takes 31% less analysis time here than the default sparse
* solver, with the same mean supply current to nine digits over the first 0.5 us (scratch runs of
* this deck at typ with each solver). The converter decks gain only 1 to 4% from it (sampler and
* delta decks at typ), so they keep the default.
.options klu

.control
tran 1n 1.3u 0 10n
wrdata power_logic.txt i(vdd) v(clk) v(sample) v(data_valid)
+ v(data_a11) v(data_a10) v(data_a9) v(data_a8) v(data_a7) v(data_a6) v(data_a5) v(data_a4) v(data_a3) v(data_a2) v(data_a1) v(data_a0)
+ v(data_b11) v(data_b10) v(data_b9) v(data_b8) v(data_b7) v(data_b6) v(data_b5) v(data_b4) v(data_b3) v(data_b2) v(data_b1) v(data_b0)
.endc
.end
