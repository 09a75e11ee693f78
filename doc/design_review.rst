Design review
=============

Before any design work, the plan was given to reviewers who had no part in it
and had only the requirements and the plan. They worked concrete cases through
it with the kit's models and reported only the faults that a failing case
showed (the design review of the plan). The plan was then fixed, and the
table keeps one row per finding with the test or run that covers it. Where
that test belongs to a part that is not built yet, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 7 35 8 28 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - O1
     - Sized by the floor rule alone (W/L about 0.076), Mc leaves weak
       inversion at 10 nA. Its slope rises from 72 mV/decade at 53 pA to
       103 mV/decade at 10 nA (tt, 27 C). With ideal conveyors and mirrors
       this gives nl_rms 1.73 % and nl_peak 3.23 % at 10 nA, and 1.98 % and
       3.70 % at ss, 0 C. A wider Mc fails 1 nA at the end positions at
       ff, 85 C through its current at VGS = 0. No single W/L passes both.
     - serious
     - Mc and its copies take their source from the rail ``vmc``, about
       0.2 V below vdd, and the amplifier can drive the gate of Mc above that
       rail. The floor then comes from gate drive, and Mc is sized for weak
       inversion at 10 nA at ss, 0 C. The sizing engine checks both limits.
     - Sizing test ``test_review_o1_l1_b1_mc_floor_and_inversion_both_met``
       (Mc W/L within the inversion and floor limits) and the sizing check
       ``mc squares within floor``. Planned: ``position`` rows at 10 nA
       (ss, 0 C) and 1 nA (ff, 85 C). Not built yet.
   * - O2
     - The offset budget had no line for the chain. At the split input the
       chain adds (sqrt(18) / 38) sigma(VT) / U, which is 0.46 % sigma at
       27 C and 0.57 % at 0 C for W = 1 um, L = 2 um (40 seeds, chain
       alone). The three-sigma total then comes to 2.33 %.
     - serious
     - A chain line of 0.18 % sigma is added, which asks for a gate area
       W L of about 16 um2 or more per chain device. The other lines are
       rebalanced (B2, B3).
     - Sizing test ``test_offset_budget_meets_its_target``. Since the
       change of the plan the chain line is 0.21 %, and the chain comes out
       at 3.955 by 4.83 um (19.1 um2) in the sizing report. Planned: the
       ``offset`` row. Not built yet.
   * - O3
     - The subcell table listed 20 pseudo-resistors, while every formula
       counts 19. Built with 20, the split input gives I2 / I = 0.475, an
       offset of -2.6 % of span at every corner.
     - serious
     - The chain has 19 devices between nodes 1 and 20, and those two nodes
       are the conveyor ends.
     - Netlist test ``test_nineteen_chain_pmos_and_one_replica`` counts 19
       chain pMOS and the replica between 20 node pins, and
       ``test_model_matches_the_core_at_every_position`` holds the numpy
       model to the simulated chain, conveyors and normalizer at all 20
       positions (tt, 27 C, 1 nA and 10 nA). The whole sensor follows.
   * - O4
     - With the ``step`` rows only stretch, an oscillating sensor would pass
       every binding row, because all of them are operating points.
     - moderate
     - A binding ``settled`` row (at most 1 % peak-to-peak in the last
       millisecond after each step) holds at every corner. Settling time and
       overshoot stay stretch.
     - Planned: ``step`` bench and ``settled`` row. Not built yet.
   * - O5
     - At vx = 0.9 V, a single-stage amplifier with an nMOS input pair cannot
       drive the gate of Mc high enough. Its output stops at about 0.86 to
       0.91 V, and the conveyor then delivers only about 0.5 nA.
     - moderate
     - vx is lowered to about 0.7 V. The amplifier is specified by its output
       range, from the lowest gate voltage of Mc at 10 nA (ss, 0 C) up to vdd.
     - Sizing checks ``amplifier output reaches Mc`` at every corner
       (``test_review_a1_amplifier_saturated_over_its_range_at_every_corner``)
       and ``make opcheck`` of the core at ss, 0 C and ff, 85 C. Planned:
       amplifier output-range bench. Not built yet.
   * - L1
     - The conflict of O1, shown on a full core with the replica bias. With
       Mc at W/L 0.06, nl_rms is 2.13 to 2.41 % and nl_peak 3.89 to 4.39 % at
       10 nA (tt 27 C, tt 0 C, ss 0 C). At W/L 0.16 and 0.5, 1 nA fails at
       ff, 85 C (1.63 % and 3.54 % r.m.s.).
     - serious
     - Fixed with O1.
     - As O1.
   * - L2
     - At k = 1 or k = 20 one end current is zero. At 1 nA, ff, 85 C the idle
       Mc still sources 18 pA, and the p+ to n-well junctions of the chain
       take about 50 pA of the input (25 pA per end). The end points then sit
       about 4 % of span inside the line, and nl_rms is 1.10 %.
     - serious
     - Zero end current at ff, 85 C is a sizing case of its own, with every
       diffusion on the chain and end nodes counted. A matched sink on each
       end node keeps both conveyors in regulation at the end positions, and
       its mismatch is a line of the offset budget.
     - The sink was dropped with the change of the plan (C2 below). Zero end
       current is a case of the leakage rule, which counts every diffusion on
       the chain and end nodes (``test_review_c1_leakage_within_limit_at_every_corner``,
       a listed miss at 85 C). Planned: ``position`` rows at 1 nA, ff, 85 C.
       Not built yet.
   * - L3
     - ngspice returned non-solutions without an error. At ss, 0 C a
       transient-op fallback put the chain at 1.49 V with 2.5 mA from the
       supply, and one Newton solve gave Io = 3.2 mA (4 of about 70 solves).
       ``signoff`` voids a run only on an ngspice error or a failed measure,
       so such points would be reported as figures.
     - serious
     - The control script of each bench checks every solve and quits with an
       error when a node lies outside 0 to vdd, a regulated end is more than
       1 mV from vx, or the supply current is out of bounds. Each position
       starts from the solution before it.
     - The ``position`` and ``center`` benches check every solve and end
       with an ngspice error on a bad one, which voids the run
       (``tests/test_benches.py``, with a case on each side of every check
       and a sensor that drives a node above vdd). A point that gmin and
       source stepping do not solve now ends the sweep with an error, since
       the transient op that ngspice would try next is switched off. The
       ``center`` bench solves each of its cases at 95 C and follows it down
       to the corner's temperature, and checks that it reads each case at
       that temperature with the whole input (the study "Solving the whole
       sensor at the cold corners"; a case on each side of both checks in
       ``tests/test_benches.py``).
   * - L4
     - The single step covers end currents of 0.21 to 0.79 nA only, while
       the transconductance of Mc changes by a factor of 190 between 53 pA
       and 10 nA. No step starts from the railed state of an end position.
     - moderate
     - The ``step`` bench makes three steps (10 nA from node 1 to node 20,
       1 nA from node 2 to node 19, 1 nA from node 5 to node 16). An AC
       loop-gain bench at end currents of 53 pA and 10 nA is kept as a study.
     - Planned: ``step`` bench and ``settled`` row. Not built yet.
   * - L5
     - An output compliance of 0.4 V to 0.8 V was claimed but benched at
       0.6 V only. At ff, 85 C, moving ``iout`` from 0.6 V to 0.8 V shifts the
       offset by -0.23 to -0.29 % of span.
     - moderate
     - Binding rows hold the output at 0.6 V. Stretch rows measure
       nonlinearity and offset at 0.4 V and 0.8 V, and the datasheet states
       only the compliance that was measured.
     - Planned: stretch rows ``nl_rms_vout`` and ``offset_vout``. Not built
       yet.
   * - B1
     - The conflict of O1, on a core with real Mc and M3/M4 (M3/M4 at
       280/0.75 um, ideal tail). Mc at W/L 0.09 fails nl_rms at 10 nA at all
       seven corners (1.46 % at tt 27 C, 1.72 % at ss 0 C). The floor-sized
       stack also leaked 25 pA where the floor rule predicted 17 pA, because
       the rule left out drain junctions.
     - serious
     - Fixed with O1, and the floor rule counts junction leakage. With Mc on
       a rail 150 mV below the top of the amplifier output and W/L 0.36, the
       same core stayed within 0.77 % r.m.s. and 2.06 % peak (ss 0 C and
       tt 27 C at 10 nA, tt, ff and ss 85 C at 1 nA).
     - As O1. The floor rule counts the drain junction, and the hand check
       ``test_audit_4_idle_mc_gate_current`` holds the current that an idle
       Mc puts into its end node at ff, 85 C to ngspice within 25 %. Its
       channel part alone reads six times low (listed miss
       ``test_idle_mc_channel_against_simulation``).
   * - B2
     - The 0.35 % share of the conveyor amplifiers needs input devices of at
       least 505 um2 (pMOS) or 1588 um2 (nMOS). These inject 14 to 50 pA
       (pMOS) or 4 to 23 pA (nMOS, 85 C) of gate current into the end node.
       At 1 nA, ff, 85 C, 23 pA raises nl_rms from 0.71 % to 1.36 % and
       nl_peak to 3.63 %.
     - serious
     - The input pair is nMOS near VGS = 0, sized from its measured
       injection, and alpha is lowered from 8 to 6. The end sinks of L2 are
       larger than the injection, which then acts as a common gain term.
       Budget shares move to the low-impedance devices (the plan, Sizing).
     - The input's gate current is a term of the leakage rule, taken in its
       real bias (A1 below) and held to ngspice by
       ``test_amplifier_input_gate_current_against_simulation``. Before that,
       the sizing test ``test_review_b2_injection_within_limit`` read 6.5 pA at
       ff, 85 C, against a third of the smallest end current, from a bias
       that held the source at the bulk. Planned: ``position`` rows at 1 nA,
       ff, 85 C. Not built yet.
   * - B3
     - The budget left out the chain (0.48 % sigma at 27 C and 0.53 % at
       0 C over 200 samples, W = 1 um, L = 2 um), which gave 2.23 % at three
       sigma before any systematic offset. It also kept no margin for a
       sigma estimated from 40 samples (about 11 %).
     - serious
     - A chain line is added (W = 2 um, L = 4 um gave 0.27 % sigma in the
       same run), and the design target becomes 1.5 % at three sigma.
     - Sizing test ``test_offset_budget_meets_its_target``, and the hand check ``test_pelgrom_pair_against_forty_samples`` (one
       pair, 40 fixed-seed mismatch samples against Pelgrom's law). Planned:
       the ``offset`` row. Not built yet.
   * - B4
     - CI could not end within 60 minutes. Every offset sample ran the whole
       21-point sweep, about 1200 runs with the halved-width fault, at 6 to
       23 s each on one thread (100 to 300 devices), which is 2 to 8 CPU
       hours.
     - serious
     - The ``offset`` row gets its own three-point bench ``center``. Sweeps
       switch inputs with ``alter`` rather than ``alterparam`` and ``reset``
       (8 s instead of 23 s at 300 devices), and stretch rows run at three
       corners. The estimate is about 42 minutes on 2 cores (the plan, CI
       time).
     - ``.ci/run`` prints its run time. On a clean clone of commit 0882086
       held to two cores, CI ended green in 2897 s (48 minutes), 2606 s of it
       in the schematic benches, after the center bench began to follow each
       case down from 95 C (the study of CI time). Before that change the
       schematic benches alone needed about 100 minutes on 2 cores. The step
       bench and the halved-width fault, which the plan's estimate counts,
       are not built yet.
   * - B5
     - With gmin and abstol both at 1e-15, k = 1 and k = 20 (2 of 21 points)
       did not converge on the translinear pair at tt 27 C, 3 nA, which voids
       the run. With abstol at 1e-14 every point converged, about three times
       faster.
     - serious
     - gmin 1e-15 and abstol 1e-14 (0.02 % of the smallest end current).
     - Planned: ``position`` bench at every corner. Not built yet.
   * - Wide finger
     - A single sg13_lv_pmos finger wider than about 20 um simulates wrongly.
       At W = 40 um one finger gives 3.4 uA, where four fingers of 10 um give
       41 uA.
     - not graded
     - Every finger is at most 10 um wide and 10 um long, inside the stated
       range of the models (the plan, Hazards that set the sizes). Longer
       devices are series stacks.
     - Layout test that the MOS primitive refuses a finger wider or longer
       than 10 um and accepts exactly 10 um, and the sizing test
       ``test_every_finger_within_the_model_range``.
   * - Current and area
     - No fault. The core current was estimated at 0.7 to 1 uA against the
       specification's 2 uA, and the area at 8000 to 9500 um2 of gate area
       against 20000 um2 (nMOS amplifier inputs, loads in strong inversion).
     - none
     - None needed.
     - Planned: ``core_current`` and ``area`` rows on the whole sensor. Not
       built yet.

The first chain was drawn at W = 2 um and L = 4 um (8 um2 per device), which
gave 0.27 % sigma in B3 against the chain line of 0.18 %. The sizing engine
now sets the chain from that line and the replica's weak inversion.

Second review
-------------

A second review of the plan found three cases by reading alone. Each was run
in the shortest study that shows it, at tt and 27 C with ideal conveyors
(the second review studies, in ``studies/second_review``). All three hold,
and each concerns a part that is not built yet, so its rule is entered here
for that part and the rows that will cover it stand on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Rule for the part, or fix
     - Test or run
   * - S1
     - The vg tracking loop is positive feedback. With 1 pF on every node
       and 1 nA on node 10, the return ratio crosses the positive real axis
       at 1.08 (3.2 kHz) and the loop oscillates. It is worse than filed:
       bare nodes of 50 fF also give 1.26, and the loop latches. About
       12.9 pF on vg (1 pF nodes) or 1.8 pF (50 fF nodes) makes it stable.
     - serious
     - The bias cell must give the vg path a dominant lag sized for the
       largest photodiode capacitance, stated per input in the
       specification, and every transient bench must carry that
       capacitance. The ``step`` bench must also compare the final value of
       each window with the operating point, because a peak-to-peak figure
       alone passes a latched sensor (0.05 % in the study).
     - Study ``vg_loop_gain.sp`` and ``vg_loop_step.sp``. Planned: ``step``
       bench with photodiode capacitance, ``settled`` row. Not built yet
       (pending ``psd:spec:settled``).
   * - S2
     - A fixed end sink Is adds 2 Is to I1 + I2 in the normalizer. With
       Is = 60 pA the output at node 20 is 89.3 nA at 1 nA and 98.8 nA at
       10 nA, an error of 5.4 % of 2 Ib at peak that ``nl_rms``, ``nl_peak``
       and ``offset`` all cancel.
     - serious
     - The net current that the sink leaves on an end node must stay within
       about 15 pA at every corner. The sizing engine checks this for a
       zero-drive pMOS sink and finds that such a sink does not track the
       junction and gate leakage of the end node (short by 0.9 to 43 pA at six
       of seven corners), so the conveyor needs another way to hold an idle
       end, for example a sinking output device on a rail above ground.
     - Study ``end_sink_gain.py``. The plan then dropped the end sinks (C2
       below), and their sizing checks and listed miss went with them. The
       ``transfer`` rows that see this error are not built yet (pending
       ``psd:spec:transfer_rms`` and ``psd:spec:transfer_peak``).
   * - S3
     - The sensor gives a current into a held 0.6 V, while the SAR ADC
       samples a voltage. No current-to-voltage stage, input range or full
       scale is stated, so half an LSB is anywhere from 0.78 mV (0.4 V full
       scale) to 2.34 mV (1.2 V).
     - serious
     - The ADC part must begin with a current-to-voltage stage that holds
       ``iout`` near 0.6 V, and must state its swing and the ADC full scale.
       The comparator offset and the unit capacitor are then sized from
       that LSB, and the sensor is benched with that load.
     - No run needed (the plan states neither). Not built yet (pending
       ``sar.comparator`` and ``sar.unit_cap``).

Change of the plan
------------------

The second review's cases, a leakage study of the chain and an audit of the
landed sizing changed the plan: the chain's n-well moved to vx, the end sinks
went, the chain's gate tunneling is cancelled, a lag enters the vg loop, and
the readout was added. The findings of that round and of the review of its
fixes are below, with what covers them now.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - C1
     - With the chain's n-well at vdd, about 25 pA leaks per diffusion at
       ff, 85 C (934 pA over the chain), and a 1 nA spot on node 10 leaves
       the conveyors sinking 0.13 nA.
     - serious
     - The well is on its own pin, driven from vx, and the replica sits in
       it (``psd_chain``). A leakage rule holds the net leakage of the chain
       and both end nodes at 1 nA to 20 pA at every corner, from the gate
       and junction currents of each device at its real bias.
     - ``test_audit_1_chain_leakage_against_simulation`` (I1 + I2 at ff,
       85 C for a spot on node 10 and node 20, with and without the
       cancellation, within 4 pA of ngspice). The rule holds at four corners
       (``test_review_c1_leakage_within_limit_at_the_cold_and_typical_corners``)
       and fails at the three corners at 85 C by 34 to 79 pA, so
       ``psd.leakage:chain_well`` stays pending (listed miss
       ``test_review_c1_leakage_within_limit_at_every_corner``, the leakage
       study in ``studies/leakage_residual``).
   * - C2
     - End sinks above the end-node leakage add twice their current to
       I1 + I2, which the line-fitted rows do not see.
     - serious
     - No end sinks. The ``transfer`` rows hold the output to the ideal
       ratio.
     - The sinks, their budget line, checks and listed miss are gone from
       the sizing. Planned: ``transfer`` rows. Not built yet.
   * - C3
     - The vg loop oscillates or latches with real node capacitance.
     - serious
     - A lag in the copy path, and the ``step`` bench with ``cpd``.
     - Not built yet (pending ``psd.loop:vg_lag``).
   * - C4
     - The ADC samples a voltage, and the sensor gives a current.
     - serious
     - A transimpedance readout with ratiometric references.
     - Not built yet (pending ``sar.readout``).
   * - R1
     - With the well at vx, the chain's gate tunneling is 63 to 80 pA at
       ff, 85 C and 1 nA, and no chain shape meets a 20 pA bound with the
       area that the offset needs.
     - serious
     - A dummy gate area equal to the chain's, on a node that a small
       conveyor holds at vx, and two half copies that return its current to
       the ends. The chain takes a near-square shape (W/L 0.82, the widest
       that the replica's floor of 50 allows).
     - The sizing gives the dummy, the copies and the small amplifier
       (sizing report). ``test_audit_1_chain_leakage_against_simulation``
       with the cancellation: -35.4 pA simulated against -33.6 pA from the
       sizing for node 10, -1.1 pA against 0.0 pA for node 20. The
       cancellation returns the chain's gate current within 4 pA at every
       corner in the sizing report.
   * - R2
     - A lag at a scaled-down current puts an nMOS diode below its own
       zero-drive current.
     - serious
     - A gm-C follower in the pMOS domain. Every diode-connected device
       stays 50 times above its zero-drive current.
     - The replica's floor of 50 is a sizing check
       (``test_chain_is_near_square_within_the_replica_floor``). The lag is
       not built yet (pending ``psd.loop:vg_lag``).
   * - R3
     - References at exactly plus and minus R Ib clip the end positions.
     - moderate
     - References span 17/16 of the range.
     - Not built yet (pending ``sar.readout``).
   * - R4
     - The loop has a second DC state with the chain off, and a sweep can
       land on it.
     - serious
     - A start-up path, and every bench refuses a point with I1 + I2 below
       0.9 of the input.
     - The benches refuse a point with the chain off
       (``tests/test_benches.py``). The start-up path is built: a pMOS copy
       of the normaliser's tail puts 1 nA into the diode of the replica's
       sink, so the replica carries alpha (I1 + I2) plus 1 nA and the loop
       has no state with the chain off. It stays on in operation, so the
       sizing counts it in the chain's bias, the leakage and the
       amplifier's offset share (alpha 7 at 1 nA; ``test_alpha`` in
       ``tests/test_bias.py`` against ngspice, and the check "vg start-up
       saturated" in the sizing report). The benches now step the spot
       along the chain in one DC sweep, each position from the one before.
       In ``signoff run`` on the commit that added the start-up path, the
       position bench solved every position at 17 of its 21 runs; tt, 0 C
       at 10 nA and the three runs at ss, 0 C find no first operating point
       (see the datasheet draft). The center bench, which now follows each
       case down from 95 C, solved 542 of its 560 runs in the ``signoff
       run`` on the commit that added that path, ss, 0 C among them, where
       it had solved none. A second latched state, with vmc
       collapsed below vx, is removed by a start-up device in the bias cell
       (the bias study in ``studies/bias``). No dark-start transient is run
       yet; it needs the lag of the vg loop (pending ``psd.loop:vg_lag``).
   * - A1
     - The amplifier input's VGS was taken with the source at the bulk, and
       its strong-inversion loads left the input pair in triode.
     - serious
     - The amplifier is sized in its real bias, with every device saturated
       by its overdrive plus 4 UT over the range that regulation needs, at
       every corner. A five-transistor stage cannot do it at 1.2 V (the
       amplifier study in ``studies/conveyor_headroom``: -3 to -48 mV of
       margin, and 4 to 10 mV between the two ends for its gain of 30 to
       40), so it is a two-stage amplifier: a five-transistor first stage
       with weak-inversion loads, and a pMOS common-source second stage.
     - ``test_audit_2_amplifier_input_vgs_in_its_real_bias`` and
       ``test_review_a1_amplifier_saturated_over_its_range_at_every_corner``,
       and ``make opcheck`` (both ends within 50 uV of vx in circuit). The
       input device is now a stack of two segments, and the VGS test is a
       listed miss: the stack's VGS is 7 to 8 mV above the sizing's figure
       (Listed misses). The
       conveyor loop with this amplifier is unstable without compensation
       and needs 50 pF to reach 45 degrees (the loop study in
       ``studies/conveyor_loop``), which is an open finding for review.
   * - A2
     - An idle Mc with its gate at vdd puts current into its end node.
     - moderate
     - Counted in the leakage rule. A clamp below vdd was studied and does
       not help: only the drain edge's part (10.6 pA at ff, 85 C) reaches the
       end node, and a lower gate lets more channel current through.
     - ``test_audit_4_idle_mc_gate_current``.
   * - A3
     - opcheck re-created the characterisation bias, so a factor of 2 in a
       rule passed it. The chain's gate current, scaled by area from one
       table, was 2.5 to 2.8 times low.
     - serious
     - opcheck runs the chain, both conveyors and the normalizer together in
       the bias that they give each other. Gate and junction currents come
       from tables split into area and edge parts.
     - ``test_audit_5_opcheck_catches_a_factor_of_two`` and
       ``test_audit_3_gate_current_of_the_actual_geometry``.

Audit of the landed sizing
--------------------------

Each finding of the audit has a test that fails on the sizing as it had
landed. All pass now but two listed misses: the OTA input's VGS, whose 3.5 um
length the tables do not hold, and the idle Mc's gate current at its 0.3 um
drain segment.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Finding
     - Test
   * - The chain's inner nodes leak about 25 pA per diffusion at ff, 85 C,
       and no rule counted them.
     - ``tests/test_hand_checks.py::test_audit_1_chain_leakage_against_simulation``
   * - The input's VGS is 0.084 V (tt) and 0.144 V (ss, 0 C) with the body
       effect, not 0.012 V.
     - ``tests/test_hand_checks.py::test_audit_2_amplifier_input_vgs_in_its_real_bias``
   * - The chain's gate current scaled by area is 2.5 to 2.8 times low.
     - ``tests/test_tables.py::test_audit_3_gate_current_of_the_actual_geometry``
   * - An idle Mc puts gate current into its end node, and no rule counted it.
     - ``tests/test_hand_checks.py::test_audit_4_idle_mc_gate_current``
   * - opcheck cannot catch a wrong rule or a wrong bias.
     - ``tests/test_hand_checks.py::test_audit_5_opcheck_catches_a_factor_of_two``


The fast conveyors and the servo
--------------------------------

The conveyor loop as first built was unstable, and the end nodes collected
20 to 23 pA each from Mc's drain at 85 C. The changed plan's findings are
covered as follows; the design is in ``doc/conveyor.rst``. Where a covering
check fails today, the row says so, and the check is a listed miss.

.. list-table::
   :header-rows: 1
   :widths: 7 35 8 28 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - D1
     - The five-transistor conveyor is unstable at all 18 points (-76 to
       -127 degrees).
     - serious
     - A pMOS follower onto Mc's gate, the OTA's output the one compensated
       node. A fixed RC reached 37.6 degrees at best over 42 points, so the
       lead resistor is shunted by an nMOS that follows a copy of Mc's
       current (the fast conveyor study: 47.0 degrees, 14.0 dB on its
       bench).
     - ``make loopcheck`` in CI at all seven corners. In the whole sensor 138
       of 224 points hold the floor; the rest are listed (no operating
       point, or 10 nA on node 20).
   * - D2
     - Mc's 10.3 um drain puts 20 to 23 pA into each end at 85 C.
     - serious
     - A narrow drain segment, its edge counted in the leakage rule.
     - The sizing's leakage checks (41.5 to 94.6 pA at 85 C, a listed miss);
       ``test_mc_starts_with_its_narrow_drain_segment_on_the_end``.
   * - D5
     - Mirrors sized for matching put poles into the crossover range.
     - serious
     - Small mirrors in the fast OTAs; the servo sets the end difference.
     - ``make loopcheck``; the servo study's 40 samples (207 uV sigma).
   * - D6
     - The study's servo left +0.67 mV of systematic offset, needed 40 pF
       and wound up at an idle end.
     - serious
     - Diode loads on both sides of the preamplifier, the mirror's gates
       fed by a helper, a 5 pF integrator behind a hold switch, followers
       onto both trim gates.
     - The servo study: -131 to +37 uV systematic over seven corners and
       four inputs; the whole sensor at 1 nA on node 5: -109 to +37 uV
       (whole-sensor runs at seven corners, before the detector change).
   * - R5
     - The conveyor's mirrors reach the input at 0.5 to 0.8 of their VT
       difference, 5 to 8 % offset at three sigma.
     - serious
     - The servo's pair, loads and trim path carry the end difference's share
       (0.275 % sigma in the sizing's budget).
     - ``test_offset_budget_meets_its_target``. The center bench does not
       solve yet (listed), so the offset row has no new figure.
   * - R6
     - A segment that keeps Mc's L/W weighs a third of the stack.
     - serious
     - A wide, short segment. At the kit's least length it weighed 25 % at
       ss, 0 C (its threshold rises), so it is 0.3 um long: 3.7 to 6.3 %.
     - ``studies/drain_segment`` (three corners); the sizing counts 2.6
       times the L/W share in Mc's sigma.
   * - R8
     - The branches took the core current to about 2.0 uA.
     - serious
     - A budget by branch in the sizing report at ff, 85 C and 10 nA: 1625 nA
       against the 1800 nA target.
     - ``test_current_budget_against_the_whole_sensor`` (1658 nA in ngspice
       at ff, 85 C, 10 nA on node 5).
   * - R10
     - The servo's capacitor could not be 5 pF.
     - serious
     - A preamplifier of gain 7 before a transconductor of a fraction of a
       nanoampere.
     - ``make loopcheck`` (the servo loop); the servo study: crossover 52 to
       68 Hz, 89 to 92 degrees.
   * - R11
     - With an end idle the servo winds up.
     - serious
     - An idle detector on both Mc gates opens a hold switch; a clamp at the
       top of the trim window.
     - Not shown: with 10 nA on node 20, conveyor 1 keeps a few picoamperes
       and the detector does not hold (listed points of ``make loopcheck``);
       no idle transient was run on the whole sensor.
   * - R13
     - The trim range covered 1.9 sigma.
     - serious
     - A 14 nA trim tail with 0.3 by 250 um trim devices.
     - The servo study: -4.6 to +7.3 mV over three corners against 6.1 mV,
       short at ss, 0 C and ff, 85 C. Not met.
   * - N1
     - The cancellation conveyor's two-stage amplifier oscillates: 443 mV
       peak to peak on its Mc's gate at tt, 27 C, 10 nA on node 1.
     - serious
     - A single stage of flat gain and 1.95 pF on the dummy's node (the
       cancellation conveyor study).
     - The cancellation loop in ``make loopcheck``.
   * - N2
     - The benches refused a regulated end more than 1 mV from vx, while
       each fast conveyor keeps its own offset of about a millivolt.
     - moderate
     - The benches refuse an end more than 10 mV from vx and two regulated
       ends more than 1 mV apart.
     - ``test_both_ends_just_inside_and_past_10_mv_from_vx`` and
       ``test_the_ends_just_inside_and_past_1_mv_apart``.
   * - N3
     - With the detector's reference at 4 by 2 um, its threshold sat 30 mV
       over the highest regulated Mc gate, and the first point at ff, 95 C
       was not found.
     - moderate
     - The reference at 8 by 2 um.
     - The whole sensor at seven corners, 1 nA on node 5, from 80 C.

The change above was then given, with the requirements and the plan, to one
reviewer who had no part in it. Its findings are open: none is fixed yet, and
each stands in the list of misses or in signoff/pending until it is.

.. list-table::
   :header-rows: 1
   :widths: 7 35 8 28 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - V1
     - The trim reference moves 0.55 V over the corners (1.072 V at ss, 0 C,
       0.522 V at ff, 85 C), so at ss, 0 C the trim follower clips at vdd:
       the servo holds a conveyor-2 offset from -7 to +4 mV only, 2.6 to 3.3
       sigma against 4; at 1.08 V about 1.3 sigma.
     - serious at 1.08 V, moderate at 1.2 V
     - Open. A trim reference that tracks the trim pair's own gate-source
       voltage, referred to ground.
     - The reviewer's offset sweeps of conveyor 2 at ss, 0 C (1.2 V and
       1.08 V), tt, 27 C and ff, 85 C; not yet a test of the project's.
   * - V2
     - At an end position the held integrator settles at its leakage balance
       near the clamp, beyond the trim window (+7.6 mV of trim at ff, 85 C,
       10 nA on node 1). A move from there would leave 0.9 to 1.5 % of span
       after 5 ms by a hand estimate, against 1 % for settled_final.
     - serious
     - Open. A clamp at the window's edge, or a hold with balanced leakage.
     - The reviewer's operating points at ff, 85 C; the recovery is a hand
       estimate. The step bench is not built yet.
   * - V3
     - With 10 nA on node 20 at ff, 85 C conveyor 1 keeps 37 pA with its gate
       100 mV above vmc, right at the detector's threshold, and the hold sits
       half-asserted (0.33 V); with 1 nA the ends end 4.09 mV apart.
     - moderate
     - Open. A detector with a rail-to-rail output and hysteresis, sensing the
       gate against vpu less a margin.
     - The listed points of ``make loopcheck`` with 10 nA on node 20; the
       reviewer's operating points.
   * - V4
     - The two lead resistors take 3698 um2 in bodies alone (18.5 % of the
       area row, beside 9366 um2 of gate), and rhigh spans 7.9 to 16 MOhm
       over its corners and temperature; the loop check runs it typical.
     - moderate
     - Open. The loop check at the resistor's corners; a MOS resistor for the
       fixed part of the zero.
     - The reviewer's rhigh runs at five corners; the area row waits for the
       layout.
   * - V5
     - Two DC sweeps at tt, 27 C landed with both ends 155 mV above vx, vmc
       at 0.854 V and 1.13 uA from the supply, a state that was not checked
       to be a real second one.
     - not shown
     - Open: to be run as a start-up transient once the solves converge.
     - None yet; supply-ramp transients aborted at 46 us.

Faults found in the built sensor after that review, each with its fix:

.. list-table::
   :header-rows: 1
   :widths: 7 35 8 28 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R22
     - The vpu rail's flipped voltage follower had no compensation and
       oscillated near 2 MHz at every corner, the output with it.
     - serious
     - Fixed. A MIM from the pass gate to vdd, sized at every corner.
     - ``make loopcheck`` (vpu loop) and ``make restcheck`` (rest runs).
   * - R23
     - The servo's helper follower and its mirror formed a loop of their own
       that oscillated at 20 to 60 kHz at five corners.
     - serious
     - Fixed. A MIM from m1 to vss, sized at every corner.
     - ``make loopcheck`` (helper loop) and ``make restcheck`` (pulse runs).
   * - R24
     - The pending rows claimed the position rows unmeasured and the fast
       loops' margins over more inputs than the loop check ran.
     - minor
     - Fixed in the rows and the list of misses.
     - None: documents only.
