"""Translinear normalizer: M3/M4, its tail and the output mirror."""

from __future__ import annotations

import math

from ..kit import NMOS, PMOS
from .rules import Context, channel_drive, inversion_squares, mismatch_area, pick_worst, saturation_need, shape


def tail_need(context: Context, tail, corner: str) -> float:
    """VSD that the tail source needs to stay saturated at a corner."""
    table = context.table(PMOS, corner, tail.w, tail.l)
    return saturation_need(table, tail.current / (tail.w / tail.l), context.design.saturation_ut)


def tail_rise(context: Context, corner: str, pair_w: float, pair_l: float, mc, end: float | None = None,
              side: float | None = None) -> float:
    """Height of the tail node above vmc, from one side's end current and its
    translinear current. It is n UT ln((Ib / S34) / (Iin / Sc)) whatever the
    position, so the rule takes it at the smallest end current and input."""
    spec = context.spec
    if end is None:
        end = context.smallest_end_current
        side = spec.ib * end / spec.input_min
    table = context.table(PMOS, corner, pair_w, pair_l)
    mc_table = context.table(PMOS, corner, mc.w, mc.l)
    return channel_drive(table, side / (pair_w / pair_l)) - channel_drive(mc_table, end / (mc.w / mc.l))


def size_normalizer(context: Context, mc) -> dict:
    spec, design = context.spec, context.design

    # tail source in moderate inversion, so that its saturation voltage fits under the pair
    tail = context.strong("tail", PMOS, spec.ib, context.mirror_area(PMOS, context.share("mirror"),
                                                                      design.tail_gm_over_id),
                          design.tail_gm_over_id)

    # translinear pair: the W/L rises until the tail leaves the tail source room at every corner
    pair_area = mismatch_area(context.pelgrom[PMOS].a_vt, context.pair_sigma_limit(context.share("translinear")))
    squares = max(inversion_squares(context.table(PMOS, "ss_cold"), spec.ib, design.weak_fraction), mc.w / mc.l)
    for _ in range(8):
        w, l = shape(pair_area, squares)
        excess = {name: tail_rise(context, name, w, l, mc) + tail_need(context, tail, name) - design.vmc_drop
                  for name in context.corners}
        corner, worst = pick_worst(excess)
        if worst <= 0:
            break
        table = context.table(PMOS, corner, w, l)
        squares *= math.exp(worst / (table.slope * table.ut)) * 1.01
    translinear = context.device("translinear", PMOS, w, l, spec.ib / 2,
                                 f"mismatch, inversion at Ib, headroom over Mc and the tail at {corner}")
    for name in context.corners:
        context.check(f"tail source saturated at {name}", design.vmc_drop - tail_rise(context, name, w, l, mc),
                      tail_need(context, tail, name), "V", "min")

    mirror = context.strong("mirror", NMOS, spec.ib / 2, context.mirror_area(NMOS, context.share("mirror")))
    return {"translinear": translinear, "mirror": mirror, "tail": tail}
