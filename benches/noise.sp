nestrak noise: channel in operation and in the calibration state, with its own bias, servo, divider and ladders
.include $ROOT/benches/noise_env.sp

* one 10 fC hit for the gain; the channel is still from the operating point on, so 100 ns of
* baseline are enough before it
ihit det 0 pwl(0 0 100n 0 101n 3.333u 103n 3.333u 104n 0)

.control
set num_threads=1
let vdd_op = @vsupply[dc]
set vdd_level = $&vdd_op
tran 0.1n 500n 0 0.5n
let offset_mv = (v(shout)[0] - v(vbl)[0]) * 1e3
echo "shout_minus_vbl_mv = $&offset_mv"
wrdata noise_pulse.dat v(shout)
* each noise run makes a spectrum plot and a totals plot: noise1, noise3, noise5 hold the spectra,
* noise2, noise4, noise6 each source's rms over the band (the summary, asked for by the last 1),
* which the post groups by block
noise v(shout) ihits dec 40 1k 1G 1
setplot noise1
wrdata noise_operation.dat onoise_spectrum
setplot noise2
print all > noise_operation_totals.txt
alter vmode dc = $vdd_level
noise v(shout, th1) ihits dec 40 1k 1G 1
setplot noise3
wrdata noise_cal_th1.dat onoise_spectrum
setplot noise4
print all > noise_cal_th1_totals.txt
noise v(shout, th2) ihits dec 40 1k 1G 1
setplot noise5
wrdata noise_cal_th2.dat onoise_spectrum
setplot noise6
print all > noise_cal_th2_totals.txt
.endc
.end
