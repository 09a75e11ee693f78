#!/usr/bin/env python3
# How the center bench solves the whole sensor: the nested sweep it had before
# and the temperature path it has now, with other starts and step counts, on
# the first three mismatch samples of each corner and input of the offset row.
#
# Each run is the deck as signoff runs it (corner models with mismatch, the
# seed of the sample, the corner temperature, the supply and the input before
# the deck), written and run here without signoff. A run counts as solved when
# ngspice ends without an error and the deck writes all three cases.
import argparse
import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from schwerpunkt import LIMITS
from schwerpunkt.build import render
from schwerpunkt.characterise import read_corners
from schwerpunkt.kit import kit_root
from schwerpunkt.spec import PositionSensorSpec

HERE = Path(__file__).resolve().parent
DECK = HERE.parents[1] / "benches" / "center.sp"
CURRENTS = ("1n", "10n")
SAMPLES = (1, 2, 3)
OFFSET_CORNERS = ("tt", "tt_cold", "tt_hot", "ff_cold", "ff_hot", "ss_cold", "ss_hot")

parser = argparse.ArgumentParser()
parser.add_argument("--runs", type=Path, default=Path("build/center_solve"))
parser.add_argument("--workers", type=int, default=8)
arguments = parser.parse_args()


def variant(start: int, steps: int) -> str:
    """The committed deck with another start temperature and number of steps."""
    deck = DECK.read_text()
    if deck.count("95") != 9 or deck.count("/ 32") != 1 or deck.count("33") != 2:
        raise SystemExit("the center deck is not the one that this study changes")
    deck = deck.replace("95", str(start)).replace("/ 32", f"/ {steps}").replace("33", str(steps + 1))
    return deck


VARIANTS = {
    "nested sweep (before)": (HERE / "center_sweep.sp").read_text(),
    "95 C, 32 steps (the bench)": variant(95, 32),
    "125 C, 32 steps": variant(125, 32),
    "105 C, 32 steps": variant(105, 32),
    "95 C, 16 steps": variant(95, 16),
}

spec = PositionSensorSpec()
corners = {corner.name: corner for corner in read_corners(LIMITS)}
netlist = render(spec)["views/psd.spice"]
spiceinit = kit_root(spec.kit) / "libs.tech/ngspice/.spiceinit"


def run(job):
    label, deck, corner, iin, sample = job
    folder = arguments.runs / re.sub(r"\W+", "_", label).strip("_") / f"{corner.name}_{iin}_{sample}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit.read_text())
    (folder / "psd.spice").write_text(netlist)
    lines = deck.splitlines()
    body = lines[1:-1] if lines[-1].strip() == ".end" else lines[1:]
    header = [lines[0], f".lib cornerMOSlv.lib mos_{corner.process}_mismatch",
              f".option seed={sample} gmin=1e-15 abstol=1e-14", f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g}", f".param iin={iin}", ".include psd.spice"]
    (folder / "run.sp").write_text("\n".join(header + body + [".end"]) + "\n")
    begin = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK=spec.kit, OMP_NUM_THREADS="1"))
    seconds = time.monotonic() - begin
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    table = folder / "center.txt"
    rows = table.read_text().split("\n")[1:] if table.exists() else []
    solved = result.returncode == 0 and not re.search(r"^Error", log, re.M) and len([r for r in rows if r]) == 3
    return label, corner.name, iin, sample, solved, seconds


jobs = [(label, deck, corners[name], iin, sample) for label, deck in VARIANTS.items()
        for name in OFFSET_CORNERS for iin in CURRENTS for sample in SAMPLES]
with ThreadPoolExecutor(arguments.workers) as pool:
    results = list(pool.map(run, jobs))

print(f"{len(OFFSET_CORNERS) * len(CURRENTS) * len(SAMPLES)} runs for each way of solving, "
      f"{arguments.workers} at once, one thread each\n")
print("| Way of solving | Solved | Mean time (s) | Not solved |")
print("|---|---|---|---|")
for label in VARIANTS:
    mine = [r for r in results if r[0] == label]
    missed = ", ".join(f"{r[1]} {r[2]} #{r[3]}" for r in mine if not r[4]) or "none"
    mean = sum(r[5] for r in mine) / len(mine)
    print(f"| {label} | {sum(r[4] for r in mine)} of {len(mine)} | {mean:.1f} | {missed} |")
