.control
run

* Every crossing starts at an impossible time, so a failed measure shows as a failure.
let half = supply/2
let vin = v(inp) - v(inn)
let time_up = -1
let time_down = -1
meas tran time_up when v(dec)=$&half rise=1 td=$&settle
meas tran time_down when v(dec)=$&half fall=1 td=$&top
if time_up < settle
  echo "error: dec never rose on the upward ramp"
  quit 1
end
if time_down < top
  echo "error: dec never fell on the downward ramp"
  quit 1
end
meas tran threshold_up find vin at=$&time_up
meas tran threshold_down find vin at=$&time_down

let offset_mv = 1e3*(threshold_up + threshold_down)/2
let hysteresis_mv = 1e3*(threshold_up - threshold_down)
echo "hysteresis_mv = $&hysteresis_mv"
echo "offset_mv = $&offset_mv"
.endc
