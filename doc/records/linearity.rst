Model linearity and TIME_DIFF
-----------------------------

From ``make record-linearity`` at commit e8b03c8, which ran:

- ``make record-linearity``
- ``python3 -m nestrak.records linearity``
- ``signoff sim signoff/nestrak.toml model --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/records/model``
- ``signoff sim signoff/nestrak.toml timediff --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/records/timediff``

The model bench fitted the Verilog-A model at each corner and wrote its parameters into its run folder. The model then took one hit of each charge from 1 to 100 fC in 1 fC steps (1 ns up, 2 ns flat, 1 ns down, reset open), with the thresholds 5 and 15 mV below VBL and no comparator offset. The figures of every charge are in ``build/records/linearity.csv``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model bench: 20 fC peak against transistors
     - Sensitivity at 10 fC
     - Hit to peak at 5 fC
   * - tt
     - +0.466 %
     - 5.128 mV/fC
     - 19.77 ns
   * - ss_cold
     - +1.618 %
     - 4.933 mV/fC
     - 22.45 ns
   * - ss_hot
     - +0.296 %
     - 4.756 mV/fC
     - 23.21 ns
   * - ff_hot
     - +0.141 %
     - 5.195 mV/fC
     - 17.63 ns

The straight line runs through the origin and is fitted over 5 to 100 fC. Deviations are in % of the 100 fC peak. The model is linear by construction (no swing limit), so these figures show its numerical error rather than the shaper's compression.

.. list-table::
   :header-rows: 1

   * - Corner
     - Slope
     - Largest deviation, 5 to 100 fC
     - Deviation at 1 fC
   * - tt
     - 5.1286 mV/fC
     - +0.0000 % at 89 fC
     - -0.0000 %
   * - ss_cold
     - 4.9330 mV/fC
     - +0.0000 % at 92 fC
     - -0.0000 %
   * - ss_hot
     - 4.7561 mV/fC
     - +0.0000 % at 89 fC
     - -0.0000 %
   * - ff_hot
     - 5.1952 mV/fC
     - +0.0000 % at 92 fC
     - -0.0000 %

TIME_DIFF on the model runs from comparator one's output rising through half the supply to comparator two's. The transistor widths are the timediff bench's (whole channel, ladders at their nominal codes) at the same corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - 5 fC, model / transistors (ns)
     - 10 fC, model / transistors (ns)
     - 20 fC, model / transistors (ns)
     - 50 fC, model / transistors (ns)
     - 100 fC, model / transistors (ns)
     - Smallest fall, 1 fC steps
   * - tt
     - 3.808 / 4.160
     - 2.034 / 2.122
     - 1.351 / 1.312
     - 0.922 / 0.790
     - 0.722 / 0.582
     - 2.4 ps
   * - ss_cold
     - 4.570 / 4.930
     - 2.347 / 2.335
     - 1.509 / 1.366
     - 1.008 / 0.796
     - 0.787 / 0.558
     - 2.7 ps
   * - ss_hot
     - 4.949 / 5.563
     - 2.502 / 2.628
     - 1.591 / 1.557
     - 1.052 / 0.874
     - 0.820 / 0.607
     - 2.8 ps
   * - ff_hot
     - 3.323 / 3.746
     - 1.824 / 2.103
     - 1.242 / 1.374
     - 0.858 / 0.896
     - 0.674 / 0.693
     - 2.2 ps

Failures: none.
