known thresholds through the arithmetic of the comparator offset bench

.param vcm=0.78 vspan=12m
.param hold=0.25u ramp=6u
.param up=2.5m down=0.5m

vdd vdd 0 {vdd}

* INPUTS
* The same ramps as the bench: the difference runs from -2 vspan to +2 vspan and back.
vinp inp 0 pwl(0 {vcm-vspan/2} {hold} {vcm-vspan/2} {hold+ramp} {vcm+vspan/2}
+ {2*hold+ramp} {vcm+vspan/2} {2*hold+2*ramp} {vcm-vspan/2} {3*hold+2*ramp} {vcm-vspan/2})
vinn inn 0 pwl(0 {vcm+vspan/2} {hold} {vcm+vspan/2} {hold+ramp} {vcm-vspan/2}
+ {2*hold+ramp} {vcm-vspan/2} {2*hold+2*ramp} {vcm+vspan/2} {3*hold+2*ramp} {vcm+vspan/2})

* STAND-IN COMPARATOR
* dec rises where the rising difference reaches up and falls where the falling one reaches down.
.param time_rise={hold+(up+vspan)/(2*vspan)*ramp} time_fall={2*hold+ramp+(vspan-down)/(2*vspan)*ramp}
vdec dec 0 pwl(0 0 {time_rise} 0 {time_rise+100p} {vdd} {time_fall} {vdd} {time_fall+100p} 0)

.csparam supply={vdd} settle={hold/2} top={2*hold+ramp}
.tran 0.1n {3*hold+2*ramp} 0 1n
.save v(dec) v(inp) v(inn)
.include $ROOT/benches/comparator_offset.inc
.end
