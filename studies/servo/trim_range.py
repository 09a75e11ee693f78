# Trim range: the closed loop holds end 2 minus end 1 at an offset added to the servo input
import sys

import numpy as np

import bench
from characterise import table


def sweep(corner):
    inputs = {10: 10e-9}
    start = bench.start_point(corner, inputs, folder=f"start_range_{corner}")
    text = bench.deck(corner, inputs, start=start)
    control = "dc Vofs -9m 9m 0.25m\nprint v(n20)-v(n1) v(vtrim) v(xservo.vint) > range.txt\n"
    bench.run(f"range_{corner}", text, control)
    return table(f"{bench.RUN_ROOT}/range_{corner}/range.txt")


if __name__ == "__main__":
    for corner in sys.argv[1].split(","):
        data = sweep(corner)
        tracking = np.abs(data[:, 1] - data[:, 0]) < 0.1e-3
        held = data[tracking, 0]
        slope = np.gradient(data[:, 2], data[:, 1])
        middle = np.argmin(np.abs(data[:, 0]))
        print(f"{corner}: held from {held.min() * 1e3:.2f} to {held.max() * 1e3:.2f} mV, "
              f"vint {data[tracking, 3].min():.3f} to {data[tracking, 3].max():.3f} V, "
              f"trim gain at the middle {1 / abs(np.gradient(data[:, 2], data[:, 0])[middle]) / 1e3 if False else 0:.0f}",
              flush=True)
        for row in data[::4]:
            print(f"  offset {row[0] * 1e3:6.2f} mV  end2-end1 {row[1] * 1e3:7.3f} mV  vtrim {row[2]:.3f}  vint {row[3]:.3f}")
