nestrak servo shift: channel DC operating points in the calibration state and in operation
.include $ROOT/benches/servo_env.sp

* each state's operating point is the first point of a short transient, which shows that SHOUT
* stays put; the post rejects a run whose operating point fell back to a transient one

.control
set num_threads=1
save v(shout) v(vbl) v(vdd)
* operation: preamplifier reset open, shaper input on CSAOUT, servo slow
tran 10n 1u
let vdd_op = v(vdd)[0]
set vdd_level = $&vdd_op
let shout_operation = v(shout)[0]
let operation_mv = (v(shout)[0] - v(vbl)[0]) * 1e3
echo "operation_minus_vbl_mv = $&operation_mv"
let drift_operation = (v(shout)[length(v(shout)) - 1] - v(shout)[0]) * 1e6
echo "drift_operation_uv = $&drift_operation"
* calibration state: preamplifier in reset, shaper parked, ladders shifted, servo fast
alter vmode dc = $vdd_level
tran 10n 1u
let calibration_mv = (v(shout)[0] - v(vbl)[0]) * 1e3
echo "calibration_minus_vbl_mv = $&calibration_mv"
let shift = (tran1.shout_operation - v(shout)[0]) * 1e3
echo "shift_mv = $&shift"
let drift_calibration = (v(shout)[length(v(shout)) - 1] - v(shout)[0]) * 1e6
echo "drift_calibration_uv = $&drift_calibration"
.endc
.end
