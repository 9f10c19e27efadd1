nestrak datasheet
=================

nestrak is one fast-tracking readout channel for a 10 pF drift tube. A hit draws electron charge out
of IN. The preamplifier output rises by Q/Cf, the inverting pole-zero shaper turns that into a
negative pulse below its baseline, and each comparator fires when the shaper output falls below its
threshold. TIME_DIFF rises when comparator one fires, which marks the arrival time, and falls when
comparator two fires, so its width falls as the charge rises. Once comparator two has fired, the
one-shot closes the preamplifier's reset for T_R and then ignores both comparators for a hold-off
T_H, so secondary pulses never reach TIME_DIFF. It re-arms only once both comparators have
released. If comparator two has not fired 35 ns after comparator one, TIME_DIFF ends and the same
reset starts.

At power-up the calibration controller finds, with the shaper idle and its input parked on a quiet
copy of the preamplifier's output level, the lowest ladder code at which each comparator reads fired.
It searches both codes side by side, six bits each, with three votes per bit, loads the flip code
less 5 into ladder one and less 15 into ladder two, and then raises DONE.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.14 to 1.26 V
     - analog and digital supply
   * - IN
     - input
     - about 0.42 V
     - anode wire through the tube's 10 pF
   * - IBIAS
     - input
     - 10 uA into the pin
     - bias reference
   * - VREFL, VREFH
     - input
     - 0.760 V and 0.824 V
     - threshold references, 64 mV apart
   * - CLK
     - input
     - 40 MHz CMOS
     - calibration clock, needed from RST_N until DONE; it may stop after DONE
   * - RST_N
     - input
     - CMOS
     - calibration starts when it rises
   * - TIME_DIFF
     - output
     - CMOS
     - first crossing to second crossing
   * - DONE, CAL_ERR
     - output
     - CMOS
     - calibration finished; a flip code above 63 or below 15

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Design
   * - csa
     - ``circuits/csa.sp``: ``csa_core.sp`` (drawn), ``csa_bias.sp`` (schematic)
     - Folded cascode with a single 480 um NMOS input device at 1 mA, Cf 0.5 pF (cap_cmim) and
       Rf 398 kohm (rhigh). The core (input device, cascodes, current sources, Cf, Rf, the reset
       switch beside its dummy, R_r and the replica's input finger beside the input fingers) is
       drawn by ``layout/csa_core.tcl`` and every bench simulates its extracted netlist. The bias
       filters (2.5 to 10 us, shorted while PARK is high) and the REF replica stay a schematic leaf.
   * - shaper
     - ``circuits/shaper.sp``, ``shaper_opamp.sp``
     - Pole-zero network of eight copies of the preamplifier's Cf and Rf, into an inverting
       multiple-feedback second-order low-pass (R1 1.1 kohm, C1 2.1 pF, R2 24 kohm, R3 700 ohm,
       C2 0.53 pF) on a two-stage Miller op-amp of about 1 mA. While PARK is high 1.5 pF more across
       C2 and 3 pF more Miller capacitance narrow its band for the search, and 5 pF on SHOUT puts the
       op-amp's output pole near 200 MHz.
   * - servo
     - ``circuits/servo.sp``
     - Folded-cascode transconductor with the same devices and currents in both modes. The slow
       mode integrates on 40 pF (cap_cmim) at g2; the fast mode integrates on 1.17 pF with a
       150 kohm zero, and a follower copies it onto g2. A degenerated PMOS source injects the
       correction into the low-pass's summing node.
   * - comparator
     - ``circuits/comparator.sp``
     - NMOS pair into a cascoded mirror, two gain inverters, then a latch with a weak keeper.
   * - dac6
     - ``circuits/dac6.sp``
     - 63 units and three half units of 1 kohm rppd, a half unit switched from the bottom to the top
       when CAL falls, and a PMOS binary tree into 0.49 pF.
   * - oneshot
     - ``circuits/oneshot.sp``
     - Static CMOS latches with current-starved ramps on cap_cmim for the time-out, T_R and T_H.
   * - bias, vbl
     - ``circuits/bias.sp``, ``circuits/vbl.sp``
     - 10 uA NMOS mirror outputs, and an rppd divider at VREFL + 39 mV with a 90 ns filter.
   * - cal_ctrl
     - ``rtl/cal_ctrl.sv``
     - Two-flop synchronisers, an 80-clock start-up wait, two six-bit searches with three votes a
       bit, the end-of-calibration sequence (PARK, then FAST 41 clocks later, then CAL and DONE);
       counters sized from the waits, with an elaboration-time check.

Layout
------

.. image:: csa_layout.png

The preamplifier core, 5795 um2 (CI run of 8fa3e9f), drawn by ``make layout`` (Magic, from the
kit's device generators) and rendered by ``make layout-png``. ``signoff run signoff/csa.toml`` gives zero DRC errors, an LVS
match and the core's own phase margin on the extracted netlist, 103.1 to 106.4 deg over the four
corners (CI run of 8fa3e9f, as in the runs of 924910b and 3bb6e94).

Results
-------

Figures from the clean-clone CI run of 8fa3e9f, whose controller cell takes the clock without input
cells (Run time below); every row outside the channel and trim benches has the figures of the CI
runs of 924910b, 87eb867 and 3bb6e94 before it. The preamplifier core is the extracted layout with
its parallel fingers merged; every other block is a schematic netlist. Worst is the worst corner's figure; the trim and window rows hold
six mismatch samples at each corner, the servo shift row six. Rows still open are in
``signoff/pending`` with their reasons.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Range over the corners
   * - ENC on 10 pF, reset open
     - at most 0.2 fC rms
     - 0.162 (ff_hot)
     - 0.115 to 0.162
   * - sensitivity at 10 fC
     - 4.0 to 6.0 mV/fC
     - 4.75 (ss_hot)
     - 4.75 to 5.19
   * - hit to peak, 5 / 100 fC
     - at most 30 ns
     - 23.2 / 23.4 (ss_hot)
     - 17.7 to 23.4
   * - 5 fC hit to peak against the corner's R·C
     - -5 to 5%
     - +8.9 (ff_hot), open
     - -5.6 (ss_cold) to +8.9
   * - TIME_DIFF at 5 fC; smallest fall between charges
     - at most 20 ns; at least 0
     - 5.56 (ss_hot); 0.203 (ff_hot)
     - 3.75 to 5.56; 0.203 to 0.268
   * - pile-up shift, 5 fC 250 ns after 100 fC
     - -1 to 1 ns
     - -0.158 (ss_cold)
     - -0.158 to -0.066
   * - whole channel, hits handled; hit to ready
     - 4 of 4; at most 200 ns
     - 4; 168.6 (ss_cold)
     - 4 at every corner; 134.8 to 168.6
   * - start-up, ramp to settled baseline
     - at most 2 us
     - 1.92 (ss_cold)
     - 1.02 to 1.92
   * - baseline excursion during the search; drift after DONE
     - at most 0.1 mV each
     - 0.313 (ss_cold), open; 0.082 (ff_hot)
     - 0.021 to 0.313; 0.028 to 0.082
   * - thresholds after trim, less their targets
     - -1 to 1 mV
     - +0.70 (ss_cold sample 4)
     - -0.52 to +0.70
   * - window margins down / up
     - at least 0 mV
     - 19.8 (ff_hot) / 22.5 (ss_hot)
     - 19.8 to 23.3 / 22.5 to 27.2
   * - DC shift of SHOUT between the servo's modes
     - -0.1 to 0.1 mV
     - 0.035 (ff_hot)
     - 0.011 to 0.035
   * - servo share of the output noise power
     - at most 10%
     - 1.47 (ss_hot)
     - 1.38 to 1.47
   * - calibration-state noise, SHOUT to a threshold
     - at most 0.25 mV rms
     - 0.245 (ff_hot)
     - 0.194 to 0.245
   * - phase margin: preamplifier reset open / closed
     - at least 50 deg
     - 130.7 (ss_hot) / 97.2 (ff_hot)
     - 130.7 to 133.0 / 97.2 to 124.8
   * - phase margin: shaper op-amp / servo
     - at least 50 deg
     - 59.7 / 50.5 (ss_cold)
     - 59.7 to 69.9 / 50.5 to 70.1
   * - Verilog-A model's 20 fC peak against the transistors
     - -5 to 5%
     - 2.54 (ss_cold)
     - 1.07 to 2.54
   * - idle supply current at 1.2 V, 27 C
     - at most 3.8 mA
     - 2.77 (tt)
     -
   * - controller: bench failures, unknowns after reset
     - 0
     - 0, 0
     - Icarus
   * - controller flow: violations, setup and hold slack
     - 0; at least 0 ns
     - 0; 18.20; 0.082 ns
     - slow and fast libraries, 5% derate

The three planted faults (a doubled preamplifier feedback capacitor, a Miller capacitor with a
slipped decimal, and a controller that drops FAST one clock after PARK) were each caught in that run,
and the layout fault of ``signoff/csa.toml`` (the dummy's gate rail drawn on to the reset switch's
gate contact, shorting its two control nets) fails LVS.

Threshold trim
--------------

Without trim, the thresholds sit where the ladder's nominal codes put them against the idle baseline
and the comparators' offsets. Each trim run prints both (``untrimmed_th1_mv`` and ``error_th1_mv``,
and their threshold-two twins, in its command log). Over the six seeds at each corner of the CI run
of 8fa3e9f the untrimmed errors were -1.33 to +3.86 mV on threshold one and -0.86 to +4.04 mV on
threshold two, and the trimmed errors -0.52 to +0.70 mV on both, each read from a baseline that moved less than
0.1 mV over the read-out and with both states read 0.1 mV either side of the flip point.

Peaking against R·C
-------------------

The shaper's time constants are rppd and cap_cmim products, which move from 0.82 to 1.22 of their
typical value over the corners. The pulse bench takes R·C from an rppd and a cap_cmim drawn as the
low-pass's R2 and C1 and compares the 5 fC hit-to-peak time with its typical 19.79 ns scaled by it:
-5.6% at ss_cold and +8.9% at ff_hot (CI runs of 924910b and 8fa3e9f) miss the 5% band. About 8 ns of the 19.8 ns do not scale with R·C: the 1-2-1 ns hit's
own 2 ns centroid, about 4.6 ns of the preamplifier's settling against the pole-zero network, and
the op-amp and node capacitance. With an ideal preamplifier and an ideal op-amp in the same run the
miss at ff_hot is still +5.5%. Three attempts on the shaper left it near +8.9% (design notes,
Peaking against R·C), and the row stands in ``signoff/pending``.

Noise by block
--------------

From ``signoff sim signoff/nestrak.toml noise --corner tt,ss_hot`` on the landing commit's circuits
(the noise bench sums each block's device noise sources, 1 kHz to 1 GHz, at SHOUT in operation):

.. list-table::
   :header-rows: 1

   * - Block
     - tt, % of the power
     - ss_hot, % of the power
   * - preamplifier
     - 51.7
     - 50.1
   * - detector (tube and its 50 ohm)
     - 22.3
     - 19.7
   * - shaper op-amp
     - 12.7
     - 15.4
   * - shaper network
     - 10.1
     - 11.2
   * - divider
     - 1.7
     - 2.0
   * - servo
     - 1.4
     - 1.5
   * - bias
     - 0.2
     - 0.2
   * - comparators, ladders, logic
     - 0.0
     - 0.0

ENC is 0.139 fC rms at tt and 0.147 at ss_hot. In the calibration state (servo fast, between SHOUT
and threshold two) the same runs give 0.228 and 0.235 mV rms: servo 32 and 27%, shaper op-amp 19
and 22%, ladders 19 and 20%, shaper network 17 and 18%, divider 8 and 8%, parked preamplifier 4 and
4%. Before the 5 pF that PARK hangs on SHOUT, the op-amp carried 34 and 40% of 0.255 and 0.271 mV
rms, most of it above 100 MHz (design notes, Calibration-state noise).

Crossings
---------

``make crossings`` runs each block's shortest bench, and the whole channel, at slow and cold with fast
passives, fast and hot at 1.14 V, and fast transistors with slow passives, through
``crossings/crossings.toml``. Figures from its run on 6897880 (24 runs, 12 min on 8 cores):

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - slow, cold, fast passives
     - fast, hot, 1.14 V
     - fast, slow passives
   * - ENC, fC rms (0.2)
     - 0.127
     - 0.155
     - 0.133
   * - calibration-state noise, mV rms (0.25)
     - 0.209
     - 0.226
     - 0.231
   * - sensitivity, mV/fC (4 to 6)
     - 5.28
     - 4.89
     - 4.96
   * - hit to peak 5 / 100 fC, ns (30)
     - 17.3 / 17.8
     - 20.5 / 20.5
     - 22.3 / 22.3
   * - hit to peak against R·C, % (±5)
     - +8.9, missed
     - +2.4
     - -6.9, missed
   * - TIME_DIFF at 5 fC, ns; smallest fall
     - 3.51; 0.177
     - 4.56; 0.252
     - 4.79; 0.238
   * - pile-up shift, ns (±1)
     - -0.094
     - -0.053
     - -0.124
   * - servo shift between modes, mV (±0.1)
     - 0.014
     - 0.033
     - 0.012
   * - phase margin csa open / closed, shaper, servo, deg
     - 137 / 118, 63.9, 59.3
     - 133 / 103, 70.1, 76.4
     - 130 / 115, 60.2, 55.6
   * - trim error th1 / th2, mV (±1); windows down / up, mV
     - +0.14 / +0.14; 23.6 / 23.9
     - -0.33 / -0.33; 23.1 / 24.5
     - -0.42 / -0.33; 23.2 / 24.5
   * - channel: hits, ready ns, start-up us
     - stopped (time step); 4, 139, 1.35 with a 2 ns largest step
     - 4, 142, 1.63
     - 4, 158, 1.67
   * - search excursion; drift after DONE, mV (0.1)
     - stopped; 0.021; 0.039 with a 2 ns largest step
     - 0.089; 0.057
     - 0.133, missed; 0.032

The trim runs hold no mismatch there (``--samples 0``). The channel transient at slow,
cold and fast passives stopped at 9.94 us, as the 2 fC hit returned through threshold one, with a
time step of 6e-21 s. Rerun outside signoff from the same deck with a largest step of 2 ns instead of 5 ns,
or with reltol 5e-5, it completed with the figures given above (identical in both reruns);
with abstol 1e-11 it stopped again at 9.44 us. ``signoff/pending`` lists the stop, the search
excursion at fast transistors with slow passives and the peaking misses under corner_crossings.

Run time
--------

The clean-clone ``.ci/run`` of 8fa3e9f (empty HOME, CI=true, 8 cores) took 19 min 30 s of wall
time and 132 CPU minutes (user and system time of the whole run). Minutes of each bench of the
channel's configuration, from the file times of its run folders (8 runs at a time on 8 cores):
trim 49.8 (24 runs), channel 28.6 (4), servo_shift 14.3 (24), noise 9.9, pulse 7.5, model 5.5,
loop 5.3, timediff 4.8, flow 3.2, pileup 2.9 and current 0.2; the three faults took 239 s and
``signoff/csa.toml`` about 15 s.

The clean-clone runs before it, with the same circuits and the clock's two input inverters in the
controller cell, took 223 CPU minutes (924910b: trim 117.8, channel 51.8), 176 (87eb867: trim 91.2,
channel 39.7) and 232 (3bb6e94: trim 118.6, channel 57.5), all with the same figures; that of
85a8d94 in the previous issue's last stop took 153 (trim 77.0, channel 24.6). Each channel deck of
the 924910b run took exactly the time points of the same deck run by ``signoff sim`` at 16:15 (24919
at tt), which took 6.7 minutes there, 13 in that CI run and 9.1 when run again at 18:35, so this
virtual machine's speed moves by up to about 1.5 times. The benches that did not change took 54
minutes together in the 8fa3e9f run, against 46 in that of 87eb867 and 57 in that of 3bb6e94.

The cut came from the time points of the trim deck at tt: 95 a clock period, about 45 on each edge,
set by the clock's input inverters in front of the controller's bridge. The bridge now takes the
clock's ideal edge directly; the channel deck at tt takes 13199 time points instead of 24919, and the
trim deck at tt without mismatch 97 s instead of 246 s with the same read-out (design notes,
Simulation cost of the clock).
