#!/usr/bin/env python3
"""End-sink gain error of the normalizer against the position rows."""
import numpy as np

NODES = 20
BIAS = 100e-9
node = np.arange(1, NODES + 1)
ideal = BIAS * (2 * node - 21) / (NODES - 1)


def output(total, sink):
    """Io for the whole input on each node, with an ideal chain and sink current on both ends."""
    right = total * (node - 1) / (NODES - 1)
    left = total * (NODES - node) / (NODES - 1)
    return BIAS * (right - left) / (left + right + 2 * sink)


def line_figures(current):
    slope, intercept = np.polyfit(node, current, 1)
    line = slope * node + intercept
    span = line[-1] - line[0]
    residual = current - line
    return (100 * np.sqrt(np.mean(residual**2)) / span,
            100 * np.max(np.abs(residual)) / span,
            span)


def ideal_figures(current):
    error = current - ideal
    return (100 * np.sqrt(np.mean(error**2)) / (2 * BIAS),
            100 * np.max(np.abs(error)) / (2 * BIAS))


print(f"{'sink_pA':>8}{'input_nA':>9}{'Io20_nA':>9}{'nl_rms_pct':>11}{'nl_peak_pct':>12}"
      f"{'span_nA':>9}{'err_rms_pct':>12}{'err_peak_pct':>13}")
for sink in (60e-12, 15e-12, 0.0):
    for total in (1e-9, 3e-9, 10e-9):
        current = output(total, sink)
        nl_rms, nl_peak, span = line_figures(current)
        error_rms, error_peak = ideal_figures(current)
        print(f"{sink * 1e12:>8.0f}{total * 1e9:>9.0f}{current[-1] * 1e9:>9.2f}{nl_rms:>11.2f}"
              f"{nl_peak:>12.2f}{span * 1e9:>9.1f}{error_rms:>12.2f}{error_peak:>13.2f}")

# largest sink per end that meets 1 % r.m.s. and 3 % peak against the ideal at 1 nA
rms_shape = np.sqrt(np.mean(((2 * node - 21) / (NODES - 1)) ** 2))
for name, limit, shape in (("rms", 0.01, rms_shape), ("peak", 0.03, 1.0)):
    fraction = 2 * limit / shape
    print(f"largest sink for {name} at 1 nA: {1e12 * 1e-9 * fraction / (1 - fraction) / 2:.1f} pA")
