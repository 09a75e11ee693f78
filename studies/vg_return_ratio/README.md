# Return ratio of the vg loop on the whole sensor

`run.py` (about three minutes on 2 threads) breaks the vg loop of a copy of the sensor's netlist (`views/psd.spice` as the generator draws it) at the replica feed, and prints the return ratio T of the loop against frequency, reduced to where it first crosses the positive real axis. This is the case that the lag of the vg loop has to fix (second review, case 1; review finding R2), measured on the circuit as built so far: the start-up path is in, the lag is not.

How the loop is broken: the drains of the two copies of Mc leave the diode node `sum` of the replica's sink. For DC they stay on it through a 1 TH inductor, so the operating point is the sensor's own; for AC they feed a 1 F capacitor through a 0 V source that measures what the loop returns. A unit AC current goes into `sum` in their place. T is the returned current over the injected one, so a positive real T is feedback in phase, and the loop oscillates where T crosses the positive real axis above 1. `cpd` is a capacitor from every input to ground. These four kinds of ideal element are in the study's copy only. The AC sweep runs from 10 Hz to 10 MHz at 40 points a decade, and the crossing is interpolated between the two points where the imaginary part changes sign.

The figures are from the run of the commit that added this folder.

| Corner | cpd | Node | Input | abs(T) at 10 Hz | Crossing | T at the crossing |
|---|---|---|---|---|---|---|
| tt 27 C | 0 | 2 | 1 nA | 0.001 | none | |
| tt 27 C | 0 | 2 | 10 nA | 0.000 | none | |
| tt 27 C | 0 | 5 | 1 nA | 0.000 | 1.22 kHz | 0.005 |
| tt 27 C | 0 | 5 | 10 nA | 0.000 | 2.02 kHz | 0.007 |
| tt 27 C | 0 | 10 | 1 nA | 0.000 | 3.73 kHz | 0.055 |
| tt 27 C | 0 | 10 | 10 nA | 0.000 | 5.73 kHz | 0.059 |
| tt 27 C | 1 pF | 2 | 1 nA | 0.002 | 1.74 kHz | 0.202 |
| tt 27 C | 1 pF | 2 | 10 nA | 0.001 | 3.17 kHz | 0.141 |
| tt 27 C | 1 pF | 5 | 1 nA | 0.008 | 2.09 kHz | 0.665 |
| tt 27 C | 1 pF | 5 | 10 nA | 0.001 | 5.63 kHz | 0.619 |
| tt 27 C | 1 pF | 10 | 1 nA | 0.017 | 1.59 kHz | 0.907 |
| tt 27 C | 1 pF | 10 | 10 nA | 0.003 | 5.39 kHz | 0.969 |
| ff 85 C | 0 | 2 | 1 nA | 0.001 | none | |
| ff 85 C | 0 | 2 | 10 nA | 0.001 | none | |
| ff 85 C | 0 | 5 | 1 nA | 0.012 | none | |
| ff 85 C | 0 | 5 | 10 nA | 0.001 | none | |
| ff 85 C | 0 | 10 | 1 nA | 0.027 | none | |
| ff 85 C | 0 | 10 | 10 nA | 0.004 | none | |
| ff 85 C | 1 pF | 2 | 1 nA | 0.002 | 1.36 kHz | 0.214 |
| ff 85 C | 1 pF | 2 | 10 nA | 0.001 | 1.59 kHz | 0.083 |
| ff 85 C | 1 pF | 5 | 1 nA | 0.016 | 1.64 kHz | 0.693 |
| ff 85 C | 1 pF | 5 | 10 nA | 0.002 | 3.67 kHz | 0.538 |
| ff 85 C | 1 pF | 10 | 1 nA | 0.035 | 1.23 kHz | 0.934 |
| ff 85 C | 1 pF | 10 | 10 nA | 0.006 | 3.85 kHz | 0.951 |
| ss 0 C | 0 | 2 | 1 nA | no operating point | | |
| ss 0 C | 0 | 2 | 10 nA | no operating point | | |
| ss 0 C | 0 | 5 | 1 nA | no operating point | | |
| ss 0 C | 0 | 5 | 10 nA | no operating point | | |
| ss 0 C | 0 | 10 | 1 nA | no operating point | | |
| ss 0 C | 0 | 10 | 10 nA | no operating point | | |
| ss 0 C | 1 pF | 2 | 1 nA | no operating point | | |
| ss 0 C | 1 pF | 2 | 10 nA | no operating point | | |
| ss 0 C | 1 pF | 5 | 1 nA | no operating point | | |
| ss 0 C | 1 pF | 5 | 10 nA | no operating point | | |
| ss 0 C | 1 pF | 10 | 1 nA | no operating point | | |
| ss 0 C | 1 pF | 10 | 10 nA | no operating point | | |

## What it shows

- At DC the loop returns almost nothing (abs(T) of 0.000 to 0.035 at 10 Hz): all the input leaves through the ends whatever vg does, so only a change of the charge on the nodes feeds back. The positive-feedback band lies at 1 to 6 kHz.
- Without photodiode capacitance the loop is far from oscillating: T at its crossing is at most 0.059 at tt, and at ff, 85 C it does not cross the positive real axis in the band at all.
- With 1 pF on every input, T at the crossing reaches 0.907 (1 nA) and 0.969 (10 nA) at node 10 at tt, and 0.934 and 0.951 at ff, 85 C. Below 1 the loop does not oscillate, but it rings, and the plan's target of at most 0.8 at 1 nA is missed at nodes 5 and 10 (0.665 to 0.934 at 1 nA). Node 2 stays below 0.22.
- At ss, 0 C the whole sensor finds no operating point, as in the benches, so nothing is measured there.

## Against the ideal study

The ideal study of the second review (`studies/second_review`, vg tracking loop) has a real 19-device chain with W = 2 um and L = 4 um, ideal conveyors and an ideal copy with alpha = 6. For 1 pF nodes and 1 nA on node 10 it crosses at 3.17 kHz with T = 1.079, and with 15 pF added on vg at 807 Hz with 0.974. The whole sensor crosses at 1.59 kHz with 0.907 at the same point. The crossing frequency lies between the ideal study's rows with 2 pF (1.79 kHz) and 15 pF (807 Hz) added on vg, as it should with more capacitance on vg here: the chain devices are 3.955 um by 4.47 um (about 18 um2 of gate each against 8), and the dummy gate area of the cancellation, as large as the chain's, hangs on vg too. The ratio at the crossing, 0.907, is below both of those rows (1.098 and 0.974), although alpha is 7 at 1 nA here (the start-up current adds 1 nA to 6 nA), which alone would raise it. The difference was not traced; the conveyors' own response and the poles of the real copies, which the ideal study leaves out, are where it would be looked for. The two are within 20 % in T and a factor of 2 in frequency of each other, so neither a factor of 2 in T nor a swapped sense lies between them.

## Not run

The lag itself, `step` transients and the dark-start runs are not built yet (pending `psd.loop:vg_lag`).
