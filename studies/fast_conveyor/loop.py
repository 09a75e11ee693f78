#!/usr/bin/env python3
# Return ratio of the fast conveyor loop, broken at the follower's gate, over seven corners
import argparse
import json
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import numpy as np

from bench import (CASES, CORNERS, IDLE, IDLE_GUESSES, VMC, VX, Design, check, deck, op_control, parse_print,
                   run, saturation_margins)

# driver and load side of each break
BREAKS = {"follower": ("out", "fgate"), "input": ("end", "sense")}


def connections(where):
    return dict(fgate="fgate") if where == "follower" else dict(sense="sense")


def injection(where):
    driver, load = BREAKS[where]
    return f"vinj {load} {driver} dc 0 ac 1\niinj 0 {load} dc 0 ac 0\n"


def control(design, where):
    driver, load = BREAKS[where]
    return op_control(design, **connections(where)) + f"""set wr_singlescale
set wr_vecnames
ac dec 40 0.01 100meg
wrdata voltage.dat v({driver}) v({load})
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 0.01 100meg
wrdata current.dat i(vinj)
"""


def return_ratio(tables, where):
    """Middlebrook's double injection, T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    driver, load = BREAKS[where]
    voltage = tables["voltage.dat"]
    current = tables["current.dat"]["i(vinj)"]
    voltage_ratio = -voltage[f"v({driver})"] / voltage[f"v({load})"]
    current_ratio = current / (1 - current)
    ratio = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    return voltage["frequency"].real, ratio


def margins(frequency, ratio):
    """Unity gain at the last downward crossing, its phase margin, the lowest over all crossings, and the
    gain margin at the first -180 degree crossing above it (the rules of studies/conveyor_loop)."""
    magnitude = np.abs(ratio)
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    phase -= 360 * np.round(phase[0] / 360)
    above = magnitude >= 1
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if not len(crossings):
        return dict(dc=magnitude[0], unity=float("nan"), phase=float("nan"), lowest=float("nan"),
                    gain=float("nan"))

    def at(index, values):
        scale = np.log(magnitude[index]) / (np.log(magnitude[index]) - np.log(magnitude[index + 1]))
        return values[index] + scale * (values[index + 1] - values[index])

    every = [180 + at(index, phase) for index in crossings]
    last = crossings[-1]
    unity = float(np.exp(at(last, np.log(frequency))))
    beyond = np.nonzero((frequency > unity) & (phase <= -180))[0]
    gain = -20 * np.log10(magnitude[beyond[0]]) if len(beyond) else float("inf")
    return dict(dc=magnitude[0], unity=unity, phase=every[-1], lowest=min(every), gain=gain)


def point(corner, temp, cpd, design, case, where="follower"):
    # an idle end is tried from each start guess until one solves to a true state
    for guess in range(len(IDLE_GUESSES) if case[0] == "idle" else 1):
        stdout, tables = run(deck(corner, temp, cpd, design, case, control(design, where), extra=injection(where),
                                  guess=guess, **connections(where)), ["voltage.dat", "current.dat"], label="ac")
        values = parse_print(stdout)
        if not check(values, case, design):
            break
    frequency, ratio = return_ratio(tables, where)
    result = margins(frequency, ratio)
    result.update(corner=f"{corner} {temp} C", temp=temp, cpd=cpd, case=case[0], values=values,
                  problems=check(values, case, design), end=values["v(end)"] - VX, gate=values["v(gate)"],
                  out=values["v(out)"], mc=abs(values["@n.xmcd_0.nsg13_lv_pmos[ids]"]),
                  saturation=saturation_margins(values, design, temp, **connections(where)))
    return result


def sweep(design, cases=CASES, corners=CORNERS, capacitances=(0, 1), workers=3, where="follower"):
    jobs = [(corner, temp, cpd, design, case, where)
            for corner, temp in corners for cpd in capacitances for case in cases]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: point(*job), jobs))


def score(value):
    return value if np.isfinite(value) else -1e9


def worst(rows):
    phase = min(rows, key=lambda row: score(row["lowest"]))
    gain = min(rows, key=lambda row: -1e9 if np.isnan(row["gain"]) else row["gain"])
    return phase, gain


def where(row):
    return f"{row['corner']}, cpd {row['cpd']:g} pF, {row['case']}"


def table(rows):
    print("| Corner | cpd (pF) | End current | End - vx (mV) | Mc gate (V) | DC gain (dB) | Unity gain (Hz) | "
          "Phase margin (deg) | Gain margin (dB) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        flag = " (!)" if row["problems"] else ""
        print(f"| {row['corner']} | {row['cpd']:g} | {row['case']}{flag} | {1e3 * row['end']:.2f} | {row['gate']:.3f} | "
              f"{20 * np.log10(row['dc']):.1f} | {row['unity']:.3g} | {row['lowest']:.1f} | {row['gain']:.1f} |")
    for row in rows:
        if row["problems"]:
            print(f"refused: {where(row)}: {', '.join(row['problems'])}")


def summary(rows):
    phase, gain = worst(rows)
    below = sum(1 for row in rows if not (score(row["lowest"]) >= 45 and row["gain"] >= 10))
    refused = sum(1 for row in rows if row["problems"])
    cases = " / ".join(f"{min(score(row['lowest']) for row in rows if row['case'] == case[0]):.1f}" for case in CASES)
    return (f"{phase['lowest']:.1f} deg ({where(phase)}) | {gain['gain']:.1f} dB ({where(gain)}) | {cases} | "
            f"{below} | {refused}")


def design_from(arguments, base=Design()):
    changes = {}
    for pair in arguments or []:
        name, value = pair.split("=")
        kind = type(getattr(base, name))
        changes[name] = kind(float(value)) if kind in (int, float) else value
    return replace(base, **changes)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--set", nargs="*", metavar="FIELD=VALUE", help="Design fields, e.g. capacitance=10e-12")
    parser.add_argument("--survey", nargs="+", metavar="PF:MOHM", help="lowest margins of each C and R pair")
    parser.add_argument("--idle", action="store_true", help="also run the idle point at every corner")
    parser.add_argument("--idle-only", action="store_true", help="only the idle point at every corner")
    parser.add_argument("--save", help="write the rows as JSON")
    parser.add_argument("--break-at", choices=sorted(BREAKS), default="follower")
    arguments = parser.parse_args()
    design = design_from(arguments.set)
    if arguments.survey:
        print("| C (pF) | R (MOhm) | Lowest phase margin | Lowest gain margin | Lowest at 53 pA / 0.95 nA / 10 nA (deg) | "
              "Points below 45 deg or 10 dB | Refused |")
        print("|---|---|---|---|---|---|---|")
        for pair in arguments.survey:
            capacitance, resistance = (float(value) for value in pair.split(":"))
            rows = sweep(replace(design, capacitance=capacitance * 1e-12, resistance=resistance * 1e6),
                         where=arguments.break_at)
            print(f"| {capacitance:g} | {resistance:g} | {summary(rows)} |", flush=True)
        return
    rows = []
    if not arguments.idle_only:
        rows = sweep(design, where=arguments.break_at)
        table(rows)
        print(f"lowest: {summary(rows)}")
    if arguments.idle or arguments.idle_only:
        idle = sweep(design, cases=[IDLE], capacitances=(0,), where=arguments.break_at)
        print("\n| Corner | Mc gate - vmc (mV) | End - vx (mV) | Mc current (pA) | Pull-up current (nA) | DC gain (dB) | "
              "Unity gain (Hz) | Phase margin (deg) | Gain margin (dB) |")
        print("|---|---|---|---|---|---|---|---|---|")
        for row in idle:
            flag = " (refused: " + ", ".join(row["problems"]) + ")" if row["problems"] else ""
            pull = abs(row["values"]["@n.xpull_0.nsg13_lv_pmos[ids]"])
            print(f"| {row['corner']}{flag} | {1e3 * (row['gate'] - VMC):.0f} | {1e3 * row['end']:.2f} | "
                  f"{1e12 * row['mc']:.1f} | {1e9 * pull:.1f} | {20 * np.log10(row['dc']):.1f} | {row['unity']:.3g} | "
                  f"{row['lowest']:.1f} | {row['gain']:.1f} |")
        rows += idle
    if arguments.save:
        with open(arguments.save, "w") as handle:
            json.dump([{key: value for key, value in row.items() if key != "values"} for row in rows], handle,
                      indent=1, default=float)


if __name__ == "__main__":
    main()
