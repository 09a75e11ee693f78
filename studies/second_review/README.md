# Second review studies

These are short ngspice and numpy studies of three cases raised against the position sensor plan. The cases are the vg tracking loop with photodiode capacitance, the gain error from the end sinks, and the interface between the sensor and the SAR ADC. Every deck uses the kit's models at tt and 27 C, with the real 19-device chain (`sg13_lv_pmos`, W = 2 um, L = 4 um, bulk at vdd = 1.2 V) and ideal conveyors, which are voltage sources at vx = 0.7 V on nodes 1 and 20.

The decks run from any folder that holds the kit's `.spiceinit`:

    cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
    PDK=ihp-sg13g2 ngspice -b vg_loop_gain.sp

Note that PDK must be set to ihp-sg13g2 for the kit's `.spiceinit`, because the machine's default PDK is a different kit. The decks include `chain_loaded.inc` from the working folder.

## vg tracking loop

The replica is a diode-connected chain device with its source at vx. Two current-controlled sources sink alpha (I1 + I2) from its gate, with alpha = 6, and that gate is `vg`. The only capacitance on `vg` in the base case is what the model gives for the gates of the 19 chain devices and the replica (160 um2 of gate). At 1 nA on node 10 this is 0.48 pF against a replica gm of 189 nS, which is a vg time constant of 2.5 us. That comes to about 3 fF/um2 in weak inversion, so 300 um2 of gate would give about 0.9 pF and 5 us. The extra lumped capacitance `cvg` on `vg` is swept from there. Every node from 2 to 19 carries `cnode` to ground, either 1 pF (a photodiode) or 50 fF (a bare node), on top of the model's own device capacitances.

In `vg_loop_gain.sp` we break the loop at the replica feed. The replica is driven by a fixed alpha Iin with an AC unit current, and the return ratio is alpha (dI1 + dI2). The loop is positive feedback, so it is unstable when the return ratio crosses the positive real axis above 1. For every cnode and cvg in the table below, the ratio crosses the positive real axis exactly once. The contour encircles +1 twice (a complex pair of right-half-plane poles) where that crossing is above 1 and not at all where it is below 1. We counted the crossings and encirclements from the AC data of a copy of the deck with a `wrdata` line added, and the deck itself prints only the crossing. The transient decks agree with the crossing in every case that we ran both ways.

| cnode | cvg | Crossing frequency | Return ratio at the crossing | Transient |
|---|---|---|---|---|
| 1 pF | 0 | 3.17 kHz | 1.079 | grows with a period of about 0.3 ms and an e-folding time of about 0.1 ms, then a limit cycle with I1 + I2 up to 670 nA and vg from -0.17 V to 0.46 V |
| 1 pF | 2 pF | 1.79 kHz | 1.098 | grows, then a limit cycle with I1 + I2 up to 405 nA |
| 1 pF | 10 pF | 968 Hz | 1.024 | not run |
| 1 pF | 15 pF | 807 Hz | 0.974 | stable but rings. I1 + I2 overshoots to 1.218 nA for a 1 nA to 1.1 nA step, and its peak-to-peak is 46 % of the step at 5 to 6 ms and 8 % at 10 to 11 ms |
| 1 pF | 30 pF | 584 Hz | 0.847 | stable. Peak-to-peak of I1 + I2 is 7.4 % of the step at 5 to 6 ms and 0.13 % at 10 to 11 ms |
| 1 pF | 50 pF | 456 Hz | 0.721 | not run |
| 50 fF | 0 | 29.5 kHz | 1.262 | grows with an e-folding time of about 9 us and leaves the operating point within 75 us of the start, with no step applied. It then latches with the chain off (vg up to 2.05 V, I1 + I2 near zero) |
| 50 fF | 1 pF | 12.7 kHz | 1.044 | not run |
| 50 fF | 2 pF | 9.40 kHz | 0.899 | stable. Peak-to-peak of I1 + I2 is below 0.001 % of the step after 5 ms |

The boundary lies at about 12.4 pF of extra capacitance for 1 pF nodes, which is 12.9 pF on `vg` in all and a vg time constant of about 68 us. For 50 fF nodes it lies at about 1.3 pF extra, which is 1.8 pF in all and about 10 us. Both figures are interpolated from the rows above. In weak inversion both the chain time and the vg time constant scale as C / (alpha Iin), so the condition is close to a capacitance ratio and does not move much with light level. The middle node at 1 nA is the worst case that we found.

| Input | cvg = 0 | cvg = 15 pF |
|---|---|---|
| 1 nA, node 2 | 0.748 | 0.212 |
| 1 nA, node 5 | 1.062 | 0.661 |
| 1 nA, node 10 | 1.079 | 0.974 |
| 10 nA, node 2 | 0.775 | 0.253 |
| 10 nA, node 5 | 1.031 | 0.609 |
| 10 nA, node 10 | 0.996 | 0.885 |

The table above gives the return ratio at the crossing for 1 pF nodes.

In `vg_loop_position_step.sp` we move 1 nA from node 10 to node 11 and print the `step` bench's tail figure, which is the peak-to-peak of Io / Ib over 5 to 6 ms in percent of its change. The ringing of I1 + I2 in the stable cases is common to both ends, and the ratio removes almost all of it.

| cnode | cvg | Tail peak-to-peak | I1 + I2 at 6 ms |
|---|---|---|---|
| 1 pF | 0 | 1.7 % | 4.5 nA (oscillating) |
| 1 pF | 2 pF | 21000 % | 0.35 nA (oscillating) |
| 1 pF | 15 pF | 0.033 % | 1.017 nA |
| 1 pF | 30 pF | 0.0032 % | 1.016 nA |
| 50 fF | 0 | 71 % | about 0 (latched) |
| 50 fF | 2 pF | 0.00014 % | 1.016 nA |

Note that the tail figure depends on the phase of the limit cycle. An oscillating case failed the 1 % limit by only 1.7 % in this run, and a case latched at constant output gives a small tail figure. In the amplitude step of `vg_loop_step.sp`, the latched 50 fF case shows 0.05 % peak-to-peak of I1 + I2 over 10 to 11 ms. So a `settled` figure made of the peak-to-peak alone can pass a dead sensor. To avoid that, the bench should also compare the final I1 + I2 and Io of each window with the operating point.

Note also that the ideal copy can sink negative current and drive `vg` outside the supply (from -1.2 V to 2.05 V in the latched case). Real mirrors cannot do that, so the limit cycles and the latch are not what the circuit would show. The linear result is not affected, and neither is the growth from the operating point. The current copy from the conveyors to the replica will add poles of its own, and those poles add lag. They are not modelled here.

## End-sink gain error

`end_sink_gain.py` takes an ideal linear chain and Io = Ib (I2 - I1) / (I1 + I2 + 2 Is) with Ib = 100 nA, and puts the whole input on each node in turn. It fits a least-squares line and also compares Io with the ideal Ib (2k - 21) / 19 in percent of 2 Ib.

| Is per end | Input | Io at node 20 | nl_rms, nl_peak of the line | Span of the line | Error against the ideal, r.m.s. | Peak error against the ideal |
|---|---|---|---|---|---|---|
| 60 pA | 1 nA | 89.29 nA | 0.00 % | 178.6 nA | 3.25 % | 5.36 % |
| 60 pA | 3 nA | 96.15 nA | 0.00 % | 192.3 nA | 1.17 % | 1.92 % |
| 60 pA | 10 nA | 98.81 nA | 0.00 % | 197.6 nA | 0.36 % | 0.59 % |
| 15 pA | 1 nA | 97.09 nA | 0.00 % | 194.2 nA | 0.88 % | 1.46 % |

The sink is a pure gain factor Iin / (Iin + 2 Is), so each input level fits its own line exactly and both line figures read zero. The `center` bench divides by the difference of the two end positions, so its offset figure loses the gain term too. At 1 nA the r.m.s. error stays within 1 % only for Is up to 17.0 pA per end, and the peak error stays within 3 % for Is up to 31.9 pA.

## Sensor to ADC

Nothing was run for this case. The architecture gives `iout` only as a current from -Ib to +Ib into a load held at 0.6 V ("Ports"). The section "SAR ADC" sizes the comparator against half an LSB and the unit capacitor against kT/C, but it defines no current-to-voltage stage, no ADC input range and no reference. For 8 bits, half an LSB is 0.78 mV for a 0.4 V full scale and 2.34 mV for 1.2 V.

## Files

| File | What it shows | Command | Figure from our run |
|---|---|---|---|
| `chain_loaded.inc` | Chain, node capacitors and DC inputs, shared by the three decks | | |
| `vg_loop_gain.sp` | vg capacitance and gm, and the return-ratio crossing against cnode, cvg, input position and level | `PDK=ihp-sg13g2 ngspice -b vg_loop_gain.sp` | 0.48 pF, 189 nS, crossing 1.079 (1 pF) and 1.262 (50 fF) at cvg = 0. About 3 s |
| `vg_loop_step.sp` | Transient of a 1 nA to 1.1 nA step on node 10, for cnode 1 pF and 50 fF and cvg 0, 2, 15 and 30 pF. It writes `step_<cnode>_<cvg>` | `PDK=ihp-sg13g2 ngspice -b vg_loop_step.sp` | Data only. About 41 s for the eight runs |
| `vg_loop_step.py` | Drift before the step, range of I1 + I2 and vg, and the tail peak-to-peak from those files | `python3 vg_loop_step.py` | 1 pF and 15 pF: 46 % at 5 to 6 ms, 8.2 % at 10 to 11 ms |
| `vg_loop_position_step.sp` | Tail figure of Io for 1 nA moved from node 10 to node 11 | `PDK=ihp-sg13g2 ngspice -b vg_loop_position_step.sp` | 1 pF and 30 pF: 0.0032 %. About 20 s |
| `end_sink_gain.py` | Line figures and error against the ideal for end sinks of 60, 15 and 0 pA | `python3 end_sink_gain.py` | 60 pA and 1 nA: 0.00 % against the line, 3.25 % r.m.s. and 5.36 % peak against the ideal |

Every figure here comes from one run of each file in a scratch folder, with ngspice-45 on one thread. Only tt at 27 C was run. No other corner, no mismatch, no real conveyor, mirror or current copy, and no extracted netlist was simulated. The e-folding times and periods were read from the `step_1p_0`, `step_1p_2p` and `step_50f_0` data, and the boundaries were interpolated from the crossing table.
