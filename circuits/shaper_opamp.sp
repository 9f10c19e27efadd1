.subckt shaper_opamp INP INM OUT IB PARK VDD VSS

* bias, 20 uA into the sink diode
xpb IB IB VDD VDD sg13_lv_pmos w=4u l=0.5u
xpm nb IB VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2
xnb nb nb VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2

* bias filter, 0.1 us, short enough to settle within the start-up wait
xrbf nb nbf VSS rhigh w=0.5u l=18u
xcbf nbf VSS cap_cmim w=36.5u l=36.5u

* input pair, 250 uA a side in moderate inversion for noise
xtail tail nbf VSS VSS sg13_lv_nmos w=100u l=0.5u ng=50
xn1 x INP tail VSS sg13_lv_nmos w=96u l=0.2u ng=16
xn2 m INM tail VSS sg13_lv_nmos w=96u l=0.2u ng=16
xp3 m m VDD VDD sg13_lv_pmos w=48u l=0.3u ng=12
xp4 x m VDD VDD sg13_lv_pmos w=48u l=0.3u ng=12

* output stage, wide so that it still sources the sink current near 1.08 V at 1.14 V
xp5 OUT x VDD VDD sg13_lv_pmos w=168u l=0.3u ng=28
xn6 OUT nbf VSS VSS sg13_lv_nmos w=72u l=0.5u ng=36

* miller compensation with nulling resistor
xcc x z cap_cmim w=16u l=16u
xrz z OUT VSS rppd w=4u l=2.3u

* search bandwidth
* While PARK is high 3 pF more of Miller capacitance cuts the bandwidth about eightfold, which
* takes the op-amp's flat noise above 100 MHz off the comparators during the search.
xpi parkb PARK VDD VDD sg13_lv_pmos w=1u l=0.13u
xpn parkb PARK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xcs x slow cap_cmim w=44.7u l=44.7u
xtsn slow PARK z VSS sg13_lv_nmos w=4u l=0.13u
xtsp slow parkb z VDD sg13_lv_pmos w=8u l=0.13u
.ends shaper_opamp
