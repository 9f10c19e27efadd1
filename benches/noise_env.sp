* channel for the noise runs: preamplifier, shaper, servo, bias, divider, both ladders and comparators
* mode sets operation (0) or calibration (1) through vmode
.include $ROOT/circuits/shaper.sp
.include $ROOT/circuits/csa.sp
.include $ROOT/benches/logic_cells.sp

vsupply vdd 0 {vdd}
vrefl refl_src 0 0.760
vrefh refh_src 0 0.824
rrefl refl_src vrefl 50
rrefh refh_src vrefh 50
ibias 0 ibias_pin 10u

* mode lines through logic cells; operation first, calibration by alter
vmode mode_src 0 0
xmode_buf mode_src mode vdd 0 logic_buf

* ladders at codes 34 and 24, near their nominal trims
xt1 0 hi vdd 0 logic_inv
xt0 vdd lo vdd 0 logic_inv

* detector: 10 pF tube through 50 ohm, with the noise runs' input
ctube det 0 10p
rtube det in 50
ihits det 0 dc 0 ac 1

xbias ibias_pin ib_csa ib_opamp ib_servo ib_cmp1 ib_cmp2 ib_oneshot vdd 0 bias
rload_os vdd ib_oneshot 10k
xcsa in in csaout csaref mode mode ib_csa vdd 0 csa
xshaper csaout csaref mode mode vbl shout shout corr corr ib_opamp ib_servo vdd 0 shaper
xvbl vrefl vrefh vbl 0 vbl
xdac1 vrefl vrefh hi lo lo lo hi lo mode th1 vdd 0 dac6
xdac2 vrefl vrefh lo hi hi lo lo lo mode th2 vdd 0 dac6
xcmp1 shout th1 cmp1 ib_cmp1 vdd 0 comparator
xcmp2 shout th2 cmp2 ib_cmp2 vdd 0 comparator
cw_shout shout 0 30f
cw_th1 th1 0 10f
cw_th2 th2 0 10f
ccmp1 cmp1 0 20f
ccmp2 cmp2 0 20f

