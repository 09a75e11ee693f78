"""Sizing of the whole position sensor, block by block."""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..characterise import CharacteriseError, read_corners, thermal_voltage
from ..kit import NMOS, KitError, load_kit, load_pelgrom
from ..spec import PositionSensorSpec
from ..tables import TableError, Tables
from .bias import size_bias
from .cancel import cancel_offset, size_cancel, size_cancel_amplifier
from .chain import size_chain
from .conveyor import amplifier_offset, check_amplifier, size_amplifier, size_mc
from .leakage import check_leakage
from .normalizer import size_normalizer
from .rules import SQRT2, Context, Design, SizingError


@dataclass(frozen=True)
class Sizing:
    devices: dict
    checks: list
    offset: dict
    leakage: dict = field(default_factory=dict)

    def unmet(self) -> list:
        return [check for check in self.checks if not check.met]


class Engine(Context):
    def size(self) -> Sizing:
        devices = {}
        devices.update(size_chain(self))
        devices.update(size_mc(self))
        devices.update(size_normalizer(self, devices["mc"]))
        devices.update(size_bias(self))
        devices.update(size_amplifier(self))
        check_amplifier(self, devices)
        devices.update(size_cancel(self, devices))
        devices.update(size_cancel_amplifier(self, devices))
        leakage = check_leakage(self, devices)
        offset = self.offset(devices)
        self.check("offset three sigma", 3 * offset["total"], self.design.budget.target_3sigma, "%")
        return Sizing(devices=devices, checks=list(self.checks), offset=offset, leakage=leakage)

    def offset(self, devices: dict) -> dict:
        """Sigma of each contributor in percent of span, from the sizes as drawn."""
        spec, u = self.spec, self.u_cold
        mirror = devices["mirror"]
        spread = math.hypot(mirror.gm_over_id * mirror.sigma_vt,
                            self.pelgrom[NMOS].a_beta / math.sqrt(mirror.area))
        values = {
            "amplifier": (100 * spec.alpha / spec.chain_devices * SQRT2 * amplifier_offset(self, devices) /
                          thermal_voltage(0.0)),
            "chain": 100 * self.chain_split * devices["chain"].sigma_vt / u,
            "mc": 100 * SQRT2 * devices["mc"].sigma_vt / (4 * u),
            "translinear": 100 * SQRT2 * devices["translinear"].sigma_vt / (4 * u),
            "mirror": 100 * SQRT2 / 4 * spread,
            "cancel": cancel_offset(self, devices),
        }
        values["total"] = math.sqrt(sum(value ** 2 for value in values.values()))
        return values


def size_sensor(spec: PositionSensorSpec, data: Path = Path("data"),
                limits: Path = Path("signoff/psd.limits.toml"), design: Design | None = None) -> Sizing:
    kit = load_kit(spec.kit)
    return Engine(spec, Tables(data), load_pelgrom(kit), read_corners(limits), design).size()


def report(sizing: Sizing, command: str) -> str:
    lines = ["Sizing report", "=============", "",
             f"Written by ``{command}`` from the characterisation tables in ``data/``.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Device", "     - Model", "     - W (um)", "     - L (um)", "     - Fingers",
             "     - Series", "     - Current (nA)", "     - gm/ID (1/V)", "     - VGS (V)",
             "     - sigma(VT) (mV)", "     - Rule"]
    for device in sizing.devices.values():
        lines += [f"   * - {device.name}", f"     - {device.model}", f"     - {device.w:g}",
                  f"     - {device.l:g}", f"     - {device.fingers}", f"     - {device.series}",
                  f"     - {device.current * 1e9:.3g}", f"     - {device.gm_over_id:.1f}",
                  f"     - {device.vgs:.3f}", f"     - {device.sigma_vt * 1e3:.3f}", f"     - {device.rule}"]
    lines += ["", "Offset budget, sigma in percent of span:", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - Contributor", "     - Sigma (%)"]
    for name, value in sizing.offset.items():
        lines += [f"   * - {name}", f"     - {value:.3f}"]
    lines += ["", "Checks:", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - Check", "     - Value", "     - Limit", "     - Met"]
    for check in sizing.checks:
        lines += [f"   * - {check.name}", f"     - {check.value:.4g} {check.unit}",
                  f"     - {check.kind} {check.limit:.4g} {check.unit}", f"     - {'yes' if check.met else 'no'}"]
    return "\n".join(lines) + "\n"


def main(argv: list | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m schwerpunkt.sizing")
    parser.add_argument("--data", type=Path, default=Path("data"))
    parser.add_argument("--limits", type=Path, default=Path("signoff/psd.limits.toml"))
    parser.add_argument("--report", type=Path, help="write the sizing report here")
    parser.add_argument("--strict", action="store_true", help="exit with 1 when a sizing check is unmet")
    arguments = parser.parse_args(argv)
    try:
        sizing = size_sensor(PositionSensorSpec(), arguments.data, arguments.limits)
    except (SizingError, TableError, KitError, CharacteriseError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    text = report(sizing, "make report")
    if arguments.report:
        arguments.report.parent.mkdir(parents=True, exist_ok=True)
        arguments.report.write_text(text)
    else:
        print(text)
    unmet = sizing.unmet()
    if unmet:
        print(f"sizing: {len(unmet)} of {len(sizing.checks)} checks unmet: "
              + ", ".join(check.name for check in unmet), file=sys.stderr)
    return 1 if unmet and arguments.strict else 0
