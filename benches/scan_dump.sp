bidbranch ADC: raw bits shifted out in scan mode
.include $ROOT/benches/converter.inc

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vref vref 0 {vref}

* CLOCK, RESET AND MODE
* test and test_scan stay high, so delta is switched and every second conversion is shifted out. The
* sampling edges are at 375 ns plus 1 us steps, and the frame of the fifth conversion ends at 6687.5 ns.
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 31.15n 62.5n)
vrst rst_n 0 pwl(0 0 100n 0 100.1n {vdd})
ven en 0 pwl(0 0 150n 0 150.1n {vdd})
vstart start 0 {vdd}
vtest test 0 {vdd}
vscan test_scan 0 {vdd}

* INPUT
* Differential levels in LSB, each at least 0.35 LSB from every nominal decision level of either
* branch. A level changes 12.5 ns after sample rises, 175 ns before its sampling edge.
.param lsb={vref/512}
.param level1=-409.9 level2=-265.4 level3=-123.0 level4=38.3 level5=185.0 level6=317.1
vsrcp srcp 0 pwl(0 {vref/2+level1*lsb/2}
+ 1200n {vref/2+level1*lsb/2} 1200.5n {vref/2+level2*lsb/2}
+ 2200n {vref/2+level2*lsb/2} 2200.5n {vref/2+level3*lsb/2}
+ 3200n {vref/2+level3*lsb/2} 3200.5n {vref/2+level4*lsb/2}
+ 4200n {vref/2+level4*lsb/2} 4200.5n {vref/2+level5*lsb/2}
+ 5200n {vref/2+level5*lsb/2} 5200.5n {vref/2+level6*lsb/2})
vsrcn srcn 0 pwl(0 {vref/2-level1*lsb/2}
+ 1200n {vref/2-level1*lsb/2} 1200.5n {vref/2-level2*lsb/2}
+ 2200n {vref/2-level2*lsb/2} 2200.5n {vref/2-level3*lsb/2}
+ 3200n {vref/2-level3*lsb/2} 3200.5n {vref/2-level4*lsb/2}
+ 4200n {vref/2-level4*lsb/2} 4200.5n {vref/2-level5*lsb/2}
+ 5200n {vref/2-level5*lsb/2} 5200.5n {vref/2-level6*lsb/2})
rsrcp srcp vinp 100
rsrcn srcn vinn 100

.save v(srcp) v(srcn) v(sample) v(data_valid) v(clk) v(scan_out) v(scan_frame)
+ v(data_a11) v(data_a10) v(data_a9) v(data_a8) v(data_a7) v(data_a6) v(data_a5) v(data_a4) v(data_a3) v(data_a2) v(data_a1) v(data_a0)
+ v(data_b11) v(data_b10) v(data_b9) v(data_b8) v(data_b7) v(data_b6) v(data_b5) v(data_b4) v(data_b3) v(data_b2) v(data_b1) v(data_b0)

.control
tran 1n 6.75u
linearize
wrdata scan_data.txt v(srcp) v(srcn) v(sample) v(data_valid)
+ v(data_a11) v(data_a10) v(data_a9) v(data_a8) v(data_a7) v(data_a6) v(data_a5) v(data_a4) v(data_a3) v(data_a2) v(data_a1) v(data_a0)
+ v(data_b11) v(data_b10) v(data_b9) v(data_b8) v(data_b7) v(data_b6) v(data_b5) v(data_b4) v(data_b3) v(data_b2) v(data_b1) v(data_b0)
+ v(clk) v(scan_out) v(scan_frame)
.endc
.end
