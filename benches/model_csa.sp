nestrak model csa: preamplifier step response to a 1 fC hit, loaded by the shaper and comparators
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

* 1 fC drawn out of the tube, 1 ns up, 2 ns flat, 1 ns down
ctube det 0 10p
rtube det in 50
ihits det 0 pwl(0 0 300n 0 301n 0.3333u 303n 0.3333u 304n 0)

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

.tran 0.1n 1550n 0 0.5n
.control
set num_threads=1
op
let input_gm = @n.xcsa.xcore.{input}.nsg13_lv_nmos[gm]
echo "input_gm = $&input_gm"
save v(csaout) v(in)
run
wrdata model_csa.dat v(csaout) v(in)
.endc
.end
