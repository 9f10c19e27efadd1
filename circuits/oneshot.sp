.subckt oneshot CMP1 CMP2 CAL PARK TIME_DIFF RESET IB VDD VSS

* bias: 10 uA diode, 5 uA timer sources
xpd IB IB VDD VDD sg13_lv_pmos w=4u l=1u
xps_t src_t IB VDD VDD sg13_lv_pmos w=2u l=1u
xps_r src_r IB VDD VDD sg13_lv_pmos w=2u l=1u
xps_h src_h IB VDD VDD sg13_lv_pmos w=2u l=1u

* input complements
xicmp1_p cmp1b CMP1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xicmp1_n cmp1b CMP1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xicmp2_p cmp2b CMP2 VDD VDD sg13_lv_pmos w=1u l=0.13u
xicmp2_n cmp2b CMP2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xipark_p parkb PARK VDD VDD sg13_lv_pmos w=1u l=0.13u
xipark_n parkb PARK VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* arm condition: both comparators released, not busy, not in calibration
xarm_p1 arm_a CMP1 VDD VDD sg13_lv_pmos w=2u l=0.13u
xarm_p2 arm_b CMP2 arm_a VDD sg13_lv_pmos w=2u l=0.13u
xarm_p3 arm_c busy_d arm_b VDD sg13_lv_pmos w=2u l=0.13u
xarm_p4 arm_set CAL arm_c VDD sg13_lv_pmos w=2u l=0.13u
xarm_n1 arm_set CMP1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xarm_n2 arm_set CMP2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xarm_n3 arm_set busy_d VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xarm_n4 arm_set CAL VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* armed latch, cleared by busy or cal
* Arming needs both comparators seen released, so a comparator still fired when CAL falls or
* when busy ends can never start a hit: only comparator one's next rising edge does.
xarmed_p1 armed_a armedb VDD VDD sg13_lv_pmos w=3u l=0.13u
xarmed_p2 armed_b busy_d armed_a VDD sg13_lv_pmos w=3u l=0.13u
xarmed_p3 armed CAL armed_b VDD sg13_lv_pmos w=3u l=0.13u
xarmed_n1 armed armedb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xarmed_n2 armed busy_d VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xarmed_n3 armed CAL VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xarmedb_p1 armedb_a arm_set VDD VDD sg13_lv_pmos w=2u l=0.13u
xarmedb_p2 armedb armed armedb_a VDD sg13_lv_pmos w=2u l=0.13u
xarmedb_n1 armedb arm_set VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xarmedb_n2 armedb armed VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* busy delayed by about 1 ns, the acknowledge of start
* Start ends only once busy has settled for a nanosecond, so it can never end with the busy
* latch halfway.
xbdly_p busy_db busy VDD VDD sg13_lv_pmos w=0.6u l=1u
xbdly_n busy_db busy VSS VSS sg13_lv_nmos w=0.3u l=1u
xc_bdly busy_db VSS cap_cmim w=5u l=5u
xbd_p busy_d busy_db VDD VDD sg13_lv_pmos w=1u l=0.13u
xbd_n busy_d busy_db VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* start: comparator one while armed, until the delayed busy disarms it
xstart_p1 start_a cmp1b VDD VDD sg13_lv_pmos w=2u l=0.13u
xstart_p2 start armedb start_a VDD sg13_lv_pmos w=2u l=0.13u
xstart_n1 start cmp1b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xstart_n2 start armedb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* busy latch, set by start, cleared by ready or cal
xbusy_p1 busy_a ready VDD VDD sg13_lv_pmos w=3u l=0.13u
xbusy_p2 busy_b CAL busy_a VDD sg13_lv_pmos w=3u l=0.13u
xbusy_p3 busy busyb busy_b VDD sg13_lv_pmos w=3u l=0.13u
xbusy_n1 busy ready VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xbusy_n2 busy CAL VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xbusy_n3 busy busyb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xbusyb_p1 busyb_a start VDD VDD sg13_lv_pmos w=2u l=0.13u
xbusyb_p2 busyb busy busyb_a VDD sg13_lv_pmos w=2u l=0.13u
xbusyb_n1 busyb start VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xbusyb_n2 busyb busy VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* end of time_diff: comparator two while busy, delayed by about 0.7 ns
* TIME_DIFF's width is the crossing difference plus this delay, so a hit that fires both
* comparators together still gives a whole pulse. The slow pull-down sets the delay; the fall is fast.
xfire2_p1 fire2_a cmp2b VDD VDD sg13_lv_pmos w=2u l=0.13u
xfire2_p2 fire2 busyb fire2_a VDD sg13_lv_pmos w=2u l=0.13u
xfire2_n1 fire2 cmp2b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xfire2_n2 fire2 busyb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xdelay_p end2b fire2 VDD VDD sg13_lv_pmos w=1u l=0.13u
xdelay_n end2b fire2 VSS VSS sg13_lv_nmos w=0.3u l=1u
xc_delay end2b VSS cap_cmim w=3.5u l=3.5u
xend_p end2 end2b VDD VDD sg13_lv_pmos w=1u l=0.13u
xend_n end2 end2b VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* end latch, set by end2 or the time-out, cleared while not busy
xtde_p1 tde_a busyb VDD VDD sg13_lv_pmos w=2u l=0.13u
xtde_p2 tdend tdendb tde_a VDD sg13_lv_pmos w=2u l=0.13u
xtde_n1 tdend busyb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xtde_n2 tdend tdendb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xtdeb_p1 tdeb_a end2 VDD VDD sg13_lv_pmos w=3u l=0.13u
xtdeb_p2 tdeb_b tout tdeb_a VDD sg13_lv_pmos w=3u l=0.13u
xtdeb_p3 tdendb tdend tdeb_b VDD sg13_lv_pmos w=3u l=0.13u
xtdeb_n1 tdendb end2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xtdeb_n2 tdendb tout VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xtdeb_n3 tdendb tdend VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* time_diff: busy and not ended
xtd_p1 td_a busyb VDD VDD sg13_lv_pmos w=2u l=0.13u
xtd_p2 td tdend td_a VDD sg13_lv_pmos w=2u l=0.13u
xtd_n1 td busyb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xtd_n2 td tdend VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* reset request: busy once time_diff has ended
xreq_p1 req_a busyb VDD VDD sg13_lv_pmos w=2u l=0.13u
xreq_p2 req tdendb req_a VDD sg13_lv_pmos w=2u l=0.13u
xreq_n1 req busyb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xreq_n2 req tdendb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xireq_p reqb req VDD VDD sg13_lv_pmos w=1u l=0.13u
xireq_n reqb req VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* time-out ramp, 25 ns at 5 uA into 0.21 pF, from start until busy ends
* The ramp stays charged for the rest of busy and holds the end latch set. ngspice restarts a
* rejected time step from its last solution, with no prediction for the kit's transistor models,
* so a latch can come back in the state of the rejected step unless a level forces it.
* Each timer source is steered to ground while its ramp is held, so it stays in saturation.
xsw_t ramp_t busyb src_t VDD sg13_lv_pmos w=1u l=0.13u
xdump_t VSS busy src_t VDD sg13_lv_pmos w=1u l=0.13u
xclr_t ramp_t busyb VSS VSS sg13_lv_nmos w=1u l=0.13u
xc_t ramp_t VSS cap_cmim w=11.8u l=11.8u
xtout1_p toutb ramp_t VDD VDD sg13_lv_pmos w=1u l=0.13u
xtout1_n toutb ramp_t VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xtout2_p tout toutb VDD VDD sg13_lv_pmos w=1u l=0.13u
xtout2_n tout toutb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* reset ramp, 90 ns into 0.75 pF
xsw_r ramp_r reqb src_r VDD sg13_lv_pmos w=1u l=0.13u
xdump_r VSS req src_r VDD sg13_lv_pmos w=1u l=0.13u
xclr_r ramp_r reqb VSS VSS sg13_lv_nmos w=1u l=0.13u
xc_r ramp_r VSS cap_cmim w=22.4u l=22.4u
xrdone1_p rdoneb ramp_r VDD VDD sg13_lv_pmos w=1u l=0.13u
xrdone1_n rdoneb ramp_r VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xrdone2_p rdone rdoneb VDD VDD sg13_lv_pmos w=1u l=0.13u
xrdone2_n rdone rdoneb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* hold-off ramp, 50 ns into 0.42 pF after the reset ends
xsw_h ramp_h rdoneb src_h VDD sg13_lv_pmos w=1u l=0.13u
xdump_h VSS rdone src_h VDD sg13_lv_pmos w=1u l=0.13u
xclr_h ramp_h rdoneb VSS VSS sg13_lv_nmos w=1u l=0.13u
xc_h ramp_h VSS cap_cmim w=16.7u l=16.7u
xhdone_p hdoneb ramp_h VDD VDD sg13_lv_pmos w=1u l=0.13u
xhdone_n hdoneb ramp_h VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* ready: hold-off over and both comparators released
xready_p1 ready_a hdoneb VDD VDD sg13_lv_pmos w=2u l=0.13u
xready_p2 ready_b CMP1 ready_a VDD sg13_lv_pmos w=2u l=0.13u
xready_p3 ready CMP2 ready_b VDD sg13_lv_pmos w=2u l=0.13u
xready_n1 ready hdoneb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xready_n2 ready CMP1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xready_n3 ready CMP2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* reset = park or (request and not done)
xpulse_p1 pulseb req VDD VDD sg13_lv_pmos w=1u l=0.13u
xpulse_p2 pulseb rdoneb VDD VDD sg13_lv_pmos w=1u l=0.13u
xpulse_n1 pulseb req pulse_a VSS sg13_lv_nmos w=1u l=0.13u
xpulse_n2 pulse_a rdoneb VSS VSS sg13_lv_nmos w=1u l=0.13u
xrst_p1 reset_int parkb VDD VDD sg13_lv_pmos w=1u l=0.13u
xrst_p2 reset_int pulseb VDD VDD sg13_lv_pmos w=1u l=0.13u
xrst_n1 reset_int parkb rst_a VSS sg13_lv_nmos w=1u l=0.13u
xrst_n2 rst_a pulseb VSS VSS sg13_lv_nmos w=1u l=0.13u
xrstb_p resetb reset_int VDD VDD sg13_lv_pmos w=1u l=0.13u
xrstb_n resetb reset_int VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xrsto_p RESET resetb VDD VDD sg13_lv_pmos w=4u l=0.13u
xrsto_n RESET resetb VSS VSS sg13_lv_nmos w=2u l=0.13u

* output buffers
xitd_p tdn td VDD VDD sg13_lv_pmos w=1u l=0.13u
xitd_n tdn td VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xtdo_p TIME_DIFF tdn VDD VDD sg13_lv_pmos w=4u l=0.13u
xtdo_n TIME_DIFF tdn VSS VSS sg13_lv_nmos w=2u l=0.13u
* loads of the stack nodes
* A stack node of a few fF left floating between two off devices was thrown far outside the rails
* in ngspice's Newton iterations, which the kit's transistor models do not limit, and the transient
* stopped on its time step as a ramp or a comparator ended. 10 fF on each such node, well above its
* diffusion alone, keeps it anchored and loads no gate output.
cw_src_t src_t VSS 10f
cw_src_r src_r VSS 10f
cw_src_h src_h VSS 10f
cw_arm_a arm_a VSS 10f
cw_arm_b arm_b VSS 10f
cw_arm_c arm_c VSS 10f
cw_armed_a armed_a VSS 10f
cw_armed_b armed_b VSS 10f
cw_armedb_a armedb_a VSS 10f
cw_start_a start_a VSS 10f
cw_busy_a busy_a VSS 10f
cw_busy_b busy_b VSS 10f
cw_busyb_a busyb_a VSS 10f
cw_fire2_a fire2_a VSS 10f
cw_tde_a tde_a VSS 10f
cw_tdeb_a tdeb_a VSS 10f
cw_tdeb_b tdeb_b VSS 10f
cw_td_a td_a VSS 10f
cw_req_a req_a VSS 10f
cw_ready_a ready_a VSS 10f
cw_ready_b ready_b VSS 10f
cw_pulse_a pulse_a VSS 10f
cw_rst_a rst_a VSS 10f
.ends
