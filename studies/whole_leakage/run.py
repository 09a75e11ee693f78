#!/usr/bin/env python3
# Leakage of the whole sensor's schematic at 1 nA, with the cancellation and with its copies taken off the ends
import argparse
import re
from pathlib import Path

from schwerpunkt import DATA, LIMITS
from schwerpunkt.build import render
from schwerpunkt.characterise import read_corners, run_deck
from schwerpunkt.kit import kit_root, load_kit, load_pelgrom
from schwerpunkt.opcheck import last, temperature_path
from schwerpunkt.sizing import Engine
from schwerpunkt.sizing.leakage import leakage_at
from schwerpunkt.spec import PositionSensorSpec
from schwerpunkt.tables import Tables

parser = argparse.ArgumentParser()
parser.add_argument("--runs", type=Path, default=Path("build/whole_leakage"))
arguments = parser.parse_args()

spec = PositionSensorSpec()
engine = Engine(spec, Tables(DATA), load_pelgrom(load_kit()), read_corners(LIMITS))
devices = engine.size().devices
netlist = render(spec)["views/psd.spice"]
top = f"Xcancel vg vx vx vmc iref in1 in{spec.nodes} vdd vss psd_cancel"
if top not in netlist:
    raise SystemExit("the cancellation instance is not where the study expects it")
# the copies' drains on a node of their own, held at the end voltage, so they run as in the sensor
removed = netlist.replace(top, "Xcancel vg vx vx vmc iref off off vdd vss psd_cancel\nVoff off vx 0")
arguments.runs.mkdir(parents=True, exist_ok=True)
ports = " ".join(f"in{index}" for index in range(1, spec.nodes + 1))
probes = ["@n.xpsd.xconveyor1.xmc_0.nsg13_lv_pmos[ids]", "@n.xpsd.xconveyor2.xmc_0.nsg13_lv_pmos[ids]",
          "v(in1)", f"v(in{spec.nodes})", "v(xpsd.vx)", "v(xpsd.vg)"] + [f"v(in{index})"
                                                                          for index in range(2, spec.nodes)]

print("corner    node  cancellation  I1 + I2 - Iin (pA)  sizing (pA)")
for corner in engine.corners.values():
    for spot in (10, spec.nodes):
        for label, text in (("on", netlist), ("off", removed)):
            folder = arguments.runs / f"{corner.name}_{spot}_{label}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "psd.spice").write_text(text)
            deck = [f"* whole sensor leakage at {corner.name}", f".lib cornerMOSlv.lib mos_{corner.process}",
                    f".temp {corner.temp:g}", ".include psd.spice", f"Vdd vdd 0 {spec.vdd}", "Vss vss 0 0",
                    f"Iref vdd iref {spec.iref:g}", "Vout iout 0 0.6", f"Iin in{spot} 0 {spec.input_min:g}",
                    f"Xpsd {ports} iref iout vdd vss psd", ".options gmin=1e-15 abstol=1e-14 reltol=1e-4",
                    # solved warm and followed down to the corner, as opcheck and the center bench do
                    ".control", "set num_threads=1", temperature_path(corner)]
            deck += [f"print {last(probe)}" for probe in probes]
            deck += ["setplot new", "let index = vector(2)", "wrdata result.txt index", "quit", ".endc", ".end"]
            run_deck("\n".join(deck) + "\n", folder, kit_root(spec.kit), 2, 2)
            out = (folder / "ngspice.out").read_text()
            values = {probe: float(re.search(rf"^{re.escape(last(probe))}\s*=\s*(\S+)", out, re.M).group(1))
                      for probe in probes}
            nodes = [values[f"v(in{index})"] for index in range(1, spec.nodes + 1)]
            solved = (min(nodes) >= 0 and max(nodes) <= spec.vdd and
                      # with the spot on an end node the far end's conveyor is idle by design
                      abs(values["v(in1)"] - values["v(xpsd.vx)"]) < 1e-3 + (0.1 if spot == spec.nodes else 0) and
                      abs(values[f"v(in{spec.nodes})"] - values["v(xpsd.vx)"]) < 1e-3 + (0.1 if spot == 1 else 0))
            total = (values[probes[0]] + values[probes[1]] - spec.input_min) * 1e12
            sized = leakage_at(engine, corner.name, devices, spot)
            predicted = (sized.net if label == "on" else sized.net - sized.cancel) * 1e12
            figure = f"{total:18.1f}" if solved else f"{'refused':>18}"
            print(f"{corner.name:8} {spot:5}  {label:>12}  {figure}  {predicted:11.1f}", flush=True)
