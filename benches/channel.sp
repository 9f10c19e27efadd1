nestrak channel: power-up calibration, then primary hits with secondary pulses
.include $ROOT/benches/channel_env.sp
.model cal_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_ctrl_cosim.vvp"]

* 5, 20, 50 and 100 fC, each with a secondary pulse 60 ns later, then hits of 3 and 2 fC
* each hit is 1 ns up, 2 ns flat, 1 ns down, so Q = 3 ns times the current
* DONE rises near 3.8 us, and the first hit leaves 2 us after it for the baseline's drift
ihits det 0 pwl(0 0
+ 5900n 0 5901n 1.667u 5903n 1.667u 5904n 0
+ 5960n 0 5961n 0.5u 5963n 0.5u 5964n 0
+ 6500n 0 6501n 6.667u 6503n 6.667u 6504n 0
+ 6560n 0 6561n 2u 6563n 2u 6564n 0
+ 7100n 0 7101n 16.67u 7103n 16.67u 7104n 0
+ 7160n 0 7161n 5u 7163n 5u 7164n 0
+ 7700n 0 7701n 33.33u 7703n 33.33u 7704n 0
+ 7760n 0 7761n 10u 7763n 10u 7764n 0
+ 8300n 0 8301n 1u 8303n 1u 8304n 0
+ 8900n 0 8901n 0.6667u 8903n 0.6667u 8904n 0)

.tran 1n 9400n 0 5n
.control
set num_threads=1
save v(shout) v(time_diff) v(reset) v(park) v(done) v(cal_err) v(xfe.xoneshot.busy) v(cmp2) v(c1_4)
run
wrdata channel.dat v(shout) v(time_diff) v(reset) v(park) v(done) v(xfe.xoneshot.busy) v(cal_err) v(cmp2) v(c1_4)
.endc
.end
