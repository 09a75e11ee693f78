"""Operating points of the sized cells in the bias that the sensor gives them."""

from __future__ import annotations

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import DATA, LIMITS
from .characterise import CharacteriseError, read_corners, run_deck
from .circuits.chain import CELL as CHAIN
from .circuits.conveyor import CELL as CONVEYOR, conveyor_subcircuit
from .circuits.normalizer import CELL as NORMALIZER, normalizer_subcircuit
from .kit import KitError, kit_root, load_kit, load_pelgrom
from .netlist import NetlistError, write_spice
from .sizing import Engine, SizingError
from .sizing.conveyor import amplifier_nodes, mc_gate_voltage
from .sizing.normalizer import tail_rise
from .spec import PositionSensorSpec, SpecError, load_spec
from .tables import TableError, Tables

VOLTAGE_TOLERANCE = 0.010
CURRENT_TOLERANCE = 0.25
OUTPUT_TOLERANCE = 0.02
END_TOLERANCE = 1e-3
COPY_DRAIN = 0.5
OUTPUT_VOLTAGE = 0.6
CASES = (("tt", "largest"), ("tt", "smallest"), ("ss_cold", "largest"), ("ff_hot", "smallest"))


class OpcheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Comparison:
    case: str
    quantity: str
    predicted: float
    simulated: float
    tolerance: float
    relative: bool = False

    @property
    def error(self) -> float:
        if not self.relative:
            return self.simulated - self.predicted
        if self.predicted == 0:
            raise OpcheckError(f"{self.case}: {self.quantity} has no prediction to compare with")
        return self.simulated / self.predicted - 1.0

    @property
    def met(self) -> bool:
        return math.isfinite(self.simulated) and abs(self.error) <= self.tolerance


# the bench

PROBES = {
    "end1": "v(in1)",
    "end2": "v(in{last})",
    "vg": "v(vg)",
    "gate1": "v(gate1)",
    "gate2": "v(gate2)",
    "tail1": "v(xconv1.tail)",
    "diode1": "v(xconv1.diode)",
    "first1": "v(xconv1.first)",
    "normalizer_tail": "v(xnorm.tail)",
    "mc1": "@n.xconv1.{mc}.nsg13_lv_pmos[ids]",
    "mc2": "@n.xconv2.{mc}.nsg13_lv_pmos[ids]",
    "amp_tail1": "@n.xconv1.{tail}.nsg13_lv_nmos[ids]",
    "copy1": "i(vcopy1)",
    "copy2": "i(vcopy2)",
    "output": "i(vout)",
}


def spot_node(spec: PositionSensorSpec) -> int:
    """An input a quarter of the way along, so that the two end currents
    differ by a factor that a swap or a wrong split cannot hide."""
    return max(2, spec.nodes // 4)


def segment(name: str, device) -> str:
    """Instance path of the drain segment of a sized device."""
    return f"x{name.lower()}" if device.series == 1 else f"x{name.lower()}_0"


def core_netlist(spec: PositionSensorSpec, devices: dict, chain_netlist: Path, corner, current: float,
                 inputs: dict) -> list:
    """Chain, both conveyors and the normalizer with ideal references: vx on
    the well, the replica fed with alpha times the input, the tails mirrored
    from ideal currents, and the output held at 0.6 V. inputs maps a node to
    the current sunk from it."""
    cells = write_spice([conveyor_subcircuit(devices), normalizer_subcircuit(devices)],
                        "conveyor and normalizer of the sensor core")
    ports = " ".join(f"in{index}" for index in range(1, spec.nodes + 1))
    copy, bias, tail = devices["copy"], devices["bias"], devices["tail"]
    vx, vmc = 0.7, spec.vdd - 0.2
    lines = [f"* sensor core at {corner.name}",
             f".lib cornerMOSlv.lib mos_{corner.process}", f".temp {corner.temp:g}",
             f".include {chain_netlist}", cells,
             f"Vdd vdd 0 {spec.vdd}", "Vss vss 0 0", f"Vx vx 0 {vx}", f"Vwell well 0 {vx}", f"Vmc vmc 0 {vmc}",
             f"Ireplica vg 0 {spec.alpha * current:g}",
             f"Iref vdd vbn {spec.iref:g}",
             f"Itail vbp 0 {spec.ib:g}",
             f"Vout iout 0 {OUTPUT_VOLTAGE}",
             f"Xchain {ports} vg vx well {CHAIN}",
             f"Xconv1 in1 vx gate1 vmc vbn vdd vss {CONVEYOR}",
             f"Xconv2 in{spec.nodes} vx gate2 vmc vbn vdd vss {CONVEYOR}",
             f"Xnorm gate1 gate2 vbp iout vdd vss {NORMALIZER}"]
    lines += [f"Iin{node} in{node} 0 {value:g}" for node, value in sorted(inputs.items())]
    lines += stack_lines("Xbiasp", tail, "vbp", "vbp", "vdd", "vdd")
    lines += stack_lines("Xbias", bias, "vbn", "vbn", "vss", "vss")
    for index in (1, 2):
        lines += [f"Vcopy{index} copy{index} 0 {COPY_DRAIN}"]
        lines += stack_lines(f"Xcopy{index}", copy, f"copy{index}", f"gate{index}", "vmc", "vmc")
    return lines + [".options gmin=1e-15 abstol=1e-14"]


def probe_names(spec: PositionSensorSpec, devices: dict) -> dict:
    return {"mc": segment("Mc", devices["mc"]), "tail": segment("Mtail", devices["amp_tail"]), "last": spec.nodes}


def core_deck(spec: PositionSensorSpec, devices: dict, chain_netlist: Path, corner, current: float) -> str:
    """One operating point with the input on the spot node."""
    lines = core_netlist(spec, devices, chain_netlist, corner, current, {spot_node(spec): current})
    vectors = [expression.format(**probe_names(spec, devices)) for expression in PROBES.values()]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print {vector}" for vector in vectors]
    lines += ["setplot new", "let index = vector(2)", "wrdata result.txt index", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_deck(spec: PositionSensorSpec, devices: dict, chain_netlist: Path, corner, current: float) -> str:
    """The whole input on each node in turn, switched with alter so that every
    solve starts from the one before. Prints both Mc currents, the output and
    every node voltage, one block a position."""
    inputs = {node: (current if node == 1 else 0.0) for node in range(1, spec.nodes + 1)}
    lines = core_netlist(spec, devices, chain_netlist, corner, current, inputs)
    names = probe_names(spec, devices)
    vectors = [PROBES[key].format(**names) for key in ("mc1", "mc2", "output")]
    vectors += [f"v(in{node})" for node in range(1, spec.nodes + 1)]
    lines += [".control", "set num_threads=1"]
    for node in range(1, spec.nodes + 1):
        if node > 1:
            lines += [f"alter iin{node - 1} dc = 0", f"alter iin{node} dc = {current:g}"]
        lines += ["op", f"echo position {node}"] + [f"print {vector}" for vector in vectors]
    lines += ["setplot new", "let index = vector(2)", "wrdata result.txt index", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(text: str, spec: PositionSensorSpec, devices: dict) -> list:
    """One dict a position from a sweep deck's printout; a missing position or value fails."""
    blocks = re.split(r"^position (\d+)\s*$", text, flags=re.M)
    names = probe_names(spec, devices)
    keys = {"mc1": PROBES["mc1"].format(**names), "mc2": PROBES["mc2"].format(**names),
            "output": PROBES["output"]}
    keys.update({f"v{node}": f"v(in{node})" for node in range(1, spec.nodes + 1)})
    points = {int(number): {key: printed(body, vector, f"position {number}") for key, vector in keys.items()}
              for number, body in zip(blocks[1::2], blocks[2::2])}
    if sorted(points) != list(range(1, spec.nodes + 1)):
        raise OpcheckError(f"the sweep printed positions {sorted(points)}, not 1 to {spec.nodes}")
    return [points[node] for node in range(1, spec.nodes + 1)]


def stack_lines(name: str, device, drain: str, gate: str, source: str, bulk: str) -> list:
    nodes = [drain] + [f"{name}_s{index}" for index in range(1, device.series)] + [source]
    return [f"{name}_{index} {nodes[index]} {gate} {nodes[index + 1]} {bulk} {device.model} "
            f"w={device.finger_w * device.fingers:.6g}u l={device.segment_l:.6g}u ng={device.fingers}"
            for index in range(device.series)]


def read_probes(text: str, spec: PositionSensorSpec, devices: dict) -> dict:
    """The printed vectors of a core deck, by name. A missing or unparsed one fails."""
    names = probe_names(spec, devices)
    return {key: printed(text, expression.format(**names), "the core deck") for key, expression in PROBES.items()}


def printed(text: str, vector: str, where: str) -> float:
    """One value that ngspice printed as 'vector = number'. A missing or unparsed one fails."""
    match = re.search(rf"^{re.escape(vector)}\s*=\s*(\S+)\s*$", text, re.M | re.I)
    if not match:
        raise OpcheckError(f"{where} printed no {vector}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise OpcheckError(f"{where}: cannot read {vector} = {match.group(1)!r}") from None
    if not math.isfinite(value):
        raise OpcheckError(f"{where}: {vector} is not a number")
    return value


def predict(engine: Engine, devices: dict, corner: str, current: float) -> dict:
    """What the sizing expects of the core deck."""
    spec = engine.spec
    spot = spot_node(spec)
    first = current * (spec.nodes - spot) / (spec.nodes - 1)
    last = current - first
    nodes = amplifier_nodes(engine, devices, corner, first)
    pair = devices["translinear"]
    return {
        "end": engine.design.vx,
        "mc1": first,
        "mc2": last,
        "gate1": mc_gate_voltage(engine, corner, devices["mc"], first),
        "gate2": mc_gate_voltage(engine, corner, devices["mc"], last),
        "tail1": nodes["tail"],
        "diode1": nodes["diode"],
        "first1": nodes["drain"],
        "amp_tail1": engine.design.amplifier_tail,
        "copy1": spec.alpha * first,
        "copy2": spec.alpha * last,
        "normalizer_tail": engine.vmc + tail_rise(engine, corner, pair.w, pair.l, devices["mc"], first,
                                                  spec.ib * first / current),
        "output": spec.ib * (last - first) / current,
    }


def compare(case: str, predicted: dict, simulated: dict, ib: float) -> list:
    volts = [("gate1", "Mc gate, node-1 end"), ("gate2", "Mc gate, far end"),
             ("tail1", "amplifier tail node"), ("diode1", "amplifier diode node"),
             ("first1", "first-stage output"),
             ("normalizer_tail", "translinear tail node")]
    amperes = [("mc1", "Mc current, node-1 end"), ("mc2", "Mc current, far end"),
               ("amp_tail1", "amplifier tail current"), ("copy1", "copy current, node-1 end"),
               ("copy2", "copy current, far end")]
    items = [Comparison(case, "end 1 at vx", predicted["end"], simulated["end1"], END_TOLERANCE),
             Comparison(case, "end 2 at vx", predicted["end"], simulated["end2"], END_TOLERANCE)]
    items += [Comparison(case, label, predicted[key], simulated[key], VOLTAGE_TOLERANCE) for key, label in volts]
    items += [Comparison(case, label, predicted[key], abs(simulated[key]), CURRENT_TOLERANCE, relative=True)
              for key, label in amperes]
    items.append(Comparison(case, "output current in 2 Ib", predicted["output"] / (2 * ib),
                            simulated["output"] / (2 * ib), OUTPUT_TOLERANCE))
    return items


def opcheck(spec: PositionSensorSpec, engine: Engine, chain_netlist: Path, workers: int, runs: Path) -> list:
    root = kit_root(spec.kit)
    sizing = engine.size()
    devices = sizing.devices
    if not chain_netlist.is_file():
        raise OpcheckError(f"chain netlist {chain_netlist} is missing; run make first")

    def work(case):
        corner, level = case
        current = spec.input_max if level == "largest" else spec.input_min
        folder = runs / f"core_{corner}_{level}"
        deck = core_deck(spec, devices, chain_netlist.resolve(), engine.corners[corner], current)
        run_deck(deck, folder, root, columns=2, least_rows=2)
        simulated = read_probes((folder / "ngspice.out").read_text(), spec, devices)
        predicted = predict(engine, devices, corner, current)
        return compare(f"{corner}, {current * 1e9:g} nA on node {spot_node(spec)}", predicted, simulated, spec.ib)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return [item for result in pool.map(work, CASES) for item in result]


def table(comparisons: list) -> str:
    lines = [f"{'case':26} {'quantity':28} {'predicted':>11} {'simulated':>11} {'error':>9} {'allowed':>9}  met"]
    for item in comparisons:
        lines.append(f"{item.case:26} {item.quantity:28} {item.predicted:11.4g} {item.simulated:11.4g} "
                     f"{item.error:9.3g} {item.tolerance:9.3g}  {'yes' if item.met else 'NO'}")
    return "\n".join(lines)


def main(argv: list | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m schwerpunkt.opcheck")
    parser.add_argument("--spec", type=Path, help="specification in TOML (default: the default sensor)")
    parser.add_argument("--netlist", type=Path, default=Path(f"build/views/{CHAIN}.spice"))
    parser.add_argument("--data", type=Path, default=DATA)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--runs", type=Path, default=Path("build/opcheck"))
    arguments = parser.parse_args(argv)
    try:
        spec = load_spec(arguments.spec) if arguments.spec else PositionSensorSpec()
        engine = Engine(spec, Tables(arguments.data), load_pelgrom(load_kit(spec.kit)),
                        read_corners(arguments.limits))
        comparisons = opcheck(spec, engine, arguments.netlist, arguments.workers, arguments.runs)
    except (OpcheckError, CharacteriseError, SizingError, TableError, KitError, SpecError, NetlistError) as error:
        print(f"opcheck: {error}", file=sys.stderr)
        return 1
    print(table(comparisons))
    missed = [item for item in comparisons if not item.met]
    print(f"opcheck: {len(comparisons) - len(missed)} of {len(comparisons)} comparisons within tolerance")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
