.subckt csa_core ING INF OUT REP_OUT REP_FOLD PBF VBCF VBNF VBS NBF RESET_ON RESET_OFF PARK_B VDD VSS

* folded cascode
* input, 1.0 mA, short l keeps the idle level up at ff
xinput input_drain ING VSS VSS sg13_lv_nmos w=480u l=0.13u ng=25
xinput_cascode fold VBNF input_drain VSS sg13_lv_nmos w=240u l=0.13u ng=25
* top source, 125 units
xtop fold PBF VDD VDD sg13_lv_pmos w=250u l=0.5u ng=125
xcascode OUT VBCF fold fold sg13_lv_pmos w=96u l=0.25u ng=8
* sink, 15 units
xsink_cascode OUT VBS sink_drain VSS sg13_lv_nmos w=240u l=0.5u ng=15
xsink sink_drain NBF VSS VSS sg13_lv_nmos w=60u l=1u ng=15

* replica input finger and its cascode, beside the input device so REF follows OUT's idle level
xrep_input rep_drain REP_OUT VSS VSS sg13_lv_nmos w=19.2u l=0.13u
xrep_input_cascode REP_FOLD VBNF rep_drain VSS sg13_lv_nmos w=9.6u l=0.13u

* feedback, 0.50 pF and 398 kohm, the same units as the shaper's pole-zero copies
xcf INF OUT cap_cmim w=18.21u l=18.21u
xrf INF OUT VSS rhigh w=0.5u l=123u

* reset path, R_r split around the switch
* The dummy is sized from the release injection at all four corners, not at half the switch.
xreset_r_out OUT reset_a VSS rhigh w=1u l=3.25u
xreset_switch reset_a RESET_ON reset_b VSS sg13_lv_nmos w=2u l=0.13u
xreset_dummy reset_b RESET_OFF reset_b VSS sg13_lv_nmos w=1.35u l=0.13u
xreset_r_in reset_b INF VSS rhigh w=1u l=3.25u
* The nmos switch cannot pass the output while it sits near VDD at power-up, so a pmos closes the
* same path while PARK is high. Its release comes once, at the end of calibration.
xpark_switch reset_a PARK_B reset_b VDD sg13_lv_pmos w=1u l=0.13u

.ends csa_core
