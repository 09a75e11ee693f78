# Fast conveyor at seven corners

The fast conveyor is the lead's follower conveyor (`conveyor_follower.md`, rebiased in `conveyor_servo.md`): a mirror OTA with an nMOS input pair drives a pMOS source follower onto Mc's gate, a pMOS pull-up feeds that gate, and a series `cap_cmim` and `rhigh` to ground compensate the OTA's output. Here every bias comes from transistors fed by the 100 nA reference, the pull-up hangs from its own rail `vpu` = 1.15 V, Mc has a 2.5/0.13 um drain segment, and the network is drawn in kit devices.

With a fixed network the loop does not reach the target. The best of the survey (15 pF with 1 MOhm) has 37.6 degrees and 11.5 dB at worst over the 42 points, and 14 points lie below 45 degrees. A zero that follows the end current closes the gap. An nMOS channel, biased from a small copy of Mc, shunts the zero resistor, so the resistor falls as gm(Mc) rises. With the output branch at half current as well (25 nA), 5 pF and 12 MOhm reach 47.0 degrees and 10.6 dB at worst, with every point at 45 degrees and 10 dB or more at both loop breaks. That conveyor draws 300 to 315 nA with its shares of the references, against the 350 nA budget, and its capacitor is half the 10 pF of the study.

## Circuit

The recommended conveyor, sized for the 42 points below. Currents are at tt 27 C and 10 nA.

| Device | Type | W/L (um) | Fingers, series | Connection | Current |
|---|---|---|---|---|---|
| nt | nMOS | 1/10 | 1 | tail, gate on `vbn` | 111 nA |
| na, nb | nMOS | 100/10 | ng = 10 | input pair, gates on `vx` and `end` | 55 nA each |
| pa, pb | pMOS | 10/5 | 1 | diode loads | 55 nA each |
| up | pMOS | 10/10 | 1 | copy of pb onto `out` | 28.5 nA |
| turn | pMOS | 10/10 | 1 | copy of pa into nd | 28.9 nA |
| nd, down | nMOS | 1/20 | 2 x 1/10 in series | diode and its copy | 28.9 nA |
| ncas | nMOS | 10/10 | 1 | cascode of down, gate on `vcas` | 28.5 nA |
| follower | pMOS | 20/1 | ng = 2 | gate on `out`, source and n-well on `gate`, drain to ground | about 100 nA less Mc's gate load |
| pull | pMOS | 20/2 | ng = 2 | from `vpu` to `gate`, gate on `vbpu` | 98.7 nA |
| Mc | pMOS | 2.5/0.13, then 3 x 10.31/8.435 | ng = 1, then ng = 2 | drain segment on `end`, source and n-well on `vmc` | end current |
| tcopy | pMOS | 1/2.5 | 1 | copy of Mc, gate on `gate`, source on `vmc` | about Mc's current (11.6 nA) |
| tdiode | nMOS | 0.3/40 | 4 x 0.3/10 in series | diode on tcopy's drain | as tcopy |
| track | nMOS | 0.75/40 | 4 x 0.75/10 in series | from `zero` to ground, gate on tcopy's drain | shunt, no DC current |
| Ccomp | `cap_cmim` | 57.68 x 57.68 | 1 | `out` to `zero` | 5 pF |
| Rzero | `rhigh` | 0.5/46.225 | 80 in series | `zero` to ground | 12 MOhm |

Shared by the two conveyors:

| Device | Type | W/L (um) | Fingers, series | Connection | Current |
|---|---|---|---|---|---|
| nr | nMOS | 1/10 | 1 | diode of `iref` (stands for the bias cell's reference) | 100 nA |
| npu | nMOS | 1/40 | 4 x 1/10 in series | copy of nr, sinks the pull-up reference | 25.5 nA |
| ppu | pMOS | 5/2 | 1 | diode from `vpu`, gives `vbpu` | 25.5 nA |
| pcs | pMOS | 5/2 | 1 | copy of ppu from `vpu` into the cascode bias | 25.8 nA |
| ncb | nMOS | 5/10 | 1 | upper device of the cascode bias, diode on `vcas` | 25.8 nA |
| ncbb | nMOS | 0.6/50 | 5 x 0.6/10 in series | lower device, gate on `vcas`, in triode by design | 25.8 nA |

The cascode bias is a self-cascode pair. The upper device runs at the same current density as ncas, and the weak lower device sets the voltage between them, so down's drain sits near `UT ln(1 + (W/L)upper / (W/L)lower)` above ground at every corner. That keeps down and ncas both saturated from ss 0 C to ff 85 C (see "Headroom"). A single diode for `vcas` would need a W/L of about 30 at 25 nA, whose zero-drive current at ff 85 C is above its bias.

The `rhigh` segment was fitted to the kit's model at 27 C: R = 3238 Ohm/um times l plus 320 Ohm for w = 0.5 um (the body is narrowed by 0.04 um twice), so a 46.225 um segment is 150 kOhm, and 1 MOhm takes 7 segments of 0.5/46.225 (the last slightly shorter). The capacitor is the kit's 1.5 fF/um2 plus its 0.04 fF/um edge, in squares of at most 70 um. Both are at their typical corners (`res_typ`, `cap_typ`).

The fixed networks of the survey use the lead's output branch instead: up and turn 10/5, nd and down 1/10 at 50 nA, with the same cascode and shared bias, and no tcopy, tdiode or track.

### Ideal elements

The bench has these ideal elements and no others: `vdd` = 1.2 V, `vss` = 0 V (a named ground), `vx` = 0.7 V (the reference input of na, the chain's n-well and node 20), `vmc` = 1.0 V, `vpu` = 1.15 V, the 100 nA `iref` into nr, the input current on node 19, 2, 1 or 20, the replica sink of 6 Iin + 1 nA, the `cpd` capacitors of the photodiodes, and the 0 V break source `vinj` with the injection current source `iinj`.

## Testbench

`bench.py` builds the bench of `studies/conveyor_loop` with the present chain: 19 pMOS of 4.275/4.47 um with their n-well on `vx`, node 20 held at `vx`, `cpd` of 0 or 1 pF on every node, and the replica of one chain device (source and n-well on `vx`) fed by the ideal sink. The conveyor under test is on node 1. The rest of Mc's gate load is as in `views/psd.spice`: M3 (90.3/5.535 um, ng = 10) with M4 and the normalizer's tail (2 x 9.525/9.045 um from a pMOS diode fed by a copy of nr), and the copy Mcopy1 (20.625/8.435 um, ng = 3) into the 13-segment `sum` diode. M4's gate is on `vpu`, so M3 carries the whole tail, which is the heaviest load on the gate node. The normalizer's own headroom is not part of this study.

The loop is broken at the follower's gate: `vinj` sits between `out` and the follower's gate and `iinj` injects into the follower's gate, with the RC on the OTA side. The return ratio, unity-gain frequency and margins follow `studies/conveyor_loop` exactly (double injection, T = (Tv Ti - 1) / (Tv + Ti + 2), phase margin at the worst downward crossing, gain margin at the first -180 degree crossing above the last one). A gain margin of "inf" means that the phase stays above -180 degrees up to 100 MHz. Options are `gmin=1e-15 abstol=1e-13 reltol=1e-4`.

Every operating point is checked. A point is refused when a node lies outside 0 to vdd by more than 1 mV, a regulated end is more than 20 mV from `vx`, an idle end more than 50 mV from it, or the end sits more than 20 mV above `vx` while the output is below 1.0 V. That last check is needed, because ngspice returns false states at the idle point without an error: from the regulated start guess it twice converged to the end near 1.0 V, the output at 0.2 V and Mc at -0.5 V against `vmc`, which no amplifier of this polarity can hold. The idle point is therefore tried from three start guesses, and the first true state is kept. No regulated point was refused in any run.

The saturation margin is |VDS| - (V_ov + 4 UT) with V_ov = max(0, 2 ID/gm - 2 n UT) and n = 1 + gmb/gm. For a stack (Mc with its drain segment) the whole VDS counts with the largest V_ov of its segments. Diodes are left out.

## Compensation survey with a fixed network

Lowest phase and gain margin over the 42 points (seven corners, 53 pA, 0.95 nA and 10 nA, `cpd` 0 and 1 pF), with the case where each occurs, from `python3 loop.py --survey ...` (see `runs.sh`). R is the drawn `rhigh` value.

| C (pF) | R (MOhm) | Lowest phase margin | Lowest gain margin | Lowest at 53 pA / 0.95 nA / 10 nA (deg) | Points below 45 deg or 10 dB | Refused |
|---|---|---|---|---|---|---|
| 5 | 1 | 18.1 deg (ss 85 C, cpd 0 pF, 0.95 nA) | 10.1 dB (ff 0 C, cpd 0 pF, 10 nA) | 19.1 / 18.1 / 42.9 | 31 | 0 |
| 5 | 1.5 | 22.8 deg (ff 0 C, cpd 0 pF, 53 pA) | 6.5 dB (ff 0 C, cpd 0 pF, 10 nA) | 22.8 / 26.2 / 45.3 | 29 | 0 |
| 5 | 2 | 25.9 deg (tt 27 C, cpd 0 pF, 53 pA) | 4.0 dB (ff 0 C, cpd 0 pF, 10 nA) | 25.9 / 33.8 / 30.4 | 28 | 0 |
| 5 | 2.5 | 13.2 deg (ff 0 C, cpd 0 pF, 10 nA) | 1.9 dB (tt 0 C, cpd 0 pF, 10 nA) | 28.5 / 40.6 / 13.2 | 27 | 0 |
| 5 | 3 | -3.7 deg (ff 0 C, cpd 0 pF, 10 nA) | 0.4 dB (tt 0 C, cpd 0 pF, 10 nA) | 31.0 / 46.5 / -3.7 | 25 | 0 |
| 7.5 | 1 | 24.6 deg (ss 85 C, cpd 0 pF, 0.95 nA) | 10.7 dB (tt 0 C, cpd 0 pF, 10 nA) | 27.5 / 24.6 / 54.3 | 28 | 0 |
| 7.5 | 1.5 | 31.9 deg (ff 0 C, cpd 0 pF, 53 pA) | 7.1 dB (tt 0 C, cpd 0 pF, 10 nA) | 31.9 / 34.2 / 49.7 | 25 | 0 |
| 7.5 | 2 | 32.8 deg (ff 0 C, cpd 0 pF, 10 nA) | 3.9 dB (ff 0 C, cpd 0 pF, 10 nA) | 35.6 / 42.9 / 32.8 | 24 | 0 |
| 7.5 | 2.5 | 14.7 deg (ff 0 C, cpd 0 pF, 10 nA) | 2.0 dB (ff 0 C, cpd 0 pF, 10 nA) | 38.6 / 50.2 / 14.7 | 24 | 0 |
| 7.5 | 3 | -2.6 deg (ff 0 C, cpd 0 pF, 10 nA) | 0.4 dB (tt 0 C, cpd 0 pF, 10 nA) | 39.6 / 56.1 / -2.6 | 24 | 0 |
| 10 | 1 | 29.7 deg (ss 85 C, cpd 0 pF, 0.95 nA) | 10.8 dB (ff 0 C, cpd 0 pF, 10 nA) | 34.0 / 29.7 / 61.9 | 25 | 0 |
| 10 | 1.25 | 35.2 deg (ss 85 C, cpd 0 pF, 0.95 nA) | 8.8 dB (ff 0 C, cpd 0 pF, 10 nA) | 36.4 / 35.2 / 59.5 | 24 | 0 |
| 10 | 1.5 | 37.8 deg (ss 0 C, cpd 1 pF, 53 pA) | 7.2 dB (ff 0 C, cpd 0 pF, 10 nA) | 37.8 / 40.4 / 51.9 | 20 | 0 |
| 10 | 2 | 34.0 deg (ff 0 C, cpd 0 pF, 10 nA) | 4.6 dB (tt 0 C, cpd 0 pF, 10 nA) | 39.0 / 49.6 / 34.0 | 17 | 0 |
| 10 | 2.5 | 15.5 deg (ff 0 C, cpd 0 pF, 10 nA) | 2.0 dB (ff 0 C, cpd 0 pF, 10 nA) | 40.1 / 57.1 / 15.5 | 17 | 0 |
| 10 | 3 | -2.1 deg (ff 0 C, cpd 0 pF, 10 nA) | 0.4 dB (tt 0 C, cpd 0 pF, 10 nA) | 41.2 / 62.6 / -2.1 | 17 | 0 |
| 12.5 | 1 | 33.9 deg (ss 85 C, cpd 0 pF, 0.95 nA) | 10.8 dB (ff 0 C, cpd 0 pF, 10 nA) | 37.0 / 33.9 / 66.6 | 17 | 0 |
| 12.5 | 1.25 | 38.0 deg (tt 27 C, cpd 1 pF, 53 pA) | 8.8 dB (ff 0 C, cpd 0 pF, 10 nA) | 38.0 / 39.9 / 61.4 | 15 | 0 |
| 12.5 | 1.5 | 38.9 deg (ss 85 C, cpd 1 pF, 53 pA) | 7.2 dB (ff 0 C, cpd 0 pF, 10 nA) | 38.9 / 45.4 / 53.2 | 12 | 0 |
| 12.5 | 2 | 34.7 deg (ff 0 C, cpd 0 pF, 10 nA) | 4.6 dB (tt 0 C, cpd 0 pF, 10 nA) | 40.2 / 55.0 / 34.7 | 14 | 0 |
| 12.5 | 2.5 | 15.9 deg (ff 0 C, cpd 0 pF, 10 nA) | 2.0 dB (ff 0 C, cpd 0 pF, 10 nA) | 41.4 / 62.2 / 15.9 | 16 | 0 |
| 12.5 | 3 | -1.8 deg (ff 0 C, cpd 0 pF, 10 nA) | 0.4 dB (tt 0 C, cpd 0 pF, 10 nA) | 42.6 / 67.1 / -1.8 | 16 | 0 |
| 15 | 0.8 | 32.2 deg (ss 85 C, cpd 0 pF, 0.95 nA) | 13.4 dB (tt 0 C, cpd 0 pF, 10 nA) | 37.1 / 32.2 / 62.8 | 19 | 0 |
| 15 | 1 | 37.6 deg (ss 85 C, cpd 0 pF, 0.95 nA) | 11.5 dB (tt 0 C, cpd 0 pF, 10 nA) | 37.9 / 37.6 / 69.0 | 14 | 0 |
| 15 | 1.25 | 39.0 deg (tt 27 C, cpd 1 pF, 53 pA) | 8.8 dB (ff 0 C, cpd 0 pF, 10 nA) | 39.0 / 43.9 / 62.7 | 12 | 0 |
| 15 | 1.5 | 40.0 deg (ss 85 C, cpd 1 pF, 53 pA) | 7.2 dB (ff 0 C, cpd 0 pF, 10 nA) | 40.0 / 49.7 / 54.1 | 11 | 0 |
| 15 | 2 | 35.2 deg (ff 0 C, cpd 0 pF, 10 nA) | 4.6 dB (tt 0 C, cpd 0 pF, 10 nA) | 41.3 / 59.3 / 35.2 | 12 | 0 |
| 15 | 2.5 | 16.2 deg (ff 0 C, cpd 0 pF, 10 nA) | 2.0 dB (ff 0 C, cpd 0 pF, 10 nA) | 42.6 / 66.2 / 16.2 | 15 | 0 |
| 15 | 3 | -1.6 deg (ff 0 C, cpd 0 pF, 10 nA) | 0.4 dB (tt 0 C, cpd 0 pF, 10 nA) | 43.9 / 70.5 / -1.6 | 13 | 0 |

The gain margin depends on R alone: above the zero the loop gain is Gm R times gm(Mc) over the end node's capacitance, so the 10 nA points without `cpd` lose their gain margin as R grows (11.5 dB at 1 MOhm, 7.2 dB at 1.5 MOhm, 0.4 dB at 3 MOhm), and above 2 MOhm their phase margin collapses as well. The 53 pA and 0.95 nA points want a low zero, so they gain with R C. The best lowest phase margin is 40.0 degrees (15 pF, 1.5 MOhm, at 7.2 dB), and the only networks that keep 10 dB are those at 1 MOhm or less. We take 15 pF with 1 MOhm as the best fixed network (37.6 degrees and 11.5 dB). The new corners matter: the worst gain margins fall at tt 0 C and ff 0 C, which the lead's three corners did not include.

### 15 pF with 1 MOhm

`python3 loop.py --set capacitance=15e-12 resistance=1e6 --idle`

| Corner | cpd (pF) | End current | End - vx (mV) | Mc gate (V) | DC gain (dB) | Unity gain (Hz) | Phase margin (deg) | Gain margin (dB) |
|---|---|---|---|---|---|---|---|---|
| tt 27 C | 0 | 53 pA | -0.57 | 0.869 | 46.3 | 1.69e+03 | 45.8 | 38.0 |
| tt 27 C | 0 | 0.95 nA | -0.63 | 0.780 | 71.1 | 9.13e+03 | 46.0 | 28.0 |
| tt 27 C | 0 | 10 nA | -0.68 | 0.703 | 73.7 | 4.53e+04 | 72.4 | 12.8 |
| tt 27 C | 1 | 53 pA | -0.57 | 0.869 | 46.3 | 797 | 37.9 | 50.2 |
| tt 27 C | 1 | 0.95 nA | -0.63 | 0.780 | 71.1 | 4.61e+03 | 50.1 | 33.7 |
| tt 27 C | 1 | 10 nA | -0.68 | 0.703 | 73.7 | 1.63e+04 | 81.5 | 19.9 |
| tt 0 C | 0 | 53 pA | -0.97 | 0.836 | 46.2 | 1.71e+03 | 47.7 | 37.3 |
| tt 0 C | 0 | 0.95 nA | -1.02 | 0.752 | 71.9 | 1.04e+04 | 50.6 | 26.5 |
| tt 0 C | 0 | 10 nA | -1.06 | 0.682 | 74.4 | 5.65e+04 | 69.8 | 11.5 |
| tt 0 C | 1 | 53 pA | -0.97 | 0.836 | 46.2 | 813 | 38.2 | 49.6 |
| tt 0 C | 1 | 0.95 nA | -1.02 | 0.752 | 71.9 | 5.12e+03 | 53.5 | 32.2 |
| tt 0 C | 1 | 10 nA | -1.06 | 0.682 | 74.4 | 2e+04 | 85.7 | 17.8 |
| tt 85 C | 0 | 53 pA | 0.57 | 0.959 | 41.9 | 1.28e+03 | 49.9 | 40.4 |
| tt 85 C | 0 | 0.95 nA | 0.48 | 0.848 | 68.3 | 7.2e+03 | 37.9 | 31.3 |
| tt 85 C | 0 | 10 nA | 0.41 | 0.755 | 71.7 | 2.97e+04 | 72.1 | 16.4 |
| tt 85 C | 1 | 53 pA | 0.57 | 0.959 | 41.9 | 621 | 38.6 | 54.2 |
| tt 85 C | 1 | 0.95 nA | 0.48 | 0.848 | 68.3 | 3.75e+03 | 44.6 | 36.9 |
| tt 85 C | 1 | 10 nA | 0.41 | 0.755 | 71.7 | 1.16e+04 | 71.2 | 22.8 |
| ff 0 C | 0 | 53 pA | -0.57 | 0.873 | 48.8 | 2.25e+03 | 43.7 | 36.6 |
| ff 0 C | 0 | 0.95 nA | -0.62 | 0.801 | 71.5 | 1.08e+04 | 51.3 | 25.8 |
| ff 0 C | 0 | 10 nA | -0.66 | 0.732 | 74.2 | 5.99e+04 | 69.5 | 11.5 |
| ff 0 C | 1 | 53 pA | -0.57 | 0.873 | 48.8 | 1.05e+03 | 39.2 | 45.9 |
| ff 0 C | 1 | 0.95 nA | -0.62 | 0.801 | 71.5 | 5.34e+03 | 54.2 | 31.5 |
| ff 0 C | 1 | 10 nA | -0.66 | 0.732 | 74.2 | 2.12e+04 | 86.6 | 17.9 |
| ff 85 C | 0 | 53 pA | 1.16 | 1.004 | 40.5 | 1.37e+03 | 49.8 | 41.0 |
| ff 85 C | 0 | 0.95 nA | 1.05 | 0.898 | 66.7 | 7.33e+03 | 38.5 | 30.9 |
| ff 85 C | 0 | 10 nA | 0.98 | 0.805 | 70.7 | 3.07e+04 | 72.4 | 16.0 |
| ff 85 C | 1 | 53 pA | 1.16 | 1.004 | 40.5 | 664 | 39.5 | 51.8 |
| ff 85 C | 1 | 0.95 nA | 1.05 | 0.898 | 66.7 | 3.82e+03 | 44.9 | 35.8 |
| ff 85 C | 1 | 10 nA | 0.98 | 0.805 | 70.7 | 1.2e+04 | 72.0 | 22.4 |
| ss 0 C | 0 | 53 pA | -1.38 | 0.794 | 43.7 | 1.35e+03 | 52.7 | 41.2 |
| ss 0 C | 0 | 0.95 nA | -1.44 | 0.701 | 71.6 | 9.95e+03 | 49.8 | 27.4 |
| ss 0 C | 0 | 10 nA | -1.48 | 0.628 | 74.1 | 5.21e+04 | 69.0 | 12.0 |
| ss 0 C | 1 | 53 pA | -1.38 | 0.794 | 43.7 | 663 | 38.5 | 57.7 |
| ss 0 C | 1 | 0.95 nA | -1.44 | 0.701 | 71.6 | 4.91e+03 | 52.8 | 33.1 |
| ss 0 C | 1 | 10 nA | -1.48 | 0.628 | 74.1 | 1.85e+04 | 84.1 | 18.5 |
| ss 85 C | 0 | 53 pA | 0.07 | 0.915 | 41.7 | 1.15e+03 | 51.9 | 42.4 |
| ss 85 C | 0 | 0.95 nA | -0.01 | 0.798 | 68.7 | 7.05e+03 | 37.6 | 31.7 |
| ss 85 C | 0 | 10 nA | -0.08 | 0.704 | 71.7 | 2.85e+04 | 71.5 | 16.2 |
| ss 85 C | 1 | 53 pA | 0.07 | 0.915 | 41.7 | 566 | 38.7 | 61.2 |
| ss 85 C | 1 | 0.95 nA | -0.01 | 0.798 | 68.7 | 3.67e+03 | 44.3 | 37.4 |
| ss 85 C | 1 | 10 nA | -0.08 | 0.704 | 71.7 | 1.12e+04 | 70.3 | 22.7 |

Lowest: 37.6 deg (ss 85 C, cpd 0 pF, 0.95 nA) | 11.5 dB (tt 0 C, cpd 0 pF, 10 nA) | 37.9 / 37.6 / 69.0 | 14 | 0

Of the 42 points, 14 are below 45 degrees: every 53 pA point with 1 pF (37.9 to 39.5 degrees), the six 0.95 nA points at 85 C (37.6 to 44.9 degrees) and ff 0 C at 53 pA without `cpd` (43.7 degrees). The end error is the OTA's systematic offset, -1.48 to +1.16 mV, and it changes by 0.1 to 0.2 mV between 53 pA and 10 nA.

## The idle end

With 1 nA on node 20 the conveyor's end current would be zero, but the OTA's systematic offset decides what Mc does. Where the offset is positive (end above `vx`), the loop keeps regulating and Mc sources the chain current that the offset drives (a few to 31 pA). Where it is negative, the loop runs open, the follower turns off and the pull-up lifts Mc's gate to `vpu`. The gate then stops 144 to 150 mV above `vmc`, inside the 0.1 to 0.2 V window, instead of going to vdd.

Fixed network (15 pF, 1 MOhm):

| Corner | Mc gate - vmc (mV) | End - vx (mV) | Mc current (pA) | Pull-up current (nA) | DC gain (dB) | Unity gain (Hz) | Phase margin (deg) | Gain margin (dB) |
|---|---|---|---|---|---|---|---|---|
| tt 27 C | -51 | -0.52 | 4.7 | 98.0 | 22.8 | 175 | 81.5 | 23.4 |
| tt 0 C | 144 | -0.71 | 0.7 | 20.9 | -31.2 | nan | nan | nan |
| tt 85 C | 62 | 0.67 | 14.6 | 95.7 | 20.1 | 167 | 87.5 | 36.1 |
| ff 0 C | -92 | -0.55 | 21.4 | 97.2 | 37.5 | 910 | 59.6 | 25.6 |
| ff 85 C | 78 | 1.25 | 31.4 | 92.2 | 21.9 | 277 | 83.1 | 37.1 |
| ss 0 C | 150 | -0.28 | 0.1 | 0.0 | -147.2 | nan | nan | nan |
| ss 85 C | 96 | 0.24 | 3.2 | 82.6 | 8.7 | 40.7 | 109.0 | 39.8 |

Recommended conveyor, follower break and input break:

| Corner | Mc gate - vmc (mV) | End - vx (mV) | Mc current (pA) | Pull-up current (nA) | DC gain (dB) | Unity gain (Hz) | Phase margin (deg) | Gain margin (dB) |
|---|---|---|---|---|---|---|---|---|
| tt 27 C | -76 | -0.15 | 9.9 | 98.1 | 33.8 | 597 | 71.1 | 27.1 |
| tt 0 C | -104 | -0.39 | 5.6 | 96.9 | 30.4 | 409 | 74.4 | 26.2 |
| tt 85 C | 62 | 0.67 | 14.6 | 95.7 | 22.6 | 253 | 85.3 | 42.9 |
| ff 0 C | -99 | -0.17 | 27.2 | 97.3 | 42.7 | 1.72e+03 | 66.5 | 24.2 |
| ff 85 C | 80 | 1.21 | 30.9 | 91.4 | 22.9 | 396 | 82.5 | 42.7 |
| ss 0 C | 150 | -0.29 | 0.1 | 0.0 | -108.9 | nan | nan | nan |
| ss 85 C | 66 | 0.37 | 4.8 | 93.8 | 16.7 | 109 | 93.6 | 43.1 |

| Corner | Mc gate - vmc (mV) | End - vx (mV) | Mc current (pA) | Pull-up current (nA) | DC gain (dB) | Unity gain (Hz) | Phase margin (deg) | Gain margin (dB) |
|---|---|---|---|---|---|---|---|---|
| tt 27 C | -76 | -0.15 | 9.9 | 98.1 | 33.8 | 597 | 71.1 | 27.1 |
| tt 0 C | -104 | -0.39 | 5.6 | 96.9 | 30.4 | 408 | 74.4 | 25.2 |
| tt 85 C | 62 | 0.67 | 14.6 | 95.6 | 22.6 | 253 | 85.3 | 42.8 |
| ff 0 C | -99 | -0.17 | 27.2 | 97.3 | 42.7 | 1.72e+03 | 66.4 | 23.3 |
| ff 85 C | 80 | 1.21 | 30.9 | 91.4 | 22.9 | 396 | 82.5 | 42.3 |
| ss 0 C | 150 | -0.29 | 0.1 | 0.0 | -108.5 | nan | nan | nan |
| ss 85 C | 66 | 0.37 | 4.8 | 93.8 | 16.7 | 109 | 93.6 | 43.0 |

Where the loop regulates at idle it crosses over at 41 Hz to 1.7 kHz with at least 59.6 degrees (fixed) and 66.4 degrees (recommended). Where it runs open (tt 0 C and ss 0 C for the fixed network, ss 0 C for the recommended one) there is no crossing. With an intermediate sizing (sink 0.5/20) the follower-break deck found only the false state at ss 0 C idle from all three guesses, so a refused idle point there is a solver problem, and the input-break deck is the fallback.

## Headroom

Saturation margin in mV of the recommended conveyor and its shared references, `cpd` 0, from `python3 headroom.py --set ...`. At an idle end the pull-up leaves saturation as intended, and where Mc is off its margin means little.

| Corner | Case | Mc gate (V) | Output (V) | vcas (V) | End - vx (mV) | nt | na | nb | up | turn | down | ncas | follower | pull | mc | npu | pcs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss 0 C | 53 pA | 0.787 | 0.463 | 0.355 | -0.66 | 401 | 189 | 190 | 634 | 817 | 51 | 172 | 691 | 266 | 197 | 641 | 698 |
| ss 0 C | 10 nA | 0.627 | 0.303 | 0.355 | -0.72 | 401 | 189 | 190 | 794 | 817 | 48 | 14 | 531 | 425 | 189 | 641 | 698 |
| ss 0 C | idle | 1.150 | 1.060 | 0.355 | -0.29 | 401 | 189 | 190 | 38 | 817 | 59 | 761 | 1055 | -101 | 309 | 641 | 698 |
| ff 85 C | 53 pA | 1.004 | 0.863 | 0.237 | 1.12 | 499 | 185 | 183 | 205 | 916 | 37 | 514 | 878 | 19 | 157 | 767 | 786 |
| ff 85 C | 10 nA | 0.805 | 0.664 | 0.237 | 0.97 | 499 | 185 | 184 | 404 | 915 | 34 | 317 | 679 | 218 | 157 | 767 | 786 |
| ff 85 C | idle | 1.080 | 0.943 | 0.237 | 1.21 | 499 | 185 | 183 | 124 | 916 | 38 | 593 | 955 | -58 | 104 | 767 | 786 |

At 53 pA and 10 nA every device is saturated at both corners. The thin ones are ncas at ss 0 C and 10 nA (14 mV), where the output is lowest, down at ff 85 C (34 to 38 mV), and the pull-up at ff 85 C and 53 pA (19 mV). With the lead's 50 nA output branch (the fixed network) ncas has 30 mV there and the rest is within a few millivolts of these figures (`headroom_fixed` in `runs.sh`).

### The pull-up rail

The pull-up must lift Mc's gate to 1.004 V at ff 85 C and 53 pA, its highest regulated value. `python3 headroom.py --set ... --rails 1.1 1.125 1.15`:

| vpu (V) | Case | Mc gate (V) | End - vx (mV) | Pull-up VSD (mV) | Pull-up current (nA) | Pull-up margin (mV) |
|---|---|---|---|---|---|---|
| 1.100 | 53 pA | 1.004 | 1.12 | 96 | 97.4 | -31 |
| 1.100 | idle | 1.079 | 1.23 | 21 | 49.2 | -108 |
| 1.125 | 53 pA | 1.004 | 1.12 | 121 | 99.8 | -6 |
| 1.125 | idle | 1.080 | 1.21 | 45 | 77.7 | -83 |
| 1.150 | 53 pA | 1.004 | 1.12 | 146 | 100.7 | 19 |
| 1.150 | idle | 1.080 | 1.21 | 70 | 91.4 | -58 |

At 1.15 V the pull-up is saturated there with 19 mV and gives its full 100.7 nA, so regulation is not limited. At 1.10 and 1.125 V it is below its 4 UT margin but still gives 97.4 and 99.8 nA, which lifts the gate as far. At the idle point at ff 85 C the loop holds the gate at 1.080 V (Mc at 31 pA from the offset) with the pull-up at 91 nA. We therefore recommend `vpu` = `vmc` + 0.15 V. The rail must source the pull-ups and the two shared reference branches, 243 to 257 nA for two conveyors (table below), and it carries no signal.

## Supply current

At 10 nA, in nA, from `python3 headroom.py --set ...`. The last column is the conveyor's own current plus half of the two `vpu` reference branches. The 100 nA of `iref` is shared with the whole bias cell and not counted here.

| Corner | Tail | up | turn | Conveyor from vdd | Pull-up from vpu | Pull-up reference (vpu) | Cascode bias (vpu) | iref diode (vdd) | Zero copy (vmc) | Whole vpu, two conveyors | Per conveyor, references halved |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 27 C | 111.4 | 28.6 | 28.8 | 168.8 | 98.7 | 25.5 | 25.8 | 100.0 | 11.6 | 248.7 | 304.8 |
| tt 0 C | 110.5 | 28.3 | 28.8 | 167.6 | 97.5 | 25.3 | 25.5 | 100.0 | 11.8 | 245.8 | 302.4 |
| tt 85 C | 113.3 | 29.2 | 28.9 | 171.3 | 101.1 | 26.1 | 26.3 | 100.0 | 11.3 | 254.7 | 310.0 |
| ff 0 C | 112.7 | 29.0 | 29.3 | 171.0 | 97.8 | 25.7 | 26.0 | 100.0 | 12.5 | 247.2 | 307.1 |
| ff 85 C | 115.2 | 29.9 | 29.2 | 174.4 | 101.8 | 26.5 | 26.8 | 100.0 | 12.1 | 256.9 | 314.9 |
| ss 0 C | 108.3 | 27.6 | 28.3 | 164.1 | 96.6 | 24.9 | 25.1 | 100.0 | 14.0 | 243.2 | 299.7 |
| ss 85 C | 111.4 | 28.5 | 28.4 | 168.3 | 100.2 | 25.7 | 25.9 | 100.0 | 11.8 | 251.9 | 306.0 |

The tail carries 108 to 115 nA against nr's 100 nA, because nt's drain sits 0.3 to 0.4 V above nr's. A longer or cascoded tail would take 15 nA more off every conveyor. The fixed network's conveyor, with its 50 nA output branch and no zero copy, draws 339 to 360 nA by the same count.

## Remedies

Lowest margins over the 42 points, follower break unless stated.

| Remedy | Network | Lowest phase margin | Lowest gain margin | Points below 45 degrees or 10 dB |
|---|---|---|---|---|
| none (best fixed) | 15 pF, 1 MOhm | 37.6 deg (ss 85 C, cpd 0, 0.95 nA) | 11.5 dB (tt 0 C, cpd 0, 10 nA) | 14 |
| Capacitor from `out` to `end`, 1 pF, input break | 15 pF, 1 MOhm | -52.6 deg | 0 dB | 42 |
| Capacitor from `out` to `end`, 1 pF, input break | 10 pF, 1.5 MOhm | -59.0 deg | 0 dB | 42 |
| Lower Gm/C: output branch at 25 nA | 7.5 pF, 2.5 MOhm | 38.8 deg (tt 27 C, cpd 1, 53 pA) | 6.7 dB (tt 0 C, cpd 0, 10 nA) | 14 |
| Lower Gm/C: output branch at 25 nA | 7.5 pF, 2 MOhm | 36.9 deg (ss 85 C, cpd 0, 0.95 nA) | 8.7 dB (ff 0 C, cpd 0, 10 nA) | 18 |
| Tracking zero, 50 nA branch | 7.5 pF, 7 MOhm | 47.0 deg (ss 85 C, cpd 1, 53 pA) | 10.9 dB (ff 0 C, cpd 0, 10 nA) | 0 |
| Tracking zero, 50 nA branch | 10 pF, 5 MOhm | 45.4 deg (ss 85 C, cpd 1, 53 pA) | 12.6 dB (ff 0 C, cpd 0, 10 nA) | 0 |
| Tracking zero and 25 nA branch, sink 0.5/20 | 5 pF, 12 MOhm | 46.6 deg (ss 85 C, cpd 1, 53 pA) | 14.0 dB (ff 0 C, cpd 0, 0.95 nA) | 0 |
| The same, input break | 5 pF, 12 MOhm | 46.6 deg (ss 85 C, cpd 1, 53 pA) | 11.2 dB (ff 0 C, cpd 0, 10 nA) | 0 |
| Recommended (sink 2 x 1/10) | 5 pF, 12 MOhm | 47.0 deg (ss 85 C, cpd 1, 53 pA) | 14.0 dB (ff 0 C, cpd 0, 0.95 nA) | 0 |
| The same, input break | 5 pF, 12 MOhm | 47.0 deg (ss 85 C, cpd 1, 53 pA) | 10.6 dB (ff 0 C, cpd 0, 10 nA) | 0 |

**Capacitor from the OTA's output to the end node.** This fails at every point. From the end to the OTA's output the path is non-inverting (a rise of the end raises `out`, which closes Mc), so a capacitor from `out` back to the end is positive feedback, not a Miller capacitor. The loop must be broken at the input here, because the capacitor's own loop does not pass the follower's gate. With 3 pF it was worse still (down to -86.6 degrees, in a run made before the `rhigh` length was corrected, with R 8.7 % above its label). We dropped it.

**A lower Gm/C.** Halving the output branch (up and turn 10/10, nd and down 0.5/20 as one device in these survey runs) halves Gm, and the same margins then need half the capacitor at twice the resistor: 7.5 pF with 2.5 MOhm behaves like 15 pF with 1.25 MOhm (38.8 against 39.0 degrees). It does not raise the margin by itself, because the problem is the 190-fold change of gm(Mc) and not the size of Gm/C. It does save 50 nA and half the capacitor, so it is kept.

**A zero that follows the end current.** tcopy, a pMOS with about Mc's W/L on Mc's gate, sources a copy of the end current into the long nMOS diode tdiode, and track, with the same gate, shunts the zero node to ground. In weak inversion a channel at zero VDS conducts its forward current over UT, so the shunt is UT / (m I_end) with m = 2.5 the W/L ratio of track to tdiode: about 1 MOhm at 10 nA, 11 MOhm at 0.95 nA and several hundred MOhm at 53 pA, where the `rhigh` alone sets the zero. The 10 nA points then see a small resistor and keep their gain margin, while the 53 pA points get a low zero from a large `rhigh`. At 53 pA tdiode runs below its zero-drive current at ff 85 C, which is harmless because the shunt is then negligible beside the 12 MOhm. The copy costs about Mc's current from `vmc` (11 to 14 nA at 10 nA). Its shunt width was chosen at both breaks: 0.5 um gave 45.7 degrees and 8.5 dB at the input break (both at ff 0 C, `cpd` 0, 10 nA), 0.75 um gave the figures in the table, and 1 um gave 43.0 degrees at ss 0 C and 10 nA.

The remedy rows with the 25 nA branch (and the choice of the shunt width) were run with nd and down as one 0.5/20 um device, beyond the kit's 10 um finger length. As two 0.5/10 segments, down kept only -3 to 0 mV of margin at ff 85 C, so the recommended conveyor has two 1/10 segments (34 to 51 mV). Its margins in the next section are from that final circuit. `runs.sh` repeats the remedy rows with the final sink, and those reruns were not made before this report. The diode nd then runs at about 30 times its zero-drive current at ff 85 C, under the 50 times of the floor rule for log elements. It is a bias mirror and not on the signal path, but its error at ff 85 C shifts the OTA's offset, which is what the table of end errors shows.

The two breaks differ only with the tracking zero, because its own loop (follower, Mc's gate, tcopy, track, `out`) is cut by the follower break but lies whole inside the input break. With a fixed 15 pF network both breaks gave the same lowest figures to the digits printed (38.3 degrees and 10.7 dB, in a run made before the `rhigh` length was corrected). We take the lower of the two breaks for the recommendation.

## The recommended conveyor

`python3 loop.py --set track_copy_w=1 track_copy_l=2.5 track_diode_w=0.3 track_w=0.75 output_l=10 sink_w=1 sink_l=20 capacitance=5e-12 resistance=12e6 --idle`, follower break:

| Corner | cpd (pF) | End current | End - vx (mV) | Mc gate (V) | DC gain (dB) | Unity gain (Hz) | Phase margin (deg) | Gain margin (dB) |
|---|---|---|---|---|---|---|---|---|
| tt 27 C | 0 | 53 pA | -0.17 | 0.866 | 50.6 | 2.84e+03 | 63.6 | 24.2 |
| tt 27 C | 0 | 0.95 nA | -0.21 | 0.780 | 74.8 | 2.12e+04 | 60.7 | 17.1 |
| tt 27 C | 0 | 10 nA | -0.24 | 0.703 | 77.5 | 4.05e+04 | 56.7 | 18.7 |
| tt 27 C | 1 | 53 pA | -0.17 | 0.866 | 50.6 | 1.14e+03 | 53.4 | 34.2 |
| tt 27 C | 1 | 0.95 nA | -0.21 | 0.780 | 74.8 | 8.86e+03 | 78.1 | 28.5 |
| tt 27 C | 1 | 10 nA | -0.24 | 0.703 | 77.5 | 1.78e+04 | 64.9 | inf |
| tt 0 C | 0 | 53 pA | -0.42 | 0.832 | 51.1 | 3.16e+03 | 66.3 | 23.5 |
| tt 0 C | 0 | 0.95 nA | -0.45 | 0.752 | 75.6 | 2.47e+04 | 59.4 | 16.5 |
| tt 0 C | 0 | 10 nA | -0.47 | 0.681 | 78.2 | 4.36e+04 | 55.8 | 18.7 |
| tt 0 C | 1 | 53 pA | -0.42 | 0.832 | 51.1 | 1.22e+03 | 55.8 | 32.7 |
| tt 0 C | 1 | 0.95 nA | -0.45 | 0.752 | 75.6 | 1.04e+04 | 79.7 | 28.0 |
| tt 0 C | 1 | 10 nA | -0.47 | 0.681 | 78.2 | 1.94e+04 | 64.4 | inf |
| tt 85 C | 0 | 53 pA | 0.59 | 0.959 | 44.6 | 1.85e+03 | 60.1 | 30.1 |
| tt 85 C | 0 | 0.95 nA | 0.53 | 0.848 | 71.0 | 1.51e+04 | 61.7 | 19.0 |
| tt 85 C | 0 | 10 nA | 0.48 | 0.755 | 74.4 | 3.43e+04 | 57.9 | 20.9 |
| tt 85 C | 1 | 53 pA | 0.59 | 0.959 | 44.6 | 817 | 47.6 | 40.0 |
| tt 85 C | 1 | 0.95 nA | 0.53 | 0.848 | 71.0 | 6.37e+03 | 72.5 | 31.8 |
| tt 85 C | 1 | 10 nA | 0.48 | 0.755 | 74.4 | 1.49e+04 | 64.8 | inf |
| ff 0 C | 0 | 53 pA | -0.18 | 0.871 | 52.4 | 4.27e+03 | 66.6 | 20.6 |
| ff 0 C | 0 | 0.95 nA | -0.21 | 0.801 | 74.6 | 2.89e+04 | 56.0 | 14.0 |
| ff 0 C | 0 | 10 nA | -0.24 | 0.732 | 77.4 | 4.91e+04 | 56.1 | 16.9 |
| ff 0 C | 1 | 53 pA | -0.18 | 0.871 | 52.4 | 1.57e+03 | 60.9 | 29.5 |
| ff 0 C | 1 | 0.95 nA | -0.21 | 0.801 | 74.6 | 1.24e+04 | 81.7 | 24.6 |
| ff 0 C | 1 | 10 nA | -0.24 | 0.732 | 77.4 | 2.13e+04 | 68.4 | inf |
| ff 85 C | 0 | 53 pA | 1.12 | 1.004 | 42.0 | 1.95e+03 | 60.1 | 29.4 |
| ff 85 C | 0 | 0.95 nA | 1.04 | 0.898 | 68.3 | 1.59e+04 | 61.6 | 18.5 |
| ff 85 C | 0 | 10 nA | 0.97 | 0.805 | 72.4 | 3.66e+04 | 58.3 | 22.3 |
| ff 85 C | 1 | 53 pA | 1.12 | 1.004 | 42.0 | 868 | 48.5 | 38.6 |
| ff 85 C | 1 | 0.95 nA | 1.04 | 0.898 | 68.3 | 6.66e+03 | 74.0 | 29.7 |
| ff 85 C | 1 | 10 nA | 0.97 | 0.805 | 72.4 | 1.57e+04 | 67.1 | inf |
| ss 0 C | 0 | 53 pA | -0.66 | 0.787 | 49.6 | 2.55e+03 | 67.1 | 27.1 |
| ss 0 C | 0 | 0.95 nA | -0.69 | 0.700 | 75.6 | 1.93e+04 | 60.6 | 20.9 |
| ss 0 C | 0 | 10 nA | -0.72 | 0.627 | 77.9 | 3.59e+04 | 51.4 | 19.0 |
| ss 0 C | 1 | 53 pA | -0.66 | 0.787 | 49.6 | 1.03e+03 | 52.8 | 37.2 |
| ss 0 C | 1 | 0.95 nA | -0.69 | 0.700 | 75.6 | 8.22e+03 | 72.7 | 71.0 |
| ss 0 C | 1 | 10 nA | -0.72 | 0.627 | 77.9 | 1.71e+04 | 56.4 | inf |
| ss 85 C | 0 | 53 pA | 0.27 | 0.913 | 45.2 | 1.71e+03 | 60.7 | 32.2 |
| ss 85 C | 0 | 0.95 nA | 0.21 | 0.798 | 71.7 | 1.35e+04 | 60.7 | 21.6 |
| ss 85 C | 0 | 10 nA | 0.16 | 0.704 | 74.8 | 3.07e+04 | 55.9 | 24.2 |
| ss 85 C | 1 | 53 pA | 0.27 | 0.913 | 45.2 | 763 | 47.0 | 42.7 |
| ss 85 C | 1 | 0.95 nA | 0.21 | 0.798 | 71.7 | 5.86e+03 | 68.7 | 73.7 |
| ss 85 C | 1 | 10 nA | 0.16 | 0.704 | 74.8 | 1.39e+04 | 60.5 | inf |

Lowest: 47.0 deg (ss 85 C, cpd 1 pF, 53 pA) | 14.0 dB (ff 0 C, cpd 0 pF, 0.95 nA) | 47.0 / 56.0 / 51.4 | 0 | 0

Input break: 47.0 deg (ss 85 C, cpd 1 pF, 53 pA) | 10.6 dB (ff 0 C, cpd 0 pF, 10 nA) | 47.0 / 53.8 / 48.4 | 0 | 0

The 53 pA points with 1 pF set the lowest phase margin (47.0 to 60.9 degrees), and the 0.95 nA and 10 nA points without `cpd` the lowest gain margins. The unity-gain frequency runs from 763 Hz (ss 85 C, 53 pA, 1 pF) to 49 kHz, and the end error from -0.72 to +1.12 mV.

The subcircuit (`python3 subckt.py`) needs one port more than the plan's list: `vbpu`, the pull-up's bias from the shared reference. The shared branches follow as a second subcircuit, with `vbn` from the bias cell's `iref` diode.

```
.subckt psd_fast_conveyor end vx gate vmc vpu vbn vcas vbpu vdd vss
xMnt_0 tail vbn vss vss sg13_lv_nmos w=1u l=10u ng=1
xMna_0 da vx tail vss sg13_lv_nmos w=100u l=10u ng=10
xMnb_0 db end tail vss sg13_lv_nmos w=100u l=10u ng=10
xMpa_0 da da vdd vdd sg13_lv_pmos w=10u l=5u ng=1
xMpb_0 db db vdd vdd sg13_lv_pmos w=10u l=5u ng=1
xMup_0 out db vdd vdd sg13_lv_pmos w=10u l=10u ng=1
xMturn_0 nd da vdd vdd sg13_lv_pmos w=10u l=10u ng=1
xMnd_0 nd nd Mnd_s1 vss sg13_lv_nmos w=1u l=10u ng=1
xMnd_1 Mnd_s1 nd vss vss sg13_lv_nmos w=1u l=10u ng=1
xMdown_0 dc nd Mdown_s1 vss sg13_lv_nmos w=1u l=10u ng=1
xMdown_1 Mdown_s1 nd vss vss sg13_lv_nmos w=1u l=10u ng=1
xMncas_0 out vcas dc vss sg13_lv_nmos w=10u l=10u ng=1
xMfollower_0 vss out gate gate sg13_lv_pmos w=20u l=1u ng=2
xMpull_0 gate vbpu vpu vpu sg13_lv_pmos w=20u l=2u ng=2
xMmcd_0 end gate mcn vmc sg13_lv_pmos w=2.5u l=0.13u ng=1
xMmc_0 mcn gate Mmc_s1 vmc sg13_lv_pmos w=10.31u l=8.435u ng=2
xMmc_1 Mmc_s1 gate Mmc_s2 vmc sg13_lv_pmos w=10.31u l=8.435u ng=2
xMmc_2 Mmc_s2 gate vmc vmc sg13_lv_pmos w=10.31u l=8.435u ng=2
xMtcopy_0 td gate vmc vmc sg13_lv_pmos w=1u l=2.5u ng=1
xMtdiode_0 td td Mtdiode_s1 vss sg13_lv_nmos w=0.3u l=10u ng=1
xMtdiode_1 Mtdiode_s1 td Mtdiode_s2 vss sg13_lv_nmos w=0.3u l=10u ng=1
xMtdiode_2 Mtdiode_s2 td Mtdiode_s3 vss sg13_lv_nmos w=0.3u l=10u ng=1
xMtdiode_3 Mtdiode_s3 td vss vss sg13_lv_nmos w=0.3u l=10u ng=1
xMtrack_0 zero td Mtrack_s1 vss sg13_lv_nmos w=0.75u l=10u ng=1
xMtrack_1 Mtrack_s1 td Mtrack_s2 vss sg13_lv_nmos w=0.75u l=10u ng=1
xMtrack_2 Mtrack_s2 td Mtrack_s3 vss sg13_lv_nmos w=0.75u l=10u ng=1
xMtrack_3 Mtrack_s3 td vss vss sg13_lv_nmos w=0.75u l=10u ng=1
xCcomp_0 out zero cap_cmim w=57.682u l=57.682u
xRzero_0 zero Rzero_r1 vss rhigh w=0.5u l=46.225u
xRzero_1 Rzero_r1 Rzero_r2 vss rhigh w=0.5u l=46.225u
xRzero_2 Rzero_r2 Rzero_r3 vss rhigh w=0.5u l=46.225u
xRzero_3 Rzero_r3 Rzero_r4 vss rhigh w=0.5u l=46.225u
xRzero_4 Rzero_r4 Rzero_r5 vss rhigh w=0.5u l=46.225u
xRzero_5 Rzero_r5 Rzero_r6 vss rhigh w=0.5u l=46.225u
xRzero_6 Rzero_r6 Rzero_r7 vss rhigh w=0.5u l=46.225u
xRzero_7 Rzero_r7 Rzero_r8 vss rhigh w=0.5u l=46.225u
xRzero_8 Rzero_r8 Rzero_r9 vss rhigh w=0.5u l=46.225u
xRzero_9 Rzero_r9 Rzero_r10 vss rhigh w=0.5u l=46.225u
xRzero_10 Rzero_r10 Rzero_r11 vss rhigh w=0.5u l=46.225u
xRzero_11 Rzero_r11 Rzero_r12 vss rhigh w=0.5u l=46.225u
xRzero_12 Rzero_r12 Rzero_r13 vss rhigh w=0.5u l=46.225u
xRzero_13 Rzero_r13 Rzero_r14 vss rhigh w=0.5u l=46.225u
xRzero_14 Rzero_r14 Rzero_r15 vss rhigh w=0.5u l=46.225u
xRzero_15 Rzero_r15 Rzero_r16 vss rhigh w=0.5u l=46.225u
xRzero_16 Rzero_r16 Rzero_r17 vss rhigh w=0.5u l=46.225u
xRzero_17 Rzero_r17 Rzero_r18 vss rhigh w=0.5u l=46.225u
xRzero_18 Rzero_r18 Rzero_r19 vss rhigh w=0.5u l=46.225u
xRzero_19 Rzero_r19 Rzero_r20 vss rhigh w=0.5u l=46.225u
xRzero_20 Rzero_r20 Rzero_r21 vss rhigh w=0.5u l=46.225u
xRzero_21 Rzero_r21 Rzero_r22 vss rhigh w=0.5u l=46.225u
xRzero_22 Rzero_r22 Rzero_r23 vss rhigh w=0.5u l=46.225u
xRzero_23 Rzero_r23 Rzero_r24 vss rhigh w=0.5u l=46.225u
xRzero_24 Rzero_r24 Rzero_r25 vss rhigh w=0.5u l=46.225u
xRzero_25 Rzero_r25 Rzero_r26 vss rhigh w=0.5u l=46.225u
xRzero_26 Rzero_r26 Rzero_r27 vss rhigh w=0.5u l=46.225u
xRzero_27 Rzero_r27 Rzero_r28 vss rhigh w=0.5u l=46.225u
xRzero_28 Rzero_r28 Rzero_r29 vss rhigh w=0.5u l=46.225u
xRzero_29 Rzero_r29 Rzero_r30 vss rhigh w=0.5u l=46.225u
xRzero_30 Rzero_r30 Rzero_r31 vss rhigh w=0.5u l=46.225u
xRzero_31 Rzero_r31 Rzero_r32 vss rhigh w=0.5u l=46.225u
xRzero_32 Rzero_r32 Rzero_r33 vss rhigh w=0.5u l=46.225u
xRzero_33 Rzero_r33 Rzero_r34 vss rhigh w=0.5u l=46.225u
xRzero_34 Rzero_r34 Rzero_r35 vss rhigh w=0.5u l=46.225u
xRzero_35 Rzero_r35 Rzero_r36 vss rhigh w=0.5u l=46.225u
xRzero_36 Rzero_r36 Rzero_r37 vss rhigh w=0.5u l=46.225u
xRzero_37 Rzero_r37 Rzero_r38 vss rhigh w=0.5u l=46.225u
xRzero_38 Rzero_r38 Rzero_r39 vss rhigh w=0.5u l=46.225u
xRzero_39 Rzero_r39 Rzero_r40 vss rhigh w=0.5u l=46.225u
xRzero_40 Rzero_r40 Rzero_r41 vss rhigh w=0.5u l=46.225u
xRzero_41 Rzero_r41 Rzero_r42 vss rhigh w=0.5u l=46.225u
xRzero_42 Rzero_r42 Rzero_r43 vss rhigh w=0.5u l=46.225u
xRzero_43 Rzero_r43 Rzero_r44 vss rhigh w=0.5u l=46.225u
xRzero_44 Rzero_r44 Rzero_r45 vss rhigh w=0.5u l=46.225u
xRzero_45 Rzero_r45 Rzero_r46 vss rhigh w=0.5u l=46.225u
xRzero_46 Rzero_r46 Rzero_r47 vss rhigh w=0.5u l=46.225u
xRzero_47 Rzero_r47 Rzero_r48 vss rhigh w=0.5u l=46.225u
xRzero_48 Rzero_r48 Rzero_r49 vss rhigh w=0.5u l=46.225u
xRzero_49 Rzero_r49 Rzero_r50 vss rhigh w=0.5u l=46.225u
xRzero_50 Rzero_r50 Rzero_r51 vss rhigh w=0.5u l=46.225u
xRzero_51 Rzero_r51 Rzero_r52 vss rhigh w=0.5u l=46.225u
xRzero_52 Rzero_r52 Rzero_r53 vss rhigh w=0.5u l=46.225u
xRzero_53 Rzero_r53 Rzero_r54 vss rhigh w=0.5u l=46.225u
xRzero_54 Rzero_r54 Rzero_r55 vss rhigh w=0.5u l=46.225u
xRzero_55 Rzero_r55 Rzero_r56 vss rhigh w=0.5u l=46.225u
xRzero_56 Rzero_r56 Rzero_r57 vss rhigh w=0.5u l=46.225u
xRzero_57 Rzero_r57 Rzero_r58 vss rhigh w=0.5u l=46.225u
xRzero_58 Rzero_r58 Rzero_r59 vss rhigh w=0.5u l=46.225u
xRzero_59 Rzero_r59 Rzero_r60 vss rhigh w=0.5u l=46.225u
xRzero_60 Rzero_r60 Rzero_r61 vss rhigh w=0.5u l=46.225u
xRzero_61 Rzero_r61 Rzero_r62 vss rhigh w=0.5u l=46.225u
xRzero_62 Rzero_r62 Rzero_r63 vss rhigh w=0.5u l=46.225u
xRzero_63 Rzero_r63 Rzero_r64 vss rhigh w=0.5u l=46.225u
xRzero_64 Rzero_r64 Rzero_r65 vss rhigh w=0.5u l=46.225u
xRzero_65 Rzero_r65 Rzero_r66 vss rhigh w=0.5u l=46.225u
xRzero_66 Rzero_r66 Rzero_r67 vss rhigh w=0.5u l=46.225u
xRzero_67 Rzero_r67 Rzero_r68 vss rhigh w=0.5u l=46.225u
xRzero_68 Rzero_r68 Rzero_r69 vss rhigh w=0.5u l=46.225u
xRzero_69 Rzero_r69 Rzero_r70 vss rhigh w=0.5u l=46.225u
xRzero_70 Rzero_r70 Rzero_r71 vss rhigh w=0.5u l=46.225u
xRzero_71 Rzero_r71 Rzero_r72 vss rhigh w=0.5u l=46.225u
xRzero_72 Rzero_r72 Rzero_r73 vss rhigh w=0.5u l=46.225u
xRzero_73 Rzero_r73 Rzero_r74 vss rhigh w=0.5u l=46.225u
xRzero_74 Rzero_r74 Rzero_r75 vss rhigh w=0.5u l=46.225u
xRzero_75 Rzero_r75 Rzero_r76 vss rhigh w=0.5u l=46.225u
xRzero_76 Rzero_r76 Rzero_r77 vss rhigh w=0.5u l=46.225u
xRzero_77 Rzero_r77 Rzero_r78 vss rhigh w=0.5u l=46.225u
xRzero_78 Rzero_r78 Rzero_r79 vss rhigh w=0.5u l=46.225u
xRzero_79 Rzero_r79 vss vss rhigh w=0.5u l=46.225u
.ends psd_fast_conveyor

.subckt psd_fast_conveyor_bias vbn vcas vbpu vpu vss
xMnpu_0 vbpu vbn Mnpu_s1 vss sg13_lv_nmos w=1u l=10u ng=1
xMnpu_1 Mnpu_s1 vbn Mnpu_s2 vss sg13_lv_nmos w=1u l=10u ng=1
xMnpu_2 Mnpu_s2 vbn Mnpu_s3 vss sg13_lv_nmos w=1u l=10u ng=1
xMnpu_3 Mnpu_s3 vbn vss vss sg13_lv_nmos w=1u l=10u ng=1
xMppu_0 vbpu vbpu vpu vpu sg13_lv_pmos w=5u l=2u ng=1
xMpcs_0 vcas vbpu vpu vpu sg13_lv_pmos w=5u l=2u ng=1
xMncb_0 vcas vcas cbx vss sg13_lv_nmos w=5u l=10u ng=1
xMncbb_0 cbx vcas Mncbb_s1 vss sg13_lv_nmos w=0.6u l=10u ng=1
xMncbb_1 Mncbb_s1 vcas Mncbb_s2 vss sg13_lv_nmos w=0.6u l=10u ng=1
xMncbb_2 Mncbb_s2 vcas Mncbb_s3 vss sg13_lv_nmos w=0.6u l=10u ng=1
xMncbb_3 Mncbb_s3 vcas Mncbb_s4 vss sg13_lv_nmos w=0.6u l=10u ng=1
xMncbb_4 Mncbb_s4 vcas vss vss sg13_lv_nmos w=0.6u l=10u ng=1
.ends psd_fast_conveyor_bias
```

Its area: the capacitor is 3330 um2 per conveyor (6660 um2 for two, against 13330 um2 for the 10 pF of the study), and the 80 segments of `rhigh` are 3.7 mm of 0.5 um resistor. The resistor can lie under the capacitor, which sits between Metal5 and TopMetal1, but its footprint was not drawn.

## Scripts

| Script | What it gives |
|---|---|
| `bench.py` | Devices, bias, chain, load, kit `rhigh` and `cap_cmim`, the runner, the operating-point checks and the saturation margins |
| `loop.py` | Return ratio and margins at the 42 points, the idle points, surveys, both breaks |
| `headroom.py` | Saturation margins at ss 0 C and ff 85 C, the supply current at seven corners, the pull-up rail |
| `subckt.py` | The recommended conveyor and its shared bias as SPICE text |
| `runs.sh` | Every command behind the figures above, writing to `/tmp/fast_conveyor/final` |

Every run uses `PDK=ihp-sg13g2` and one thread per ngspice, three at a time, with each run in its own folder under `/tmp/fast_conveyor`. A 42-point sweep takes about 25 s.

## Not run

- Transients: the `step` bench, the recovery of an idle end (the output must slew from about 1.1 V with 25 nA into 5 pF) and large-signal settling.
- The servo, its trim pair on the loads and its input capacitance on the end nodes, which cost the lead about 3 degrees.
- Mismatch, the capacitor's and resistor's corners (`cap_bcs`, `cap_wcs`, `res_bcs`, `res_wcs`), and the resistor's temperature coefficient beyond the kit's model at each temperature.
- The `vpu` rail as a circuit, the `vg` loop (the replica sink is ideal), and the second conveyor.
- A tail mirror that follows `iref` (the tail runs 8 to 15 % high).
