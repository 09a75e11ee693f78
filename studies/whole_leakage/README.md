# Leakage of the whole sensor

`run.py` (about a minute) puts 1 nA on node 10 and on node 20 of the whole sensor's schematic (`views/psd.spice`) at the seven corners, with the cancellation in place and with the two copies taken off the end nodes (their drains on a node held at vx in a copy of the netlist, so that they run as before but return nothing). It prints I1 + I2 - Iin from the two Mc's drain currents, which is the leakage that the normaliser sees, next to the sizing's leakage rule for the same position (`schwerpunkt.sizing.leakage.leakage_at`, the net without its three-sigma spread). A solve with a node outside 0 to vdd, or a regulated end more than 1 mV from vx, is refused. Each solve goes straight to source stepping, as the benches do.

The figures are from the run of the commit that added this folder, in pA.

| Corner | Node | Cancellation | Simulated | Sizing |
|---|---|---|---|---|
| tt 27 C | 10 | on | -5.2 | -2.6 |
| tt 27 C | 10 | off | 19.2 | 20.5 |
| tt 27 C | 20 | on | -2.4 | -0.3 |
| tt 27 C | 20 | off | 22.6 | 22.7 |
| tt 0 C | 10 | on | refused | -1.7 |
| tt 0 C | 10 | off | 18.8 | 20.1 |
| tt 0 C | 20 | on | -1.8 | 0.4 |
| tt 0 C | 20 | off | 21.9 | 22.2 |
| tt 85 C | 10 | on | -63.5 | -62.7 |
| tt 85 C | 10 | off | -38.4 | -42.5 |
| tt 85 C | 20 | on | refused | -39.4 |
| tt 85 C | 20 | off | -12.5 | -19.2 |
| ff 0 C | 10 | on | refused | -7.2 |
| ff 0 C | 10 | off | 49.5 | 52.0 |
| ff 0 C | 20 | on | -13.6 | -3.7 |
| ff 0 C | 20 | off | 57.1 | 55.5 |
| ff 85 C | 10 | on | refused | -99.2 |
| ff 85 C | 10 | off | -25.3 | -38.9 |
| ff 85 C | 20 | on | refused | -71.8 |
| ff 85 C | 20 | off | 8.0 | -11.4 |
| ss 0 C | both | both | refused | |
| ss 85 C | both | both | refused | |

Where the sensor solves, the sizing's rule follows the schematic: within 4 pA at 27 C and below with the cancellation off, and within 1 pA at tt, 85 C with it on. The worst agreements are ff, 85 C without the cancellation (13 to 19 pA apart) and ff, 0 C at node 20 with it (10 pA). The cancellation does what it should at 27 C and below: it takes 19 to 23 pA at tt and 50 to 57 pA at ff, 0 C down to a few picoamperes.

More solves are refused with the cancellation in place than without it, as the review of the plan found (R4: the dummy's tunneling from vg feeds the chain-off state). At ss, 0 C every solve lands with vx at 0.90 V, both end nodes near 0.03 V and the chain's nodes near 0.87 V. In the one looked at (node 10, cancellation off), the reference diode carries 35.7 nA of the 100 nA that flows into `iref`, where only gates share the node, so the solution breaks Kirchhoff's current law. It is a non-solution of the kind that the review of the plan found (L3), not a state of the circuit, and the solve checks refuse it.
