known drain-source voltages through the headroom pick of the comparator noise bench

.param first=0.25 second=0.21

vdd vdd 0 {vdd}
rload vdd 0 1k

.csparam vds_first_value={first} vds_second_value={second}

.control
op
let vds_first = vds_first_value
let vds_second = vds_second_value
.include $ROOT/benches/comparator_headroom.inc
.endc
.end
