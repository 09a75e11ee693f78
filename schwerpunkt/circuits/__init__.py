"""Topologies of the position sensor, built from the sized devices."""

from __future__ import annotations

from ..netlist import Device


def sized(name: str, device, drain: str, gate: str, source: str, bulk: str) -> list:
    """A sized device as drawn: series segments, each with all its fingers,
    after a narrow drain segment where the device has one. Inner nodes of a
    stack are named after the device."""
    shapes = [(device.finger_w * device.fingers, device.segment_l, device.fingers)] * device.series
    if device.drain_w:
        shapes = [(device.drain_w, device.drain_l, 1)] + shapes
    count = len(shapes)
    nodes = [drain] + [f"{name}_s{index}" for index in range(1, count)] + [source]
    return [Device(name=name if count == 1 else f"{name}_{index}", model=device.model, drain=nodes[index],
                   gate=gate, source=nodes[index + 1], bulk=bulk, w=w, l=l, ng=fingers)
            for index, (w, l, fingers) in enumerate(shapes)]
