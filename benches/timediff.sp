nestrak timediff: TIME_DIFF of 5 to 100 fC hits, thresholds at their nominal codes
.include $ROOT/benches/operation_env.sp

* 5, 10, 20, 50 and 100 fC, 500 ns apart
ihits det 0 pwl(0 0
+ 300n 0 301n 1.667u 303n 1.667u 304n 0
+ 800n 0 801n 3.333u 803n 3.333u 804n 0
+ 1300n 0 1301n 6.667u 1303n 6.667u 1304n 0
+ 1800n 0 1801n 16.67u 1803n 16.67u 1804n 0
+ 2300n 0 2301n 33.33u 2303n 33.33u 2304n 0)

* largest step 2 ns: at 5 ns the one-shot switched within one step and the transient stopped at ss_cold
.tran 1n 2550n 0 2n
.control
set num_threads=1
save v(time_diff) v(cal) v(cmp2)
run
wrdata timediff.dat v(time_diff) v(cal) v(cmp2)
.endc
.end
