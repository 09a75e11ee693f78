# Precision servo of the end conveyors

The servo holds end 2 of the chain at the voltage of end 1. It compares the two ends with a large pMOS pair, amplifies the difference about seven times into diode loads, and integrates it with a small pMOS transconductor on a 5 pF `cap_cmim`. A pMOS follower carries the integrator's voltage onto one gate of the trim pair in conveyor 2's loads, and a matched follower carries the trim reference onto the other gate. An idle detector on both Mc gates opens a switch between the transconductor and the capacitor while either end is idle, so the integrator holds its charge.

Everything here was run on the schematic with the kit's ngspice models, on the bench described below. The scripts are in this folder and write their runs under `/tmp/servo/`.

## Circuit

| Block | Devices (W/L in um, stacks as segments in series) | Current |
|---|---|---|
| Bias line | `nbs` nMOS 1/50 (5 x 1/10) from `vbn`, `pbs` pMOS diode 2/10 | 20 nA |
| Preamplifier pair | `pin1`, `pin2` pMOS 40/10 ng=4, own n-well on the common source `s1`, gates on end 1 and end 2 | 20 nA each |
| Preamplifier tail | `pt1` pMOS 4/10 ng=2 | 40 nA |
| Preamplifier loads | `nl1`, `nl2` nMOS diodes 0.2/400 (40 x 0.2/10) | 20 nA each |
| Transconductor pair | `pg1`, `pg2` pMOS 0.5/100 (10 x 0.5/10), own n-well on `s2`, gates on `o1` and `o2` | 0.26 to 0.36 nA each |
| Transconductor tail | `pt2` pMOS 0.5/100 (10 x 0.5/10) | 0.5 to 0.7 nA |
| Mirror | `nm1`, `nm2` nMOS 0.15/200 (20 x 0.15/10), gates fed by the helper `nhelp` 0.15/20 with its sink `nhelpb` 0.15/50 | |
| Hold switch | `psw` pMOS 1/1 between the mirror output `gout` and the integrator `vint` | |
| Integrator | `cint` `cap_cmim` 57.7 x 57.7 um, 5 pF | |
| Upper clamp | `pclamp` pMOS 0.15/100 (10 x 0.15/10) from `vint` to ground, gate on `vhi` | |
| Trim reference chain | `pref` pMOS 0.5/10, nMOS diodes `nref3` 0.15/10, `nref2` 0.15/10, `nref1` 0.15/100 giving `vhi`, `vref`, `vlow` | 5 to 7 nA |
| Followers | `pfo` (gate `vint`) and `pfr` (gate `vref`) pMOS 1/2 with wells on their sources, sources `pfs`, `pfrs` pMOS 0.5/10 | 5 to 7 nA each |
| Idle detector | `nda` nMOS 4/2 on `vmc`, `ndb` and `ndc` nMOS 1/2 on the two Mc gates, tail `ndt` 1/200, pMOS mirror `pda`, `pdb` 1/5 | 5 nA |
| Hold driver | `pinv` pMOS 1/1 (gate `run`), sink `ninv` nMOS 0.15/50 | 0.3 nA |
| Trim pair (in conveyor 2) | `tra` (gate `vtr`) on `da`, `trb` (gate `vtrim`) on `db`, nMOS 0.3/250 (25 x 0.3/10), tail `ttail` nMOS 1/70 (7 x 1/10) | 14 nA |

The trim tail is 14 nA rather than 10 nA to widen the range. With the trim gate driven directly (`python3 characterise.py tt27 trim`, 10 nA on node 10) the trim pair alone swings end 2 minus end 1 from -7.4 mV to +7.3 mV at tt 27 C.

### Ports of `servo`

| Port | Function |
|---|---|
| `end1`, `end2` | The two chain ends (inputs of the pMOS pair) |
| `gate1`, `gate2` | The two Mc gates (detector inputs) |
| `vmc` | The Mc source rail, the detector's reference |
| `vbn` | Gate of the 100 nA nMOS reference diode |
| `vtrim` | Servo output, to the gate of `trb` |
| `vtr` | Trim reference, to the gate of `tra` |
| `vdd` | Supply (the bench feeds it from its own source to measure the servo's current) |

### Why it is built this way

The preamplifier is symmetric, with a diode load on each side, so there is no mirror in the first stage and its two drains sit at the same voltage by construction. Its gain is the ratio of the weak-inversion pair's gm to the strong-inversion loads' gm, 7.3 at tt 27 C (`characterise.py`). Load mismatch therefore reaches the input divided by that gain.

The transconductor's mirror is where the offset came from. Three effects were found in turn on this bench, and each is fixed in the circuit above:

- The trim gates tunnel about 0.12 nA at tt 27 C (75 um2 of nMOS gate at 0.38 V). Hung directly on the integrator, that current needed 1.9 mV between the ends. The trim gates now hang on the two pMOS followers, whose own gates are 2 um2.
- The mirror's gates tunnel 15 to 20 pA out of the diode node, which with a stage Gm near 9 nS is about 2 mV at the stage's input and 0.18 to 0.31 mV at the ends. The helper follower `nhelp` now feeds the mirror gates, so the diode node carries only its tiny gate.
- An nMOS clamp on the integrator (2/2 um) leaked 35 pA at ff 85 C with 0.17 V of reverse gate drive and moved the ends by about 0.65 mV. The lower edge of the integrator is now the mirror's own rail (about 0.1 V), and only a long pMOS clamp remains at the top.

A cascode on the transconductor's mirror was also tried. It balanced the mirror drains to 2 mV but added gate area on the diode node and made the offset worse (-307 uV against -181 uV at tt 27 C), so it was dropped.

## The bench

`bench.py` writes the deck. It holds the chain of 19 pMOS 4.275/4.47 um (well at `vx`, common gate `vg`), the diode-connected replica with its source at `vx`, two follower conveyors rebiased to 50 nA per branch (nMOS pair 100/10 ng=10, pMOS loads 10/5, 1:1 output mirrors, cascode 4/10, follower 20/1 ng=2 with its well on its source, 100 nA pull-up from `vpu`, 10 pF `cap_cmim` with a 1.5 MOhm `rhigh`), Mc as a 2.5/0.13 drain segment on the end node followed by three segments of 10.31/8.435 ng=2 on `vmc`, the servo and the trim pair. The cascode bias (`vcas`, 0.49 V at tt 27 C) and the pull-up reference come from transistors fed by the reference diode.

Ideal elements on the bench:

| Element | Value |
|---|---|
| `Vdd`, `Vdds` | 1.2 V (`Vdds` feeds the servo alone) |
| `Vx` | 0.7 V |
| `Vmc` | 1.0 V |
| `Vpu` | 1.1 V, the pull-up rail |
| `Iref` | 100 nA into the nMOS diode `nref` 1/10 |
| `Iin1` to `Iin20` | the input currents |
| `Isink` | the replica sink, 6 times the total input plus 1 nA |
| `Vofs` | 0 V in series with the servo's end-2 input, used by the trim-range and offset runs |
| `Vbreak`, `Iinj` | 0 V in series with the trim gate, and the AC injection of the loop-gain run |
| `Vm1`, `Vm2` | 0 V ammeters in the Mc sources |
| `Vstart` | 0 V from `vint` to `vref` inside the subcircuit, first solve only |

The replica sink is a fixed current rather than a copy of I1 + I2. At DC the two are equal (up to the end leakage), and the transient keeps the total input constant, so the fixed sink was used to keep the solves away from the chain-off state, which the copy made Newton land on.

Every solve is done twice. The first solve holds the integrator at the trim reference (`Vstart` inside the subcircuit) with the loop open, and its node voltages become the `.nodeset` of the closed solve (`bench.start_point`). Options are `gmin=1e-15 abstol=1e-13`.

## Results

### Systematic end difference

End 2 minus end 1 in uV, no mismatch, `cpd` 0 (`python3 corners.py`, one worker per run with `WORKERS=1`):

| Corner | 1 nA on node 19 | 1 nA on node 2 | 10.56 nA on node 2 | 10.56 nA on node 19 | Servo current (nA) |
|---|---|---|---|---|---|
| tt 27 C | 19.6 | 21.3 | 21.2 | 19.5 | 88.4 |
| tt 0 C | 21.4 | 22.8 | 22.7 | 21.4 | 87.6 |
| tt 85 C | -130.6 | -125.9 | -126.4 | -130.4 | 89.9 |
| ff 0 C | -5.0 | -3.6 | -3.6 | -5.0 | 95.8 |
| ff 85 C | -111.8 | -104.6 | -105.5 | -110.9 | 94.7 |
| ss 0 C | 35.5 | 36.4 | 37.4 | 34.5 | 82.0 |
| ss 85 C | -83.6 | -79.8 | -80.2 | -83.8 | 85.3 |

The difference stays within 0.04 mV at 0 C and 27 C and reaches -0.13 mV at 85 C. The 85 C residual was not traced to one device. Candidates are the junctions and gates on `gout` and `vint` (switch, clamp, follower gate) against a transconductor current of 0.3 nA.

### Mismatch

40 samples at tt 27 C with `mos_tt_mismatch` and `.option seed=1` to `seed=40`, mismatch on every device of both conveyors, the bias, the trim pair and the servo (the chain and the replica have `mm_ok=0`). The input is 1 nA split between nodes 10 and 11 (`WORKERS=2 python3 mismatch.py 1 40`).

| Figure | Value |
|---|---|
| End 2 minus end 1, mean | +51.4 uV |
| End 2 minus end 1, sigma | 206.6 uV (budget 280 uV) |
| End 1 minus `vx`, sigma (conveyor 1's own offset) | 1.40 mV |
| Integrator voltage over the samples | 0.366 to 0.686 V |
| Samples out of trim range | none |

All 40 samples solved. The integrator stayed inside the window where the trim still tracks at tt 27 C (0.28 to 0.78 V, below).

### Trim gain and range

The range run adds an offset to the servo input (`Vofs`) with 10 nA split as a single spot on node 10, so the loop holds end 2 minus end 1 at that offset until the trim runs out (`python3 trim_range.py tt27`, and the same with `ss0`, `ff85`). The trim gain is the change of end 2 minus end 1 per volt on `vtrim` near the middle.

| Corner | Trim gain | Range held within 0.25 mV | Integrator over that range |
|---|---|---|---|
| tt 27 C | -0.036 | -7.0 to +7.3 mV | 0.80 to 0.14 V |
| ss 0 C | -0.035 | -4.9 to +6.8 mV | 0.93 to 0.19 V |
| ff 85 C | -0.033 | -4.6 to +5.9 mV | 0.49 to 0.16 V |

"Held" means within 0.25 mV of the offset plus the corner's systematic difference. Four sigma of the conveyors' difference at 0 C is 6.1 mV. The range meets it at tt 27 C only. At ss 0 C the negative side stops at 4.9 mV (3.2 sigma), where the follower onto `trb` reaches vdd. At ff 85 C the negative side stops at 4.6 mV, where the upper clamp takes over, and the positive side at 5.9 mV, where the transconductor's mirror reaches its rail. At ss 0 C the trim reference `vtr` sits at 1.10 V, because the reference chain and the follower's VSG both rise at the slow corner. A trim pair of lower VGS (wider or shorter `tra` and `trb`) would lower that level, at the cost of trim gain, and was not tried.

The upper clamp `pclamp` conducts once `vint` passes `vhi` (0.47 V at ff 85 C, 0.79 V at tt 27 C, 1.06 V at ss 0 C) by its own VSG. It sets the negative edge of the window at ff 85 C and lies at or beyond the transconductor's own upper rail elsewhere. The lower edge is the mirror's rail at about 0.1 V. Both edges track the trim window only roughly over the corners, and a clamp nearer the window would leak into the integrator in normal operation (see above). The clamp carried less than 1 pA at the operating points of the headroom runs.

### Servo loop

Loop broken at the servo output (between `vtrim` and the `trb` gate), double injection, `cpd` 0 (`WORKERS=3 python3 loop_gain.py tt27,ss0,ff85 1n_on_19,10n_on_2`):

| Corner | Input | Crossover (Hz) | Phase margin (deg) | Gain margin (dB) | Loop gain at 1 mHz (dB) |
|---|---|---|---|---|---|
| tt 27 C | 1 nA on node 19 | 67.2 | 89.9 | 32.4 | 37.6 |
| tt 27 C | 10.56 nA on node 2 | 67.3 | 90.2 | 37.6 | 37.4 |
| ss 0 C | 1 nA on node 19 | 68.0 | 89.3 | 31.8 | 40.8 |
| ss 0 C | 10.56 nA on node 2 | 67.9 | 89.6 | 36.4 | 40.6 |
| ff 85 C | 1 nA on node 19 | 51.6 | 91.3 | 37.2 | 31.2 |
| ff 85 C | 10.56 nA on node 2 | 52.1 | 92.2 | no -180 degree crossing | 30.9 |

The crossover stays below the 74 Hz target. The DC loop gain is only 31 to 41 dB, because the transconductor's output resistance is set by the leakage on `gout` and `vint`. In the trim-range runs a trim of 3 mV left 31 to 51 uV of error at tt 27 C, 24 to 33 uV at ss 0 C and 70 to 114 uV at ff 85 C, and that error is part of the mismatch sigma above. The fast loops were not re-run with the servo in place, and `cpd` of 1 pF was not run for the servo loop.

### Transient with an idle end

tt 27 C, 1 pF on every node, 10 nA on node 1 for 10 ms, then on node 10. The integrator starts at its trimmed value for the node-10 spot (`python3 transient.py tt27 30e-3`, and `python3 transient.py tt27 30e-3 -200e-6` for a servo offset of -0.2 mV, which favours an idle conveyor 2).

| Case | End difference at the end of the idle | `vint` during the idle | Hold | Peak after the move | Within 50 uV (of the applied offset in the second case) after the move |
|---|---|---|---|---|---|
| Nominal | +23 uV | 0.5452 to 0.5487 V | never asserted | 11.2 mV | 4.81 ms |
| Servo offset -0.2 mV | -175 uV | 0.5506 to 0.5547 V | never asserted | 12.5 mV | 5.23 ms |

In both runs conveyor 2 did not go idle. The servo keeps end 2 within its own offset of end 1, and Mc2's gate stayed at 0.87 to 0.91 V, well below the detector's threshold, so Mc2 kept sourcing a small current. We take that current to be the leakage out of end 2 (the gates of the conveyor's nMOS pair and of the servo's pMOS pair), which was not measured separately. The integrator moved by 3.5 and 4.1 mV in the 10 ms. A run with -2 mV of servo offset, meant to force the idle, failed to reach a consistent initial state and was not completed, so the hold is shown only by the detector run below.

### Idle detector

The detector alone, one gate swept, the other at 0.85 V (`python3 detector.py tt27,ss0,ff85`):

| Corner | Gate voltage at which `hold` passes 0.6 V |
|---|---|
| tt 27 C | 1.058 V |
| ss 0 C | 1.058 V |
| ff 85 C | 1.060 V |

An idle Mc gate goes to about 1.1 V (the pull-up rail). The highest active gate seen on the bench was 1.028 V (ff 85 C, 53 pA at end 1), only 30 mV below the threshold, where the detector's input `ndb` already carried 1.35 nA of its 5 nA tail.

### Headroom and supply

Saturation margin is |VDS| - (V_ov + 4 UT) with V_ov = max(0, 2 ID/gm - 2 n UT) and n = 1.3, taken on the source-side segment of each stack at the closed-loop operating point (`python3 headroom.py ss0 10n_on_19`, `python3 headroom.py ff85 1n_on_19`). Diodes and the switches of the hold path are left out.

| Device | ss 0 C (mV) | ff 85 C (mV) |
|---|---|---|
| `pin1`, `pin2` | 201 | 109 |
| `pt1` | 74 | 221 |
| `pg1`, `pg2` | 424, 287 | 507, 326 |
| `pt2` | **-32** | 208 |
| `nm1`, `nm2` | 435, 572 | **-8**, 174 |
| `nhelp` | 812 | 951 |
| `nhelpb` | 106 | **-232** |
| `pfo`, `pfr` | 946, 955 | 391, 389 |
| `pfs`, `pfrs` | 50, 40 | 542, 544 |
| `pref` | 28 | 587 |
| `nbs` | 627 | 735 |
| `nda` | **-24** | **-41** |
| `ndt` | 603 | 728 |
| `pclamp` | 610 | 226 |
| `tra`, `trb` | **-71**, **-55** | 384, 376 |
| `ttail` | 378 | **-30** |

Six devices are short of margin. At ss 0 C the transconductor tail `pt2` has 98 mV of VDS, because the preamplifier outputs sit at 0.72 V, and the trim pair has 0.28 V of VDS against its strong-inversion overdrive, because `vtr` is 1.10 V. At ff 85 C `nm1` has 170 mV of VDS with its gate at 71 mV (the mirror sits close to its zero-drive current), the helper's sink `nhelpb` is in triode (it only sets the helper's current), and `ttail` has 185 mV. The detector's reference device `nda` has 70 to 82 mV of VDS at both corners, which moves its threshold but not its function. None of these stopped the loop from holding the ends in the runs above.

The servo with its references draws 82.0 nA (ss 0 C) to 95.8 nA (ff 0 C) from `Vdds`. The trim tail adds 14 nA, drawn through conveyor 2's loads, so the total is at most 110 nA against the 150 nA allowed.

## Not run

Mismatch at corners other than tt 27 C, the fast loops' margins with this servo on the end nodes, the servo loop with `cpd` of 1 pF, transients at ss and ff, an idle that actually asserts the hold, and the resistor and capacitor corners.

## Scripts

| Script | Purpose |
|---|---|
| `bench.py` | The deck, the two-pass solve and the run helper |
| `characterise.py` | Open-loop trim curve and preamplifier gain (`python3 characterise.py tt27 trim`, `... gain`) |
| `corners.py` | Systematic end difference at seven corners |
| `mismatch.py` | Mismatch samples |
| `trim_range.py` | Trim range with the loop closed |
| `loop_gain.py` | Servo loop gain by double injection |
| `transient.py` | Idle and move transient |
| `detector.py` | Idle detector threshold |
| `headroom.py` | Saturation margins and supply current |

Every run writes its deck (`run.sp`) and log beside the ngspice `.spiceinit` in its own folder under `/tmp/servo/`.

## Subcircuit

The servo as built by `bench.servo()`, and the trim pair lines from conveyor 2 (`bench.conveyor(True)`). Stacks are written out segment by segment.

```spice
.subckt servo end1 end2 gate1 gate2 vmc vbn vtrim vtr vdd
Xnbs_0 vbs vbn nbs_s1 0 sg13_lv_nmos w=1u l=10u ng=1
Xnbs_1 nbs_s1 vbn nbs_s2 0 sg13_lv_nmos w=1u l=10u ng=1
Xnbs_2 nbs_s2 vbn nbs_s3 0 sg13_lv_nmos w=1u l=10u ng=1
Xnbs_3 nbs_s3 vbn nbs_s4 0 sg13_lv_nmos w=1u l=10u ng=1
Xnbs_4 nbs_s4 vbn 0 0 sg13_lv_nmos w=1u l=10u ng=1
Xpbs_0 vbs vbs vdd vdd sg13_lv_pmos w=2u l=10u ng=1
Xpt1_0 s1 vbs vdd vdd sg13_lv_pmos w=4u l=10u ng=2
Xpin1_0 o1 end1 s1 s1 sg13_lv_pmos w=40u l=10u ng=4
Xpin2_0 o2 end2 s1 s1 sg13_lv_pmos w=40u l=10u ng=4
Xnl1_0 o1 o1 nl1_s1 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl1_1 nl1_s1 o1 nl1_s2 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl1_2 nl1_s2 o1 nl1_s3 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl1_3 nl1_s3 o1 nl1_s4 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl1_4 nl1_s4 o1 nl1_s5 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl1_5 nl1_s5 o1 nl1_s6 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl1_6 nl1_s6 o1 nl1_s7 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl1_7 nl1_s7 o1 nl1_s8 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl1_8 nl1_s8 o1 nl1_s9 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl1_9 nl1_s9 o1 nl1_s10 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl1_10 nl1_s10 o1 nl1_s11 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl1_11 nl1_s11 o1 nl1_s12 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl1_12 nl1_s12 o1 nl1_s13 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl1_13 nl1_s13 o1 nl1_s14 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl1_14 nl1_s14 o1 nl1_s15 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl1_15 nl1_s15 o1 nl1_s16 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl1_16 nl1_s16 o1 nl1_s17 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl1_17 nl1_s17 o1 nl1_s18 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl1_18 nl1_s18 o1 nl1_s19 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl1_19 nl1_s19 o1 nl1_s20 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl1_20 nl1_s20 o1 nl1_s21 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl1_21 nl1_s21 o1 nl1_s22 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl1_22 nl1_s22 o1 nl1_s23 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl1_23 nl1_s23 o1 nl1_s24 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl1_24 nl1_s24 o1 nl1_s25 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl1_25 nl1_s25 o1 nl1_s26 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl1_26 nl1_s26 o1 nl1_s27 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl1_27 nl1_s27 o1 nl1_s28 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl1_28 nl1_s28 o1 nl1_s29 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl1_29 nl1_s29 o1 nl1_s30 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl1_30 nl1_s30 o1 nl1_s31 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl1_31 nl1_s31 o1 nl1_s32 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl1_32 nl1_s32 o1 nl1_s33 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl1_33 nl1_s33 o1 nl1_s34 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl1_34 nl1_s34 o1 nl1_s35 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl1_35 nl1_s35 o1 nl1_s36 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl1_36 nl1_s36 o1 nl1_s37 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl1_37 nl1_s37 o1 nl1_s38 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl1_38 nl1_s38 o1 nl1_s39 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl1_39 nl1_s39 o1 0 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl2_0 o2 o2 nl2_s1 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl2_1 nl2_s1 o2 nl2_s2 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl2_2 nl2_s2 o2 nl2_s3 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl2_3 nl2_s3 o2 nl2_s4 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl2_4 nl2_s4 o2 nl2_s5 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl2_5 nl2_s5 o2 nl2_s6 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl2_6 nl2_s6 o2 nl2_s7 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl2_7 nl2_s7 o2 nl2_s8 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl2_8 nl2_s8 o2 nl2_s9 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl2_9 nl2_s9 o2 nl2_s10 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl2_10 nl2_s10 o2 nl2_s11 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl2_11 nl2_s11 o2 nl2_s12 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl2_12 nl2_s12 o2 nl2_s13 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl2_13 nl2_s13 o2 nl2_s14 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl2_14 nl2_s14 o2 nl2_s15 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl2_15 nl2_s15 o2 nl2_s16 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl2_16 nl2_s16 o2 nl2_s17 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl2_17 nl2_s17 o2 nl2_s18 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl2_18 nl2_s18 o2 nl2_s19 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl2_19 nl2_s19 o2 nl2_s20 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl2_20 nl2_s20 o2 nl2_s21 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl2_21 nl2_s21 o2 nl2_s22 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl2_22 nl2_s22 o2 nl2_s23 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl2_23 nl2_s23 o2 nl2_s24 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl2_24 nl2_s24 o2 nl2_s25 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl2_25 nl2_s25 o2 nl2_s26 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl2_26 nl2_s26 o2 nl2_s27 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl2_27 nl2_s27 o2 nl2_s28 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl2_28 nl2_s28 o2 nl2_s29 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl2_29 nl2_s29 o2 nl2_s30 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl2_30 nl2_s30 o2 nl2_s31 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl2_31 nl2_s31 o2 nl2_s32 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl2_32 nl2_s32 o2 nl2_s33 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl2_33 nl2_s33 o2 nl2_s34 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl2_34 nl2_s34 o2 nl2_s35 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl2_35 nl2_s35 o2 nl2_s36 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl2_36 nl2_s36 o2 nl2_s37 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl2_37 nl2_s37 o2 nl2_s38 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl2_38 nl2_s38 o2 nl2_s39 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xnl2_39 nl2_s39 o2 0 0 sg13_lv_nmos w=0.2u l=10u ng=1
Xpt2_0 s2 vbs pt2_s1 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpt2_1 pt2_s1 vbs pt2_s2 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpt2_2 pt2_s2 vbs pt2_s3 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpt2_3 pt2_s3 vbs pt2_s4 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpt2_4 pt2_s4 vbs pt2_s5 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpt2_5 pt2_s5 vbs pt2_s6 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpt2_6 pt2_s6 vbs pt2_s7 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpt2_7 pt2_s7 vbs pt2_s8 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpt2_8 pt2_s8 vbs pt2_s9 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpt2_9 pt2_s9 vbs vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpg1_0 m1 o1 pg1_s1 s2 sg13_lv_pmos w=0.5u l=10u ng=1
Xpg1_1 pg1_s1 o1 pg1_s2 s2 sg13_lv_pmos w=0.5u l=10u ng=1
Xpg1_2 pg1_s2 o1 pg1_s3 s2 sg13_lv_pmos w=0.5u l=10u ng=1
Xpg1_3 pg1_s3 o1 pg1_s4 s2 sg13_lv_pmos w=0.5u l=10u ng=1
Xpg1_4 pg1_s4 o1 pg1_s5 s2 sg13_lv_pmos w=0.5u l=10u ng=1
Xpg1_5 pg1_s5 o1 pg1_s6 s2 sg13_lv_pmos w=0.5u l=10u ng=1
Xpg1_6 pg1_s6 o1 pg1_s7 s2 sg13_lv_pmos w=0.5u l=10u ng=1
Xpg1_7 pg1_s7 o1 pg1_s8 s2 sg13_lv_pmos w=0.5u l=10u ng=1
Xpg1_8 pg1_s8 o1 pg1_s9 s2 sg13_lv_pmos w=0.5u l=10u ng=1
Xpg1_9 pg1_s9 o1 s2 s2 sg13_lv_pmos w=0.5u l=10u ng=1
Xpg2_0 gout o2 pg2_s1 s2 sg13_lv_pmos w=0.5u l=10u ng=1
Xpg2_1 pg2_s1 o2 pg2_s2 s2 sg13_lv_pmos w=0.5u l=10u ng=1
Xpg2_2 pg2_s2 o2 pg2_s3 s2 sg13_lv_pmos w=0.5u l=10u ng=1
Xpg2_3 pg2_s3 o2 pg2_s4 s2 sg13_lv_pmos w=0.5u l=10u ng=1
Xpg2_4 pg2_s4 o2 pg2_s5 s2 sg13_lv_pmos w=0.5u l=10u ng=1
Xpg2_5 pg2_s5 o2 pg2_s6 s2 sg13_lv_pmos w=0.5u l=10u ng=1
Xpg2_6 pg2_s6 o2 pg2_s7 s2 sg13_lv_pmos w=0.5u l=10u ng=1
Xpg2_7 pg2_s7 o2 pg2_s8 s2 sg13_lv_pmos w=0.5u l=10u ng=1
Xpg2_8 pg2_s8 o2 pg2_s9 s2 sg13_lv_pmos w=0.5u l=10u ng=1
Xpg2_9 pg2_s9 o2 s2 s2 sg13_lv_pmos w=0.5u l=10u ng=1
Xnm1_0 m1 mg nm1_s1 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnm1_1 nm1_s1 mg nm1_s2 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnm1_2 nm1_s2 mg nm1_s3 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnm1_3 nm1_s3 mg nm1_s4 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnm1_4 nm1_s4 mg nm1_s5 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnm1_5 nm1_s5 mg nm1_s6 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnm1_6 nm1_s6 mg nm1_s7 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnm1_7 nm1_s7 mg nm1_s8 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnm1_8 nm1_s8 mg nm1_s9 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnm1_9 nm1_s9 mg nm1_s10 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnm1_10 nm1_s10 mg nm1_s11 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnm1_11 nm1_s11 mg nm1_s12 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnm1_12 nm1_s12 mg nm1_s13 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnm1_13 nm1_s13 mg nm1_s14 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnm1_14 nm1_s14 mg nm1_s15 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnm1_15 nm1_s15 mg nm1_s16 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnm1_16 nm1_s16 mg nm1_s17 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnm1_17 nm1_s17 mg nm1_s18 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnm1_18 nm1_s18 mg nm1_s19 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnm1_19 nm1_s19 mg 0 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnm2_0 gout mg nm2_s1 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnm2_1 nm2_s1 mg nm2_s2 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnm2_2 nm2_s2 mg nm2_s3 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnm2_3 nm2_s3 mg nm2_s4 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnm2_4 nm2_s4 mg nm2_s5 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnm2_5 nm2_s5 mg nm2_s6 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnm2_6 nm2_s6 mg nm2_s7 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnm2_7 nm2_s7 mg nm2_s8 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnm2_8 nm2_s8 mg nm2_s9 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnm2_9 nm2_s9 mg nm2_s10 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnm2_10 nm2_s10 mg nm2_s11 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnm2_11 nm2_s11 mg nm2_s12 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnm2_12 nm2_s12 mg nm2_s13 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnm2_13 nm2_s13 mg nm2_s14 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnm2_14 nm2_s14 mg nm2_s15 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnm2_15 nm2_s15 mg nm2_s16 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnm2_16 nm2_s16 mg nm2_s17 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnm2_17 nm2_s17 mg nm2_s18 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnm2_18 nm2_s18 mg nm2_s19 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnm2_19 nm2_s19 mg 0 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnhelp_0 vdd m1 nhelp_s1 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnhelp_1 nhelp_s1 m1 mg 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnhelpb_0 mg vbn nhelpb_s1 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnhelpb_1 nhelpb_s1 vbn nhelpb_s2 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnhelpb_2 nhelpb_s2 vbn nhelpb_s3 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnhelpb_3 nhelpb_s3 vbn nhelpb_s4 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnhelpb_4 nhelpb_s4 vbn 0 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xpsw_0 gout hold vint vdd sg13_lv_pmos w=1u l=1u ng=1
Xcint vint 0 cap_cmim w=57.735u l=57.735u
Xpclamp_0 0 vhi pclamp_s1 vint sg13_lv_pmos w=0.15u l=10u ng=1
Xpclamp_1 pclamp_s1 vhi pclamp_s2 vint sg13_lv_pmos w=0.15u l=10u ng=1
Xpclamp_2 pclamp_s2 vhi pclamp_s3 vint sg13_lv_pmos w=0.15u l=10u ng=1
Xpclamp_3 pclamp_s3 vhi pclamp_s4 vint sg13_lv_pmos w=0.15u l=10u ng=1
Xpclamp_4 pclamp_s4 vhi pclamp_s5 vint sg13_lv_pmos w=0.15u l=10u ng=1
Xpclamp_5 pclamp_s5 vhi pclamp_s6 vint sg13_lv_pmos w=0.15u l=10u ng=1
Xpclamp_6 pclamp_s6 vhi pclamp_s7 vint sg13_lv_pmos w=0.15u l=10u ng=1
Xpclamp_7 pclamp_s7 vhi pclamp_s8 vint sg13_lv_pmos w=0.15u l=10u ng=1
Xpclamp_8 pclamp_s8 vhi pclamp_s9 vint sg13_lv_pmos w=0.15u l=10u ng=1
Xpclamp_9 pclamp_s9 vhi vint vint sg13_lv_pmos w=0.15u l=10u ng=1
Xndt_0 dtail vbn ndt_s1 0 sg13_lv_nmos w=1u l=10u ng=1
Xndt_1 ndt_s1 vbn ndt_s2 0 sg13_lv_nmos w=1u l=10u ng=1
Xndt_2 ndt_s2 vbn ndt_s3 0 sg13_lv_nmos w=1u l=10u ng=1
Xndt_3 ndt_s3 vbn ndt_s4 0 sg13_lv_nmos w=1u l=10u ng=1
Xndt_4 ndt_s4 vbn ndt_s5 0 sg13_lv_nmos w=1u l=10u ng=1
Xndt_5 ndt_s5 vbn ndt_s6 0 sg13_lv_nmos w=1u l=10u ng=1
Xndt_6 ndt_s6 vbn ndt_s7 0 sg13_lv_nmos w=1u l=10u ng=1
Xndt_7 ndt_s7 vbn ndt_s8 0 sg13_lv_nmos w=1u l=10u ng=1
Xndt_8 ndt_s8 vbn ndt_s9 0 sg13_lv_nmos w=1u l=10u ng=1
Xndt_9 ndt_s9 vbn ndt_s10 0 sg13_lv_nmos w=1u l=10u ng=1
Xndt_10 ndt_s10 vbn ndt_s11 0 sg13_lv_nmos w=1u l=10u ng=1
Xndt_11 ndt_s11 vbn ndt_s12 0 sg13_lv_nmos w=1u l=10u ng=1
Xndt_12 ndt_s12 vbn ndt_s13 0 sg13_lv_nmos w=1u l=10u ng=1
Xndt_13 ndt_s13 vbn ndt_s14 0 sg13_lv_nmos w=1u l=10u ng=1
Xndt_14 ndt_s14 vbn ndt_s15 0 sg13_lv_nmos w=1u l=10u ng=1
Xndt_15 ndt_s15 vbn ndt_s16 0 sg13_lv_nmos w=1u l=10u ng=1
Xndt_16 ndt_s16 vbn ndt_s17 0 sg13_lv_nmos w=1u l=10u ng=1
Xndt_17 ndt_s17 vbn ndt_s18 0 sg13_lv_nmos w=1u l=10u ng=1
Xndt_18 ndt_s18 vbn ndt_s19 0 sg13_lv_nmos w=1u l=10u ng=1
Xndt_19 ndt_s19 vbn 0 0 sg13_lv_nmos w=1u l=10u ng=1
Xnda_0 dref vmc dtail 0 sg13_lv_nmos w=4u l=2u ng=1
Xndb_0 run gate1 dtail 0 sg13_lv_nmos w=1u l=2u ng=1
Xndc_0 run gate2 dtail 0 sg13_lv_nmos w=1u l=2u ng=1
Xpda_0 dref dref vdd vdd sg13_lv_pmos w=1u l=5u ng=1
Xpdb_0 run dref vdd vdd sg13_lv_pmos w=1u l=5u ng=1
Xpinv_0 hold run vdd vdd sg13_lv_pmos w=1u l=1u ng=1
Xninv_0 hold vbn ninv_s1 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xninv_1 ninv_s1 vbn ninv_s2 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xninv_2 ninv_s2 vbn ninv_s3 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xninv_3 ninv_s3 vbn ninv_s4 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xninv_4 ninv_s4 vbn 0 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xpref_0 vhi vbs vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xnref3_0 vhi vhi vref 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnref2_0 vref vref vlow 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnref1_0 vlow vlow nref1_s1 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnref1_1 nref1_s1 vlow nref1_s2 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnref1_2 nref1_s2 vlow nref1_s3 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnref1_3 nref1_s3 vlow nref1_s4 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnref1_4 nref1_s4 vlow nref1_s5 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnref1_5 nref1_s5 vlow nref1_s6 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnref1_6 nref1_s6 vlow nref1_s7 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnref1_7 nref1_s7 vlow nref1_s8 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnref1_8 nref1_s8 vlow nref1_s9 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xnref1_9 nref1_s9 vlow 0 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xpfs_0 vtrim vbs vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpfo_0 0 vint vtrim vtrim sg13_lv_pmos w=1u l=2u ng=1
Xpfrs_0 vtr vbs vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpfr_0 0 vref vtr vtr sg13_lv_pmos w=1u l=2u ng=1
.ends

Xtra_0 da vtr tra_s1 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtra_1 tra_s1 vtr tra_s2 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtra_2 tra_s2 vtr tra_s3 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtra_3 tra_s3 vtr tra_s4 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtra_4 tra_s4 vtr tra_s5 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtra_5 tra_s5 vtr tra_s6 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtra_6 tra_s6 vtr tra_s7 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtra_7 tra_s7 vtr tra_s8 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtra_8 tra_s8 vtr tra_s9 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtra_9 tra_s9 vtr tra_s10 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtra_10 tra_s10 vtr tra_s11 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtra_11 tra_s11 vtr tra_s12 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtra_12 tra_s12 vtr tra_s13 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtra_13 tra_s13 vtr tra_s14 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtra_14 tra_s14 vtr tra_s15 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtra_15 tra_s15 vtr tra_s16 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtra_16 tra_s16 vtr tra_s17 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtra_17 tra_s17 vtr tra_s18 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtra_18 tra_s18 vtr tra_s19 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtra_19 tra_s19 vtr tra_s20 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtra_20 tra_s20 vtr tra_s21 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtra_21 tra_s21 vtr tra_s22 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtra_22 tra_s22 vtr tra_s23 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtra_23 tra_s23 vtr tra_s24 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtra_24 tra_s24 vtr ttail 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtrb_0 db vtrim trb_s1 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtrb_1 trb_s1 vtrim trb_s2 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtrb_2 trb_s2 vtrim trb_s3 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtrb_3 trb_s3 vtrim trb_s4 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtrb_4 trb_s4 vtrim trb_s5 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtrb_5 trb_s5 vtrim trb_s6 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtrb_6 trb_s6 vtrim trb_s7 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtrb_7 trb_s7 vtrim trb_s8 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtrb_8 trb_s8 vtrim trb_s9 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtrb_9 trb_s9 vtrim trb_s10 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtrb_10 trb_s10 vtrim trb_s11 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtrb_11 trb_s11 vtrim trb_s12 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtrb_12 trb_s12 vtrim trb_s13 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtrb_13 trb_s13 vtrim trb_s14 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtrb_14 trb_s14 vtrim trb_s15 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtrb_15 trb_s15 vtrim trb_s16 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtrb_16 trb_s16 vtrim trb_s17 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtrb_17 trb_s17 vtrim trb_s18 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtrb_18 trb_s18 vtrim trb_s19 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtrb_19 trb_s19 vtrim trb_s20 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtrb_20 trb_s20 vtrim trb_s21 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtrb_21 trb_s21 vtrim trb_s22 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtrb_22 trb_s22 vtrim trb_s23 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtrb_23 trb_s23 vtrim trb_s24 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xtrb_24 trb_s24 vtrim ttail 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xttail_0 ttail vbn ttail_s1 0 sg13_lv_nmos w=1u l=10u ng=1
Xttail_1 ttail_s1 vbn ttail_s2 0 sg13_lv_nmos w=1u l=10u ng=1
Xttail_2 ttail_s2 vbn ttail_s3 0 sg13_lv_nmos w=1u l=10u ng=1
Xttail_3 ttail_s3 vbn ttail_s4 0 sg13_lv_nmos w=1u l=10u ng=1
Xttail_4 ttail_s4 vbn ttail_s5 0 sg13_lv_nmos w=1u l=10u ng=1
Xttail_5 ttail_s5 vbn ttail_s6 0 sg13_lv_nmos w=1u l=10u ng=1
Xttail_6 ttail_s6 vbn 0 0 sg13_lv_nmos w=1u l=10u ng=1
```
