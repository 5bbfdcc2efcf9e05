body effect of a 20 mV substrate step on the latch NMOS

.param body=0

* One latch NMOS half at its decision point
Vdrain drain 0 0.9
Vgate gate 0 0.6
Vbody body 0 {body}
Xhalf drain gate 0 body sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

.control
set num_threads=1
save i(vdrain)

* Gate voltage for 20 uA at each body level
* The drain source sinks the drain current, so it reads negative.
alterparam body = 0
reset
dc vgate 0.3 1.0 0.1m
meas dc vgate_zero when i(vdrain)=-20u
set zero = "$&vgate_zero"

alterparam body = -20m
reset
dc vgate 0.3 1.0 0.1m
meas dc vgate_below when i(vdrain)=-20u
set below = "$&vgate_below"

alterparam body = 20m
reset
dc vgate 0.3 1.0 0.1m
meas dc vgate_above when i(vdrain)=-20u
set above = "$&vgate_above"

* Shift and gmb/gm
let shift_below = 1000*($below - $zero)
let shift_above = 1000*($zero - $above)
let expected_shift_mv = (shift_below + shift_above)/2
let gmb_over_gm = expected_shift_mv/20
echo "vgs_20ua_v = $zero"
echo "shift_body_minus_20mv_mv = $&shift_below"
echo "shift_body_plus_20mv_mv = $&shift_above"
echo "expected_shift_mv = $&expected_shift_mv"
echo "gmb_over_gm = $&gmb_over_gm"
.endc
.end
