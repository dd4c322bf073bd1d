bidbranch ADC: one triggered conversion from power-down, then the idle current
.include $SIGNOFF_HEADER
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $SIGNOFF_NETLIST
.include $ROOT/benches/converter.inc

* SUPPLIES AND REFERENCE
* The clock buffer of converter.inc has a source of its own, vdd_clock, and is counted in the
* controller's run, where it drives the clock gate.
vdd vdd 0 {vdd}
vref vref 0 {vref}

* CLOCK, RESET AND MODE
* d_cosim holds its outputs low at the operating point, so the bias starts on. Reset raises pd at
* once, and vbn is within microvolts of VSS long before START, which is high for one cycle around
* the edge at 250 ns. That edge leaves idle, the sampling edge follows at 437.5 ns, decision 1 is
* taken at 531 ns and the edge at 1250 ns ends the conversion and asserts pd again.
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 31.15n 62.5n)
vrst rst_n 0 pwl(0 0 100n 0 100.1n {vdd})
ven en 0 pwl(0 0 150n 0 150.1n {vdd})
vstart start 0 pwl(0 0 210n 0 210.1n {vdd} 272.5n {vdd} 272.6n 0)
vtest test 0 0
vscan test_scan 0 0

* INPUT
* The fifth input of the dc bench
.param lsb={vref/512} level=61.2
vsrcp srcp 0 {vref/2+level*lsb/2}
vsrcn srcn 0 {vref/2-level*lsb/2}
rsrcp srcp vinp 100
rsrcn srcn vinn 100

* TAIL REPLICAS
* One tail unit of comparator A's first stage is copied outside the core. Its gate follows vbn and
* its drain the tail node through controlled sources, so the copy loads neither. The second copy
* takes its gate from a bias that never powers down and has a reference source of its own.
egate_wake gate_wake 0 xcore.vbn 0 1
edrain drain_copy 0 xcore.xa.xcmp.tail1 0 1
vtail_wake drain_copy drain_wake 0
xtail_wake drain_wake gate_wake 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vref_on vref_on 0 {vref}
xbias_on vbn_on 0 vref_on 0 bias
egate_on gate_on 0 vbn_on 0 1
vtail_on drain_copy drain_on 0
xtail_on drain_on gate_on 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.save vdd#branch vref#branch vdd_clock#branch vtail_wake#branch vtail_on#branch v(clk) v(start) v(pd) v(xcore.vbn)
+ v(srcp) v(srcn) v(sample) v(dec_a) v(dec_b) v(data_valid)
+ v(data_a11) v(data_a10) v(data_a9) v(data_a8) v(data_a7) v(data_a6) v(data_a5) v(data_a4) v(data_a3) v(data_a2) v(data_a1) v(data_a0)
+ v(data_b11) v(data_b10) v(data_b9) v(data_b8) v(data_b7) v(data_b6) v(data_b5) v(data_b4) v(data_b3) v(data_b2) v(data_b1) v(data_b0)

.control
tran 1n 2.01u
wrdata triggered_converter.txt i(vdd) i(vref) i(vdd_clock) i(vtail_wake) i(vtail_on) v(clk) v(start) v(pd) v(xcore.vbn)
+ v(srcp) v(srcn) v(sample) v(dec_a) v(dec_b) v(data_valid)
+ v(data_a11) v(data_a10) v(data_a9) v(data_a8) v(data_a7) v(data_a6) v(data_a5) v(data_a4) v(data_a3) v(data_a2) v(data_a1) v(data_a0)
+ v(data_b11) v(data_b10) v(data_b9) v(data_b8) v(data_b7) v(data_b6) v(data_b5) v(data_b4) v(data_b3) v(data_b2) v(data_b1) v(data_b0)
.endc
.end
