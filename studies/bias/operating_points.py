#!/usr/bin/env python3
# Operating points of psd_bias with ideal loads at tt 27 C, ss 0 C and ff 85 C
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from schwerpunkt.characterise import read_corners, run_deck  # noqa: E402
from schwerpunkt.kit import kit_root, load_kit, load_pelgrom  # noqa: E402
from schwerpunkt.sizing import Engine  # noqa: E402
from schwerpunkt.sizing.bias import size_bias  # noqa: E402
from schwerpunkt.spec import PositionSensorSpec  # noqa: E402
from schwerpunkt.tables import Tables  # noqa: E402
from tests.test_bias import POINTS, alpha, bench, read_points  # noqa: E402

RUNS = Path("/tmp/bias/study")


def main():
    engine = Engine(PositionSensorSpec(), Tables(ROOT / "data"), load_pelgrom(load_kit("ihp-sg13g2")),
                    read_corners(ROOT / "signoff/psd.limits.toml"))
    devices = dict(engine.size().devices)
    devices.update(size_bias(engine, devices))
    print("| Corner | Mc1 + Mc2 (nA) | Extra vmc load (nA) | vx (V) | vdd - vmc (V) | Replica (nA) | alpha | "
          "vbn mirror (nA) | vbp mirror (nA) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for corner in ("tt", "ss_cold", "ff_hot"):
        folder = RUNS / corner
        run_deck(bench(engine, devices, corner), folder, kit_root("ihp-sg13g2"), 2, 1)
        for (_, load), point in zip(POINTS, read_points((folder / "ngspice.out").read_text())):
            ends = point["i(ve1)"] + point["i(ve2)"]
            print(f"| {corner} | {ends * 1e9:.2f} | {load * 1e9:.0f} | {point['v(vx)']:.4f} | "
                  f"{engine.spec.vdd - point['v(vmc)']:.4f} | {point['i(vrep)'] * 1e9:.1f} | {alpha(point):.3f} | "
                  f"{abs(point['i(vn)']) * 1e9:.1f} | {abs(point['i(vp)']) * 1e9:.1f} |")


if __name__ == "__main__":
    main()
