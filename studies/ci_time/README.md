# CI time of the whole sensor's schematic benches

The plan (CI time) budgets 46 minutes on 2 cores, from one operating point of
the extracted sensor in about 2 s on one thread and a 20-point sweep in about
8 s. This note holds what the schematic benches of the whole sensor cost
today. Nothing here changes a bench; the case is for review.

## What was measured

One `signoff run signoff/psd.toml` on the netlists of the commit that gave
the vg loop its start-up path, on this 8-core machine with 8 ngspice runs at
once: 2147 s from start to end, 2018 s of them in the schematic benches and
129 s in the two planted faults. The run time of each ngspice run is taken
from its run folder (the deck written, the log last written), so it includes
the contention of 8 runs at once.

| Runs | Count | Sum (s) | Mean (s) | Refused |
|---|---|---|---|---|
| `center`, 40 mismatch samples at 7 corners and 2 inputs | 560 | 13921 | 24.9 | 171 |
| `center`, stretch rows | 24 | 524 | 21.8 | 11 |
| `position`, binding rows | 21 | 356 | 16.9 | 4 |
| `position`, mismatch stretch row | 40 | 755 | 18.9 | 2 |
| `position`, other stretch rows | 24 | 323 | 13.5 | 9 |
| Total | 669 | 15879 | | 197 |

One `center` run of the same deck alone on an idle machine (tt, 27 C, 1 nA,
sample 1) took 19.3 s; its first operating point alone took 6.2 s. ngspice's
direct Newton and both kinds of gmin stepping fail on it, and source stepping
solves it; two more points of the six-point sweep go through the same steps.

## What it means on 2 cores

The sum is 4.4 hours of ngspice on one thread under contention. Taken at the
idle machine's speed (19.3 s against a mean of 24.9 s), it is about 3.4
hours, or about 100 minutes on 2 cores for the benches alone, with build,
tests and the faults on top. CI does not end within 60 minutes on 2 cores;
on this 8-core machine it does (the time is printed by the CI script).

The plan's figures were for the core with about 300 devices solving in a
few Newton steps. The whole sensor has 326 device instances (the bias cell
alone 161, most of them segments of long stacks), and its first operating
point needs source stepping at every corner.

## Tried, not adopted

- Skipping gmin stepping in the solve (`optran 1 0 1 0 0 0`) halves a
  `center` run (10.3 s against 19.3 s) and refused about as many mismatch
  samples (19 against 18 of 40 at tt, 0 C, 1 nA; 11 against 11 at tt,
  27 C, 10 nA), but it lost two binding `position` runs (tt, 0 C at 3 nA;
  tt, 27 C at 10 nA).
- Smaller steps of the spot in the `center` sweep (2.375 and 1.1875 nodes
  instead of 9.5) did not cut the number of source-stepping solves (3 in
  each) and took longer (23.7 s and 25.8 s).
- The KLU solver took 15.5 s against 19.3 s; the kit's own ngspice set-up
  says that KLU does not yet work for every simulation, so it was not used.

## Open (before the temperature path; see the end for after)

Meeting the 60 minutes on 2 cores needs either a cheaper first solve of the
whole sensor or fewer runs, and the number of runs is set by the locked
specification (40 samples at every corner). Both are changes to the plan's
benches, for review before any is built.

## After the temperature path of the center bench

The center bench now solves each case at 95 C and follows it down to the
corner's temperature (the study "Solving the whole sensor at the cold
corners"). One `signoff run signoff/psd.toml` on commit 0eaee37, on this
8-core machine with 8 ngspice runs at once, took 657 s in the schematic
benches (against 2018 s before) and 121 s in the two planted faults, measured
the same way:

| Runs | Count | Sum (s) | Mean (s) | Refused |
|---|---|---|---|---|
| `center`, 40 mismatch samples at 7 corners and 2 inputs | 560 | 3665 | 6.5 | 18 |
| `center`, stretch rows | 24 | 193 | 8.0 | 0 |
| `position`, binding rows | 21 | 273 | 13.0 | 4 |
| `position`, mismatch stretch row | 40 | 691 | 17.3 | 2 |
| `position`, other stretch rows | 24 | 309 | 12.9 | 9 |
| Total | 669 | 5131 | | 33 |

The sum is 1.4 hours of ngspice under the contention of 8 runs at once, so
about 43 minutes on 2 cores for the benches alone, less the contention, with
build, tests and the faults on top.

Measured: `.ci/run` on a clean clone of commit 0882086 (the center path, the
opcheck path and the new figures), with an empty HOME and held to two cores
of this machine by `taskset -c 0,1`, nothing else on those two cores, ended
green in 2897 s (48 minutes): 446 tests passed and 6 expected failures,
2606 s in the schematic benches, 120 s in the faults, SIGNOFF OPEN with the
same refused runs as on 8 cores (18 of the 560 offset samples, 4 of the 21
binding position runs). That is within the 60 minutes, with 12 to spare, and
the step bench of the next issue (8 minutes in the plan) is not in it yet.
