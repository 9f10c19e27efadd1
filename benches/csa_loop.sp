nestrak csa loop: Tian probe at the drawn preamplifier core alone, reset open, 10 pF tube at its input
.include $ROOT/circuits/csa_bias.sp
.include $ROOT/circuits/bias.sp

vsupply vdd 0 {vdd}
ibias 0 ibias_pin 10u
xbias ibias_pin ib_csa ib_opamp ib_servo ib_cmp1 ib_cmp2 ib_oneshot vdd 0 bias
rload_opamp vdd ib_opamp 10k
rload_servo vdd ib_servo 10k
rload_cmp1 vdd ib_cmp1 10k
rload_cmp2 vdd ib_cmp2 10k
rload_os vdd ib_oneshot 10k

* tube through 50 ohm; the probe sits between the gate side and the feedback side
ctube det 0 10p
rtube det ing 50
vprobe inf ing dc 0 ac 0
iprobe 0 inf dc 0 ac 0

* no shaper on the output, which is the lightest load and so the least margin
xcore ing inf csaout rep_out rep_fold pbf vbcf vbnf vbs nbf reset_on reset_off park_b vdd 0 csa_core
xcsa_bias csaref 0 0 ib_csa rep_out rep_fold pbf vbcf vbnf vbs nbf reset_on reset_off park_b vdd 0 csa_bias

.control
set num_threads=1
op
print v(csaout) v(csaref)
alter vprobe acmag=1
ac dec 40 1 10g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 10g
let t_csa = -1/(1-1/(2*(ac1.i(vprobe)*ac2.v(inf)-ac1.v(inf)*ac2.i(vprobe))+ac1.v(inf)+ac2.i(vprobe)))
wrdata loop_csa.dat real(t_csa) imag(t_csa)
.endc
.end
