nestrak pileup: a 5 fC hit alone, then 250 ns after a 100 fC hit, thresholds at their nominal codes
.include $ROOT/benches/operation_env.sp

ihits det 0 pwl(0 0
+ 300n 0 301n 1.667u 303n 1.667u 304n 0
+ 900n 0 901n 33.33u 903n 33.33u 904n 0
+ 1150n 0 1151n 1.667u 1153n 1.667u 1154n 0)

* largest step 2 ns, as in the time-difference bench, which stopped at ss_cold with 5 ns
.tran 1n 1250n 0 2n
.control
set num_threads=1
save v(cmp1) v(cal)
run
wrdata pileup.dat v(cmp1) v(cal)
.endc
.end
