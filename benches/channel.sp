nestrak channel: power-up calibration, then primary hits with secondary pulses
.include $ROOT/benches/channel_env.sp
.model cal_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_ctrl_cosim.vvp"]

* 5, 20, 50 and 100 fC, each with a secondary pulse 60 ns later, then hits of 3 and 2 fC
* each hit is 1 ns up, 2 ns flat, 1 ns down, so Q = 3 ns times the current
* DONE rises near 4.8 us, and the first hit leaves 2 us after it for the baseline's drift
ihits det 0 pwl(0 0
+ 6900n 0 6901n 1.667u 6903n 1.667u 6904n 0
+ 6960n 0 6961n 0.5u 6963n 0.5u 6964n 0
+ 7500n 0 7501n 6.667u 7503n 6.667u 7504n 0
+ 7560n 0 7561n 2u 7563n 2u 7564n 0
+ 8100n 0 8101n 16.67u 8103n 16.67u 8104n 0
+ 8160n 0 8161n 5u 8163n 5u 8164n 0
+ 8700n 0 8701n 33.33u 8703n 33.33u 8704n 0
+ 8760n 0 8761n 10u 8763n 10u 8764n 0
+ 9300n 0 9301n 1u 9303n 1u 9304n 0
+ 9900n 0 9901n 0.6667u 9903n 0.6667u 9904n 0)

.tran 1n 10200n 0 5n
.control
set num_threads=1
* trtol 2 instead of the 1 that ngspice sets with co-simulated parts: 16% fewer time points; at 7
* the transient stopped at ss_cold as a hold-off ended (design notes, Transient stops in the one-shot)
set xtrtol=2
save v(shout) v(time_diff) v(reset) v(park) v(done) v(cal_err) v(xfe.xoneshot.busy) v(cmp2) v(c1_4)
run
wrdata channel.dat v(shout) v(time_diff) v(reset) v(park) v(done) v(xfe.xoneshot.busy) v(cal_err) v(cmp2) v(c1_4)
.endc
.end
