#!/usr/bin/env python3
# Return ratio of the vg loop of the whole sensor's schematic, broken at the replica feed
#
# A copy of the sensor's netlist takes the drains of the two copies of Mc off
# the replica sink's diode node "sum": for DC they stay on it through a 1 TH
# inductor, so the operating point is the sensor's own; for AC they feed a 1 F
# capacitor to ground through a 0 V source, which measures what the loop
# returns. A unit AC current goes into "sum" in their place. The return ratio
# is the returned current over the injected one: positive and real where the
# loop feeds back in phase. The inductor, the capacitor, the probe source and
# the photodiode capacitors are ideal elements of this study copy only.
import argparse
import cmath
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from schwerpunkt import LIMITS
from schwerpunkt.build import render
from schwerpunkt.characterise import CharacteriseError, read_corners, run_deck
from schwerpunkt.kit import kit_root
from schwerpunkt.spec import PositionSensorSpec

CORNERS = ("tt", "ff_hot", "ss_cold")
CPD = ("0", "1p")
SPOTS = (2, 5, 10)
CURRENTS = (1e-9, 1e-8)

parser = argparse.ArgumentParser()
parser.add_argument("--runs", type=Path, default=Path("build/vg_return_ratio"))
parser.add_argument("--workers", type=int, default=2)
arguments = parser.parse_args()

spec = PositionSensorSpec()
corners = {corner.name: corner for corner in read_corners(LIMITS)}
netlist = render(spec)["views/psd.spice"]
feeds = [f"XMcopy{index} sum gate{index} vmc vmc" for index in (1, 2)]
if any(netlist.count(feed) != 1 for feed in feeds):
    raise SystemExit("the copies into the replica sink are not where the study expects them")
broken = netlist
for index, feed in enumerate(feeds, 1):
    broken = broken.replace(feed, f"XMcopy{index} fed gate{index} vmc vmc")
broken = broken.replace(".subckt psd_bias iref vx vmc vbp vg gate1 gate2 vdd vss",
                        ".subckt psd_bias iref vx vmc vbp vg gate1 gate2 vdd vss\n"
                        "Lbreak fed sum 1e12\nCbreak probe vss 1\nVprobe fed probe 0\nIinject vmc sum dc 0 ac 1")
if broken.count("Lbreak") != 1:
    raise SystemExit("the bias cell is not where the study expects it")
ports = " ".join(f"in{index}" for index in range(1, spec.nodes + 1))


def case(corner, cpd, spot, current):
    setting = corners[corner]
    folder = arguments.runs / f"{corner}_{cpd}_{spot}_{current * 1e9:g}n"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "psd.spice").write_text(broken)
    deck = [f"* vg loop return ratio at {corner}", f".lib cornerMOSlv.lib mos_{setting.process}",
            f".temp {setting.temp:g}", ".include psd.spice", f"Vdd vdd 0 {spec.vdd}", "Vss vss 0 0",
            f"Iref vdd iref {spec.iref:g}", "Vout iout 0 0.6", f"Iin in{spot} 0 {current:g}",
            f"Xpsd {ports} iref iout vdd vss psd"]
    if cpd != "0":
        deck += [f"Cpd{index} in{index} 0 {cpd}" for index in range(1, spec.nodes + 1)]
    deck += [".options gmin=1e-15 abstol=1e-14", ".control", "set num_threads=1", "optran 1 1 1 0 0 0",
             "ac dec 40 10 10meg", "let t = i(v.xpsd.xbias.vprobe)", "let re = real(t)", "let im = imag(t)",
             "wrdata result.txt re im", "quit", ".endc", ".end"]
    try:
        run_deck("\n".join(deck) + "\n", folder, kit_root(spec.kit), columns=4, least_rows=10)
    except CharacteriseError:
        return None
    rows = []
    for line in (folder / "result.txt").read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and re.match(r"^[-+0-9.eE]+$", fields[0]):
            rows.append((float(fields[0]), float(fields[1]), float(fields[3])))
    return rows


def crossing(rows):
    """The first frequency where the ratio crosses the positive real axis,
    interpolated, and the ratio there; or None where it does not."""
    for (f0, re0, im0), (f1, re1, im1) in zip(rows, rows[1:]):
        if im0 == 0 or (im0 > 0) != (im1 > 0):
            share = im0 / (im0 - im1) if im1 != im0 else 0.0
            real = re0 + share * (re1 - re0)
            if real > 0:
                return f0 * (f1 / f0) ** share, real
    return None


cases = [(corner, cpd, spot, current) for corner in CORNERS for cpd in CPD for spot in SPOTS for current in CURRENTS]
with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
    results = list(pool.map(lambda item: case(*item), cases))

print("corner   cpd  node  input  T at 10 Hz  crossing (Hz)  T at crossing")
for (corner, cpd, spot, current), rows in zip(cases, results):
    head = f"{corner:8} {cpd:>3} {spot:5} {current * 1e9:4g} nA"
    if not rows:
        print(f"{head}  no operating point")
        continue
    low = complex(rows[0][1], rows[0][2])
    found = crossing(rows)
    where = f"{found[0]:13.4g}  {found[1]:13.3f}" if found else f"{'none':>13}  {'':>13}"
    print(f"{head}  {abs(low):10.3f}  {where}  (phase at 10 Hz {cmath.phase(low) * 57.2958:.0f} deg)", flush=True)
