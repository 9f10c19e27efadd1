The calibration controller was run in Icarus through d_cosim against the Verilog-A channel model, idle and at
its default parameters, with ideal 6-bit ladders between VREFL and VREFH, the full start-up wait and a 40 MHz
clock. Each of the seeds 1 to 1000 draws both comparators' offsets (3 mV rms each, the comparator's budget)
and an offset of the idle baseline common to both (1 mV rms, the servo's 3 mV budget taken as three sigma).
The vote noise is white and Gaussian, a new value on every clock and each threshold its own, at 0.25 and 0.50
mV rms (the calibration-state limit and twice it). A threshold's error is the ladder's level plus its
comparator's offset, less its target 5 or 15 mV below the idle baseline. Before trim the ladders sit at the
nominal codes 34 and 24.

.. list-table:: Threshold error, mV
   :header-rows: 1

   * - noise, mV rms
     - threshold
     - stage
     - mean
     - sigma
     - min
     - 1%
     - 5%
     - 50%
     - 95%
     - 99%
     - max
   * - 0.25
     - 1
     - before trim
     - -0.033
     - 3.049
     - -11.936
     - -6.949
     - -5.075
     - +0.003
     - +5.046
     - +6.887
     - +8.611
   * - 0.25
     - 2
     - before trim
     - -0.209
     - 3.214
     - -10.211
     - -7.940
     - -5.419
     - -0.237
     - +5.125
     - +7.480
     - +10.672
   * - 0.25
     - 1
     - after trim
     - -0.003
     - 0.343
     - -0.892
     - -0.704
     - -0.562
     - -0.012
     - +0.531
     - +0.697
     - +0.963
   * - 0.25
     - 2
     - after trim
     - -0.008
     - 0.332
     - -0.892
     - -0.687
     - -0.534
     - -0.015
     - +0.537
     - +0.688
     - +0.905
   * - 0.50
     - 1
     - before trim
     - -0.033
     - 3.049
     - -11.936
     - -6.949
     - -5.075
     - +0.003
     - +5.046
     - +6.887
     - +8.611
   * - 0.50
     - 2
     - before trim
     - -0.209
     - 3.214
     - -10.211
     - -7.940
     - -5.419
     - -0.237
     - +5.125
     - +7.480
     - +10.672
   * - 0.50
     - 1
     - after trim
     - +0.009
     - 0.443
     - -1.180
     - -0.938
     - -0.708
     - +0.007
     - +0.761
     - +0.983
     - +1.170
   * - 0.50
     - 2
     - after trim
     - -0.006
     - 0.451
     - -1.344
     - -1.012
     - -0.712
     - -0.019
     - +0.751
     - +1.041
     - +1.520

.. list-table:: Misses and flags
   :header-rows: 1

   * - noise, mV rms
     - calibrations
     - trims outside 1 mV (threshold 1 and 2)
     - miss rate
     - 95% upper bound
     - CAL_ERR raised
     - failed calibrations
   * - 0.25
     - 1000
     - 0 of 2000 (0 and 0)
     - 0.000%
     - 0.150%
     - 0 (0 without noise)
     - 0
   * - 0.50
     - 1000
     - 40 of 2000 (15 and 25)
     - 2.000%
     - 2.596%
     - 0 (0 without noise)
     - 0

The bound is the one-sided Clopper-Pearson bound of the miss rate. A calibration that raised CAL_ERR gives no
trimmed thresholds. A failed calibration broke its sequence (PARK, FAST at least 1 us later, CAL, DONE), or
raised CAL_ERR other than its noise-free flip codes call for where the noise cannot move them across an edge
of the window. Each calibration is a row of build/records/calibration.csv.

Made by ``make record-calibration`` at c83ea11, 46.2 CPU minutes of simulation, two processes at a time.
