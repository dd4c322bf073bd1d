known delays through the arithmetic of the comparator delay bench

.param period=62.5n edge=100p t0=1n
.param delay_neg=1.3n delay_pos=0.7n first={vdd}

* SUPPLY
* 12 kOhm draws 100 uA, 120 uW at 1.2 V.
vdd vdd 0 {vdd}
rload vdd 0 12k

* CLOCK
vclk clk 0 pulse(0 {vdd} {t0} {edge} {edge} {period/2-edge} {period})

* STAND-IN COMPARATOR
* dec holds the decision after the positive full-scale input, falls delay_neg after the clock's
* falling edge in cycle 1 and rises delay_pos after the one in cycle 3, as the bench's inputs ask.
.param fall_mid={t0+1.5*period+edge/2+delay_neg} rise_mid={t0+3.5*period+edge/2+delay_pos}
vdec dec 0 pwl(0 {first} {fall_mid-edge/2} {first} {fall_mid+edge/2} 0 {rise_mid-edge/2} 0 {rise_mid+edge/2} {vdd})

.csparam supply={vdd} start={t0} cycle={period}
.tran 10p {t0+4*period}
.save v(clk) v(dec) i(vdd)
.include $ROOT/benches/comparator_delay.inc
.end
