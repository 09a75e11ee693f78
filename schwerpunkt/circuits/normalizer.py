"""Translinear normalizer psd_normalizer: Io = I4 - I3 = Ib (I2 - I1) / (I1 + I2)."""

from __future__ import annotations

from ..netlist import Subcircuit
from . import sized

CELL = "psd_normalizer"
PORTS = ("g1", "g2", "vbp", "iout", "vdd", "vss")


def normalizer_subcircuit(devices: dict) -> Subcircuit:
    pair, mirror, tail = devices["translinear"], devices["mirror"], devices["tail"]

    # tail source and the pair in its own well, tied to the common source
    body = sized("Mtail", tail, "tail", "vbp", "vdd", "vdd")
    body += sized("M3", pair, "d3", "g1", "tail", "tail")
    body += sized("M4", pair, "iout", "g2", "tail", "tail")

    # output mirror subtracts I3 from I4
    body += sized("Mn3", mirror, "d3", "d3", "vss", "vss")
    body += sized("Mn4", mirror, "iout", "d3", "vss", "vss")
    return Subcircuit(name=CELL, ports=PORTS, devices=body)
