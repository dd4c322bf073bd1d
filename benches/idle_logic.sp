bidbranch ADC: supply current of the synthesised controller with EN low and CLK running
.include $ROOT/build/adc_ctrl_synth.spice

* SUPPLIES
* The clock buffer and the loads have their own supplies, so that vdd carries the controller alone.
vdd vdd 0 {vdd}
vclock vclock 0 {vdd}
vload vload 0 {vdd}

* CLOCK, RESET AND MODE
* As in the power bench, the converter's sg13g2_buf_4 behind 100 Ohm drives the clock gate. START is
* held high, so that the gate must stay shut on EN alone.
vclk clk_pulse 0 pulse(0 {vdd} 0 100p 100p 31.15n 62.5n)
rclk clk_pulse clk_source 100
xclk clk clk_source vclock 0 sg13g2_buf_4
vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
ven en 0 0
vstart start 0 {vdd}
vtest test 0 0
vscan test_scan 0 0
vdec_a dec_a 0 0
vdec_b dec_b 0 0

* CONTROLLER
* pd and cmp_clk carry the loads of the power bench, so that a clock that ran on would show in the
* current. No other output can move with EN low, and they are left without loads.
xctrl clk rst_n en start test test_scan dec_a dec_b sample cmp_en pd cmp_clk a_hi10 a_hi9 a_hi8
+ a_hi7 a_hi6 a_hi5 a_hi4 a_hi3 a_hi2 a_hi1 a_hi0 a_lo10 a_lo9 a_lo8 a_lo7 a_lo6 a_lo5 a_lo4
+ a_lo3 a_lo2 a_lo1 a_lo0 b_hi10 b_hi9 b_hi8 b_hi7 b_hi6 b_hi5 b_hi4 b_hi3 b_hi2 b_hi1 b_hi0
+ b_lo10 b_lo9 b_lo8 b_lo7 b_lo6 b_lo5 b_lo4 b_lo3 b_lo2 b_lo1 b_lo0 delta_a data_a11 data_a10
+ data_a9 data_a8 data_a7 data_a6 data_a5 data_a4 data_a3 data_a2 data_a1 data_a0 data_b11
+ data_b10 data_b9 data_b8 data_b7 data_b6 data_b5 data_b4 data_b3 data_b2 data_b1 data_b0
+ data_valid scan_out scan_frame vdd 0 adc_ctrl_synth
xload_pd_p vload pd vload vload sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_pd_n 0 pd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload_clk_pa vload cmp_clk vload vload sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_clk_na 0 cmp_clk 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xload_clk_pb vload cmp_clk vload vload sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_clk_nb 0 cmp_clk 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwire_cmp_clk cmp_clk 0 50f

.options klu
.csparam supply={vdd}
.save vdd#branch vclock#branch v(sample) v(data_valid) v(pd) v(cmp_clk)

.control
tran 1n 1.3u 0 10n

* IDLE CURRENT
* Two windows of eight clock cycles each, after the reset and the first edges. The clock buffer's
* current is the bench's share of the macro's idle current.
meas tran logic_early avg i(vdd) from=300n to=800n
meas tran logic_late avg i(vdd) from=800n to=1300n
meas tran clock_buffer avg i(vclock) from=300n to=1300n
meas tran sample_max max v(sample) from=100n to=1300n
meas tran valid_max max v(data_valid) from=100n to=1300n
meas tran pd_min min v(pd) from=100n to=1300n
meas tran comparator_clock_max max v(cmp_clk) from=100n to=1300n
let idle_logic_ua = -1e6*(logic_early + logic_late)/2
let idle_logic_uw = idle_logic_ua*supply
let idle_logic_drift_ua = 1e6*abs(logic_late - logic_early)
let idle_clock_buffer_ua = -1e6*clock_buffer
let idle_with_clock_buffer_ua = idle_logic_ua + idle_clock_buffer_ua
echo "idle_logic_ua = $&idle_logic_ua"
echo "idle_logic_uw = $&idle_logic_uw"
echo "idle_logic_drift_ua = $&idle_logic_drift_ua"
echo "idle_clock_buffer_ua = $&idle_clock_buffer_ua"
echo "idle_with_clock_buffer_ua = $&idle_with_clock_buffer_ua"
if sample_max > supply/2
  echo "error: sample rose while EN was low"
  quit 1
end
if valid_max > supply/2
  echo "error: data_valid rose while EN was low"
  quit 1
end
if pd_min < supply/2
  echo "error: pd fell while EN was low"
  quit 1
end
if comparator_clock_max > supply/2
  echo "error: cmp_clk rose while EN was low"
  quit 1
end
.endc
.end
