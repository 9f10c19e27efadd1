Written by ``python3 -m nestrak.results_table`` from the ``spec/values.csv`` of the clean-clone CI run of c83ea11. Rows with samples give the least and greatest of the samples and their count. Transistors means the extracted preamplifier core with every other block a schematic netlist.

.. list-table:: Rows of ``signoff/nestrak.toml`` in the clean-clone CI run of c83ea11
   :header-rows: 1
   :widths: 30 14 11 11 11 11 12

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Netlist
   * - enc
     - at most 0.2 fC rms
     - 0.1385
     - 0.1153
     - 0.1469
     - 0.1615
     - transistors
   * - enc_stretch (stretch)
     - at most 0.12 fC rms
     - 0.1385
     - 0.1153
     - 0.1469
     - 0.1615
     - transistors
   * - sensitivity
     - at least 4, at most 6 mV/fC
     - 5.121
     - 4.909
     - 4.752
     - 5.196
     - transistors
   * - peaking_5fc
     - at most 30 ns
     - 19.81
     - 22.36
     - 23.25
     - 17.68
     - transistors
   * - peaking_100fc
     - at most 30 ns
     - 19.87
     - 23.14
     - 23.39
     - 17.69
     - transistors
   * - linearity_stretch (stretch)
     - at most 2 %
     - 0.245
     - not run
     - not run
     - not run
     - transistors
   * - timediff_falls
     - at least 0 ns
     - 0.204
     - 0.229
     - 0.267
     - 0.205
     - transistors
   * - timediff_5fc
     - at most 20 ns
     - 4.964
     - 5.964
     - 6.776
     - 4.39
     - transistors
   * - pileup
     - at least -1, at most 1 ns
     - -0.0996
     - -0.1546
     - -0.0964
     - -0.0715
     - transistors
   * - ready
     - at most 200 ns
     - 151
     - 170.3
     - 169.4
     - 136.5
     - transistors
   * - channel_typical
     - at least 4
     - 4
     - not run
     - not run
     - not run
     - transistors
   * - channel
     - at least 4
     - 4
     - 4
     - 4
     - 4
     - transistors
   * - startup
     - at most 2 us
     - 1.308
     - 1.925
     - 1.153
     - 1.016
     - transistors
   * - trim_th1
     - at least -1, at most 1 mV
     - -0.5156 to 0.3281 (6)
     - -0.1406 to 0.7031 (6)
     - -0.3281 to 0.7031 (6)
     - -0.4219 to 0.2344 (6)
     - transistors
   * - trim_th2
     - at least -1, at most 1 mV
     - -0.1406 to 0.5156 (6)
     - -0.3281 to 0.3281 (6)
     - -0.4219 to 0.3281 (6)
     - 0.0469 to 0.3281 (6)
     - transistors
   * - window_low
     - at least 0 mV
     - 20.51 to 22.92 (6)
     - 20.9 to 23.11 (6)
     - 20.73 to 23.21 (6)
     - 19.79 to 22.54 (6)
     - transistors
   * - window_high
     - at least 0 mV
     - 22.91 to 26.41 (6)
     - 22.81 to 26.04 (6)
     - 22.53 to 26.14 (6)
     - 23.81 to 27.15 (6)
     - transistors
   * - supply_current
     - at most 3.8 mA
     - 2.786
     - not run
     - not run
     - not run
     - transistors
   * - csa_phase_margin
     - at least 50 deg
     - 132.9
     - 132.2
     - 130.7
     - 131.1
     - transistors
   * - csa_reset_phase_margin
     - at least 50 deg
     - 108.9
     - 124.8
     - 111.7
     - 97.18
     - transistors
   * - shaper_phase_margin
     - at least 50 deg
     - 64.05
     - 59.73
     - 69.89
     - 68.47
     - transistors
   * - servo_phase_margin
     - at least 50 deg
     - 66.92
     - 50.52
     - 68.47
     - 70.14
     - transistors
   * - model_agreement
     - at least -5, at most 5 %
     - 0.494
     - 1.652
     - 0.323
     - 0.167
     - model against transistors
   * - logic_bench
     - at most 0
     - 0
     - not run
     - not run
     - not run
     - controller
   * - logic_reset
     - at most 0
     - 0
     - not run
     - not run
     - not run
     - controller
   * - flow_violations
     - at most 0
     - 0
     - not run
     - not run
     - not run
     - controller
   * - flow_setup_slack
     - at least 0 ns
     - 18.2
     - not run
     - not run
     - not run
     - controller
   * - flow_hold_slack
     - at least 0 ns
     - 0.0821
     - not run
     - not run
     - not run
     - controller
   * - logic_model_bench
     - at most 0
     - 0
     - not run
     - not run
     - not run
     - controller and model
   * - peaking_follows_rc
     - at least -5, at most 5 %
     - 0.088
     - -5.613
     - -3.889
     - 8.982
     - transistors
   * - servo_shift
     - at least -0.1, at most 0.1 mV
     - 0.01071 to 0.01267 (6)
     - 0.01632 to 0.02079 (6)
     - 0.0181 to 0.01961 (6)
     - 0.02702 to 0.03288 (6)
     - transistors
   * - servo_noise_share
     - at most 10 %
     - 1.377
     - 1.443
     - 1.468
     - 1.392
     - transistors
   * - cal_noise
     - at most 0.25 mV rms
     - 0.2276
     - 0.1941
     - 0.2354
     - 0.2446
     - transistors
   * - search_excursion
     - at most 0.1 mV
     - 0.0304
     - 0.3132
     - 0.04
     - 0.0205
     - transistors
   * - done_drift
     - at most 0.1 mV
     - 0.0274
     - 0.0463
     - 0.0317
     - 0.0818
     - transistors
   * - timeout_hit
     - at least 1
     - 1
     - 1
     - 1
     - 1
     - transistors
   * - model_sensitivity
     - at least 4, at most 6 mV/fC
     - 5.131
     - 4.936
     - 4.758
     - 5.198
     - model
   * - model_peaking_5fc
     - at most 30 ns
     - 19.77
     - 22.46
     - 23.21
     - 17.63
     - model
   * - model_peaking_100fc
     - at most 30 ns
     - 19.77
     - 22.46
     - 23.21
     - 17.63
     - model
   * - ready_small
     - at most 200 ns
     - 174.9
     - 196.7
     - 195.5
     - 158.4
     - transistors
   * - overrange_hits
     - at least 2
     - 2
     - 2
     - 2
     - 2
     - transistors
   * - overrange_stray
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - transistors
   * - overrange_follow_width
     - at least -0.3, at most 0.3 ns
     - 0.0512
     - 0.0916
     - 0.0536
     - 0.0375
     - transistors
   * - overrange_follow_fire
     - at least -0.5, at most 0.5 ns
     - -0.1764
     - 0.7192
     - -0.1447
     - -0.1007
     - transistors
