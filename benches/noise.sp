nestrak noise: channel in operation and in the calibration state, with its own bias, servo, divider and ladders
.include $ROOT/benches/noise_env.sp

.control
set num_threads=1
op
let vdd_op = v(vdd)
set vdd_level = $&vdd_op
let offset_mv = (v(shout) - v(vbl)) * 1e3
echo "shout_minus_vbl_mv = $&offset_mv"
tran 0.1n 1400n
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
