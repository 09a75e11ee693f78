"""Cancellation of the chain's gate tunneling: the dummy's conveyor and its half copies."""

from __future__ import annotations

import math

from ..kit import NMOS, PMOS
from .chain import replica_vsg
from .conveyor import idle_channel, input_vgs, mim, scaled_tail, vsg
from .currents import gate_into, junction_drawn
from .rules import SQRT2, Context, SizedDevice, mismatch_area, pick_worst, snap_up


def dummy_current(context: Context, corner: str, dummy: SizedDevice, vsg: float) -> float:
    """Tunneling that the dummy draws from dn, its source and drain at vx and
    its gate on vg. The tables count current into the gate, which leaves dn."""
    parts = context.tables.gate_split(PMOS, context.corners[corner])
    per_device = dummy.w * dummy.l * parts.area(vsg) + 2 * dummy.w * parts.edge(vsg)
    return -dummy.count * per_device


def cancel_current(context: Context, corner: str, devices: dict, current: float) -> float:
    """The dummy's current when the chain carries a total input current."""
    vsg = replica_vsg(context, corner, devices["chain"], context.replica_current(current))
    return dummy_current(context, corner, devices["dummy"], vsg)


def size_cancel(context: Context, devices: dict) -> dict:
    """Mc of the dummy's conveyor and two copies of half its W. The copies'
    mismatch moves the output by 25 Icancel e / Iin percent of the span, for a
    relative difference e between them. Their drains sit on the end nodes in
    wells at vmc, and that junction leaks in proportion to W, so the copies are
    narrow and take their area in length."""
    spec, design = context.spec, context.design
    least = {name: cancel_current(context, name, devices, spec.input_min) for name in context.corners}
    largest_least = max(least.values())

    # mismatch of the two copies where the dummy's current is largest against n UT
    slopes = {name: context.table(PMOS, name).slope * context.table(PMOS, name).ut for name in context.corners}
    corner, _ = pick_worst({name: least[name] / slopes[name] for name in context.corners})
    spread = context.share("cancel") * spec.input_min / (25 * SQRT2 * least[corner])
    copy_area = mismatch_area(context.pelgrom[PMOS].a_vt, spread * slopes[corner])
    width = design.narrow_width
    length = max(snap_up(copy_area / width), width)
    copy = context.device("cancel_copy", PMOS, width, length, largest_least / 2, "mismatch of the two copies, narrow")
    mc = context.device("cancel_mc", PMOS, snap_up(2 * width), length, largest_least, "twice a copy")

    # floor of the dummy's Mc at its idle drive
    for name in context.corners:
        context.check(f"dummy Mc floor at {name}", idle_channel(context, name, mc),
                      least[name] / design.floor_ratio, "A")
    return {"cancel_mc": mc, "cancel_copy": copy}


def cancel_offset(context: Context, devices: dict) -> float:
    """Sigma of the output offset from the copies, in percent of the span, at
    the corner where the dummy draws most."""
    spec = context.spec
    values = {}
    for name in context.corners:
        copy = devices["cancel_copy"]
        table = context.table(PMOS, name, copy.w, copy.l)
        difference = SQRT2 * copy.sigma_vt / (table.slope * table.ut)
        values[name] = 25 * cancel_current(context, name, devices, spec.input_min) * difference / spec.input_min
    return pick_worst(values)[1]


def cancel_delivered(context: Context, corner: str, devices: dict, vsg: float) -> float:
    """What the two copies return to the ends: the dummy's tunneling, plus the
    gate current of the small amplifier on dn, less the junction of the dummy
    Mc's drain, and never less than that Mc's idle current."""
    vx = context.design.vx
    amp = devices["cancel_amp_input"]
    nodes = cancel_nodes(context, devices, corner)
    needed = dummy_current(context, corner, devices["dummy"], vsg)
    needed += gate_into(context, NMOS, corner, amp, nodes["tail"], nodes["mirror"], vx)
    needed += junction_drawn(context, corner, devices["cancel_mc"], context.vmc - vx, "d")
    return max(needed, idle_channel(context, corner, devices["cancel_mc"]))


def cancel_spread(context: Context, corner: str, devices: dict, vsg: float) -> float:
    """Three sigma of what the copies return beyond the dummy's current: the
    copies against the dummy's Mc, and the small amplifier's offset on dn."""
    copy, mc = devices["cancel_copy"], devices["cancel_mc"]
    table = context.table(PMOS, corner, copy.w, copy.l)
    slope = table.slope * table.ut
    current = dummy_current(context, corner, devices["dummy"], vsg)
    copies = current * math.sqrt(copy.sigma_vt ** 2 / 2 + mc.sigma_vt ** 2) / slope
    step = 1e-3
    rate = (dummy_current(context, corner, devices["dummy"], vsg + step) - current) / step
    offset = cancel_amplifier_offset(context, devices)
    return 3 * math.hypot(copies, rate * offset)


# the dummy's amplifier: one stage of flat gain, and a capacitor on dn

CANCEL_BRANCH = 20e-9
CANCEL_INPUT = (10.0, 2.0)
CANCEL_MIRROR = (1.0, 2.0)
CANCEL_CAPACITANCE = 1.95e-12


def size_cancel_amplifier(context: Context, devices: dict) -> dict:
    """The dummy's node integrates its current, so the amplifier is a single
    stage whose gain of about 25 comes from the output conductance on Mc's
    gate, with no pole of its own below the loop's crossover. A capacitor on
    dn keeps that crossover below the gate's pole where Mc carries most (the
    study of the cancellation conveyor)."""
    return {
        "cancel_amp_input": context.device("cancel_amp_input", NMOS, *CANCEL_INPUT, CANCEL_BRANCH,
                                           "weak inversion, flat gain into the gate", body=True),
        "cancel_mirror": context.device("cancel_mirror", PMOS, *CANCEL_MIRROR, CANCEL_BRANCH,
                                        "short mirror, its output conductance sets the gain"),
        "cancel_tail": scaled_tail(context, "cancel_tail", devices["bias"], 2 * CANCEL_BRANCH),
        "cancel_cap": mim("cancel_cap", CANCEL_CAPACITANCE, "crossover of the dummy's loop at ff, 0 C"),
    }


def cancel_nodes(context: Context, devices: dict, corner: str) -> dict:
    """The common source of the pair and the mirror's diode node."""
    return {"tail": context.design.vx - input_vgs(context, corner, devices["cancel_amp_input"]),
            "mirror": context.spec.vdd - vsg(context, corner, devices["cancel_mirror"])}


def cancel_amplifier_offset(context: Context, devices: dict) -> float:
    """Sigma of the amplifier's input-referred offset in V at tt: the pair
    and the mirror referred through the ratio of their gm/ID."""
    amp, mirror = devices["cancel_amp_input"], devices["cancel_mirror"]
    referred = mirror.sigma_vt * mirror.gm_over_id / amp.gm_over_id
    return SQRT2 * math.hypot(amp.sigma_vt, referred)
