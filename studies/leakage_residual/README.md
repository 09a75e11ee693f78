# Leakage at 85 C

The sizing holds the net leakage of the chain and both end nodes at the smallest input (1 nA) to 20 pA at every corner. With the sizes of the sizing report it holds at the four corners at 27 C and below (at most 7.2 pA, at ff, 0 C) and fails at the three corners at 85 C by 34 to 79 pA. This study takes the leakage apart by term and shows that the failure is set by the architecture, not by a size that the engine could change, so the fix goes to review before anything is built.

The figures come from the sizing engine (`python3 terms.py`, seconds, no simulation), whose terms are held to ngspice by the project's hand checks: the chain's leakage with and without the cancellation at ff, 85 C within 4 pA of a simulation, Mc's drain junction and gate current at an idle end within 3 %, and the input device's gate current in its real bias within 35 %. All figures in pA, positive where the conveyors must supply more, at the worst input position. The end-node columns are for one end.

| Corner | Node | Chain gates | Chain junctions | Cancellation | Both end nodes | Net | Mc drain junction | Input gate | Mc gate |
|---|---|---|---|---|---|---|---|---|---|
| tt 27 C | 10 | 19.5 | -0.1 | -23.0 | 1.0 | -2.6 | -0.1 | 1.0 | -0.6 |
| tt 0 C | 10 | 18.5 | 0.0 | -21.8 | 1.6 | -1.7 | 0.0 | 1.1 | -0.4 |
| tt 85 C | 10 | 19.9 | -21.3 | -20.2 | -41.2 | -62.7 | -17.9 | 0.0 | -1.4 |
| ff 0 C | 10 | 52.0 | 0.0 | -59.2 | 0.0 | -7.2 | 0.0 | 1.7 | -2.2 |
| ff 85 C | 11 | 55.2 | -22.9 | -60.3 | -71.2 | -99.2 | -19.4 | -9.5 | -6.3 |
| ss 0 C | 10 | 6.8 | 0.0 | -8.4 | 0.8 | -0.8 | 0.0 | 0.4 | -0.1 |
| ss 85 C | 10 | 7.0 | -19.7 | -5.3 | -35.9 | -54.0 | -16.5 | 0.4 | -0.3 |

The cancellation does its job: at every corner it returns the chain's gate current within a few picoamperes. What remains at 85 C are three currents that flow into the end nodes and the chain, and they all have the same sign.

- Mc's drain is a p+ diffusion at vx in Mc's n-well at vmc, 0.3 V higher. Its junction gives 16 to 19 pA to each end node at 85 C. Mc's width (10.3 um) is set by its offset share and its weak inversion at 10 nA, and this junction grows with the width, because nearly all of it flows at the diffusion's edge along the gate.
- The chain's own junctions, with the well at vx, see only the drop of each node below vx, but at a middle position that is up to 50 mV, and the 36 inner diffusions give about 21 pA.
- The input device of each amplifier gives up to 9.5 pA at ff, 85 C in its real bias.

Moving vmc to 0.3 V below vdd lowers Mc's junction to 11 to 13 pA and leaves the net at -43 to -84 pA (second table of `terms.py`), so the rail alone does not do it. Both tables assume the design's other choices unchanged.

## Options for review

None of these is built. Each changes a cell of the plan, and each needs the same kind of review as the plan.

1. A junction on the dummy's node. Diffusions like Mc's drain and the chain's, at the same reverse bias, on the node `dn` give current there, so the dummy's Mc supplies less and the copies return the chain's tunneling less the junction currents. That tracks temperature and process, but it works only where tunneling exceeds the junctions (ff and tt at 85 C), because the dummy's Mc cannot sink. At ss, 85 C the junctions (about 53 pA) exceed the tunneling (7 pA).
2. An n+ diffusion in the substrate on each end node, sized to draw what the p+ junctions give. It tracks temperature like them but not the split between the two kinds of junction over process.
3. Keep the circuit and let the `transfer` rows decide. The 20 pA bound is the plan's rule for the sizing, and the binding rows are the transfer and line figures. Leakage that enters both ends evenly is a gain error, Io = Ib (I2 - I1) / (I2 + I1 - IL), which is zero at the end positions and largest one node in from them. At -99 pA it is about 4 % of 2 Ib there, above the 3 % peak row, so this option is expected to fail at ff, 85 C.

What the `transfer` rows at 1 nA make of these currents has not been simulated. The position bench that measures them comes with the whole sensor schematic.
