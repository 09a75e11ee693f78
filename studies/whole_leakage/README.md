# Leakage of the whole sensor

`run.py` (about a minute) puts 1 nA on node 10 and on node 20 of the whole sensor's schematic (`views/psd.spice`) at the seven corners, with the cancellation in place and with the two copies taken off the end nodes (their drains on a node held at vx in a copy of the netlist, so that they run as before but return nothing). It prints I1 + I2 - Iin from the two Mc's drain currents, which is the leakage that the normaliser sees, next to the sizing's leakage rule for the same position (`schwerpunkt.sizing.leakage.leakage_at`, the net without its three-sigma spread). A solve with a node outside 0 to vdd, or a regulated end more than 1 mV from vx, is refused; with the spot on node 20, end 1 carries only leakage and its conveyor is idle by design, so that end is not held to vx. Each case is solved at 95 C and followed down to the corner's temperature in 32 steps of the circuit temperature, as the center bench does (the study "Solving the whole sensor at the cold corners"), with ngspice's relative tolerance at 1e-4: at its default of 1e-3 the last point of such a path at tt 27 C (node 10, cancellation off) read 27.2 pA, where a plain operating point read 23.9 pA and both ways read 23.6 pA at 1e-4. The leakage is the difference of two currents near 0.5 nA, and the default tolerance lets node voltages settle anywhere within about 0.5 mV.

The figures are from the run of the commit that added the temperature path to this study (the sizing with the start-up current, as before), in pA. At the six corners that solved before, they are within 1.3 pA of the earlier run's (at most 0.3 pA at tt).

| Corner | Node | Cancellation | Simulated | Sizing |
|---|---|---|---|---|
| tt 27 C | 10 | on | -2.6 | -0.8 |
| tt 27 C | 10 | off | 23.6 | 23.5 |
| tt 27 C | 20 | on | -0.4 | 0.9 |
| tt 27 C | 20 | off | 26.5 | 25.2 |
| tt 0 C | 10 | on | -2.0 | -0.1 |
| tt 0 C | 10 | off | 22.8 | 22.9 |
| tt 0 C | 20 | on | 0.0 | 1.5 |
| tt 0 C | 20 | off | 25.6 | 24.5 |
| tt 85 C | 10 | on | -56.9 | -58.6 |
| tt 85 C | 10 | off | -30.2 | -37.0 |
| tt 85 C | 20 | on | -33.8 | -38.6 |
| tt 85 C | 20 | off | -8.9 | -17.0 |
| ff 0 C | 10 | on | -13.3 | -2.5 |
| ff 0 C | 10 | off | 61.0 | 60.5 |
| ff 0 C | 20 | on | -8.8 | -0.1 |
| ff 0 C | 20 | off | 66.9 | 62.9 |
| ff 85 C | 10 | on | -89.2 | -94.8 |
| ff 85 C | 10 | off | -10.3 | -30.2 |
| ff 85 C | 20 | on | -52.7 | -71.9 |
| ff 85 C | 20 | off | 16.2 | -7.3 |
| ss 0 C | 10 | on | -0.4 | -0.2 |
| ss 0 C | 10 | off | 8.5 | 8.6 |
| ss 0 C | 20 | on | 0.9 | 0.8 |
| ss 0 C | 20 | off | 9.9 | 9.6 |
| ss 85 C | 10 | on | -51.2 | -50.8 |
| ss 85 C | 10 | off | -42.2 | -45.0 |
| ss 85 C | 20 | on | -31.7 | -32.9 |
| ss 85 C | 20 | off | -23.0 | -27.1 |

The sizing's rule follows the schematic within 2 pA at tt 27 C and tt 0 C, within 0.4 pA at ss 0 C, within 5 pA at ff 0 C without the cancellation and at ss 85 C, and within 2 to 8 pA at tt 85 C. The worst agreements are ff 85 C (6 to 24 pA apart, the sizing on the side of more current leaving the chain) and ff 0 C with the cancellation on (9 to 11 pA). The cancellation does what it should at 27 C and below: it takes 23 to 27 pA at tt, 61 to 67 pA at ff, 0 C and 9 to 10 pA at ss, 0 C down to 0 to 13 pA. At 85 C the leakage already leaves the chain without it, and the cancellation takes more out (the listed leakage miss of the sizing).

The earlier run of this study, on the sizing before the start-up path, refused nine solves outside ss, 0 C. On the present sizing a first run refused three, at the three 85 C corners with the spot on node 20 and the cancellation on, and all three came from a swapped check in this script: it held the idle end 1 to vx and let the regulated end 20 go. The script now holds the ends the way round that the benches do, and those three solve. Whether the same swap refused any of the nine earlier solves was not looked at.

Before the temperature path, every solve at ss, 0 C was refused. Before the start-up path they all landed with vx at 0.90 V, both end nodes near 0.03 V and the chain's nodes near 0.87 V. In the one looked at then (node 10, cancellation off), the reference diode carried 35.7 nA of the 100 nA that flows into `iref`, where only gates share the node, so the solution broke Kirchhoff's current law: a non-solution of the kind that the review of the plan found (L3), not a state of the circuit, which the solve checks refuse. Followed down from 95 C, all four cases at ss, 0 C solve and pass the same checks.
