# Open-loop characteristics: trim curve and preamplifier gain
import sys

import numpy as np

import bench


def table(path):
    rows = []
    for line in open(path):
        fields = line.split()
        if fields and fields[0].isdigit():
            rows.append([float(value) for value in fields[1:]])
    return np.array(rows)


def trim_curve(corner, inputs, tag):
    text = bench.deck(corner, inputs, extra="Vbreak vtrimg 0 0.5\n")
    control = ("dc Vbreak 1.05 0.25 -0.01\nprint v(n20)-v(n1) > trim.txt\n")
    bench.run(f"trim_{corner}_{tag}", text, control)
    return table(f"{bench.RUN_ROOT}/trim_{corner}_{tag}/trim.txt")


def preamp(corner, inputs, tag):
    text = bench.deck(corner, inputs, extra="Vbreak vtrimg vtr 0\n")
    control = ("dc Vofs -2m 2m 0.5m\nprint v(xservo.o2)-v(xservo.o1) v(vtrim) > gain.txt\n")
    bench.run(f"gain_{corner}_{tag}", text, control)
    return table(f"{bench.RUN_ROOT}/gain_{corner}_{tag}/gain.txt")


if __name__ == "__main__":
    corner = sys.argv[1]
    what = sys.argv[2]
    inputs = {10: 10e-9}
    if what == "trim":
        data = trim_curve(corner, inputs, "1n")
        slope = np.gradient(data[:, 1], data[:, 0])
        for (vtrim, difference), gain in zip(data, slope):
            print(f"{vtrim:.3f} {difference * 1e3:8.3f} mV  gain {gain:.4f}")
    else:
        data = preamp(corner, inputs, "1n")
        for offset, difference, output in data:
            print(f"{offset * 1e3:6.2f} mV  o2-o1 {difference * 1e3:8.3f} mV  out {output:.3f}")
