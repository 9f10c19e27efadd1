.subckt frontend IN IBIAS VREFL VREFH
+ C1_5 C1_4 C1_3 C1_2 C1_1 C1_0 C2_5 C2_4 C2_3 C2_2 C2_1 C2_0
+ CAL PARK FAST CMP1 CMP2 TIME_DIFF RESET SHOUT VDD VSS

xbias IBIAS ib_csa ib_opamp ib_servo ib_cmp1 ib_cmp2 ib_oneshot VDD VSS bias

xcsa IN IN csaout csaref RESET PARK ib_csa VDD VSS csa

xshaper csaout csaref PARK FAST vbl SHOUT SHOUT corr corr ib_opamp ib_servo VDD VSS shaper

xvbl VREFL VREFH vbl VSS vbl
xdac1 VREFL VREFH C1_5 C1_4 C1_3 C1_2 C1_1 C1_0 CAL th1 VDD VSS dac6
xdac2 VREFL VREFH C2_5 C2_4 C2_3 C2_2 C2_1 C2_0 CAL th2 VDD VSS dac6

xcmp1 SHOUT th1 CMP1 ib_cmp1 VDD VSS comparator
xcmp2 SHOUT th2 CMP2 ib_cmp2 VDD VSS comparator

xoneshot CMP1 CMP2 CAL PARK TIME_DIFF RESET ib_oneshot VDD VSS oneshot

* estimated wire loads
cw_shout SHOUT VSS 30f
cw_th1 th1 VSS 10f
cw_th2 th2 VSS 10f
cw_reset RESET VSS 10f
.ends
