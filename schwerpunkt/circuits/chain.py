"""The pMOS pseudo-resistor chain, psd_chain, with the replica that sets its gate."""

from __future__ import annotations

from ..kit import PMOS
from ..netlist import Device, NetlistError, Subcircuit
from ..spec import PositionSensorSpec

CELL = "psd_chain"
REPLICA = "Mreplica"


def node(index: int) -> str:
    return f"in{index}"


def chain_ports(spec: PositionSensorSpec) -> tuple:
    return tuple(node(index) for index in range(1, spec.nodes + 1)) + ("vg", "vx", "well")


def chain_subcircuit(spec: PositionSensorSpec) -> Subcircuit:
    if spec.chain is None:
        raise NetlistError(f"{CELL}: the specification gives no chain size, so it must be sized first")
    size = {"model": PMOS, "bulk": "well", "w": spec.chain.w, "l": spec.chain.l}

    # one device between each pair of neighbouring nodes
    devices = [Device(name=f"M{index}", drain=node(index), gate="vg", source=node(index + 1), **size)
               for index in range(1, spec.nodes)]

    # diode-connected replica in the same well
    devices.append(Device(name=REPLICA, drain="vg", gate="vg", source="vx", **size))
    return Subcircuit(name=CELL, ports=chain_ports(spec), devices=devices)
