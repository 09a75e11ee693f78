#!/usr/bin/env python3
# dn - vx, Mc current, supply current and saturation of the cancellation conveyor in the whole sensor
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from bench import CANCEL, CASES, QUICK, CELL, CORNERS, cell_text, header, nodeset, read_table, run


def devices(cell):
    """Top-level transistors of the cell, as (name, drain, gate, source, kind)."""
    rows = []
    for line in cell.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("xm") and "mos" in line:
            rows.append((fields[0].lower(), fields[1], fields[2], fields[3], fields[5]))
    return rows


def point(corner, temp, position, current, cell):
    cards, _ = nodeset(corner, temp, position, current, cell)
    names = devices(cell)
    probes = " ".join(f"@n.{CELL}.{name}.n{kind}[{quantity}]" for name, _, _, _, kind in names
                      for quantity in ("ids", "vds", "vdss"))
    deck = header(corner, temp, position, current, cell, "operating point") + cards + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let error = v({CANCEL}.dn) - v(xpsd.vx)
let mc = @n.{CELL}.xmc_0.nsg13_lv_pmos[ids]
let supply = @n.{CELL}.xmtail_0.nsg13_lv_nmos[ids]
wrdata op.dat error v({CANCEL}.gate) mc v({CELL}.tail) v(xpsd.vx) v(xpsd.vmc)
wrdata devices.dat {probes}
.endc
.end
"""
    folder = run(deck, ["op.dat", "devices.dat"], f"op-{corner}{temp}-{position}-{current * 1e9:g}")
    operating = read_table(os.path.join(folder, "op.dat"))
    table = read_table(os.path.join(folder, "devices.dat"))
    values = [operating[name][0] for name in list(operating)[1:]]
    margins = {}
    for name, _, _, _, kind in names:
        ids, vds, vdss = (table[f"@n.{CELL}.{name}.n{kind}[{quantity}]"][0] for quantity in ("ids", "vds", "vdss"))
        margins[name] = (ids, abs(vds) - abs(vdss))
    return corner, temp, position, current, values, margins


def main():
    cell = cell_text()
    quick = "--quick" in sys.argv
    arguments = [item for item in sys.argv[1:] if item != "--quick"]
    corners = [(name, int(temp)) for name, temp in (item.split(":") for item in arguments)] or CORNERS
    jobs = [(corner, temp, position, current) for corner, temp in corners
            for position, current in (QUICK if quick else CASES)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        rows = list(pool.map(lambda job: point(*job, cell), jobs))
    print("| Corner | Input | dn - vx (mV) | Mc gate (V) | Mc (pA) | Lowest VDS - VDsat (mV) | Device |")
    print("|---|---|---|---|---|---|---|")
    for corner, temp, position, current, values, margins in rows:
        error, gate, mc, tail, vx, vmc = values
        worst = min((name for name in margins if not re.search(r"_[1-9][0-9]*$", name)),
                    key=lambda name: margins[name][1])
        print(f"| {corner} {temp} C | {current * 1e9:g} nA on {position} | {error * 1e3:.2f} | {gate:.3f} | "
              f"{abs(mc) * 1e12:.1f} | {margins[worst][1] * 1e3:.0f} | {worst} |")
    for name, (ids, margin) in rows[0][5].items():
        print(f"# {rows[0][0]} {rows[0][1]} C {name}: {ids * 1e9:.3f} nA, VDS - VDsat {margin * 1e3:.0f} mV")


if __name__ == "__main__":
    main()
