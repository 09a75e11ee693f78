# Bias cell operating points

psd_bias makes every reference of the sensor core from the 100 nA on `iref`. The nMOS diode `bias` takes it, and its gate, on the `iref` port, is the nMOS bias of every cell. One copy of it runs a pMOS diode of the `tail` device for `vbp`. We take `vx` from a self-biased divider (a pMOS diode over an nMOS diode, both diode-connected on one node) and buffer it with a five-transistor amplifier at 20 nA that drives an nMOS source follower with a 100 nA bleed. The follower gate carries a pMOS gate capacitor to vdd. An nMOS capacitor there tunnelled more than the amplifier's 10 nA output at 0.9 V and the buffer lost regulation, so the plate is vdd. `vmc` is a pMOS shunt follower fed by two `tail` copies (200 nA), with its gate on a narrow pMOS diode at 50 nA. Its drop below vdd is the difference of the two VSG, which grows with temperature, so it does not shrink at ff, 85 C. The copies of Mc feed an nMOS mirror (`vg_sink`, 1 by 142.5 um) whose diode keeps its zero-drive current 50 times below 6 nA at ff, 85 C, and its output sinks the replica's current from `vg`.

## Results

`operating_points.py` runs the cell with the replica on `vg`, two Mc with their drains held at 0.7 V and their gates at the sizing's voltage for half the input each, an extra ideal load on `vmc`, and one mirror device each on `vbn` and `vbp` with the drain at 0.6 V.

| Corner | Mc1 + Mc2 (nA) | Extra vmc load (nA) | vx (V) | vdd - vmc (V) | Replica (nA) | alpha | vbn mirror (nA) | vbp mirror (nA) |
|---|---|---|---|---|---|---|---|---|
| tt 27 C | 2.16 | 0 | 0.6873 | 0.1770 | 12.7 | 5.855 | 99.7 | 100.3 |
| tt 27 C | 12.65 | 0 | 0.6872 | 0.1934 | 73.5 | 5.810 | 99.7 | 100.3 |
| tt 27 C | 8.24 | 70 | 0.6872 | 0.2074 | 48.0 | 5.821 | 99.7 | 100.3 |
| ss 0 C | 3.64 | 0 | 0.6568 | 0.1640 | 21.3 | 5.849 | 100.1 | 100.7 |
| ss 0 C | 16.63 | 0 | 0.6567 | 0.1853 | 95.2 | 5.724 | 100.1 | 100.7 |
| ss 0 C | 10.91 | 70 | 0.6567 | 0.1982 | 63.5 | 5.821 | 100.1 | 100.7 |
| ff 85 C | 1.01 | 0 | 0.7382 | 0.2029 | 5.9 | 5.812 | 97.1 | 97.8 |
| ff 85 C | 7.43 | 0 | 0.7378 | 0.2136 | 42.5 | 5.720 | 97.1 | 97.8 |
| ff 85 C | 4.74 | 70 | 0.7379 | 0.2311 | 27.2 | 5.743 | 97.1 | 97.8 |

The bench drives the Mc gates with the sizing's gate voltage, which the sizing takes against a vmc of exactly 1.0 V. This cell's vmc sits 7 to 36 mV higher at tt and ss, 0 C, so the same gate voltage gives Mc more current there, and the replica currents span 5.9 to 95 nA rather than 6 to 60 nA. In circuit the conveyors set Mc's gate themselves. `vx` stays within 0.7 V plus or minus 60 mV and moves at most 0.4 mV with the replica current, and alpha stays within 5 % of 6, at all three corners. An earlier version of the cell joined `iref` and `vbn` through an nMOS used as a switch, and with it the second point at ff, 85 C put vbn 2.4 mV low and alpha at 5.08. With one port for both, that point is in line with the others. The supply current of the cell, `iref` included, was 0.78 to 0.85 uA in a first run of the same bench, before that change.

## A second DC state of the whole sensor

With the cell in the whole sensor, the first operating point of the position bench at tt, 27 C landed in a state where both amplifiers hold Mc's gates near 0 V (5 mV), the two copies of Mc in this cell draw 97 nA each, the rail's 200 nA feed is spent on them, and vmc sits at 0.606 V, below vx (0.687 V), so Mc cannot lift the ends to vx. A supply ramp by DC continuation from 0.4 V to 1.2 V reached the intended state instead (vmc 1.025 V, Mc's gate 0.805 V, end 1 within 15 uV of vx), so the circuit has both states at 1.2 V.

The cell therefore has a start-up device on each Mc gate: a pMOS from vdd with its gate on vmc (`vmc_start`, 1 by 3.69 um). At the rail's normal drop it is off, under a tenth of the second stage's 100 nA sink at every corner (9.8 nA at ff, 85 C in the sizing report), and with vmc down at vx it sources at least one and a half times that sink (171 nA at ss, 0 C), so no amplifier can hold Mc's gate low. With it, the same operating point lands in the intended state. It does not remove the chain-off state of the vg loop (the plan, "Start-up"), which the position bench still meets at the cold corners.

## Not run

- The AC loop gain and phase margin of the `vx` loop, with the conveyors' input gates on `vx`. The follower-gate capacitor (332 um2) comes from a rule (twice the gate area on `vx` times the ratio of the input pair's gm to the follower's) and is not confirmed by simulation. The `vmc` rail is an open-loop follower and has no loop of its own.
- The other four corners, the stretch supplies and mismatch.
- Start-up of the `vg` loop with the chain, and the dark state with no input.

## Scripts

    .venv/bin/python studies/bias/operating_points.py

It writes its run folders under `/tmp/bias/study` and takes about 10 s.
