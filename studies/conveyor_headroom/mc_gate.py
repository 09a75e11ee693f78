#!/usr/bin/env python3
# Gate voltage of Mc against its current, and its currents into the end node when idle
import numpy as np

from spice import CORNERS, I_LARGE, I_SMALL, MC_SEGMENT, VDD, VMC, VX, corner_name, mc_lines, probe, run

TOP = "xmc1"


def deck(corner, temp):
    probes = " ".join(probe(TOP, "pmos", name) for name in ("ids", "igd", "idb"))
    return f"""* Mc gate sweep with its drain on the end node
.lib cornerMOSlv.lib mos_{corner}
vmc vmc 0 {VMC}
vend end 0 {VX}
vgate drive 0 {VMC}
rgate drive gate 1k
{mc_lines("end", "gate", "vmc")}
.options gmin=1e-15 abstol=1e-14 temp={temp}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(gate) i(vend) i(vgate) {probes}
dc vgate 0.4 {VDD} 0.002
wrdata mc.dat v(gate) i(vend) i(vgate) {probes}
.endc
.end
"""


def crossing(gate, current, target):
    order = np.argsort(current)
    return float(np.interp(np.log(target), np.log(current[order]), gate[order]))


def characterise(corner, temp):
    _, tables = run(deck(corner, temp), ["mc.dat"], label="mc")
    table = tables["mc.dat"]
    gate = table["v(gate)"]
    channel = table[probe(TOP, "pmos", "ids")]
    gate_current = -table[probe(TOP, "pmos", "igd")]
    junction = table[probe(TOP, "pmos", "idb")]
    whole_gate = -table["i(vgate)"]
    total = table["i(vend)"]
    return gate, channel, gate_current, junction, whole_gate


def main():
    print("| Corner | Gate at 10 nA (V) | Gate at 53 pA (V) | Gate (V) | Channel (pA) | Gate current (pA) | Junction (pA) | Whole gate (pA) |")
    print("|---|---|---|---|---|---|---|---|")
    for corner, temp in CORNERS:
        gate, channel, gate_current, junction, whole_gate = characterise(corner, temp)
        active = gate < VMC - 0.05
        low = crossing(gate[active], channel[active], I_LARGE)
        high = crossing(gate[active], channel[active], I_SMALL)
        for level in (VMC + 0.1, VMC + 0.15, VDD):
            index = int(np.argmin(abs(gate - level)))
            print(f"| {corner_name(corner, temp)} | {low:.3f} | {high:.3f} | {gate[index]:.2f} | "
                  f"{channel[index] * 1e12:.2f} | {gate_current[index] * 1e12:.2f} | {junction[index] * 1e12:.2f} | "
                  f"{whole_gate[index] * 1e12:.2f} |")


if __name__ == "__main__":
    main()
