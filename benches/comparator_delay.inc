.control
run

* Every figure starts at an impossible value, so a failed measure shows as a failure.
let delay_neg = 1
let delay_pos = 1
let dec_full_pos = -1
let dec_full_neg = -1
let half = supply/2
let fall_neg = start + 1.5*cycle - 2n
let fall_pos = start + 3.5*cycle - 2n
let end_full_pos = start + cycle - 1n
let end_full_neg = start + 3*cycle - 1n
let stop = start + 4*cycle

meas tran delay_neg trig v(clk) val=$&half td=$&fall_neg fall=1 targ v(dec) val=$&half td=$&fall_neg fall=1
meas tran delay_pos trig v(clk) val=$&half td=$&fall_pos fall=1 targ v(dec) val=$&half td=$&fall_pos rise=1
meas tran dec_full_pos find v(dec) at=$&end_full_pos
meas tran dec_full_neg find v(dec) at=$&end_full_neg
meas tran supply_current avg i(vdd) from=$&start to=$&stop

let delay_neg_ns = delay_neg*1e9
let delay_pos_ns = delay_pos*1e9
let delay_ns = max(vecmax(delay_neg_ns), vecmax(delay_pos_ns))
let comparator_uw = -supply_current*supply*1e6
echo "delay_neg_ns = $&delay_neg_ns"
echo "delay_pos_ns = $&delay_pos_ns"
echo "dec_after_full_pos = $&dec_full_pos"
echo "dec_after_full_neg = $&dec_full_neg"
echo "comparator_uw = $&comparator_uw"
if dec_full_pos < supply*0.9
  echo "wrong decision: dec was not high after the positive full-scale input"
  let delay_ns = 1e3
end
if dec_full_neg > supply*0.1
  echo "wrong decision: dec was not low after the negative full-scale input"
  let delay_ns = 1e3
end
echo "delay_ns = $&delay_ns"
.endc
