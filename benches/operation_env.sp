* whole channel in operation at its nominal codes, no controller: frontend, supply, references, tube
* the deck adds ihits, the charge drawn out of node det
.include $ROOT/circuits/shaper.sp
.include $ROOT/circuits/csa.sp
.include $ROOT/circuits/frontend.sp
.include $ROOT/benches/logic_cells.sp

vsupply supply 0 {vdd}
rsupply supply vdd 0.5
cdecouple vdd 0 1n

vrefl refl_src 0 0.760
vrefh refh_src 0 0.824
rrefl refl_src vrefl 50
rrefh refh_src vrefh 50
ibias 0 ibias_pin 10u

* codes 34 and 24, thresholds 5 and 15 mV below VBL
xhi 0 hi vdd 0 logic_inv
xlo vdd lo vdd 0 logic_inv

* CAL clears the one-shot's latches, which the operating point leaves undecided, then falls
vcal cal_src 0 pwl(0 {vdd} 50n {vdd} 50.5n 0)
xcal cal_src cal vdd 0 logic_buf

* 10 pF tube through 50 ohm
ctube det 0 10p
rtube det in 50

xfe in ibias_pin vrefl vrefh hi lo lo lo hi lo lo hi hi lo lo lo
+ cal lo lo cmp1 cmp2 time_diff reset shout vdd 0 frontend
ctd time_diff 0 50f
