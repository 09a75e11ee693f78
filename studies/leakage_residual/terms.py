#!/usr/bin/env python3
# Net leakage of the chain and end nodes at 1 nA by term, as sized, and with vmc moved
import argparse
from dataclasses import replace

from schwerpunkt import DATA, LIMITS
from schwerpunkt.characterise import read_corners
from schwerpunkt.kit import NMOS, PMOS, load_kit, load_pelgrom
from schwerpunkt.sizing import Design, Engine
from schwerpunkt.sizing.conveyor import amplifier_nodes, mc_gate_voltage
from schwerpunkt.sizing.currents import gate_drawn, gate_into, junction_drawn
from schwerpunkt.spec import PositionSensorSpec
from schwerpunkt.tables import Tables


def engine(drop):
    return Engine(PositionSensorSpec(), Tables(DATA), load_pelgrom(load_kit()), read_corners(LIMITS),
                  replace(Design(), vmc_drop=drop, idle_drive=drop))


parser = argparse.ArgumentParser()
parser.add_argument("--drops", type=float, nargs="+", default=[0.2, 0.3])
arguments = parser.parse_args()

for drop in arguments.drops:
    sizing = engine(drop)
    result = sizing.size()
    devices = result.devices
    mc = devices["mc"]
    print(f"vmc {1.2 - drop:.2f} V, Mc {mc.w:g} by {mc.l:g} um, "
          f"{len(result.unmet())} sizing checks unmet: {', '.join(check.name for check in result.unmet())}")
    print("corner    node  chain gates  chain junctions  cancellation  end nodes   net   "
          "Mc junction  input gate  Mc gate  (one end, pA)")
    for corner, case in result.leakage.items():
        end = devices["mc"]
        nodes = amplifier_nodes(sizing, devices, corner, 1e-9 / 19)
        gate = mc_gate_voltage(sizing, corner, end, 1e-9 / 19)
        parts = (junction_drawn(sizing, corner, end, sizing.vmc - 0.7, "d"),
                 gate_into(sizing, NMOS, corner, devices["amp_input"], nodes["tail"], nodes["drain"], 0.7),
                 gate_drawn(sizing, PMOS, corner, end, sizing.vmc, 0.7, gate)[1])
        print(f"{corner:8} {case.spot:5} {case.chain_gate * 1e12:12.1f} {case.chain_junction * 1e12:16.1f}"
              f" {case.cancel * 1e12:13.1f} {case.ends * 1e12:10.1f} {case.net * 1e12:6.1f}  "
              + "  ".join(f"{value * 1e12:10.1f}" for value in parts))
    print()
