nestrak channel: power-up calibration, then primary hits with secondary pulses
.include $ROOT/benches/channel_env.sp
.model cal_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_ctrl_cosim.vvp"]

* 5, 20, 50 and 100 fC, each with a secondary pulse 60 ns later, then hits of 3 and 2 fC
* each hit is 1 ns up, 2 ns flat, 1 ns down, so Q = 3 ns times the current
* DONE rises near 5.2 us, and the first hit leaves 2 us after it for the baseline's drift
ihits det 0 pwl(0 0
+ 7400n 0 7401n 1.667u 7403n 1.667u 7404n 0
+ 7460n 0 7461n 0.5u 7463n 0.5u 7464n 0
+ 8000n 0 8001n 6.667u 8003n 6.667u 8004n 0
+ 8060n 0 8061n 2u 8063n 2u 8064n 0
+ 8600n 0 8601n 16.67u 8603n 16.67u 8604n 0
+ 8660n 0 8661n 5u 8663n 5u 8664n 0
+ 9200n 0 9201n 33.33u 9203n 33.33u 9204n 0
+ 9260n 0 9261n 10u 9263n 10u 9264n 0
+ 9800n 0 9801n 1u 9803n 1u 9804n 0
+ 10400n 0 10401n 0.6667u 10403n 0.6667u 10404n 0)

.tran 1n 10900n 0 5n
.control
set num_threads=1
save v(shout) v(time_diff) v(reset) v(park) v(done) v(cal_err) v(xfe.xoneshot.busy) v(cmp2) v(c1_4)
run
wrdata channel.dat v(shout) v(time_diff) v(reset) v(park) v(done) v(xfe.xoneshot.busy) v(cal_err) v(cmp2) v(c1_4)
.endc
.end
