"""Operating points of the sized cells in the bias that the sensor gives them."""

from __future__ import annotations

import argparse
import copy
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from . import DATA, LIMITS
from .characterise import CharacteriseError, read_corners, run_deck
from .circuits.chain import CELL as CHAIN
from .circuits.conveyor import CELL as CONVEYOR, conveyor_subcircuit
from .circuits.normalizer import CELL as NORMALIZER, normalizer_subcircuit
from .circuits.sensor import CELL as SENSOR, sensor_subcircuits
from .kit import KitError, kit_root, load_kit, load_pelgrom
from .netlist import Device, NetlistError, write_spice
from .sizing import Engine, SizingError
from .sizing.bias import BIAS, buffer_nodes, divider, drive, drop, pull_load, pull_step
from .sizing.cancel import cancel_delivered
from .sizing.chain import replica_vsg
from .sizing.cancel import CANCEL_BRANCH, cancel_nodes
from .sizing.conveyor import FAST, cascode_gate, follower_vsg, mc_gate_voltage, ota_nodes
from .sizing.normalizer import tail_rise
from .sizing.servo import TRIM_TAIL
from .spec import DeviceSize, PositionSensorSpec, SpecError, load_spec
from .tables import TableError, Tables

VOLTAGE_TOLERANCE = 0.010
CURRENT_TOLERANCE = 0.25
OUTPUT_TOLERANCE = 0.02
END_TOLERANCE = 1e-3
COPY_DRAIN = 0.5
OUTPUT_VOLTAGE = 0.6
MOST_WORKERS = 4
SOLVE = "solved by the transient op"
START_TEMPS = (80.0, 95.0, 60.0)
TEMP_STEPS = 32
CASES = (("tt", "largest"), ("tt", "smallest"), ("ss_cold", "largest"), ("ff_hot", "smallest"))


class OpcheckError(RuntimeError):
    pass


# Listed misses (the project's list of listed misses). They are printed and
# gate nothing; any other miss fails the run, and so does a listed miss that is
# met, so that the list shrinks with every mend. A quantity is listed at every
# case, or at the cases named with it. A corner listed whole is one whose
# operating point is not solved, where no comparison means anything; it is met
# once its solve is.
TABLES = "the OTA's pair is 3.5 um long, and the tables' VGS for it reads 13 to 17 mV low"
SERVO_CHAIN = ("the pMOS copies of the servo's bias line are 0.5 um wide, and carry about 1.37 times their "
               "W/L share")
THREE = ("tt, 1 nA", "tt, 10 nA", "ff_hot, 1 nA")
LISTED_CORNERS = {}
LISTED_QUANTITIES = {
    "vx amplifier tail node": ("the sizing's tail node is 20 to 23 mV above ngspice's", None),
    "vx follower gate": ("the follower's body effect lies outside the tables (source at 0.69 V, tables to 0.6 V)",
                         None),
    "conveyor1 OTA tail node": (TABLES, None),
    "conveyor2 OTA tail node": (TABLES, None),
    "cascode bias": ("the tables' VGS of the cascode bias stack reads 14 to 27 mV low", None),
    "conveyor1 OTA cascode source": ("the tables' VGS of the mirror diode (1.3 by 20 um) reads 18 mV low",
                                     THREE),
    "conveyor2 OTA cascode source": ("the tables' VGS of the mirror diode (1.3 by 20 um) reads 18 mV low",
                                     THREE),
    "vpu pass device gate": ("the pass device works below saturation, where the tables' VGS reads 16 to 20 mV "
                             "high", None),
    "cancel.Mcopy1 current": ("the half copies carry half of what the sizing gives them; not traced", None),
    "cancel.Mcopy2 current": ("the half copies carry half of what the sizing gives them; not traced", None),
    "dummy node at vx": ("the flat-gain conveyor leaves the dummy's node 1.7 mV from vx at tt, 10 nA",
                         ("tt, 10 nA",)),
    "nMOS bias diode": ("gate current on the iref node at ff, 85 C pulls the bias diode 13 mV low",
                        ("ff_hot, 1 nA",)),
}
for key in ("Mreffollower", "Mreffoot", "Mrefmiddle", "Mrefsource", "Mrefsource2", "Mreftop", "Mtrimfollower",
            "Mtrimsource"):
    LISTED_QUANTITIES[f"servo.{key} current"] = (SERVO_CHAIN, THREE)
LISTED_CORE = {
    "OTA tail node": (TABLES, None),
    "end 1 at vx": ("the OTA's own offset puts the ends 2.3 to 2.4 mV from the ideal vx at ff, 85 C",
                    ("ff_hot, 1 nA",)),
    "end 2 at vx": ("the OTA's own offset puts the ends 2.3 to 2.4 mV from the ideal vx at ff, 85 C",
                    ("ff_hot, 1 nA",)),
}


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
    "diode1": "v(xconv1.da)",
    "first1": "v(xconv1.out)",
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
    return f"x{name.lower()}" if device.series == 1 and not device.drain_w else f"x{name.lower()}_0"


def core_netlist(spec: PositionSensorSpec, devices: dict, chain_netlist: Path, corner, current: float,
                 inputs: dict, vcas: float) -> list:
    """Chain, both conveyors and the normalizer with ideal references: vx on
    the well, vmc, the pull-up rail and the cascode bias, the replica fed
    with alpha times the input, the tails mirrored from ideal currents, and
    the output held at 0.6 V. inputs maps a node to the current sunk from it."""
    cells = write_spice([conveyor_subcircuit(devices), normalizer_subcircuit(devices)],
                        "conveyor and normalizer of the sensor core")
    ports = " ".join(f"in{index}" for index in range(1, spec.nodes + 1))
    copy, bias, tail = devices["copy"], devices["bias"], devices["tail"]
    vx, vmc = 0.7, spec.vdd - 0.2
    vpu = vmc + 0.165
    lines = [f"* sensor core at {corner.name}",
             f".lib cornerMOSlv.lib mos_{corner.process}", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
             f".temp {corner.temp:g}",
             f".include {chain_netlist}", cells,
             f"Vdd vdd 0 {spec.vdd}", "Vss vss 0 0", f"Vx vx 0 {vx}", f"Vwell well 0 {vx}", f"Vmc vmc 0 {vmc}",
             f"Vpu vpu 0 {vpu}", f"Vcas vcas 0 {vcas:.6g}", f"Ipull vpull 0 {BIAS.pull_reference_current:g}",
             f"Ireplica vg 0 {spec.alpha * current:g}",
             f"Iref vdd vbn {spec.iref:g}",
             f"Itail vbp 0 {spec.ib:g}",
             f"Vout iout 0 {OUTPUT_VOLTAGE}",
             f"Xchain {ports} vg vx well {CHAIN}",
             f"Xconv1 in1 vx gate1 vmc vpu vbn vcas vpull vx vx vdd vss {CONVEYOR}",
             f"Xconv2 in{spec.nodes} vx gate2 vmc vpu vbn vcas vpull vx vx vdd vss {CONVEYOR}",
             f"Xnorm gate1 gate2 vbp iout vdd vss {NORMALIZER}"]
    lines += [f"Iin{node} in{node} 0 {value:g}" for node, value in sorted(inputs.items())]
    lines += stack_lines("Xbiasp", tail, "vbp", "vbp", "vdd", "vdd")
    lines += stack_lines("Xpullref", devices["pull_reference"], "vpull", "vpull", "vpu", "vpu")
    lines += stack_lines("Xbias", bias, "vbn", "vbn", "vss", "vss")
    for index in (1, 2):
        lines += [f"Vcopy{index} copy{index} 0 {COPY_DRAIN}"]
        lines += stack_lines(f"Xcopy{index}", copy, f"copy{index}", f"gate{index}", "vmc", "vmc")
    return lines + [".options gmin=1e-15 abstol=1e-13"]


def cascode_bias(engine: Engine, devices: dict, corner: str) -> float:
    """The cascode bias that the bias cell gives at a corner."""
    return cascode_gate(engine, devices, corner)


def probe_names(spec: PositionSensorSpec, devices: dict) -> dict:
    return {"mc": segment("Mc", devices["mc"]), "tail": segment("Mtail", devices["ota_tail"]), "last": spec.nodes}


def core_deck(spec: PositionSensorSpec, devices: dict, chain_netlist: Path, corner, current: float,
              vcas: float) -> str:
    """One operating point with the input on the spot node."""
    lines = core_netlist(spec, devices, chain_netlist, corner, current, {spot_node(spec): current}, vcas)
    vectors = [expression.format(**probe_names(spec, devices)) for expression in PROBES.values()]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print {vector}" for vector in vectors]
    lines += ["setplot new", "let index = vector(2)", "wrdata result.txt index", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_deck(spec: PositionSensorSpec, devices: dict, chain_netlist: Path, corner, current: float,
               vcas: float) -> str:
    """The whole input on each node in turn, switched with alter so that every
    solve starts from the one before. Prints both Mc currents, the output and
    every node voltage, one block a position."""
    inputs = {node: (current if node == 1 else 0.0) for node in range(1, spec.nodes + 1)}
    lines = core_netlist(spec, devices, chain_netlist, corner, current, inputs, vcas)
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
    nodes = ota_nodes(engine, devices, corner)
    pair = devices["translinear"]
    gate1 = mc_gate_voltage(engine, corner, devices["mc"], first)
    return {
        "end": engine.design.vx,
        "mc1": first,
        "mc2": last,
        "gate1": gate1,
        "gate2": mc_gate_voltage(engine, corner, devices["mc"], last),
        "tail1": nodes["tail"],
        "diode1": nodes["diode"],
        "first1": gate1 - follower_vsg(engine, corner, devices),
        "amp_tail1": devices["ota_tail"].current,
        "copy1": spec.alpha * first,
        "copy2": spec.alpha * last,
        "normalizer_tail": engine.vmc + tail_rise(engine, corner, pair.w, pair.l, devices["mc"], first,
                                                  spec.ib * first / current),
        "output": spec.ib * (last - first) / current,
    }


def compare(case: str, predicted: dict, simulated: dict, ib: float) -> list:
    volts = [("gate1", "Mc gate, node-1 end"), ("gate2", "Mc gate, far end"),
             ("tail1", "OTA tail node"), ("diode1", "OTA diode node"),
             ("first1", "OTA output"),
             ("normalizer_tail", "translinear tail node")]
    amperes = [("mc1", "Mc current, node-1 end"), ("mc2", "Mc current, far end"),
               ("amp_tail1", "OTA tail current"), ("copy1", "copy current, node-1 end"),
               ("copy2", "copy current, far end")]
    items = [Comparison(case, "end 1 at vx", predicted["end"], simulated["end1"], END_TOLERANCE),
             Comparison(case, "end 2 at vx", predicted["end"], simulated["end2"], END_TOLERANCE)]
    items += [Comparison(case, label, predicted[key], simulated[key], VOLTAGE_TOLERANCE) for key, label in volts]
    items += [Comparison(case, label, predicted[key], abs(simulated[key]), CURRENT_TOLERANCE, relative=True)
              for key, label in amperes]
    items.append(Comparison(case, "output current in 2 Ib", predicted["output"] / (2 * ib),
                            simulated["output"] / (2 * ib), OUTPUT_TOLERANCE))
    return items


# the whole sensor in its own bias

SKIPPED = (
    ("psd_cancel", r"Mdummy\d+", "gate area on vg with source and drain on one node, so no channel current"),
    ("psd_bias", r"Mcap", "gate capacitor on the follower gate, no channel current"),
    ("psd_conveyor", r"Mstart", "off at the rail's drop, where the sizing bounds its leakage and gives no current"),
    ("psd_conveyor", r"Mzeroshunt", "its drain sits on the lead network's node, at vss at DC, so no current"),
    ("psd_servo", r"Mgm.*|Mmirror[ab]|Mhelper.*|Mswitch",
     "a fraction of a nanoampere that the servo's own loop sets, below the tables' reach"),
    ("psd_servo", r"Mclamp|Mdet[12]|Mdetloadb|Mholddriver|Mholdsink",
     "off or in triode at no current while both ends regulate"),
)
CONVEYORS = ("conveyor1", "conveyor2")
CANCEL_AMPLIFIER = "cancel.conveyor"


@dataclass(frozen=True)
class Place:
    """A device of the sensor netlist, by its instance path from the top cell.
    A stack is probed at its drain segment."""

    path: tuple
    cell: str
    name: str
    segment: str
    model: str

    @property
    def key(self) -> str:
        return ".".join(self.path + (self.name,))

    @property
    def probe(self) -> str:
        instances = "".join(f"x{part.lower()}." for part in self.path)
        return f"@n.x{SENSOR}.{instances}x{self.segment.lower()}.n{self.model}[ids]"

    @property
    def skipped(self) -> str | None:
        for cell, pattern, reason in SKIPPED:
            if self.cell == cell and re.fullmatch(pattern, self.name):
                return reason
        return None


def with_chain(spec: PositionSensorSpec, devices: dict) -> PositionSensorSpec:
    if spec.chain is not None:
        return spec
    return replace(spec, chain=DeviceSize(w=devices["chain"].w, l=devices["chain"].l))


def places(spec: PositionSensorSpec, devices: dict) -> list:
    """Every device of the sensor as the netlist draws it, a stack once."""
    cells = {cell.name: cell for cell in sensor_subcircuits(with_chain(spec, devices), devices)}
    found = []

    def walk(cell: str, path: tuple) -> None:
        for device in cells[cell].devices:
            if not isinstance(device, Device):
                continue
            match = re.fullmatch(r"(.+)_(\d+)", device.name)
            if match is None or match.group(2) == "0":
                name = match.group(1) if match else device.name
                found.append(Place(path, cell, name, device.name, device.model))
        for instance in cells[cell].instances:
            walk(instance.cell, path + (instance.name,))

    walk(SENSOR, ())
    return found


def check_netlist(netlist: Path, spec: PositionSensorSpec, devices: dict) -> None:
    """The sensor netlist must be the one that the sizing draws today."""
    if not netlist.is_file():
        raise OpcheckError(f"sensor netlist {netlist} is missing; run make build first")
    fresh = write_spice(sensor_subcircuits(with_chain(spec, devices), devices), SENSOR)

    def body(text: str) -> list:
        return [line for line in text.splitlines() if line.strip() and not line.startswith("*")]

    if body(netlist.read_text()) != body(fresh):
        raise OpcheckError(f"sensor netlist {netlist} differs from the sizing; run make build first")


def sensor_nodes(spec: PositionSensorSpec) -> dict:
    """Node voltages of the whole sensor: vector, label and tolerance."""
    rows = {
        "vx": ("v(xpsd.vx)", "vx", BIAS.vx_tolerance),
        "vref": ("v(xpsd.xbias.vref)", "vx reference", VOLTAGE_TOLERANCE),
        "vbn": ("v(iref)", "nMOS bias diode", VOLTAGE_TOLERANCE),
        "vbp": ("v(xpsd.vbp)", "pMOS bias diode", VOLTAGE_TOLERANCE),
        "buffer_tail": ("v(xpsd.xbias.tail)", "vx amplifier tail node", VOLTAGE_TOLERANCE),
        "buffer_diode": ("v(xpsd.xbias.diode)", "vx amplifier diode node", VOLTAGE_TOLERANCE),
        "follow": ("v(xpsd.xbias.follow)", "vx follower gate", VOLTAGE_TOLERANCE),
        "vset": ("v(xpsd.xbias.vset)", "vmc reference diode", VOLTAGE_TOLERANCE),
        "vmc": ("v(xpsd.vmc)", "vmc", VOLTAGE_TOLERANCE),
        "vpu": ("v(xpsd.vpu)", "vpu", VOLTAGE_TOLERANCE),
        "vpux": ("v(xpsd.xbias.vpux)", "vpu pass device gate", VOLTAGE_TOLERANCE),
        "vpull": ("v(xpsd.vpull)", "pull-up reference diode", VOLTAGE_TOLERANCE),
        "vcas": ("v(xpsd.vcas)", "cascode bias", VOLTAGE_TOLERANCE),
        "vg": ("v(xpsd.vg)", "vg", VOLTAGE_TOLERANCE),
        "sum": ("v(xpsd.xbias.sum)", "vg sink diode", VOLTAGE_TOLERANCE),
        "end1": ("v(in1)", "end 1 at vx", END_TOLERANCE),
        "end2": (f"v(in{spec.nodes})", "end 2 at vx", END_TOLERANCE),
        "dummy": ("v(xpsd.xcancel.dn)", "dummy node at vx", END_TOLERANCE),
        "gate1": ("v(xpsd.gate1)", "Mc gate, node-1 end", VOLTAGE_TOLERANCE),
        "gate2": ("v(xpsd.gate2)", "Mc gate, far end", VOLTAGE_TOLERANCE),
        "normalizer_tail": ("v(xpsd.xnormalizer.tail)", "translinear tail node", VOLTAGE_TOLERANCE),
    }
    for name in CONVEYORS:
        for node, label in (("tail", "tail node"), ("da", "diode node"), ("out", "output"), ("cas", "cascode source")):
            rows[f"{name}.{node}"] = (f"v(xpsd.x{name}.{node})", f"{name} OTA {label}", VOLTAGE_TOLERANCE)
    prefix = "".join(f"x{part}." for part in CANCEL_AMPLIFIER.split("."))
    for node, label in (("tail", "tail node"), ("mirror", "diode node")):
        rows[f"{CANCEL_AMPLIFIER}.{node}"] = (f"v(xpsd.{prefix}{node})", f"{CANCEL_AMPLIFIER} amplifier {label}",
                                              VOLTAGE_TOLERANCE)
    return rows


def sensor_vectors(spec: PositionSensorSpec, devices: dict) -> dict:
    """Every vector that the sensor deck prints, by key."""
    vectors = {key: row[0] for key, row in sensor_nodes(spec).items()}
    vectors.update({place.key: place.probe for place in places(spec, devices) if place.skipped is None})
    vectors["output"] = "i(vout)"
    return vectors


def sensor_deck(spec: PositionSensorSpec, netlist: Path, corner, current: float, vectors: list,
                start: float = START_TEMPS[0]) -> str:
    """One operating point of psd with the input on the spot node, every
    other input an idle sink."""
    ports = " ".join(f"in{index}" for index in range(1, spec.nodes + 1))
    spot = spot_node(spec)
    lines = [f"* whole sensor at {corner.name}",
             f".lib cornerMOSlv.lib mos_{corner.process}", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
             f".temp {corner.temp:g}", f".include {netlist}",
             f"Vdd vdd 0 {spec.vdd}", "Vss vss 0 0", f"Iref vdd iref {spec.iref:g}",
             f"Vout iout 0 {OUTPUT_VOLTAGE}", f"X{SENSOR} {ports} iref iout vdd vss {SENSOR}"]
    lines += [f"Iin{node} in{node} 0 {current if node == spot else 0.0:g}" for node in range(1, spec.nodes + 1)]

    # As in the center bench (the study "Solving the whole sensor at the cold
    # corners"), the point is solved at a start temperature and followed to
    # the corner's temperature in TEMP_STEPS steps, since at the corner
    # itself ngspice may find no operating point; the last point is read.
    # ngspice tries gmin stepping, then source stepping, for the first point;
    # unlike the benches, a point that only its transient op solves is kept
    # and fails in its own row (solve_row), so that the other rows still print.
    lines += [".options gmin=1e-15 abstol=1e-13", ".control", "set num_threads=1", temperature_path(corner, start)]
    lines += [f"print {last(vector)}" for vector in vectors]
    lines += ["setplot new", "let index = vector(2)", "wrdata result.txt index", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def temperature_path(corner, start: float = START_TEMPS[0]) -> str:
    """The sweep that solves at a start temperature and follows the circuit to the corner's temperature."""
    if abs(corner.temp - start) < 1.0:
        raise OpcheckError(f"{corner.name} is within 1 C of the start of the temperature path at {start:g} C")
    return f"dc temp {start:g} {corner.temp:g} {(corner.temp - start) / TEMP_STEPS!r}"


def last(vector: str) -> str:
    """The last point of the temperature path: an index on a node voltage or a
    branch current; a device's own value is read as the device stands after it."""
    return vector if vector.startswith("@") else f"{vector}[{TEMP_STEPS}]"


def read_values(text: str, vectors: dict, where: str) -> dict:
    return {key: printed(text, last(vector), where) for key, vector in vectors.items()}


def end_currents(spec: PositionSensorSpec, current: float) -> tuple:
    first = current * (spec.nodes - spot_node(spec)) / (spec.nodes - 1)
    return first, current - first


def squares(device) -> float:
    return device.w / device.l


def dummy_mc_current(engine: Engine, devices: dict, corner: str, current: float) -> float:
    """Current of the dummy's Mc when the chain carries a total input."""
    replica = engine.replica_current(current)
    return cancel_delivered(engine, corner, devices, replica_vsg(engine, corner, devices["chain"], replica))


def rail_load(engine: Engine, devices: dict, corner: str, current: float) -> float:
    """Current drawn from vmc: both Mc, the copies into the replica's sink,
    and the dummy's Mc with its two half copies."""
    share = squares(devices["cancel_copy"]) / squares(devices["cancel_mc"])
    return (1 + engine.spec.alpha) * current + (1 + 2 * share) * dummy_mc_current(engine, devices, corner, current)


def sensor_currents(engine: Engine, devices: dict, corner: str, current: float) -> dict:
    """Drain current of every device that carries a defined one, by place key."""
    spec = engine.spec
    first, last = end_currents(spec, current)
    replica = engine.replica_current(current)
    cancel = dummy_mc_current(engine, devices, corner, current)
    share = squares(devices["cancel_copy"]) / squares(devices["cancel_mc"])
    side = spec.ib * first / current
    values = {}

    # fast conveyors: the trim pair balanced, so each load carries half the trim tail too
    for name, end in zip(CONVEYORS, (first, last)):
        loaded, output = devices["ota_load"].current, devices["ota_copy"].current
        values.update({f"{name}.Mina": FAST.branch, f"{name}.Minb": FAST.branch,
                       f"{name}.Mtail": devices["ota_tail"].current,
                       f"{name}.Mtrima": TRIM_TAIL / 2, f"{name}.Mtrimb": TRIM_TAIL / 2,
                       f"{name}.Mtrimtail": TRIM_TAIL,
                       f"{name}.Mloada": loaded, f"{name}.Mloadb": loaded, f"{name}.Mup": output,
                       f"{name}.Mturn": output, f"{name}.Mdiode": output, f"{name}.Mdown": output,
                       f"{name}.Mcas": output, f"{name}.Mfollower": FAST.pull_current,
                       f"{name}.Mpull": FAST.pull_current, f"{name}.Mc": end})

    # tracking zero: a copy of Mc at its W/L
    for name, end in zip(CONVEYORS, (first, last)):
        share = devices["zero_copy"].squares / devices["mc"].squares
        values[f"{name}.Mzerocopy"] = values[f"{name}.Mzerodiode"] = share * end

    # servo: the local reference and the mirrors of its pMOS bias line, both ends regulating
    line = devices["servo_bias_diode"]
    for key, device in (("Mtail", "servo_tail"), ("Mrefsource", "servo_reference_source"),
                        ("Mtrimsource", "servo_follower_source"), ("Mrefsource2", "servo_follower_source")):
        values[f"servo.{key}"] = line.current * devices[device].squares / line.squares
    half = values["servo.Mtail"] / 2
    reference = values["servo.Mrefsource"]
    values.update({"servo.Mfeed": devices["servo_feed"].current, "servo.Mreference": devices["servo_reference"].current,
                   "servo.Mbiassink": line.current, "servo.Mbiasdiode": line.current,
                   "servo.Mina": half, "servo.Minb": half, "servo.Mloada": half, "servo.Mloadb": half,
                   "servo.Mreftop": reference, "servo.Mrefmiddle": reference, "servo.Mreffoot": reference,
                   "servo.Mtrimfollower": values["servo.Mtrimsource"],
                   "servo.Mreffollower": values["servo.Mrefsource2"],
                   "servo.Mdettail": devices["detector_tail"].current,
                   "servo.Mdetref": devices["detector_tail"].current,
                   "servo.Mdetloada": devices["detector_tail"].current})

    # the dummy's conveyor
    name = CANCEL_AMPLIFIER
    values.update({f"{name}.Mina": CANCEL_BRANCH, f"{name}.Minb": CANCEL_BRANCH, f"{name}.Mmirror": CANCEL_BRANCH,
                   f"{name}.Mout": CANCEL_BRANCH, f"{name}.Mtail": 2 * CANCEL_BRANCH, f"{name}.Mc": cancel})
    values["cancel.Mcopy1"] = values["cancel.Mcopy2"] = share * cancel

    # normalizer
    values.update({"normalizer.Mtail": devices["tail"].current, "normalizer.M3": side,
                   "normalizer.M4": spec.ib - side, "normalizer.Mn3": side, "normalizer.Mn4": side})

    # bias cell
    divided = divider(engine, corner, devices["vx_reference_p"], devices["vx_reference_n"])[0]
    values.update({
        "bias.Mbias": devices["bias"].current, "bias.Mbiasp": devices["bias"].current,
        "bias.Mtailp": devices["bias"].current,
        "bias.Mrefp": divided, "bias.Mrefn": divided,
        "bias.Mina": devices["vx_input"].current, "bias.Minb": devices["vx_input"].current,
        "bias.Mloada": devices["vx_load"].current, "bias.Mloadb": devices["vx_load"].current,
        "bias.Mtail": devices["vx_tail"].current,
        "bias.Mfollow": BIAS.follower_current + replica, "bias.Mbleed": BIAS.follower_current,
        "bias.Msource1": BIAS.rail_current / 2, "bias.Msource2": BIAS.rail_current / 2,
        "bias.Mshunt": BIAS.rail_current - rail_load(engine, devices, corner, current),
        "bias.Mrefmc": BIAS.reference_current, "bias.Msinkmc": devices["vmc_sink"].current,
        "bias.Mfollowpu": BIAS.pull_follower_current, "bias.Msinkpu": BIAS.pull_follower_current,
        "bias.Mpasspu": pull_load(engine, 2), "bias.Mpullref": BIAS.pull_reference_current,
        "bias.Mpullsink": BIAS.pull_reference_current,
        "bias.Mcassource": devices["cascode_bias"].current, "bias.Mcasbias": devices["cascode_bias"].current,
        "bias.Mcasmirror": devices["cascode_bias"].current,
        "bias.Mcopy1": spec.alpha * first, "bias.Mcopy2": spec.alpha * last,
        "bias.Msum": replica, "bias.Mvg": replica, "bias.Mstartvg": engine.start_current,
    })

    # chain: each side of the spot carries its end's current
    spot = spot_node(spec)
    values.update({f"chain.M{index}": first if index < spot else last for index in range(1, spec.nodes)})
    values["chain.Mreplica"] = replica
    return values


def sensor_voltages(engine: Engine, devices: dict, corner: str, current: float, simulated: dict) -> dict:
    """Node voltages by the keys of sensor_nodes, and the output current. Nodes
    that hang from vx or vmc are predicted from their simulated value, so that
    an error of vx or vmc counts once, in its own row."""
    spec, design = engine.spec, engine.design
    first, last = end_currents(spec, current)
    replica = engine.replica_current(current)
    vx, vmc = simulated["vx"], simulated["vmc"]
    at_vx = copy.copy(engine)
    at_vx.design = replace(design, vx=vx)
    buffer = buffer_nodes(at_vx, devices, corner, replica)
    pair = devices["translinear"]
    values = {
        "vx": design.vx,
        "vref": divider(engine, corner, devices["vx_reference_p"], devices["vx_reference_n"])[1],
        "vbn": drive(engine, corner, devices["bias"], devices["bias"].current),
        "vbp": spec.vdd - drive(engine, corner, devices["tail"], devices["bias"].current),
        "buffer_tail": buffer["tail"],
        "buffer_diode": buffer["diode"],
        "follow": buffer["gate"],
        "vset": spec.vdd - drive(engine, corner, devices["vmc_reference"], BIAS.reference_current),
        "vmc": spec.vdd - drop(engine, devices, corner, rail_load(engine, devices, corner, current)),
        "vpu": vmc + pull_step(engine, devices, corner, rail_load(engine, devices, corner, current)),
        "vpux": spec.vdd - drive(engine, corner, devices["vpu_pass"], pull_load(engine, 2)),
        "vpull": simulated["vpu"] - drive(engine, corner, devices["pull_reference"], BIAS.pull_reference_current),
        "vcas": cascode_bias(engine, devices, corner),
        "vg": vx - replica_vsg(engine, corner, devices["chain"], replica),
        "sum": drive(engine, corner, devices["vg_sink"], replica),
        "end1": vx,
        "end2": vx,
        "dummy": vx,
        "gate1": vmc - engine.vmc + mc_gate_voltage(engine, corner, devices["mc"], first),
        "gate2": vmc - engine.vmc + mc_gate_voltage(engine, corner, devices["mc"], last),
        "normalizer_tail": vmc + tail_rise(engine, corner, pair.w, pair.l, devices["mc"], first,
                                           spec.ib * first / current),
        "output": spec.ib * (last - first) / current,
    }
    shift = follower_vsg(engine, corner, devices)
    nodes = ota_nodes(at_vx, devices, corner)
    for name, gate in zip(CONVEYORS, (values["gate1"], values["gate2"])):
        values.update({f"{name}.tail": nodes["tail"], f"{name}.da": nodes["diode"], f"{name}.out": gate - shift,
                       f"{name}.cas": nodes["cascode"]})
    nodes = cancel_nodes(at_vx, devices, corner)
    values.update({f"{CANCEL_AMPLIFIER}.tail": nodes["tail"], f"{CANCEL_AMPLIFIER}.mirror": nodes["mirror"]})
    return values


def skipped(spec: PositionSensorSpec, devices: dict, currents: dict) -> list:
    """Devices left out of the comparison, with the reason. A device with
    neither a prediction nor a reason fails, and so does a prediction for a
    device that the netlist no longer has."""
    found = places(spec, devices)
    known = {place.key for place in found}
    stale = sorted(set(currents) - known)
    if stale:
        raise OpcheckError(f"predictions for devices that the sensor lacks: {', '.join(stale)}")
    left = [place.key for place in found if place.skipped is None and place.key not in currents]
    if left:
        raise OpcheckError(f"no prediction and no reason to skip for {', '.join(left)}")
    return [(place.key, place.skipped) for place in found if place.skipped is not None]


def worst(items: list) -> Comparison:
    """The comparison furthest out of its tolerance; a value that is not a number counts as furthest."""
    if not items:
        raise OpcheckError("no comparison to pick the worst of")

    def distance(item: Comparison) -> float:
        return abs(item.error) / item.tolerance if math.isfinite(item.simulated) else math.inf

    return max(items, key=distance)


def solve_row(case: str, output: str) -> Comparison:
    """ngspice falls back on a transient op when gmin and source stepping
    fail, and at ss, 0 C that has returned points that break Kirchhoff's
    current law without an error, so a point solved that way never passes."""
    fallback = 1.0 if re.search(r"transient op", output, re.I) else 0.0
    return Comparison(case, SOLVE, 0.0, fallback, 0.0)


def sensor_compare(case: str, spec: PositionSensorSpec, predicted: dict, simulated: dict) -> list:
    missing = sorted(set(predicted) - set(simulated))
    if missing:
        raise OpcheckError(f"{case}: no simulated value for {', '.join(missing)}")
    nodes = sensor_nodes(spec)
    items = [Comparison(case, label, predicted[key], simulated[key], tolerance)
             for key, (_, label, tolerance) in nodes.items()]
    items.append(Comparison(case, "output current in 2 Ib", predicted["output"] / (2 * spec.ib),
                            simulated["output"] / (2 * spec.ib), OUTPUT_TOLERANCE))

    # PSP reports ids positive whichever way the channel conducts, so only its size is compared
    currents = {key: Comparison(case, f"{key} current", value, abs(simulated[key]), CURRENT_TOLERANCE, relative=True)
                for key, value in predicted.items() if key not in nodes and key != "output"}

    # one row for each side of the spot, the chain device furthest out
    spot = spot_node(spec)
    for low, high in ((1, spot - 1), (spot, spec.nodes - 1)):
        side = [currents.pop(f"chain.M{index}") for index in range(low, high + 1)]
        item = worst(side)
        items.append(replace(item, quantity=f"{item.quantity}, worst of M{low} to M{high}"))
    return items + list(currents.values())


def opcheck(spec: PositionSensorSpec, engine: Engine, chain_netlist: Path, sensor_netlist: Path, workers: int,
            runs: Path) -> tuple:
    """Comparisons of the core, of the whole sensor, and the devices of the
    sensor that are not compared."""
    root = kit_root(spec.kit)
    sizing = engine.size()
    devices = sizing.devices
    if not chain_netlist.is_file():
        raise OpcheckError(f"chain netlist {chain_netlist} is missing; run make first")
    check_netlist(sensor_netlist, spec, devices)
    vectors = sensor_vectors(spec, devices)
    left_out = skipped(spec, devices, sensor_currents(engine, devices, "tt", spec.input_max))

    def case_of(corner: str, current: float) -> str:
        return f"{corner}, {current * 1e9:g} nA on node {spot_node(spec)}"

    def core(case):
        corner, level = case
        current = spec.input_max if level == "largest" else spec.input_min
        folder = runs / f"core_{corner}_{level}"
        deck = core_deck(spec, devices, chain_netlist.resolve(), engine.corners[corner], current,
                         cascode_bias(engine, devices, corner))
        run_deck(deck, folder, root, columns=2, least_rows=2)
        simulated = read_probes((folder / "ngspice.out").read_text(), spec, devices)
        predicted = predict(engine, devices, corner, current)
        return compare(case_of(corner, current), predicted, simulated, spec.ib)

    def sensor(case):
        corner, level = case
        current = spec.input_max if level == "largest" else spec.input_min
        # ngspice finds the first point at some start temperatures and not at
        # others, and which ones differ between the corners, so each is tried
        failures = []
        for start in START_TEMPS:
            folder = runs / f"sensor_{corner}_{level}_{start:g}"
            deck = sensor_deck(spec, sensor_netlist.resolve(), engine.corners[corner], current,
                               list(vectors.values()), start)
            try:
                run_deck(deck, folder, root, columns=2, least_rows=2)
                break
            except CharacteriseError as error:
                failures.append(f"from {start:g} C: {error}")
        else:
            raise OpcheckError(f"{case_of(corner, current)}: no operating point; " + "; ".join(failures))
        output = (folder / "ngspice.out").read_text()
        simulated = read_values(output, vectors, f"the sensor deck in {folder}")
        predicted = sensor_currents(engine, devices, corner, current)
        predicted.update(sensor_voltages(engine, devices, corner, current, simulated))
        return [solve_row(case_of(corner, current), output)] + sensor_compare(case_of(corner, current), spec,
                                                                               predicted, simulated)

    # at most four ngspice runs at once, because the machine is shared
    with ThreadPoolExecutor(max_workers=max(1, min(workers, MOST_WORKERS))) as pool:
        cores = [pool.submit(core, case) for case in CASES]
        sensors = [pool.submit(sensor, case) for case in CASES]
        return ([item for future in cores for item in future.result()],
                [item for future in sensors for item in future.result()], left_out)


def table(comparisons: list) -> str:
    case = max([4] + [len(item.case) for item in comparisons])
    quantity = max([8] + [len(item.quantity) for item in comparisons])
    lines = [f"{'case':{case}} {'quantity':{quantity}} {'predicted':>11} {'simulated':>11} {'error':>9} "
             f"{'allowed':>9}  met"]
    for item in comparisons:
        lines.append(f"{item.case:{case}} {item.quantity:{quantity}} {item.predicted:11.4g} {item.simulated:11.4g} "
                     f"{item.error:9.3g} {item.tolerance:9.3g}  {'yes' if item.met else 'NO'}")
    return "\n".join(lines)


def skipped_table(left_out: list) -> str:
    """Skipped devices, one line a reason and cell."""
    groups = {}
    for key, reason in left_out:
        folder, _, name = key.rpartition(".")
        groups.setdefault((folder, reason), []).append(name)
    return "\n".join(f"{folder} {', '.join(names)}: {reason}" for (folder, reason), names in groups.items())


def corner_of(item: Comparison) -> str:
    return item.case.split(",")[0]


def case_of_item(item: Comparison) -> str:
    """The corner and the input of a comparison's case, such as 'tt, 1 nA'."""
    return item.case.split(" on node")[0]


def listed(item: Comparison, table: dict | None = None) -> str:
    """The reason that a comparison is a listed miss, or ''."""
    table = LISTED_QUANTITIES if table is None else table
    if corner_of(item) in LISTED_CORNERS:
        return LISTED_CORNERS[corner_of(item)]
    reason, cases = table.get(item.quantity, ("", None))
    return reason if cases is None or case_of_item(item) in cases else ""


def gate(items: list, table: dict | None = None) -> tuple:
    """Misses that are not listed, listed misses, and listed misses that are
    met: a listed quantity met at a case where it is listed, or the solve of a
    listed corner."""
    unlisted = [item for item in items if not item.met and not listed(item, table)]
    misses = [item for item in items if not item.met and listed(item, table)]
    met = [item for item in items if item.met and (
        item.quantity == SOLVE and corner_of(item) in LISTED_CORNERS or
        item.quantity != SOLVE and listed(item, table))]
    return unlisted, misses, met


def sensor_gate(sensor: list) -> tuple:
    return gate(sensor, LISTED_QUANTITIES)


def main(argv: list | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m schwerpunkt.opcheck")
    parser.add_argument("--spec", type=Path, help="specification in TOML (default: the default sensor)")
    parser.add_argument("--netlist", type=Path, default=Path(f"build/views/{CHAIN}.spice"))
    parser.add_argument("--sensor", type=Path, default=Path(f"build/views/{SENSOR}.spice"))
    parser.add_argument("--data", type=Path, default=DATA)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--runs", type=Path, default=Path("build/opcheck"))
    arguments = parser.parse_args(argv)
    try:
        spec = load_spec(arguments.spec) if arguments.spec else PositionSensorSpec()
        engine = Engine(spec, Tables(arguments.data), load_pelgrom(load_kit(spec.kit)),
                        read_corners(arguments.limits))
        core, sensor, left_out = opcheck(spec, engine, arguments.netlist, arguments.sensor, arguments.workers,
                                         arguments.runs)
    except (OpcheckError, CharacteriseError, SizingError, TableError, KitError, SpecError, NetlistError) as error:
        print(f"opcheck: {error}", file=sys.stderr)
        return 1
    print("Sensor core with ideal references\n")
    print(table(core))
    print("\nWhole sensor in its own bias\n")
    print(table(sensor))
    print("\nNot compared\n")
    print(skipped_table(left_out))
    print()
    comparisons = core + sensor
    unlisted, misses, met = sensor_gate(sensor)
    core_unlisted, core_misses, core_met = gate(core, LISTED_CORE)
    unlisted, misses, met = unlisted + core_unlisted, misses + core_misses, met + core_met
    for name, items in (("core", core), ("whole sensor", sensor)):
        print(f"opcheck: {name}, {sum(item.met for item in items)} of {len(items)} comparisons within tolerance")
    print(f"opcheck: {sum(item.met for item in comparisons)} of {len(comparisons)} comparisons within tolerance")
    reasons = {}
    for item in misses:
        reasons.setdefault(listed(item, LISTED_CORE if item in core_misses else LISTED_QUANTITIES), []).append(
            item.case)
    for reason, cases in reasons.items():
        print(f"opcheck: listed miss, {len(cases)} comparisons: {reason}")
    for item in met:
        print(f"opcheck: a listed miss is met, take it off the list: {item.case}, {item.quantity}")
    failed = unlisted + met
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
