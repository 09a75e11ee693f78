"""Operating-point check of the sizing against ngspice at tt, 27 C."""

from __future__ import annotations

import argparse
import math
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .characterise import END_BODY, END_VOLTAGE, CharacteriseError, read_corners, run_deck
from .circuits.chain import CELL as CHAIN
from .kit import NMOS, KitError, kit_root
from .sizing import SizedDevice, Sizing, SizingError, size_sensor
from .spec import PositionSensorSpec
from .tables import TableError

DRAIN_VOLTAGE = 0.6
STEP = 1e-3
CURRENT_TOLERANCE = 0.25
VGS_TOLERANCE = 0.010
GM_OVER_ID_TOLERANCE = 0.10
SPLIT_TOLERANCE = 0.005


class OpcheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Comparison:
    name: str
    quantity: str
    predicted: float
    simulated: float
    error: float
    tolerance: float

    @property
    def met(self) -> bool:
        return abs(self.error) <= self.tolerance


def relative(predicted: float, simulated: float) -> float:
    if predicted == 0 or not math.isfinite(simulated):
        raise OpcheckError(f"cannot compare {simulated} with {predicted}")
    return simulated / predicted - 1.0


def device_lines(device: SizedDevice, drain: str, gate: str, source: str, bulk: str) -> list:
    """The device as it is drawn: series segments, each with all its fingers."""
    nodes = [drain] + [f"{device.name}_s{index}" for index in range(1, device.series)] + [source]
    return [f"X{device.name}{index} {nodes[index]} {gate} {nodes[index + 1]} {bulk} {device.model} "
            f"w={device.finger_w * device.fingers:.6g}u l={device.segment_l:.6g}u ng={device.fingers}"
            for index in range(device.series)]


def device_deck(device: SizedDevice, vdd: float, process: str = "tt", temp: float = 27.0) -> str:
    """Gate held at the predicted VGS and one step above it, drain in saturation."""
    lines = [f"* operating point of {device.name}", f".lib cornerMOSlv.lib mos_{process}", f".temp {temp:g}",
             f"Vdd vdd 0 {vdd}"]
    if device.model == NMOS:
        lines += [f"Vd d 0 {DRAIN_VOLTAGE}", f"Vdrive g 0 {device.vgs:.6g}"]
        lines += device_lines(device, "d", "g", "0", "0")
    else:
        source = vdd - (END_BODY if device.body else 0.0)
        lines += [f"Vs s 0 {source:g}", f"Vd d 0 {source - DRAIN_VOLTAGE:g}", f"Vdrive s g {device.vgs:.6g}"]
        lines += device_lines(device, "d", "g", "s", "vdd")
    lines += [".control", "set num_threads=1", "set wr_singlescale",
              f"dc Vdrive {device.vgs:.6g} {device.vgs + STEP:.6g} {STEP:g}",
              "let current = abs(i(Vd))", "wrdata result.txt current", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def compare_device(device: SizedDevice, data) -> list:
    if data.shape != (2, 2):
        raise OpcheckError(f"{device.name}: expected two operating points, got {data.shape[0]}")
    current, above = float(data[0, 1]), float(data[1, 1])
    if current <= 0 or above <= current:
        raise OpcheckError(f"{device.name}: current {current} A does not rise with the gate drive")
    gm_over_id = math.log(above / current) / STEP
    shift = math.log(device.current / current) / gm_over_id
    compared = [Comparison(device.name, "current", device.current, current, relative(device.current, current),
                           CURRENT_TOLERANCE)]
    if device.fixed_drive:
        return compared
    return compared + [
        Comparison(device.name, "VGS", device.vgs, device.vgs + shift, shift, VGS_TOLERANCE),
        Comparison(device.name, "gm/ID", device.gm_over_id, gm_over_id, relative(device.gm_over_id, gm_over_id),
                   GM_OVER_ID_TOLERANCE),
    ]


def chain_deck(netlist: Path, spec: PositionSensorSpec, sizing: Sizing, vx: float) -> str:
    """The chain cell with ideal conveyors at both ends and the whole input on one node."""
    node = spec.nodes // 2
    chain = sizing.devices["chain"]
    ports = " ".join(f"n{index}" for index in range(1, spec.nodes + 1))
    lines = [f"* {CHAIN} split of one input", ".lib cornerMOSlv.lib mos_tt", ".temp 27", f".include {netlist}",
             f"Vdd vdd 0 {spec.vdd}", f"Vfirst n1 0 {vx}", f"Vlast n{spec.nodes} 0 {vx}",
             f"Vgate vg 0 {vx - chain.vgs:.6g}", f"Iin n{node} 0 {spec.input_max:g}",
             f"Xchain {ports} vg vdd {CHAIN}",
             ".control", "set num_threads=1", "set wr_singlescale", "op",
             "let first = abs(i(Vfirst))", "let last = abs(i(Vlast))",
             "wrdata result.txt first last", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def compare_chain(spec: PositionSensorSpec, first: float, last: float, gate_current: float) -> list:
    """Node k splits its input in the ratio of the chain lengths to either end.
    The ends also supply the chain's own gate current."""
    node = spec.nodes // 2
    share = (spec.nodes - node) / (spec.nodes - 1)
    total = first + last
    if total <= 0:
        raise OpcheckError("the chain delivered no current")
    expected = spec.input_max + gate_current
    return [
        Comparison(CHAIN, "end current sum", expected, total, relative(expected, total), SPLIT_TOLERANCE),
        Comparison(CHAIN, f"share of node {node} at node 1", share, first / total,
                   relative(share, first / total), SPLIT_TOLERANCE),
    ]


def opcheck(spec: PositionSensorSpec, sizing: Sizing, netlist: Path, workers: int, runs: Path,
            vx: float = END_VOLTAGE) -> list:
    root = kit_root(spec.kit)
    devices = list(sizing.devices.values())

    def work(device):
        data = run_deck(device_deck(device, spec.vdd), runs / device.name, root, columns=2, least_rows=2)
        return compare_device(device, data)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        comparisons = [item for result in pool.map(work, devices) for item in result]
    if not netlist.is_file():
        raise OpcheckError(f"chain netlist {netlist} is missing; run make first")
    data = run_deck(chain_deck(netlist.resolve(), spec, sizing, vx), runs / CHAIN, root, columns=3, least_rows=1)
    comparisons += compare_chain(spec, float(data[0, 1]), float(data[0, 2]), sizing.chain_gate_current)
    return comparisons


def table(comparisons: list) -> str:
    lines = [f"{'item':12} {'quantity':24} {'predicted':>12} {'simulated':>12} {'error':>9} {'allowed':>9}  met"]
    for item in comparisons:
        lines.append(f"{item.name:12} {item.quantity:24} {item.predicted:12.4g} {item.simulated:12.4g} "
                     f"{item.error:9.3g} {item.tolerance:9.3g}  {'yes' if item.met else 'NO'}")
    return "\n".join(lines)


def main(argv: list | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m schwerpunkt.opcheck")
    parser.add_argument("--netlist", type=Path, default=Path(f"build/views/{CHAIN}.spice"))
    parser.add_argument("--data", type=Path, default=Path("data"))
    parser.add_argument("--limits", type=Path, default=Path("signoff/psd.limits.toml"))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--runs", type=Path)
    arguments = parser.parse_args(argv)
    spec = PositionSensorSpec()
    try:
        read_corners(arguments.limits)
        sizing = size_sensor(spec, arguments.data, arguments.limits)
        runs = Path(arguments.runs or tempfile.mkdtemp(prefix="opcheck-"))
        comparisons = opcheck(spec, sizing, arguments.netlist, arguments.workers, runs)
    except (OpcheckError, CharacteriseError, SizingError, TableError, KitError) as error:
        print(f"opcheck: {error}", file=sys.stderr)
        return 1
    print(table(comparisons))
    missed = [item for item in comparisons if not item.met]
    print(f"opcheck: {len(comparisons) - len(missed)} of {len(comparisons)} comparisons within tolerance")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
