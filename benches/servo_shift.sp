nestrak servo shift: channel DC operating points in the calibration state and in operation
.include $ROOT/benches/noise_env.sp

* the post rejects a run whose operating point fell back to a transient one, and a short transient
* after each operating point shows that SHOUT stays put

.control
set num_threads=1
save v(shout) v(vbl) v(vdd)
* operation: preamplifier reset open, shaper input on CSAOUT, servo slow
op
let vdd_op = v(vdd)
set vdd_level = $&vdd_op
let shout_operation = v(shout)
let operation_mv = (v(shout) - v(vbl)) * 1e3
echo "operation_minus_vbl_mv = $&operation_mv"
tran 10n 1u
let drift_operation = (v(shout)[length(v(shout)) - 1] - v(shout)[0]) * 1e6
echo "drift_operation_uv = $&drift_operation"
* calibration state: preamplifier in reset, shaper parked, ladders shifted, servo fast
alter vmode dc = $vdd_level
op
let calibration_mv = (v(shout) - v(vbl)) * 1e3
echo "calibration_minus_vbl_mv = $&calibration_mv"
let shift = (op1.shout_operation - v(shout)) * 1e3
echo "shift_mv = $&shift"
tran 10n 1u
let drift_calibration = (v(shout)[length(v(shout)) - 1] - v(shout)[0]) * 1e6
echo "drift_calibration_uv = $&drift_calibration"
.endc
.end
