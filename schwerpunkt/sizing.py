"""Device sizing of the position sensor from gm/ID tables and Pelgrom's law."""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .characterise import END_VOLTAGE, CharacteriseError, read_corners, thermal_voltage
from .kit import NMOS, PMOS, KitError, Pelgrom, load_kit, load_pelgrom
from .layout.primitives import MAX_FINGER_UM
from .spec import PositionSensorSpec
from .tables import TableError, Tables

GRID_UM = 0.005
LONG = 10.0
CHAIN_LENGTH = 4.0
MC_LENGTH = 30.0
SQRT2 = math.sqrt(2.0)


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Budget:
    """Sigma of each offset contributor, in percent of the output span."""

    amplifier: float = 0.38
    chain: float = 0.18
    mc: float = 0.18
    translinear: float = 0.13
    mirror: float = 0.12
    sink: float = 0.10
    target_3sigma: float = 1.5

    def total(self) -> float:
        return math.sqrt(sum(value ** 2 for value in (self.amplifier, self.chain, self.mc, self.translinear,
                                                      self.mirror, self.sink)))


@dataclass(frozen=True)
class Design:
    """Choices of the design that the rules start from."""

    vx: float = END_VOLTAGE
    vmc_drop: float = 0.2
    weak_fraction: float = 0.85
    floor_ratio: float = 3.0
    tail_saturation_ut: float = 4.0
    amplifier_tail: float = 200e-9
    strong_gm_over_id: float = 8.0
    load_share: float = 0.25
    amplifier_squares: float = 40.0
    budget: Budget = field(default_factory=Budget)


@dataclass(frozen=True)
class SizedDevice:
    name: str
    model: str
    w: float
    l: float
    fingers: int
    series: int
    current: float
    gm_over_id: float
    vgs: float
    sigma_vt: float
    rule: str
    body: bool = False
    fixed_drive: bool = False

    @property
    def finger_w(self) -> float:
        return self.w / self.fingers

    @property
    def segment_l(self) -> float:
        return self.l / self.series

    @property
    def area(self) -> float:
        return self.w * self.l


@dataclass(frozen=True)
class Check:
    name: str
    value: float
    limit: float
    unit: str
    kind: str

    @property
    def met(self) -> bool:
        return self.value <= self.limit if self.kind == "max" else self.value >= self.limit


@dataclass(frozen=True)
class Sizing:
    devices: dict
    checks: list
    offset: dict
    chain_gate_current: float = 0.0

    def unmet(self) -> list:
        return [check for check in self.checks if not check.met]


# rules, each a small function of the tables

def snap(value: float) -> float:
    return round(round(value / GRID_UM) * GRID_UM, 6)


def split(total: float) -> tuple:
    """Number of pieces of at most 10 um, and the piece size, rounded up to the grid."""
    count = max(1, math.ceil(total / MAX_FINGER_UM - 1e-9))
    return count, snap_up(total / count)


def drain_width(finger_w: float, fingers: int) -> float:
    """Width of the drain diffusions: neighbouring fingers share one."""
    return finger_w * math.ceil(fingers / 2)


def mismatch_area(a_vt: float, sigma_vt: float) -> float:
    if sigma_vt <= 0:
        raise SizingError("a mismatch limit must be positive")
    return (a_vt / sigma_vt) ** 2


def inversion_squares(table, current: float, fraction: float) -> float:
    """Least W/L that keeps gm/ID at the largest current within the fraction of its peak."""
    return current / table.weak_limit(fraction)


def floor_squares(table, drive: float, smallest: float, ratio: float) -> float:
    """Greatest W/L whose channel current at the idle drive is a ratio below the smallest current."""
    return smallest / ratio / table.channel(drive)


def headroom_ratio(ib: float, smallest_input: float, room: float, slope_ut: float) -> float:
    """Least W/L of the translinear pair over Mc's: the tail sits nUT ln((Ib/S3)/(Imin/Sc))
    above the Mc rail, and it must stay within the room left under vdd."""
    return (ib / smallest_input) * math.exp(-room / slope_ut)


def injection(gate_table, area_um2: float, vgs: float, vgd: float) -> float:
    """Gate current, half of the area at the source voltage, half at the drain voltage."""
    return area_um2 * 0.5 * (gate_table.current(vgs) + gate_table.current(vgd))


def pick_worst(values: dict, largest: bool = True) -> tuple:
    """The key and value of the largest (or least) value."""
    if not values:
        raise SizingError("nothing to pick from")
    key = (max if largest else min)(values, key=values.get)
    return key, values[key]


def snap_up(value: float) -> float:
    return round(math.ceil(value / GRID_UM - 1e-6) * GRID_UM, 6)


def shape(area: float, squares: float) -> tuple:
    """W and L in um from a gate area and a W/L, rounded up to the grid."""
    return snap_up(math.sqrt(area * squares)), snap_up(math.sqrt(area / squares))


# the sensor

class Engine:
    def __init__(self, spec: PositionSensorSpec, tables: Tables, pelgrom: dict, corners: list,
                 design: Design | None = None):
        self.spec = spec
        self.tables = tables
        self.pelgrom = pelgrom
        self.corners = {corner.name: corner for corner in corners}
        self.design = design or Design()
        self.checks = []
        for name in ("tt", "ss_cold", "ff_hot"):
            if name not in self.corners:
                raise SizingError(f"the corners lack {name}")

    def table(self, device: str, corner: str, width: float = LONG, length: float = LONG, body: bool = False):
        return self.tables.device(device, self.corners[corner], width, length, body)

    def check(self, name: str, value: float, limit: float, unit: str, kind: str = "max") -> None:
        self.checks.append(Check(name=name, value=value, limit=limit, unit=unit, kind=kind))

    @property
    def u_cold(self) -> float:
        """The smallest n UT over the cold corners, where a VT step is worth most."""
        values = {name: self.table(device, name).slope * thermal_voltage(corner.temp)
                  for name, corner in self.corners.items() if corner.temp <= 0 for device in (NMOS, PMOS)}
        return pick_worst(values, largest=False)[1]

    @property
    def chain_split(self) -> float:
        """Offset of the split input per unit of sigma(VT) / U from the chain's own
        devices: sqrt(N - 2) / (2 (N - 1)) for N nodes, sqrt(18) / 38 for 20."""
        nodes = self.spec.nodes
        return math.sqrt(nodes - 2) / (2 * (nodes - 1))

    @property
    def smallest_end_current(self) -> float:
        return self.spec.input_min / self.spec.chain_devices

    def device(self, name: str, model: str, w: float, l: float, current: float | None, rule: str,
               drive: float | None = None, body: bool = False) -> SizedDevice:
        """A device at its current at tt, 27 C, or at a fixed drive when current is None."""
        fingers, finger_w = split(w)
        series, segment_l = split(l)
        table = self.table(model, "tt", finger_w * fingers, segment_l * series, body)
        squares = (finger_w * fingers) / (segment_l * series)
        if current is None:
            current = squares * table.channel(drive) + drain_width(finger_w, fingers) * table.junction_per_um
        per_square = current / squares
        coefficient: Pelgrom = self.pelgrom[model]
        return SizedDevice(name=name, model=model, w=snap(finger_w * fingers), l=snap(segment_l * series),
                           fingers=fingers, series=series, current=current,
                           gm_over_id=table.gm_over_id_at(per_square), vgs=table.drive_at(per_square),
                           sigma_vt=coefficient.a_vt / math.sqrt(finger_w * fingers * segment_l * series),
                           rule=rule, body=body, fixed_drive=drive is not None)

    def share(self, name: str) -> float:
        """A contributor's share, scaled so that the whole budget meets the target exactly."""
        budget = self.design.budget
        return getattr(budget, name) * budget.target_3sigma / (3 * budget.total())

    def pair_sigma_limit(self, share: float) -> float:
        """Per-device sigma(VT) of a log pair whose difference moves the output by dVT / (4U)."""
        return share / 100 * 4 * self.u_cold / SQRT2

    def size(self) -> Sizing:
        spec, design, budget = self.spec, self.design, self.design.budget
        largest_end = spec.input_max
        dev_current = spec.alpha * spec.input_max
        devices = {}

        # chain and replica: mismatch sets the area, the replica's weak inversion the W/L
        chain_sigma = self.share("chain") / 100 * self.u_cold / self.chain_split
        chain_area = mismatch_area(self.pelgrom[PMOS].a_vt, chain_sigma)
        chain_squares = inversion_squares(self.table(PMOS, "ss_cold", LONG, CHAIN_LENGTH, True), dev_current,
                                          design.weak_fraction)
        w, l = shape(chain_area, chain_squares)
        if spec.chain is not None:
            w, l = spec.chain.w, spec.chain.l
        if w > MAX_FINGER_UM or l > MAX_FINGER_UM:
            raise SizingError(f"a chain device of {w} by {l} um does not fit one finger")
        devices["chain"] = self.device("chain", PMOS, w, l, dev_current, "mismatch (area), inversion of the replica",
                                       body=True)
        devices["replica"] = self.device("replica", PMOS, w, l, dev_current, "copy of a chain device", body=True)

        # Mc: weak inversion at the largest end current, floor at the idle drive
        mc_area = mismatch_area(self.pelgrom[PMOS].a_vt, self.pair_sigma_limit(self.share("mc")))
        mc_least = inversion_squares(self.table(PMOS, "ss_cold", LONG, MC_LENGTH), largest_end,
                                     design.weak_fraction)
        mc_most = floor_squares(self.table(PMOS, "ff_hot", LONG, MC_LENGTH), -design.vmc_drop,
                                self.smallest_end_current,
                                design.floor_ratio)
        self.check("mc squares within floor", mc_least, mc_most, "", "max")
        w, l = shape(mc_area, mc_least)
        devices["mc"] = self.device("mc", PMOS, w, l, largest_end, "mismatch, inversion, floor")

        # copies of Mc feed the replica with alpha times the end current; their
        # mismatch only moves alpha, so one segment of Mc's length is enough
        segment = devices["mc"].segment_l
        devices["copy"] = self.device("copy", PMOS, snap_up(spec.alpha * mc_least * segment), segment,
                                      spec.alpha * largest_end, "alpha times the W/L of Mc")

        # translinear pair
        hot = self.table(PMOS, "ff_hot")
        room = design.vmc_drop - design.tail_saturation_ut * hot.ut
        ratio = headroom_ratio(spec.ib, spec.input_min, room, hot.slope * hot.ut)
        mc_squares = devices["mc"].w / devices["mc"].l
        pair_least = max(inversion_squares(self.table(PMOS, "ss_cold"), spec.ib, design.weak_fraction),
                         ratio * mc_squares)
        pair_area = mismatch_area(self.pelgrom[PMOS].a_vt, self.pair_sigma_limit(self.share("translinear")))
        w, l = shape(pair_area, pair_least)
        devices["translinear"] = self.device("translinear", PMOS, w, l, spec.ib / 2,
                                             "mismatch, inversion at Ib, headroom over Mc")

        # output mirror, the tail source and the bias mirrors in strong inversion
        devices["mirror"] = self.strong("mirror", NMOS, spec.ib / 2, self.mirror_area(NMOS, self.share("mirror")))
        devices["tail"] = self.strong("tail", PMOS, spec.ib, self.mirror_area(PMOS, self.share("mirror")))
        devices["bias"] = self.strong("bias", NMOS, spec.iref, self.mirror_area(NMOS, self.share("mirror")))

        # conveyor amplifier: input pair near zero VGS, loads in strong inversion
        conveyor_sigma = (self.share("amplifier") / 100 * spec.chain_devices * thermal_voltage(0.0) /
                          (spec.alpha * SQRT2))
        input_sigma = conveyor_sigma * math.sqrt(1 - design.load_share) / SQRT2
        input_area = mismatch_area(self.pelgrom[NMOS].a_vt, input_sigma)
        w, l = shape(input_area, design.amplifier_squares)
        devices["amp_input"] = self.device("amp_input", NMOS, w, l, design.amplifier_tail / 2,
                                           "mismatch of the end voltage")
        load_sigma = (conveyor_sigma * math.sqrt(design.load_share) / SQRT2 *
                      devices["amp_input"].gm_over_id / design.strong_gm_over_id)
        devices["amp_load"] = self.strong("amp_load", PMOS, design.amplifier_tail / 2,
                                          mismatch_area(self.pelgrom[PMOS].a_vt, load_sigma))
        devices["amp_tail"] = self.strong("amp_tail", NMOS, design.amplifier_tail,
                                          self.mirror_area(NMOS, self.share("mirror")))

        # injection of the input pair into the end node, ff at 85 C
        source = self.corners["ff_hot"]
        amp = devices["amp_input"]
        vgs = self.table(NMOS, "ff_hot").drive_at(amp.current / (amp.w / amp.l))
        vgd = design.vx - (spec.vdd - self.table(PMOS, "ff_hot").drive_at(
            devices["amp_load"].current / (devices["amp_load"].w / devices["amp_load"].l)))
        injected = injection(self.tables.gate(NMOS, source), amp.area, vgs, vgd)
        self.check("amplifier injection at ff_hot", injected, self.smallest_end_current / design.floor_ratio, "A")
        self.injection_vgs, self.injection_vgd = vgs, vgd

        # chain gates draw current out of the nodes when vg sits far below them;
        # the worst case is the smallest input, where it counts most
        chain = devices["chain"]
        least_dev = spec.alpha * spec.input_min
        for name in self.corners:
            table = self.table(PMOS, name, chain.w, chain.l, True)
            vsg = table.drive_at(least_dev / (chain.w / chain.l))
            drawn = self.chain_gate_current(chain, name, vsg)
            self.check(f"chain gate current at {name}, smallest input", drawn,
                       self.smallest_end_current / design.floor_ratio, "A")

        # end sink: a pMOS at zero drive that tracks the leakage into the end node
        devices["sink"] = self.sink(devices)

        offset = self.offset(devices)
        self.check("offset three sigma", 3 * offset["total"], budget.target_3sigma, "%")
        # gate current of the whole chain at tt with the chain device at its own VGS, for the operating-point check
        gate_tt = self.chain_gate_current(chain, "tt", chain.vgs)
        return Sizing(devices=devices, checks=list(self.checks), offset=offset, chain_gate_current=gate_tt)

    def chain_gate_current(self, chain: SizedDevice, corner: str, vsg: float) -> float:
        return self.spec.chain_devices * chain.area * self.tables.gate(PMOS, self.corners[corner]).current(vsg)

    def mirror_area(self, model: str, share: float) -> float:
        """Area of a mirror device at the design's gm/ID whose error stays within the share."""
        coefficient = self.pelgrom[model]
        spread = math.hypot(self.design.strong_gm_over_id * coefficient.a_vt, coefficient.a_beta)
        return (100 * SQRT2 / 4 * spread / share) ** 2

    def strong(self, name: str, model: str, current: float, area: float) -> SizedDevice:
        # the table depends on the size it gives, so a few passes settle it
        w = l = LONG
        for _ in range(3):
            table = self.table(model, "tt", w, l)
            per_square = self.at_gm_over_id(table, self.design.strong_gm_over_id)
            w, l = shape(area, current / per_square)
        return self.device(name, model, w, l, current, f"strong inversion at gm/ID {self.design.strong_gm_over_id:g}")

    @staticmethod
    def at_gm_over_id(table, target: float) -> float:
        peak = table.peak_gm_over_id
        if target >= peak:
            raise SizingError(f"gm/ID of {target} is beyond the peak {peak:.1f} of {table.device}")
        return table.weak_limit(target / peak)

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


if __name__ == "__main__":
    sys.exit(main())
