# Mismatch samples at tt 27 C: end 2 minus end 1 with the servo closed
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import bench

INPUTS = {10: 0.5e-9, 11: 0.5e-9}


def sample(seed, corner="tt27"):
    name = f"{corner}_seed{seed}"
    start = bench.start_point(corner, INPUTS, mismatch_seed=seed, folder=f"start_mm_{name}")
    output = bench.run(f"mm_{name}", bench.deck(corner, INPUTS, mismatch_seed=seed, start=start),
                       bench.op_control())
    found = bench.values(output)
    if "v(n20)" not in found or abs(found["v(n1)"] - 0.7) > 0.02:
        return seed, None
    return seed, found


if __name__ == "__main__":
    seeds = range(int(sys.argv[1]), int(sys.argv[2]) + 1)
    workers = int(os.environ.get("WORKERS", "3"))
    rows = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for seed, found in pool.map(sample, seeds):
            if found is None:
                print(f"seed {seed:3d} no solution", flush=True)
                continue
            difference = found["v(n20)"] - found["v(n1)"]
            rows.append((seed, difference, found["v(n1)"] - 0.7, found["v(xservo.vint)"], found["v(vtrim)"]))
            print(f"seed {seed:3d} end2-end1 {difference * 1e6:8.1f} uV  end1-vx {(found['v(n1)'] - 0.7) * 1e3:7.3f} mV  "
                  f"vint {found['v(xservo.vint)']:.3f}  vtrim {found['v(vtrim)']:.3f}", flush=True)
    data = np.array([row[1:] for row in rows])
    print(f"{len(rows)} samples: end2-end1 mean {data[:, 0].mean() * 1e6:.1f} uV sigma {data[:, 0].std(ddof=1) * 1e6:.1f} uV, "
          f"end1-vx sigma {data[:, 1].std(ddof=1) * 1e3:.3f} mV, vint {data[:, 2].min():.3f} to {data[:, 2].max():.3f} V")
