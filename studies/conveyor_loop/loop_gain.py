#!/usr/bin/env python3
# Return ratio of the conveyor loop by double injection, with unity-gain frequency and margins
import argparse
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from bench import CORNERS, Compensation, bench, dc_sources, mim_area, run

# input position and current, chosen for the end current of the conveyor on node 1
CASES = [("53 pA", 19, 1e-9), ("0.95 nA", 2, 1e-9), ("10 nA", 1, 10e-9)]

# driver and load side of each break
BREAKS = {"gate": ("out", "gate"), "input": ("end", "sense")}


def deck(corner, temp, cpd, compensation, position, current, where):
    driver, load = BREAKS[where]
    injection = (f"vinj {load} {driver} dc 0 ac 1\n"
                 f"iinj 0 {load} dc 0 ac 0\n")
    connections = dict(gate="gate") if where == "gate" else dict(sense="sense")
    return bench(corner, temp, cpd, compensation, dc_sources(position, current), extra=injection,
                 **connections) + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata op.dat v(end) v(out) v(first) v(vg) i(vfar)
ac dec 40 0.01 100meg
wrdata voltage.dat v({driver}) v({load})
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 0.01 100meg
wrdata current.dat i(vinj)
.endc
.end
"""


def return_ratio(tables, driver, load):
    """Middlebrook's double injection, T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    voltage = tables["voltage.dat"]
    current = tables["current.dat"]["i(vinj)"]
    voltage_ratio = -voltage[f"v({driver})"] / voltage[f"v({load})"]
    current_ratio = current / (1 - current)
    ratio = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    return voltage["frequency"].real, ratio


def margins(frequency, ratio):
    """Unity-gain frequency, phase margin at the last crossing, lowest phase margin and gain margin."""
    magnitude = np.abs(ratio)
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    phase -= 360 * np.round(phase[0] / 360)
    above = magnitude >= 1
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if not len(crossings):
        return dict(dc=magnitude[0], unity=float("nan"), phase=float("nan"), lowest=float("nan"),
                    gain=float("nan"), conditional=False)

    def at(index, values):
        scale = np.log(magnitude[index]) / (np.log(magnitude[index]) - np.log(magnitude[index + 1]))
        return values[index] + scale * (values[index + 1] - values[index])

    margins_all = [180 + at(index, phase) for index in crossings]
    last = crossings[-1]
    unity = float(np.exp(at(last, np.log(frequency))))

    # gain margin at the first -180 degree crossing above the unity-gain frequency
    beyond = np.nonzero((frequency > unity) & (phase <= -180))[0]
    gain = -20 * np.log10(magnitude[beyond[0]]) if len(beyond) else float("inf")

    # a -180 degree crossing below the unity-gain frequency with gain above one
    conditional = bool(np.any((frequency < unity) & (phase <= -180) & above))
    return dict(dc=magnitude[0], unity=unity, phase=margins_all[-1], lowest=min(margins_all), gain=gain,
                conditional=conditional)


def point(corner, temp, cpd, compensation, case, where):
    label, position, current = case
    driver, load = BREAKS[where]
    tables = run(deck(corner, temp, cpd, compensation, position, current, where),
                 ["op.dat", "voltage.dat", "current.dat"], label="ac")
    frequency, ratio = return_ratio(tables, driver, load)
    operating = tables["op.dat"]
    result = margins(frequency, ratio)
    result.update(corner=f"{corner} {temp} C", cpd=cpd, case=label, end=float(operating["v(end)"][0].real),
                  out=float(operating["v(out)"][0].real), end_current=-float(operating["i(vfar)"][0].real),
                  frequency=frequency, ratio=ratio)
    return result


def sweep(compensation, where="gate", cases=CASES, corners=CORNERS, capacitances=(0, 1)):
    jobs = [(corner, temp, cpd, compensation, case, where)
            for corner, temp in corners for cpd in capacitances for case in cases]
    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(lambda job: point(*job), jobs))


def report(compensation, rows, where):
    area = mim_area(compensation.miller) + mim_area(compensation.shunt)
    print(f"compensation: {compensation.describe()}, MIM area {area:.0f} um2, break at {where}")
    print("| Corner | cpd (pF) | End current | End (V) | Mc gate (V) | DC gain (dB) | Unity gain (Hz) | "
          "Phase margin (deg) | Lowest phase margin (deg) | Gain margin (dB) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        note = " (conditional)" if row["conditional"] else ""
        gain = f"{row['gain']:.1f}{note}" if row["phase"] > 0 else "unstable"
        print(f"| {row['corner']} | {row['cpd']:g} | {row['case']} | {row['end']:.4f} | {row['out']:.3f} | "
              f"{20 * np.log10(row['dc']):.1f} | {row['unity']:.3g} | {row['phase']:.1f} | {row['lowest']:.1f} | "
              f"{gain} |")
    worst = min(rows, key=lambda row: row["lowest"] if np.isfinite(row["lowest"]) else -1e9)
    print(f"lowest phase margin {worst['lowest']:.1f} deg at {worst['corner']}, cpd {worst['cpd']:g} pF, "
          f"{worst['case']}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--miller", type=float, default=0.0, help="Miller capacitor in pF")
    parser.add_argument("--nulling", type=float, default=0.0, help="nulling resistor in ohm")
    parser.add_argument("--shunt", type=float, default=0.0, help="first-stage output to ground in pF")
    parser.add_argument("--break-at", choices=sorted(BREAKS), default="gate")
    parser.add_argument("--save", help="write every return ratio to this .npz file")
    parser.add_argument("--survey", nargs="+", metavar="PF:OHM",
                        help="only print the lowest phase margin of each Miller and nulling pair")
    arguments = parser.parse_args()
    if arguments.survey:
        for pair in arguments.survey:
            miller, nulling = (float(value) for value in pair.split(":"))
            rows = sweep(Compensation(miller, nulling), arguments.break_at)
            worst = min(rows, key=lambda row: row["lowest"] if np.isfinite(row["lowest"]) else -1e9)
            print(f"| {miller:g} | {nulling / 1e6:g} | {mim_area(miller):.0f} | {worst['lowest']:.1f} | "
                  f"{worst['corner']}, cpd {worst['cpd']:g} pF, {worst['case']} |")
        return
    compensation = Compensation(arguments.miller, arguments.nulling, arguments.shunt)
    rows = sweep(compensation, arguments.break_at)
    report(compensation, rows, arguments.break_at)
    if arguments.save:
        np.savez(arguments.save, **{f"{row['corner']}|{row['cpd']:g}|{row['case']}": np.vstack(
            [row["frequency"], row["ratio"]]) for row in rows})


if __name__ == "__main__":
    main()
