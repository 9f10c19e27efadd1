Model linearity and TIME_DIFF
-----------------------------

From ``make record-linearity`` at commit c83ea11 with uncommitted changes, which ran:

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
     - +0.494 %
     - 5.131 mV/fC
     - 19.77 ns
   * - ss_cold
     - +1.652 %
     - 4.936 mV/fC
     - 22.46 ns
   * - ss_hot
     - +0.323 %
     - 4.758 mV/fC
     - 23.21 ns
   * - ff_hot
     - +0.167 %
     - 5.198 mV/fC
     - 17.63 ns

The straight line runs through the origin and is fitted over 5 to 100 fC. Deviations are in % of the 100 fC peak. The model is linear by construction (no swing limit), so these figures show its numerical error rather than the shaper's compression.

.. list-table::
   :header-rows: 1

   * - Corner
     - Slope
     - Largest deviation, 5 to 100 fC
     - Deviation at 1 fC
   * - tt
     - 5.1317 mV/fC
     - +0.0000 % at 83 fC
     - +0.0000 %
   * - ss_cold
     - 4.9360 mV/fC
     - +0.0000 % at 98 fC
     - -0.0000 %
   * - ss_hot
     - 4.7585 mV/fC
     - +0.0000 % at 95 fC
     - -0.0000 %
   * - ff_hot
     - 5.1987 mV/fC
     - +0.0000 % at 86 fC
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
     - 3.800 / 4.964
     - 2.027 / 2.901
     - 1.344 / 2.083
     - 0.916 / 1.561
     - 0.715 / 1.356
     - 2.5 ps
   * - ss_cold
     - 4.559 / 5.964
     - 2.339 / 3.350
     - 1.500 / 2.368
     - 0.999 / 1.791
     - 0.777 / 1.562
     - 2.6 ps
   * - ss_hot
     - 4.939 / 6.776
     - 2.494 / 3.860
     - 1.582 / 2.765
     - 1.043 / 2.081
     - 0.811 / 1.815
     - 2.8 ps
   * - ff_hot
     - 3.314 / 4.390
     - 1.817 / 2.739
     - 1.235 / 2.012
     - 0.852 / 1.528
     - 0.666 / 1.323
     - 2.2 ps

Failures: none.
