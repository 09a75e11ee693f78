#!/usr/bin/env python3
"""Settling figures from the wrdata files of vg_loop_step.sp."""
import sys
from pathlib import Path

import numpy as np

STEP_TIME = 1e-3
STEP_CHANGE = 0.1e-9


def swing(time, signal, start, stop):
    window = (time >= start) & (time <= stop)
    return signal[window].max() - signal[window].min()


folder = Path(sys.argv[1] if len(sys.argv) > 1 else ".")
print(f"{'cnode cvg':<11}{'drift_pct':>11}{'isum_min_nA':>12}{'isum_max_nA':>12}{'vg_min':>8}{'vg_max':>8}"
      f"{'pp_5_6ms_pct':>13}{'pp_10_11ms_pct':>15}{'io_pp_10_11ms_pct':>18}")
for cnode in ("1p", "50f"):
    for cvg in ("0", "2p", "15p", "30p"):
        data = np.loadtxt(folder / f"step_{cnode}_{cvg}", skiprows=1)
        time, isum, vg, position = data[:, 0], data[:, 1], data[:, 2], data[:, 4]
        after = time >= STEP_TIME

        # I1 + I2 in percent of its step, Io in percent of its span 2 Ib
        drift = 100 * swing(time, isum, 0, STEP_TIME * 0.99) / STEP_CHANGE
        early = 100 * swing(time, isum, 5e-3, 6e-3) / STEP_CHANGE
        late = 100 * swing(time, isum, 10e-3, 11e-3) / STEP_CHANGE
        output = 100 * swing(time, position, 10e-3, 11e-3) / 2
        print(f"{cnode + ' ' + cvg:<11}{drift:>11.3g}{isum[after].min() * 1e9:>12.4g}{isum[after].max() * 1e9:>12.4g}"
              f"{vg.min():>8.3f}{vg.max():>8.3f}{early:>13.3g}{late:>15.3g}{output:>18.3g}")
