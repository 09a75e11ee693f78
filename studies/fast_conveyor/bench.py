# Fast conveyor bench: transistor conveyor with its biases, Mc, normalizer load, chain and photodiodes
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field, replace

import numpy as np

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
RUN_ROOT = "/tmp/fast_conveyor"

CORNERS = [("tt", 27), ("tt", 0), ("tt", 85), ("ff", 0), ("ff", 85), ("ss", 0), ("ss", 85)]
VDD = 1.2
VX = 0.7
VMC = 1.0
IREF = 100e-9
NODES = 20
CHAIN = "w=4.275u l=4.47u ng=1"
ALPHA = 6
START = 1e-9

# input position and current for the end current of the conveyor on node 1; position 20 leaves it idle
CASES = [("53 pA", 19, 1e-9), ("0.95 nA", 2, 1e-9), ("10 nA", 1, 10e-9)]
IDLE = ("idle", 20, 1e-9)

RHIGH_SHEET = 1360.0
RHIGH_WIDTH = 0.5
RHIGH_SEGMENT = 150e3
MIM_DENSITY = 1.5e-3
MIM_EDGE = 0.04e-3
MIM_SIDE_MAX = 70.0


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    ng: int = 1
    series: int = 1


@dataclass(frozen=True)
class Design:
    vpu: float = 1.15
    pull_w: float = 20.0
    pull_l: float = 2.0
    pull_ng: int = 2
    pull_ratio: int = 4
    cascode_w: float = 10.0
    cascode_l: float = 10.0
    cascode_bottom_w: float = 0.6
    cascode_bottom_series: int = 5
    follower_w: float = 20.0
    follower_l: float = 1.0
    capacitance: float = 10e-12
    resistance: float = 1.5e6
    bridge: float = 0.0
    output_l: float = 5.0
    sink_w: float = 1.0
    sink_l: float = 10.0
    track_copy_w: float = 0.0
    track_copy_l: float = 8.435
    track_diode_w: float = 0.15
    track_diode_l: float = 10.0
    track_diode_series: int = 4
    track_w: float = 0.15
    track_l: float = 10.0
    extra: str = ""


def conveyor_devices(design, end="end", gate="gate", fgate="out", sense="end"):
    """The conveyor proper. `fgate` and `sense` are the follower's and the input's gates, which a loop break
    may split from `out` and `end`."""
    devices = [
        Device("nt", "nmos", "tail", "vbn", "vss", "vss", 1, 10),
        Device("na", "nmos", "da", "vx", "tail", "vss", 100, 10, 10),
        Device("nb", "nmos", "db", sense, "tail", "vss", 100, 10, 10),
        Device("pa", "pmos", "da", "da", "vdd", "vdd", 10, 5),
        Device("pb", "pmos", "db", "db", "vdd", "vdd", 10, 5),
        Device("up", "pmos", "out", "db", "vdd", "vdd", 10, design.output_l),
        Device("turn", "pmos", "nd", "da", "vdd", "vdd", 10, design.output_l),
        Device("nd", "nmos", "nd", "nd", "vss", "vss", design.sink_w, min(design.sink_l, 10), 1,
               max(1, round(design.sink_l / 10))),
        Device("down", "nmos", "dc", "nd", "vss", "vss", design.sink_w, min(design.sink_l, 10), 1,
               max(1, round(design.sink_l / 10))),
        Device("ncas", "nmos", "out", "vcas", "dc", "vss", design.cascode_w, design.cascode_l,
               max(1, round(design.cascode_w / 10))),
        Device("follower", "pmos", "vss", fgate, gate, gate, design.follower_w, design.follower_l,
               max(1, round(design.follower_w / 10))),
        Device("pull", "pmos", gate, "vbpu", "vpu", "vpu", design.pull_w, design.pull_l, design.pull_ng),
        Device("mcd", "pmos", end, gate, "mcn", "vmc", 2.5, 0.13),
        Device("mc", "pmos", "mcn", gate, "vmc", "vmc", 10.31, 8.435, 2, 3),
    ]
    if design.track_copy_w:
        # a copy of Mc biases an nMOS whose channel shunts the zero resistor, so the zero follows gm(Mc)
        devices += [
            Device("tcopy", "pmos", "td", gate, "vmc", "vmc", design.track_copy_w, design.track_copy_l),
            Device("tdiode", "nmos", "td", "td", "vss", "vss", design.track_diode_w, design.track_diode_l, 1,
                   design.track_diode_series),
            Device("track", "nmos", "zero", "td", "vss", "vss", design.track_w, design.track_l, 1,
                   design.track_diode_series),
        ]
    return devices


def bias_devices(design):
    """Shared references: iref diode, pull-up reference on vpu, cascode bias, normalizer tail bias."""
    ratio = design.pull_ratio
    return [
        Device("nr", "nmos", "vbn", "vbn", "vss", "vss", 1, 10),
        Device("npu", "nmos", "vbpu", "vbn", "vss", "vss", 1, 10, 1, 4),
        Device("ppu", "pmos", "vbpu", "vbpu", "vpu", "vpu", design.pull_w / ratio, design.pull_l,
               max(1, round(design.pull_w / ratio / 10))),
        Device("pcs", "pmos", "vcas", "vbpu", "vpu", "vpu", design.pull_w / ratio, design.pull_l,
               max(1, round(design.pull_w / ratio / 10))),
        Device("ncb", "nmos", "vcas", "vcas", "cbx", "vss", design.cascode_w / 2, design.cascode_l,
               max(1, round(design.cascode_w / 20))),
        Device("ncbb", "nmos", "cbx", "vcas", "vss", "vss", design.cascode_bottom_w, 10, 1,
               design.cascode_bottom_series),
    ]


def load_devices(gate="gate"):
    """What else hangs on Mc's gate: M3 with its tail and diode, and the copy of Mc into the sum diode."""
    return [
        Device("nbp", "nmos", "vbp", "vbn", "vss", "vss", 1, 10),
        Device("pbp", "pmos", "vbp", "vbp", "vdd", "vdd", 9.525, 9.045, 1, 2),
        Device("ptail", "pmos", "ntail", "vbp", "vdd", "vdd", 9.525, 9.045, 1, 2),
        Device("m3", "pmos", "d3", gate, "ntail", "ntail", 90.3, 5.535, 10),
        Device("m4", "pmos", "vss", "vpu", "ntail", "ntail", 90.3, 5.535, 10),
        Device("mn3", "nmos", "d3", "d3", "vss", "vss", 0.665, 9.5, 1, 14),
        Device("mcopy", "pmos", "sum", gate, "vmc", "vmc", 20.625, 8.435, 3),
        Device("msum", "nmos", "sum", "sum", "vss", "vss", 1, 9.395, 1, 13),
    ]


def device_lines(device, prefix=""):
    """One line per series segment, drain-side segment first, common gate."""
    name = prefix + device.name
    lines = []
    for index in range(device.series):
        drain = device.drain if index == 0 else f"{name}_s{index}"
        source = device.source if index == device.series - 1 else f"{name}_s{index + 1}"
        lines.append(f"x{name}_{index} {drain} {device.gate} {source} {device.bulk} sg13_lv_{device.kind} "
                     f"w={device.w:.4g}u l={device.l:.4g}u ng={device.ng}\n")
    return "".join(lines)


def rhigh_segments(resistance):
    """Series count and length of rhigh segments of RHIGH_WIDTH for the given resistance."""
    count = max(1, math.ceil(resistance / RHIGH_SEGMENT - 1e-9))
    each = resistance / count
    contact = 2 * 80e-6 / (RHIGH_WIDTH * 1e-6)
    # the kit narrows the body twice by 0.04 um (once in the subcircuit, once by the model's xw)
    length = (each - contact) * (RHIGH_WIDTH - 0.08) / RHIGH_SHEET
    return count, length


def rhigh_lines(name, plus, minus, resistance):
    count, length = rhigh_segments(resistance)
    lines = []
    for index in range(count):
        a = plus if index == 0 else f"{name}_r{index}"
        b = minus if index == count - 1 else f"{name}_r{index + 1}"
        lines.append(f"x{name}_{index} {a} {b} vss rhigh w={RHIGH_WIDTH}u l={length:.3f}u\n")
    return "".join(lines)


def mim_squares(capacitance):
    """Count and side of equal square cap_cmim plates, each at most MIM_SIDE_MAX."""
    area = capacitance / MIM_DENSITY * 1e12
    count = max(1, math.ceil(area / MIM_SIDE_MAX ** 2))
    side = math.sqrt(area / count)
    # the edge term of the kit's model, one Newton step
    side -= (4 * side * MIM_EDGE) / (2 * side * MIM_DENSITY) if side else 0
    return count, side


def mim_lines(name, plus, minus, capacitance):
    count, side = mim_squares(capacitance)
    return "".join(f"x{name}_{index} {plus} {minus} cap_cmim w={side:.3f}u l={side:.3f}u\n" for index in range(count))


def compensation_lines(design, end="end"):
    lines = ""
    if design.capacitance:
        if design.resistance:
            lines += mim_lines("ccomp", "out", "zero", design.capacitance)
            lines += rhigh_lines("rzero", "zero", "vss", design.resistance)
        else:
            lines += mim_lines("ccomp", "out", "vss", design.capacitance)
    if design.bridge:
        lines += mim_lines("cbridge", "out", end, design.bridge)
    return lines + design.extra


def chain_lines(cpd):
    node = lambda index: "end" if index == 1 else f"n{index}"
    lines = [f"xchain{index} {node(index)} vg {node(index + 1)} vx sg13_lv_pmos {CHAIN}\n" for index in range(1, NODES)]
    if cpd:
        lines += [f"cpd{index} {node(index)} 0 {cpd}p\n" for index in range(1, NODES + 1)]
    lines.append(f"xreplica vg vg vx vx sg13_lv_pmos {CHAIN}\n")
    lines.append(f"vfar {node(NODES)} 0 {VX}\n")
    return "".join(lines), node


def all_devices(design, fgate="out", sense="end"):
    return conveyor_devices(design, fgate=fgate, sense=sense) + bias_devices(design) + load_devices()


IDLE_GUESSES = ["v(out)=0.9 v(fgate)=0.9 v(gate)=1.05",
                "v(out)=1.0 v(fgate)=1.0 v(gate)=1.1 v(tail)=0.5 v(db)=0.9 v(da)=0.9",
                "v(out)=1.1 v(fgate)=1.1 v(gate)=1.15 v(tail)=0.55 v(db)=0.85 v(da)=0.95"]


def deck(corner, temp, cpd, design, case, control, fgate="out", extra="", sense="end", guess=0):
    label, position, current = case
    chain, node = chain_lines(cpd)
    devices = "".join(device_lines(device) for device in all_devices(design, fgate, sense))
    nodesets = " ".join(f"v({node(index)})={VX}" for index in range(1, NODES))
    # an idle end started from a regulated guess can land on a false state with the end near vmc
    nodesets += " " + (IDLE_GUESSES[guess] if label == "idle" else "v(out)=0.7 v(gate)=0.9")
    return f"""* fast conveyor, {corner} {temp} C, cpd {cpd} pF, {label}
.lib cornerMOSlv.lib mos_{corner}
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
vdd vdd 0 {VDD}
vss vss 0 0
vx vx 0 {VX}
vmc vmc 0 {VMC}
vpu vpu 0 {design.vpu}
iref vdd vbn {IREF}
{devices}{compensation_lines(design)}{chain}iin {node(position)} 0 {current}
ireplica vg 0 {ALPHA * current + START}
{extra}
.nodeset {nodesets}
.options gmin=1e-15 abstol=1e-13 reltol=1e-4 temp={temp}
.control
set num_threads=1
{control}
.endc
.end
"""


def probes(design, fgate="out", sense="end"):
    """Operating-point vectors of every device segment that the margins need."""
    names = []
    for device in all_devices(design, fgate, sense):
        for index in range(device.series):
            for parameter in ("ids", "gm", "gmb"):
                names.append(f"@n.x{device.name}_{index}.nsg13_lv_{device.kind}[{parameter}]")
    return names


def run(text, outputs=(), label="run"):
    """Run a deck in a fresh folder under RUN_ROOT, return stdout and the wrdata tables by name."""
    os.makedirs(RUN_ROOT, exist_ok=True)
    folder = tempfile.mkdtemp(prefix=label + "-", dir=RUN_ROOT)
    try:
        shutil.copy(os.path.join(KIT, "libs.tech/ngspice/.spiceinit"), folder)
        with open(os.path.join(folder, "deck.sp"), "w") as handle:
            handle.write(text)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"), timeout=900)
        tables = {}
        for name in outputs:
            path = os.path.join(folder, name)
            if not os.path.exists(path):
                raise RuntimeError(f"{label}: no {name}\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}")
            tables[name] = read_complex(path)
        return result.stdout, tables
    finally:
        shutil.rmtree(folder)


def read_complex(path):
    with open(path) as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    table = {}
    index = 0
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            table[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            table[name] = data[:, index]
            index += 1
    return table


def parse_print(stdout):
    """`print` lines of the form name = value."""
    values = {}
    for line in stdout.splitlines():
        match = re.match(r"^\s*(\S+)\s+=\s+([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def thermal_voltage(temp):
    return 1.380649e-23 * (temp + 273.15) / 1.602176634e-19


def saturation_margins(values, design, temp, fgate="out", sense="end"):
    """|VDS| - (V_ov + 4 UT) per device, V_ov = max(0, 2 ID/gm - 2 n UT), n = 1 + gmb/gm, diodes left out.

    For a stack the whole VDS is used with the largest V_ov of its segments."""
    volts = lambda net: 0.0 if net == "vss" else values[f"v({net})"]
    thermal = thermal_voltage(temp)
    result = {}
    for device in all_devices(design, fgate, sense):
        if device.gate == device.drain:
            continue
        overdrive = 0.0
        for index in range(device.series):
            key = lambda parameter: values[f"@n.x{device.name}_{index}.nsg13_lv_{device.kind}[{parameter}]"]
            gm = abs(key("gm"))
            slope = 1 + abs(key("gmb")) / gm
            overdrive = max(overdrive, max(0.0, 2 * abs(key("ids")) / gm - 2 * slope * thermal))
        result[device.name] = (abs(volts(device.drain) - volts(device.source)), overdrive)

    # Mc's drain segment and its three long segments form one stack
    drop = result["mcd"][0] + result["mc"][0]
    result["mc"] = (drop, max(result["mcd"][1], result["mc"][1]))
    del result["mcd"]
    return {name: drop - (overdrive + 4 * thermal) for name, (drop, overdrive) in result.items()}


def node_names(design, fgate="out", sense="end"):
    nets = set()
    for device in all_devices(design, fgate, sense):
        nets.update((device.drain, device.gate, device.source, device.bulk))
        nets.update(f"{device.name}_s{index}" for index in range(1, device.series))
    nets.discard("vss")
    if design.capacitance and design.resistance:
        nets.add("zero")
    return sorted(nets | {"vg"} | {f"n{index}" for index in range(2, NODES)})


def op_control(design, fgate="out", sense="end"):
    vectors = [f"v({net})" for net in node_names(design, fgate, sense)] + probes(design, fgate, sense)
    vectors += ["i(vfar)", "i(vdd)", "i(vpu)", "i(vmc)", "i(vx)"]
    return "op\n" + "".join(f"print {vector}\n" for vector in vectors)


def check(values, case, design):
    """Refuse a point with a node outside 0 to vdd, a regulated end more than 20 mV from vx or an idle one
    more than 50 mV from it."""
    problems = []
    for name, value in values.items():
        if name.startswith("v(") and not (-1e-3 <= value <= VDD + 1e-3):
            problems.append(f"{name}={value:.4f}")
    limit = 50e-3 if case[0] == "idle" else 20e-3
    if abs(values["v(end)"] - VX) > limit:
        problems.append(f"end off by {1e3 * (values['v(end)'] - VX):.1f} mV")

    # ngspice can return a false state without an error: an end high above vx with the output not at its top
    if values["v(end)"] - VX > 20e-3 and values["v(out)"] < 1.0:
        problems.append(f"false state, output at {values['v(out)']:.3f} V")
    return problems
