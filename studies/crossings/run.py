#!/usr/bin/env python3
# The core's operating point at the crossings of process, temperature and supply, outside CI
import argparse
from dataclasses import replace
from pathlib import Path

from schwerpunkt import DATA, LIMITS
from schwerpunkt.build import render
from schwerpunkt.characterise import Corner, read_corners, run_deck
from schwerpunkt.kit import kit_root, load_kit, load_pelgrom
from schwerpunkt.model import ideal
from schwerpunkt.opcheck import core_deck, read_probes, spot_node
from schwerpunkt.sizing import Engine
from schwerpunkt.spec import PositionSensorSpec
from schwerpunkt.tables import Tables

CROSSINGS = [Corner("ss_cold", "ss", 1.2, 0), Corner("ff_hot_low", "ff", 1.08, 85), Corner("ss_cold_low", "ss", 1.08, 0),
             Corner("sf", "sf", 1.2, 27), Corner("fs", "fs", 1.2, 27), Corner("sf_hot", "sf", 1.2, 85),
             Corner("fs_cold", "fs", 1.2, 0)]

parser = argparse.ArgumentParser()
parser.add_argument("--runs", type=Path, default=Path("build/crossings"))
arguments = parser.parse_args()

spec = PositionSensorSpec()
engine = Engine(spec, Tables(DATA), load_pelgrom(load_kit()), read_corners(LIMITS))
devices = engine.size().devices
arguments.runs.mkdir(parents=True, exist_ok=True)
netlist = (arguments.runs / "psd_chain.spice").resolve()
netlist.write_text(render(spec)["views/psd_chain.spice"])
node = spot_node(spec)
print("crossing       input  end 1 - vx (uV)  end 2 - vx (uV)  Mc 1 / ideal  Mc 2 / ideal  output error (% of 2 Ib)")
for corner in CROSSINGS:
    supplied = replace(spec, vdd=corner.vdd)
    for current in (spec.input_min, spec.input_max):
        folder = arguments.runs / f"{corner.name}_{current:g}"
        run_deck(core_deck(supplied, devices, netlist, corner, current), folder, kit_root(spec.kit), 2, 2)
        values = read_probes((folder / "ngspice.out").read_text(), spec, devices)
        first = current * (spec.nodes - node) / (spec.nodes - 1)
        error = (values["output"] - ideal(spec.nodes, node, spec.ib)) / (2 * spec.ib) * 100
        print(f"{corner.name:12} {current * 1e9:5g} nA {(values['end1'] - 0.7) * 1e6:15.1f} "
              f"{(values['end2'] - 0.7) * 1e6:16.1f} {values['mc1'] / first:13.3f} "
              f"{values['mc2'] / (current - first):13.3f} {error:24.2f}")
