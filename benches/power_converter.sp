bidbranch ADC: supply and reference current of the converter over two conversions
.include $SIGNOFF_HEADER
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $SIGNOFF_NETLIST
.include $ROOT/benches/converter.inc

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vref vref 0 {vref}

* CLOCK, RESET AND MODE
* The controller tracks for three cycles after en, so the first sampling edge is at 250 ns and the
* third, which closes the two measured conversions, at 2250 ns.
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 31.15n 62.5n)
vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
ven en 0 pwl(0 0 40n 0 40.1n {vdd})
vstart start 0 {vdd}
vtest test 0 0
vscan test_scan 0 0

* INPUT
.param lsb={vref/512} level=203.9
vsrcp srcp 0 {vref/2+level*lsb/2}
vsrcn srcn 0 {vref/2-level*lsb/2}
rsrcp srcp vinp 100
rsrcn srcn vinn 100

.save vdd#branch vref#branch v(clk) v(sample) v(dec_a) v(dec_b) v(data_valid)
+ v(data_a11) v(data_a10) v(data_a9) v(data_a8) v(data_a7) v(data_a6) v(data_a5) v(data_a4) v(data_a3) v(data_a2) v(data_a1) v(data_a0)
+ v(data_b11) v(data_b10) v(data_b9) v(data_b8) v(data_b7) v(data_b6) v(data_b5) v(data_b4) v(data_b3) v(data_b2) v(data_b1) v(data_b0)

.control
tran 1n 2.26u
wrdata power_converter.txt i(vdd) i(vref) v(clk) v(sample) v(dec_a) v(dec_b) v(data_valid)
+ v(data_a11) v(data_a10) v(data_a9) v(data_a8) v(data_a7) v(data_a6) v(data_a5) v(data_a4) v(data_a3) v(data_a2) v(data_a1) v(data_a0)
+ v(data_b11) v(data_b10) v(data_b9) v(data_b8) v(data_b7) v(data_b6) v(data_b5) v(data_b4) v(data_b3) v(data_b2) v(data_b1) v(data_b0)
.endc
.end
