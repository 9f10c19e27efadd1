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

* 40 MHz clock and reset through 50 ohm; 186 periods from 250 ns, so the clock stops after DONE
* The clock is built from digital events because each edge of a pulse source sets two breakpoints,
* and after every breakpoint ngspice restarts at a small step.
vclk_cntl clk_cntl 0 1
aclk_osc clk_cntl clk_osc clock_osc
.model clock_osc d_osc(cntl_array=[0 1] freq_array=[40e6 40e6] duty_cycle=0.5 init_phase=180
+ rise_delay=1p fall_delay=1p)
vclk_en clk_en 0 pwl(0 0 245n 0 245.1n 1 4890n 1 4890.1n 0)
aclk_en [clk_en] [clk_gate] clock_gate_in
.model clock_gate_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
aclk_and [clk_osc clk_gate] clk_bits clock_and
.model clock_and d_and(rise_delay=1p fall_delay=1p)
aclk_out [clk_bits] [clk_src] clock_out
.model clock_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=0.5n t_fall=0.5n)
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
