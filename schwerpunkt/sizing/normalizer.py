"""Translinear normalizer: M3/M4, its tail and the output mirror."""

from __future__ import annotations

from ..kit import NMOS, PMOS
from .rules import Context, headroom_ratio, inversion_squares, mismatch_area, shape


def size_normalizer(context: Context, mc) -> dict:
    spec, design = context.spec, context.design

    # translinear pair
    hot = context.table(PMOS, "ff_hot")
    room = design.vmc_drop - design.tail_saturation_ut * hot.ut
    ratio = headroom_ratio(spec.ib, spec.input_min, room, hot.slope * hot.ut)
    pair_least = max(inversion_squares(context.table(PMOS, "ss_cold"), spec.ib, design.weak_fraction),
                     ratio * mc.w / mc.l)
    pair_area = mismatch_area(context.pelgrom[PMOS].a_vt, context.pair_sigma_limit(context.share("translinear")))
    w, l = shape(pair_area, pair_least)
    translinear = context.device("translinear", PMOS, w, l, spec.ib / 2,
                                 "mismatch, inversion at Ib, headroom over Mc")

    # output mirror and the tail source in strong inversion
    mirror = context.strong("mirror", NMOS, spec.ib / 2, context.mirror_area(NMOS, context.share("mirror")))
    tail = context.strong("tail", PMOS, spec.ib, context.mirror_area(PMOS, context.share("mirror")))
    return {"translinear": translinear, "mirror": mirror, "tail": tail}
