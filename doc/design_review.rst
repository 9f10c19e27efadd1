Design review
=============

The first table holds the failing cases of the channel's architecture that were found before any
circuit was designed, from a reading of the specification, the plan and the locked limits and from
concrete cases estimated with first-order equations. A second reading of the plan added its last two
rows. Each row gives the failing case, its severity, the fix and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Idle channel: the pole-zero shaper passes CSAOUT's DC level with a gain of about 0.46, so the
       baseline lands above VREFH and moves by tens of mV over corners.
     - serious
     - A slow OTA-C servo holds SHOUT's DC level at VBL, with a fast setting during calibration.
     - ``noise.shout_minus_vbl_mv``, the trim window rows, ``loop.servo_pm_deg``
   * - Calibration with the preamplifier held in reset: the reset corner lies inside the shaper's
       band and the noise at the comparators is about 0.5 mV rms.
     - serious
     - During calibration the shaper input is parked on REF, a quiet replica of CSAOUT's level.
     - ``noise.cal_noise_mv``; the trim rows inject noise sized from the same calibration-state run
   * - Half-step centring done on VBL reaches SHOUT with a gain of 1.5, so trims err by up to 1.1 mV.
     - serious
     - The half step is a half unit that moves from the bottom to the top of each ladder when CAL
       falls. Each position holds one switch, so switch resistance cancels.
     - trim rows; the controller bench's noise-free sweep
   * - Thresholds read on a ramp with noise still on fire early on a noise peak.
     - serious
     - After DONE the noise and the clock stop and each flip point is found by bisection of a static
       offset at the comparator input.
     - ``trim.error_th1_mv``, ``trim.error_th2_mv``
   * - The reset release response fires a comparator after a 30 ns hold-off, and calibration ended by
       releasing the reset and the one-shot on one edge.
     - serious
     - T_R about 90 ns and T_H at least 50 ns. The controller releases PARK, waits 1 us with the
       servo fast, then drops FAST, then CAL, then raises DONE.
     - ``channel.hits_ok`` (pulses after each release and after DONE); the controller bench
   * - A hit between the thresholds holds TIME_DIFF until comparator one releases.
     - minor
     - A 35 ns time-out ends TIME_DIFF and starts the reset.
     - the 3 fC hit of the channel bench, ``channel.ready_small_ns``
   * - A 100 fC hit reset after 5 to 12 ns rebounds the shaper by up to 250 mV.
     - minor
     - The shaper output range and recovery are sized for the rebound.
     - ``pulse`` and ``pileup`` benches
   * - The start-up figure measured after DONE includes the end-of-calibration disturbance.
     - minor
     - Start-up is measured from the end of the supply ramp to the last calibration vote.
     - ``channel.startup_us``
   * - Peaking at ss_hot is about 28 ns with a 20 ns design at tt.
     - minor
     - 20 ns at tt, at most 25 ns at ss for the shaper alone.
     - ``pulse.tpeak_5fc_ns``, ``pulse.tpeak_100fc_ns`` at every corner
   * - Current sources add 0.09 fC, not 0.05 fC, to the ENC.
     - minor
     - Budget updated; the 0.12 fC stretch is printed only.
     - ``noise.enc_fc``
   * - The window around code 40 is 23 mV up and 25 mV down.
     - minor
     - VBL at VREFL + 39 mV.
     - ``trim.window_low_mv``, ``trim.window_high_mv``
   * - Hit to ready at ss_cold is about 180 ns.
     - minor
     - Budget 180 ns against the 200 ns row.
     - ``channel.ready_ns``
   * - The bias reference's noise, mirrored about 100 times into the input device's source, adds
       about 0.2 fC, and a noise run without the bias cannot see it.
     - serious
     - Every current-source and cascode gate of the preamplifier is filtered (tau 2.5 to 10 us),
       with the filter resistors shorted while PARK is high so start-up stays short. The noise run
       holds the bias block, servo, divider and both ladders.
     - ``noise.enc_fc`` on that run
   * - With CAL and FAST as the only mode lines, reconnecting the shaper and slowing the servo can
       happen together, and a parked level 10 mV off CSAOUT then leaves the baseline 4.6 mV off.
     - serious
     - The controller drives a separate PARK line. PARK falls first, FAST 1 us later, then CAL.
       The trim run holds the preamplifier with its mismatch, and reads the thresholds after DONE
       against the baseline of that moment.
     - controller bench sequence checks; trim rows

Review of the first channel at the corners
------------------------------------------

The whole channel was run at tt, at the three other corners and with mismatch, and the open rows were
traced to the baseline: the servo, the start-up and the read-out of the trimmed thresholds. The
rows below give each failing case of that review with the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Servo offset in slow mode: its degenerated input pair multiplied tail and load mismatch, and
       SHOUT - VBL had sigma 105 mV in operation against 1.25 mV in the calibration state over 8
       seeds at tt.
     - serious
     - One transconductor at one current in both modes; FAST switches the integrating capacitor
       (1.17 pF against 40 pF on the same state node), never the bias or the gm.
     - ``servo_shift.shift_mv`` within 0.1 mV at 6 seeds and four corners; trim rows
   * - Servo noise: the servo carried about 70% of SHOUT's noise power at ss_hot, ENC 0.226 fC, and
       the calibration-state noise was 0.38 mV rms at tt.
     - serious
     - Same redesign; the noise bench sums the noise sources of each block. For the search the
       shaper's band is narrowed while PARK is high, and 5 pF on SHOUT puts the op-amp's output
       pole near 200 MHz, which takes the flat noise above its crossover off the comparators.
     - ``noise.enc_fc`` at four corners; ``noise.servo_share_pct`` at most 10%;
       ``noise.cal_noise_mv`` at most 0.25 mV at four corners
   * - Baseline moving during the search: 13 to 30 mV between 1.0 and 2.0 us at the corners, with the
       references rising with the supply.
     - serious
     - No slow RC is left on VBL (one 90 ns filter, no bypass switch); the controller's mode lines
       stand at their reset state from the operating point on; the start-up wait is 2 us, which
       covers the search-state servo's ringing at three corners; the counters are sized from their
       waits. The excursion at ss_cold is still open (design notes, Baseline filters and start-up).
     - ``channel.search_excursion_mv`` and ``channel.done_drift_mv`` at most 0.1 mV;
       ``channel.startup_us``; the controller bench's 300-clock wait
   * - Trim read-out on a 1.5 mV grid, from a baseline still moving.
     - serious
     - The read-out fails unless SHOUT's clock-period means stay within 0.1 mV over it, and unless
       each comparator reads both states 0.1 mV either side of its flip point. The trim bench
       starts from the calibration-state operating point, and its injected noise follows the
       calibration state's spectrum.
     - trim rows at 6 seeds and four corners; pytest cases of the read-out checks
   * - Shaper structure: the low-pass's second pole was the op-amp's own, peaking spread from 18.2
       to 27.6 ns, and the model's low-pass could not follow it.
     - serious
     - Multiple-feedback low-pass whose poles are its own R and C, on a faster Miller op-amp with
       no output load capacitor. While PARK is high its band is narrowed for the search. Peaking
       against R·C is still open after three attempts: about 8 ns of the 19.8 ns do not scale
       (design notes, Peaking against R·C).
     - pulse rows at four corners; ``pulse.tpeak_rc_error_pct``; ``loop.shaper_pm_deg`` in
       operation and in the search state; ``model.peak_error_pct``
   * - CI time: about 500 CPU minutes, trim 282 of them.
     - serious
     - timediff, pileup and current run at the nominal codes from the operating point; the drawn
       core's parallel fingers are merged; the channel bench stops the clock after DONE; the trim
       bench starts from the calibration state with a four-clock start-up wait; the clock reaches
       the controller's bridge without the input cells that set most of the trim bench's time
       steps.
     - CI run time in the README
   * - The channel bench counted a hit with a wrong TIME_DIFF as handled.
     - serious
     - A hit counts only when its TIME_DIFF ends on comparator two, the widths fall with charge and
       CAL_ERR is low; a hit between the thresholds must end on the time-out.
     - ``channel.hits_ok``, ``channel.timeout_hit_ok``; pytest cases of the hit count
   * - The flow bench wrote into the build folder, and its hold slack was 0.074 ns.
     - minor
     - The flow works in its run folder, with a hold repair margin of 0.1 ns on top of the
       0.25 ns clock uncertainty: 0.082 ns of hold slack after routing.
     - ``flow.hold_slack_ns``

Review of the channel at its limits
-----------------------------------

The channel of 4e79c7d was driven past the ends of its range at the corners (hits far above 100 fC,
a hit between the thresholds), its transient stops were traced, and CI's CPU time was measured with
``/usr/bin/time`` on a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A hit far above the range fires both comparators within picoseconds; TIME_DIFF is a glitch,
       busy is never set, no reset follows, and the level arm gives a false TIME_DIFF ended by the
       time-out hundreds of ns later, which swallows the next hit.
     - serious
     - Comparator one's edge alone starts busy, through an armed state that needs both comparators
       seen released; busy starts TIME_DIFF and the reset; TIME_DIFF ends on comparator two delayed
       by about 0.7 ns, its stated minimum width.
     - over-range bench at four corners (200 fC and 1 pC, each followed by 10 fC): one TIME_DIFF
       within 1 ns of comparator one and one reset a hit, no stray pulse, the follow-up hit's width
       and firing time; pytest cases of its measurement
   * - Transients stop on a time step of about 1e-20 s, as a ramp of the one-shot ends or a
       comparator releases slowly: ngspice restarts a rejected step from its last solution with no
       prediction for the kit's Verilog-A transistors, whose Newton iterates are not limited, and
       floating stack nodes of a few fF were thrown far outside the rails until the solution turned
       to nan.
     - serious
     - Latches held by levels of the large ramp capacitors where a retry could leave them
       inconsistent, start acknowledged by a delayed busy, 10 fF on every stack node, timer sources
       steered to ground while their ramps are held; the channel bench runs at a trtol of 2, which
       completed at the four corners where 7 stopped.
     - over-range bench with the channel bench's step settings at four corners; the crossing runs;
       a stand-alone deck of the one-shot, 36 runs of 30 random hits (design notes, Transient stops
       in the one-shot)
   * - A 2 fC hit, crossing threshold one only, is ready 204.6 ns after arrival at ss_hot.
     - minor
     - Time-out of 25 ns instead of 35, still over three times the longest TIME_DIFF in the range.
     - ``channel.ready_small_ns`` at four corners, a row of its own
   * - CI's clean-clone run took 225 CPU minutes, about 115 of CI's 120 on a 2-core machine before
       the new benches.
     - serious
     - The trim bench's clock as a smooth source without breakpoints, its noise from a B-source
       and only during the search, trtol 7 and a calibration-noise deck of 10 points a decade;
       the servo-shift bench without the ladders, whose operating points then need no source
       stepping; no repeated operating points in the servo-shift, noise and loop benches; pulse,
       noise and model transients at a 0.5 ns largest step, the time-difference and pile-up
       benches at 2 ns; the channel bench's clock from a gated oscillator and its trtol at 2.
     - README, CI run time, with both runs' CPU time by ``/usr/bin/time`` and their ratio: 0.80,
       so the budget of three quarters stays open in ``signoff/pending``
   * - After 1 pC at ss_cold the reset switch has about 0.1 V of overdrive, IN is still 7 mV low
       when it opens, the channel is ready only 479 ns after the hit, and a 10 fC hit 1 us later
       fires 0.72 ns late.
     - minor
     - Open after three attempts: the pmos beside the reset switch, closed during the reset, met
       every over-range row but tipped the operating points at ss_cold (design notes, Recovery
       after 1 pC at ss_cold).
     - ``overrange.follow_fire_shift_ns``, listed in ``signoff/pending``
