nestrak servo shift: channel DC operating points in the calibration state and in operation
.include $ROOT/benches/noise_env.sp

* The thresholds are trimmed against the baseline that the servo holds with FAST high and used
* against the one it holds with FAST low. This deck takes both DC operating points of the noise
* bench's channel (preamplifier, shaper, servo, bias, divider, ladders and comparators, with the
* sample's mismatch) and prints the shift of SHOUT between them.
* ngspice falls back to a transient operating point when Newton, gmin and source stepping fail;
* the post script rejects the run if the log shows that. A short transient from each operating
* point then checks that SHOUT stays put (a settled state drifts by nothing).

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
