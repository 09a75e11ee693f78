"""Sizing of the whole position sensor, block by block."""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from ..characterise import CharacteriseError, read_corners, thermal_voltage
from ..kit import NMOS, PMOS, KitError, load_kit, load_pelgrom
from ..spec import PositionSensorSpec
from ..tables import TableError, Tables
from .bias import size_bias
from .chain import chain_gate_current, check_chain_gate_current, size_chain
from .conveyor import check_injection, size_amplifier, size_mc
from .normalizer import size_normalizer
from .rules import SQRT2, Context, Design, SizedDevice, SizingError, drain_width, injection, mismatch_area, shape


@dataclass(frozen=True)
class Sizing:
    devices: dict
    checks: list
    offset: dict
    chain_gate_current: float = 0.0

    def unmet(self) -> list:
        return [check for check in self.checks if not check.met]


class Engine(Context):
    def size(self) -> Sizing:
        devices = {}
        devices.update(size_chain(self))
        devices.update(size_mc(self))
        normalizer = size_normalizer(self, devices["mc"])
        devices["translinear"] = normalizer["translinear"]
        devices["mirror"] = normalizer["mirror"]
        devices["tail"] = normalizer["tail"]
        devices.update(size_bias(self))
        devices.update(size_amplifier(self))
        self.injection_vgs, self.injection_vgd = check_injection(self, devices)
        check_chain_gate_current(self, devices["chain"])

        # end sink: a pMOS at zero drive that tracks the leakage into the end node
        devices["sink"] = self.sink(devices)

        offset = self.offset(devices)
        self.check("offset three sigma", 3 * offset["total"], self.design.budget.target_3sigma, "%")
        # gate current of the whole chain at tt with the chain device at its own VGS, for the operating-point check
        chain = devices["chain"]
        gate_tt = chain_gate_current(self, chain, "tt", chain.vgs)
        return Sizing(devices=devices, checks=list(self.checks), offset=offset, chain_gate_current=gate_tt)

    def leakage_into_end(self, devices: dict, corner: str, sink_width: float) -> float:
        """Junctions of the chain's end diffusion, of Mc and of the sink's source,
        and the gate current of the amplifier input, all into one end node."""
        table = self.table(PMOS, corner)
        mc = devices["mc"]
        width = devices["chain"].w + drain_width(mc.finger_w, mc.fingers) + sink_width
        amp = devices["amp_input"]
        gate = injection(self.tables.gate(NMOS, self.corners[corner]), amp.area,
                         self.injection_vgs, self.injection_vgd)
        return table.junction_per_um * width + gate

    def idle(self, devices: dict, corner: str) -> float:
        mc = devices["mc"]
        return (mc.w / mc.l) * self.table(PMOS, corner, mc.w, mc.l).channel(-self.design.vmc_drop)

    def sink(self, devices: dict) -> SizedDevice:
        """A pMOS held at zero drive, so that its current tracks the leakage
        over process and temperature. At ff_hot it must exceed the leakage by
        the floor margin over the idle Mc."""
        design = self.design
        hot = self.table(PMOS, "ff_hot")
        w = 0.0
        for _ in range(20):
            leakage = self.leakage_into_end(devices, "ff_hot", w)
            needed = leakage + design.floor_ratio * self.idle(devices, "ff_hot")
            squares = needed / hot.channel(0.0)
            sigma = self.share("sink") / 100 * self.spec.input_min / (SQRT2 * needed / (hot.slope * hot.ut))
            area = mismatch_area(self.pelgrom[PMOS].a_vt, sigma)
            w, l = shape(area, squares)
        sized = self.device("sink", PMOS, w, l, None, "leakage at ff_hot, mismatch", drive=0.0)
        for name in self.corners:
            current = (sized.w / sized.l) * self.table(PMOS, name).channel(0.0)
            net = current - self.leakage_into_end(devices, name, sized.w)
            self.check(f"sink over leakage and idle Mc at {name}", net, self.idle(devices, name), "A", "min")
            self.check(f"sink excess at {name}", net, self.smallest_end_current / design.floor_ratio, "A")
        return sized

    def offset(self, devices: dict) -> dict:
        """Sigma of each contributor in percent of span, from the sizes as drawn."""
        spec, u = self.spec, self.u_cold
        amp, load = devices["amp_input"], devices["amp_load"]
        conveyor = math.sqrt(2 * amp.sigma_vt ** 2 +
                             2 * (load.sigma_vt * self.design.strong_gm_over_id / amp.gm_over_id) ** 2)
        mirror = devices["mirror"]
        spread = math.hypot(mirror.gm_over_id * mirror.sigma_vt,
                            self.pelgrom[NMOS].a_beta / math.sqrt(mirror.area))
        hot = self.table(PMOS, "ff_hot")
        sink = devices["sink"]
        sink_hot = (sink.w / sink.l) * hot.channel(0.0)
        values = {
            "amplifier": 100 * spec.alpha / spec.chain_devices * SQRT2 * conveyor / thermal_voltage(0.0),
            "chain": 100 * self.chain_split * devices["chain"].sigma_vt / u,
            "mc": 100 * SQRT2 * devices["mc"].sigma_vt / (4 * u),
            "translinear": 100 * SQRT2 * devices["translinear"].sigma_vt / (4 * u),
            "mirror": 100 * SQRT2 / 4 * spread,
            "sink": 100 * SQRT2 * sink_hot * sink.sigma_vt / (hot.slope * hot.ut) / spec.input_min,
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
