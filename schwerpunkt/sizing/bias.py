"""Bias cell: mirrors from iref, the vx buffer, the vmc rail and the sink of the replica's current."""

from __future__ import annotations

import math
from dataclasses import dataclass, replace

import numpy as np

from ..kit import NMOS, PMOS
from ..layout.primitives import MAX_FINGER_UM
from ..tables import TableError
from .chain import replica_vsg
from .conveyor import FAST, mim, mim_capacitance, raised_vgs, regulated_top
from .rules import Context, SizedDevice, SizingError, pick_worst, saturation_need, snap_up, split


@dataclass(frozen=True)
class BiasDesign:
    """Choices of the bias cell."""

    vx_tolerance: float = 0.06
    vx_current: float = 100e-9
    amplifier_tail: float = 20e-9
    amplifier_gm_over_id: float = 20.0
    amplifier_area: float = 20.0
    follower_current: float = 100e-9
    follower_gm_over_id: float = 25.0
    phase_ratio: float = 2.0
    rail_current: float = 200e-9
    rail_load: float = 140e-9
    reference_current: float = 50e-9
    shunt_squares: float = 10.0
    drop_band: tuple = (0.15, 0.30)
    leakage: float = 5e-9
    supply_limit: float = 1.1e-6
    pull_follower_current: float = 25e-9
    pull_reference_current: float = 25e-9
    pass_squares: float = 2.0
    rail_pole: float = 330e3
    rail_gain: float = 1.6
    rail_margin: float = 65.0
    rail_margin_least: float = 60.0


BIAS = BiasDesign()


# table lookups that the rules share

def drive(context: Context, corner: str, device: SizedDevice, current: float) -> float:
    table = context.table(device.model, corner, device.w, device.l)
    return table.drive_at(current / (device.w / device.l))


def need(context: Context, corner: str, device: SizedDevice, current: float) -> float:
    table = context.table(device.model, corner, device.w, device.l)
    return saturation_need(table, current / (device.w / device.l), context.design.saturation_ut)


def density(context: Context, model: str, corner: str, width: float, length: float, voltage: float) -> float:
    """Current per square at a gate drive, by log interpolation of the table."""
    table = context.table(model, corner, width, length)
    start = int(np.argmin(table.current))
    return float(np.exp(np.interp(voltage, table.drive[start:], np.log(table.current[start:]))))


def sized_squares(context: Context, name: str, model: str, squares: float, current: float, rule: str,
                  width: float = 1.0) -> SizedDevice:
    """A device of a given W/L, narrow at one um unless that asks for a
    length below one um."""
    if squares <= 0:
        raise SizingError(f"{name}: W/L must be positive")
    if squares <= width:
        w, l = width, snap_up(width / squares)
    else:
        w, l = snap_up(squares), 1.0
    return context.device(name, model, w, l, current, rule)


def scaled(context: Context, name: str, bias: SizedDevice, current: float) -> SizedDevice:
    """A mirror of the bias device at a smaller current, at the bias device's
    density and half its width."""
    width = snap_up(bias.w / 2)
    length = snap_up(width / (bias.w / bias.l) * context.spec.iref / current)
    return context.device(name, NMOS, width, length, current, "density of the bias device")


def capacitor(name: str, area: float) -> SizedDevice:
    """A pMOS gate capacitor in fingers of at most 10 by 10 um. Its plate is
    vdd, because an nMOS gate on a node near 0.9 V tunnels more than the
    amplifier's whole output current."""
    if area <= 0:
        raise SizingError(f"{name}: a capacitor needs a positive area")
    length = min(MAX_FINGER_UM, snap_up(math.sqrt(area)))
    fingers, finger = split(area / length)
    return SizedDevice(name=name, model=PMOS, w=round(finger * fingers, 6), l=length, fingers=fingers, series=1,
                       current=0.0, gm_over_id=0.0, vgs=0.0, sigma_vt=0.0, rule="gate capacitor on the follower gate")


# vx reference: a pMOS diode over an nMOS diode, at the inverter's threshold

def divider(context: Context, corner: str, top: SizedDevice, bottom: SizedDevice) -> tuple:
    """Current and voltage of the self-biased divider: the current at which the
    two gate drives add up to the supply."""
    supply = context.spec.vdd
    low, high = math.log(1e-12), math.log(1e-5)
    for _ in range(80):
        middle = (low + high) / 2
        current = math.exp(middle)
        try:
            total = drive(context, corner, top, current) + drive(context, corner, bottom, current)
        except TableError:
            total = supply + 1.0
        if total > supply:
            high = middle
        else:
            low = middle
    current = math.exp((low + high) / 2)
    return current, drive(context, corner, bottom, current)


def size_reference(context: Context) -> dict:
    """Sized for vx at tt first, then once more with the target moved so
    that the spread over the corners is centred on vx."""
    spec, vx = context.spec, context.design.vx
    current = BIAS.vx_current
    target = vx
    for _ in range(2):
        bottom = sized_squares(context, "vx_reference_n", NMOS,
                               current / density(context, NMOS, "tt", 1.0, 100.0, target), current,
                               "nMOS half of the vx divider", width=0.5)
        top = sized_squares(context, "vx_reference_p", PMOS,
                            current / density(context, PMOS, "tt", 1.0, 10.0, spec.vdd - target), current,
                            "pMOS half of the vx divider")
        values = [divider(context, corner, top, bottom)[1] for corner in context.corners]
        target -= (max(values) + min(values)) / 2 - vx
    for corner, value in zip(context.corners, values):
        context.check(f"vx reference error at {corner}", abs(value - vx), BIAS.vx_tolerance, "V")
    return {"vx_reference_n": bottom, "vx_reference_p": top}


# vx buffer: a five-transistor amplifier driving an nMOS follower

def size_buffer(context: Context, devices: dict) -> dict:
    design = context.design
    half = BIAS.amplifier_tail / 2
    bias = devices["bias"]
    tail = scaled(context, "vx_tail", bias, BIAS.amplifier_tail)
    amp_input = context.strong("vx_input", NMOS, half, BIAS.amplifier_area, BIAS.amplifier_gm_over_id)
    load = context.strong("vx_load", PMOS, half, BIAS.amplifier_area, BIAS.amplifier_gm_over_id)
    follower = context.strong("vx_follower", NMOS, BIAS.follower_current, BIAS.amplifier_area,
                              BIAS.follower_gm_over_id)

    # the follower gate is the dominant pole, and vx with the conveyor inputs on it the second
    inputs = devices["ota_input"]
    load_area = 2 * inputs.area
    slowest = pick_worst({corner: follower_gm(context, corner, follower) / input_gm(context, corner, amp_input)
                          for corner in context.corners}, largest=False)[1]
    cap = capacitor("vx_cap", BIAS.phase_ratio * load_area / slowest)
    context.check("vx follower gate capacitance against the load", cap.area * slowest / load_area,
                  BIAS.phase_ratio, "", "min")
    return {"vx_tail": tail, "vx_input": amp_input, "vx_load": load, "vx_follower": follower, "vx_cap": cap}


def input_gm(context: Context, corner: str, device: SizedDevice) -> float:
    table = context.table(NMOS, corner, device.w, device.l)
    return device.current * table.gm_over_id_at(device.current / (device.w / device.l))


def follower_gm(context: Context, corner: str, device: SizedDevice) -> float:
    """Follower transconductance with the bleed alone, where it is least."""
    table = context.table(NMOS, corner, device.w, device.l)
    return BIAS.follower_current * table.gm_over_id_at(BIAS.follower_current / (device.w / device.l))


def buffer_nodes(context: Context, devices: dict, corner: str, load: float) -> dict:
    spec, vx = context.spec, context.design.vx
    amp_input, follower = devices["vx_input"], devices["vx_follower"]
    half = BIAS.amplifier_tail / 2
    vgs = raised_vgs(context, corner, amp_input, half, vx - 0.2)
    for _ in range(4):
        vgs = raised_vgs(context, corner, amp_input, half, vx - vgs)
    return {"tail": vx - vgs,
            "diode": spec.vdd - drive(context, corner, devices["vx_load"], half),
            "gate": vx + raised_vgs(context, corner, follower, BIAS.follower_current + load, vx)}


def check_buffer(context: Context, devices: dict) -> None:
    spec = context.spec
    half = BIAS.amplifier_tail / 2
    largest = context.replica_current(spec.input_max) + BIAS.leakage
    for corner in context.corners:
        light, heavy = buffer_nodes(context, devices, corner, 0.0), buffer_nodes(context, devices, corner, largest)
        context.check(f"vx amplifier tail saturated at {corner}", light["tail"],
                      need(context, corner, devices["vx_tail"], BIAS.amplifier_tail), "V", "min")
        context.check(f"vx amplifier input saturated at {corner}",
                      min(light["diode"], light["gate"]) - light["tail"],
                      need(context, corner, devices["vx_input"], half), "V", "min")
        context.check(f"vx amplifier load saturated at {corner}", spec.vdd - heavy["gate"],
                      need(context, corner, devices["vx_load"], half), "V", "min")


# vmc rail: a current source from vdd and a pMOS shunt follower below it

def drop(context: Context, devices: dict, corner: str, load: float) -> float:
    """vdd - vmc: the reference diode's VSG less the shunt's."""
    shunt_current = BIAS.rail_current - load
    return (drive(context, corner, devices["vmc_reference"], BIAS.reference_current) -
            drive(context, corner, devices["vmc_shunt"], shunt_current))


def size_rail(context: Context, devices: dict) -> dict:
    """The shunt is wide, in weak inversion at its largest current. The
    reference diode is narrow, and its density is set so that the drop with
    no load is vmc_drop at the hottest corner, where Mc leaks most."""
    design = context.design
    shunt = sized_squares(context, "vmc_shunt", PMOS, BIAS.shunt_squares, BIAS.rail_current,
                          "weak inversion at the rail current", width=10.0)
    corner = pick_worst({name: context.corners[name].temp for name in context.corners})[0]
    hot = [name for name in context.corners if context.corners[name].temp == context.corners[corner].temp]
    needed = {name: drive(context, name, shunt, BIAS.rail_current) + design.vmc_drop for name in hot}
    worst = pick_worst({name: density(context, PMOS, name, 1.0, 10.0, value) for name, value in needed.items()})
    squares = BIAS.reference_current / worst[1]
    reference = sized_squares(context, "vmc_reference", PMOS, squares, BIAS.reference_current,
                              f"drop of vmc_drop with no load at {worst[0]}")
    # a reference a grid step too wide would end just below the drop
    while drop(context, {"vmc_reference": reference, "vmc_shunt": shunt}, worst[0], 0.0) < design.vmc_drop:
        reference = context.device("vmc_reference", PMOS, reference.w, snap_up(reference.l * 1.01),
                                   BIAS.reference_current, reference.rule)
    rail = {"vmc_reference": reference, "vmc_shunt": shunt,
            "vmc_sink": scaled(context, "vmc_sink", devices["bias"], BIAS.reference_current)}
    low, high = BIAS.drop_band
    for name in context.corners:
        light, heavy = drop(context, rail, name, 0.0), drop(context, rail, name, BIAS.rail_load)
        if context.corners[name].temp == context.corners[corner].temp:
            context.check(f"vmc drop with no load at {name}", light, design.vmc_drop, "V", "min")
        context.check(f"vmc drop within its band at {name}, least", min(light, heavy), low, "V", "min")
        context.check(f"vmc drop within its band at {name}, greatest", max(light, heavy), high, "V", "max")
        context.check(f"vmc source saturated at {name}", min(light, heavy),
                      need(context, name, devices["tail"], context.spec.ib), "V", "min")
    return rail


# pull-up rail vpu: a flipped voltage follower on vmc's reference

def pull_load(context: Context, regulating: int) -> float:
    """Current drawn from vpu with a number of ends regulating: their
    pull-ups, the pull-up reference and the follower's own bias."""
    return regulating * FAST.pull_current + BIAS.pull_reference_current + BIAS.pull_follower_current


def pull_step(context: Context, devices: dict, corner: str, vmc_load: float) -> float:
    """vpu - vmc. Both hang from vset: vmc one shunt VSG above it, vpu one
    follower VSG above it, so the step is the difference of the two."""
    shunt_current = BIAS.rail_current - vmc_load
    return (drive(context, corner, devices["vpu_follower"], BIAS.pull_follower_current) -
            drive(context, corner, devices["vmc_shunt"], shunt_current))


def size_pull_rail(context: Context, devices: dict) -> dict:
    """vpu sits idle_drive above vmc, so that an idle Mc's gate stops there.
    A pMOS follower with its gate on vset senses vpu and drives the gate of a
    pass device from vdd, so the pass device needs no saturation margin in
    the small drop that vpu leaves it. The follower is sized at tt with
    vmc at its largest load."""
    design = context.design
    shunt_current = BIAS.rail_current - BIAS.rail_load
    needed = drive(context, "tt", devices["vmc_shunt"], shunt_current) + design.idle_drive
    squares = BIAS.pull_follower_current / density(context, PMOS, "tt", 1.0, 10.0, needed)
    follower = sized_squares(context, "vpu_follower", PMOS, squares, BIAS.pull_follower_current,
                             "vpu idle_drive above vmc at tt")
    rail = {"vpu_follower": follower,
            "vpu_sink": scaled(context, "vpu_sink", devices["bias"], BIAS.pull_follower_current),
            "vpu_pass": sized_squares(context, "vpu_pass", PMOS, BIAS.pass_squares, pull_load(context, 2),
                                      "pass device of the vpu rail", width=2.0)}
    known = dict(devices, **rail)
    for name in context.corners:
        steps = [pull_step(context, known, name, load) for load in (0.0, BIAS.rail_load)]
        context.check(f"vpu above vmc at {name}, least", min(steps), 0.1, "V", "min")
        context.check(f"vpu above vmc at {name}, greatest", max(steps), 0.2, "V", "max")
        vpu = context.spec.vdd - drop(context, known, name, BIAS.rail_load) + max(steps)
        gate = context.spec.vdd - drive(context, name, rail["vpu_pass"], pull_load(context, 2))
        context.check(f"vpu follower saturated at {name}", vpu - gate,
                      need(context, name, follower, BIAS.pull_follower_current), "V", "min")
        context.check(f"vpu follower's sink saturated at {name}", gate,
                      need(context, name, rail["vpu_sink"], BIAS.pull_follower_current), "V", "min")

    rail.update(size_rail_compensation(context, follower))

    # pull-up reference: a pMOS diode on vpu at a quarter of the pull-up current
    pull = devices["pull_up"]
    rail["pull_reference"] = context.device("pull_reference", PMOS, snap_up(pull.w * BIAS.pull_reference_current /
                                                                            FAST.pull_current), pull.l,
                                            BIAS.pull_reference_current, "the pull-up at its reference current")
    rail["pull_sink"] = scaled(context, "pull_sink", devices["bias"], BIAS.pull_reference_current)
    return rail


def transconductance(context: Context, corner: str, device: SizedDevice, current: float) -> float:
    table = context.table(device.model, corner, device.w, device.l)
    return current * table.gm_over_id_at(current / (device.w / device.l))


def rail_unity(context: Context, corner: str, follower: SizedDevice, capacitance: float) -> float:
    """Unity-gain frequency of the vpu loop with a capacitor on the pass
    device's gate. The follower's drain current charges that gate, and the
    pass device's gm into vpu's own conductance adds rail_gain, the largest
    ratio of ngspice's unity to gm over C over the corners and inputs (the
    local loops study)."""
    gm = transconductance(context, corner, follower, BIAS.pull_follower_current)
    return BIAS.rail_gain * gm / (2 * math.pi * capacitance)


def rail_margin(context: Context, corner: str, follower: SizedDevice, capacitance: float) -> float:
    """Two-pole phase margin: the dominant pole on the pass gate and the
    second at rail_pole, the follower's own (the local loops study)."""
    return 90.0 - math.degrees(math.atan(rail_unity(context, corner, follower, capacitance) / BIAS.rail_pole))


def size_rail_compensation(context: Context, follower: SizedDevice) -> dict:
    """A MIM from the pass device's gate to vdd, so that gate is the loop's
    dominant pole. Without it both vpux and vpu carry only device
    capacitance and the rail oscillates near 2 MHz. The capacitor puts the
    unity at tan(90 - rail_margin) of the second pole at the corner where
    the follower's gm is largest."""
    largest = max(rail_unity(context, corner, follower, 1.0) for corner in context.corners)
    ratio = math.tan(math.radians(90.0 - BIAS.rail_margin))
    cap = mim("vpu_comp", largest / (BIAS.rail_pole * ratio),
              f"vpu loop's dominant pole, {BIAS.rail_margin:g} degrees with the follower's pole")
    capacitance = mim_capacitance(cap)
    for corner in context.corners:
        context.check(f"vpu loop phase margin at {corner}", rail_margin(context, corner, follower, capacitance),
                      BIAS.rail_margin_least, "deg", "min")
    return {"vpu_comp": cap}


def size_cascode_bias(context: Context, devices: dict) -> dict:
    """A copy of the OTA's cascode stacked on a copy of its mirror diode, both
    diode-connected at the branch current, fed by a copy of the normalizer's
    tail. The cascode's source then sits at the mirror diode's VGS at every
    corner, and both drains of the mirror see the same voltage."""
    mirror, cascode, tail = devices["ota_mirror"], devices["ota_cascode"], devices["tail"]
    current = cascode.current
    feed = sized_squares(context, "cascode_source", PMOS, (tail.w / tail.l) * current / context.spec.ib, current,
                         "copy of the normalizer's tail", width=context.design.narrow_width)
    return {"cascode_source": feed,
            "cascode_bias": context.device("cascode_bias", NMOS, cascode.w, cascode.l, current, "copy of the cascode"),
            "cascode_mirror": context.device("cascode_mirror", NMOS, mirror.w, mirror.l, current,
                                             "copy of the mirror diode")}


def check_pull_up(context: Context, devices: dict) -> None:
    """The pull-up must lift Mc's gate as far as the smallest end current
    needs, from vpu at its lowest over vmc's load."""
    for name in context.corners:
        step = min(pull_step(context, devices, name, load) for load in (0.0, BIAS.rail_load))
        top = regulated_top(context, devices, name) - context.vmc
        context.check(f"pull-up saturated at the smallest end current at {name}", step - top,
                      need(context, name, devices["pull_up"], FAST.pull_current), "V", "min")


# sink of the replica's current from vg

def zero_drive(context: Context, corner: str, device: SizedDevice) -> float:
    table = context.table(NMOS, corner, device.w, device.l)
    return (device.w / device.l) * (table.channel(0.0) - float(table.current.min()))


def size_sink(context: Context, devices: dict) -> dict:
    """An nMOS mirror whose diode keeps its zero-drive current a floor ratio
    below the least replica current at every corner, so narrow and long."""
    spec, design = context.spec, context.design
    least = context.replica_current(spec.input_min)
    width = design.narrow_width
    per_square = {name: zero_drive(context, name, replace(devices["bias"], w=width, l=100.0)) * 100.0 / width
                  for name in context.corners}
    corner, leakiest = pick_worst(per_square)
    length = snap_up(width * design.diode_floor_ratio * leakiest / least)
    sink = context.device("vg_sink", NMOS, width, length, context.replica_current(spec.input_max),
                          f"floor of the diode at {corner}")
    for name in context.corners:
        context.check(f"vg sink floor at {name}", least / zero_drive(context, name, sink), design.diode_floor_ratio,
                      "", "min")
    return {"vg_sink": sink}


def check_sink(context: Context, devices: dict) -> None:
    spec, vx = context.spec, context.design.vx
    largest = context.replica_current(spec.input_max)
    sink, copy = devices["vg_sink"], devices["copy"]
    for corner in context.corners:
        vg = vx - replica_vsg(context, corner, devices["chain"], largest)
        context.check(f"vg sink saturated at {corner}", vg, need(context, corner, sink, largest), "V", "min")
        total = drive(context, corner, sink, largest)
        greatest = max(drop(context, devices, corner, 0.0), drop(context, devices, corner, BIAS.rail_load))
        context.check(f"copies saturated at {corner}", spec.vdd - greatest - total,
                      need(context, corner, copy, largest), "V", "min")


# start-up of the vg loop

def size_vg_start(context: Context, devices: dict) -> dict:
    """A copy of the normalizer's tail at the start-up current into the vg
    sink's diode, so that the replica always carries at least that current.
    With the chain off, the conveyors carry almost nothing, the copies give
    the sink's diode less than its own leakage, and vg rises to vx: the loop
    has a second DC state. With this current the chain carries at least it
    from its ends whatever the input, the conveyors carry a share of that,
    and since alpha exceeds the chain's load at the middle node each round of
    the loop returns more than it started with, so that state is gone. It
    stays on in operation, so it counts in alpha at the least input."""
    spec, design = context.spec, context.design
    tail = devices["tail"]
    current = context.start_current
    start = sized_squares(context, "vg_start", PMOS, (tail.w / tail.l) * current / spec.ib, current,
                          "start-up current of the vg loop, a copy of the tail", width=design.narrow_width)
    largest = context.replica_current(spec.input_max)
    for corner in context.corners:
        context.check(f"vg start-up saturated at {corner}", spec.vdd - drive(context, corner, devices["vg_sink"], largest),
                      need(context, corner, start, current), "V", "min")
    return {"vg_start": start}


# the whole cell

def supply_current(context: Context, devices: dict, corner: str) -> float:
    """Current that the cell draws from vdd, iref included, at the largest input."""
    spec = context.spec
    divider_current = divider(context, corner, devices["vx_reference_p"], devices["vx_reference_n"])[0]
    return (spec.iref + spec.ib + divider_current + BIAS.amplifier_tail + BIAS.follower_current +
            context.replica_current(spec.input_max) + BIAS.rail_current + BIAS.reference_current +
            BIAS.pull_follower_current + BIAS.pull_reference_current + devices["ota_mirror"].current)


def size_bias(context: Context, devices: dict | None = None) -> dict:
    """Every device of psd_bias. Without the devices of the blocks sized
    before it (the chain, Mc's copy and the normalizer's tail) only the
    mirror reference comes back, which is what the sensor sized before the
    cell had its own netlist."""
    bias = context.strong("bias", NMOS, context.spec.iref, context.mirror_area(NMOS, context.share("mirror")))
    cell = {"bias": bias}
    if devices is None:
        return cell
    known = dict(devices, bias=bias)
    cell.update(size_reference(context))
    cell.update(size_buffer(context, known))
    check_buffer(context, dict(known, **cell))
    cell.update(size_rail(context, known))
    cell.update(size_cascode_bias(context, dict(known, **cell)))
    cell.update(size_pull_rail(context, dict(known, **cell)))
    cell.update(size_sink(context, known))
    check_sink(context, dict(known, **cell))
    cell.update(size_vg_start(context, dict(known, **cell)))
    for corner in context.corners:
        context.check(f"bias cell supply current at {corner}", supply_current(context, dict(known, **cell), corner),
                      BIAS.supply_limit, "A")
    return cell
