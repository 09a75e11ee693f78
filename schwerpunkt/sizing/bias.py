"""Bias mirrors from iref."""

from __future__ import annotations

from ..kit import NMOS
from .rules import Context


def size_bias(context: Context) -> dict:
    return {"bias": context.strong("bias", NMOS, context.spec.iref,
                                   context.mirror_area(NMOS, context.share("mirror")))}
