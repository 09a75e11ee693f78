"""End conveyor psd_conveyor: Mc on vmc, driven by a two-stage amplifier that holds the end at vx."""

from __future__ import annotations

from ..netlist import Subcircuit
from . import sized

CELL = "psd_conveyor"
CANCEL_CELL = "psd_cancel_conveyor"
PORTS = ("end", "vx", "gate", "vmc", "vbn", "vdd", "vss")


def conveyor_subcircuit(devices: dict, cancel: bool = False) -> Subcircuit:
    amp = devices["cancel_amp_input" if cancel else "amp_input"]
    mc = devices["cancel_mc" if cancel else "mc"]
    load, second = devices["amp_load"], devices["amp_second"]

    # first stage; the second stage inverts, so the end node drives the mirror's output side
    body = sized("Mina", amp, "diode", "vx", "tail", "vss")
    body += sized("Minb", amp, "first", "end", "tail", "vss")
    body += sized("Mloada", load, "diode", "diode", "vdd", "vdd")
    body += sized("Mloadb", load, "first", "diode", "vdd", "vdd")
    body += sized("Mtail", devices["amp_tail"], "tail", "vbn", "vss", "vss")

    # second stage drives the gate of Mc
    body += sized("Msecond", second, "gate", "first", "vdd", "vdd")
    body += sized("Msink", devices["amp_sink"], "gate", "vbn", "vss", "vss")

    # output device in a well on its own source
    body += sized("Mc", mc, "end", "gate", "vmc", "vmc")
    return Subcircuit(name=CANCEL_CELL if cancel else CELL, ports=PORTS, devices=body)
