"""Net leakage of the chain and both end nodes at the smallest input."""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from ..kit import NMOS, PMOS
from .cancel import cancel_delivered, cancel_spread
from .chain import replica_vsg
from .conveyor import idle_channel, mc_gate_voltage, ota_nodes, vsg
from .currents import gate_drawn, gate_into, junction_drawn
from .rules import Context, SizingError, pick_worst


@dataclass(frozen=True)
class Leakage:
    """Currents drawn out of the chain and end nodes, in A, signed: positive
    draws current that the conveyors must supply, negative gives current."""

    spot: int
    chain_gate: float
    chain_junction: float
    cancel: float
    ends: float
    idle: float
    spread: float

    @property
    def net(self) -> float:
        return self.chain_gate + self.chain_junction + self.cancel + self.ends + self.idle

    @property
    def worst(self) -> float:
        """The net current with the three-sigma terms added on its own side."""
        return abs(self.net) + self.spread


# the chain in its pseudo-voltage form

def node_voltages(nodes: int, spot: int, current: float, device_current: float, vx: float, ut: float) -> np.ndarray:
    """Node voltages for the whole input on one node, ideal ends at vx. With a
    common gate and the well at vx, each device passes device_current times the
    difference of exp(-(vx - v) / UT) at its two ends, so the chain is linear in
    that variable."""
    if not 1 <= spot <= nodes:
        raise SizingError(f"spot {spot} is not a node of the chain")
    first = current * (nodes - spot) / (nodes - 1)
    last = current - first
    index = np.arange(1, nodes + 1)
    pseudo = np.where(index <= spot, 1 - first * (index - 1) / device_current,
                      1 - last * (nodes - index) / device_current)
    if np.any(pseudo <= 0):
        raise SizingError(f"a chain device of {device_current:.3g} A cannot carry {current:.3g} A to node {spot}")
    return vx + ut * np.log(pseudo)


def chain_terms(context: Context, corner: str, devices: dict, spot: int, vg: float, device_current: float) -> tuple:
    """Tunneling drawn from the chain's nodes and the junction current that its
    diffusions take from the well, both at the nodes' real voltages."""
    spec, vx = context.spec, context.design.vx
    chain = devices["chain"]
    table = context.table(PMOS, corner, chain.w, chain.l)
    voltages = node_voltages(spec.nodes, spot, spec.input_min, device_current, vx, table.ut)
    gate = sum(sum(gate_drawn(context, PMOS, corner, chain, voltages[index + 1], voltages[index], vg))
               for index in range(spec.chain_devices))
    diffusions = [1] + [2] * (spec.nodes - 2) + [1]
    junction = sum(count * junction_drawn(context, corner, chain, vx - voltage, "s")
                   for count, voltage in zip(diffusions, voltages))
    return gate, junction


def end_terms(context: Context, corner: str, devices: dict, current: float | None) -> float:
    """Currents drawn from one end node: the OTA's and the servo's input gates, Mc's gate at
    its narrow drain segment, and the junctions of that segment and of the
    cancellation copy, whose wells sit at vmc. An idle end (current None) has
    Mc's gate at the pull-up's rail."""
    vx = context.design.vx
    mc, amp = devices["mc"], devices["ota_input"]
    nodes = ota_nodes(context, devices, corner)
    total = gate_into(context, NMOS, corner, amp, nodes["tail"], nodes["diode"], vx)

    # the servo's pMOS input, its source a VSG above the end and its drain on a diode load
    pair, load = devices["servo_pair"], devices["servo_load"]
    total += gate_into(context, PMOS, corner, pair, vx + vsg(context, corner, pair),
                       vsg(context, corner, load), vx)
    gate = mc_gate_voltage(context, corner, mc, current)
    total += gate_drawn(context, PMOS, corner, mc, context.vmc, vx, gate)[1]
    reverse = context.vmc - vx
    total += junction_drawn(context, corner, mc, reverse, "d")
    total += junction_drawn(context, corner, devices["cancel_copy"], reverse, "d")
    return total


def leakage_at(context: Context, corner: str, devices: dict, spot: int) -> Leakage:
    spec = context.spec
    chain = devices["chain"]
    table = context.table(PMOS, corner, chain.w, chain.l)
    vsg = replica_vsg(context, corner, chain, context.replica_current(spec.input_min))
    device_current = context.replica_current(spec.input_min) / (1 - math.exp(-vsg / table.ut))
    gate, junction = chain_terms(context, corner, devices, spot, context.design.vx - vsg, device_current)

    first = spec.input_min * (spec.nodes - spot) / (spec.nodes - 1)
    last = spec.input_min - first
    ends = 0.0
    idle = 0.0
    for current in (first, last):
        ends += end_terms(context, corner, devices, current if current > 0 else None)
        if current <= 0:
            idle -= idle_channel(context, corner, devices["mc"])
    return Leakage(spot=spot, chain_gate=gate, chain_junction=junction,
                   cancel=-cancel_delivered(context, corner, devices, vsg), ends=ends, idle=idle,
                   spread=cancel_spread(context, corner, devices, vsg))


# Mirrored positions (node k and node n + 1 - k) leak the same in exact
# arithmetic; values this close are one tie, which goes to the lower node, so
# that rounding on another machine does not change the report.
TIE = 1e-9


def worst_position(cases: dict) -> Leakage:
    """The position whose net leakage, with its spread, is largest; of tied
    positions the lowest node."""
    _, largest = pick_worst({spot: case.worst for spot, case in cases.items()})
    tied = [spot for spot, case in cases.items() if case.worst >= largest - TIE * abs(largest)]
    return cases[min(tied)]


def check_leakage(context: Context, devices: dict) -> dict:
    """The worst position at every corner, held to the design's limit."""
    worst = {}
    for corner in context.corners:
        cases = {spot: leakage_at(context, corner, devices, spot) for spot in range(1, context.spec.nodes + 1)}
        worst[corner] = worst_position(cases)
        context.check(f"net leakage at {corner}, worst position (node {worst[corner].spot})", worst[corner].worst,
                      context.design.leakage_limit, "A")
    return worst
