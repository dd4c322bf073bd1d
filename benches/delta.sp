bidbranch ADC: delta step in test mode at mid-scale
.include $ROOT/benches/converter.inc

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vref vref 0 {vref}

* CLOCK, RESET AND MODE
* test stays high with test_scan low for the first conversion, which forces delta off, and falls
* mid-conversion before the second, so the run crosses the mode change. The first sampling edge is at
* 375 ns, and data_valid of the second conversion rises at 2187.5 ns.
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 31.15n 62.5n)
vrst rst_n 0 pwl(0 0 100n 0 100.1n {vdd})
ven en 0 pwl(0 0 150n 0 150.1n {vdd})
vstart start 0 {vdd}
vtest test 0 pwl(0 {vdd} 900n {vdd} 900.1n 0)
vscan test_scan 0 0

* INPUT
* +0.3 LSB, so that no comparison starts balanced.
.param lsb={vref/512} level=0.3
vsrcp srcp 0 {vref/2+level*lsb/2}
vsrcn srcn 0 {vref/2-level*lsb/2}
rsrcp srcp vinp 100
rsrcn srcn vinn 100

.save v(srcp) v(srcn) v(sample) v(data_valid) v(test) v(clk) v(xcore.top_pa) v(xcore.top_na)
+ v(data_a11) v(data_a10) v(data_a9) v(data_a8) v(data_a7) v(data_a6) v(data_a5) v(data_a4) v(data_a3) v(data_a2) v(data_a1) v(data_a0)
+ v(data_b11) v(data_b10) v(data_b9) v(data_b8) v(data_b7) v(data_b6) v(data_b5) v(data_b4) v(data_b3) v(data_b2) v(data_b1) v(data_b0)

.control
* The 0.25 ns step also caps the internal time step. At 1 ns the last decision of a marginal comparison
* flipped in a typ mismatch sample, which moved step_lsb by 1.09 LSB.
tran 0.25n 2.25u
linearize
wrdata delta_data.txt v(srcp) v(srcn) v(sample) v(data_valid)
+ v(data_a11) v(data_a10) v(data_a9) v(data_a8) v(data_a7) v(data_a6) v(data_a5) v(data_a4) v(data_a3) v(data_a2) v(data_a1) v(data_a0)
+ v(data_b11) v(data_b10) v(data_b9) v(data_b8) v(data_b7) v(data_b6) v(data_b5) v(data_b4) v(data_b3) v(data_b2) v(data_b1) v(data_b0)
+ v(test) v(clk) v(xcore.top_pa) v(xcore.top_na)
.endc
.end
