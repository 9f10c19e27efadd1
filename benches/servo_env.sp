* channel for the servo-shift bench: preamplifier, shaper, servo, bias and divider, without the ladders
* and comparators of the noise runs' channel, which set no DC level of SHOUT: the ladders' current
* through the reference pins is the same in both modes, since CAL moves a half unit from the bottom
* of the string to its top, and the comparators load SHOUT only with their gates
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


* detector: 10 pF tube through 50 ohm, with the noise runs' input
ctube det 0 10p
rtube det in 50
ihits det 0 dc 0 ac 1

xbias ibias_pin ib_csa ib_opamp ib_servo ib_cmp1 ib_cmp2 ib_oneshot vdd 0 bias
rload_os vdd ib_oneshot 10k
xcsa in in csaout csaref mode mode ib_csa vdd 0 csa
xshaper csaout csaref mode mode vbl shout shout corr corr ib_opamp ib_servo vdd 0 shaper
xvbl vrefl vrefh vbl 0 vbl
cw_shout shout 0 30f

