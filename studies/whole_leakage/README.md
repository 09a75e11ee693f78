# Leakage of the whole sensor

`run.py` (about a minute) puts 1 nA on node 10 and on node 20 of the whole sensor's schematic (`views/psd.spice`) at the seven corners, with the cancellation in place and with the two copies taken off the end nodes (their drains on a node held at vx in a copy of the netlist, so that they run as before but return nothing). It prints I1 + I2 - Iin from the two Mc's drain currents, which is the leakage that the normaliser sees, next to the sizing's leakage rule for the same position (`schwerpunkt.sizing.leakage.leakage_at`, the net without its three-sigma spread). A solve with a node outside 0 to vdd, or a regulated end more than 1 mV from vx, is refused; with the spot on node 20, end 1 carries only leakage and its conveyor is idle by design, so that end is not held to vx. Each solve tries gmin stepping, then source stepping, as the benches do.

The figures are from the run of the commit that gave the vg loop its start-up path (the sizing with the start-up current), in pA.

| Corner | Node | Cancellation | Simulated | Sizing |
|---|---|---|---|---|
| tt 27 C | 10 | on | -2.6 | -0.8 |
| tt 27 C | 10 | off | 23.9 | 23.5 |
| tt 27 C | 20 | on | -0.3 | 0.9 |
| tt 27 C | 20 | off | 26.6 | 25.2 |
| tt 0 C | 10 | on | -2.1 | -0.1 |
| tt 0 C | 10 | off | 22.9 | 22.9 |
| tt 0 C | 20 | on | 0.0 | 1.5 |
| tt 0 C | 20 | off | 25.6 | 24.5 |
| tt 85 C | 10 | on | -57.0 | -58.6 |
| tt 85 C | 10 | off | -30.2 | -37.0 |
| tt 85 C | 20 | on | -33.9 | -38.6 |
| tt 85 C | 20 | off | -8.9 | -17.0 |
| ff 0 C | 10 | on | -13.1 | -2.5 |
| ff 0 C | 10 | off | 61.0 | 60.5 |
| ff 0 C | 20 | on | -8.1 | -0.1 |
| ff 0 C | 20 | off | 67.7 | 62.9 |
| ff 85 C | 10 | on | -87.9 | -94.8 |
| ff 85 C | 10 | off | -10.3 | -30.2 |
| ff 85 C | 20 | on | -52.7 | -71.9 |
| ff 85 C | 20 | off | 16.2 | -7.3 |
| ss 0 C | 10 | on | refused | -0.2 |
| ss 0 C | 10 | off | refused | 8.6 |
| ss 0 C | 20 | on | refused | 0.8 |
| ss 0 C | 20 | off | refused | 9.6 |
| ss 85 C | 10 | on | -51.3 | -50.8 |
| ss 85 C | 10 | off | -42.1 | -45.0 |
| ss 85 C | 20 | on | -31.7 | -32.9 |
| ss 85 C | 20 | off | -23.0 | -27.1 |

Where the sensor solves, the sizing's rule follows the schematic within 2 pA at tt 27 C and tt 0 C, within 5 pA at ff 0 C without the cancellation and at ss 85 C, and within 2 to 8 pA at tt 85 C. The worst agreements are ff 85 C (7 to 24 pA apart, the sizing on the side of more current leaving the chain) and ff 0 C with the cancellation on (8 to 11 pA). The cancellation does what it should at 27 C and below: it takes 23 to 27 pA at tt and 61 to 68 pA at ff, 0 C down to 0 to 13 pA. At 85 C the leakage already leaves the chain without it, and the cancellation takes more out (the listed leakage miss of the sizing).

The earlier run of this study, on the sizing before the start-up path, refused nine solves outside ss, 0 C. On the present sizing a first run refused three, at the three 85 C corners with the spot on node 20 and the cancellation on, and all three came from a swapped check in this script: it held the idle end 1 to vx and let the regulated end 20 go. The script now holds the ends the way round that the benches do, and those three solve. Whether the same swap refused any of the nine earlier solves was not looked at.

At ss, 0 C every solve is still refused. Before the start-up path they all landed with vx at 0.90 V, both end nodes near 0.03 V and the chain's nodes near 0.87 V. In the one looked at then (node 10, cancellation off), the reference diode carried 35.7 nA of the 100 nA that flows into `iref`, where only gates share the node, so the solution broke Kirchhoff's current law. It is a non-solution of the kind that the review of the plan found (L3), not a state of the circuit, and the solve checks refuse it. The position and center benches find no operating point at ss, 0 C either.
