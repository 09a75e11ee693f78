# End 2 minus end 1 with the servo closed, seven corners and four inputs
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import bench


def solve(corner, case, seed=None, tag=""):
    node, current = bench.CASES[case]
    inputs = {node: current}
    name = f"{corner}_{case}{tag}"
    start = bench.start_point(corner, inputs, mismatch_seed=seed, folder=f"start_{name}")
    text = bench.deck(corner, inputs, mismatch_seed=seed, start=start)
    output = bench.run(f"closed_{name}", text, bench.op_control())
    found = bench.values(output)
    if "v(n20)" not in found:
        return name, None
    return name, found


def report(name, found):
    if found is None:
        return f"{name:24s} no solution"
    difference = (found["v(n20)"] - found["v(n1)"]) * 1e6
    return (f"{name:24s} end2-end1 {difference:8.1f} uV  vtrim {found['v(vtrim)']:.3f}  "
            f"I1 {found['i(vm1)'] * 1e9:7.3f} nA  I2 {found['i(vm2)'] * 1e9:7.3f} nA  "
            f"servo {-found['i(vdds)'] * 1e9:6.1f} nA  end1-vx {(found['v(n1)'] - 0.7) * 1e6:7.1f} uV")


if __name__ == "__main__":
    corners = sys.argv[1].split(",") if len(sys.argv) > 1 else list(bench.CORNERS)
    cases = sys.argv[2].split(",") if len(sys.argv) > 2 else list(bench.CASES)
    jobs = [(corner, case) for corner in corners for case in cases]
    with ThreadPoolExecutor(max_workers=int(os.environ.get("WORKERS", "3"))) as pool:
        for name, found in pool.map(lambda job: solve(*job), jobs):
            print(report(name, found), flush=True)
