* whole channel after power-up: frontend, controller, supply ramp, references, clock and tube
* the deck adds ihits, the charge drawn out of node det
.include $ROOT/circuits/shaper.sp
.include $ROOT/circuits/csa.sp
.include $ROOT/circuits/frontend.sp
.include $ROOT/benches/logic_cells.sp
.include $ROOT/benches/cosim/cal_ctrl.sp

* supply ramp through the package
vsupply supply 0 pwl(0 0 200n {vdd})
rsupply supply vdd 0.5
cdecouple vdd 0 1n

* references and bias, rising with the supply as a board's would
vrefl refl_src 0 pwl(0 0 200n 0.760)
vrefh refh_src 0 pwl(0 0 200n 0.824)
rrefl refl_src vrefl 50
rrefh refh_src vrefh 50
ibias 0 ibias_pin pwl(0 0 200n 10u)

* 40 MHz clock and reset through 50 ohm; the clock stops after DONE, near 4.8 us
vclk clk_src 0 pulse(0 {vdd} 250n 0.5n 0.5n 12n 25n 186)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 300n 0 300.5n {vdd})
rrst rst_src rst_n 50

* 10 pF tube through 50 ohm
ctube det 0 10p
rtube det in 50

xfe in ibias_pin vrefl vrefh c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0
+ cal park fast cmp1 cmp2 time_diff reset shout vdd 0 frontend
xctrl clk rst_n cmp1 cmp2 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0
+ cal park fast done cal_err vdd 0 cal_ctrl
ctd time_diff 0 50f
