.subckt shaper IN REF PARK FAST VBL OAOUT SHOUT CORRO CORRI IBA IBS VDD VSS

* park switch
xpi parkb PARK VDD VDD sg13_lv_pmos w=2u l=0.13u
xpn parkb PARK VSS VSS sg13_lv_nmos w=1u l=0.13u
xtin IN parkb pz VSS sg13_lv_nmos w=60u l=0.13u ng=12      ; wide, drives C_pz without compressing at ss_cold
xtip IN PARK pz VDD sg13_lv_pmos w=60u l=0.13u ng=12
xtrn REF PARK pz VSS sg13_lv_nmos w=40u l=0.13u ng=8     ; wide, its noise reaches the comparators in calibration
xtrp REF parkb pz VDD sg13_lv_pmos w=40u l=0.13u ng=8

* pole-zero network, eight copies of the preamplifier's Cf and Rf so the zero tracks its pole
xcpz1 pz pzo cap_cmim w=18.21u l=18.21u
xcpz2 pz pzo cap_cmim w=18.21u l=18.21u
xcpz3 pz pzo cap_cmim w=18.21u l=18.21u
xcpz4 pz pzo cap_cmim w=18.21u l=18.21u
xcpz5 pz pzo cap_cmim w=18.21u l=18.21u
xcpz6 pz pzo cap_cmim w=18.21u l=18.21u
xcpz7 pz pzo cap_cmim w=18.21u l=18.21u
xcpz8 pz pzo cap_cmim w=18.21u l=18.21u
xrpz1 pz pzo VSS rhigh w=0.5u l=123u
xrpz2 pz pzo VSS rhigh w=0.5u l=123u
xrpz3 pz pzo VSS rhigh w=0.5u l=123u
xrpz4 pz pzo VSS rhigh w=0.5u l=123u
xrpz5 pz pzo VSS rhigh w=0.5u l=123u
xrpz6 pz pzo VSS rhigh w=0.5u l=123u
xrpz7 pz pzo VSS rhigh w=0.5u l=123u
xrpz8 pz pzo VSS rhigh w=0.5u l=123u

* multiple-feedback low-pass, summing node at CORRI
* The servo current enters the summing node, which sits at VBL whatever the correction, and
* reaches SHOUT through R2 alone.
xr1 pzo CORRI VSS rppd w=2u l=8.3u            ; 1.1 kohm, with C_pz the differentiator
xc1 CORRI VSS cap_cmim w=37.4u l=37.4u        ; 2.1 pF
xr2 CORRI SHOUT VSS rppd w=1u l=92u           ; 24 kohm, sets the gain
xr3 CORRI inm VSS rppd w=2u l=5.2u            ; 700 ohm
xc2 inm SHOUT cap_cmim w=18.8u l=18.8u        ; 0.53 pF

* search band limit
* While PARK is high 1.5 pF more across C2 halves the low-pass's poles and lowers the noise gain in
* its band, so the comparators vote on less noise. Capacitors carry no DC, so the baseline stays put.
xcs inm narrow cap_cmim w=31.6u l=31.6u
xtsn narrow PARK SHOUT VSS sg13_lv_nmos w=4u l=0.13u
xtsp narrow parkb SHOUT VDD sg13_lv_pmos w=8u l=0.13u
* Above the op-amp's crossover its output noise is flat (first-stage noise current into 1/gm of
* the output device) up to the output pole, and 300 MHz to 1 GHz held a quarter of the search-state
* noise. While PARK is high 5 pF on SHOUT puts that pole near 200 MHz, past the parked loop's
* crossover (60 to 130 MHz over the corners).
xtlp SHOUT parkb lpf VDD sg13_lv_pmos w=32u l=0.13u ng=4
xtln SHOUT PARK lpf VSS sg13_lv_nmos w=8u l=0.13u
xclp lpf VSS cap_cmim w=57.7u l=57.7u              ; 5 pF
xrlp lpf SHOUT VSS rhigh w=0.5u l=74u               ; 200 kohm, holds lpf at SHOUT's level in operation

* op-amp and servo
xamp VBL inm OAOUT IBA PARK VDD VSS shaper_opamp
xservo SHOUT VBL CORRO FAST IBS VDD VSS servo
.ends shaper
