# Cancellation conveyor

The cancellation conveyor holds the dummies' node `dn` at `vx` with a single-stage amplifier of flat gain. An nMOS pair compares `dn` with `vx`, a pMOS mirror turns the difference into a current, and the mirror output drives Mc's gate directly. Nothing on the gate is compensated: the gate's own conductance (the output drains) sets a gain of about 25 up to its pole, which lies well above the loop's crossover. The only integrating node of the loop is `dn` itself, and a 1.95 pF `cap_cmim` on it sets the crossover. The cell draws 38 to 43 nA and has the snapshot's ports.

```spice
.subckt psd_cancel_conveyor end vx gate vmc vbn vdd vss
XMina mirror end tail vss sg13_lv_nmos w=10u l=2u ng=2
XMinb gate vx tail vss sg13_lv_nmos w=10u l=2u ng=2
XMmirror mirror mirror vdd vdd sg13_lv_pmos w=1u l=2u ng=1
XMout gate mirror vdd vdd sg13_lv_pmos w=1u l=2u ng=1
XMtail_0 tail vbn Mtail_s1 vss sg13_lv_nmos w=0.5u l=9.615u ng=1
XMtail_1 Mtail_s1 vbn Mtail_s2 vss sg13_lv_nmos w=0.5u l=9.615u ng=1
XMtail_2 Mtail_s2 vbn Mtail_s3 vss sg13_lv_nmos w=0.5u l=9.615u ng=1
XMtail_3 Mtail_s3 vbn Mtail_s4 vss sg13_lv_nmos w=0.5u l=9.615u ng=1
XMtail_4 Mtail_s4 vbn Mtail_s5 vss sg13_lv_nmos w=0.5u l=9.615u ng=1
XMtail_5 Mtail_s5 vbn Mtail_s6 vss sg13_lv_nmos w=0.5u l=9.615u ng=1
XMtail_6 Mtail_s6 vbn Mtail_s7 vss sg13_lv_nmos w=0.5u l=9.615u ng=1
XMtail_7 Mtail_s7 vbn Mtail_s8 vss sg13_lv_nmos w=0.5u l=9.615u ng=1
XMtail_8 Mtail_s8 vbn Mtail_s9 vss sg13_lv_nmos w=0.5u l=9.615u ng=1
XMtail_9 Mtail_s9 vbn Mtail_s10 vss sg13_lv_nmos w=0.5u l=9.615u ng=1
XMtail_10 Mtail_s10 vbn Mtail_s11 vss sg13_lv_nmos w=0.5u l=9.615u ng=1
XMtail_11 Mtail_s11 vbn Mtail_s12 vss sg13_lv_nmos w=0.5u l=9.615u ng=1
XMtail_12 Mtail_s12 vbn vss vss sg13_lv_nmos w=0.5u l=9.615u ng=1
XCdamp end vss cap_cmim w=36u l=36u
XMc_0 end gate Mc_s1 vmc sg13_lv_pmos w=2u l=6.165u ng=1
XMc_1 Mc_s1 gate vmc vmc sg13_lv_pmos w=2u l=6.165u ng=1
.ends psd_cancel_conveyor
```

| Device | Size | Current | Role |
|---|---|---|---|
| Mina, Minb | nMOS 10/2 um, 2 fingers of 5 um | 20 nA each | input pair, `dn` on Mina (mirror side), `vx` on Minb |
| Mmirror, Mout | pMOS 1/2 um | 20 nA each | mirror load, Mout drives `gate` |
| Mtail | nMOS 0.5 um wide, 13 segments of 9.615 um | 40 nA | tail, 0.4 of the 100 nA `iref` diode (0.94/94.05 um) on `vbn` |
| Cdamp | `cap_cmim` 36 by 36 um, 1.95 pF | | `dn` to `vss` |
| Mc | pMOS 2 um wide, 2 segments of 6.165 um | 9 to 174 pA | unchanged, so the two half copies in `psd_cancel` still match it |

No extra bias port is needed. The gate's rest level with `dn` at `vx` is the mirror diode's level, vdd minus the VSG of a 1/2 um pMOS at 20 nA, which is 0.87 to 0.99 V. Mc needs 0.80 to 0.97 V, and both follow the pMOS threshold over the corners, so the flat gain only has to cover the difference.

## Why a flat gain

Seen from Mc's gate, the plant is gm(Mc) / (g(dn) + s C(dn)). The dummies' tunneling slope g(dn) is 0.2 to 4.4 nS and C(dn) is 0.4 to 2.2 pF before the added capacitor, so `dn` is an integrator above about 100 Hz. The snapshot's two-stage amplifier added two more high-impedance nodes, and the loop oscillated. With an ideal gate driver, gm(Mc) runs from 0.13 nS (ss 85 C, 1 nA) to 5.6 nS (ff 0 C, 10 nA), a ratio of about 40 (`plant.py`, table below).

With a flat gain A the loop is A gm(Mc) / (g(dn) + s C(dn)), a single pole whose crossover A gm(Mc) / C(dn) follows Mc's gm. At the low end of Mc's current the crossover simply moves down (340 Hz at ss 85 C) and the phase margin approaches 90 degrees, because nothing else integrates. At the high end (ff 0 C) the crossover reaches about 5 to 8 kHz, still a few times below the gate's own pole, which we estimate near 20 kHz (about 25 nS of output conductance against 0.2 pF of gate), so the ff points lose only 2 to 5 degrees to it. An integrating amplifier would instead give a double integrator, and a lead zero fixed in frequency only suits one end of the gm range. The price of the flat gain is a DC error of (gate swing from its rest level) / A, which stays below 3.6 mV here. The `cap_cmim` on `dn` lowers the crossover by a factor of 2 to 6 and also divides down the coupling from `vg` through the dummies' gate capacitance.

We also tried a zero-bias pMOS capacitor (gate on `dn`, source, drain and well on `vx`, 2.4 fF/um2). It is not used, because its channel-to-gate tunneling forms a second DC state: at ff 0 C the temperature sweep landed with `dn` 166 mV below `vx`, Mc at 5 nA and `vmc` collapsed to 0.77 V.

## Results

Every figure below is from the whole sensor (`/tmp/briefs/psd_snapshot.spice` with this cell substituted) unless marked as the cell bench. Ideal sources in the benches: `Vdd` 1.2 V, `Vss` 0 V, `Iref` 100 nA, `Vout` 0.6 V on `iout` and the input `Iin`. The cell bench (`idle.py`) adds `Vx` 0.69 V, `Vmc` 1.0 V, `Vend`, `Iref` into a copy of the sensor's nMOS bias diode, and a zero source `vprobe` in Mc's drain. The plant bench (`plant.py`) replaces the amplifier with a behavioral source (gain 300) and a zero source in Mc's drain. The loop bench adds the zero source `vinj` and the current source `iinj` of the double injection, and `--quiet-copies` adds a 1 GH inductor `Lcopy` in the copies' gate line. Every operating point starts from a temperature sweep from 95 C down to the corner temperature, whose last point is given as `.nodeset`. Runs go to `/tmp/cancel_conveyor/`.

### Reproduction of the fault

`/tmp/briefs/oscillation_deck.sp`, copied to `/tmp/cancel_conveyor/repro` and run there with `ngspice -b oscillation_deck.sp`, then `python3 oscillation.py /tmp/cancel_conveyor/repro/tr2.txt` (200 to 400 us): Mc's gate swings 443 mV peak to peak about 1.11 V, `dn` 2.41 mV and `in1` 1.75 mV, as reported.

### dn - vx and Mc's current

`python3 operating.py` (all seven corners, 1 nA and 10 nA on nodes 1, 10 and 20). Node 20 gives the node-1 figures to within 0.1 pA and 0.02 mV, so it is left out of the table.

| Corner | 1 nA on 1 | 1 nA on 10 | 10 nA on 1 | 10 nA on 10 | Mc gate (V), 1 nA / 10 nA | Mc (pA), 1 nA / 10 nA |
|---|---|---|---|---|---|---|
| tt 27 C | 0.19 mV | 0.18 mV | -1.64 mV | -1.62 mV | 0.895 / 0.846 | 23.9 / 75.2 |
| tt 0 C | 0.11 mV | 0.12 mV | -1.40 mV | -1.38 mV | 0.874 / 0.828 | 22.7 / 72.4 |
| tt 85 C | 0.69 mV | 0.71 mV | -2.05 mV | -2.03 mV | 0.955 / 0.894 | 22.5 / 72.1 |
| ff 0 C | -0.77 mV | -0.77 mV | -2.07 mV | -2.05 mV | 0.898 / 0.859 | 60.4 / 151.5 |
| ff 85 C | -0.93 mV | -0.90 mV | -3.58 mV | -3.55 mV | 0.972 / 0.914 | 60.5 / 174.1 |
| ss 0 C | 0.90 mV | 0.92 mV | -0.93 mV | -0.90 mV | 0.852 / 0.795 | 9.5 / 40.0 |
| ss 85 C | 2.16 mV | 2.18 mV | -0.69 mV | -0.66 mV | 0.941 / 0.875 | 9.1 / 31.3 |

The largest error is -3.58 mV at ff 85 C with 10 nA, inside the 5 mV bound at every point. Mc's current is the channel current of its drain segment (`@n...xmc_0[ids]`). It agrees with the ideal-driver plant run to within 4 %.

Every device is saturated at every point. The smallest VDS - VDsat, counting the top segment of each stack, is 82 mV (Mmirror, a diode, at ff 85 C), and the rest are above 119 mV.

### Loop margins

`python3 loop.py` breaks the loop at Mc's gate (the amplifier's output is renamed `amp` and joined to `gate` by `vinj`) and combines the two injections as T = (Tv Ti - 1) / (Tv + Ti + 2), as in `studies/conveyor_loop/loop_gain.py`. Node 20 is left out of this sweep, since for this loop it mirrors node 1.

| Corner | 1 nA on 1 | 1 nA on 10 | 10 nA on 1 | 10 nA on 10 |
|---|---|---|---|---|
| tt 27 C | 91.1 deg, 34.1 dB, 1.4 kHz | 93.1 deg, 34.0 dB, 1.4 kHz | 92.3 deg, 42.6 dB, 2.7 kHz | 92.8 deg, 41.8 dB, 2.6 kHz |
| tt 0 C | 91.0 deg, 34.5 dB, 1.7 kHz | 93.4 deg, 33.1 dB, 1.6 kHz | 92.4 deg, 42.2 dB, 3.1 kHz | 92.9 deg, 41.9 dB, 3 kHz |
| tt 85 C | 97.6 deg, 36.2 dB, 0.89 kHz | 98.7 deg, 36.3 dB, 0.87 kHz | 94.3 deg, 43.1 dB, 1.8 kHz | 94.6 deg, 41.9 dB, 1.8 kHz |
| ff 0 C | 85.7 deg, 32.0 dB, 5.2 kHz | 34.2 deg, 30.2 dB, 7.6 kHz | 88.7 deg, 38.3 dB, 7.7 kHz | 48.0 deg, 37.3 dB, 18 kHz |
| ff 85 C | 91.5 deg, 34.1 dB, 2.6 kHz | 40.8 deg, 34.3 dB, 4.7 kHz | 89.7 deg, 37.5 dB, 4.9 kHz | 95.7 deg, 37.7 dB, 4.8 kHz |
| ss 0 C | 91.4 deg, 37.0 dB, 0.67 kHz | 91.4 deg, 36.7 dB, 0.65 kHz | 91.9 deg, 45.1 dB, 1.6 kHz | 91.9 deg, 46.0 dB, 1.6 kHz |
| ss 85 C | 105.5 deg, 38.8 dB, 0.34 kHz | 105.8 deg, 38.7 dB, 0.34 kHz | 96.2 deg, 47.2 dB, 0.75 kHz | 96.2 deg, 46.4 dB, 0.74 kHz |

Each cell gives phase margin, gain margin and unity-gain frequency. With the spot on node 1 (and node 20) the loop has at least 85.7 degrees and 32 dB everywhere, the behavior of a single pole. The gain margin is at least 30.2 dB at every point.

With the spot on node 10 the target is missed at the fast corners: 34.2 degrees at ff 0 C with 1 nA (the lowest), 40.8 degrees at ff 85 C with 1 nA and 48.0 degrees at ff 0 C with 10 nA. The cause lies outside the cell. With a middle spot both main conveyors carry current, and Mc's gate also drives the two half copies into the chain ends. That path runs through the main conveyors, whose own loops are lightly damped in this snapshot (about 35 degrees, see `architecture.md`), and back to `dn` through `vg` and the dummies. It lifts |T| into a resonance at 5 to 20 kHz, right where the cancellation loop crosses over at ff. When the copies' gates are held at their DC level for AC (`python3 loop.py --quiet-copies ff:0 ff:85`), the same points give:

| Corner | 1 nA on 1 | 1 nA on 10 | 10 nA on 1 | 10 nA on 10 |
|---|---|---|---|---|
| ff 0 C | 85.4 deg, 31.5 dB | 85.5 deg, 31.6 dB | 85.1 deg, 36.2 dB | 85.0 deg, 34.8 dB |
| ff 85 C | 90.5 deg, 35.4 dB | 90.5 deg, 35.5 dB | 88.2 deg, 37.2 dB | 88.2 deg, 37.3 dB |

So the cancellation loop by itself is a clean single pole at every point. The node-10 shortfall is an interaction with the main conveyors, and it should be checked again once their loops reach their own 45 degree target. Inside the cell, the only remedy is a lower crossover at ff. The 2 pF `cap_cmim` limit is already nearly used, and halving the gain would double the DC error past 5 mV, so we could not remove it here. Halving the mirror's L (0.5/1 um) changed nothing (34.6 degrees). A run of that variant from an inline script is not kept.

### Step response

`python3 transient.py tt:27` and `python3 transient.py ff:0` step the input on node 1 by 10 % at 1 ms (3 ms run, 1 us step).

| Corner, input | dn - vx before | Largest dn - vx after | dn - vx at 3 ms | Gate, before to 3 ms | Gate extrema after the step |
|---|---|---|---|---|---|
| tt 27 C, 1 nA to 1.1 nA | 0.18 mV | -0.28 mV (50 us) | 0.14 mV | 0.8954 to 0.8943 V | 3 |
| tt 27 C, 10 nA to 11 nA | -1.64 mV | -3.28 mV (20 us) | -1.79 mV | 0.8458 to 0.8419 V | 1 |
| ff 0 C, 1 nA to 1.1 nA | -0.77 mV | -1.09 mV (50 us) | -0.80 mV | 0.8978 to 0.8970 V | 1 |
| ff 0 C, 10 nA to 11 nA | -2.07 mV | -3.34 mV (20 us) | -2.18 mV | 0.8594 to 0.8561 V | 1 |

The step moves `vg` down by 2.6 to 3.7 mV within about 50 us, and the dummies' gate capacitance pulls `dn` with it. The gate dips, for example to 0.813 V at 10 nA, then returns to its new level without ringing. It is within 0.1 mV of that level 0.4 ms after the step at 10 nA and 0.7 ms after it at 1 nA. The extrema count only turns of more than a tenth of the largest excursion. At ff 0 C it settles within 0.2 ms. In the last 0.3 ms of the ff 0 C runs the gate wanders by up to 0.8 mV while `dn` - `vx` stays fixed within 1 uV. That would need about 30 uV at the amplifier's input, so the wander is probably numerical, but this was not proven. A first attempt with an `alter` of the source's PWL did not step the input at all. Its flat run from the operating point shows the same late wander, and no oscillation before it.

### Supply current and idle floor

`python3 idle.py` runs the cell alone with `end` forced at `vx` + (-5, 0, 5, 20, 100) mV. The cell draws 38.3 to 42.7 nA from `vdd` (the tail, ss 0 C to ff 0 C), under the 60 nA allowed. Mc's own current comes on top of that, at most 0.17 nA in the sensor.

| Corner | Gate with end 20 mV high (V) | Mc channel (pA) | Mc drain, all (pA) | Gate with end 100 mV high (V) | Mc channel (pA) | Mc drain, all (pA) |
|---|---|---|---|---|---|---|
| tt 27 C | 1.166 | 0.07 | 0.40 | 1.198 | 0.07 | 0.35 |
| tt 85 C | 1.157 | 0.28 | 4.06 | 1.197 | 0.12 | 3.00 |
| ff 0 C | 1.173 | 0.19 | 1.19 | 1.199 | 0.20 | 1.06 |
| ff 85 C | 1.161 | 1.06 | 6.45 | 1.197 | 0.62 | 4.89 |
| ss 85 C | 1.153 | 0.09 | 3.27 | 1.196 | 0.03 | 2.42 |

At ff 85 C the idle Mc conducts 0.6 to 1.1 pA through its channel, and 4.9 to 6.5 pA in all, counting its drain junction and gate-drain tunneling. The smallest current it must carry there is 60 pA (1 nA input). The gate reaches 1.2 V only when `dn` is far above `vx`, which happens only transiently. In normal operation the gate stays 0.80 to 0.97 V.

### Plant with an ideal driver

`python3 plant.py` gives, for the record: gm(Mc) from 0.13 nS (ss 85 C, 1 nA) to 5.6 nS (ff 0 C, 10 nA), C(dn) from 0.37 pF (ff 85 C, 1 nA) to 2.23 pF (ss 0 C, 10 nA) before Cdamp, g(dn) from 0.18 to 4.4 nS, and 0.11 to 0.12 pF on Mc's gate with the copies.

## Open items

- The node-10 margins at ff (34.2 and 40.8 degrees at 1 nA) depend on the main conveyors, as described above.
- Mismatch was not simulated. By Pelgrom's coefficients the input pair (20 um2) gives 0.9 mV sigma and the mirror (2 um2) about 1.6 mV, so about 1.8 mV sigma in all, which adds to the systematic error. A larger mirror at the same W/L (2/4 um) would roughly halve it. The mirror pole would then be about four times lower, still far above the crossover, but that variant was not run.
- Gate leakage of Mina on `dn` is included in the simulations, but it was not broken out separately.

## Files

| File | Purpose |
|---|---|
| `cancel_conveyor.spice` | the cell |
| `bench.py` | whole-sensor deck with the cell swapped in, temperature-sweep `.nodeset`, run helper |
| `plant.py`, `ideal.spice` | plant with a behavioral gate driver |
| `operating.py` | dn - vx, Mc current, saturation |
| `loop.py` | double-injection loop gain, `--quiet-copies` for the copy-path check |
| `transient.py` | 10 % input step |
| `idle.py` | cell bench for supply current and idle floor |
| `oscillation.py` | swing of the snapshot's oscillation from `tr2.txt` |
