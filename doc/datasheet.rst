nestrak datasheet
=================

nestrak is one fast-tracking readout channel for a 10 pF drift tube, on IHP SG13G2 at 1.14 to
1.26 V and -40 to 85 C. A hit draws electron charge out of IN. The preamplifier output rises by
Q/Cf, the inverting pole-zero shaper turns that into a negative pulse below its baseline, and each
comparator fires when the shaper output falls below its threshold, 5 and 15 mV below the idle
baseline after calibration. TIME_DIFF rises when comparator one fires, which marks the arrival
time, and falls when comparator two fires, so its width falls as the charge rises. The reset of
the preamplifier that follows keeps secondary pulses away from TIME_DIFF, and the channel is ready
for the next hit within 200 ns. Both thresholds are trimmed at power-up by a calibration controller
against the idle baseline, which cancels the comparators' offsets.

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

Operation
---------

A hit starts on comparator one's rising edge, and only when the one-shot is armed, which needs
both comparators and busy to have been low since the last hit or since CAL fell. Comparator one
then sets busy, and busy raises TIME_DIFF about 0.4 to 0.75 ns later. TIME_DIFF falls when
comparator two has been fired, with busy, for about 0.7 ns, so its width is the difference of the
two crossings plus that delay and never shorter than about 1 ns: a hit that fires both comparators
together, far above the range, still gives one whole pulse. If comparator two has not fired 25 ns
after TIME_DIFF rose, the time-out ends it instead.

When TIME_DIFF ends, RESET closes the preamplifier's feedback through R_r for T_R (about 90 ns),
and a hold-off T_H (at least 50 ns) follows its release. Busy, and with it the whole sequence, ends
when the hold-off is over and both comparators have released; secondary pulses during the reset or
the hold-off never reach TIME_DIFF, and comparator one must then rise again to start the next hit.

.. list-table::
   :header-rows: 1

   * - Time
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - hit to ready, 5 to 100 fC (row, at most 200 ns)
     - 151.0
     - 170.3
     - 169.4
     - 136.5
   * - 2 fC hit, ended by the time-out, to ready (row, at most 200 ns)
     - 174.9
     - 196.7
     - 195.5
     - 158.3
   * - 1 pC hit to ready (figure)
     - 141.5
     - 478.7
     - 152.2
     - 123.4

Power-up and calibration
------------------------

RST_N low holds the controller in reset with CAL, PARK and FAST high: the preamplifier is held in
reset, the shaper's input is parked on a quiet copy of the preamplifier's output level, the servo
runs fast, the one-shot is blocked, and both ladders sit half a step up. After RST_N rises and an
80-clock start-up wait, the controller searches both flip codes side by side, six bits each, with
three votes a bit; the flip code is the lowest code at which the idle comparator reads fired. It
loads the flip code less 5 into ladder one and less 15 into ladder two, lowers PARK, waits 41
clocks with the servo still fast, then lowers FAST and CAL and raises DONE. A search that ends at
code 63 unfired, or a flip code below 15, raises CAL_ERR, and a code that would fall below zero
clamps at zero. The clock may stop once DONE is high.

.. image:: plot_powerup.png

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
     - Static CMOS latches and current-starved ramps on cap_cmim for the 25 ns time-out, T_R and
       T_H, whose sources are steered to ground while their ramps are held.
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

The preamplifier core, 5795 um2, drawn by ``make layout`` (Magic, from the kit's device
generators) and rendered by ``make layout-png``. In the CI run of c83ea11 ``signoff run
signoff/csa.toml`` gives zero DRC errors, an LVS match and the core's own phase margin on the
extracted netlist, 103.06 to 106.45 deg over the four corners.

Results
-------

Every row of ``signoff/nestrak.toml`` at every corner, from the clean-clone CI run of c83ea11:
tt (1.2 V, 27 C), ss_cold (1.14 V, -40 C), ss_hot (1.14 V, 85 C) and ff_hot (1.26 V, 85 C). The
preamplifier core is its extracted layout with its parallel fingers merged; every other block is a
schematic netlist. The model rows are the Verilog-A model, fitted at each corner by the model bench.
Rows still open are listed in ``signoff/pending`` with their reasons, each after three or more
attempts: peaking_follows_rc, search_excursion, and overrange_follow_fire at ss_cold.

.. include:: records/results.rst

The records made outside CI (``make record-noise``, ``make record-linearity`` and ``make
record-calibration``) and the plots (``make plots``) ran one after another from one checkout of
c83ea11; where a record says it ran with uncommitted changes, those are the records written before
it in the same checkout.

The four planted faults of the channel (a doubled preamplifier feedback capacitor, caught on the
transistors' and on the model's sensitivity, a Miller capacitor with a slipped decimal, and a
controller that drops FAST one clock after PARK) were each caught in that run, and the layout fault
of ``signoff/csa.toml`` (the dummy's gate rail drawn on to the reset switch's gate contact, shorting
its two control nets) failed LVS.

Threshold trim
--------------

Without trim, the thresholds sit where the ladder's nominal codes put them against the idle baseline
and the comparators' offsets. Each trim run on transistors prints both (``untrimmed_th1_mv`` and
``error_th1_mv``, and their threshold-two twins, in its command log). Over the six seeds at each
corner of the CI run of c83ea11 the untrimmed errors were -1.33 to +3.86 mV at threshold one and
-0.86 to +4.04 mV at threshold two, and the trimmed errors -0.52 to +0.70 mV and -0.42 to
+0.52 mV, each read from a baseline that moved less than 0.1 mV over the read-out and with both
states read 0.1 mV either side of the flip point.

The same controller against the channel's Verilog-A model, over 1000 seeds of comparator offset,
gives the statistics below.

.. image:: plot_trim.png

.. include:: records/calibration.rst

Peaking against R·C
-------------------

The shaper's pulses at SHOUT for hits of 5 to 100 fC at tt:

.. image:: plot_pulses.png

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

From the noise bench of the CI run of c83ea11 at tt and ss_hot (its post sums each block's device noise sources, 1 kHz to 1 GHz, at SHOUT in operation):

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

The output noise spectrum at the four corners, with its integral from 1 kHz, from ``make
record-noise``:

.. image:: plot_noise.png

.. include:: records/noise.rst

Over-range behaviour
--------------------

The over-range bench runs the channel from its operating point with both ladders at their nominal
codes: an isolated 10 fC hit, then 200 fC and 1 pC, each followed 1 us later by another 10 fC hit.
Figures from the CI run of c83ea11:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - TIME_DIFF at 200 fC / 1 pC, ns
     - 1.20 / 1.02
     - 1.38 / 1.21
     - 1.64 / 1.45
     - 1.17 / 0.96
   * - TIME_DIFF rise after comparator one, ns (row, at most 1)
     - 0.52
     - 0.70 to 0.75
     - 0.74 to 0.75
     - 0.40
   * - follow-up 10 fC hit: width / firing shift, ns (rows, ±0.3 / ±0.5)
     - 0.05 / -0.18
     - 0.09 / 0.72, open
     - 0.05 / -0.14
     - 0.04 / -0.10
   * - ready after 200 fC / 1 pC, ns
     - 142.5 / 141.5
     - 160.0 / 478.7
     - 158.6 / 152.2
     - 123.6 / 123.4

Each over-range hit gives one TIME_DIFF pulse and one reset at every corner. At ss_cold the reset
switch drains 1 pC only partly within T_R, SHOUT stays below threshold one for about 300 ns after
the reset, and the baseline is still about 1.4 mV low 1 us later. A pmos closed beside the reset
switch during the reset met every over-range row at the four corners but tipped the operating
points of other benches at ss_cold; the row stays open after three attempts (design notes,
Recovery after 1 pC at ss_cold).

The model
---------

``model/nestrak.va`` follows the channel's equations: the preamplifier as a transconductor with Cf
and Rf, the pole-zero network, the multiple-feedback low-pass on a two-pole op-amp, the servo as an
integrator with its fast and slow time constants, and comparators that switch smoothly (tanh)
around their offsets. The model bench measures Cf, Rf and the network's R and C at the corner and
fits only the preamplifier's output resistance and node capacitances and the op-amp's gain and
poles. The model is linear by construction, so its linearity record shows numerical error, and its
TIME_DIFF is the crossing difference alone, without the one-shot's 0.7 to 1.2 ns of end delay that
the transistor widths carry.

.. image:: plot_timediff.png

.. include:: records/linearity.rst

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
The crossings were not run again on the one-shot of d4def69 except for the channel and the
over-range bench at slow, cold and fast passives: the channel completed there (4 hits, ready
140.7 ns, 2 fC hit ready 163.3 ns, excursion 0.020 mV) and the over-range bench stopped at 0.432 us
as its first hit's hold-off ended.
