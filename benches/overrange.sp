nestrak overrange: hits of 200 fC and 1 pC, each followed 1 us later by a 10 fC hit, thresholds at their nominal codes
.include $ROOT/benches/operation_env.sp

* an isolated 10 fC hit first, for reference
ihits det 0 pwl(0 0
+ 300n 0 301n 3.333u 303n 3.333u 304n 0
+ 800n 0 801n 66.67u 803n 66.67u 804n 0
+ 1800n 0 1801n 3.333u 1803n 3.333u 1804n 0
+ 2300n 0 2301n 333.3u 2303n 333.3u 2304n 0
+ 3300n 0 3301n 3.333u 3303n 3.333u 3304n 0)

.tran 1n 3550n 0 5n
.control
set num_threads=1
save v(time_diff) v(reset) v(cmp1) v(cal) v(xfe.xoneshot.busy)
run
wrdata overrange.dat v(time_diff) v(reset) v(cmp1) v(cal) v(xfe.xoneshot.busy)
.endc
.end
