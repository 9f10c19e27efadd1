* calibration controller in Icarus, with cmos input and output cells around the bridges
* the deck defines model cal_ctrl_model, the d_cosim of build/cal_ctrl_cosim.vvp, and includes benches/logic_cells.sp
* The clock reaches its bridge without input cells: the bench's clock is an ideal 0.5 ns edge that an
* input cell could only sharpen, and the cells' switching set about 45 time steps on every edge, 60%
* of the trim bench's time (design notes, Simulation cost of the clock).
.subckt cal_ctrl CLK RST_N CMP1 CMP2
+ C1_5 C1_4 C1_3 C1_2 C1_1 C1_0 C2_5 C2_4 C2_3 C2_2 C2_1 C2_0
+ CAL PARK FAST DONE CAL_ERR VDD VSS

xin_rst RST_N rst_b VDD VSS logic_inv
xin_rst2 rst_b rst_a VDD VSS logic_inv
xin_cmp1 CMP1 cmp1_b VDD VSS logic_inv
xin_cmp12 cmp1_b cmp1_a VDD VSS logic_inv
xin_cmp2 CMP2 cmp2_b VDD VSS logic_inv
xin_cmp22 cmp2_b cmp2_a VDD VSS logic_inv

aadc [CLK rst_a cmp1_a cmp2_a] [dclk drst dcmp1 dcmp2] to_logic
* one threshold, because an unknown level between two would make 0-x-1 count as two clock edges
.model to_logic adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p

acore [dclk drst dcmp1 dcmp2]
+ [d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0 dcal_b dpark_b dfast_b ddone derr] cal_ctrl_model

* Verilog leaves the flops unknown until the first clock edge while RST_N is held low, and an unknown
* output reads low like every output at the operating point; the mode lines come inverted, so both
* stand at the reset state that the hardware's asynchronous reset holds from the start.
adac [d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0 dcal_b dpark_b dfast_b ddone derr]
+ [o1_5 o1_4 o1_3 o1_2 o1_1 o1_0 o2_5 o2_4 o2_3 o2_2 o2_1 o2_0 ocal_b opark_b ofast_b odone oerr] from_logic
.model from_logic dac_bridge out_low=0 out_high=1.2 out_undef=0 t_rise=0.2n t_fall=0.2n

* output cells supplied from VDD, one inverter more on the mode lines
xo1_5 o1_5 C1_5 VDD VSS logic_buf
xo1_4 o1_4 C1_4 VDD VSS logic_buf
xo1_3 o1_3 C1_3 VDD VSS logic_buf
xo1_2 o1_2 C1_2 VDD VSS logic_buf
xo1_1 o1_1 C1_1 VDD VSS logic_buf
xo1_0 o1_0 C1_0 VDD VSS logic_buf
xo2_5 o2_5 C2_5 VDD VSS logic_buf
xo2_4 o2_4 C2_4 VDD VSS logic_buf
xo2_3 o2_3 C2_3 VDD VSS logic_buf
xo2_2 o2_2 C2_2 VDD VSS logic_buf
xo2_1 o2_1 C2_1 VDD VSS logic_buf
xo2_0 o2_0 C2_0 VDD VSS logic_buf
xocal ocal_b ocal VDD VSS logic_inv
xocal2 ocal CAL VDD VSS logic_buf
xopark opark_b opark VDD VSS logic_inv
xopark2 opark PARK VDD VSS logic_buf
xofast ofast_b ofast VDD VSS logic_inv
xofast2 ofast FAST VDD VSS logic_buf
xodone odone DONE VDD VSS logic_buf
xoerr oerr CAL_ERR VDD VSS logic_buf
.ends
