nestrak calibration on the model: controller in Icarus, Verilog-A channel idle, ideal ladders
* nestrak.bench_calibration adds the clock, the reset, the vote noise sources vnoise1 and vnoise2,
* the channel's offsets and the read-out
vsupply vdd 0 {vdd}
vrefl vrefl 0 0.760
vrefh vrefh 0 0.824
vvbl vbl 0 0.799
rclk clk_src clk 50
rrst rst_src rst_n 50
cclk clk 0 5f
crst rst_n 0 5f

* 10 pF tube through 50 ohm, no hit
ctube det 0 10p
rtube det in 50
nchannel in csaout shout cmp1 cmp2 th1 th2 vbl vdd 0 fast channel
.model channel nestrak

* controller
aadc [clk rst_n cmp1 cmp2] [dclk drst dcmp1 dcmp2] to_logic
* one threshold, because an unknown level between two would make 0-x-1 count as two clock edges
.model to_logic adc_bridge in_low={{vdd}/2} in_high={{vdd}/2} rise_delay=10p fall_delay=10p
acore [dclk drst dcmp1 dcmp2]
+ [d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0 dcal_b dpark_b dfast_b ddone derr] cal_ctrl_model
.model cal_ctrl_model d_cosim simulation="ivlng" sim_args=["./cosim_ctrl"]

* the wrapper passes the mode lines out inverted
ainv_cal dcal_b dcal inverter
ainv_park dpark_b dpark inverter
ainv_fast dfast_b dfast inverter
.model inverter d_inverter rise_delay=10p fall_delay=10p
adac [d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0 dcal dpark dfast ddone derr]
+ [c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 cal park fast done cal_err] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=0.2n t_fall=0.2n

* ideal ladders, 1 mV a code and half a step up while CAL is high
bladder1 th1_dac 0 v = v(vrefl) + (v(vrefh) - v(vrefl)) / 64 * (32 * v(c1_5) + 16 * v(c1_4) + 8 * v(c1_3)
+ + 4 * v(c1_2) + 2 * v(c1_1) + v(c1_0) + 0.5 * v(cal)) / v(vdd)
bladder2 th2_dac 0 v = v(vrefl) + (v(vrefh) - v(vrefl)) / 64 * (32 * v(c2_5) + 16 * v(c2_4) + 8 * v(c2_3)
+ + 4 * v(c2_2) + 2 * v(c2_1) + v(c2_0) + 0.5 * v(cal)) / v(vdd)
.end
