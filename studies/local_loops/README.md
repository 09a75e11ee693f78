# Local loops: the vpu rail and the servo's helper

Two small loops in the sensor had no compensation. The vpu rail's flipped voltage follower (Mfollowpu, Msinkpu, Mpasspu in `psd_bias`) has two high-impedance nodes, the pass gate vpux and vpu. The servo's helper follower (m1, the helper's source mg on the mirror gates, the mirror's drain back on m1) runs at a fraction of a nanoampere into the gates of two long mirror stacks. Both oscillated in the whole sensor. Each now has a `cap_cmim` on its first node, vpux to vdd and m1 to vss, and this study gives the numbers that the sizing takes for them.

`run.py` holds each loop's first node at its DC voltage with a large inductor, ties it for AC to its reference with a large capacitor, and drives a current into the second node of the whole sensor with 10 nA in the middle (`python3 studies/local_loops/run.py build/views/psd.spice` from the project's root, about a minute on 8 cores). The admittance gives the second node's conductance and capacitance, vpu at 1 MHz and mg at 10 kHz:

| corner | vpu: G (uS) | vpu: C (fF) | mg: G (nS) | mg: C (fF) |
|---|---|---|---|---|
| tt | 2.436 | 84 | 126.448 | 288 |
| tt_cold | 2.568 | 84 | 135.178 | 296 |
| tt_hot | 2.205 | 86 | 112.590 | 284 |
| ff_cold | 2.536 | 86 | 203.625 | 322 |
| ff_hot | 2.224 | 91 | 164.536 | 332 |
| ss_cold | 2.546 | 83 | 84.981 | 274 |
| ss_hot | 2.170 | 84 | 75.945 | 257 |

mg's pole, G over 2 pi C, is 47 kHz at its lowest (ss, 85 C). The sizing puts the helper loop's unity, with the whole transconductor tail in the mirror, a decade under it.

vpu's own pole, G over 2 pi C, lies near 4.5 MHz, so it is not the vpu loop's second pole. `trial.py` runs the loop check on copies of the netlist with both capacitors at 0.5, 1 and 2 pF and without them (inputs 10+11 least, 10+11 most, 4 and 19; `python3 studies/local_loops/trial.py build/views/psd.spice`, about 40 minutes on 8 cores). Without the capacitors the vpu loop has -10.3 degrees and the helper loop -42.5 degrees at tt. With them, the vpu loop's margin and unity imply a second pole (unity over tan(90 - margin)) of 336 to 530 kHz over the corners and sizes, lowest at ff, 85 C. That is the follower's own, whose 1 by 18.5 um channel carries 25 nA, and the sizing takes 330 kHz. The helper loop's margin stays at 82 to 87 degrees from 0.5 to 2 pF, so no second pole can be read from it.

| capacitors | corner | vpu: unity (kHz) | vpu: margin (deg) | helper: unity (kHz) | helper: margin (deg) |
|---|---|---|---|---|---|
| 0.5 pF | tt | 197.7 | 68.7 | 2.08 | 82.7 |
| 0.5 pF | ff_cold | 222.8 | 67.2 | 2.49 | 82.8 |
| 0.5 pF | ff_hot | 150.1 | 69.8 | 1.29 | 86.2 |
| 0.5 pF | ss_hot | 165.7 | 70.2 | 1.49 | 83.3 |
| 1 pF | tt | 107.4 | 77.4 | 1.04 | 84.4 |
| 1 pF | ff_hot | 82.6 | 76.2 | 0.64 | 86.6 |
| 2 pF | tt | 55.7 | 83.2 | 0.53 | 83.7 |
| 2 pF | ff_hot | 44.6 | 82.8 | 0.32 | 84.9 |

The sizing's vpu unity is the follower's gm over C times rail_gain. The loop check on the 0.44 pF design gave 0.94 to 1.60 times gm over C over the corners and inputs, the pass device's gain into vpu, so rail_gain is 1.6. The first sizing left that factor out and drew 0.44 pF. The test `test_rail_and_helper_loops_against_the_sizing` holds both unities to ngspice at tt with 10 nA in the middle, and the sizing's vpu margin, which takes the least second pole, as a floor to ngspice's.

The trial's figures came from runs of an earlier form of `trial.py`, which inserted the two capacitors on the same nodes into a netlist that had none. The trial's other corners are in its output and are not copied here.
