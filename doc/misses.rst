Listed misses
=============

These are cases that the project has written and that fail today. They stay
in the tests as expected failures, so that CI runs them and reports a pass as
a change, and they gate nothing until the part that they test is mended.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Case
     - What fails
     - Where it is mended
   * - ``tests/test_sizing.py::test_review_c1_leakage_within_limit_at_every_corner``
     - The net leakage of the chain and both end nodes at 1 nA is 54 to
       99 pA at the three corners at 85 C, against the sizing's bound of
       20 pA (sizing report of ``make report``). It is met at the other four
       corners. The drain junction of Mc in its well at vmc, the chain's own
       junctions and the input device's gate current all give current to
       the chain, and none of them is set by a size that the engine can
       change.
     - An architecture change, for review first (the leakage study in
       ``studies/leakage_residual``)
   * - ``tests/test_hand_checks.py::test_idle_mc_channel_against_simulation``
     - The channel current of an idle Mc (gate at vdd, ff, 85 C) reads
       0.40 pA from the tables where ngspice gives 2.58 pA. The drain-current
       tables hold the drain 0.6 V below the source, where junction leakage
       and gate-induced drain leakage hide the channel below zero drive, so
       the sizing extrapolates from zero drive with the weak-inversion slope.
       The whole current that an idle Mc puts into its end node is still
       within 6 % of ngspice, because its junction and gate current dominate.
     - A drain-current table at the idle Mc's own drain voltage
   * - ``tests/test_benches.py::test_the_stand_in_sensor_gives_figures[10n]``
     - The position bench on the stand-in sensor (the core with ideal
       references) at 10 nA, tt, 27 C: the solve for node 13 lands on the
       chain-off state (a node below ground, vg high), and the bench refuses
       it. Every solve starts again from source stepping, so either of the
       loop's two DC states can come out.
     - The start-up path of the vg loop (plan, "Start-up")
