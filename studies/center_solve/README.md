# Solving the whole sensor at the cold corners

The `center` bench runs 560 times in CI (40 mismatch samples at seven corners
and two inputs), and on the sizing with the start-up path 171 of those runs
found no operating point: all 120 at ss, 0 C and at tt, 0 C and 10 nA, and
more at tt, 0 C and 1 nA and at 27 C (the `signoff run` on the netlists of
commit 7e73181, as in the datasheet draft). Each run also took about 20 s, most of it ngspice's
operating-point procedure (gmin stepping, which failed, then source
stepping). This study holds how the bench now solves the sensor and the runs
behind that choice. Nothing in the circuit changed.

`run.py` (about 4 minutes on 8 cores) writes the bench's deck as signoff does
(corner models with mismatch, the sample's seed, the corner temperature, the
supply and the input) for the first three samples of each corner and input of
the offset row, 42 runs, and runs each of five ways of solving on them.
`result.md` is its output.

## What was found

The findings in this list come from trial decks run on copies of
that signoff run's folders before `run.py` was written; those decks are not
kept. The table further down is from `run.py`.

- At ss, 0 C the operating point exists: with the full node voltages of a
  solution given as a nodeset, ngspice converges on it directly, and a copy of
  the sensor whose dummy conveyor takes its bias from an ideal source finds
  the same point (iref within 0.1 mV). What fails is the way there: from the
  start, at the corner's temperature, neither gmin nor source stepping
  arrives.
- Warm, the same cases solve. Solved at 85 C or above and then followed down
  to 0 C in steps of the circuit temperature (a `dc temp` sweep, each point
  from the one before), the ss, 0 C case arrives at the same point as the
  nodeset.
- In a nested DC sweep ngspice solves the first point of each outer step with
  its operating-point procedure again. The bench had the spot on the outer
  sweep and the drive on the inner one, so each of the three inputs was a new
  first solve at the cold corner itself.
- A later `dc` or `op` in the same run does not start from the last point of
  the one before: a temperature sweep that ended at 0 C, followed by the
  position sweep, failed in that sweep's first point at tt, 0 C and 10 nA.
- Along a temperature path at ss, 0 C and 1 nA with the input split, Newton's
  method failed to converge between points 0.5 C apart near 47 C, although
  no node moved by more than 0.75 mV between the points from 55 C to 47 C.
  The node whose solution jittered most from point to point (largest second
  difference) was the gate of Mc in the cancellation cell's dummy conveyor,
  the loop that holds the dummy node, whose only load is the junction leakage
  of the dummy gate area, at vx. That leakage is smallest at the cold corners.
  The cell is the one already open for review; the bench cannot change it.
- A first solve at 10 nA took up to 3.5 times as long as at 1 nA (tt, 85 C,
  spot on node 20: 4.6 s against 1.3 s). Starting each case at 1 nA and
  raising the input along the temperature path took the mean 10 nA run of the
  trials from 10 to 22 s down to 5 to 7 s.

## What the bench does now

Each of the six cases (the three inputs, each with and without its ends
driven) is the outer step of one nested sweep, `dc temp 95 T step vcase 0 5
1`: ngspice solves it at 95 C with 1 nA in, and the inner sweep follows it in
32 steps down to the corner temperature T while the input rises to iin over
the first half of the way. Only the last point of each case is read. The
deck checks that it was read at T with the whole input, besides every check
it had. gmin stepping is off (`optran 1 0 1 0 0 0`), so a failed first solve
costs one source-stepping attempt.

## Results (`result.md`)

| Way of solving | Solved | Mean time (s) |
|---|---|---|
| nested sweep (before) | 30 of 42 | 20.0 |
| 95 C, 32 steps (the bench) | 40 of 42 | 6.8 |
| 125 C, 32 steps | 40 of 42 | 5.0 |
| 105 C, 32 steps | 34 of 42 | 5.4 |
| 95 C, 16 steps | 39 of 42 | 6.1 |

The times are of 8 runs at once, one thread each, on this 8-core machine.
Which start temperature solves which sample does not follow a trend (105 C
is worse than both 95 C and 125 C). 95 C was taken over 125 C because the
bench's test on a stand-in sensor (chain, conveyors and normaliser with
ideal references) solves from 95 C and 105 C but not from 115 C or 125 C.
The two runs that 95 C leaves unsolved are ss, 0 C at 1 nA, samples 1 and 2,
both in the split case.

## What this does not settle

- A deck cannot try a second start after a failed one: signoff voids any
  run whose log holds an ngspice error, and a failed sweep prints one. So a
  run that the chosen start does not solve stays refused.
- The `position` bench keeps its sweep along the chain at the corner
  temperature. In a trial, following each of its 40 cases from a warm start
  (125 C, 32 steps) solved 13 of its 21 binding runs, where the sweep solves
  18, and took 2 to 52 s per run.
- A second trial for `position`, with the temperature as the outer sweep
  and the 40 cases as the inner one (held at node 1 above the corner
  temperature), failed at the first point at the corner temperature in all
  six runs tried, tt 27 C among them. It was not traced.
- The cause, the dummy conveyor's loop around a node that carries only
  leakage, is in the cancellation cell, for review with the rest of that
  cell.

## The 18 runs that the bench refuses

In the `signoff run` on commit 0eaee37 the bench refused 18 of its 560
offset runs. Run again from other starts (trial decks, not kept), 13 of them
solve from 110 C, 11 from 125 C and 2 from 95 C with 64 steps; 14 solve from
at least one of 110 C and 125 C, and one more (tt, 85 C, 1 nA, sample 7)
from 105, 115 and 135 C. A deck cannot try a second start (see
above); a bench that runs ngspice more than once per sample could, but that
is more than a deck and was not built.

Three runs solve from none of the starts tried (90 to 135 C): ss, 0 C,
1 nA, sample 1; tt, 0 C, 1 nA, sample 6; tt, 85 C, 1 nA, sample 6. In all
three the split case stops within the first points below the start (with 64
steps, after 2, 9 and 20 points). In the ss, 1 nA, sample 1 trace of the
split case above, the dummy conveyor's Mc gate falls from 1.12 V to 1.01 V
between 97.5 C and 92.5 C, and the dummy node, 1.8 mV above vx at 121 C,
meets vx at 97.5 C and lies 0.2 mV below it at 92.5 C: above that range the
dummy loop is railed with Mc nearly off and the dummy node above vx, below
it the loop regulates. Starts near
95 C sit in that change-over, which may be why the start temperature acts
without a trend. This belongs to the review of the cancellation cell.

## Precision of a solve

Of the 391 offset samples that solved in both `signoff run`s (the nested
sweep and the temperature path), 390 agree within 0.0023 % of the span
(median 0.0002 %). One, tt 27 C, 1 nA, sample 23, reads -0.35 % after the
nested sweep and -0.09 % after the temperature path. Its split case has the
same state in both (vx, iref and the cancellation's nodes within 0.03 mV),
but gate2 lies 0.33 mV apart and vg 0.06 mV: within ngspice's default
relative tolerance, which lets a node settle anywhere within about 1e-3 of
its voltage. Six temperature paths (starts at 95, 105, 115 and 125 C, 16 to
64 steps) give split outputs within 1.3 pA of each other, about -0.088 % of
the span. At a relative tolerance of 1e-4 neither
deck solves this sample. So a single offset sample can carry an error of a
few tenths of a percent from the solver's tolerance; the row's three-sigma
figure is about 1.3 % against its 2 % limit. This is for review with the
bench options of the plan (gmin and abstol are set there, the relative
tolerance is ngspice's default).
