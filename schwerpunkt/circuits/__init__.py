"""Topologies of the position sensor, built from the sized devices."""

from __future__ import annotations

from ..netlist import Device


def sized(name: str, device, drain: str, gate: str, source: str, bulk: str) -> list:
    """A sized device as drawn: series segments, each with all its fingers.
    Inner nodes of a stack are named after the device."""
    nodes = [drain] + [f"{name}_s{index}" for index in range(1, device.series)] + [source]
    return [Device(name=name if device.series == 1 else f"{name}_{index}", model=device.model, drain=nodes[index],
                   gate=gate, source=nodes[index + 1], bulk=bulk, w=device.finger_w * device.fingers,
                   l=device.segment_l, ng=device.fingers)
            for index in range(device.series)]
