# Crossings

The specification's corners take process and temperature one pair at a time and the supply at 1.2 V. Before the corners count as closed, the shortest bench of each block runs once, outside CI, where the ranges cross: slow and cold, fast and hot at low supply, and the skewed processes. The shortest bench that exists today is the operating point of the sensor's core (`make opcheck`): the chain, both conveyors and the normalizer, with ideal references where the bias cell will sit, and the whole input on node 5. The whole sensor's bench follows with the cell `psd`.

`run.py` (about 10 s) runs it at seven crossings for 1 nA and 10 nA. The supply and vmc move together (vmc stays 0.2 V below vdd), and vx stays at 0.7 V. The figures below are from the run of the commit that added this folder.

| Crossing | Input | End 1 - vx (uV) | End 2 - vx (uV) | Mc 1 over its ideal share | Mc 2 over its ideal share | Output error (% of 2 Ib) |
|---|---|---|---|---|---|---|
| ss, 0 C | 1 nA | -18.1 | -16.5 | 1.005 | 1.018 | 0.59 |
| ss, 0 C | 10 nA | -20.7 | -19.1 | 1.002 | 1.007 | -0.67 |
| ff, 85 C, 1.08 V | 1 nA | -44.3 | -39.8 | 1.005 | 1.033 | 1.59 |
| ff, 85 C, 1.08 V | 10 nA | -51.2 | -47.3 | 1.008 | 1.033 | 1.01 |
| ss, 0 C, 1.08 V | 1 nA | -21.5 | -19.8 | 1.006 | 1.019 | 0.60 |
| ss, 0 C, 1.08 V | 10 nA | -24.8 | -22.9 | 1.002 | 1.007 | -0.67 |
| sf, 27 C | 1 nA | -36.4 | -34.5 | 1.021 | 1.076 | 1.38 |
| sf, 27 C | 10 nA | -39.6 | -37.7 | 1.006 | 1.024 | -0.25 |
| fs, 27 C | 1 nA | 0.9 | 2.7 | 1.010 | 1.035 | 1.07 |
| fs, 27 C | 10 nA | -2.4 | -0.6 | 1.003 | 1.011 | -0.22 |
| sf, 85 C | 1 nA | -38.0 | -34.4 | 0.985 | 0.957 | -0.06 |
| sf, 85 C | 10 nA | -43.5 | -40.4 | 1.003 | 1.014 | -0.02 |
| fs, 0 C | 1 nA | -2.1 | -0.7 | 1.010 | 1.035 | 1.01 |
| fs, 0 C | 10 nA | -4.7 | -3.2 | 1.003 | 1.011 | -0.40 |

The core holds both ends within 52 uV of vx and splits the input within 8 % of its ideal share at every crossing, so no block stops working there. The output error is for one position, so it says nothing about the `transfer` rows, which need all 20. Passives against transistors has no case yet, because the core has no resistor or capacitor. Not run: the whole sensor, the bias cell, and the cancellation cell at the crossings.
