"""Cancellation of the chain's gate tunneling, psd_cancel."""

from __future__ import annotations

from ..netlist import Device, Instance, Subcircuit
from . import sized
from .conveyor import CANCEL_CELL

CELL = "psd_cancel"
PORTS = ("vg", "vx", "well", "vmc", "vbn", "end1", "end2", "vdd", "vss")


def cancel_subcircuit(devices: dict) -> Subcircuit:
    dummy, copy = devices["dummy"], devices["cancel_copy"]

    # the chain's gate area with source and drain on dn
    body = [Device(name=f"Mdummy{index}", model=dummy.model, drain="dn", gate="vg", source="dn", bulk="well",
                   w=dummy.w, l=dummy.l) for index in range(1, dummy.count + 1)]

    # half copies of the dummy's Mc return its current to both ends
    body += sized("Mcopy1", copy, "end1", "gate", "vmc", "vmc")
    body += sized("Mcopy2", copy, "end2", "gate", "vmc", "vmc")
    conveyor = Instance(name="conveyor", cell=CANCEL_CELL, pins=("dn", "vx", "gate", "vmc", "vbn", "vdd", "vss"))
    return Subcircuit(name=CELL, ports=PORTS, devices=body, instances=[conveyor])
