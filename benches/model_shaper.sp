nestrak model shaper: shaper transfer from CSAOUT to SHOUT and the servo's current, with the preamplifier as source and comparator loads
.include $ROOT/circuits/shaper.sp
.include $ROOT/circuits/csa.sp

vsupply vdd 0 {vdd}
vrefl refl_src 0 0.760
vrefh refh_src 0 0.824
rrefl refl_src vrefl 50
rrefh refh_src vrefh 50
ibias 0 ibias_pin 10u
vth1 th1_src 0 0.794
vth2 th2_src 0 0.784
rth1 th1_src th1 30k
rth2 th2_src th2 30k

ctube det 0 10p
rtube det in 50
ihits det 0 dc 0 ac 1n

* servo loop held at its operating point but open for ac
* The servo output is a current, so a series inductor alone would not open the loop and its
* current is shunted to ground as well.
lbreak corro corri 1k
vservo corro corrs 0
cbreak corrs 0 1
vfast fast 0 0

xbias ibias_pin ib_csa ib_opamp ib_servo ib_cmp1 ib_cmp2 ib_oneshot vdd 0 bias
rload_os vdd ib_oneshot 10k
xcsa in in csaout csaref 0 0 ib_csa vdd 0 csa
xshaper csaout csaref 0 fast vbl shout shout corro corri ib_opamp ib_servo vdd 0 shaper
xvbl vrefl vrefh vbl 0 vbl
xcmp1 shout th1 cmp1 ib_cmp1 vdd 0 comparator
xcmp2 shout th2 cmp2 ib_cmp2 vdd 0 comparator
cw_shout shout 0 30f
ccmp1 cmp1 0 20f
ccmp2 cmp2 0 20f

* The operating point at ss_cold does not converge with the project's 1e11 shunt (gmin stepping
* fails and source stepping gives up), as in the loop bench; 1 Gohm pulls the 5 Mohm-filtered
* bias gates of the preamplifier by about 0.5%.
.options rshunt=1e9

.control
set num_threads=1
op
let baseline_mv = (v(shout) - v(vbl)) * 1e3
echo "shout_minus_vbl_mv = $&baseline_mv"
ac dec 40 1k 1G
let transfer = v(shout) / v(csaout)
let transfer_re = real(transfer)
let transfer_im = imag(transfer)
wrdata model_shaper.dat transfer_re transfer_im
let servo = i(vservo) / (v(shout) - v(vbl))
let servo_re = real(servo)
let servo_im = imag(servo)
wrdata model_servo_slow.dat servo_re servo_im
alter vfast dc = {vdd}
op
ac dec 40 1k 1G
let servo = i(vservo) / (v(shout) - v(vbl))
let servo_re = real(servo)
let servo_im = imag(servo)
wrdata model_servo_fast.dat servo_re servo_im
.endc
.end
