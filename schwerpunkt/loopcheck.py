"""Loop margins of the conveyors and the servo, on an opened copy of the sensor's netlist."""

from __future__ import annotations

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import LIMITS
from .characterise import CharacteriseError, read_corners, run_ngspice
from .circuits.bias import CELL as BIAS_CELL
from .circuits.conveyor import CANCEL_CELL, CELL as CONVEYOR, FOLLOWER, OUTPUT
from .circuits.sensor import CELL as SENSOR
from .circuits.servo import CELL as SERVO_CELL, OUTPUT as SERVO_OUTPUT
from .kit import KitError, kit_root
from .opcheck import START_TEMPS, OpcheckError, temperature_path
from .spec import PositionSensorSpec, SpecError, load_spec

PHASE_FLOOR = 30.0
GAIN_FLOOR = 6.0
PHASE_TARGET = 45.0
GAIN_TARGET = 10.0
END_WINDOW = 20e-3
SUPPLY_LIMIT = 10e-6
MATCH = 1e-3
SWEEP = "dec 20 0.01 100meg"
RUN_LIMIT = 600
CAPACITANCES = (0.0, 1e-12)

# Runs that start from a solved point skip gmin and source stepping: where
# the plain iteration fails, ngspice goes straight to its transient
# operating point, which takes seconds where the steppings took up to
# twenty minutes. Every solution is checked against the solved one.
OPTIONS = ".options gmin=1e-15 abstol=1e-13"
RESTART_OPTIONS = OPTIONS + " gminsteps=0 srcsteps=0"

# opened copy of the netlist: the broken cell, and the probe nets added to the top cell
OPEN_CONVEYOR = f"{CONVEYOR}_open"
FOLLOWER_GATE = "fgate"
SERVO_LOAD = "trimload"
CANCEL_SENSE = "sense"
RAIL_SENSE = "passgate"
HELPER_SENSE = "helpergate"
PROBES = ("out1", "fgate1", "out2", "fgate2", SERVO_OUTPUT, SERVO_LOAD)


class LoopcheckError(RuntimeError):
    pass


# Listed misses (the project's list of listed misses): points that fail the
# floor today, by loop, corner, input state and cpd in pF. They are printed and
# gate nothing; any other failed point fails the run, and so does a listed
# point that holds the floor, so that the list shrinks with every mend.
NO_POINT = ("ngspice finds no first point of the whole sensor in this state at the corner's temperature or from 80, "
            "95 or 60 C, mostly with one end idle and the servo's hold open")
IDLE_ONE = ("10 nA on node 20: conveyor 1 idles but keeps a few picoamperes, so the detector does not hold the "
            "servo, and the servo, conveyor 2 at 10 nA and conveyor 1 lose their margins together")
GAIN_COLD = "0.95 nA without photodiode capacitance at ff, 0 C: the gain margin is below 6 dB"
BOTH_CARRY = ("both conveyors carry several nanoamperes (10 nA in the middle or on node 4): the fast loops fall below "
              "the floor together, and at ff, 0 C the cancellation loop with them")
LISTED_POINTS = {
    ('conveyor1', 'ff_cold', '10+11 most', 0): BOTH_CARRY,
    ('conveyor1', 'ff_cold', '2', 0): GAIN_COLD,
    ('conveyor1', 'ff_cold', '20', 0): IDLE_ONE,
    ('conveyor1', 'ff_cold', '20', 1): IDLE_ONE,
    ('conveyor1', 'ff_cold', '4', 0): BOTH_CARRY,
    ('conveyor1', 'ff_hot', '20', 0): IDLE_ONE,
    ('conveyor1', 'ff_hot', '20', 1): IDLE_ONE,
    ('conveyor1', 'ff_hot', '4', 0): BOTH_CARRY,
    ('conveyor1', 'ss_cold', '1', 0): NO_POINT,
    ('conveyor1', 'ss_cold', '1', 1): NO_POINT,
    ('conveyor1', 'ss_cold', '10+11 most', 0): BOTH_CARRY,
    ('conveyor1', 'ss_cold', '20', 0): NO_POINT,
    ('conveyor1', 'ss_cold', '20', 1): NO_POINT,
    ('conveyor1', 'ss_cold', '4', 0): BOTH_CARRY,
    ('conveyor1', 'ss_hot', '10+11 most', 0): BOTH_CARRY,
    ('conveyor1', 'ss_hot', '20', 0): IDLE_ONE,
    ('conveyor1', 'ss_hot', '20', 1): NO_POINT,
    ('conveyor1', 'ss_hot', '4', 0): BOTH_CARRY,
    ('conveyor1', 'tt', '1', 0): NO_POINT,
    ('conveyor1', 'tt', '1', 1): NO_POINT,
    ('conveyor1', 'tt', '10+11 most', 0): BOTH_CARRY,
    ('conveyor1', 'tt', '20', 1): IDLE_ONE,
    ('conveyor1', 'tt', '4', 0): BOTH_CARRY,
    ('conveyor1', 'tt_cold', '1', 0): NO_POINT,
    ('conveyor1', 'tt_cold', '1', 1): NO_POINT,
    ('conveyor1', 'tt_cold', '10+11 most', 0): BOTH_CARRY,
    ('conveyor1', 'tt_cold', '20', 0): IDLE_ONE,
    ('conveyor1', 'tt_cold', '4', 0): BOTH_CARRY,
    ('conveyor1', 'tt_hot', '1', 0): NO_POINT,
    ('conveyor1', 'tt_hot', '1', 1): NO_POINT,
    ('conveyor1', 'tt_hot', '10+11 most', 0): BOTH_CARRY,
    ('conveyor1', 'tt_hot', '20', 0): IDLE_ONE,
    ('conveyor1', 'tt_hot', '20', 1): IDLE_ONE,
    ('conveyor1', 'tt_hot', '4', 0): BOTH_CARRY,
    ('conveyor2', 'ff_cold', '10+11 most', 0): BOTH_CARRY,
    ('conveyor2', 'ff_cold', '19', 0): NO_POINT,
    ('conveyor2', 'ff_cold', '20', 0): IDLE_ONE,
    ('conveyor2', 'ff_cold', '20', 1): IDLE_ONE,
    ('conveyor2', 'ff_cold', '4', 0): BOTH_CARRY,
    ('conveyor2', 'ff_hot', '20', 0): IDLE_ONE,
    ('conveyor2', 'ss_cold', '1', 1): NO_POINT,
    ('conveyor2', 'ss_cold', '10+11 most', 0): BOTH_CARRY,
    ('conveyor2', 'ss_cold', '20', 0): NO_POINT,
    ('conveyor2', 'ss_cold', '20', 1): NO_POINT,
    ('conveyor2', 'ss_cold', '4', 0): BOTH_CARRY,
    ('conveyor2', 'ss_hot', '10+11 most', 0): BOTH_CARRY,
    ('conveyor2', 'ss_hot', '20', 0): IDLE_ONE,
    ('conveyor2', 'ss_hot', '20', 1): NO_POINT,
    ('conveyor2', 'tt', '1', 0): NO_POINT,
    ('conveyor2', 'tt', '1', 1): NO_POINT,
    ('conveyor2', 'tt', '10+11 most', 0): BOTH_CARRY,
    ('conveyor2', 'tt', '20', 0): IDLE_ONE,
    ('conveyor2', 'tt', '20', 1): IDLE_ONE,
    ('conveyor2', 'tt', '4', 0): BOTH_CARRY,
    ('conveyor2', 'tt_cold', '1', 0): NO_POINT,
    ('conveyor2', 'tt_cold', '1', 1): NO_POINT,
    ('conveyor2', 'tt_cold', '10+11 most', 0): BOTH_CARRY,
    ('conveyor2', 'tt_cold', '20', 0): IDLE_ONE,
    ('conveyor2', 'tt_cold', '20', 1): IDLE_ONE,
    ('conveyor2', 'tt_cold', '4', 0): BOTH_CARRY,
    ('conveyor2', 'tt_hot', '1', 0): NO_POINT,
    ('conveyor2', 'tt_hot', '1', 1): NO_POINT,
    ('conveyor2', 'tt_hot', '10+11 most', 0): BOTH_CARRY,
    ('conveyor2', 'tt_hot', '20', 0): IDLE_ONE,
    ('servo', 'ff_cold', '20', 1): IDLE_ONE,
    ('servo', 'ff_hot', '20', 0): IDLE_ONE,
    ('servo', 'ff_hot', '20', 1): IDLE_ONE,
    ('servo', 'ss_cold', '1', 1): NO_POINT,
    ('servo', 'ss_cold', '20', 0): NO_POINT,
    ('servo', 'ss_cold', '20', 1): NO_POINT,
    ('servo', 'ss_hot', '20', 0): IDLE_ONE,
    ('servo', 'ss_hot', '20', 1): NO_POINT,
    ('servo', 'tt', '1', 0): NO_POINT,
    ('servo', 'tt', '1', 1): NO_POINT,
    ('servo', 'tt', '20', 1): IDLE_ONE,
    ('servo', 'tt_cold', '1', 0): NO_POINT,
    ('servo', 'tt_cold', '1', 1): NO_POINT,
    ('servo', 'tt_hot', '1', 0): NO_POINT,
    ('servo', 'tt_hot', '1', 1): NO_POINT,
    ('servo', 'tt_hot', '20', 0): IDLE_ONE,
    ('servo', 'tt_hot', '20', 1): IDLE_ONE,
    ('cancel', 'ff_cold', '10+11 most', 0): BOTH_CARRY,
    ('cancel', 'ff_cold', '4', 0): BOTH_CARRY,
    ('cancel', 'ss_cold', '1', 1): NO_POINT,
    ('cancel', 'ss_cold', '20', 0): NO_POINT,
    ('cancel', 'ss_cold', '20', 1): NO_POINT,
    ('cancel', 'tt', '1', 0): NO_POINT,
    ('cancel', 'tt', '1', 1): NO_POINT,
    ('cancel', 'tt_cold', '1', 0): NO_POINT,
    ('cancel', 'tt_cold', '1', 1): NO_POINT,
    ('cancel', 'tt_hot', '1', 0): NO_POINT,
    ('cancel', 'tt_hot', '1', 1): NO_POINT,
    ('vpu', 'ss_cold', '1', 1): NO_POINT,
    ('vpu', 'ss_cold', '20', 0): NO_POINT,
    ('vpu', 'ss_cold', '20', 1): NO_POINT,
    ('vpu', 'tt', '1', 0): NO_POINT,
    ('vpu', 'tt', '1', 1): NO_POINT,
    ('vpu', 'tt_cold', '1', 0): NO_POINT,
    ('vpu', 'tt_cold', '1', 1): NO_POINT,
    ('vpu', 'tt_hot', '1', 0): NO_POINT,
    ('vpu', 'tt_hot', '1', 1): NO_POINT,
    ('helper', 'ss_cold', '1', 1): NO_POINT,
    ('helper', 'ss_cold', '20', 0): NO_POINT,
    ('helper', 'ss_cold', '20', 1): NO_POINT,
    ('helper', 'tt', '1', 0): NO_POINT,
    ('helper', 'tt', '1', 1): NO_POINT,
    ('helper', 'tt_cold', '1', 0): NO_POINT,
    ('helper', 'tt_cold', '1', 1): NO_POINT,
    ('helper', 'tt_hot', '1', 0): NO_POINT,
    ('helper', 'tt_hot', '1', 1): NO_POINT,
}


@dataclass(frozen=True)
class Cut:
    """A device's gate moved off a net of its cell onto a sense net, with the
    injection sources between the two inside the cell."""

    cell: str
    device: str
    net: str
    sense: str


@dataclass(frozen=True)
class Loop:
    """A loop broken between its driver and load nets. A loop cut at the top
    cell has its injection sources in the deck; one cut inside a cell has
    them there, named by the instance path."""

    name: str
    driver: str
    load: str
    end: str | None = None
    inside: str = ""
    cut: Cut | None = None

    @property
    def voltage_source(self) -> str:
        return f"v.{self.inside}.vinj" if self.inside else f"vinj{self.name}"

    @property
    def current_source(self) -> str:
        return f"i.{self.inside}.iinj" if self.inside else f"iinj{self.name}"


@dataclass(frozen=True)
class State:
    """Input currents by node, and the key that the list of misses uses."""

    name: str
    key: str
    inputs: tuple
    capacitances: tuple = CAPACITANCES


@dataclass
class Margins:
    dc_db: float
    unity: float
    phase: float
    gain: float
    lowest: float
    conditional: bool = False

    @property
    def crosses(self) -> bool:
        return math.isfinite(self.unity)


@dataclass
class Point:
    corner: str
    state: str
    cpd: float
    loop: str
    end_current: float
    margins: Margins | None = None
    problem: str = ""
    state_key: str = ""

    @property
    def key(self) -> tuple:
        return (self.loop, self.corner, self.state_key, round(self.cpd * 1e12))

    @property
    def failed(self) -> bool:
        if self.problem or self.margins is None or self.margins.conditional:
            return True
        return bool(self.margins.lowest < PHASE_FLOOR or self.margins.gain < GAIN_FLOOR)

    @property
    def below_target(self) -> bool:
        if self.failed:
            return True
        return bool(self.margins.lowest < PHASE_TARGET or self.margins.gain < GAIN_TARGET)


def inside_loop(name: str, path: str, driver: str, cut: Cut) -> Loop:
    return Loop(name, driver, f"{path}.{cut.sense}", inside=path, cut=cut)


def loops(spec: PositionSensorSpec) -> tuple:
    """Both fast loops at the follower's gate, the servo at its output, and
    inside their cells the cancellation loop at its input, the vpu rail at
    its pass device's gate and the servo's mirror at its helper's gate."""
    last = f"in{spec.nodes}"
    return (Loop("conveyor1", "out1", "fgate1", "in1"), Loop("conveyor2", "out2", "fgate2", last),
            Loop("servo", SERVO_OUTPUT, SERVO_LOAD),
            inside_loop("cancel", "xpsd.xcancel.xconveyor", "xpsd.xcancel.dn",
                        Cut(CANCEL_CELL, "Mina", "end", CANCEL_SENSE)),
            inside_loop("vpu", "xpsd.xbias", "xpsd.xbias.vpux", Cut(BIAS_CELL, "Mpasspu", "vpux", RAIL_SENSE)),
            inside_loop("helper", "xpsd.xservo", "xpsd.xservo.m1", Cut(SERVO_CELL, "Mhelper", "m1", HELPER_SENSE)))


def states(spec: PositionSensorSpec) -> tuple:
    """Inputs that give each conveyor an end current of 0, the smallest, the
    largest of a light input and the largest of all, then the light in the
    middle, where both conveyors carry alike, and the heaviest near end 1.
    The last three run without photodiode capacitance alone, to hold the
    check's run time."""
    least, most = spec.input_min, spec.input_max
    middle = spec.nodes // 2
    near = max(2, spec.nodes // 5)
    return (State("least input next to end 20", str(spec.nodes - 1), ((spec.nodes - 1, least),)),
            State("least input next to end 1", "2", ((2, least),)),
            State("most input on end 1", "1", ((1, most),)),
            State(f"most input on end {spec.nodes}", str(spec.nodes), ((spec.nodes, most),)),
            State("least input in the middle", f"{middle}+{middle + 1} least",
                  ((middle, least / 2), (middle + 1, least / 2)), (0.0,)),
            State("most input in the middle", f"{middle}+{middle + 1} most",
                  ((middle, most / 2), (middle + 1, most / 2)), (0.0,)),
            State(f"most input on node {near}", str(near), ((near, most),), (0.0,)))


def end_shares(spec: PositionSensorSpec, state: State) -> tuple:
    """Currents that an ideal chain gives end 1 and the last end."""
    first = sum(current * (spec.nodes - node) / (spec.nodes - 1) for node, current in state.inputs)
    return first, sum(current for _, current in state.inputs) - first


def end_current(spec: PositionSensorSpec, state: State, loop: Loop) -> float:
    """Current that the conveyor of a loop gives its end; none for a loop
    without an end of its own."""
    if loop.end is None:
        return math.nan
    first, last = end_shares(spec, state)
    return first if loop.end == "in1" else last


# the opened netlist

def subcircuits(text: str) -> dict:
    """Every .subckt block of a netlist: name to (ports, body lines)."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends\b[^\n]*$", text, re.M | re.S | re.I):
        found[match.group(1)] = (match.group(2).split(), [line for line in match.group(3).splitlines()
                                                          if line.strip() and not line.startswith("*")])
    return found


def open_netlist(text: str, spec: PositionSensorSpec) -> str:
    """The sensor's netlist with each conveyor's follower gate cut off the
    OTA's output, and conveyor 2's trim gate cut off the servo's output, both
    sides of each cut brought out as ports of the top cell. Nothing else of
    the netlist changes."""
    cells = subcircuits(text)
    for name in (CONVEYOR, SENSOR):
        if name not in cells:
            raise LoopcheckError(f"the netlist has no {name}")
    ports, body = cells[CONVEYOR]
    followers = [line for line in body if line.split()[0].lower().startswith(f"x{FOLLOWER.lower()}")]
    if not followers:
        raise LoopcheckError(f"{CONVEYOR} has no {FOLLOWER}")
    opened = []
    for line in body:
        tokens = line.split()
        if line in followers:
            if tokens[2] != OUTPUT:
                raise LoopcheckError(f"{tokens[0]} has its gate on {tokens[2]}, not on {OUTPUT}")
            tokens[2] = FOLLOWER_GATE
        opened.append(" ".join(tokens))
    lines = [f".subckt {OPEN_CONVEYOR} {' '.join(ports + [OUTPUT, FOLLOWER_GATE])}"] + opened
    lines.append(f".ends {OPEN_CONVEYOR}")

    # loops cut inside their cells, the sources placed there
    for loop in loops(spec):
        if loop.cut:
            text = cut_inside(text, cells, loop.cut)

    # top cell: both conveyors opened, their nets brought out
    top_ports, top_body = cells[SENSOR]
    probes = []
    top = []
    for line in top_body:
        tokens = line.split()
        match = re.fullmatch(r"xconveyor([12])", tokens[0].lower())
        if match and tokens[-1] == CONVEYOR:
            index = match.group(1)
            if index == "2":
                if tokens[1:-1].count(SERVO_OUTPUT) != 1:
                    raise LoopcheckError(f"conveyor2 does not take {SERVO_OUTPUT} on exactly one pin")
                tokens = [SERVO_LOAD if token == SERVO_OUTPUT else token for token in tokens]
            tokens = tokens[:-1] + [f"out{index}", f"fgate{index}", OPEN_CONVEYOR]
            probes += [f"out{index}", f"fgate{index}"]
        top.append(" ".join(tokens))
    if probes != ["out1", "fgate1", "out2", "fgate2"]:
        raise LoopcheckError(f"{SENSOR} does not place conveyor1 and conveyor2 as {CONVEYOR}")
    probes += [SERVO_OUTPUT, SERVO_LOAD]
    head = text[:text.lower().index(f".subckt {SENSOR.lower()} ")]
    return (head + "\n".join(lines) + f"\n\n.subckt {SENSOR} {' '.join(top_ports + probes)}\n" +
            "\n".join(top) + f"\n.ends {SENSOR}\n")


def cut_inside(text: str, cells: dict, cut: Cut) -> str:
    """The netlist with every segment of a device's gate moved from its net
    onto the sense net of the cut, and the two injection sources between
    them, inside the device's cell."""
    if cut.cell not in cells:
        raise LoopcheckError(f"the netlist has no {cut.cell}")
    ports, body = cells[cut.cell]
    pattern = re.compile(rf"x{re.escape(cut.device.lower())}(_\d+)?")
    segments = [line for line in body if pattern.fullmatch(line.split()[0].lower())]
    if not segments or any(line.split()[2] != cut.net for line in segments):
        raise LoopcheckError(f"{cut.cell} has no {cut.device} with its gate on {cut.net}")
    body = [" ".join(line.split()[:2] + [cut.sense] + line.split()[3:]) if line in segments else line
            for line in body]
    body += [f"Vinj {cut.sense} {cut.net} dc 0 ac 0", f"Iinj 0 {cut.sense} dc 0 ac 0"]
    return re.sub(rf"^\.subckt\s+{cut.cell}\b.*?^\.ends\b[^\n]*$",
                  lambda _: "\n".join([f".subckt {cut.cell} {' '.join(ports)}"] + body + [f".ends {cut.cell}"]),
                  text, count=1, flags=re.M | re.S | re.I)


# decks

def corner_lines(corner) -> list:
    return [f".lib cornerMOSlv.lib mos_{corner.process}", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ"]


def bench_lines(spec: PositionSensorSpec, state: State, cpd: float, netlist: str, probes: bool) -> list:
    nodes = " ".join(f"in{index}" for index in range(1, spec.nodes + 1))
    extra = " " + " ".join(PROBES) if probes else ""
    lines = [f".include {netlist}", f"Vdd vdd 0 {spec.vdd:g}", "Vss vss 0 0", f"Iref vdd iref {spec.iref:g}",
             "Vout iout 0 0.6", f"Xpsd {nodes} iref iout vdd vss{extra} {SENSOR}"]
    lines += [f"Iin{node} in{node} 0 {current:g}" for node, current in state.inputs]
    if cpd:
        lines += [f"Cpd{index} in{index} 0 {cpd:g}" for index in range(1, spec.nodes + 1)]
    return lines


def injection_lines(broken: tuple) -> list:
    """A zero-volt source across each break and a zero current into its load
    side, so that the operating point is the closed loop's."""
    lines = []
    for loop in broken:
        if loop.inside:
            continue
        lines += [f"Vinj{loop.name} {loop.load} {loop.driver} dc 0 ac 0", f"Iinj{loop.name} 0 {loop.load} dc 0 ac 0"]
    return lines


def path_deck(spec: PositionSensorSpec, corner, state: State, cpd: float, netlist: str, broken: tuple,
              start: float | None, probes: bool = True) -> str:
    """The operating point, solved at a start temperature and followed to
    the corner's, or solved at the corner's own (start None), every node
    voltage written at the last point. The path skips ngspice's plain Newton
    iteration at its first point (optran), which the direct solve keeps."""
    sweep = f"dc temp {corner.temp:g} {corner.temp:g} 1" if start is None else temperature_path(corner, start)
    newton = [] if start is None else ["optran 1 0 1 0 0 0"]
    lines = [f"* operating point at {corner.name}"] + corner_lines(corner)
    lines += bench_lines(spec, state, cpd, netlist, probes) + injection_lines(broken)
    lines += [OPTIONS, ".control", "set num_threads=1", "set wr_vecnames",
              "set wr_singlescale"] + newton + [sweep, "wrdata path.txt all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def nodesets(path: Path) -> dict:
    """Node voltages at the last point of a path deck's table. A missing or garbled table fails."""
    if not path.is_file():
        raise LoopcheckError(f"{path} was not written")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 2 or any(len(row) != len(rows[0]) for row in rows):
        raise LoopcheckError(f"{path} is not a table")
    try:
        last = [float(value) for value in rows[-1]]
    except ValueError:
        raise LoopcheckError(f"{path}: cannot read its last row") from None
    if not all(math.isfinite(value) for value in last):
        raise LoopcheckError(f"{path}: its last row is not all numbers")
    return {name: value for name, value in zip(rows[0][1:], last[1:]) if re.fullmatch(r"[a-z0-9_.]+", name)}


def watched(spec: PositionSensorSpec) -> list:
    return [f"in{index}" for index in range(1, spec.nodes + 1)] + ["xpsd.vx", "xpsd.vg", "xpsd.vmc", "xpsd.vpu",
                                                                    "xpsd.gate1", "xpsd.gate2", "iref", "out1",
                                                                    "out2"]


def ac_deck(spec: PositionSensorSpec, corner, state: State, cpd: float, netlist: str, start: dict,
            broken: tuple, sweeps: bool = True) -> str:
    """One operating point from the path's nodes, then two AC runs for every
    loop. ngspice solves the operating point again for every AC run, so a
    point that fails is found by a deck without the sweeps first."""
    lines = [f"* loop check at {corner.name}"] + corner_lines(corner) + [f".temp {corner.temp:g}"]
    lines += bench_lines(spec, state, cpd, netlist, probes=True) + injection_lines(broken)
    lines += [f".nodeset v({name})={value:.9g}" for name, value in sorted(start.items())]
    lines += [RESTART_OPTIONS, ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale", "op"]
    lines += [f"print v({name})" for name in watched(spec)] + ["print i(vdd)"]
    for loop in broken if sweeps else ():
        voltage, current = loop.voltage_source, loop.current_source
        lines += [f"alter @{voltage}[acmag] = 1", f"ac {SWEEP}",
                  f"wrdata {loop.name}_voltage.txt v({loop.driver}) v({loop.load})",
                  f"alter @{voltage}[acmag] = 0", f"alter @{current}[acmag] = 1", f"ac {SWEEP}",
                  f"wrdata {loop.name}_current.txt {voltage}#branch", f"alter @{current}[acmag] = 0"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# return ratio and margins

def read_complex(path: Path, columns: int) -> np.ndarray:
    """A wrdata table of complex vectors: the frequency, then a real and an
    imaginary column for each vector. A missing or garbled table fails."""
    if not path.is_file():
        raise LoopcheckError(f"{path} was not written")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError:
        raise LoopcheckError(f"{path}: cannot read its numbers") from None
    if data.ndim != 2 or data.shape[0] < 20 or data.shape[1] != 1 + 2 * columns or not np.all(np.isfinite(data)):
        raise LoopcheckError(f"{path} does not hold {columns} complex vectors over a sweep")
    return data


def return_ratio(voltage: np.ndarray, current: np.ndarray) -> tuple:
    """Middlebrook's double injection, T = (Tv Ti - 1) / (Tv + Ti + 2), with
    Tv = -v(driver) / v(load) from the voltage run and Ti = i / (1 - i) from
    the current run, i the current through the injection source."""
    frequency = voltage[:, 0]
    if current.shape[0] != frequency.size or not np.allclose(current[:, 0], frequency):
        raise LoopcheckError("the two injections were not run over the same frequencies")
    driver = voltage[:, 1] + 1j * voltage[:, 2]
    load = voltage[:, 3] + 1j * voltage[:, 4]
    injected = current[:, 1] + 1j * current[:, 2]
    tv = -driver / load
    ti = injected / (1 - injected)
    return frequency, (tv * ti - 1) / (tv + ti + 2)


def wrapped(phase: float) -> float:
    """A phase in degrees taken into (-360, 0]."""
    return -((-phase) % 360.0)


def margins(frequency: np.ndarray, ratio: np.ndarray) -> Margins:
    """DC gain; unity-gain frequency at the last downward crossing of one,
    with the phase margin there and the lowest over every crossing, each
    from the phase taken into (-360, 0]; gain margin at the first crossing
    of the negative real axis above the unity-gain frequency. A loop whose
    gain never reaches one has no phase margin to lose, and its gain margin
    is how far its largest gain stays under one. A loop whose gain exceeds
    one at its lowest frequency with the phase turned more than 90 degrees
    has positive feedback there, which no margin makes good."""
    magnitude = np.abs(ratio)
    angle = np.degrees(np.angle(ratio))
    dc = 20 * math.log10(magnitude[0])
    if magnitude[0] > 1 and abs(angle[0]) > 90:
        return Margins(dc, math.nan, -math.inf, -math.inf, -math.inf)
    above = magnitude >= 1
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if not len(crossings):
        largest = float(magnitude.max())
        return Margins(dc, math.nan, math.inf, -20 * math.log10(largest), math.inf)

    def share(index: int) -> float:
        return math.log(magnitude[index]) / (math.log(magnitude[index]) - math.log(magnitude[index + 1]))

    def phase_at(index: int) -> float:
        # the step between two points is interpolated on the shorter way round
        step = (angle[index + 1] - angle[index] + 180.0) % 360.0 - 180.0
        return wrapped(angle[index] + share(index) * step)

    every = [180 + phase_at(int(index)) for index in crossings]
    last = int(crossings[-1])
    unity = math.exp(math.log(frequency[last]) + share(last) * (math.log(frequency[last + 1]) -
                                                                math.log(frequency[last])))

    # the negative real axis: the imaginary part changes sign where the real part is negative
    sign = np.sign(ratio.imag)
    turns = np.nonzero((sign[:-1] != sign[1:]) & (ratio.real[:-1] < 0) & (frequency[:-1] >= frequency[last]))[0]
    gain = math.inf
    if len(turns):
        index = int(turns[0])
        step = ratio.imag[index] / (ratio.imag[index] - ratio.imag[index + 1])
        gain = -20 * (math.log10(magnitude[index]) + step * (math.log10(magnitude[index + 1]) -
                                                            math.log10(magnitude[index])))

    # A crossing of the negative real axis with the gain above one, below
    # the unity-gain frequency, leaves stability to the count of the opened
    # loop's own unstable poles, which a Bode plot does not show.
    below = np.nonzero((sign[:-1] != sign[1:]) & (ratio.real[:-1] < 0) & (frequency[:-1] < frequency[last]) &
                       above[:-1] & above[1:])[0]
    return Margins(dc, unity, every[-1], gain, min(every), conditional=bool(len(below)))


# operating point checks

def printed(text: str, vector: str) -> float:
    match = re.search(rf"^{re.escape(vector)}\s*=\s*(\S+)\s*$", text, re.M | re.I)
    if not match:
        raise LoopcheckError(f"ngspice printed no {vector}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise LoopcheckError(f"cannot read {vector} = {match.group(1)!r}") from None
    if not math.isfinite(value):
        raise LoopcheckError(f"{vector} is not a number")
    return value


def check_operating_point(spec: PositionSensorSpec, text: str, start: dict, regulated: list) -> dict:
    """The AC runs' operating point must be the path's, within MATCH on
    every watched node, with every node inside the supply, each regulated
    end within END_WINDOW of vx, and the supply current within its limit."""
    values = {name: printed(text, f"v({name})") for name in watched(spec)}
    supply = -printed(text, "i(vdd)")
    problems = []
    for name, value in values.items():
        if name in start and abs(value - start[name]) > MATCH:
            problems.append(f"{name} at {value:.4f} V, {value - start[name]:+.2e} V off the path's solution")
        if not 0 <= value <= spec.vdd:
            problems.append(f"{name} at {value:.4f} V, outside the supply")
    for end in regulated:
        if abs(values[end] - values["xpsd.vx"]) > END_WINDOW:
            problems.append(f"{end} {1e3 * (values[end] - values['xpsd.vx']):+.1f} mV from vx")
    if not 0 <= supply <= SUPPLY_LIMIT:
        problems.append(f"supply current {supply:.3g} A")
    if problems:
        raise LoopcheckError("; ".join(problems))
    return values


# the whole check

def solve_path(spec: PositionSensorSpec, corner, state: State, cpd: float, netlist: Path, broken: tuple,
               root: Path, folder: Path, regulated: list, probes: bool = True) -> dict:
    """Node voltages at the corner from the first start whose solution holds
    every regulated end within END_WINDOW of vx: the corner's own
    temperature, then each path start in turn. ngspice finds the first point
    of the whole sensor at some temperatures and not at others, and which
    ones differ between the corners and the inputs."""
    failures = []
    for start in (None,) + tuple(START_TEMPS):
        where = folder / ("direct" if start is None else f"path_{start:g}")
        label = "at the corner" if start is None else f"from {start:g} C"
        try:
            run_ngspice(path_deck(spec, corner, state, cpd, str(netlist), broken, start, probes), where, root,
                        RUN_LIMIT)
            values = nodesets(where / "path.txt")
        except (CharacteriseError, LoopcheckError) as error:
            failures.append(f"{label}: {error}")
            continue
        missing = [end for end in regulated + ["xpsd.vx"] if end not in values]
        if missing:
            raise LoopcheckError(f"{where / 'path.txt'} has no {', '.join(missing)}")
        off = [f"{end} {1e3 * (values[end] - values['xpsd.vx']):+.1f} mV from vx" for end in regulated
               if abs(values[end] - values["xpsd.vx"]) > END_WINDOW]
        if not off:
            return values
        failures.append(f"{label}: {'; '.join(off)}")
    raise LoopcheckError("; ".join(failures))


def point_runs(spec: PositionSensorSpec, corner, state: State, cpd: float, netlist: Path, root: Path,
               folder: Path) -> list:
    """Every loop at one operating point."""
    broken = loops(spec)
    points = [Point(corner.name, state.name, cpd, loop.name, end_current(spec, state, loop), state_key=state.key)
              for loop in broken]
    regulated = [loop.end for loop, point in zip(broken, points) if loop.end and point.end_current > 0]
    try:
        start = solve_path(spec, corner, state, cpd, netlist, broken, root, folder, regulated)
        for name, sweeps in (("op", False), ("ac", True)):
            output = run_ngspice(ac_deck(spec, corner, state, cpd, str(netlist), start, broken, sweeps),
                                 folder / name, root, RUN_LIMIT)
            check_operating_point(spec, output, start, regulated)
        for loop, point in zip(broken, points):
            voltage = read_complex(folder / "ac" / f"{loop.name}_voltage.txt", 2)
            current = read_complex(folder / "ac" / f"{loop.name}_current.txt", 1)
            point.margins = margins(*return_ratio(voltage, current))
    except (LoopcheckError, CharacteriseError, OpcheckError) as error:
        for point in points:
            point.problem = f"no operating point: {error}"
    return points


def run(spec: PositionSensorSpec, corners: list, netlist: Path, runs: Path, workers: int,
        chosen: tuple = ()) -> list:
    root = kit_root(spec.kit)
    if not netlist.is_file():
        raise LoopcheckError(f"sensor netlist {netlist} is missing; run make build first")
    runs.mkdir(parents=True, exist_ok=True)
    opened = runs / "psd_open.spice"
    opened.write_text(open_netlist(netlist.read_text(), spec))
    jobs = [(corner, state, cpd) for corner in corners for state in states(spec) for cpd in state.capacitances
            if not chosen or state.key in chosen]

    def one(job):
        corner, state, cpd = job
        folder = runs / f"{corner.name}_{state.key.replace('+', '_').replace(' ', '_')}_{'1p' if cpd else '0p'}"
        return point_runs(spec, corner, state, cpd, opened.resolve(), root, folder)

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return [point for result in pool.map(one, jobs) for point in result]


def gate(points: list, listed: dict) -> tuple:
    """Failed points that are not listed, listed ones that fail, and listed
    ones that hold the floor, which must come off the list."""
    unlisted = [point for point in points if point.failed and point.key not in listed]
    misses = [point for point in points if point.failed and point.key in listed]
    met = [point for point in points if not point.failed and point.key in listed]
    return unlisted, misses, met


def worst(points: list, key) -> Point:
    """The point with the least value of key; a point that failed to run counts as least."""
    if not points:
        raise LoopcheckError("no point to pick the worst of")

    def value(point: Point) -> float:
        return -math.inf if point.margins is None else key(point.margins)

    return min(points, key=value)


def describe(point: Point) -> str:
    end = f", end current {point.end_current * 1e9:.3g} nA" if math.isfinite(point.end_current) else ""
    return f"{point.loop} at {point.corner}, {point.state}, cpd {point.cpd * 1e12:g} pF{end}"


def table(points: list) -> str:
    lines = ["corner   loop       cpd  end (nA)  DC (dB)  unity (Hz)  phase (deg)  lowest (deg)  gain (dB)  verdict"]
    for point in points:
        head = f"{point.corner:8} {point.loop:10} {point.cpd * 1e12:3g}  {point.end_current * 1e9:8.3g}"
        if point.margins is None:
            lines.append(f"{head}  {point.problem}")
            continue
        item = point.margins
        verdict = "FAIL" if point.failed else ("below target" if point.below_target else "ok")
        if item.conditional:
            verdict += ", phase passes -180 degrees with gain above one: undecided"
        lines.append(f"{head}  {item.dc_db:7.1f}  {item.unity:10.4g}  {item.phase:11.1f}  {item.lowest:12.1f}  "
                     f"{item.gain:9.1f}  {verdict}")
    return "\n".join(lines)


def summary(points: list) -> list:
    """The lowest margins of each kind of loop over the points that solved."""
    lines = []
    for group in sorted({point.loop.rstrip("12") for point in points}):
        members = [point for point in points if point.loop.rstrip("12") == group]
        solved = [point for point in members if point.margins is not None]
        if not solved:
            lines.append(f"loopcheck: {group} loops, no point solved")
            continue
        phase, gain = worst(solved, lambda item: item.lowest), worst(solved, lambda item: item.gain)
        lines.append(f"loopcheck: {group} loops, {len(solved)} of {len(members)} points solved, lowest phase margin "
                     f"{phase.margins.lowest:.1f} deg ({describe(phase)}), lowest gain margin "
                     f"{gain.margins.gain:.1f} dB ({describe(gain)})")
    return lines


def chosen_corners(limits: Path, names: list | None) -> list:
    """The limits file's corners, or those of them named; an unknown name fails."""
    corners = read_corners(limits)
    if not names:
        return corners
    unknown = sorted(set(names) - {corner.name for corner in corners})
    if unknown:
        raise LoopcheckError(f"no corner named {', '.join(unknown)}")
    return [corner for corner in corners if corner.name in names]


def main(argv: list | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m schwerpunkt.loopcheck")
    parser.add_argument("--spec", type=Path, help="specification in TOML (default: the default sensor)")
    parser.add_argument("--sensor", type=Path, default=Path(f"build/views/{SENSOR}.spice"))
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--runs", type=Path, default=Path("build/loopcheck"))
    parser.add_argument("--corner", action="append", help="only these corners (default: every corner)")
    parser.add_argument("--state", action="append", help="only these input states, by key (default: every state)")
    arguments = parser.parse_args(argv)
    try:
        spec = load_spec(arguments.spec) if arguments.spec else PositionSensorSpec()
        corners = chosen_corners(arguments.limits, arguments.corner)
        keys = {state.key for state in states(spec)}
        unknown = sorted(set(arguments.state or ()) - keys)
        if unknown:
            raise LoopcheckError(f"no input state keyed {', '.join(unknown)}")
        points = run(spec, corners, arguments.sensor, arguments.runs, arguments.workers, tuple(arguments.state or ()))
    except (LoopcheckError, CharacteriseError, KitError, SpecError) as error:
        print(f"loopcheck: {error}", file=sys.stderr)
        return 1
    print(table(points))
    print()
    for line in summary(points):
        print(line)
    failed = [point for point in points if point.failed]
    below = [point for point in points if point.below_target and not point.failed]
    print(f"loopcheck: {len(points) - len(failed)} of {len(points)} points hold {PHASE_FLOOR:g} degrees and "
          f"{GAIN_FLOOR:g} dB; {len(below)} of them are below the target of {PHASE_TARGET:g} degrees and "
          f"{GAIN_TARGET:g} dB")
    unlisted, misses, met = gate(points, LISTED_POINTS)
    reasons = {}
    for point in misses:
        reasons.setdefault(LISTED_POINTS[point.key], []).append(point)
    for reason, items in reasons.items():
        print(f"loopcheck: listed miss, {len(items)} points: {reason}")
    for point in met:
        print(f"loopcheck: a listed miss holds its floor, take it off the list: {describe(point)}")
    for point in unlisted:
        print(f"loopcheck: FAIL {describe(point)}" + (f": {point.problem}" if point.problem else ""))
    return 1 if unlisted or met else 0


if __name__ == "__main__":
    sys.exit(main())
