# Weight of Mc's drain segment

Mc's drain on the end node is drawn as a narrow segment, so that its p+ edge, which leaks about 1.6 pA per um at 85 C, is short. In weak inversion a segment weighs in the stack's current, and so in its mismatch, by its share of the stack's L/W, but only while its threshold is the stack's. At the kit's least length it is not.

`run.py` sets Mc's stack as drawn (three segments of 10.31/8.435 um, ng=2, source and bulk on vmc at 1.0 V, drain at 0.7 V) beside the same stack with a segment in front of its drain, both at one gate voltage near 10 nA, and prints how much current the segment takes away (`python3 run.py`, a few seconds).

| Segment W / L (um) | tt 27 C, gate 0.7 V | ss 0 C, gate 0.65 V | ff 85 C, gate 0.8 V |
|---|---|---|---|
| 2.6 / 0.13 | 6.7 % of 11.70 nA | 25.2 % of 6.68 nA | 1.8 % of 11.77 nA |
| 5 / 0.13 | 3.2 % of 11.70 nA | 14.3 % of 6.68 nA | 0.7 % of 11.77 nA |
| 10 / 0.13 | 1.3 % of 11.70 nA | 7.1 % of 6.68 nA | 0.1 % of 11.77 nA |
| 5 / 0.3 | 5.0 % of 11.70 nA | 6.3 % of 6.68 nA | 3.7 % of 11.77 nA |
| 5 / 0.5 | 6.3 % of 11.70 nA | 6.9 % of 6.68 nA | 5.4 % of 11.77 nA |
| 10 / 0.5 | 3.1 % of 11.70 nA | 3.4 % of 6.68 nA | 2.5 % of 11.77 nA |
| 3 / 1 | 14.5 % of 11.70 nA | 15.1 % of 6.68 nA | 13.6 % of 11.77 nA |
| 5 / 1 | 9.4 % of 11.70 nA | 9.8 % of 6.68 nA | 8.9 % of 11.77 nA |

By its L/W the plan's 2.5 by 0.13 um segment would weigh about 2 %. At ss, 0 C it takes 25 %, so its own sigma of VT (about 3.8 mV) would reach Mc at a quarter of its size, about 0.95 mV against Mc's own 0.14 mV, and the Mc pair alone would give about 1 % of span at one sigma. At 0.3 um the weight stays between 3.7 and 6.3 % over the three corners, close to what L/W gives, so the sizing draws the segment 0.3 um long and as wide as puts its L/W share at 2.5 % (4.77 um for the default Mc), and counts its sigma at 2.6 times that share. Its edge is then 4.77 um, about half of Mc's former drain.

The current taken away is used here as the weight. It is the segment's share of the stack's drive, which is what multiplies its threshold's mismatch; that step was reasoned, not simulated with mismatch. The other four corners were not run.
