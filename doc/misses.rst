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
       and ``test_review_c1_leakage_within_limit_at_the_cold_and_typical_corners``
     - The net leakage of the chain and both end nodes at 1 nA is 41.5 to
       94.6 pA at the three corners at 85 C and 36.7 pA at ff, 0 C, against
       the sizing's bound of 20 pA (sizing report of ``make report``). It is
       met at tt, 27 C, tt, 0 C and ss, 0 C. Mc's drain is now a narrow
       segment and the OTA's input pair is small, which took about 20 pA off
       each end at ff, 85 C, but the servo's pMOS input pair puts its gate
       current on both ends, and the chain's own junctions and tunneling
       stay.
     - An architecture change, for review first (the leakage study in
       ``studies/leakage_residual``)
   * - ``tests/test_hand_checks.py::test_idle_mc_channel_against_simulation``
     - The channel current of an idle Mc at ff, 85 C reads low from the
       tables against ngspice. The drain-current tables hold the drain 0.6 V
       below the source, where junction leakage and gate-induced drain
       leakage hide the channel below zero drive, so the sizing extrapolates
       from zero drive with the weak-inversion slope.
     - A drain-current table at the idle Mc's own drain voltage
   * - ``tests/test_hand_checks.py::test_audit_4_idle_mc_gate_current``
     - The gate current that an idle Mc (gate at vpu, ff, 85 C) puts into its
       end node through its 4.77 by 0.3 um drain segment reads 14 pA from the
       gate tables where ngspice gives 27 pA. The tables split gate current
       into area and edge at 10 and 1 um lengths, and a 0.3 um segment lies
       outside that split.
     - Gate tables at the segment's length
   * - ``tests/test_hand_checks.py::test_audit_2_amplifier_input_vgs_in_its_real_bias``,
       ``tests/test_opcheck_sensor.py::test_whole_sensor_at_tt_within_tolerance``
       and the listed misses of ``make opcheck``
     - The sizing's VGS reads low against ngspice for the devices whose
       lengths the tables do not hold: the fast OTA's 3.5 um input pair (its
       tail node 13 to 17 mV, in the core and the whole sensor), the cascode
       bias stack (14 to 27 mV) and the mirror diode (18 mV). The vx
       amplifier's tail node (20 to 23 mV) and follower gate (27 to 28 mV)
       stay as before. The vpu pass device runs below saturation, where its
       VGS reads 16 to 20 mV high. The servo's reference chain carries 1.37
       times its W/L share (0.5 um wide pMOS copies), the cancellation's
       half copies carry half of their prediction (not traced), the dummy's
       node sits 1.7 mV from vx at tt, 10 nA with the flat-gain conveyor, and
       the bias diode sits 13 mV low at ff, 85 C. With ideal references at ff,
       85 C the fast conveyors' own offset puts the ends 2.3 to 2.4 mV from
       vx. ``make opcheck`` prints these as listed misses and fails on any
       other miss and on a listed one that is met.
     - Tables at the devices' own lengths and widths
   * - ``tests/test_bias.py::test_vpu_step_and_cascode_bias_as_the_sizing_predicts``
     - The vpu step over vmc reads 15 to 19 mV low from the sizing and the
       cascode bias 14 to 27 mV low, both from the tables' VGS.
     - As above
   * - ``tests/test_model.py::test_model_matches_the_whole_sensor_at_every_position``,
       ``tests/test_benches.py::test_the_stand_in_sensor_gives_figures`` and
       ``test_the_driven_denominator_matches_the_mc_currents``
     - With the fast conveyors and the servo, ngspice finds no first point of
       the position and center decks at tt (the stand-in and the whole
       sensor). The decks solve the first point from scratch, or at the
       center deck's start of 80 C, and the state with one end idle is the
       one that fails most. The core with ideal references (the same model
       test at every position) solves.
     - Start points from the sizing for every input state (the issue on
       solving and CI time)
   * - The listed points of ``make loopcheck``
     - Of 462 loop points (7 corners, 6 loops, four inputs at 0 and 1 pF and
       three without photodiode capacitance), 59 have no operating point at
       the corner's temperature or from 80, 95 or 60 C (mostly with one end
       idle). 25 fall below 30 degrees or 6 dB with 10 nA on node 20, where
       conveyor 1 idles but keeps a few picoamperes, so the idle detector does
       not hold the servo. 25 fall below it with both conveyors carrying
       several nanoamperes: both fast loops with 10 nA in the middle at every
       corner but ff, 85 C, and with 10 nA on node 4, and the cancellation
       loop at ff, 0 C in both states (8.7 degrees). One (conveyor 1, 0.95
       nA, no photodiode capacitance, ff, 0 C) has a gain margin below 6 dB.
       ``make loopcheck`` prints them as listed misses and fails on any other
       point below its floor and on a listed point that holds it.
     - The idle detector's threshold against a conveyor that idles with its
       own offset, the fast loops' compensation at both ends' full current,
       and start points for the solves
   * - Sizing check ``pull-up saturated at the smallest end current at ff_hot``
     - At ff, 85 C and 53 pA the pull-up has 109 mV between vpu and Mc's gate
       against 145 mV (4 UT and its overdrive). It still gives about 97 % of
       its current there (the fast conveyor study).
     - A higher vpu over vmc, which the window of 0.1 to 0.2 V leaves little
       room for
