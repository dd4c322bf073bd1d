cosim smoke test of the conversion control harness
.include $ROOT/build/ctrl_harness.inc

* CONTROLLER
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/adc_ctrl.vvp"] delay=1p
xctrl clk rst_n en start test test_scan dec_a dec_b sample cmp_en pd cmp_clk delta_a
+ a_hi10 a_hi9 a_hi8 a_hi7 a_hi6 a_hi5 a_hi4 a_hi3 a_hi2 a_hi1 a_hi0
+ a_lo10 a_lo9 a_lo8 a_lo7 a_lo6 a_lo5 a_lo4 a_lo3 a_lo2 a_lo1 a_lo0
+ b_hi10 b_hi9 b_hi8 b_hi7 b_hi6 b_hi5 b_hi4 b_hi3 b_hi2 b_hi1 b_hi0
+ b_lo10 b_lo9 b_lo8 b_lo7 b_lo6 b_lo5 b_lo4 b_lo3 b_lo2 b_lo1 b_lo0
+ data_a11 data_a10 data_a9 data_a8 data_a7 data_a6 data_a5 data_a4 data_a3 data_a2 data_a1 data_a0
+ data_b11 data_b10 data_b9 data_b8 data_b7 data_b6 data_b5 data_b4 data_b3 data_b2 data_b1 data_b0
+ data_valid scan_out scan_frame vdd 0 adc_ctrl_harness

* SUPPLY AND STIMULUS
* The clock gate opens for the edge at 156.25 ns, which leaves idle, and the first sampling edge
* is at 343.75 ns, after three tracking cycles.
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 31.25n 100p 100p 31.15n 62.5n)
vrst rst_n 0 pwl(0 0 40n 0 40.1n {vdd})
ven en 0 pwl(0 0 100n 0 100.1n {vdd})
vstart start 0 {vdd}
vtest test 0 {vdd}
vscan test_scan 0 {vdd}

* DECISIONS
* Each decision arrives 3.75 ns after the falling edge that starts its evaluation. The patterns
* give the codes 0xAAA (2730) on A and 0xCCC (3276) on B, data_valid at 1156.25 ns.
vdec_a dec_a_src 0 pulse(0 {vdd} 441.25n 100p 100p 62.3n 125n)
vdec_b dec_b_src 0 pulse(0 {vdd} 441.25n 100p 100p 124.8n 250n)
rdec_a dec_a_src dec_a 100
rdec_b dec_b_src dec_b 100
cdec_a dec_a 0 5f
cdec_b dec_b 0 5f

* LOADS
csample sample 0 50f
cpd pd 0 10f
ccmp_clk cmp_clk 0 60f
cdelta delta_a 0 20f
chi a_hi10 0 20f
clo a_lo10 0 20f

.tran 0.5n 1.3u

* FIGURES
.meas tran sample_fall when v(sample)={vdd/2} fall=1
.meas tran delta_rise when v(delta_a)={vdd/2} rise=1
.meas tran sample_tfall trig v(sample) val={0.9*vdd} fall=1 targ v(sample) val={0.1*vdd} fall=1
.meas tran valid_rise when v(data_valid)={vdd/2} rise=1
.meas tran frame_rise when v(scan_frame)={vdd/2} rise=1
.meas tran pd_fall when v(pd)={vdd/2} fall=1
.meas tran comparator_clock_rise when v(cmp_clk)={vdd/2} rise=1
.meas tran data_a_code find par('(v(data_a11)*2048 + v(data_a10)*1024 + v(data_a9)*512 + v(data_a8)*256 + v(data_a7)*128 + v(data_a6)*64 + v(data_a5)*32 + v(data_a4)*16 + v(data_a3)*8 + v(data_a2)*4 + v(data_a1)*2 + v(data_a0)*1)/{vdd}') at=1.25u
.meas tran data_b_code find par('(v(data_b11)*2048 + v(data_b10)*1024 + v(data_b9)*512 + v(data_b8)*256 + v(data_b7)*128 + v(data_b6)*64 + v(data_b5)*32 + v(data_b4)*16 + v(data_b3)*8 + v(data_b2)*4 + v(data_b1)*2 + v(data_b0)*1)/{vdd}') at=1.25u
.end
