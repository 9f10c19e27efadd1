nestrak trim: calibration-state channel with seeded noise, then a static read of both thresholds
* the operating point is the settled calibration state; nestrak.bench_trim adds the clock, the reset,
* the noise sources bnoise1 and bnoise2 and the read-out
.include $ROOT/circuits/shaper.sp
.include $ROOT/circuits/csa.sp
.include $ROOT/benches/logic_cells.sp
.include $ROOT/benches/cosim/cal_ctrl.sp
.model cal_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_ctrl_cosim_quick.vvp"]

vsupply vdd 0 {vdd}
vrefl refl_src 0 0.760
vrefh refh_src 0 0.824
rrefl refl_src vrefl 50
rrefh refh_src vrefh 50
ibias 0 ibias_pin 10u
rclk clk_src clk 50
rrst rst_src rst_n 50

* 10 pF tube through 50 ohm, no hit
ctube det 0 10p
rtube det in 50

xbias ibias_pin ib_csa ib_opamp ib_servo ib_cmp1 ib_cmp2 ib_oneshot vdd 0 bias
* the one-shot holds the reset closed while PARK is high, so the reset is PARK itself here
xcsa in in csaout csaref park park ib_csa vdd 0 csa
xshaper csaout csaref park fast vbl shout shout corr corr ib_opamp ib_servo vdd 0 shaper
xvbl vrefl vrefh vbl 0 vbl
xdac1 vrefl vrefh c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 cal th1 vdd 0 dac6
xdac2 vrefl vrefh c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 cal th2 vdd 0 dac6
rload_oneshot vdd ib_oneshot 10k
xctrl clk rst_n cmp1 cmp2 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0
+ cal park fast done cal_err vdd 0 cal_ctrl

* noise between SHOUT and each comparator, then the read-out offset added to SHOUT
vprobe1 sig1 sig1_n dc 0
vprobe2 sig2 sig2_n dc 0
xcmp1 sig1 th1 cmp1 ib_cmp1 vdd 0 comparator
xcmp2 sig2 th2 cmp2 ib_cmp2 vdd 0 comparator

cw_shout shout 0 30f
cw_th1 th1 0 10f
cw_th2 th2 0 10f
.end
