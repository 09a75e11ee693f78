42 runs for each way of solving, 8 at once, one thread each

| Way of solving | Solved | Mean time (s) | Not solved |
|---|---|---|---|
| nested sweep (before) | 30 of 42 | 20.0 | tt 10n #2, tt_cold 1n #2, tt_cold 1n #3, tt_cold 10n #1, tt_cold 10n #2, tt_cold 10n #3, ss_cold 1n #1, ss_cold 1n #2, ss_cold 1n #3, ss_cold 10n #1, ss_cold 10n #2, ss_cold 10n #3 |
| 95 C, 32 steps (the bench) | 40 of 42 | 6.8 | ss_cold 1n #1, ss_cold 1n #2 |
| 125 C, 32 steps | 40 of 42 | 5.0 | ss_cold 1n #1, ss_cold 1n #3 |
| 105 C, 32 steps | 34 of 42 | 5.4 | ff_cold 10n #2, ff_hot 1n #3, ff_hot 10n #3, ss_cold 1n #1, ss_cold 1n #2, ss_cold 10n #2, ss_hot 1n #2, ss_hot 10n #2 |
| 95 C, 16 steps | 39 of 42 | 6.1 | tt 10n #2, ff_cold 10n #2, ss_cold 1n #1 |
