comparator decision delay at 1 mV after a full-scale decision of the other sign

.param vcm=0.79 vfull=0.446 vsmall=1m
.param period=62.5n edge=100p t0=1n
.param ctop=2.46p rsource=100

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vref vref 0 {vref}
xbias vbn 0 vref 0 bias

* CLOCK AND ENABLE
vclk clksrc 0 pulse(0 {vdd} {t0} {edge} {edge} {period/2-edge} {period})
rclk clksrc clk {rsource}
xenable cmp_en vdd vdd 0 sg13g2_buf_1

* INPUTS
* Each new differential input arrives at a rising clock edge, as the DAC does in the converter.
* Cycles: +full scale, -1 mV, -full scale, +1 mV.
vinp srcp 0 pwl(0 {vcm+vfull/2}
+ {t0+period} {vcm+vfull/2}   {t0+period+edge} {vcm-vsmall/2}
+ {t0+2*period} {vcm-vsmall/2} {t0+2*period+edge} {vcm-vfull/2}
+ {t0+3*period} {vcm-vfull/2}  {t0+3*period+edge} {vcm+vsmall/2})
vinn srcn 0 pwl(0 {vcm-vfull/2}
+ {t0+period} {vcm-vfull/2}   {t0+period+edge} {vcm+vsmall/2}
+ {t0+2*period} {vcm+vsmall/2} {t0+2*period+edge} {vcm+vfull/2}
+ {t0+3*period} {vcm+vfull/2}  {t0+3*period+edge} {vcm-vsmall/2})
rinp srcp inp {rsource}
rinn srcn inn {rsource}
ctopp inp 0 {ctop}
ctopn inn 0 {ctop}

* DEVICE AND LOAD
xdut inp inn clk cmp_en dec vbn vdd 0 comparator
xload decbuf dec vdd 0 sg13g2_buf_1

.csparam supply={vdd} start={t0} cycle={period}
.tran 10p {t0+4*period}
.save v(clk) v(dec) i(vdd)

.include $ROOT/benches/comparator_delay.inc

.end
