comparator input-referred offset from a slow differential ramp

.param vcm=0.79 vspan=12m
.param period=62.5n edge=100p t0=1n
.param hold=0.25u ramp=6u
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
* The ramp goes up through the threshold and back down at 4 mV/us, 0.25 mV a clock cycle.
* Averaging the two crossings removes the hysteresis of the latch.
vinp srcp 0 pwl(0 {vcm-vspan/2} {hold} {vcm-vspan/2} {hold+ramp} {vcm+vspan/2}
+ {2*hold+ramp} {vcm+vspan/2} {2*hold+2*ramp} {vcm-vspan/2} {3*hold+2*ramp} {vcm-vspan/2})
vinn srcn 0 pwl(0 {vcm+vspan/2} {hold} {vcm+vspan/2} {hold+ramp} {vcm-vspan/2}
+ {2*hold+ramp} {vcm-vspan/2} {2*hold+2*ramp} {vcm+vspan/2} {3*hold+2*ramp} {vcm+vspan/2})
rinp srcp inp {rsource}
rinn srcn inn {rsource}
ctopp inp 0 {ctop}
ctopn inn 0 {ctop}

* DEVICE AND LOAD
xdut inp inn clk cmp_en dec vbn vdd 0 comparator
xload decbuf dec vdd 0 sg13g2_buf_1

.csparam supply={vdd} settle={hold/2} top={2*hold+ramp}
* A current tolerance of 0.1 nA in place of 1 pA. At the default, one mismatch sample stopped with
* "timestep too small" on the bias's node between its cut switch and its resistor, and the offset
* does not rest on currents that small.
.option abstol=1e-10
.tran 0.1n {3*hold+2*ramp} 0 1n
.save v(dec) v(inp) v(inn)

.include $ROOT/benches/comparator_offset.inc

.end
