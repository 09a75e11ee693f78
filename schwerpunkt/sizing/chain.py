"""Chain, replica and the cancellation of the chain's gate tunneling."""

from __future__ import annotations

import math

from ..kit import PMOS
from ..layout.primitives import MAX_FINGER_UM
from .rules import Context, SizedDevice, SizingError, mismatch_area, pick_worst, shape, snap_down, snap_up

SQUARE = 1.0


def zero_drive(context: Context, corner: str, w: float, l: float) -> float:
    """Channel current of a pMOS at VSG = 0 in saturation, junction left out."""
    table = context.table(PMOS, corner, w, l)
    return (w / l) * (table.channel(0.0) - float(table.current.min()))


def diode_squares(context: Context, smallest: float, w: float, l: float) -> tuple:
    """Greatest W/L of the replica, whose zero-drive current must stay a
    floor ratio below the smallest current it carries at every corner."""
    ratio = context.design.diode_floor_ratio
    values = {name: smallest / ratio / zero_drive(context, name, w, l) * (w / l) for name in context.corners}
    return pick_worst(values, largest=False)


def size_chain(context: Context) -> dict:
    """Mismatch sets the area, and the shape is square unless the replica's
    floor asks for a narrower device. A square device tunnels least for its area."""
    spec = context.spec
    chain_sigma = context.share("chain") / 100 * context.u_cold / context.chain_split
    area = mismatch_area(context.pelgrom[PMOS].a_vt, chain_sigma)
    w, l = shape(area, SQUARE)
    corner, most = diode_squares(context, context.replica_current(spec.input_min), w, l)
    w, l = shape(area, min(SQUARE, most))
    if w / l > most:
        w = snap_down(l * most)
        l = snap_up(area / w)
    if spec.chain is not None:
        w, l = spec.chain.w, spec.chain.l
    if w > MAX_FINGER_UM or l > MAX_FINGER_UM:
        raise SizingError(f"a chain device of {w} by {l} um does not fit one finger")
    context.check(f"replica floor at {corner}",
                  context.replica_current(spec.input_min) / zero_drive(context, corner, w, l),
                  context.design.diode_floor_ratio, "", "min")

    largest = context.replica_current(spec.input_max)
    chain = context.device("chain", PMOS, w, l, largest, "mismatch (area), square within the replica's floor")
    replica = context.device("replica", PMOS, w, l, largest, "copy of a chain device")
    dummy = SizedDevice(name="dummy", model=PMOS, w=w, l=l, fingers=1, series=1, current=0.0, gm_over_id=0.0,
                        vgs=0.0, sigma_vt=chain.sigma_vt, rule="gate area of the chain, source and drain on dn",
                        count=spec.chain_devices)
    return {"chain": chain, "replica": replica, "dummy": dummy}


def replica_vsg(context: Context, corner: str, chain: SizedDevice, current: float) -> float:
    """VSG of the diode-connected replica at a current, with VSD = VSG: in weak
    inversion the current falls short of saturation by 1 - exp(-VSD / UT)."""
    table = context.table(PMOS, corner, chain.w, chain.l)
    squares = chain.w / chain.l
    vsg = table.drive_at(current / squares)
    for _ in range(20):
        vsg = table.drive_at(current / squares / (1 - math.exp(-vsg / table.ut)))
    return vsg
