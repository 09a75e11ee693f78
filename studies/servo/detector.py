# Idle detector alone: the hold output against one Mc gate, the other gate active
import sys

import numpy as np

import bench
from characterise import table


def sweep(corner):
    process, temperature = bench.CORNERS[corner]
    text = (f"* detector\n.lib cornerMOSlv.lib mos_{process}\n.lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ\n"
            f".temp {temperature}\n.option gmin=1e-15 abstol=1e-13\n" + bench.servo() +
            "Vdd vdd 0 1.2\nVmc vmc 0 1.0\nVend1 end1 0 0.7\nVend2 end2 0 0.7\nVgate1 gate1 0 0.85\nVgate2 gate2 0 0.85\n"
            "Iref vdd vbn 100n\n" + bench.stack("nref", "vbn", "vbn", "0", "0", "n", 1, 10) +
            "Xservo end1 end2 gate1 gate2 vmc vbn vtrim vtr vdd servo\n")
    control = "dc Vgate2 0.9 1.15 0.002\nprint v(xservo.hold) v(xservo.run) > hold.txt\n"
    bench.run(f"detector_{corner}", text, control)
    return table(f"{bench.RUN_ROOT}/detector_{corner}/hold.txt")


if __name__ == "__main__":
    for corner in sys.argv[1].split(","):
        data = sweep(corner)
        above = np.where(data[:, 1] > 0.6)[0]
        threshold = data[above[0], 0] if len(above) else float("nan")
        print(f"{corner}: hold rises through 0.6 V at gate {threshold:.3f} V "
              f"(hold {data[0, 1]:.3f} V at {data[0, 0]:.2f} V, {data[-1, 1]:.3f} V at {data[-1, 0]:.2f} V)")
