"""End conveyor: Mc, its copies and the amplifier, in the bias that the chain end gives them."""

from __future__ import annotations

import math

from ..characterise import AMPLIFIER_SOURCE as BODY, thermal_voltage
from ..kit import NMOS, PMOS
from .currents import gate_drawn, gate_into, junction_drawn
from .rules import (LONG, SQRT2, Context, SizedDevice, channel_drive, floor_squares, inversion_squares,
                    mismatch_area, saturation_need, shape, snap_up)

MC_LENGTH = 30.0
SURFACE = 0.8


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
    mc = context.device("mc", PMOS, w, l, spec.input_max, "mismatch, inversion, floor")

    # copies of Mc feed the replica with alpha times the end current; their
    # mismatch only moves alpha, so one segment of Mc's length is enough
    segment = mc.segment_l
    copy = context.device("copy", PMOS, snap_up(spec.alpha * mc_least * segment), segment,
                          spec.alpha * spec.input_max, "alpha times the W/L of Mc")
    return {"mc": mc, "copy": copy}


def mc_gate_voltage(context: Context, corner: str, mc: SizedDevice, current: float | None) -> float:
    """Gate of an Mc carrying a current from vmc, or at the top of the
    amplifier's output when its end is idle (current None)."""
    if current is None:
        return context.vmc + context.design.idle_drive
    table = context.table(PMOS, corner, mc.w, mc.l)
    return context.vmc - channel_drive(table, current / (mc.w / mc.l))


def idle_channel(context: Context, corner: str, mc: SizedDevice) -> float:
    """Channel current of an idle Mc, its gate idle_drive above vmc."""
    table = context.table(PMOS, corner, mc.w, mc.l)
    return (mc.w / mc.l) * table.channel(-context.design.idle_drive)


# amplifier: a five-transistor first stage and a pMOS common-source second stage

def raised_vgs(context: Context, corner: str, device: SizedDevice, current: float, source: float) -> float:
    """VGS of an nMOS whose source sits above the substrate. The tables hold
    the source at the bulk and 0.6 V above it, and we interpolate between them
    with the square-root law of the body effect (2 phi_F taken as 0.8 V)."""
    per_square = current / (device.w / device.l)
    flat = context.table(NMOS, corner, device.w, device.l).drive_at(per_square)
    raised = context.table(NMOS, corner, device.w, device.l, body=True).drive_at(per_square)
    share = ((math.sqrt(SURFACE + max(source, 0.0)) - math.sqrt(SURFACE)) /
             (math.sqrt(SURFACE + BODY) - math.sqrt(SURFACE)))
    return flat + (raised - flat) * share


def input_vgs(context: Context, corner: str, device: SizedDevice) -> float:
    """VGS of an input device at half the tail current, its source vx - VGS
    above the substrate, iterated."""
    vgs = raised_vgs(context, corner, device, device.current, BODY)
    for _ in range(4):
        vgs = raised_vgs(context, corner, device, device.current, context.design.vx - vgs)
    return vgs


def vsg(context: Context, corner: str, device: SizedDevice) -> float:
    table = context.table(device.model, corner, device.w, device.l)
    return table.drive_at(device.current / (device.w / device.l))


def need(context: Context, corner: str, device: SizedDevice, body: bool = False) -> float:
    table = context.table(device.model, corner, device.w, device.l, body)
    return saturation_need(table, device.current / (device.w / device.l), context.design.saturation_ut)


def amplifier_nodes(context: Context, devices: dict, corner: str, current: float | None,
                    input_name: str = "amp_input") -> dict:
    """First-stage nodes in regulation: the common source of the pair, the
    diode node, and the first-stage output, which sits where the second
    stage carries its sink current. The end node drives the output side."""
    spec, vx = context.spec, context.design.vx
    return {"tail": vx - input_vgs(context, corner, devices[input_name]),
            "diode": spec.vdd - vsg(context, corner, devices["amp_load"]),
            "drain": spec.vdd - vsg(context, corner, devices["amp_second"])}


def output_range(context: Context, devices: dict, corner: str) -> tuple:
    """Lowest and highest gate of Mc with the second stage saturated by its margin."""
    return (need(context, corner, devices["amp_sink"]),
            context.spec.vdd - need(context, corner, devices["amp_second"]))


def size_amplifier(context: Context) -> dict:
    """Input pair near zero VGS, loads in weak inversion sized for their share
    of the offset, and a second stage at the loads' current density so that
    the first stage sits balanced."""
    spec, design = context.spec, context.design
    conveyor_sigma = (context.share("amplifier") / 100 * spec.chain_devices * thermal_voltage(0.0) /
                      (context.alpha_least * SQRT2))
    input_sigma = conveyor_sigma * math.sqrt(1 - design.load_share) / SQRT2
    input_area = mismatch_area(context.pelgrom[NMOS].a_vt, input_sigma)
    w, l = shape(input_area, design.amplifier_squares)
    half = design.amplifier_tail / 2
    amp_input = context.device("amp_input", NMOS, w, l, half, "mismatch of the end voltage", body=True)

    # loads: their sigma reaches the input scaled by the ratio of gm/ID
    load_sigma = conveyor_sigma * math.sqrt(design.load_share) / SQRT2
    w, l = shape(1.0, design.load_squares)
    for _ in range(3):
        load = context.device("amp_load", PMOS, w, l, half, "mismatch referred to the input")
        referred = load_sigma * amp_input.gm_over_id / load.gm_over_id
        w, l = shape(mismatch_area(context.pelgrom[PMOS].a_vt, referred), design.load_squares)
    amp_load = context.device("amp_load", PMOS, w, l, half, "mismatch referred to the input")

    second_w = snap_up(design.second_length * (amp_load.w / amp_load.l) * design.second_current / half)
    amp_second = context.device("amp_second", PMOS, second_w, design.second_length, design.second_current,
                                "current density of the loads")
    amp_sink = context.strong("amp_sink", NMOS, design.second_current,
                              context.mirror_area(NMOS, context.share("mirror")))
    amp_tail = context.strong("amp_tail", NMOS, design.amplifier_tail,
                              context.mirror_area(NMOS, context.share("mirror")))
    return {"amp_input": amp_input, "amp_load": amp_load, "amp_second": amp_second, "amp_sink": amp_sink,
            "amp_tail": amp_tail}


def regulated_top(context: Context, devices: dict, corner: str) -> float:
    """Mc's gate at the smallest end current. At 85 C Mc's drain junction, its
    gate and the input's gate current take part of that current, so Mc's
    channel carries less and its gate sits higher."""
    vx, mc, amp = context.design.vx, devices["mc"], devices["amp_input"]
    nodes = amplifier_nodes(context, devices, corner, context.smallest_end_current)
    channel = context.smallest_end_current
    channel += gate_into(context, NMOS, corner, amp, nodes["tail"], nodes["drain"], vx)
    channel += junction_drawn(context, corner, mc, context.vmc - vx, "d")
    gate = mc_gate_voltage(context, corner, mc, context.smallest_end_current)
    for _ in range(4):
        drawn = gate_drawn(context, PMOS, corner, mc, context.vmc, vx, gate)[1]
        if channel + drawn <= 0:
            return context.spec.vdd
        gate = mc_gate_voltage(context, corner, mc, channel + drawn)
    return gate


def check_amplifier(context: Context, devices: dict) -> None:
    """Every device saturated over the range that regulation needs, at every corner."""
    spec = context.spec
    mc = devices["mc"]
    for corner in context.corners:
        nodes = amplifier_nodes(context, devices, corner, None)
        low, high = output_range(context, devices, corner)
        context.check(f"amplifier output reaches Mc at 10 nA at {corner}", low,
                      mc_gate_voltage(context, corner, mc, spec.input_max), "V", "max")
        context.check(f"amplifier output reaches Mc at the smallest end current at {corner}", high,
                      regulated_top(context, devices, corner), "V", "min")
        input_need = need(context, corner, devices["amp_input"], body=True)
        context.check(f"amplifier input saturated at {corner}",
                      min(nodes["diode"], nodes["drain"]) - nodes["tail"], input_need, "V", "min")
        context.check(f"amplifier load saturated at {corner}", spec.vdd - nodes["drain"],
                      need(context, corner, devices["amp_load"]), "V", "min")
        context.check(f"amplifier tail saturated at {corner}", nodes["tail"],
                      need(context, corner, devices["amp_tail"]), "V", "min")


def amplifier_offset(context: Context, devices: dict, input_name: str = "amp_input") -> float:
    """Sigma of the input-referred offset of one amplifier, in V, at tt. The
    second stage reaches the input divided by the first stage's gain."""
    amp, load = devices[input_name], devices["amp_load"]
    referred = load.sigma_vt * load.gm_over_id / amp.gm_over_id
    return SQRT2 * math.hypot(amp.sigma_vt, referred)
