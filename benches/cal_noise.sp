nestrak calibration-state noise between SHOUT and each threshold
.include $ROOT/benches/noise_env.sp

.control
* 10 points a decade: interpolated onto the trim record's bins, this smooth density gives the rms to
* Nyquist within 0.3% of 20 points a decade, and its points within 4%
set num_threads=1
let vdd_op = @vsupply[dc]
set vdd_level = $&vdd_op
alter vmode dc = $vdd_level
* each noise run makes a spectrum plot and a totals plot: noise1 and noise3 hold the spectra
noise v(shout, th1) ihits dec 10 1k 1G
setplot noise1
wrdata noise_cal_th1.dat onoise_spectrum
noise v(shout, th2) ihits dec 10 1k 1G
setplot noise3
wrdata noise_cal_th2.dat onoise_spectrum
.endc
.end
