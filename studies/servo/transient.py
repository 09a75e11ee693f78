# Idle end and recovery: 10 nA on node 1 for 10 ms, then on node 10, 1 pF on every node
import sys

import numpy as np

import bench
from characterise import table

CORNER = sys.argv[1] if len(sys.argv) > 1 else "tt27"
MOVE = 10e-3
STOP = float(sys.argv[2]) if len(sys.argv) > 2 else 30e-3
OFFSET = float(sys.argv[3]) if len(sys.argv) > 3 else 0.0
TAG = f"{CORNER}_offset{OFFSET * 1e6:+.0f}u" if OFFSET else CORNER


def main():
    # trimmed state with the spot on node 10, taken as the state before the idle
    balanced = {10: 10e-9}
    start = bench.start_point(CORNER, balanced, cpd=1.0, folder=f"start_tran_{TAG}_balanced")
    output = bench.run(f"tran_{TAG}_balanced", bench.deck(CORNER, balanced, cpd=1.0, start=start, offset=OFFSET),
                       bench.op_control())
    trimmed = bench.values(output)["v(xservo.vint)"]

    idle = {1: 10e-9}
    start = bench.start_point(CORNER, idle, cpd=1.0, folder=f"start_tran_{TAG}_idle")
    text = bench.deck(CORNER, idle, cpd=1.0, start=start, offset=OFFSET)
    text = text.replace("Iin1 n1 0 1e-08", f"Iin1 n1 0 pwl(0 10n {MOVE} 10n {MOVE + 1e-6} 0)")
    text = text.replace("Iin10 n10 0 0", f"Iin10 n10 0 pwl(0 0 {MOVE} 0 {MOVE + 1e-6} 10n)")
    text += f".ic v(xservo.vint)={trimmed:.6f}\n.option method=gear\n"
    control = (f"tran 5u {STOP} 0 20u\n"
               "wrdata wave.txt v(n20)-v(n1) v(xservo.vint) v(vtrim) v(xservo.hold) v(gate1) v(gate2)\n")
    bench.run(f"tran_{TAG}", text, control, timeout=3000)
    data = np.loadtxt(f"{bench.RUN_ROOT}/tran_{TAG}/wave.txt")
    time, difference, vint, hold = data[:, 0], data[:, 1], data[:, 3], data[:, 7]
    before = time < MOVE
    print(f"trimmed vint {trimmed:.4f} V")
    print(f"idle: vint from {vint[before].min():.4f} to {vint[before].max():.4f} V, "
          f"hold {hold[before][-1]:.2f} V at the end of the idle, end difference {difference[before][-1] * 1e3:.3f} mV")
    after = ~before
    outside = np.where(after & (np.abs(difference - OFFSET) > 50e-6))[0]
    if not after.any():
        print("the run stopped before the move")
        return
    if len(outside) and outside[-1] + 1 < len(time):
        settled = time[outside[-1] + 1] - MOVE
        print(f"within 50 uV from {settled * 1e3:.3f} ms after the move")
    else:
        print("not within 50 uV by the end")
    print(f"peak difference after the move {np.abs(difference[after]).max() * 1e3:.3f} mV, "
          f"final {difference[-1] * 1e6:.1f} uV, vint final {vint[-1]:.4f} V")
    for mark in (9.9e-3, 10.5e-3, 11e-3, 12e-3, 15e-3, 20e-3, 25e-3, STOP):
        index = min(np.searchsorted(time, mark), len(time) - 1)
        print(f"  t {time[index] * 1e3:6.2f} ms  end2-end1 {difference[index] * 1e6:9.1f} uV  vint {vint[index]:.4f}  "
              f"hold {hold[index]:.2f}")


if __name__ == "__main__":
    main()
