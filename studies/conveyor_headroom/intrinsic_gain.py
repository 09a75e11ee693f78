#!/usr/bin/env python3
# Intrinsic gain gm/gds of candidate amplifier devices at their bias, series stacks included
import numpy as np

from amplifier import stack
from spice import run

CASES = [
    # name, kind, W, segment L, fingers, series, current, source, drain above source
    ("input 201.39/5.035", "nmos", 201.39, 5.035, 21, 1, 100e-9, 0.6, 0.2),
    ("input 100/10", "nmos", 100.0, 10.0, 10, 1, 100e-9, 0.58, 0.2),
    ("input 50/20", "nmos", 50.0, 10.0, 5, 2, 100e-9, 0.55, 0.2),
    ("load 10/2", "pmos", 10.0, 2.0, 1, 1, 100e-9, 1.2, 0.3),
    ("load 10/20", "pmos", 10.0, 10.0, 1, 2, 100e-9, 1.2, 0.3),
    ("load 30/15", "pmos", 30.0, 7.5, 3, 2, 100e-9, 1.2, 0.3),
    ("second 10/5", "pmos", 10.0, 5.0, 1, 1, 100e-9, 1.2, 0.14),
]


def gain(kind, w, l, fingers, series, current, source, drain, temp=27, corner="tt"):
    sign = 1 if kind == "nmos" else -1
    bulk = "0" if kind == "nmos" else "vdd"
    deck = f"""* intrinsic gain
.lib cornerMOSlv.lib mos_{corner}
vdd vdd 0 1.2
vs s 0 {source}
vd d 0 {source + sign * drain}
vg drive 0 0
rg drive g 1k
{stack("m", kind, "d", "g", "s", bulk, w, l, fingers, series)}
.options gmin=1e-15 abstol=1e-14 temp={temp}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vg {source - sign * 0.1} {source + sign * 0.7} {sign * 0.001}
wrdata gate.dat v(g) i(vd)
.endc
.end
"""
    _, tables = run(deck, ["gate.dat"], label="gain")
    table = tables["gate.dat"]
    drain_current = abs(table["i(vd)"])
    gate = table["v(g)"]
    bias = float(np.interp(np.log(current), np.log(drain_current), gate))
    order = np.argsort(gate)
    slope = np.gradient(np.log(drain_current[order]), gate[order])
    gm_over_id = float(np.interp(bias, gate[order], abs(slope)))
    deck = deck.replace("vg drive 0 0", f"vg drive 0 {bias}").replace(
        f"dc vg {source - sign * 0.1} {source + sign * 0.7} {sign * 0.001}",
        f"dc vd {source + sign * (drain - 0.01)} {source + sign * (drain + 0.01)} {sign * 0.001}")
    _, tables = run(deck.replace("wrdata gate.dat v(g)", "wrdata drain.dat v(d)"),
                    ["drain.dat"], label="gain")
    table = tables["drain.dat"]
    gds = abs(np.gradient(abs(table["i(vd)"]), table["v(d)"]))[10]
    return abs(bias - source), gm_over_id, gm_over_id * current / gds


def main():
    print("| Device | Corner | VGS (V) | gm/ID (1/V) | gm/gds |")
    print("|---|---|---|---|---|")
    for name, kind, w, l, fingers, series, current, source, drain in CASES:
        for corner, temp in (("tt", 27), ("ss", 0), ("ff", 85)):
            vgs, gm_over_id, intrinsic = gain(kind, w, l, fingers, series, current, source, drain, temp, corner)
            print(f"| {name} | {corner} {temp} C | {vgs:.3f} | {gm_over_id:.1f} | {intrinsic:.0f} |")


if __name__ == "__main__":
    main()
