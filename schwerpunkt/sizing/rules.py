"""Sizing rules shared by every block, and the context that the blocks size in."""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from ..characterise import END_VOLTAGE, thermal_voltage
from ..kit import NMOS, PMOS, Pelgrom
from ..layout.primitives import MAX_FINGER_UM
from ..spec import PositionSensorSpec
from ..tables import Tables

GRID_UM = 0.005
LONG = 10.0
SQRT2 = math.sqrt(2.0)


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Budget:
    """Sigma of each offset contributor, in percent of the output span."""

    servo: float = 0.38
    chain: float = 0.21
    mc: float = 0.18
    translinear: float = 0.13
    mirror: float = 0.12
    cancel: float = 0.05
    target_3sigma: float = 1.5

    def total(self) -> float:
        return math.sqrt(sum(value ** 2 for value in (self.servo, self.chain, self.mc, self.translinear,
                                                      self.mirror, self.cancel)))


@dataclass(frozen=True)
class Design:
    """Choices of the design that the rules start from."""

    vx: float = END_VOLTAGE
    vmc_drop: float = 0.2
    weak_fraction: float = 0.85
    floor_ratio: float = 3.0
    diode_floor_ratio: float = 50.0
    leakage_limit: float = 20e-12
    idle_drive: float = 0.165
    narrow_width: float = 1.0
    strong_gm_over_id: float = 8.0
    tail_gm_over_id: float = 20.0
    saturation_ut: float = 4.0
    start_ratio: float = 1.0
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
    count: int = 1
    drain_w: float = 0.0
    drain_l: float = 0.0

    @property
    def finger_w(self) -> float:
        return self.w / self.fingers

    @property
    def segment_l(self) -> float:
        return self.l / self.series

    @property
    def area(self) -> float:
        return self.w * self.l

    @property
    def squares(self) -> float:
        """W/L of the whole device, a narrow drain segment included."""
        resistance = self.l / self.w + (self.drain_l / self.drain_w if self.drain_w else 0.0)
        return 1.0 / resistance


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


# rules, each a small function of the tables

def snap(value: float) -> float:
    return round(round(value / GRID_UM) * GRID_UM, 6)


def snap_up(value: float) -> float:
    return round(math.ceil(value / GRID_UM - 1e-6) * GRID_UM, 6)


def snap_down(value: float) -> float:
    return round(math.floor(value / GRID_UM + 1e-6) * GRID_UM, 6)


def split(total: float) -> tuple:
    """Number of pieces of at most 10 um, and the piece size, rounded up to the grid."""
    count = max(1, math.ceil(total / MAX_FINGER_UM - 1e-9))
    return count, snap_up(total / count)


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


def channel_drive(table, current_per_square: float) -> float:
    """Gate drive for a channel current per square. The table's junction floor
    is taken off first, and below ten times that floor the drive follows the
    weak-inversion slope down from the last point above it."""
    if current_per_square <= 0:
        raise SizingError("a channel current must be positive")
    floor = float(table.current.min())
    start = int(np.argmin(table.current))
    drives, channel = table.drive[start:], table.current[start:] - floor
    usable = channel > 10 * floor
    if not usable.any() or current_per_square > channel[usable][-1]:
        raise SizingError(f"{table.device} at {table.corner}: {current_per_square:.3g} A per square "
                          "lies beyond the table")
    first = int(np.argmax(usable))
    if current_per_square >= channel[first]:
        return float(np.interp(math.log(current_per_square), np.log(channel[first:]), drives[first:]))
    return float(drives[first] + table.slope * table.ut * math.log(current_per_square / channel[first]))


def overdrive(gm_over_id: float, slope: float, ut: float) -> float:
    """Drive beyond weak inversion, 2 / (gm/ID) less its weak-inversion value 2 n UT."""
    return max(0.0, 2.0 / gm_over_id - 2.0 * slope * ut)


def saturation_need(table, current_per_square: float, margin_ut: float = 4.0) -> float:
    """Least |VDS| that keeps a device saturated with a margin: the overdrive
    plus margin_ut thermal voltages, which is 4 UT in weak inversion."""
    return overdrive(table.gm_over_id_at(current_per_square), table.slope, table.ut) + margin_ut * table.ut


def pick_worst(values: dict, largest: bool = True) -> tuple:
    """The key and value of the largest (or least) value."""
    if not values:
        raise SizingError("nothing to pick from")
    key = (max if largest else min)(values, key=values.get)
    return key, values[key]


def shape(area: float, squares: float) -> tuple:
    """W and L in um from a gate area and a W/L, rounded up to the grid. A
    length that rounds just past one segment is held at one segment, with the
    width raised to keep the area, so that no stack comes of the rounding."""
    w, l = snap_up(math.sqrt(area * squares)), snap_up(math.sqrt(area / squares))
    if MAX_FINGER_UM < l <= 1.05 * MAX_FINGER_UM:
        w, l = snap_up(area / MAX_FINGER_UM), MAX_FINGER_UM
    return w, l


class Context:
    """Tables, corners and coefficients that every block sizes from, and the
    checks that the blocks report."""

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
    def vmc(self) -> float:
        return self.spec.vdd - self.design.vmc_drop

    @property
    def start_current(self) -> float:
        """The replica's minimum current, which the start-up path adds to
        alpha (I1 + I2) so that the vg loop has no state with the chain off."""
        return self.design.start_ratio * self.spec.input_min

    def replica_current(self, total: float) -> float:
        """Current of the replica, and so of each chain device, for a total input."""
        return self.spec.alpha * total + self.start_current

    @property
    def alpha_least(self) -> float:
        """Ratio of a chain device's current to the input at the least input,
        where the start-up current adds most to alpha."""
        return self.replica_current(self.spec.input_min) / self.spec.input_min

    @property
    def smallest_end_current(self) -> float:
        return self.spec.input_min / self.spec.chain_devices

    def device(self, name: str, model: str, w: float, l: float, current: float, rule: str,
               body: bool = False) -> SizedDevice:
        """A device at its current at tt, 27 C."""
        fingers, finger_w = split(w)
        series, segment_l = split(l)
        table = self.table(model, "tt", finger_w * fingers, segment_l * series, body)
        squares = (finger_w * fingers) / (segment_l * series)
        per_square = current / squares
        coefficient: Pelgrom = self.pelgrom[model]
        return SizedDevice(name=name, model=model, w=snap(finger_w * fingers), l=snap(segment_l * series),
                           fingers=fingers, series=series, current=current,
                           gm_over_id=table.gm_over_id_at(per_square), vgs=table.drive_at(per_square),
                           sigma_vt=coefficient.a_vt / math.sqrt(finger_w * fingers * segment_l * series),
                           rule=rule, body=body)

    def idle(self, name: str, model: str, w: float, l: float, rule: str) -> SizedDevice:
        """A device that carries no DC current, so no table point applies."""
        fingers, finger_w = split(w)
        series, segment_l = split(l)
        return SizedDevice(name=name, model=model, w=snap(finger_w * fingers), l=snap(segment_l * series),
                           fingers=fingers, series=series, current=0.0, gm_over_id=0.0, vgs=0.0,
                           sigma_vt=self.pelgrom[model].a_vt / math.sqrt(finger_w * fingers * segment_l * series),
                           rule=rule)

    def share(self, name: str) -> float:
        """A contributor's share, scaled so that the whole budget meets the target exactly."""
        budget = self.design.budget
        return getattr(budget, name) * budget.target_3sigma / (3 * budget.total())

    def pair_sigma_limit(self, share: float) -> float:
        """Per-device sigma(VT) of a log pair whose difference moves the output by dVT / (4U)."""
        return share / 100 * 4 * self.u_cold / SQRT2

    def mirror_area(self, model: str, share: float, gm_over_id: float | None = None) -> float:
        """Area of a mirror device at a gm/ID whose error stays within the share."""
        coefficient = self.pelgrom[model]
        spread = math.hypot((gm_over_id or self.design.strong_gm_over_id) * coefficient.a_vt, coefficient.a_beta)
        return (100 * SQRT2 / 4 * spread / share) ** 2

    def strong(self, name: str, model: str, current: float, area: float,
               gm_over_id: float | None = None) -> SizedDevice:
        target = gm_over_id or self.design.strong_gm_over_id
        # the table depends on the size it gives, so a few passes settle it
        w = l = LONG
        for _ in range(3):
            table = self.table(model, "tt", w, l)
            per_square = self.at_gm_over_id(table, target)
            w, l = shape(area, current / per_square)
        region = "strong" if target < 10 else "moderate"
        return self.device(name, model, w, l, current, f"{region} inversion at gm/ID {target:g}")

    @staticmethod
    def at_gm_over_id(table, target: float) -> float:
        peak = table.peak_gm_over_id
        if target >= peak:
            raise SizingError(f"gm/ID of {target} is beyond the peak {peak:.1f} of {table.device}")
        return table.weak_limit(target / peak)
