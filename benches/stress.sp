sampler device stress with a 110% input through two conversions and three tracking starts
* Conversion 1 holds +110% of full scale and decides every step high, conversion 2 holds -110% and
* decides every step low, as the converter does at those inputs. The DAC lines and sample come from
* kit buffers on the controller's timing, so vs sees the real kicks of both CDACs. The post reads
* every terminal pair of every sampler device from the saved nodes.

.param tc=62.5n edge=100p
.param hold0=50n track1=100n sample1=287.5n sample2=1287.5n
.param vhigh={vref/2+0.55*vref} vlow={vref/2-0.55*vref}

vdd vdd 0 {vdd}
vref vref 0 {vref}

* INPUT THROUGH THE SOURCE IMPEDANCE
* The input changes in the hold phase of each conversion, so every tracking start sees a settled pin.
vsrcp srcp 0 pwl(0 {vhigh} 600n {vhigh} 620n {vlow} 1600n {vlow} 1620n {vhigh})
vsrcn srcn 0 pwl(0 {vlow} 600n {vlow} 620n {vhigh} 1600n {vhigh} 1620n {vlow})
rsrcp srcp vinp 100
rsrcn srcn vinn 100

* SAMPLE, CLOCK AND ENABLE
* The run starts tracking, so the top plates sit on VREF at the operating point. From a start in hold
* the floating tops of the extracted array left the operating point unsolved at slow.
vsample sample_src 0 pwl(0 {vdd} {hold0} {vdd} {hold0+edge} 0 {track1} 0 {track1+edge} {vdd} {sample1} {vdd} {sample1+edge} 0
+ {sample1+13*tc} 0 {sample1+13*tc+edge} {vdd} {sample2} {vdd} {sample2+edge} 0
+ {sample2+13*tc} 0 {sample2+13*tc+edge} {vdd})
xbsample sample sample_src vdd 0 sg13g2_buf_2
xbclk clk 0 vdd 0 sg13g2_buf_1
xbcmp_en cmp_en 0 vdd 0 sg13g2_buf_1

* DELTA, ONE CYCLE AFTER EACH SAMPLING EDGE
vdelta delta_src 0 pwl(0 0 {sample1+tc} 0 {sample1+tc+edge} {vdd} {sample1+13*tc} {vdd} {sample1+13*tc+edge} 0
+ {sample2+tc} 0 {sample2+tc+edge} {vdd} {sample2+13*tc} {vdd} {sample2+13*tc+edge} 0)
xbdelta delta_a delta_src vdd 0 sg13g2_buf_1

* DAC LINES
* Step k switches on the edge k+1 cycles after the sampling edge. hi rises in conversion 1 and lo in
* conversion 2, and both fall back with sample. A's and B's lines of a step share one buf_2, which
* drives the two loads that the controller harness gives one buf_1 each.
.subckt stress_step hi lo vdd k=1
vhi hi_src 0 pwl(0 0 {sample1+(k+1)*tc} 0 {sample1+(k+1)*tc+edge} {vdd} {sample1+13*tc} {vdd} {sample1+13*tc+edge} 0)
vlo lo_src 0 pwl(0 0 {sample2+(k+1)*tc} 0 {sample2+(k+1)*tc+edge} {vdd} {sample2+13*tc} {vdd} {sample2+13*tc+edge} 0)
xbhi hi hi_src vdd 0 sg13g2_buf_2
xblo lo lo_src vdd 0 sg13g2_buf_2
.ends stress_step

xstep1 hi10 lo10 vdd stress_step k=1
xstep2 hi9 lo9 vdd stress_step k=2
xstep3 hi8 lo8 vdd stress_step k=3
xstep4 hi7 lo7 vdd stress_step k=4
xstep5 hi6 lo6 vdd stress_step k=5
xstep6 hi5 lo5 vdd stress_step k=6
xstep7 hi4 lo4 vdd stress_step k=7
xstep8 hi3 lo3 vdd stress_step k=8
xstep9 hi2 lo2 vdd stress_step k=9
xstep10 hi1 lo1 vdd stress_step k=10
xstep11 hi0 lo0 vdd stress_step k=11

* CONVERTER CORE
xcore vinp vinn clk sample cmp_en delta_a
+ hi10 hi9 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0
+ lo10 lo9 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0
+ hi10 hi9 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0
+ lo10 lo9 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0
+ dec_a dec_b pd vdd vref 0 adc_core
* The bias stays on: this bench has no controller to power it down.
vpd pd 0 0
.include cells/adc_core.spice

* DECISION LOADS
* One data input of the controller's flip-flop and about 150 um of Metal2 on each decision.
xload_a load_qa clk dec_a vdd vdd 0 sg13g2_dfrbpq_1
xload_b load_qb clk dec_b vdd vdd 0 sg13g2_dfrbpq_1
cwire_dec_a dec_a 0 25f
cwire_dec_b dec_b 0 25f

* SAVED NODES
* Every net of both samplers, in the order that the post expects from the header line.
.save v(vdd) v(vinp) v(vinn) v(sample) v(xcore.vs_p) v(xcore.vs_n)
+ v(xcore.xsp.s1) v(xcore.xsp.s2) v(xcore.xsp.sdb) v(xcore.xsp.trk_m) v(xcore.xsp.trk) v(xcore.xsp.trkb)
+ v(xcore.xsp.trk1) v(xcore.xsp.trkd) v(xcore.xsp.ground_m) v(xcore.xsp.ground) v(xcore.xsp.ct)
+ v(xcore.xsp.cb) v(xcore.xsp.g) v(xcore.xsp.gp) v(xcore.xsp.g_m)
+ v(xcore.xsp.late_a) v(xcore.xsp.late_c) v(xcore.xsp.late_b) v(xcore.xsp.slate_m) v(xcore.xsp.sample_late)
+ v(xcore.xsp.cb_hold) v(xcore.xsp.chold_m)
+ v(xcore.xsn.s1) v(xcore.xsn.s2) v(xcore.xsn.sdb) v(xcore.xsn.trk_m) v(xcore.xsn.trk) v(xcore.xsn.trkb)
+ v(xcore.xsn.trk1) v(xcore.xsn.trkd) v(xcore.xsn.ground_m) v(xcore.xsn.ground) v(xcore.xsn.ct)
+ v(xcore.xsn.cb) v(xcore.xsn.g) v(xcore.xsn.gp) v(xcore.xsn.g_m)
+ v(xcore.xsn.late_a) v(xcore.xsn.late_c) v(xcore.xsn.late_b) v(xcore.xsn.slate_m) v(xcore.xsn.sample_late)
+ v(xcore.xsn.cb_hold) v(xcore.xsn.chold_m)
.tran 0.1n {sample2+13*tc+200n}

.control
run
set wr_vecnames
set wr_singlescale
wrdata stress_nodes.txt all
.endc
.end
