"""The pMOS pseudo-resistor chain, psd_chain."""

from __future__ import annotations

from ..kit import PMOS
from ..netlist import Device, Subcircuit
from ..spec import PositionSensorSpec

CELL = "psd_chain"


def node(index: int) -> str:
    return f"in{index}"


def chain_ports(spec: PositionSensorSpec) -> tuple:
    return tuple(node(index) for index in range(1, spec.nodes + 1)) + ("vg", "vdd")


def chain_subcircuit(spec: PositionSensorSpec) -> Subcircuit:
    # one device between each pair of neighbouring nodes, all in one well
    devices = [
        Device(name=f"M{index}", model=PMOS, drain=node(index), gate="vg", source=node(index + 1),
               bulk="vdd", w=spec.chain.w, l=spec.chain.l)
        for index in range(1, spec.nodes)
    ]
    return Subcircuit(name=CELL, ports=chain_ports(spec), devices=devices)
