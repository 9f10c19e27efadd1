nestrak loop: Tian probes at the preamplifier, shaper op-amp and servo loop breaks
.include $ROOT/circuits/shaper.sp
.include $ROOT/circuits/csa.sp

vsupply vdd 0 {vdd}
vrefl refl_src 0 0.760
vrefh refh_src 0 0.824
rrefl refl_src vrefl 50
rrefh refh_src vrefh 50
vth1 th1_src 0 0.794
vth2 th2_src 0 0.784
rth1 th1_src th1 30k
rth2 th2_src th2 30k
vfast fast_src 0 0
xfast_buf fast_src fast vdd 0 logic_buf
* the search state parks the shaper and narrows its band, with the servo fast
vpark park_src 0 0
xpark_buf park_src park vdd 0 logic_buf
xvbl vrefl vrefh vbl 0 vbl
.include $ROOT/benches/logic_cells.sp

* each probe: vprobe from the driving side, current injected at its plus node
* preamplifier, reset open
ibias_a 0 ibias_a 10u
xbias_a ibias_a ib_csa_a ib_opamp_a ib_servo_a ib_cmp1_a ib_cmp2_a ib_os_a vdd 0 bias
rtube_a det_a ing_a 50
ctube_a det_a 0 10p
vprobe_a inf_a ing_a dc 0 ac 0
iprobe_a 0 inf_a dc 0 ac 0
xcsa_a ing_a inf_a csaout_a csaref_a 0 0 ib_csa_a vdd 0 csa
xshaper_a csaout_a csaref_a 0 0 vbl shout_a shout_a corr_a corr_a ib_opamp_a ib_servo_a vdd 0 shaper
rload_a vdd ib_os_a 10k
rload_a1 vdd ib_cmp1_a 10k
rload_a2 vdd ib_cmp2_a 10k

* preamplifier, reset closed
ibias_b 0 ibias_b 10u
xbias_b ibias_b ib_csa_b ib_opamp_b ib_servo_b ib_cmp1_b ib_cmp2_b ib_os_b vdd 0 bias
rtube_b det_b ing_b 50
ctube_b det_b 0 10p
vprobe_b inf_b ing_b dc 0 ac 0
iprobe_b 0 inf_b dc 0 ac 0
xcsa_b ing_b inf_b csaout_b csaref_b vdd 0 ib_csa_b vdd 0 csa
xshaper_b csaout_b csaref_b 0 0 vbl shout_b shout_b corr_b corr_b ib_opamp_b ib_servo_b vdd 0 shaper
rload_b vdd ib_os_b 10k
rload_b1 vdd ib_cmp1_b 10k
rload_b2 vdd ib_cmp2_b 10k

* shaper op-amp, both comparators as load
* the probe opens the loop at the op-amp output, ahead of R2, C2 and the comparators on SHOUT
ibias_c 0 ibias_c 10u
xbias_c ibias_c ib_csa_c ib_opamp_c ib_servo_c ib_cmp1_c ib_cmp2_c ib_os_c vdd 0 bias
rtube_c det_c in_c 50
ctube_c det_c 0 10p
xcsa_c in_c in_c csaout_c csaref_c park park ib_csa_c vdd 0 csa
vprobe_c oaout_c shout_c dc 0 ac 0
iprobe_c 0 oaout_c dc 0 ac 0
xshaper_c csaout_c csaref_c park fast vbl oaout_c shout_c corr_c corr_c ib_opamp_c ib_servo_c vdd 0 shaper
xcmp1_c shout_c th1 cmp1_c ib_cmp1_c vdd 0 comparator
xcmp2_c shout_c th2 cmp2_c ib_cmp2_c vdd 0 comparator
ccmp1_c cmp1_c 0 20f
ccmp2_c cmp2_c 0 20f
cw_shout_c shout_c 0 30f
rload_c vdd ib_os_c 10k

* baseline servo, slow then fast
ibias_d 0 ibias_d 10u
xbias_d ibias_d ib_csa_d ib_opamp_d ib_servo_d ib_cmp1_d ib_cmp2_d ib_os_d vdd 0 bias
rtube_d det_d in_d 50
ctube_d det_d 0 10p
xcsa_d in_d in_d csaout_d csaref_d park park ib_csa_d vdd 0 csa
vprobe_d corro_d corri_d dc 0 ac 0
iprobe_d 0 corro_d dc 0 ac 0
xshaper_d csaout_d csaref_d park fast vbl shout_d shout_d corro_d corri_d ib_opamp_d ib_servo_d vdd 0 shaper
xcmp1_d shout_d th1 cmp1_d ib_cmp1_d vdd 0 comparator
xcmp2_d shout_d th2 cmp2_d ib_cmp2_d vdd 0 comparator
ccmp1_d cmp1_d 0 20f
ccmp2_d cmp2_d 0 20f
cw_shout_d shout_d 0 30f
rload_d vdd ib_os_d 10k

* Four channels in one operating point, and the search state after operation, need a firmer shunt
* at ss_cold than the project's 1e11 for Newton to converge. 1 Gohm pulls the 5 Mohm-filtered bias
* gates of the preamplifier by about 0.5%, which no margin notices.
.options rshunt=1e9

.control
set num_threads=1
let vdd_op = @vsupply[dc]
set vdd_level = $&vdd_op
alter vprobe_a acmag=1
alter vprobe_b acmag=1
alter vprobe_c acmag=1
alter vprobe_d acmag=1
ac dec 40 1 10g
alter vprobe_a acmag=0
alter vprobe_b acmag=0
alter vprobe_c acmag=0
alter vprobe_d acmag=0
alter iprobe_a acmag=1
alter iprobe_b acmag=1
alter iprobe_c acmag=1
alter iprobe_d acmag=1
ac dec 40 1 10g
alter vfast dc = $vdd_level
alter iprobe_a acmag=0
alter iprobe_b acmag=0
alter iprobe_c acmag=0
alter iprobe_d acmag=0
alter vprobe_d acmag=1
ac dec 40 1 10g
alter vprobe_d acmag=0
alter iprobe_d acmag=1
ac dec 40 1 10g
alter vpark dc = $vdd_level
alter iprobe_d acmag=0
alter vprobe_c acmag=1
alter vprobe_d acmag=1
ac dec 40 1 10g
alter vprobe_c acmag=0
alter vprobe_d acmag=0
alter iprobe_c acmag=1
alter iprobe_d acmag=1
ac dec 40 1 10g
let t_csa = -1/(1-1/(2*(ac1.i(vprobe_a)*ac2.v(inf_a)-ac1.v(inf_a)*ac2.i(vprobe_a))+ac1.v(inf_a)+ac2.i(vprobe_a)))
let t_csa_reset = -1/(1-1/(2*(ac1.i(vprobe_b)*ac2.v(inf_b)-ac1.v(inf_b)*ac2.i(vprobe_b))+ac1.v(inf_b)+ac2.i(vprobe_b)))
let t_shaper = -1/(1-1/(2*(ac1.i(vprobe_c)*ac2.v(oaout_c)-ac1.v(oaout_c)*ac2.i(vprobe_c))+ac1.v(oaout_c)+ac2.i(vprobe_c)))
let t_servo_slow = -1/(1-1/(2*(ac1.i(vprobe_d)*ac2.v(corro_d)-ac1.v(corro_d)*ac2.i(vprobe_d))+ac1.v(corro_d)+ac2.i(vprobe_d)))
let t_servo_fast = -1/(1-1/(2*(ac3.i(vprobe_d)*ac4.v(corro_d)-ac3.v(corro_d)*ac4.i(vprobe_d))+ac3.v(corro_d)+ac4.i(vprobe_d)))
let t_shaper_search = -1/(1-1/(2*(ac5.i(vprobe_c)*ac6.v(oaout_c)-ac5.v(oaout_c)*ac6.i(vprobe_c))+ac5.v(oaout_c)+ac6.i(vprobe_c)))
let t_servo_search = -1/(1-1/(2*(ac5.i(vprobe_d)*ac6.v(corro_d)-ac5.v(corro_d)*ac6.i(vprobe_d))+ac5.v(corro_d)+ac6.i(vprobe_d)))
wrdata loop_csa.dat real(t_csa) imag(t_csa)
wrdata loop_csa_reset.dat real(t_csa_reset) imag(t_csa_reset)
wrdata loop_shaper.dat real(t_shaper) imag(t_shaper)
wrdata loop_servo_slow.dat real(t_servo_slow) imag(t_servo_slow)
wrdata loop_servo_fast.dat real(t_servo_fast) imag(t_servo_fast)
wrdata loop_shaper_search.dat real(t_shaper_search) imag(t_shaper_search)
wrdata loop_servo_search.dat real(t_servo_search) imag(t_servo_search)
.endc
.end
