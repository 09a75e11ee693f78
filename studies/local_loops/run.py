"""Conductance and capacitance of the second node of the vpu rail's loop
(vpu) and of the servo helper's loop (mg), at every corner."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from schwerpunkt import LIMITS
from schwerpunkt.characterise import read_corners, run_ngspice
from schwerpunkt.kit import kit_root
from schwerpunkt.loopcheck import (bench_lines, corner_lines, injection_lines, loops, open_netlist, solve_path,
                                   states)
from schwerpunkt.spec import PositionSensorSpec

# each loop's first node is held at its DC voltage by a large inductor and
# tied for AC to its reference by a large capacitor, so that a current into
# the second node sees that node alone
NODES = {
    "vpu": ("Vinj passgate vpux dc 0 ac 0", ["Lhold passgate vpux 1e9", "Chold passgate vdd 1"], "xpsd.vpu", 1e6),
    "mg": ("Vinj helpergate m1 dc 0 ac 0", ["Lhold helpergate m1 1e9", "Chold helpergate vss 1"], "xpsd.xservo.mg",
           1e4),
}


def held(text: str) -> str:
    for line, replacement, _, _ in NODES.values():
        if line not in text:
            sys.exit(f"the opened netlist has no line {line!r}")
        text = text.replace(line, "\n".join(replacement))
    return text


def one(spec, corner, state, opened, netlist, root, folder):
    regulated = ["in1", f"in{spec.nodes}"]
    start = solve_path(spec, corner, state, 0.0, opened, loops(spec), root, folder, regulated)
    lines = [f"* node admittances at {corner.name}"] + corner_lines(corner) + [f".temp {corner.temp:g}"]
    lines += bench_lines(spec, state, 0.0, str(netlist), probes=True) + injection_lines(loops(spec))
    lines += [f".nodeset v({name})={value:.9g}" for name, value in sorted(start.items())]
    lines += ["Iac 0 probe dc 0 ac 1", ".options gmin=1e-15 abstol=1e-13 gminsteps=0 srcsteps=0", ".control", "set num_threads=1",
              "set wr_vecnames", "set wr_singlescale"]
    deck = "\n".join(lines)
    found = {}
    for name, (_, _, node, frequency) in NODES.items():
        text = deck.replace("Iac 0 probe", f"Iac 0 {node}") + f"\nop\nac lin 1 {frequency:g} {frequency:g}\n"
        text += f"print v({node})\nquit\n.endc\n.end\n"
        output = run_ngspice(text, folder / name, root, 600)
        value = next(line for line in output.splitlines() if line.startswith(f"v({node})"))
        real, imaginary = (float(part) for part in value.split("=")[1].split(","))
        admittance = 1 / complex(real, imaginary)
        found[name] = (admittance.real, admittance.imag / (2 * math.pi * frequency))
    return found


def main():
    spec = PositionSensorSpec()
    root = kit_root(spec.kit)
    netlist = Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else Path("build/views/psd.spice").resolve()
    folder = Path("build/local_loops")
    folder.mkdir(parents=True, exist_ok=True)
    opened, held_netlist = folder / "psd_open.spice", folder / "psd_held.spice"
    opened.write_text(open_netlist(netlist.read_text(), spec))
    held_netlist.write_text(held(opened.read_text()))
    state = next(item for item in states(spec) if item.key.endswith("most") and "+" in item.key)
    corners = read_corners(LIMITS)
    with ThreadPoolExecutor(max_workers=7) as pool:
        results = list(pool.map(lambda corner: one(spec, corner, state, opened, held_netlist, root,
                                                                folder / corner.name), corners))
    print(f"| corner | vpu: G (uS) | vpu: C (fF) | mg: G (nS) | mg: C (fF) |")
    print("|---|---|---|---|---|")
    for corner, found in zip(corners, results):
        print(f"| {corner.name} | {1e6 * found['vpu'][0]:.3f} | {1e15 * found['vpu'][1]:.0f} | "
              f"{1e9 * found['mg'][0]:.3f} | {1e15 * found['mg'][1]:.0f} |")


if __name__ == "__main__":
    main()
