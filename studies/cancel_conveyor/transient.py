#!/usr/bin/env python3
# Step response of the cancellation loop: 10 % input step on node 1 in the whole sensor
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from bench import CANCEL, cell_text, header, nodeset, read_table, run

STEP_AT = 1e-3
STOP = 3e-3


def point(corner, temp, current, cell):
    cards, _ = nodeset(corner, temp, 1, current, cell)
    deck = header(corner, temp, 1, current, cell, "input step") + cards + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1u {STOP} 0 2u
let error = v({CANCEL}.dn) - v(xpsd.vx)
wrdata step.dat error v({CANCEL}.gate) v(xpsd.vg) v(in1)
.endc
.end
"""
    deck = deck.replace(f"Iin in1 0 {current}",
                        f"Iin in1 0 pwl(0 {current} {STEP_AT} {current} {STEP_AT + 1e-6} {1.1 * current})")
    folder = run(deck, ["step.dat"], f"step-{corner}{temp}-{current * 1e9:g}")
    table = read_table(os.path.join(folder, "step.dat"))
    np.save(os.path.join("/tmp/cancel_conveyor", f"step-{corner}{temp}-{current * 1e9:g}.npy"),
            np.vstack([table[name] for name in table]))
    return corner, temp, current, table


def extrema(values):
    """Count of local extrema above a tenth of the largest excursion, a ringing check."""
    excursion = values - values[-1]
    span = np.max(np.abs(excursion))
    slope = np.sign(np.diff(values))
    turns = np.nonzero(slope[:-1] * slope[1:] < 0)[0] + 1
    return sum(1 for index in turns if abs(excursion[index]) > 0.1 * span)


def main():
    cell = cell_text()
    corners = [(name, int(temp)) for name, temp in (item.split(":") for item in sys.argv[1:])] or [("tt", 27)]
    jobs = [(corner, temp, current) for corner, temp in corners for current in (1e-9, 10e-9)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        rows = list(pool.map(lambda job: point(*job, cell), jobs))
    print("| Corner | Input | dn - vx before (mV) | dn - vx peak after (mV) | dn - vx at end (mV) | Gate move (mV) "
          "| Gate overshoot (%) | Gate extrema | Gate swing in last 0.5 ms (uV) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for corner, temp, current, table in rows:
        time = table["time"]
        error = table["error"]
        gate = table[f"v({CANCEL}.gate)"]
        before = time < STEP_AT
        after = time >= STEP_AT
        move = gate[-1] - gate[before][-1]
        overshoot = 100 * max(0.0, np.max(np.sign(move) * (gate[after] - gate[-1]))) / abs(move)
        last = time > STOP - 0.5e-3
        peak = error[after][np.argmax(np.abs(error[after] - error[before][-1]))]
        print(f"| {corner} {temp} C | {current * 1e9:g} nA + 10 % on 1 | {error[before][-1] * 1e3:.2f} | "
              f"{peak * 1e3:.2f} | {error[-1] * 1e3:.2f} | {move * 1e3:.2f} | {overshoot:.1f} | "
              f"{extrema(gate[after])} | {np.ptp(gate[last]) * 1e6:.1f} |")


if __name__ == "__main__":
    main()
