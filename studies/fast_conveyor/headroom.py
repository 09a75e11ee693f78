#!/usr/bin/env python3
# Saturation margins at ss 0 C and ff 85 C, and the supply current of one conveyor at every corner
import argparse
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

from bench import CASES, CORNERS, IDLE, IDLE_GUESSES, check, deck, op_control, parse_print, run, saturation_margins
from loop import design_from, injection

CONVEYOR = ["nt", "na", "nb", "up", "turn", "down", "ncas", "follower", "pull", "mc"]
REFERENCES = ["npu", "pcs"]


def operating(corner, temp, design, case):
    for guess in range(len(IDLE_GUESSES) if case[0] == "idle" else 1):
        # the same deck as the loop bench, with the 0 V break in place, so the idle guesses land alike
        stdout, _ = run(deck(corner, temp, 0, design, case, op_control(design, "fgate"), fgate="fgate",
                             extra=injection("follower"), guess=guess), label="op")
        values = parse_print(stdout)
        if not check(values, case, design):
            break
    return values


def current(values, name, index=0, kind=None):
    kind = kind or ("nmos" if name.startswith("n") or name in ("down", "ncas", "mn3", "msum") else "pmos")
    return abs(values[f"@n.x{name}_{index}.nsg13_lv_{kind}[ids]"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--set", nargs="*", metavar="FIELD=VALUE")
    parser.add_argument("--rails", nargs="+", type=float, help="only the pull-up at ff 85 C for these vpu values")
    arguments = parser.parse_args()
    design = design_from(arguments.set)
    if arguments.rails:
        pull_up(design, arguments.rails)
        return
    cases = [CASES[0], CASES[2], IDLE]
    jobs = [(corner, temp, case) for corner, temp in (("ss", 0), ("ff", 85)) for case in cases]
    with ThreadPoolExecutor(max_workers=3) as pool:
        points = list(pool.map(lambda job: operating(job[0], job[1], design, job[2]), jobs))

    print("| Corner | Case | Mc gate (V) | Output (V) | vcas (V) | End - vx (mV) | " + " | ".join(CONVEYOR + REFERENCES) + " |")
    print("|---" * (6 + len(CONVEYOR + REFERENCES)) + "|")
    for (corner, temp, case), values in zip(jobs, points):
        margin = saturation_margins(values, design, temp, "fgate")
        print(f"| {corner} {temp} C | {case[0]} | {values['v(gate)']:.3f} | {values['v(out)']:.3f} | "
              f"{values['v(vcas)']:.3f} | {1e3 * (values['v(end)'] - 0.7):.2f} | " + " | ".join(f"{1e3 * margin[name]:.0f}" for name in CONVEYOR + REFERENCES)
              + " |")

    jobs = [(corner, temp, CASES[2]) for corner, temp in CORNERS]
    with ThreadPoolExecutor(max_workers=3) as pool:
        points = list(pool.map(lambda job: operating(job[0], job[1], design, job[2]), jobs))
    print("\nSupply current at 10 nA, in nA")
    print("| Corner | Tail | up | turn | Conveyor from vdd | Pull-up from vpu | Pull-up reference (vpu) | "
          "Cascode bias (vpu) | iref diode (vdd) | Zero copy (vmc) | Whole vpu, two conveyors | "
          "Per conveyor, references halved |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for (corner, temp, case), values in zip(jobs, points):
        tail = current(values, "nt")
        up = current(values, "up")
        turn = current(values, "turn")
        own = current(values, "pa") + current(values, "pb") + up + turn
        pull = current(values, "pull")
        reference = current(values, "ppu")
        cascode = current(values, "pcs")
        iref = current(values, "nr")
        copy = current(values, "tcopy", kind="pmos") if design.track_copy_w else 0.0
        print(f"| {corner} {temp} C | {1e9 * tail:.1f} | {1e9 * up:.1f} | {1e9 * turn:.1f} | {1e9 * own:.1f} | "
              f"{1e9 * pull:.1f} | {1e9 * reference:.1f} | {1e9 * cascode:.1f} | {1e9 * iref:.1f} | "
              f"{1e9 * copy:.1f} | {1e9 * (2 * pull + reference + cascode):.1f} | "
              f"{1e9 * (own + pull + copy + (reference + cascode) / 2):.1f} |")


def pull_up(design, rails):
    jobs = [(rail, case) for rail in rails for case in (CASES[0], IDLE)]
    with ThreadPoolExecutor(max_workers=3) as pool:
        points = list(pool.map(lambda job: operating("ff", 85, replace(design, vpu=job[0]), job[1]), jobs))
    print("| vpu (V) | Case | Mc gate (V) | End - vx (mV) | Pull-up VSD (mV) | Pull-up current (nA) | Pull-up margin (mV) |")
    print("|---|---|---|---|---|---|---|")
    for (rail, case), values in zip(jobs, points):
        margin = saturation_margins(values, replace(design, vpu=rail), 85, "fgate")["pull"]
        print(f"| {rail:.3f} | {case[0]} | {values['v(gate)']:.3f} | {1e3 * (values['v(end)'] - 0.7):.2f} | "
              f"{1e3 * (rail - values['v(gate)']):.0f} | {1e9 * current(values, 'pull'):.1f} | {1e3 * margin:.0f} |")


if __name__ == "__main__":
    main()
