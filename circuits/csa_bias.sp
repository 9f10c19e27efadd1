.subckt csa_bias REF RESET PARK IB REP_OUT REP_FOLD PBF VBCF VBNF VBS NBF RESET_ON RESET_OFF PARK_B VDD VSS

* bias diode and feeds, 10 uA each
xbias_diode IB IB VDD VDD sg13_lv_pmos w=2u l=0.5u
xsink_feed nb IB VDD VDD sg13_lv_pmos w=2u l=0.5u
xinput_cascode_feed vbn IB VDD VDD sg13_lv_pmos w=2u l=0.5u
xsink_cascode_feed VBS IB VDD VDD sg13_lv_pmos w=2u l=0.5u
xsink_diode nb nb VSS VSS sg13_lv_nmos w=4u l=1u
xcascode_sink vbc nb VSS VSS sg13_lv_nmos w=4u l=1u

* cascode gates from triode-stacked copies
* pmos cascode, keeps the fold node about 0.3 V below VDD
xcascode_bias cascode_mid vbc VDD VDD sg13_lv_pmos w=1u l=0.5u
xcascode_diode vbc vbc cascode_mid VDD sg13_lv_pmos w=6.4u l=0.25u
* input cascode, input drain near 0.2 V
xinput_cascode_diode vbn vbn input_cascode_mid VSS sg13_lv_nmos w=2.3u l=0.13u
xinput_cascode_bias input_cascode_mid vbn VSS VSS sg13_lv_nmos w=1u l=1.5u
* sink cascode, sink drain just above saturation
xsink_cascode_diode VBS VBS sink_cascode_mid VSS sg13_lv_nmos w=16u l=0.5u
xsink_cascode_bias sink_cascode_mid VBS VSS VSS sg13_lv_nmos w=1.5u l=0.7u
xsink_cascode_hold VBS VSS cap_cmim w=18.2u l=18.2u

* gate filters
* The bias noise mirrored into the current sources would swamp the input device, so each gate sits
* behind a 2.5 to 10 us RC. PARK shorts the resistors so the bias settles within the calibration time.
* top source, 5 Mohm and 2 pF
xtop_filter IB PBF VSS rhigh w=0.5u l=1540u
xtop_hold PBF VDD cap_cmim w=36.5u l=36.5u
xtop_bypass_n IB PARK PBF VSS sg13_lv_nmos w=2u l=0.13u
xtop_bypass_p IB PARK_B PBF VDD sg13_lv_pmos w=4u l=0.13u
* sink, 2.5 Mohm and 2 pF
xsink_filter nb NBF VSS rhigh w=0.5u l=770u
xsink_hold NBF VSS cap_cmim w=36.5u l=36.5u
xsink_bypass_n nb PARK NBF VSS sg13_lv_nmos w=2u l=0.13u
xsink_bypass_p nb PARK_B NBF VDD sg13_lv_pmos w=4u l=0.13u
* pmos cascode, 1.25 Mohm and 2 pF
xcascode_filter vbc VBCF VSS rhigh w=0.5u l=385u
xcascode_hold VBCF VDD cap_cmim w=36.5u l=36.5u
xcascode_bypass_n vbc PARK VBCF VSS sg13_lv_nmos w=2u l=0.13u
xcascode_bypass_p vbc PARK_B VBCF VDD sg13_lv_pmos w=4u l=0.13u
* input cascode, 1.25 Mohm and 2 pF
xinput_cascode_filter vbn VBNF VSS rhigh w=0.5u l=385u
xinput_cascode_hold VBNF VSS cap_cmim w=36.5u l=36.5u
xinput_cascode_bypass_n vbn PARK VBNF VSS sg13_lv_nmos w=2u l=0.13u
xinput_cascode_bypass_p vbn PARK_B VBNF VDD sg13_lv_pmos w=4u l=0.13u

* control inverters
xreset_inv1_n RESET_OFF RESET VSS VSS sg13_lv_nmos w=1u l=0.13u
xreset_inv1_p RESET_OFF RESET VDD VDD sg13_lv_pmos w=2u l=0.13u
xreset_inv2_n RESET_ON RESET_OFF VSS VSS sg13_lv_nmos w=1u l=0.13u
xreset_inv2_p RESET_ON RESET_OFF VDD VDD sg13_lv_pmos w=2u l=0.13u
xpark_inv_n PARK_B PARK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpark_inv_p PARK_B PARK VDD VDD sg13_lv_pmos w=1u l=0.13u

* replica load, around the input finger and its cascode in the core
xrep_top REP_FOLD PBF VDD VDD sg13_lv_pmos w=10u l=0.5u ng=5
xrep_cascode REP_OUT VBCF REP_FOLD REP_FOLD sg13_lv_pmos w=3.84u l=0.25u
* sink at 25 uA so the replica can take the parked shaper's 8 to 13 uA and stay in its loop
xrep_sink_cascode REP_OUT VBS rep_sink_drain VSS sg13_lv_nmos w=24u l=0.5u
xrep_sink rep_sink_drain NBF VSS VSS sg13_lv_nmos w=6u l=1u
xrep_comp REP_OUT VSS cap_cmim w=36.5u l=36.5u

* ref hold, no series filter resistor
* The parked shaper pushes 8 to 13 uA into REF through its pole-zero resistor, which a filter
* resistor would turn into tens of mV.
xrep_out_short REP_OUT REF VSS rppd w=10u l=0.5u
xref_hold REF VSS cap_cmim w=63.2u l=63.2u

.ends csa_bias
