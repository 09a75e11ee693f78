"""Precision servo: holds end 2 at end 1 through a trim pair on conveyor 2's loads."""

from __future__ import annotations

import math

from ..kit import NMOS, PMOS
from .bias import transconductance
from .conveyor import mim, mim_capacitance, scaled_tail
from .rules import SQRT2, Context

# Shapes from the servo study (studies/servo), as W and L of the whole
# device in um, and the current each carries at tt, 27 C. The local
# reference diode copies the density that the study's bias line was drawn
# for, so that every mirror on it gives the study's currents.
LOCAL_CURRENT = 20e-9
SHAPES = {
    "servo_reference": (NMOS, 1.0, 50.0, LOCAL_CURRENT, "local nMOS reference at the study's density"),
    "servo_bias_sink": (NMOS, 1.0, 50.0, 20e-9, "bias line, a copy of the local reference"),
    "servo_bias_diode": (PMOS, 2.0, 10.0, 20e-9, "pMOS bias line of the servo"),
    "servo_pair": (PMOS, 40.0, 10.0, 20e-9, "end difference share of the offset, in its own well"),
    "servo_tail": (PMOS, 4.0, 10.0, 40e-9, "twice the bias line"),
    "servo_load": (NMOS, 0.2, 400.0, 20e-9, "strong inversion, gain of about 7 over the pair"),
    "servo_gm_pair": (PMOS, 0.5, 100.0, 0.3e-9, "transconductor at a fraction of a nanoampere"),
    "servo_gm_tail": (PMOS, 0.5, 100.0, 0.6e-9, "a fortieth of the bias line's density"),
    "servo_mirror": (NMOS, 0.15, 200.0, 0.3e-9, "transconductor's mirror"),
    "servo_helper": (NMOS, 0.15, 20.0, 0.3e-9, "feeds the mirror's gates, so their tunneling leaves the diode node"),
    "servo_helper_sink": (NMOS, 0.15, 50.0, 0.3e-9, "bias of the helper"),
    "servo_switch": (PMOS, 1.0, 1.0, 0.3e-9, "hold switch in front of the capacitor"),
    "servo_clamp": (PMOS, 0.15, 100.0, 0.0, "upper edge of the trim window"),
    "servo_reference_source": (PMOS, 0.5, 10.0, 5e-9, "feed of the trim reference chain"),
    "servo_reference_diode": (NMOS, 0.15, 10.0, 5e-9, "upper diodes of the trim reference chain"),
    "servo_reference_foot": (NMOS, 0.15, 100.0, 5e-9, "lowest diode of the trim reference chain"),
    "servo_follower_source": (PMOS, 0.5, 10.0, 5e-9, "feed of a trim follower"),
    "servo_follower": (PMOS, 1.0, 2.0, 5e-9, "trim follower in its own well, its gate 2 um2"),
    "detector_tail": (NMOS, 1.0, 200.0, 5e-9, "idle detector's tail"),
    "detector_reference": (NMOS, 8.0, 2.0, 2.5e-9, "the detector's level on vmc, n UT ln 8 above it"),
    "detector_input": (NMOS, 1.0, 2.0, 2.5e-9, "one input on each Mc gate"),
    "detector_load": (PMOS, 1.0, 5.0, 2.5e-9, "the detector's mirror"),
    "hold_driver": (PMOS, 1.0, 1.0, 0.3e-9, "drives the hold switch"),
    "hold_sink": (NMOS, 0.15, 50.0, 0.3e-9, "pull-down of the hold node"),
}
CAPACITANCE = 5e-12
TRIM_TAIL = 14e-9

# The helper's loop (m1, the helper's source mg on the mirror gates, back to
# m1) has its second pole at mg, whose conductance over its capacitance was
# 47 kHz at the least, ss, 85 C (the local loops study). A capacitor on m1
# puts the unity a decade under it with the whole transconductor tail in
# the mirror, because the mirror stacks add phase of their own near that pole.
HELPER_POLE = 47e3
HELPER_RATIO = 10.0
TRIM_SHAPE = (0.3, 250.0)


def size_servo(context: Context, devices: dict) -> dict:
    """Every device of psd_servo, the trim pair that it steers and its feed."""
    cell = {name: (context.device(name, model, w, l, current, rule) if current else
                   context.idle(name, model, w, l, rule))
            for name, (model, w, l, current, rule) in SHAPES.items()}
    tail = devices["tail"]
    feed_w = round(tail.w * LOCAL_CURRENT / context.spec.ib, 3)
    cell["servo_feed"] = context.device("servo_feed", PMOS, max(feed_w, 0.15), tail.l, LOCAL_CURRENT,
                                        "copy of the normalizer's tail at the local reference's current")
    cell["servo_cap"] = mim("servo_cap", CAPACITANCE, "integrator, its crossover a decade below the fast loops'")
    cell["servo_helper_cap"] = size_helper_compensation(context, cell["servo_mirror"])
    cell["trim_input"] = context.device("trim_input", NMOS, *TRIM_SHAPE, TRIM_TAIL / 2,
                                        "trim gain of about 0.035 against the OTA's pair")
    cell["trim_tail"] = scaled_tail(context, "trim_tail", devices["bias"], TRIM_TAIL)
    return cell


def helper_unity(context: Context, corner: str, mirror, capacitance: float) -> float:
    """Unity-gain frequency of the helper's loop: the mirror's gm with the
    whole transconductor tail, over the capacitance on m1."""
    return transconductance(context, corner, mirror, SHAPES["servo_gm_tail"][3]) / (2 * math.pi * capacitance)


def size_helper_compensation(context: Context, mirror):
    largest = max(helper_unity(context, corner, mirror, 1.0) for corner in context.corners)
    cap = mim("servo_helper_cap", HELPER_RATIO * largest / HELPER_POLE,
              "m1 as the helper loop's dominant pole, a decade under mg's")
    capacitance = mim_capacitance(cap)
    for corner in context.corners:
        context.check(f"helper loop: mg's pole over the unity at {corner}",
                      HELPER_POLE / helper_unity(context, corner, mirror, capacitance), HELPER_RATIO, "", "min")
    return cap


def servo_offset(context: Context, devices: dict) -> float:
    """Sigma of the end difference that the servo leaves, in V: its pair and,
    referred through the pair's gm over theirs, its diode loads."""
    pair, load = devices["servo_pair"], devices["servo_load"]
    referred = load.sigma_vt * load.gm_over_id / pair.gm_over_id
    return SQRT2 * math.hypot(pair.sigma_vt, referred)


def servo_current(context: Context, devices: dict) -> float:
    """Supply current of the servo with its feed and the trim tail."""
    return (LOCAL_CURRENT + 20e-9 + 40e-9 + 0.6e-9 + 2 * 5e-9 + 5e-9 + 5e-9 + 0.3e-9 + TRIM_TAIL)
