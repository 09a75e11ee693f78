Position sensor datasheet (draft)
=================================

The position sensor ``psd`` takes the photocurrents of 20 nodes and gives
Io = Ib (I2 - I1) / (I2 + I1), the normalised centroid of the light, as a
current into a load held at 0.6 V. Ib is 100 nA, so Io runs from -100 nA
for light on node 1 to +100 nA for light on node 20. This draft holds the
figures of the schematic. Nothing is drawn yet but the chain cell, so no row
is measured after extraction, and every row of the specification stays open.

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

The figures come from ``signoff sim signoff/psd.toml position --schematic
--samples 0`` on commit d77c929 (the nominal circuit, no mismatch). The
position bench puts the whole input on each node in turn. A dash is a run
that the bench refused: at the corners marked so, a solve landed on the
chain-off state of the vg loop (a node pulled below ground, vg high, both Mc
off), did not converge, or, at ss, 0 C, came back as a non-solution that
breaks Kirchhoff's current law (the leakage study of the whole sensor, in
``studies/whole_leakage``), and the bench ends the run with an error rather
than print figures from it. The start-up path that removes that state comes
with the lag of the vg loop.

All figures in percent of the span (``nl``) or of 2 Ib (``transfer``),
except the supply current in uA. The limits are the specification's: 1 %
r.m.s. and 3 % peak for both kinds, and 2 uA.

========= ====== ======= ======== ============= ============== ======= =========
Corner    Input  nl rms  nl peak  transfer rms  transfer peak  Supply  Span (nA)
========= ====== ======= ======== ============= ============== ======= =========
tt 27 C   1 nA   0.05    0.13     0.56          0.99           1.67    196.4
tt 27 C   3 nA   0.05    0.15     0.36          0.79           1.69    197.7
tt 27 C   10 nA  0.36    0.76     0.37          0.71           1.73    200.5
tt 0 C    1 nA   --      --       --            --             --      --
tt 0 C    3 nA   0.05    0.14     0.29          0.65           1.69    198.1
tt 0 C    10 nA  0.40    0.83     0.45          0.66           1.73    201.3
tt 85 C   1 nA   0.71    1.94     0.76          1.68           1.66    201.5
tt 85 C   3 nA   0.27    0.73     0.48          1.45           1.67    197.5
tt 85 C   10 nA  0.34    0.76     0.46          1.34           1.71    198.0
ff 0 C    all    --      --       --            --             --      --
ff 85 C   1 nA   --      --       --            --             --      --
ff 85 C   3 nA   --      --       --            --             --      --
ff 85 C   10 nA  0.39    0.95     1.80          4.14           1.68    188.7
ss 0 C    all    --      --       --            --             --      --
ss 85 C   all    --      --       --            --             --      --
========= ====== ======= ======== ============= ============== ======= =========

Where the sensor solves, the line figures and the supply current are well
inside their limits. The transfer figures at ff, 85 C are not: the span of
188.7 nA shows the normaliser's tail 5.6 % below Ib there, and the leakage at
85 C (the leakage study in ``studies/leakage_residual``) adds to it at the
smallest input.

Offset
------

The ``center`` bench runs 40 mismatch samples at every corner for 1 nA and
10 nA and gives the split input's output in percent of the span. The table
holds the samples that solved in ``signoff run signoff/psd.toml`` on commit
d77c929 (205 of the 560 runs were refused, as above). A row with fewer than
40 samples is no sign-off figure, because the refused samples may not be a
random part of the set.

========= ====== ======== ====== ======= ===================
Corner    Input  Samples  Mean   Sigma   Mean -3 / +3 sigma
========= ====== ======== ====== ======= ===================
tt 27 C   1 nA   27       0.05   0.47    -1.37 / +1.46
tt 27 C   10 nA  36       0.02   0.44    -1.28 / +1.33
tt 0 C    1 nA   24       0.09   0.60    -1.71 / +1.90
tt 0 C    10 nA  36       0.01   0.47    -1.40 / +1.42
tt 85 C   1 nA   39       0.06   0.42    -1.19 / +1.31
tt 85 C   10 nA  40       0.05   0.36    -1.03 / +1.13
ff 0 C    1 nA   4        -0.13  0.59    -1.89 / +1.64
ff 0 C    10 nA  39       0.17   0.45    -1.18 / +1.52
ff 85 C   1 nA   33       0.46   0.35    -0.58 / +1.50
ff 85 C   10 nA  40       0.38   0.36    -0.70 / +1.46
ss 0 C    both   0        --     --      --
ss 85 C   1 nA   13       -0.12  0.34    -1.15 / +0.90
ss 85 C   10 nA  24       -0.05  0.27    -0.85 / +0.75
========= ====== ======== ====== ======= ===================

The sizing sets a sigma of 0.50 % for the whole budget, and the samples give
0.27 to 0.60 %. Where all 40 solved, the offset is within the
specification's 2 % with room to spare.

Not measured yet
----------------

The figures after extraction, the step response and its rows, the stretch
rows, and the transfer curve as a plot. The whole sensor's leakage at 1 nA,
with the cancellation and without it, is in the leakage study of the whole
sensor (``studies/whole_leakage``), where it solves, and the leakage of the
chain and both end nodes at every corner, from the sizing, is in the sizing
report.
