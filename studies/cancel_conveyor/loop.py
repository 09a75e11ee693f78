#!/usr/bin/env python3
# Loop gain of the cancellation conveyor by double injection at Mc's gate, in the whole sensor
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from bench import CORNERS, QUICK, cell_text, header, nodeset, read_table, run


# node 20 mirrors node 1 for this loop, so the sweep leaves it out
CASES = [(1, 1e-9), (10, 1e-9), (1, 10e-9), (10, 10e-9)]


def broken(cell):
    """The amplifier drives `amp`, and a zero source joins it to Mc's gate."""
    lines = []
    for line in cell.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("xm") and fields[1] == "gate" and "xmc" not in fields[0].lower():
            fields[1] = "amp"
            line = " ".join(fields)
        if line.startswith(".ends"):
            lines += ["vinj gate amp dc 0 ac 1", "iinj 0 gate dc 0 ac 0"]
        lines.append(line)
    return "\n".join(lines) + "\n"


def quiet_copies(text):
    """Bench only: the copies take Mc's gate through a 1 GH inductor, which keeps their DC and cuts their AC path."""
    text = text.replace(" gate Mcopy1_s1 vmc", " gatecopy Mcopy1_s1 vmc").replace(" gate Mcopy2_s1 vmc", " gatecopy Mcopy2_s1 vmc")
    text = text.replace(" gate vmc vmc sg13_lv_pmos w=1u", " gatecopy vmc vmc sg13_lv_pmos w=1u")
    return text.replace("Xconveyor dn vx gate", "Lcopy gate gatecopy 1e9\nXconveyor dn vx gate")


def return_ratio(voltage, current):
    """Middlebrook's double injection, T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    voltage_ratio = -voltage["v(xpsd.xcancel.xconveyor.amp)"] / voltage["v(xpsd.xcancel.gate)"]
    injected = current["i(v.xpsd.xcancel.xconveyor.vinj)"]
    current_ratio = injected / (1 - injected)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margins(frequency, ratio):
    magnitude = np.abs(ratio)
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    phase -= 360 * np.round(phase[0] / 360)
    above = magnitude >= 1
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if not len(crossings):
        return magnitude[0], float("nan"), float("nan"), float("nan")

    def at(index, values):
        scale = np.log(magnitude[index]) / (np.log(magnitude[index]) - np.log(magnitude[index + 1]))
        return values[index] + scale * (values[index + 1] - values[index])

    phase_margin = min(180 + at(index, phase) for index in crossings)
    unity = float(np.exp(at(crossings[-1], np.log(frequency))))
    beyond = np.nonzero((frequency > unity) & (phase <= -180))[0]
    gain_margin = -20 * np.log10(magnitude[beyond[0]]) if len(beyond) else float("inf")
    return magnitude[0], unity, phase_margin, gain_margin


def point(corner, temp, position, current, cell, copies=True):
    cards, _ = nodeset(corner, temp, position, current, cell)
    deck = header(corner, temp, position, current, broken(cell), "loop gain")
    if not copies:
        deck = quiet_copies(deck)
    deck += cards + """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 20 0.1 100meg
wrdata voltage.dat v(xpsd.xcancel.xconveyor.amp) v(xpsd.xcancel.gate)
alter @v.xpsd.xcancel.xconveyor.vinj[acmag] = 0
alter @i.xpsd.xcancel.xconveyor.iinj[acmag] = 1
ac dec 20 0.1 100meg
wrdata current.dat i(v.xpsd.xcancel.xconveyor.vinj)
.endc
.end
"""
    folder = run(deck, ["voltage.dat", "current.dat"], f"loop-{corner}{temp}-{position}-{current * 1e9:g}")
    voltage = read_table(os.path.join(folder, "voltage.dat"))
    ratio = return_ratio(voltage, read_table(os.path.join(folder, "current.dat")))
    np.save(os.path.join(folder, "ratio.npy"), np.vstack([voltage["frequency"].real, ratio]))
    return (corner, temp, position, current) + margins(voltage["frequency"].real, ratio)


def main():
    cell = cell_text()
    quick = "--quick" in sys.argv
    copies = "--quiet-copies" not in sys.argv
    arguments = [item for item in sys.argv[1:] if not item.startswith("--")]
    corners = [(name, int(temp)) for name, temp in (item.split(":") for item in arguments)] or CORNERS
    jobs = [(corner, temp, position, current) for corner, temp in corners
            for position, current in (QUICK if quick else CASES)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        rows = list(pool.map(lambda job: point(*job, cell, copies), jobs))
    print("| Corner | Input | DC loop gain (dB) | Unity gain (Hz) | Phase margin (deg) | Gain margin (dB) |")
    print("|---|---|---|---|---|---|")
    for corner, temp, position, current, dc, unity, phase, gain in rows:
        print(f"| {corner} {temp} C | {current * 1e9:g} nA on {position} | {20 * np.log10(dc):.1f} | {unity:.3g} | "
              f"{phase:.1f} | {gain:.1f} |")
    worst = min(rows, key=lambda row: row[6] if np.isfinite(row[6]) else -1e9)
    lowest_gain = min(rows, key=lambda row: row[7])
    print(f"lowest phase margin {worst[6]:.1f} deg at {worst[0]} {worst[1]} C, {worst[3] * 1e9:g} nA on {worst[2]}; "
          f"lowest gain margin {lowest_gain[7]:.1f} dB at {lowest_gain[0]} {lowest_gain[1]} C, "
          f"{lowest_gain[3] * 1e9:g} nA on {lowest_gain[2]}")


if __name__ == "__main__":
    main()
