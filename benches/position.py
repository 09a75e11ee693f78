"""Figures of the position bench, from the table that its deck writes in SIGNOFF_DIR."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from schwerpunkt.benchtable import BenchError, read_table
from schwerpunkt.model import ideal
from schwerpunkt.spec import PositionSensorSpec


def position_figures(output, supply, ib: float) -> dict:
    """output and supply in A, one value for each input node in order."""
    output = np.asarray(output, dtype=float)
    nodes = len(output)
    if nodes < 3 or len(supply) != nodes:
        raise BenchError(f"{nodes} outputs and {len(supply)} supply currents cannot make a position sweep")
    k = np.arange(1, nodes + 1)

    # least-squares line
    slope, intercept = np.polyfit(k, output, 1)
    span = slope * (nodes - 1)
    if not span:
        raise BenchError("the output does not move with the input position")
    bow = output - (intercept + slope * k)

    # ideal ratio for a single spot
    error = output - np.array([ideal(nodes, node, ib) for node in k])

    return {
        "nl_rms_pct": 100 * math.sqrt(np.mean(bow ** 2)) / abs(span),
        "nl_peak_pct": 100 * np.max(np.abs(bow)) / abs(span),
        "transfer_rms_pct": 100 * math.sqrt(np.mean(error ** 2)) / (2 * ib),
        "transfer_peak_pct": 100 * np.max(np.abs(error)) / (2 * ib),
        "idd_ua": 1e6 * max(supply),
        "span_na": 1e9 * span,
    }


def main() -> int:
    spec = PositionSensorSpec()
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise BenchError("SIGNOFF_DIR is not set")
        keys = [str(node) for node in range(1, spec.nodes + 1)]
        rows = read_table(Path(folder) / "position.txt", ["position", "io", "idd"], keys)
        figures = position_figures([rows[key][0] for key in keys], [rows[key][1] for key in keys], spec.ib)
    except BenchError as error:
        print(f"position: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
