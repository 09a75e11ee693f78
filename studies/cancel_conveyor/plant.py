#!/usr/bin/env python3
# Plant of the cancellation loop with an ideal gate driver: gate voltage, Mc current and gm, dn and gate capacitance
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from bench import CANCEL, CASES, CELL, CORNERS, HERE, cell_text, header, nodeset, read_table, run

FREQUENCIES = [10.0, 100.0, 1e3, 1e4]


def point(corner, temp, position, current):
    cell = cell_text(os.path.join(HERE, "ideal.spice"))
    cards, _ = nodeset(corner, temp, position, current, cell)
    deck = header(corner, temp, position, current, cell, "plant") + cards + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let mc = i(v.{CELL}.vsense)
let error = v({CANCEL}.dn) - v(xpsd.vx)
wrdata op.dat error v({CANCEL}.gate) mc v(xpsd.vg) v(xpsd.vmc) v(xpsd.vx)
ac dec 1 10 10k
let mc = i(v.{CELL}.vsense)
let drive = i(b.{CELL}.bgate)
wrdata ac.dat v({CANCEL}.gate) v({CANCEL}.dn) mc drive
.endc
.end
"""
    folder = run(deck, ["op.dat", "ac.dat"], f"plant-{corner}{temp}-{position}-{current * 1e9:g}")
    operating = read_table(os.path.join(folder, "op.dat"))
    small = read_table(os.path.join(folder, "ac.dat"))
    omega = 2 * np.pi * small["frequency"].real
    gate, dn, mc, drive = (small[name] for name in small if name != "frequency")
    gm = -mc / gate
    cdn = (mc / dn / (1j * omega)).real
    gdn = (mc / dn).real
    cgate = (-drive / gate / (1j * omega)).real
    values = [operating[name][0] for name in list(operating)[1:]]
    return (corner, temp, position, current, values, abs(gm[1]), cdn[2], gdn[0], cgate[2])


def main():
    corners = CORNERS if len(sys.argv) < 2 else [(name, int(temp)) for name, temp in
                                                 (item.split(":") for item in sys.argv[1:])]
    jobs = [(corner, temp, position, current) for corner, temp in corners for position, current in CASES]
    with ThreadPoolExecutor(max_workers=2) as pool:
        rows = list(pool.map(lambda job: point(*job), jobs))
    print("| Corner | Input | dn - vx (mV) | Gate (V) | Mc (pA) | vg (V) | vmc (V) | gm(Mc) (nS) | C(dn) (pF) "
          "| g(dn) (nS) | C(gate) (pF) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for corner, temp, position, current, values, gm, cdn, gdn, cgate in rows:
        error, gate, mc, vg, vmc, vx = values
        print(f"| {corner} {temp} C | {current * 1e9:g} nA on {position} | {error * 1e3:.2f} | {gate:.3f} | "
              f"{mc * 1e12:.2f} | {vg:.3f} | {vmc:.3f} | {gm * 1e9:.3g} | {cdn * 1e12:.2f} | {gdn * 1e9:.3g} | "
              f"{cgate * 1e12:.3f} |")


if __name__ == "__main__":
    main()
