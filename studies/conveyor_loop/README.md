# Conveyor loop stability

The conveyor loop runs from the end node through the amplifier's input (side B), the first-stage output, the second stage and Mc's gate, then through Mc back into the end node. The amplifier and Mc are those of the conveyor headroom study, unchanged. The end node sees the chain of 19 pMOS devices (W = 3.955 um, L = 4.83 um, gate on `vg`, bulk on `vx`), with node 20 held at `vx` = 0.7 V by an ideal source in place of the other conveyor, and `cpd` of 0 or 1 pF from every node to ground. A diode-connected replica of one chain device, with its source and bulk at `vx` and fed by an ideal sink of 6 times the input, sets `vg`, so `vg` is fixed in every run here.

Without compensation the loop is unstable at every point, with phase margins from -76 to -127 degrees. It has three gain stages and a fourth pole at the end node, all between a few hundred hertz and about 100 kHz. A Miller capacitor from Mc's gate to the first-stage output with a nulling resistor is the only compensation found that reaches 45 degrees everywhere, and it needs 50 pF with 1.5 MOhm. That is 33,300 um2 of `cap_cmim` per conveyor, well above the 0.02 mm2 that the whole sensor may use. We therefore have no compensation to recommend at an acceptable area (see "Why the capacitor is large").

## Operating points

The conveyor under test is on node 1. The input position sets its current.

| End current | Input | Chain device current (alpha = 6) |
|---|---|---|
| 53 pA | 1 nA on node 19 | 6 nA |
| 0.95 nA | 1 nA on node 2 | 6 nA |
| 10 nA | 10 nA on node 1 | 60 nA |

The 53 pA point is the one that the brief names. The 0.95 nA point is the start of the settling step. Every point was run at tt 27 C, ss 0 C and ff 85 C with `cpd` of 0 and 1 pF.

## Method

The return ratio is taken with Middlebrook's double injection at Mc's gate. A zero-volt source `vinj` is placed in the wire from the second-stage output (`out`) to Mc's gate (`gate`), and a zero-ampere source `iinj` injects into `gate`. Both keep the DC operating point. Two AC runs follow the `.op`, one with 1 V on `vinj` and one with 1 A on `iinj`, which give

    Tv = -v(out) / v(gate),  Ti = i(vinj) / (1 - i(vinj)),  T = (Tv Ti - 1) / (Tv + Ti + 2)

The formula was checked against a toy loop with a loaded break (an inline deck that is not kept), where it matched the analytic return ratio to better than 0.01 %. The unity-gain frequency is the last downward crossing of |T| = 1, the phase margin is 180 degrees plus the phase of T there, and the gain margin is taken at the first -180 degree crossing above it. The lowest phase margin column takes the worst of all crossings. The compensated loop was also broken at the amplifier's input (`--break-at input`), which gave the same figures to the last digit shown.

The Miller capacitor is placed on the amplifier side of the break, so its own local loop around the second stage is not part of T. That local loop is a single-stage Miller integrator.

## Results without compensation

| Corner | cpd (pF) | End current | DC gain (dB) | Unity gain (kHz) | Phase margin (deg) |
|---|---|---|---|---|---|
| tt 27 C | 0 | 53 pA | 58.3 | 59 | -100 |
| tt 27 C | 0 | 0.95 nA | 81.4 | 161 | -118 |
| tt 27 C | 0 | 10 nA | 82.7 | 279 | -125 |
| tt 27 C | 1 | 53 pA | 58.3 | 47 | -87 |
| tt 27 C | 1 | 0.95 nA | 81.4 | 134 | -107 |
| tt 27 C | 1 | 10 nA | 82.7 | 230 | -112 |
| ss 0 C | 0 | 53 pA | 57.9 | 63 | -100 |
| ss 0 C | 0 | 0.95 nA | 81.8 | 174 | -121 |
| ss 0 C | 0 | 10 nA | 83.1 | 297 | -127 |
| ss 0 C | 1 | 53 pA | 57.9 | 49 | -87 |
| ss 0 C | 1 | 0.95 nA | 81.8 | 145 | -110 |
| ss 0 C | 1 | 10 nA | 83.1 | 245 | -113 |
| ff 85 C | 0 | 53 pA | 49.0 | 42 | -92 |
| ff 85 C | 0 | 0.95 nA | 77.2 | 135 | -111 |
| ff 85 C | 0 | 10 nA | 80.9 | 244 | -121 |
| ff 85 C | 1 | 53 pA | 49.0 | 32 | -76 |
| ff 85 C | 1 | 0.95 nA | 77.2 | 113 | -100 |
| ff 85 C | 1 | 10 nA | 80.9 | 201 | -108 |

The DC gain is the amplifier's gain of about 74 dB times gm(Mc) times the chain's resistance seen from the end. That product is about -15 dB at 53 pA and +8 to +10 dB at 0.95 nA and 10 nA. The end node's pole lies between about 150 Hz (53 pA, 1 pF) and 3 kHz (10 nA, 0 pF). The first-stage output adds a pole roughly near 25 kHz, and the second stage one roughly near 60 to 100 kHz. The gain margin is not defined here, because the phase has passed -180 degrees before the crossover. The settling run below shows the oscillation.

## Compensation survey

Every row is the lowest phase margin over the 18 points, with the case where it occurs. The capacitor goes from Mc's gate to the first-stage output, in series with the nulling resistor when one is given. The resistor is ideal.

| Miller (pF) | Nulling (MOhm) | MIM area (um2) | Lowest phase margin (deg) | Worst case |
|---|---|---|---|---|
| 0 | 0 | 0 | -126.9 | ss 0 C, cpd 0 pF, 10 nA |
| 5 | 0 | 3333 | -41.3 | ss 0 C, cpd 0 pF, 10 nA |
| 2 | 2 | 1333 | -0.7 | tt 27 C, cpd 0 pF, 53 pA |
| 5 | 1.5 | 3333 | 12.8 | tt 27 C, cpd 0 pF, 53 pA |
| 5 | 2 | 3333 | 16.9 | tt 27 C, cpd 0 pF, 53 pA |
| 10 | 1.5 | 6667 | 26.3 | tt 27 C, cpd 0 pF, 53 pA |
| 10 | 2 | 6667 | 29.1 | ss 0 C, cpd 0 pF, 10 nA |
| 20 | 1 | 13333 | 34.4 | tt 27 C, cpd 0 pF, 53 pA |
| 20 | 1.5 | 13333 | 39.8 | ff 85 C, cpd 1 pF, 53 pA |
| 30 | 1.5 | 20000 | 42.3 | ff 85 C, cpd 1 pF, 53 pA |
| 40 | 1.5 | 26667 | 44.4 | ff 85 C, cpd 1 pF, 53 pA |
| 50 | 1.5 | 33333 | 46.3 | ff 85 C, cpd 1 pF, 53 pA |

A nulling resistor of 5 MOhm fails at 10 nA for every capacitor from 2 to 20 pF (about -67 degrees), and 0.5 MOhm leaves at most 11 degrees. A capacitor of 10 pF from the first-stage output to ground alone leaves -108 degrees. A `cap_cmim` of 5 or 10 pF on the end node, added to a Miller capacitor of 5 or 10 pF with 1.5 to 5 MOhm, made the 53 pA points worse (the lowest margin stayed at or below 28 degrees), so it was dropped.

## Miller 50 pF with 1.5 MOhm

The capacitor is a square `cap_cmim` of 182.6 by 182.6 um (the kit's 1.5 fF/um2 at the typical corner, 10 % less or more at `cap_bcs` and `cap_wcs`, which were not run). The 1.5 MOhm would be about 1100 squares of `rhigh` at 1360 Ohm per square.

| Corner | cpd (pF) | End current | Unity gain (Hz) | Phase margin (deg) | Gain margin (dB) |
|---|---|---|---|---|---|
| tt 27 C | 0 | 53 pA | 1450 | 66.5 | 34.4 |
| tt 27 C | 0 | 0.95 nA | 13800 | 77.1 | 24.7 |
| tt 27 C | 0 | 10 nA | 96500 | 54.6 | 10.5 |
| tt 27 C | 1 | 53 pA | 654 | 48.0 | 40.7 |
| tt 27 C | 1 | 0.95 nA | 5180 | 86.7 | 30.2 |
| tt 27 C | 1 | 10 nA | 43000 | 90.7 | 16.4 |
| ss 0 C | 0 | 53 pA | 1460 | 69.2 | 34.3 |
| ss 0 C | 0 | 0.95 nA | 16300 | 77.8 | 23.8 |
| ss 0 C | 0 | 10 nA | 112000 | 49.7 | 9.0 |
| ss 0 C | 1 | 53 pA | 662 | 48.6 | 40.6 |
| ss 0 C | 1 | 0.95 nA | 6060 | 89.8 | 29.3 |
| ss 0 C | 1 | 10 nA | 51900 | 87.2 | 15.5 |
| ff 85 C | 0 | 53 pA | 827 | 69.1 | 36.8 |
| ff 85 C | 0 | 0.95 nA | 9490 | 75.0 | 27.1 |
| ff 85 C | 0 | 10 nA | 69300 | 64.1 | 13.3 |
| ff 85 C | 1 | 53 pA | 421 | 46.3 | 43.2 |
| ff 85 C | 1 | 0.95 nA | 3680 | 78.7 | 32.6 |
| ff 85 C | 1 | 10 nA | 28200 | 96.6 | 19.0 |

The two ends of the margin are set by different cases. The 53 pA points with 1 pF on the nodes need the zero well below their crossover near 0.5 to 1.5 kHz, which asks for a large product of resistor and capacitor. The 10 nA points without `cpd` cross over in the region where the amplifier's gain is flat at gm1 Rz, and they lose phase above about 1.5 MOhm to the pole that the resistor forms with the first-stage output's own capacitance.

### Why the capacitor is large

The loop gain at a given frequency above the end node's pole follows gm(Mc), which changes by a factor of 190 between 53 pA and 10 nA. The nulling resistor is bounded by the 10 nA points (gm1 Rz of about 5, with gm1 near 3 uS), and the zero 1 / (2 pi Rz Cc) has to sit below the 53 pA crossover, near 1 to 2 kHz. Together these give Cc of several tens of picofarads. Lowering gm1 does not help by itself, because the resistor then grows and the pole that it forms with the first-stage output moves down with it. By this estimate the capacitor must be about as many times the first-stage output's capacitance as the 10 nA crossover is above the zero (about 30), whatever the bias. The first-stage output's capacitance was not extracted.

A nulling resistance that falls with the end current would relax this. With 5 pF and an ideal resistor chosen per point, 12 MOhm gave at least 56 degrees at 53 pA and 3 MOhm at least 50 degrees at 0.95 nA, but 1.5 MOhm gave only 37 degrees at 10 nA (ss 0 C, cpd 0 pF). A series pMOS with its gate on Mc's gate was tried as such a resistor (10/0.5, 20/0.5, 10/1 and 5/1 um, bulk on the first-stage output, with and without 12 MOhm in parallel). It does not track over the corners. Its gate drive is the first-stage output minus Mc's gate, and the first-stage output sits 0.19 V below `vmc` at ss 0 C but only 0.03 V below it at ff 85 C, so its resistance is far too high at ss 0 C. It left -89 to -117 degrees there at 10 nA. Making the loop stable at an acceptable area needs a change of the loop itself, for example a smaller first-stage output capacitance (p2 is 50 um2 of gate) or a lower spread of the loop gain with the end current.

## Settling

The 1 nA input was moved from node 2 to node 19 at 0.5 ms with a 1 us edge, so the conveyor under test goes from 0.95 nA to 53 pA, at tt 27 C with `cpd` = 1 pF. The run lasts 5 ms with a 1 us step. The settling time is counted from the switch to the last time that the end node leaves the band around `vx`.

| Compensation | Largest error after the switch (mV) | Within 1 mV after (us) | Within 0.1 mV after (us) | Final error (uV) |
|---|---|---|---|---|
| none | 28.8 | never | never | oscillates |
| Miller 50 pF, 1.5 MOhm | 4.66 | 562 | 2454 | 50.5 |
| Miller 5 pF, 1.5 MOhm | 2.17 | 93 | 561 | 51.2 |

Without compensation the loop oscillates from the start. In the last 0.5 ms Mc's gate swings from 0.71 to 1.19 V and the end node from -0.35 to +5.1 mV around `vx`. With 50 pF the end node settles within 1 mV after 562 us. The 5 pF version settles faster at this corner, where its margins are 30 to 61 degrees, because its crossover at 53 pA is 2.7 kHz against 0.65 kHz. Its 12.8 degrees at tt 27 C with `cpd` = 0 was not run as a transient. The final error is the static error of the amplifier at 53 pA and agrees with the conveyor headroom study.

## Scripts

Every script drives ngspice in batch mode with one thread, in a folder of its own under `/tmp/loop`, and imports the amplifier and Mc netlists from the conveyor headroom study. At most two ngspice processes run at once.

    PDK=ihp-sg13g2 python3 loop_gain.py
    PDK=ihp-sg13g2 python3 loop_gain.py --miller 50 --nulling 1.5e6
    PDK=ihp-sg13g2 python3 loop_gain.py --miller 50 --nulling 1.5e6 --break-at input
    PDK=ihp-sg13g2 python3 loop_gain.py --survey 0:0 2:2e6 5:0 5:1.5e6 5:2e6 10:1.5e6 10:2e6 20:1e6 20:1.5e6 30:1.5e6 40:1.5e6 50:1.5e6
    PDK=ihp-sg13g2 python3 loop_gain.py --shunt 10
    PDK=ihp-sg13g2 python3 settling.py
    PDK=ihp-sg13g2 python3 settling.py --miller 0 --nulling 0
    PDK=ihp-sg13g2 python3 settling.py --miller 5

| Script | What it gives | Time |
|---|---|---|
| `bench.py` | The bench (amplifier, Mc, chain, photodiodes, replica), the compensation netlists and the runner | |
| `loop_gain.py` | Return ratio, unity-gain frequency and margins at the 18 points, or the lowest margin of several compensations | 4 s a compensation |
| `settling.py` | The end node's settling after the input moves from node 2 to node 19 | 4 s |

The end-node capacitor and the series pMOS trials were run from `bench.py` with short inline loops and are not kept as scripts.

## Not run

- The other four corners of the headroom study (tt 0 C, tt 85 C, ff 0 C, ss 85 C).
- The `vg` loop. The replica is ideal and `vg` fixed, so the slow positive loop through the chain bias and its lag is not part of these figures.
- The nulling resistor as a kit `rhigh` device, and the `cap_cmim` at `cap_bcs` and `cap_wcs`.
- Settling at other corners, with `cpd` = 0, and the recovery of an idle end.
- Large-signal slewing on its own. The 200 nA tail charges 50 pF at 4 mV/us.
