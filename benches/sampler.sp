sampler and CDAC held values of a -1 dBFS 453.125 kHz sine, 64-point coherent record
* Both DACs are set at once to the code whose nominal level is nearest each sample's input, so the
* residue stays within a few LSB and the preamplifiers are linear when it is read. The post-processing
* refuses a run whose residue exceeds 3 LSB. The held charge does not depend on the order in which
* the plates move. The comparators stay idle with cmp_en low and load the top plates through their
* preamplifiers, which keeps the run to three edges per conversion. Eleven conversions after the
* record hold flat input levels and measure the step weights of this run, from which the
* post-processing builds the code levels.
.include build/sampler_stimulus.inc

vdd vdd 0 {vdd}
vref vref 0 {vref}

* INPUT THROUGH THE SOURCE IMPEDANCE
rsrcp srcp vinp 100
rsrcn srcn vinn 100

* KIT BUFFERS
xbclk clk 0 vdd 0 sg13g2_buf_1
xbsample sample sample_src vdd 0 sg13g2_buf_1
xbcmp_en cmp_en 0 vdd 0 sg13g2_buf_1
xbdelta delta_a 0 vdd 0 sg13g2_buf_1
xbahi10 a_hi10 hi10_src vdd 0 sg13g2_buf_1
xbalo10 a_lo10 lo10_src vdd 0 sg13g2_buf_1
xbbhi10 b_hi10 hi10_src vdd 0 sg13g2_buf_1
xbblo10 b_lo10 lo10_src vdd 0 sg13g2_buf_1
xbahi9 a_hi9 hi9_src vdd 0 sg13g2_buf_1
xbalo9 a_lo9 lo9_src vdd 0 sg13g2_buf_1
xbbhi9 b_hi9 hi9_src vdd 0 sg13g2_buf_1
xbblo9 b_lo9 lo9_src vdd 0 sg13g2_buf_1
xbahi8 a_hi8 hi8_src vdd 0 sg13g2_buf_1
xbalo8 a_lo8 lo8_src vdd 0 sg13g2_buf_1
xbbhi8 b_hi8 hi8_src vdd 0 sg13g2_buf_1
xbblo8 b_lo8 lo8_src vdd 0 sg13g2_buf_1
xbahi7 a_hi7 hi7_src vdd 0 sg13g2_buf_1
xbalo7 a_lo7 lo7_src vdd 0 sg13g2_buf_1
xbbhi7 b_hi7 hi7_src vdd 0 sg13g2_buf_1
xbblo7 b_lo7 lo7_src vdd 0 sg13g2_buf_1
xbahi6 a_hi6 hi6_src vdd 0 sg13g2_buf_1
xbalo6 a_lo6 lo6_src vdd 0 sg13g2_buf_1
xbbhi6 b_hi6 hi6_src vdd 0 sg13g2_buf_1
xbblo6 b_lo6 lo6_src vdd 0 sg13g2_buf_1
xbahi5 a_hi5 hi5_src vdd 0 sg13g2_buf_1
xbalo5 a_lo5 lo5_src vdd 0 sg13g2_buf_1
xbbhi5 b_hi5 hi5_src vdd 0 sg13g2_buf_1
xbblo5 b_lo5 lo5_src vdd 0 sg13g2_buf_1
xbahi4 a_hi4 hi4_src vdd 0 sg13g2_buf_1
xbalo4 a_lo4 lo4_src vdd 0 sg13g2_buf_1
xbbhi4 b_hi4 hi4_src vdd 0 sg13g2_buf_1
xbblo4 b_lo4 lo4_src vdd 0 sg13g2_buf_1
xbahi3 a_hi3 hi3_src vdd 0 sg13g2_buf_1
xbalo3 a_lo3 lo3_src vdd 0 sg13g2_buf_1
xbbhi3 b_hi3 hi3_src vdd 0 sg13g2_buf_1
xbblo3 b_lo3 lo3_src vdd 0 sg13g2_buf_1
xbahi2 a_hi2 hi2_src vdd 0 sg13g2_buf_1
xbalo2 a_lo2 lo2_src vdd 0 sg13g2_buf_1
xbbhi2 b_hi2 hi2_src vdd 0 sg13g2_buf_1
xbblo2 b_lo2 lo2_src vdd 0 sg13g2_buf_1
xbahi1 a_hi1 hi1_src vdd 0 sg13g2_buf_1
xbalo1 a_lo1 lo1_src vdd 0 sg13g2_buf_1
xbbhi1 b_hi1 hi1_src vdd 0 sg13g2_buf_1
xbblo1 b_lo1 lo1_src vdd 0 sg13g2_buf_1
xbahi0 a_hi0 hi0_src vdd 0 sg13g2_buf_1
xbalo0 a_lo0 lo0_src vdd 0 sg13g2_buf_1
xbbhi0 b_hi0 hi0_src vdd 0 sg13g2_buf_1
xbblo0 b_lo0 lo0_src vdd 0 sg13g2_buf_1

* CONVERTER
xcore vinp vinn clk sample cmp_en delta_a
+ a_hi10 a_hi9 a_hi8 a_hi7 a_hi6 a_hi5 a_hi4 a_hi3 a_hi2 a_hi1 a_hi0
+ a_lo10 a_lo9 a_lo8 a_lo7 a_lo6 a_lo5 a_lo4 a_lo3 a_lo2 a_lo1 a_lo0
+ b_hi10 b_hi9 b_hi8 b_hi7 b_hi6 b_hi5 b_hi4 b_hi3 b_hi2 b_hi1 b_hi0
+ b_lo10 b_lo9 b_lo8 b_lo7 b_lo6 b_lo5 b_lo4 b_lo3 b_lo2 b_lo1 b_lo0
+ dec_a dec_b pd vdd vref 0 adc_core
* The bias stays on: this bench has no controller to power it down.
vpd pd 0 0
.include cells/adc_core.spice

* DECISION LOADS
* Each decision drives one data input of the controller's flip-flop and about 150 um of Metal2 from
* its comparator to the controller (0.17 fF/um, the Metal2 figure of the kit's OpenROAD platform).
xload_a load_qa clk dec_a vdd vdd 0 sg13g2_dfrbpq_1
xload_b load_qb clk dec_b vdd vdd 0 sg13g2_dfrbpq_1
cwire_dec_a dec_a 0 25f
cwire_dec_b dec_b 0 25f

* Output is interpolated on the 31.25 ns grid, which holds every read point.
.options interp
.save v(xcore.top_pa) v(xcore.top_na) v(xcore.top_pb) v(xcore.top_nb)
.tran 31.25n 75.375u

.control
run
wrdata sampler_tops.txt v(xcore.top_pa) v(xcore.top_na) v(xcore.top_pb) v(xcore.top_nb)
.endc
.end
