"""End conveyors: Mc, its copies and the fast conveyor that drives it, in
the bias that the chain end gives them; and the two-stage amplifier of the
cancellation's own conveyor."""

from __future__ import annotations

import math
from dataclasses import dataclass

from ..characterise import AMPLIFIER_SOURCE as BODY, thermal_voltage
from ..kit import NMOS, PMOS, load_kit
from .currents import gate_drawn, gate_into, junction_drawn
from .rules import (LONG, Context, SizedDevice, SizingError, channel_drive, floor_squares, inversion_squares,
                    mismatch_area, pick_worst, saturation_need, shape, snap, snap_up)

MC_LENGTH = 30.0
SURFACE = 0.8
MIM_DENSITY = 1.5e-3
RHIGH_PER_UM = 3238.0
RHIGH_HEAD = 320.0


@dataclass(frozen=True)
class FastDesign:
    """Choices of the fast conveyor: a mirror OTA at branch current on each
    side, a pMOS follower onto Mc's gate, and a series RC on its output."""

    branch: float = 50e-9
    input_squares: float = 10.0
    input_length: float = 3.5
    load_squares: float = 2.0
    load_length: float = 5.0
    mirror_squares: float = 0.065
    mirror_length: float = 20.0
    cascode_squares: float = 2.0
    cascode_length: float = 5.0
    follower_squares: float = 120.0
    follower_length: float = 1.0
    pull_current: float = 100e-9
    pull_squares: float = 1.0
    pull_length: float = 10.0
    output_share: float = 0.5
    capacitance: float = 5e-12
    resistance: float = 12e6
    resistor_width: float = 0.5
    resistor_body: float = 46.225
    zero_copy: tuple = (1.0, 2.5)
    zero_diode: tuple = (0.3, 40.0)
    zero_shunt: tuple = (0.75, 40.0)
    drain_length: float = 0.3
    drain_weight: float = 0.025
    drain_weight_factor: float = 2.6


FAST = FastDesign()


def drain_segment(context: Context, device: SizedDevice) -> SizedDevice:
    """A narrow drain segment, as wide as keeps its share of the stack's L/W
    at the design's weight, with the stack's sigma of VT taken by the weight
    of each part. A segment of the kit's least length weighs far more than
    its L/W at ss, 0 C (25 % for 2.6 by 0.13 um), because its threshold
    rises, so the segment is 0.3 um long, where it weighs drain_weight_factor
    times its L/W share at ss, 0 C and less elsewhere."""
    length = FAST.drain_length
    if length < load_kit(context.spec.kit).rules.gate_length_min:
        raise SizingError(f"a drain segment of {length} um is shorter than the kit allows")
    weight = FAST.drain_weight
    width = snap_up(length / (weight / (1 - weight) * (device.l / device.w)))
    stack = device.l / device.w
    share = min(1.0, FAST.drain_weight_factor * (length / width) / (stack + length / width))
    segment_sigma = context.pelgrom[device.model].a_vt / math.sqrt(width * length)
    sigma = math.hypot((1 - share) * device.sigma_vt, share * segment_sigma)
    return SizedDevice(**{**device.__dict__, "drain_w": width, "drain_l": length, "sigma_vt": sigma,
                          "rule": device.rule + f", drain segment {width:g} by {length:g} um"})


def size_mc(context: Context) -> dict:
    """Weak inversion at the largest end current, floor at the idle drive."""
    spec, design = context.spec, context.design
    mc_area = mismatch_area(context.pelgrom[PMOS].a_vt, context.pair_sigma_limit(context.share("mc")))
    mc_least = inversion_squares(context.table(PMOS, "ss_cold", LONG, MC_LENGTH), spec.input_max,
                                 design.weak_fraction)
    mc_most = floor_squares(context.table(PMOS, "ff_hot", LONG, MC_LENGTH), -design.idle_drive,
                            context.smallest_end_current, design.floor_ratio)
    context.check("mc squares within floor", mc_least, mc_most, "", "max")
    w, l = shape(mc_area, mc_least)
    mc = drain_segment(context, context.device("mc", PMOS, w, l, spec.input_max, "mismatch, inversion, floor"))

    # copies of Mc feed the replica with alpha times the end current; their
    # mismatch only moves alpha, so one segment of Mc's length is enough
    segment = mc.segment_l
    copy = context.device("copy", PMOS, snap_up(spec.alpha * mc.squares * segment), segment,
                          spec.alpha * spec.input_max, "alpha times the W/L of Mc")
    return {"mc": mc, "copy": copy}


def mc_gate_voltage(context: Context, corner: str, mc: SizedDevice, current: float | None) -> float:
    """Gate of an Mc carrying a current from vmc, or at the pull-up's rail when
    its end is idle (current None)."""
    if current is None:
        return context.vmc + context.design.idle_drive
    table = context.table(PMOS, corner, mc.w, mc.l)
    return context.vmc - channel_drive(table, current / mc.squares)


def idle_channel(context: Context, corner: str, mc: SizedDevice) -> float:
    """Channel current of an idle Mc, its gate idle_drive above vmc."""
    table = context.table(PMOS, corner, mc.w, mc.l)
    return mc.squares * table.channel(-context.design.idle_drive)


# fast conveyor: mirror OTA, follower and lead network

def fixed(context: Context, name: str, model: str, squares: float, length: float, current: float,
          rule: str) -> SizedDevice:
    return context.device(name, model, snap_up(squares * length), length, current, rule)


def resistor(name: str, resistance: float) -> SizedDevice:
    """An rhigh resistor in bodies of the design's length and width, each
    RHIGH_PER_UM per um of length and RHIGH_HEAD at its two heads, the fit of
    the kit's model at 0.5 um width in the fast conveyor study."""
    body = RHIGH_PER_UM * FAST.resistor_body + RHIGH_HEAD
    series = max(1, round(resistance / body))
    return SizedDevice(name=name, model="rhigh", w=FAST.resistor_width, l=snap(series * FAST.resistor_body),
                       fingers=1, series=series, current=0.0, gm_over_id=0.0, vgs=0.0, sigma_vt=0.0,
                       rule=f"{series * body / 1e6:.3g} MOhm of the lead network in {series} bodies")


def mim(name: str, capacitance: float, rule: str) -> SizedDevice:
    side = snap_up(math.sqrt(capacitance / 1e-15 * 1e-3 / MIM_DENSITY))
    return SizedDevice(name=name, model="cap_cmim", w=side, l=side, fingers=1, series=1, current=0.0,
                       gm_over_id=0.0, vgs=0.0, sigma_vt=0.0, rule=rule)


def mim_capacitance(device: SizedDevice) -> float:
    """Capacitance of a cap_cmim in F."""
    return device.w * device.l * MIM_DENSITY * 1e-12


def size_fast(context: Context, devices: dict) -> dict:
    """Every device of the fast conveyor but Mc. The mirrors are small,
    because the servo and not these devices sets the end difference, and
    mirror area puts poles inside the crossover range. The output branch
    runs at half the loads' current, which halves the capacitor for the same
    Gm/C. The lead network's resistor is shunted by an nMOS whose gate
    follows a copy of Mc's current, so its zero follows the end current."""
    from .servo import TRIM_TAIL
    branch = FAST.branch
    loaded = branch + TRIM_TAIL / 2
    output = loaded * FAST.output_share
    bias = devices["bias"]
    load = fixed(context, "ota_load", PMOS, FAST.load_squares, FAST.load_length, loaded,
                 "small 1:1 mirror, poles above the crossover")
    cell = {
        "ota_input": fixed(context, "ota_input", NMOS, FAST.input_squares, FAST.input_length, branch,
                           "weak inversion at the branch current, small gate on the end"),
        "ota_load": load,
        "ota_copy": context.device("ota_copy", PMOS, load.w, snap(load.l / FAST.output_share), output,
                                   "the loads at half their W/L"),
        "ota_mirror": fixed(context, "ota_mirror", NMOS, FAST.mirror_squares, FAST.mirror_length, output,
                            "small mirror, its diode above 4 UT at ff, 85 C"),
        "ota_cascode": fixed(context, "ota_cascode", NMOS, FAST.cascode_squares, FAST.cascode_length, output,
                             "output resistance of the down branch"),
        "ota_tail": context.device("ota_tail", NMOS, bias.w, bias.l, 2 * branch, "copy of the bias diode"),
        "follower": fixed(context, "follower", PMOS, FAST.follower_squares, FAST.follower_length,
                          FAST.pull_current, "headroom of the cascode at ss, 0 C and 10 nA"),
        "pull_up": fixed(context, "pull_up", PMOS, FAST.pull_squares, FAST.pull_length, FAST.pull_current,
                         "copy of the pull-up reference"),
        "comp_cap": mim("comp_cap", FAST.capacitance, "lead network of the fast loop"),
        "comp_res": resistor("comp_res", FAST.resistance),
        "zero_copy": context.device("zero_copy", PMOS, *FAST.zero_copy, context.spec.input_max,
                                    "copy of Mc for the tracking zero"),
        "zero_diode": context.device("zero_diode", NMOS, *FAST.zero_diode, context.spec.input_max,
                                     "diode of the tracking zero"),
        "zero_shunt": context.idle("zero_shunt", NMOS, *FAST.zero_shunt,
                                   "shunt of the lead resistor, about 1 MOhm at 10 nA"),
    }
    cell["conveyor_start"] = size_conveyor_start(context, cell)
    return cell


def scaled_tail(context: Context, name: str, bias: SizedDevice, current: float) -> SizedDevice:
    """A mirror of the bias device at a smaller current, at half its width and its density."""
    width = snap_up(bias.w / 2)
    length = snap_up(width / (bias.w / bias.l) * context.spec.iref / current)
    return context.device(name, NMOS, width, length, current, "density of the bias device")


START_OFF = 15.0
START_ON = 1.5


def size_conveyor_start(context: Context, cell: dict) -> SizedDevice:
    """A pMOS from vpu onto the OTA's output with its gate on vmc. Where vmc
    sags to vx, the copies of Mc hold it there with the OTA's output low, and
    this device lifts the output over the down branch. In operation its
    drive is vpu - vmc, and it stays a fifteenth under that branch. What it
    gives the output is an offset of the end, its current over the input
    pair's gm (about 2 mV at ff, 85 C), common to both ends. From vpu
    rather than vdd its drive in operation is lower by vmc's drop less
    idle_drive, which buys the ratio between off and on at ss, 0 C."""
    spec, design = context.spec, context.design
    sink = cell["ota_mirror"].current
    off, on = design.idle_drive, spec.vdd - design.vmc_drop + design.idle_drive - design.vx
    probe = context.device("conveyor_start", PMOS, design.narrow_width, 10.0, sink, "probe")
    per_square = {name: context.table(PMOS, name, probe.w, probe.l).channel(off) for name in context.corners}
    corner, leakiest = pick_worst(per_square)
    length = snap_up(design.narrow_width * leakiest / (sink / START_OFF))
    start = context.device("conveyor_start", PMOS, design.narrow_width, length, sink / START_OFF,
                           f"off at vpu - vmc at {corner}")
    for name in context.corners:
        table = context.table(PMOS, name, start.w, start.l)
        context.check(f"conveyor start-up off at {name}", start.squares * table.channel(off), sink / START_OFF, "A")
        context.check(f"conveyor start-up overpowers the down branch at {name}", start.squares * table.channel(on),
                      START_ON * sink, "A", "min")
    return start


def gm(context: Context, corner: str, device: SizedDevice, current: float | None = None) -> float:
    current = device.current if current is None else current
    table = context.table(device.model, corner, device.w, device.l)
    return current * table.gm_over_id_at(current / device.squares)


def follower_vsg(context: Context, corner: str, devices: dict) -> float:
    follower = devices["follower"]
    table = context.table(PMOS, corner, follower.w, follower.l)
    return table.drive_at(FAST.pull_current / follower.squares)


def ota_nodes(context: Context, devices: dict, corner: str) -> dict:
    """Nodes of the OTA in regulation: the common source of the pair, the
    two diode nodes, and the cascode's source."""
    spec, vx = context.spec, context.design.vx
    load = vsg(context, corner, devices["ota_load"])
    return {"tail": vx - input_vgs(context, corner, devices["ota_input"]),
            "diode": spec.vdd - load,
            "cascode": cascode_source(context, devices, corner)}


def cascode_source(context: Context, devices: dict, corner: str) -> float:
    """Source of the OTA's cascode. Its bias is a stack of a mirror diode
    and a cascode diode at the branch current, so the source sits at the
    mirror diode's VGS, where the diode side of the mirror has its drain."""
    return vsg(context, corner, devices["ota_mirror"])


def cascode_gate(context: Context, devices: dict, corner: str) -> float:
    """The cascode bias: the mirror diode's VGS and the cascode's on top, with its body effect."""
    source = cascode_source(context, devices, corner)
    cascode = devices["ota_cascode"]
    return source + raised_vgs(context, corner, cascode, cascode.current, source)


def output_range(context: Context, devices: dict, corner: str) -> tuple:
    """OTA output at the largest end current and at the smallest one."""
    shift = follower_vsg(context, corner, devices)
    return (mc_gate_voltage(context, corner, devices["mc"], context.spec.input_max) - shift,
            regulated_top(context, devices, corner) - shift)


def check_fast(context: Context, devices: dict) -> None:
    """Every device saturated over the range that regulation needs, and the
    idle end as its own case, at every corner."""
    spec = context.spec
    for corner in context.corners:
        nodes = ota_nodes(context, devices, corner)
        low, high = output_range(context, devices, corner)
        context.check(f"OTA input saturated at {corner}", nodes["diode"] - nodes["tail"],
                      need(context, corner, devices["ota_input"], body=True), "V", "min")
        context.check(f"OTA tail saturated at {corner}", nodes["tail"],
                      need(context, corner, devices["ota_tail"]), "V", "min")
        context.check(f"OTA mirror diode above 4 UT at {corner}", nodes["cascode"],
                      context.design.saturation_ut * thermal_voltage(context.corners[corner].temp), "V", "min")
        context.check(f"OTA cascode saturated at 10 nA at {corner}", low - nodes["cascode"],
                      need(context, corner, devices["ota_cascode"]), "V", "min")
        context.check(f"OTA up branch saturated at the smallest end current at {corner}", spec.vdd - high,
                      need(context, corner, devices["ota_copy"]), "V", "min")


def fast_current(context: Context, devices: dict) -> float:
    """Current of one fast conveyor from the supply and vpu: tail, trim tail,
    both copies of the loads and the pull-up. Mc and the tracking copy draw
    from vmc, whose feed the bias cell counts."""
    from .servo import TRIM_TAIL
    return 2 * FAST.branch + TRIM_TAIL + 2 * devices["ota_copy"].current + FAST.pull_current


def vsg(context: Context, corner: str, device: SizedDevice, current: float | None = None) -> float:
    current = device.current if current is None else current
    table = context.table(device.model, corner, device.w, device.l)
    return table.drive_at(current / device.squares)


def need(context: Context, corner: str, device: SizedDevice, body: bool = False) -> float:
    table = context.table(device.model, corner, device.w, device.l, body)
    return saturation_need(table, device.current / device.squares, context.design.saturation_ut)


def raised_vgs(context: Context, corner: str, device: SizedDevice, current: float, source: float) -> float:
    """VGS of an nMOS whose source sits above the substrate. The tables hold
    the source at the bulk and 0.6 V above it, and we interpolate between them
    with the square-root law of the body effect (2 phi_F taken as 0.8 V)."""
    per_square = current / device.squares
    flat = context.table(NMOS, corner, device.w, device.l).drive_at(per_square)
    raised = context.table(NMOS, corner, device.w, device.l, body=True).drive_at(per_square)
    share = ((math.sqrt(SURFACE + max(source, 0.0)) - math.sqrt(SURFACE)) /
             (math.sqrt(SURFACE + BODY) - math.sqrt(SURFACE)))
    return flat + (raised - flat) * share


def input_vgs(context: Context, corner: str, device: SizedDevice) -> float:
    """VGS of an input device at its current, its source vx - VGS above the
    substrate, iterated."""
    vgs = raised_vgs(context, corner, device, device.current, BODY)
    for _ in range(4):
        vgs = raised_vgs(context, corner, device, device.current, context.design.vx - vgs)
    return vgs


def regulated_top(context: Context, devices: dict, corner: str) -> float:
    """Mc's gate at the smallest end current. At 85 C Mc's drain junction, its
    gate and the input's gate current take part of that current, so Mc's
    channel carries less and its gate sits higher."""
    vx, mc, amp = context.design.vx, devices["mc"], devices["ota_input"]
    nodes = ota_nodes(context, devices, corner)
    channel = context.smallest_end_current
    channel += gate_into(context, NMOS, corner, amp, nodes["tail"], nodes["diode"], vx)
    channel += junction_drawn(context, corner, mc, context.vmc - vx, "d")
    gate = mc_gate_voltage(context, corner, mc, context.smallest_end_current)
    for _ in range(4):
        drawn = gate_drawn(context, PMOS, corner, mc, context.vmc, vx, gate)[1]
        if channel + drawn <= 0:
            return context.vmc + context.design.idle_drive
        gate = mc_gate_voltage(context, corner, mc, channel + drawn)
    return gate
