#!/usr/bin/env python3
# Peak-to-peak swing of the snapshot's oscillation, from tr2.txt of oscillation_deck.sp
import sys

import numpy as np

NAMES = ["in1", "vx", "gate", "dn", "vpu", "vmc", "out1", "vg", "follow", "gate2", "out2"]

data = np.loadtxt(sys.argv[1] if len(sys.argv) > 1 else "tr2.txt")
late = data[:, 0] > 200e-6
for index, name in enumerate(NAMES):
    values = data[late, index + 1]
    print(f"{name:8s} mean {values.mean():.4f} V, peak to peak {np.ptp(values) * 1e3:.2f} mV")
