bidbranch ADC: supply current of the synthesised controller with EN low and CLK running
.include $ROOT/build/adc_ctrl_synth.spice

* SUPPLIES
* The clock buffer has its own supply, so that vdd carries the controller alone.
vdd vdd 0 {vdd}
vclock vclock 0 {vdd}

* CLOCK, RESET AND MODE
* As in the power bench, a buf_16 behind 100 Ohm drives the 109 clock pins.
vclk clk_pulse 0 pulse(0 {vdd} 0 100p 100p 31.15n 62.5n)
rclk clk_pulse clk_source 100
xclk clk clk_source vclock 0 sg13g2_buf_16
vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
ven en 0 0
vtest test 0 0
vscan test_scan 0 0
vdec_a dec_a 0 0
vdec_b dec_b 0 0

* CONTROLLER
* With EN low no output moves, so the outputs are left without their loads.
xctrl clk rst_n en test test_scan dec_a dec_b sample cmp_en a_hi10 a_hi9 a_hi8 a_hi7 a_hi6 a_hi5
+ a_hi4 a_hi3 a_hi2 a_hi1 a_hi0 a_lo10 a_lo9 a_lo8 a_lo7 a_lo6 a_lo5 a_lo4 a_lo3 a_lo2 a_lo1
+ a_lo0 b_hi10 b_hi9 b_hi8 b_hi7 b_hi6 b_hi5 b_hi4 b_hi3 b_hi2 b_hi1 b_hi0 b_lo10 b_lo9 b_lo8
+ b_lo7 b_lo6 b_lo5 b_lo4 b_lo3 b_lo2 b_lo1 b_lo0 delta_a data_a11 data_a10 data_a9 data_a8
+ data_a7 data_a6 data_a5 data_a4 data_a3 data_a2 data_a1 data_a0 data_b11 data_b10 data_b9
+ data_b8 data_b7 data_b6 data_b5 data_b4 data_b3 data_b2 data_b1 data_b0 data_valid scan_out
+ scan_frame vdd 0 adc_ctrl_synth

.options klu
.csparam supply={vdd}
.save vdd#branch v(sample) v(data_valid)

.control
tran 1n 1.3u 0 10n

* IDLE CURRENT
* Two windows of eight clock cycles each, after the reset and the first edges.
meas tran logic_early avg i(vdd) from=300n to=800n
meas tran logic_late avg i(vdd) from=800n to=1300n
meas tran sample_max max v(sample) from=100n to=1300n
meas tran valid_max max v(data_valid) from=100n to=1300n
let idle_logic_ua = -1e6*(logic_early + logic_late)/2
let idle_logic_uw = idle_logic_ua*supply
let idle_logic_drift_ua = 1e6*abs(logic_late - logic_early)
echo "idle_logic_ua = $&idle_logic_ua"
echo "idle_logic_uw = $&idle_logic_uw"
echo "idle_logic_drift_ua = $&idle_logic_drift_ua"
if sample_max > supply/2
  echo "error: sample rose while EN was low"
  quit 1
end
if valid_max > supply/2
  echo "error: data_valid rose while EN was low"
  quit 1
end
.endc
.end
