nestrak pulse: preamplifier, shaper and comparator loads with the reset held open
.include $ROOT/circuits/shaper.sp
.include $ROOT/circuits/csa.sp

vsupply vdd 0 {vdd}
vrefl refl_src 0 0.760
vrefh refh_src 0 0.824
rrefl refl_src vrefl 50
rrefh refh_src vrefh 50
ibias 0 ibias_pin 10u

* thresholds 5 and 15 mV below the nominal baseline, through a ladder-like 30 kohm
vth1 th1_src 0 0.794
vth2 th2_src 0 0.784
rth1 th1_src th1 30k
rth2 th2_src th2 30k

* detector: 10 pF tube, charge drawn out through 50 ohm
* each hit is 1 ns up, 2 ns flat, 1 ns down, so Q = 3 ns times the current
* The channel is still from the operating point on, so the first hit comes after 100 ns. The hits
* stay 1 us apart, since each leaves a baseline shift of up to 0.5 mV that is still settling at
* the next.
ctube det 0 10p
rtube det in 50
ihits det 0 pwl(0 0
+ 100n 0 101n 1.667u 103n 1.667u 104n 0
+ 1100n 0 1101n 3.333u 1103n 3.333u 1104n 0
+ 2100n 0 2101n 6.667u 2103n 6.667u 2104n 0
+ 3100n 0 3101n 16.67u 3103n 16.67u 3104n 0
+ 4100n 0 4101n 33.33u 4103n 33.33u 4104n 0)

xbias ibias_pin ib_csa ib_opamp ib_servo ib_cmp1 ib_cmp2 ib_oneshot vdd 0 bias
rload_os vdd ib_oneshot 10k
xcsa in in csaout csaref 0 0 ib_csa vdd 0 csa
xshaper csaout csaref 0 0 vbl shout shout corr corr ib_opamp ib_servo vdd 0 shaper
xvbl vrefl vrefh vbl 0 vbl
xcmp1 shout th1 cmp1 ib_cmp1 vdd 0 comparator
xcmp2 shout th2 cmp2 ib_cmp2 vdd 0 comparator
cw_shout shout 0 30f
ccmp1 cmp1 0 20f
ccmp2 cmp2 0 20f

* r.c sample of the low-pass: one rppd and one cap_cmim drawn as R2 and C1, driven only in the ac run
vrc rc_in 0 dc 0 ac 1
xrc_r rc_in rc_out 0 rppd w=1u l=92u
xrc_c rc_out 0 cap_cmim w=37.4u l=37.4u

* the run ends with the post's 300 ns window after the last hit
.tran 0.1n 4400n 0 0.5n
.control
set num_threads=1
save v(shout) v(csaout) v(rc_out)
run
wrdata pulse.dat v(shout) v(csaout)
ac lin 3 100k 300k
wrdata pulse_rc.dat real(v(rc_out)) imag(v(rc_out))
.endc
.end
