#!/usr/bin/env python3
# End-node settling after the input moves from node 2 to node 19
import argparse

import numpy as np

from bench import ALPHA, VX, Compensation, bench, node, run

START = 0.5e-3
EDGE = 1e-6


def deck(compensation, corner, temp, cpd, current, stop, step):
    sources = (f"iold {node(2)} 0 pwl(0 {current} {START} {current} {START + EDGE} 0)\n"
               f"inew {node(19)} 0 pwl(0 0 {START} 0 {START + EDGE} {current})\n"
               f"ireplica vg 0 {ALPHA * current}\n")
    return bench(corner, temp, cpd, compensation, sources) + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(end) v(out) v(first) i(vfar)
tran {step} {stop} 0 {step}
wrdata settle.dat v(end) v(out) v(first) i(vfar)
.endc
.end
"""


def settling(time, error, tolerance):
    """Time after the switch at which the error last leaves the tolerance band."""
    outside = np.nonzero(np.abs(error) > tolerance)[0]
    if not len(outside):
        return 0.0
    if outside[-1] == len(time) - 1:
        return float("inf")
    return float(time[outside[-1] + 1] - START)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--miller", type=float, default=50.0, help="Miller capacitor in pF")
    parser.add_argument("--nulling", type=float, default=1.5e6, help="nulling resistor in ohm")
    parser.add_argument("--cpd", type=float, default=1.0)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=int, default=27)
    parser.add_argument("--current", type=float, default=1e-9)
    parser.add_argument("--stop", type=float, default=5e-3)
    parser.add_argument("--step", type=float, default=1e-6)
    arguments = parser.parse_args()
    compensation = Compensation(arguments.miller, arguments.nulling)
    table = run(deck(compensation, arguments.corner, arguments.temp, arguments.cpd, arguments.current,
                     arguments.stop, arguments.step), ["settle.dat"], label="tran")["settle.dat"]
    time = table["time"]
    error = table["v(end)"] - VX
    after = time >= START
    print(f"compensation: {compensation.describe()}, {arguments.corner} {arguments.temp} C, cpd {arguments.cpd:g} pF")
    print(f"end error before the switch {error[~after][-1] * 1e6:.1f} uV, at the end {error[-1] * 1e6:.1f} uV")
    print(f"largest end error after the switch {np.max(np.abs(error[after])) * 1e3:.2f} mV")
    for tolerance in (1e-3, 0.1e-3):
        print(f"settled within {tolerance * 1e3:g} mV after {settling(time[after], error[after], tolerance) * 1e6:.0f} us")
    tail = after & (time > time[-1] - 0.5e-3)
    print(f"last 0.5 ms: end error {error[tail].min() * 1e6:.1f} to {error[tail].max() * 1e6:.1f} uV, "
          f"Mc gate {table['v(out)'][tail].min():.4f} to {table['v(out)'][tail].max():.4f} V, "
          f"far end current {-table['i(vfar)'][-1] * 1e9:.3f} nA")


if __name__ == "__main__":
    main()
