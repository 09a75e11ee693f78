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
     - The net leakage of the chain and both end nodes at 1 nA is 51 to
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
   * - ``tests/test_opcheck_sensor.py::test_whole_sensor_at_tt_within_tolerance``
       and the whole-sensor part of ``make opcheck``
     - Three node voltages of the whole sensor lie outside the 10 mV that
       the sizing is held to, in all four cases (tt at 1 nA and 10 nA, ss,
       0 C at 10 nA and ff, 85 C at 1 nA): the tail node of the vx amplifier
       (20 to 23 mV low in ngspice), the gate of the vx follower (27 to
       28 mV high; the body-effect tables stop at a source of 0.6 V, the
       follower's source is at 0.69 V) and the tail node of the dummy
       conveyor's amplifier (14 mV low). Every device
       current and every other node is within its tolerance. ``make
       opcheck`` prints these as listed misses, and fails on any other
       miss and on a listed one that is met.
     - Body-effect tables to the follower's source voltage, and the tail
       node computed with the input pair's body effect
   * - ``tests/test_hand_checks.py::test_audit_2_amplifier_input_vgs_in_its_real_bias``
     - The conveyor's input device is now 11.85 um long, drawn as a stack of
       two 5.925 um segments. ngspice gives the stack a VGS 7 to 8 mV above
       the sizing's figure at tt, ss 0 C and ff 85 C, against 5 mV allowed. At
       tt, 100 nA, a single 11.85 um device has a VGS of 115.1 mV and the
       stack 128.2 mV: the tables hold single devices (the nearest
       characterised length), and the segments' own threshold and the body
       effect of the upper segment add the rest. The vx amplifier's input
       is a stack of four 9.925 um segments, and its tail-node miss in
       ``make opcheck`` (20 to 22 mV) may have the same cause; that was not
       run apart. The dummy conveyor's input is a single 2.11 um device, so
       its 14 mV tail-node miss is not explained by this.
     - Tables of stacked devices, characterised at the segment length
