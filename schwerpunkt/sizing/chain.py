"""Chain and replica."""

from __future__ import annotations

from ..kit import PMOS
from ..layout.primitives import MAX_FINGER_UM
from .rules import Context, SizingError, inversion_squares, mismatch_area, shape

CHAIN_LENGTH = 4.0


def size_chain(context: Context) -> dict:
    """Mismatch sets the area, the replica's weak inversion the W/L."""
    spec, design = context.spec, context.design
    dev_current = spec.alpha * spec.input_max
    chain_sigma = context.share("chain") / 100 * context.u_cold / context.chain_split
    chain_area = mismatch_area(context.pelgrom[PMOS].a_vt, chain_sigma)
    chain_squares = inversion_squares(context.table(PMOS, "ss_cold", 10.0, CHAIN_LENGTH, True), dev_current,
                                      design.weak_fraction)
    w, l = shape(chain_area, chain_squares)
    if spec.chain is not None:
        w, l = spec.chain.w, spec.chain.l
    if w > MAX_FINGER_UM or l > MAX_FINGER_UM:
        raise SizingError(f"a chain device of {w} by {l} um does not fit one finger")
    return {
        "chain": context.device("chain", PMOS, w, l, dev_current, "mismatch (area), inversion of the replica",
                                body=True),
        "replica": context.device("replica", PMOS, w, l, dev_current, "copy of a chain device", body=True),
    }


def chain_gate_current(context: Context, chain, corner: str, vsg: float) -> float:
    return context.spec.chain_devices * chain.area * context.tables.gate(PMOS, context.corners[corner]).current(vsg)


def check_chain_gate_current(context: Context, chain) -> None:
    """The chain gates draw current out of the nodes when vg sits far below
    them; the worst case is the smallest input, where it counts most."""
    spec = context.spec
    least_dev = spec.alpha * spec.input_min
    for name in context.corners:
        table = context.table(PMOS, name, chain.w, chain.l, True)
        vsg = table.drive_at(least_dev / (chain.w / chain.l))
        drawn = chain_gate_current(context, chain, name, vsg)
        context.check(f"chain gate current at {name}, smallest input", drawn,
                      context.smallest_end_current / context.design.floor_ratio, "A")
