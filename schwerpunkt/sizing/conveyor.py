"""End conveyor: Mc, its copies and the amplifier."""

from __future__ import annotations

import math

from ..characterise import thermal_voltage
from ..kit import NMOS, PMOS
from .rules import (LONG, SQRT2, Context, floor_squares, injection, inversion_squares, mismatch_area, shape,
                    snap_up)

MC_LENGTH = 30.0


def size_mc(context: Context) -> dict:
    """Weak inversion at the largest end current, floor at the idle drive."""
    spec, design = context.spec, context.design
    mc_area = mismatch_area(context.pelgrom[PMOS].a_vt, context.pair_sigma_limit(context.share("mc")))
    mc_least = inversion_squares(context.table(PMOS, "ss_cold", LONG, MC_LENGTH), spec.input_max,
                                 design.weak_fraction)
    mc_most = floor_squares(context.table(PMOS, "ff_hot", LONG, MC_LENGTH), -design.vmc_drop,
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


def size_amplifier(context: Context) -> dict:
    """Input pair near zero VGS, loads in strong inversion."""
    spec, design = context.spec, context.design
    conveyor_sigma = (context.share("amplifier") / 100 * spec.chain_devices * thermal_voltage(0.0) /
                      (spec.alpha * SQRT2))
    input_sigma = conveyor_sigma * math.sqrt(1 - design.load_share) / SQRT2
    input_area = mismatch_area(context.pelgrom[NMOS].a_vt, input_sigma)
    w, l = shape(input_area, design.amplifier_squares)
    amp_input = context.device("amp_input", NMOS, w, l, design.amplifier_tail / 2, "mismatch of the end voltage")
    load_sigma = (conveyor_sigma * math.sqrt(design.load_share) / SQRT2 *
                  amp_input.gm_over_id / design.strong_gm_over_id)
    amp_load = context.strong("amp_load", PMOS, design.amplifier_tail / 2,
                              mismatch_area(context.pelgrom[PMOS].a_vt, load_sigma))
    amp_tail = context.strong("amp_tail", NMOS, design.amplifier_tail,
                              context.mirror_area(NMOS, context.share("mirror")))
    return {"amp_input": amp_input, "amp_load": amp_load, "amp_tail": amp_tail}


def check_injection(context: Context, devices: dict) -> tuple:
    """Injection of the input pair into the end node, ff at 85 C."""
    spec, design = context.spec, context.design
    source = context.corners["ff_hot"]
    amp = devices["amp_input"]
    load = devices["amp_load"]
    vgs = context.table(NMOS, "ff_hot").drive_at(amp.current / (amp.w / amp.l))
    vgd = design.vx - (spec.vdd - context.table(PMOS, "ff_hot").drive_at(load.current / (load.w / load.l)))
    injected = injection(context.tables.gate(NMOS, source), amp.area, vgs, vgd)
    context.check("amplifier injection at ff_hot", injected, context.smallest_end_current / design.floor_ratio, "A")
    return vgs, vgd
