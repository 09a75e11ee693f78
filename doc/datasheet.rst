Position sensor datasheet (draft)
=================================

The position sensor ``psd`` takes the photocurrents of 20 nodes and gives
Io = Ib (I2 - I1) / (I2 + I1), the normalised centroid of the light, as a
current into a load held at 0.6 V. Ib is 100 nA, so Io runs from -100 nA
for light on node 1 to +100 nA for light on node 20. This draft holds the
figures of the schematic. Nothing is drawn yet but the chain cell, so no row
is measured after extraction, and every row of the specification stays open.

The tables below were measured on the earlier conveyors, a two-stage
amplifier onto Mc, which oscillate in time and have since been replaced by
fast follower conveyors and a precision servo (``doc/conveyor.rst``). On the
new conveyors the position and center benches find no first point of the
whole sensor yet (the run of commit 33be4a8 voided them; see the list of
misses), so these tables are kept as the last measured figures and are not
figures of the circuit as it stands. The new circuit's own figures so far:
its supply current is 1.66 uA at ff, 85 C and 1.69 uA at tt, 27 C with
10 nA on node 5 (against 2 uA). Before the servo was added, the ends sat
within 0.6 mV of vx with 1 nA on node 5 at all seven corners. With the servo
(its detector's reference still at 4 by 2 um), end 2 sat between -109 and
+37 uV of end 1 at the five corners that solved from 95 C; the two fast
corners did not solve from there. These are single runs, not benches.

Ports
-----

=========================== ========= ============================================
Port                        Kind      Function
=========================== ========= ============================================
``in1`` ... ``in20``        input     Photocurrent sunk from each node, 1 nA to
                                      10 nA in total
``iref``                    input     100 nA bias reference, sourced into the pin
``iout``                    output    Io, into a load held at 0.6 V
``vdd``, ``vss``            supply    1.2 V and 0 V
=========================== ========= ============================================

Position figures of the schematic
---------------------------------

The figures come from ``signoff run signoff/psd.toml`` on the netlists of
commit 7e73181 (the nominal circuit, no mismatch), which gave the vg loop
its start-up path. The position bench moves the whole input along the chain
in one DC sweep, each position starting from the solution of the one
before, and checks every point. A dash is a run that the bench refused: at
tt, 0 C and 10 nA and at all three inputs at ss, 0 C, ngspice finds no
operating point for the first position, and the bench ends the run with an
error rather than print figures. The chain-off state of the vg loop, which
the earlier draft met at five corners, did not come up: the start-up path
puts 1 nA into the replica whatever the input.

All figures in percent of the span (``nl``) or of 2 Ib (``transfer``),
except the supply current in uA. The limits are the specification's: 1 %
r.m.s. and 3 % peak for both kinds, and 2 uA.

========= ====== ======= ======== ============= ============== ======= =========
Corner    Input  nl rms  nl peak  transfer rms  transfer peak  Supply  Span (nA)
========= ====== ======= ======== ============= ============== ======= =========
tt 27 C   1 nA   0.07    0.21     0.62          1.01           1.68    195.9
tt 27 C   3 nA   0.05    0.12     0.39          0.82           1.69    197.5
tt 27 C   10 nA  0.36    0.75     0.37          0.73           1.73    200.3
tt 0 C    1 nA   0.09    0.25     0.59          0.92           1.68    196.2
tt 0 C    3 nA   0.05    0.12     0.32          0.67           1.70    197.9
tt 0 C    10 nA  --      --       --            --             --      --
tt 85 C   1 nA   0.67    1.84     0.70          1.70           1.66    201.0
tt 85 C   3 nA   0.26    0.71     0.50          1.47           1.67    197.3
tt 85 C   10 nA  0.34    0.75     0.48          1.37           1.71    197.9
ff 0 C    1 nA   0.06    0.16     1.20          2.26           1.69    192.2
ff 0 C    3 nA   0.08    0.24     1.01          2.07           1.70    193.5
ff 0 C    10 nA  0.41    0.88     0.71          1.98           1.74    196.4
ff 85 C   1 nA   1.15    3.14     1.35          4.54           1.63    195.8
ff 85 C   3 nA   0.42    1.17     1.78          4.30           1.64    188.9
ff 85 C   10 nA  0.39    0.93     1.84          4.19           1.68    188.4
ss 0 C    all    --      --       --            --             --      --
ss 85 C   1 nA   0.61    1.65     0.83          1.28           1.66    203.7
ss 85 C   3 nA   0.23    0.62     0.24          0.52           1.67    200.4
ss 85 C   10 nA  0.34    0.72     0.39          0.56           1.71    201.2
========= ====== ======= ======== ============= ============== ======= =========

Where the sensor solves, the supply current is inside its limit everywhere,
and the line figures everywhere but at ff, 85 C and 1 nA (1.15 % r.m.s.,
3.14 % peak). The transfer figures miss at ff, 0 C (1.01 to 1.20 % r.m.s.
below 10 nA) and at ff, 85 C (1.35 to 1.84 % r.m.s., 4.19 to 4.54 % peak):
the span of 188 to 196 nA shows the normaliser's output 2 to 6 % below
2 Ib there, and at 85 C the leakage (the leakage study of the whole sensor)
adds to it at the smallest input.

Transfer curve
~~~~~~~~~~~~~~

.. image:: transfer_curve.svg

Io against the node with the whole input on it, from the same run, at six
of its runs, with the ideal line Ib (2k - 21) / 19 dashed; below it, the
error against that line in percent of 2 Ib. The plot is generated by::

    python3 -m schwerpunkt.transfer_plot --run "tt_iin_1n=tt, 27 C, 1 nA" \
        --run "tt_iin_10n=tt, 27 C, 10 nA" --run "ff_hot_iin_1n=ff, 85 C, 1 nA" \
        --run "ff_hot_iin_10n=ff, 85 C, 10 nA" --run "ff_cold_iin_1n=ff, 0 C, 1 nA" \
        --run "ss_hot_iin_1n=ss, 85 C, 1 nA" \
        --title "Position sensor transfer curve, schematic" --out doc/transfer_curve.svg

Offset
------

The ``center`` bench runs 40 mismatch samples at every corner for 1 nA and
10 nA and gives the split input's output in percent of the span. It solves
each of its cases at 95 C and follows it down to the corner's temperature
(the study "Solving the whole sensor at the cold corners"). The table holds
the samples that solved in ``signoff run signoff/psd.toml`` on commit
0eaee37, which added that path (the netlists are those of commit 7e73181, as
above); 542 of the 560 runs solved, and 18 found no operating point. A row
with fewer than 40 samples is no sign-off figure, because the refused
samples may not be a random part of the set. Sigma is the sample standard
deviation.

========= ====== ======== ====== ======= ===================
Corner    Input  Samples  Mean   Sigma   Mean -3 / +3 sigma
========= ====== ======== ====== ======= ===================
tt 27 C   1 nA   39       0.07   0.41    -1.16 / +1.29
tt 27 C   10 nA  39       0.05   0.32    -0.92 / +1.01
tt 0 C    1 nA   39       0.05   0.44    -1.29 / +1.38
tt 0 C    10 nA  40       0.03   0.35    -1.02 / +1.08
tt 85 C   1 nA   37       0.09   0.37    -1.03 / +1.21
tt 85 C   10 nA  40       0.08   0.28    -0.76 / +0.92
ff 0 C    1 nA   36       0.21   0.42    -1.06 / +1.49
ff 0 C    10 nA  37       0.22   0.33    -0.78 / +1.22
ff 85 C   1 nA   40       0.41   0.37    -0.69 / +1.52
ff 85 C   10 nA  40       0.41   0.28    -0.43 / +1.24
ss 0 C    1 nA   37       0.00   0.46    -1.37 / +1.37
ss 0 C    10 nA  38       0.00   0.34    -1.03 / +1.03
ss 85 C   1 nA   40       -0.00  0.36    -1.08 / +1.07
ss 85 C   10 nA  40       -0.01  0.28    -0.85 / +0.82
========= ====== ======== ====== ======= ===================

The sizing sets a sigma of 0.50 % for the whole budget, and the samples give
0.28 to 0.46 %. Where all 40 solved (tt 0 C and tt 85 C at 10 nA, ff 85 C
and ss 85 C at both inputs), the offset is within the specification's 2 %
with room to spare. The position figures above were not changed by this
run: the position bench is the same, and its figures in this run are equal
to those of the earlier one.

Not measured yet
----------------

The figures after extraction, and the step response and its rows. The
stretch rows ran in the same ``signoff run`` and are not copied here. The
whole sensor's leakage at 1 nA, with the cancellation and without it, is in
the leakage study of the whole sensor, at all seven corners, and the leakage
of the chain and both end nodes at every corner, from the sizing, is in the
sizing report.
