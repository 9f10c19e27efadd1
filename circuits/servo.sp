.subckt servo SIG VBL CORR FAST IB VDD VSS

* g2 is the only state node and always carries the 40 pF slow capacitor. With FAST high the
* transconductor drives the fast capacitor on x instead, and a follower copies x onto g2, so both
* modes balance where the transconductor delivers no current.

* FAST and its delayed copies: the fast-mode switches open before the slow-mode ones close
xmi_p fastb FAST VDD VDD sg13_lv_pmos w=1u l=0.13u
xmi_n fastb FAST VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xd1_p fd1 fastb VDD VDD sg13_lv_pmos w=0.5u l=0.5u
xd1_n fd1 fastb VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xd2_p fb2 fd1 VDD VDD sg13_lv_pmos w=0.5u l=0.5u
xd2_n fb2 fd1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xd3_p fd2 fb2 VDD VDD sg13_lv_pmos w=0.5u l=0.5u
xd3_n fd2 fb2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u

* bias: IB sinks 10 uA through 20 pmos fingers of 4u/4u, 0.5 uA each
xpb IB IB VDD VDD sg13_lv_pmos w=80u l=4u ng=20
xpn nb IB VDD VDD sg13_lv_pmos w=8u l=4u ng=2               ; 1 uA into the nmos diode
xnb nb nb VSS VSS sg13_lv_nmos w=4u l=4u ng=4
* pmos cascode gate, about 0.2 V of drop left to the fold sources
xpcs vcp nb VSS VSS sg13_lv_nmos w=0.4u l=4u
xpcd vcp vcp VDD VDD sg13_lv_pmos w=0.3u l=8u

* folded cascode transconductor
* Nmos pair in weak inversion with cascodes on its drains, 0.5 uA fold sources, and only about
* 0.1 uA in the output branch: the output conductance that remains makes the offset depend on
* q's voltage by about 0.1 mV/V, and q sits at x in fast mode and at g2 in slow mode.
xt tail nb VSS VSS sg13_lv_nmos w=3u l=4u ng=2               ; 0.75 uA
xa da VBL tail VSS sg13_lv_nmos w=20u l=2u ng=4
xb db SIG tail VSS sg13_lv_nmos w=20u l=2u ng=4
xac fa vci da VSS sg13_lv_nmos w=8u l=1u ng=2
xbc fb vci db VSS sg13_lv_nmos w=8u l=1u ng=2
xcis vci IB VDD VDD sg13_lv_pmos w=4u l=8u
xcid vci vci tail VSS sg13_lv_nmos w=0.5u l=16u             ; input cascode gate, one diode above the tail
xfa fa IB VDD VDD sg13_lv_pmos w=4u l=4u
xfb fb IB VDD VDD sg13_lv_pmos w=4u l=4u
* slew clamps: a fold node that the pair pulls down is fed from VDD, gated by the other fold node,
* so a large error gets the whole fold current; both leak alike at balance
xsla VDD fb fa VSS sg13_lv_nmos w=0.3u l=4u
xslb VDD fa fb VSS sg13_lv_nmos w=0.3u l=4u
xca ma vcp fa VDD sg13_lv_pmos w=4u l=1u
xcb q vcp fb VDD sg13_lv_pmos w=4u l=1u
* nmos mirror with regulated cascodes
xm1c ma mbg na VSS sg13_lv_nmos w=2u l=1u
xm1 na ma VSS VSS sg13_lv_nmos w=1u l=8u
xm2 nb2 ma VSS VSS sg13_lv_nmos w=1u l=8u
xm2c q nbg nb2 VSS sg13_lv_nmos w=2u l=1u
xbn1 mbg na VSS VSS sg13_lv_nmos w=8u l=2u ng=2
xbp1 mbg IB VDD VDD sg13_lv_pmos w=4u l=4u
xbn2 nbg nb2 VSS VSS sg13_lv_nmos w=8u l=2u ng=2
xbp2 nbg IB VDD VDD sg13_lv_pmos w=4u l=4u

* q drives x in fast mode and g2 in slow mode; small gates keep q's charge small
xqxn q FAST x VSS sg13_lv_nmos w=0.3u l=0.13u
xqxp q fastb x VDD sg13_lv_pmos w=0.3u l=0.13u
xqgn q fb2 g2 VSS sg13_lv_nmos w=0.3u l=0.13u
xqgp q fd2 g2 VDD sg13_lv_pmos w=0.3u l=0.13u

* fast integrator: 0.9 pF on x, split between the rails so that x starts near its working level
* at power-up; 150 kohm in series puts a zero on the follower's pole at g2
xrz x xc VSS rhigh w=0.5u l=55u
xcf1 xc VSS cap_cmim w=14u l=14u
xcf2 xc VDD cap_cmim w=24.2u l=24.2u
* follower, 16 uA, drives g2 in fast mode only; its level shift lies inside the fast loop
xsf VDD x ysf VSS sg13_lv_nmos w=160u l=1u ng=16
xsfb ysf nb VSS VSS sg13_lv_nmos w=64u l=4u ng=64
xtgn ysf FAST g2 VSS sg13_lv_nmos w=4u l=0.13u
xtgp ysf fastb g2 VDD sg13_lv_pmos w=8u l=0.13u
* half-size dummies on the g2 side take back the follower switch's charge
xtdn g2 fastb g2 VSS sg13_lv_nmos w=2u l=0.13u
xtdp g2 FAST g2 VDD sg13_lv_pmos w=4u l=0.13u
* in slow mode x rests on its own diode, away from g2 and the bias lines
xpark vpk fd2 x VDD sg13_lv_pmos w=0.3u l=0.5u
xpkd vpk vpk VDD VDD sg13_lv_pmos w=1u l=4u
xpks vpk nb VSS VSS sg13_lv_nmos w=1u l=4u

* slow integrating capacitor on the state node, 40 pF, half to each rail
* Mim only: a lv mos capacitor of this size leaks up to 100 nA at ff_hot, a mV of slow-mode offset.
xcs1 g2 VSS cap_cmim w=116u l=116u
xcs2 g2 VDD cap_cmim w=116u l=116u

* correction source, degenerated to keep its noise near that of a resistor; 3 to 17 uA over the
* corners with warm-up, g2 between about 0.3 and 0.6 V
xrs VDD src VSS rppd w=1u l=70u
xpc CORR g2 src VDD sg13_lv_pmos w=10u l=1u
.ends servo
