# Conveyor amplifier headroom

The conveyor amplifier is a two-stage amplifier. Its first stage is a five-transistor stage with an nMOS input pair and pMOS current-mirror loads in weak inversion, and its second stage is a pMOS common-source device loaded by an nMOS current sink. The second stage drives the gate of Mc. Because the second stage inverts, the end node goes on the gate of the input device on the mirror's output side (side B) and `vx` on the diode side (side A). When the end node rises, the first-stage output falls, the second-stage pMOS conducts more and Mc's gate rises, so Mc delivers less current.

The first stage carries a fixed current at a fixed output level, so its headroom does not depend on where Mc's gate has to be. The second stage keeps every device saturated from below 0.2 V to above 1.05 V on Mc's gate. At an idle end it pulls Mc's gate to within 16 mV of vdd.

Every bench here has Mc as landed (three series segments of `w=10.22u l=8.365u ng=2`, source and n-well on `vmc` = 1.0 V, drain on the end node), vdd = 1.2 V and `vx` = 0.7 V. The ideal sources are `vdd`, `vmc`, `vx`, the 100 nA reference into the bias diode, and the end node (a voltage source in the open-loop sweep, a current sink in the regulated sweep).

## Devices

| Device | Model | W (um) | L (um) | Fingers | Series | Current | Connection |
|---|---|---|---|---|---|---|---|
| na, nb (input pair) | sg13_lv_nmos | 100 | 10 | 10 | 1 | 100 nA each | bulk at ground, na gate on `vx`, nb gate on the end node |
| pa, pb (loads) | sg13_lv_pmos | 30 | 15 | 3 | 2 (7.5 um each) | 100 nA each | pa diode-connected, bulk at vdd |
| p2 (second stage) | sg13_lv_pmos | 10 | 5 | 1 | 1 | 100 nA | gate on the first-stage output, drain on Mc's gate |
| n2 (second-stage sink) | sg13_lv_nmos | 1 | 10 | 1 | 1 | 100 nA | gate on the bias diode |
| nt1, nt2 (tail) | sg13_lv_nmos | 1 | 10 | 1 | 1 | 100 nA each | two repeated instances, 200 nA in all |
| nr (bias diode) | sg13_lv_nmos | 1 | 10 | 1 | 1 | 100 nA | fed from `iref` |

Every finger is at most 10 um wide and 10 um long. The input pair keeps the landed gate area (1000 um2 against 1014 um2), but at W/L = 10 instead of 40. That raises its VGS by about 30 mV and lowers the tail node, and together with a lower drain voltage it cuts the input's gate current at ff and 85 C from 26 pA to 6 pA. p2 has the current density of the loads (W/L = 2 at 100 nA), so the first-stage output sits at the diode node when the amplifier is balanced. One conveyor's amplifier draws 300 nA from vdd plus its 100 nA reference.

## Results

The scripts were run at the seven corners. In the regulated sweep the end node is held only by the loop while an ideal sink draws 10 nA down to 53 pA from it. The margin of a device is |VDS| - (V_ov + 4 UT) with V_ov = max(0, 2 / (gm/ID) - 2 n UT) and n = 1 + gmb / gm, all at the device's own operating point. For the stacked loads the whole stack's VDS is used with the largest V_ov of its segments. "Needed" is Mc's gate voltage at 10 nA and at 53 pA of channel current (`mc_gate.py`).

| Corner | Tail (V) | Diode node (V) | Needed (V) | Regulated output (V) | Lowest margin up to the needed top (mV) | Lowest margin, whole regulated sweep (mV) | End error at 10 nA, 53 pA (uV) |
|---|---|---|---|---|---|---|---|
| tt 27 C | 0.580 | 0.875 | 0.705 to 0.872 | 0.705 to 0.871 | 184 | 184 | 17, 53 |
| tt 0 C | 0.555 | 0.856 | 0.684 to 0.835 | 0.684 to 0.835 | 200 | 200 | 15, 44 |
| tt 85 C | 0.636 | 0.920 | 0.757 to 0.948 | 0.757 to 0.980 | 117 | 80 | 22, 80 |
| ff 0 C | 0.582 | 0.904 | 0.733 to 0.883 | 0.732 to 0.883 | 180 | 180 | -6, 21 |
| ff 85 C | 0.663 | 0.968 | 0.807 to 0.950 | 0.807 to 1.061 | 85 | -1 (p2) | -15, 55 |
| ss 0 C | 0.528 | 0.810 | 0.637 to 0.789 | 0.637 to 0.788 | 181 | 181 | 24, 56 |
| ss 85 C | 0.609 | 0.874 | 0.710 to 0.914 | 0.710 to 0.929 | 133 | 131 | 35, 97 |

The requirement as stated (every device saturated by 4 UT from Mc's gate at 10 nA to its gate at 53 pA) is met at all seven corners. The end error is the end node's distance from `vx`. It changes by at most 62 uV between 10 nA and 53 pA (ss, 85 C), which is about 0.06 % of span as an end-voltage difference at alpha = 6.

At 85 C the regulated output at 53 pA lies above the needed top, because Mc's drain junction (p+ at 0.7 V in a well at 1.0 V) puts 16 to 19 pA into the end node, and Mc then needs to carry only about 34 pA. At ff and 85 C this moves Mc's gate to 1.061 V, and p2 is left with 139 mV against the 140 mV that it needs. That is the one failing case found (see below).

With the open-loop sweep of the end node, the devices stay saturated for outputs from 0.14 to 0.18 V up to 1.06 to 1.09 V, depending on the corner. The tail device and n2 keep more than 380 mV of margin everywhere.

### Idle end

The end node was set 2 mV and 10 mV above `vx` with the loop open. The currents are those of Mc at that gate voltage, signed positive into the end node.

| Corner | Output at +2 mV, +10 mV (V) | Mc channel (pA) | Mc gate (pA) | Mc drain junction (pA) |
|---|---|---|---|---|
| tt 27 C | 1.190, 1.197 | 0.53 | 1.77 | 0.06 |
| tt 0 C | 1.192, 1.197 | 0.32 | 1.43 | 0.00 |
| tt 85 C | 1.185, 1.196 | 0.61 | 2.60 | 17.5 |
| ff 0 C | 1.193, 1.198 | 1.47 | 5.52 | 0.00 |
| ff 85 C | 1.186, 1.196 | 3.27 | 10.1 | 19.1 |
| ss 0 C | 1.191, 1.197 | 0.06 | 0.37 | 0.00 |
| ss 85 C | 1.184, 1.195 | 0.15 | 0.68 | 16.2 |

The output is above `vmc` + 0.1 V at every corner, but it does not stop below `vmc` + 0.2 V, which equals vdd. We kept it that way because a lower idle gate does not reduce the current into the end node. `mc_gate.py` sweeps Mc's gate with its drain at `vx`. At ff and 85 C it gives channel plus gate current into the end node of 19.4 pA at 1.10 V, 14.9 pA at 1.15 V and 13.1 pA at 1.20 V. The 24 to 31 pA quoted for a gate at vdd is Mc's whole gate current (30.8 pA at ff, 85 C), and only 10.5 pA of it enters through the drain edge. The rest goes to `vmc`.

### Input gate current and mismatch

The input device on the end node draws the following gate current, signed positive into the end node, in regulation at 10 nA and at 53 pA.

| Corner | 10 nA (pA) | 53 pA (pA) |
|---|---|---|
| tt 27 C | -1.15 | -1.16 |
| tt 0 C | -1.17 | -1.17 |
| tt 85 C | -0.30 | -0.33 |
| ff 0 C | -2.24 | -2.27 |
| ff 85 C | 5.92 | 5.72 |
| ss 0 C | -0.44 | -0.44 |
| ss 85 C | -0.39 | -0.40 |

The loads' sigma(VT) referred to the input is sigma_load (gm/ID)_load / (gm/ID)_input. The table below uses gm/ID at 100 nA from `intrinsic_gain.py` (input with its source at 0.58 V).

| Corner | gm/ID input (1/V) | gm/ID load (1/V) | Ratio | Load referred (mV) | Input pair (mV) |
|---|---|---|---|---|---|
| tt 27 C | 32.7 | 26.6 | 0.81 | 0.084 | 0.123 |
| ss 0 C | 35.8 | 28.8 | 0.80 | 0.083 | 0.123 |
| ff 85 C | 27.6 | 22.7 | 0.82 | 0.085 | 0.123 |

The loads have 450 um2 each (sigma(VT) 0.104 mV). At the worst ratio they need at least (2.2 x 0.82 / 0.123)^2 = 214 um2. p2 and n2 reach the input divided by the first-stage gain of about 40, which makes them negligible.

## Equations for the sizing engine

Every node follows from tables of VGS and gm/ID against current density, looked up at the device's own source and bulk voltages. The checks below are at tt, 27 C unless the row says otherwise.

| Quantity | Equation | Predicted | Simulated |
|---|---|---|---|
| Tail node | V_tail = vx - V_GS,n(I_tail / 2, W/L_in, V_SB = V_tail), iterated from V_SB = 0.6 V | 0.581 V (V_GS = 0.119 V) | 0.580 V |
| Diode node | V_da = vdd - V_SG,p(I_tail / 2, W/L_load) | 0.878 V | 0.875 V |
| First-stage output | V_first = V_da when I_2 / (W/L)_2 = (I_tail / 2) / (W/L)_load | 0.878 V | within 3 mV of the diode node |
| Input margin | V_da - V_tail - V_ov,in - 4 UT | 194 mV | 187 mV |
| Output low end | V_out,min = V_ov,n2 + 4 UT (gm/ID 17.5, n = 1.14) | 0.158 V | 0.153 V |
| Output high end | V_out,max = vdd - V_ov,p2 - 4 UT (gm/ID 26.5, n = 1.19) | 1.083 V | 1.079 V |
| Needed low end | V_G,Mc = vmc - V_SG,Mc(10 nA) with V_SG,Mc = 0.296 V | 0.704 V | 0.705 V |
| Needed high end | V_G,Mc where Mc's channel, gate and junction current plus the input's gate current equal I_min (53 pA) | 1.061 V at ff, 85 C | 1.061 V |
| Idle output | vdd - I_n2 / g_ds,p2(triode), taken as vdd | 1.200 V | 1.190 V |

The engine should check the second stage at the needed high end with the leakage subtracted, since that is where p2 has the least room. There is no clamp, so no clamp level is predicted.

The end error follows from the overall gain A = A1 A2, with A1 close to (gm/gds)_in (about 40 for the input pair in this bias) and A2 = gm_p2 / (g_ds,p2 + g_ds,n2). Over the 0.166 V of output range at tt, 27 C the simulated end node moves by 35 uV, so A is about 4700.

## Options that were rejected

The five-transistor stage alone, with the landed input pair (201.39 by 5.035 um, 21 fingers) and 10 by 2 um loads, fails for two reasons. Its output range with the input pair saturated does not reach Mc's gate at 10 nA, because side B's VDS then falls to the tail voltage plus less than 4 UT. The margins are -3 mV (tt, 27 C), -33 mV (tt, 85 C), -14 mV (ff, 85 C), -3 mV (ss, 0 C) and -48 mV (ss, 85 C). At ff and 85 C with the junction leakage the output has to reach 1.159 V at 53 pA, where the output load has -94 mV. The stage also has too little gain, because the input pair's gm/gds is only 30 to 40 at L = 5 um in this bias (`intrinsic_gain.py`). The end error at 10 nA is -5.3 to -9.7 mV, and the difference between 10 nA and 53 pA is 4.2 to 10.4 mV, which as an end-voltage difference is 6 to 11 % of span. At ff and 85 C the 53 pA end even sits 16.6 mV above `vx`, because the input's gate current and Mc's junction leave Mc almost off. Making the input pair longer or narrower fixes the headroom but not the gain (gm/gds of 81 at W = 50 um, L = 20 um). The 10 by 2 um loads are in weak inversion at 100 nA (gm/ID of 29.5, not moderate inversion), so their mismatch reaches the input at 0.9 of its size, which would need about 255 um2 per load. Its input gate current at ff and 85 C was 26 pA into the end node, with the input drain at 1.0 V.

A clamp on the five-transistor stage (option b) was not built. It cannot mend the range or the gain, and the idle figures above show that it would not reduce the current into the end node either.

## Failing case and what was not run

With the real Mc junction leakage at ff and 85 C, the regulated output at 53 pA is 1.061 V, and p2 misses its 4 UT margin by 1 mV there. A wider p2 (20 by 5 um) was tried. It moved the input offset by -0.4 to -0.8 mV and still missed by 2 mV, because the output rose to 1.070 V. The leakage case also matters for the net budget. At an idle end at ff and 85 C, Mc alone puts 3.3 + 10.1 + 19.1 = 32.4 pA into the end node, above the 20 pA that the whole chain and both end nodes may leak. Its drain junction is the largest part, because Mc's n-well sits 0.3 V above the end node.

These were not run:

- The AC check of the conveyor loop. The loop now has three gain stages (the first stage, p2, and Mc into the end node), so it needs a compensation that has not been designed, for example a `cap_cmim` from Mc's gate to the first-stage output.
- Monte Carlo. The mismatch figures come from the Pelgrom coefficients and gm/ID.
- The input gate current at an idle end (only in regulation).
- A clamp circuit.

## Scripts

Every script runs ngspice in batch mode with one thread, in folders of its own under `/tmp/amplifier`. PDK must be ihp-sg13g2.

    PDK=ihp-sg13g2 python3 mc_gate.py
    PDK=ihp-sg13g2 python3 amplifier.py
    PDK=ihp-sg13g2 python3 amplifier.py --stages 1 --input-w 201.39 --input-l 5.035 --input-fingers 21 --load-w 10 --load-l 2 --load-fingers 1 --load-series 1
    PDK=ihp-sg13g2 python3 intrinsic_gain.py

| Script | What it gives | Time |
|---|---|---|
| `spice.py` | Corners, the Mc netlist, and the batch runner | |
| `mc_gate.py` | Mc's gate voltage at 10 nA and 53 pA, and its channel, gate and junction current into the end node with its gate at 1.10, 1.15 and 1.20 V | 2 s |
| `amplifier.py` | The open-loop sweep (output range, idle end) and the regulated sweep (margins, end error, input gate current) of one design at seven corners. The defaults are the recommended design | 15 s |
| `intrinsic_gain.py` | VGS, gm/ID and gm/gds at 100 nA of the candidate devices at tt, 27 C, ss, 0 C and ff, 85 C | 7 s |
