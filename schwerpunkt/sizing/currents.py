"""Gate and junction currents of one sized device at its real bias."""

from __future__ import annotations

import math

from ..kit import PMOS
from ..tables import diffusion_geometry
from .rules import Context, SizedDevice


def gate_drawn(context: Context, model: str, corner: str, device: SizedDevice, source: float, drain: float,
               gate: float) -> tuple:
    """Tunneling current drawn out of the source and drain nodes of one device
    (of its end segments, for a stack). What flows into the gate leaves the
    source and drain, so the tables' gate current is taken with its sign
    turned. Each side takes half of the channel at its own drive."""
    parts = context.tables.gate_split(model, context.corners[corner])
    sign = -1.0 if model == PMOS else 1.0
    drive_source, drive_drain = sign * (gate - source), sign * (gate - drain)
    width, length = device.w, device.l / device.series
    drain_width, drain_length = (device.drain_w, device.drain_l) if device.drain_w else (width, length)
    return (-(0.5 * width * length * parts.area(drive_source) + width * parts.edge(drive_source)),
            -(0.5 * drain_width * drain_length * parts.area(drive_drain) + drain_width * parts.edge(drive_drain)))


def gate_into(context: Context, model: str, corner: str, device: SizedDevice, source: float, drain: float,
              gate: float) -> float:
    """Current into the gate of one device, which its gate node gives up. In
    a saturated stack in weak inversion the inner nodes sit near the source:
    the top series - k segments carry the whole current as one saturated
    device, so node k sits n UT ln(series / (series - k)) above the source,
    and each segment is taken between its two nodes, the top one up to the
    drain. A segment's gate current follows its channel charge, so a few
    tens of millivolts matter."""
    sign = -1.0 if model == PMOS else 1.0
    table = context.tables.gate_split(model, context.corners[corner])
    channel = context.table(model, corner, device.w, device.l)
    n_ut = channel.slope * channel.ut
    series = device.series
    segment = device.l / series
    at_source = sign * (gate - source)
    # gate over each node, the source first, the drain last
    over = [at_source - n_ut * math.log(series / (series - k)) for k in range(series)] + [sign * (gate - drain)]
    return sum(table.current(device.w, segment, over[k], over[k + 1]) for k in range(series))


def junction_drawn(context: Context, corner: str, device: SizedDevice, reverse: float, which: str = "d") -> float:
    """Current that a p+ diffusion of a pMOS draws from its node, at a reverse
    bias of its well over the node. A reverse-biased junction gives current,
    so this is negative. A narrow drain segment is the whole drain."""
    table = context.tables.junction(PMOS, context.corners[corner])
    width = device.finger_w * device.fingers
    source_area, drain_area, source_perimeter, drain_perimeter = diffusion_geometry(width, device.fingers)
    if which == "d" and device.drain_w:
        _, drain_area, _, drain_perimeter = diffusion_geometry(device.drain_w, 1)
        return table.current(drain_area, drain_perimeter, device.drain_w, reverse)
    if which == "d":
        return table.current(drain_area, drain_perimeter, width, reverse)
    return table.current(source_area, source_perimeter, width, reverse)
