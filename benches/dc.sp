bidbranch ADC: whole converter at eight DC inputs
.include $ROOT/benches/converter.inc

* SUPPLIES AND REFERENCE
* The reference is fed through vref_ohm and vref_henry. Their defaults are negligible, and make
* vref-wire sets them to a bench reference's bond wire.
.param vref_ohm=1m vref_henry=1p
vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rvref vref_source vref_wire {vref_ohm}
lvref vref_wire vref {vref_henry}

* CLOCK, RESET AND MODE
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 31.15n 62.5n)
vrst rst_n 0 pwl(0 0 100n 0 100.1n {vdd})
ven en 0 pwl(0 0 150n 0 150.1n {vdd})
vstart start 0 {vdd}
vtest test 0 0
vscan test_scan 0 0

* INPUT
* Differential levels in LSB, none on a decision threshold. The first one is converted twice, and each
* level changes mid-conversion while the input switches are open. input_cm moves the common mode.
.param lsb={vref/512} input_cm={vref/2}
.param level1=-485.3 level2=-342.7 level3=-197.4 level4=-58.6 level5=61.2 level6=203.9 level7=347.3 level8=484.6
vsrcp srcp 0 pwl(0 {input_cm+level1*lsb/2}
+ 900n {input_cm+level1*lsb/2} 900.5n {input_cm+level1*lsb/2}
+ 1900n {input_cm+level1*lsb/2} 1900.5n {input_cm+level2*lsb/2}
+ 2900n {input_cm+level2*lsb/2} 2900.5n {input_cm+level3*lsb/2}
+ 3900n {input_cm+level3*lsb/2} 3900.5n {input_cm+level4*lsb/2}
+ 4900n {input_cm+level4*lsb/2} 4900.5n {input_cm+level5*lsb/2}
+ 5900n {input_cm+level5*lsb/2} 5900.5n {input_cm+level6*lsb/2}
+ 6900n {input_cm+level6*lsb/2} 6900.5n {input_cm+level7*lsb/2}
+ 7900n {input_cm+level7*lsb/2} 7900.5n {input_cm+level8*lsb/2})
vsrcn srcn 0 pwl(0 {input_cm-level1*lsb/2}
+ 900n {input_cm-level1*lsb/2} 900.5n {input_cm-level1*lsb/2}
+ 1900n {input_cm-level1*lsb/2} 1900.5n {input_cm-level2*lsb/2}
+ 2900n {input_cm-level2*lsb/2} 2900.5n {input_cm-level3*lsb/2}
+ 3900n {input_cm-level3*lsb/2} 3900.5n {input_cm-level4*lsb/2}
+ 4900n {input_cm-level4*lsb/2} 4900.5n {input_cm-level5*lsb/2}
+ 5900n {input_cm-level5*lsb/2} 5900.5n {input_cm-level6*lsb/2}
+ 6900n {input_cm-level6*lsb/2} 6900.5n {input_cm-level7*lsb/2}
+ 7900n {input_cm-level7*lsb/2} 7900.5n {input_cm-level8*lsb/2})
rsrcp srcp vinp 100
rsrcn srcn vinn 100

.save v(srcp) v(srcn) v(sample) v(data_valid)
+ v(data_a11) v(data_a10) v(data_a9) v(data_a8) v(data_a7) v(data_a6) v(data_a5) v(data_a4) v(data_a3) v(data_a2) v(data_a1) v(data_a0)
+ v(data_b11) v(data_b10) v(data_b9) v(data_b8) v(data_b7) v(data_b6) v(data_b5) v(data_b4) v(data_b3) v(data_b2) v(data_b1) v(data_b0)

.control
tran 1n 9.8u
linearize
wrdata dc_data.txt v(srcp) v(srcn) v(sample) v(data_valid)
+ v(data_a11) v(data_a10) v(data_a9) v(data_a8) v(data_a7) v(data_a6) v(data_a5) v(data_a4) v(data_a3) v(data_a2) v(data_a1) v(data_a0)
+ v(data_b11) v(data_b10) v(data_b9) v(data_b8) v(data_b7) v(data_b6) v(data_b5) v(data_b4) v(data_b3) v(data_b2) v(data_b1) v(data_b0)
.endc
.end
