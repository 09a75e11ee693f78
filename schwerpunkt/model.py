"""Numpy model of the position sensor, kept apart from the sizing code.

Each chain device in weak inversion, with its gate on vg and its bulk on the
well at vx, passes I_dev (exp((v_d - vx) / UT) - exp((v_s - vx) / UT)), so the
chain is a linear network in p = exp((v - vx) / UT). The conveyors hold both
ends at p = 1, the replica sets I_dev to alpha times the total input, and the
normalizer gives Ib (I2 - I1) / (I2 + I1)."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Solution:
    first: float
    last: float
    output: float
    voltages: np.ndarray


def solve(inputs, alpha: float, ib: float, ut: float, vx: float = 0.7) -> Solution:
    """Input currents sunk from nodes 1 to N (A), in order."""
    currents = np.asarray(inputs, dtype=float)
    nodes = currents.size
    if nodes < 3:
        raise ModelError("the chain needs at least three nodes")
    if not np.all(np.isfinite(currents)) or np.any(currents < 0) or currents.sum() <= 0:
        raise ModelError("inputs must be finite, none negative, and not all zero")
    if alpha <= 0 or ib <= 0 or ut <= 0:
        raise ModelError("alpha, Ib and UT must be positive")
    device = alpha * currents.sum()

    # inner nodes: what flows in from both neighbours leaves through the input, ends at p = 1
    inner = nodes - 2
    matrix = np.zeros((inner, inner))
    right = currents[1:-1] / device
    for row in range(inner):
        matrix[row, row] = -2.0
        if row > 0:
            matrix[row, row - 1] = 1.0
        if row < inner - 1:
            matrix[row, row + 1] = 1.0
    right[0] -= 1.0
    right[-1] -= 1.0
    pseudo = np.concatenate(([1.0], np.linalg.solve(matrix, right), [1.0]))
    if np.any(pseudo <= 0):
        raise ModelError(f"alpha = {alpha} is too small for this input: the chain cannot carry it")

    # each end supplies its own node's input and what flows into the chain
    first = currents[0] + device * (1.0 - pseudo[1])
    last = currents[-1] + device * (1.0 - pseudo[-2])
    output = ib * (last - first) / (first + last)
    return Solution(first=first, last=last, output=output, voltages=vx + ut * np.log(pseudo))


def spot(nodes: int, node: int, current: float) -> np.ndarray:
    """The whole input on one node, counted from 1."""
    if not 1 <= node <= nodes:
        raise ModelError(f"node {node} is not one of 1 to {nodes}")
    inputs = np.zeros(nodes)
    inputs[node - 1] = current
    return inputs


def thermal_voltage(temp_c: float) -> float:
    return 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19


def ideal(nodes: int, node: int, ib: float) -> float:
    """Ib (I2 - I1) / (I2 + I1) for a spot, from the split of the chain lengths."""
    return ib * (2 * node - nodes - 1) / (nodes - 1)
