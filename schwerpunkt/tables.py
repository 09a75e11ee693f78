"""Characterisation tables of the unit devices, as the sizing engine reads them."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .characterise import (FAMILIES, GATE_SPLIT_COLUMNS, HEADER, JUNCTION_COLUMNS, Family, slope_factor,
                           thermal_voltage)

# diffusion geometry of the kit's MOS subcircuits, in um
DIFFUSION_END = 0.34
DIFFUSION_SHARED = 0.38
FINGER_MIN = 0.15


class TableError(RuntimeError):
    pass


def read_csv(path: Path, columns: list) -> np.ndarray:
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise TableError(f"table {path} is missing; run make data") from None
    if len(lines) < 2 or lines[0] != HEADER or lines[1].split(",") != columns:
        raise TableError(f"table {path} does not start with the generator's header and columns {columns}")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        try:
            values = [float(field) for field in line.split(",")]
        except ValueError:
            raise TableError(f"{path}:{number}: cannot read {line!r}") from None
        if len(values) != len(columns) or not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}:{number}: expected {len(columns)} finite numbers")
        rows.append(values)
    if len(rows) < 10:
        raise TableError(f"table {path} holds only {len(rows)} rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise TableError(f"table {path}: {columns[0]} does not rise from row to row")
    return data


@dataclass(frozen=True)
class DeviceTable:
    """One device type at one corner, in saturation (|VDS| = 0.6 V), per square."""

    device: str
    corner: str
    temp: float
    length: float
    width: float
    drive: np.ndarray
    current: np.ndarray
    gm_over_id: np.ndarray

    @property
    def ut(self) -> float:
        return thermal_voltage(self.temp)

    @property
    def squares(self) -> float:
        return self.width / self.length

    @property
    def junction_per_um(self) -> float:
        """Drain junction leakage per um of width at the table's drain voltage:
        the smallest current of the sweep, where the channel is cut off."""
        return float(self.current.min()) * self.squares / self.width

    @property
    def _rising(self) -> slice:
        start = int(np.argmin(self.current))
        return slice(start, None)

    @property
    def slope(self) -> float:
        return slope_factor(self.drive, self.current, self.temp)

    @property
    def peak_gm_over_id(self) -> float:
        return 1.0 / (self.ut * self.slope)

    def channel(self, drive: float) -> float:
        """Channel current per square; below zero drive it is extrapolated from
        zero drive with the weak-inversion slope, since the table there shows
        the junction only."""
        if drive >= 0:
            return float(np.interp(drive, self.drive, self.current))
        at_zero = float(np.interp(0.0, self.drive, self.current)) - self.current.min()
        if at_zero <= 0:
            raise TableError(f"{self.device} at {self.corner}: no channel current at zero drive")
        return at_zero * math.exp(drive / (self.slope * self.ut))

    def drive_at(self, current_per_square: float) -> float:
        part = self._rising
        currents, drives = self.current[part], self.drive[part]
        if not currents[0] < current_per_square <= currents[-1]:
            raise TableError(f"{self.device} at {self.corner}: {current_per_square:.3g} A per square "
                             f"lies outside the table ({currents[0]:.3g} to {currents[-1]:.3g})")
        return float(np.interp(math.log(current_per_square), np.log(currents), drives))

    def gm_over_id_at(self, current_per_square: float) -> float:
        return float(np.interp(self.drive_at(current_per_square), self.drive, self.gm_over_id))

    def weak_limit(self, fraction: float) -> float:
        """Largest current per square at which gm/ID is still the given fraction of its peak."""
        peak_index = int(np.argmax(np.where(self.current > 100 * self.current.min(), self.gm_over_id, -np.inf)))
        beyond = np.nonzero(self.gm_over_id[peak_index:] < fraction * self.peak_gm_over_id)[0]
        if beyond.size == 0:
            raise TableError(f"{self.device} at {self.corner}: gm/ID never falls to {fraction} of its peak")
        index = peak_index + int(beyond[0])
        low, high = index - 1, index
        target = fraction * self.peak_gm_over_id
        share = (self.gm_over_id[low] - target) / (self.gm_over_id[low] - self.gm_over_id[high])
        return float(math.exp(math.log(self.current[low]) + share *
                              (math.log(self.current[high]) - math.log(self.current[low]))))


@dataclass(frozen=True)
class GateTable:
    device: str
    corner: str
    drive: np.ndarray
    current_per_um2: np.ndarray

    def current(self, drive: float) -> float:
        if not self.drive[0] <= drive <= self.drive[-1]:
            raise TableError(f"gate drive {drive} V lies outside the {self.device} table")
        return float(np.interp(drive, self.drive, self.current_per_um2))


@dataclass(frozen=True)
class GateSplitTable:
    """Signed gate current (positive into the gate) in an area part per um2 and
    an edge part per um of width of one overlap edge, against the gate drive
    (VGS for nMOS, VSG for pMOS). The bulk sits as in the sensor: the nMOS at
    ground with its source 0.6 V higher, the pMOS well at its source."""

    device: str
    corner: str
    drive: np.ndarray
    area_per_um2: np.ndarray
    edge_per_um: np.ndarray

    def _at(self, values: np.ndarray, drive: float) -> float:
        if not self.drive[0] <= drive <= self.drive[-1]:
            raise TableError(f"gate drive {drive} V lies outside the {self.device} table at {self.corner} "
                             f"({self.drive[0]:g} to {self.drive[-1]:g} V)")
        return float(np.interp(drive, self.drive, values))

    def area(self, drive: float) -> float:
        return self._at(self.area_per_um2, drive)

    def edge(self, drive: float) -> float:
        return self._at(self.edge_per_um, drive)

    def current(self, width: float, length: float, source_drive: float, drain_drive: float) -> float:
        """Gate current in A of one device (W and L in um), with the drive taken at
        the source and at the drain (VGS and VGD for nMOS, VSG and VDG for pMOS).
        Half of the channel is taken at each drive. A saturated input device
        (gate 0.7 V, source 0.58 V, drain 0.88 V) then comes within 3 % of
        ngspice at four corners, where the channel at the mean drive got the
        sign wrong at tt."""
        if width <= 0 or length <= 0:
            raise TableError(f"no gate current for W = {width} um, L = {length} um")
        return (width * length * (self.area(source_drive) + self.area(drain_drive)) / 2 +
                width * self.edge(source_drive) + width * self.edge(drain_drive))


def diffusion_geometry(width: float, fingers: int) -> tuple:
    """Source and drain area (um2) and perimeter (um), (as, ad, ps, pd), that
    the kit's subcircuit gives a device of total width W (um) drawn with as = 0.
    An even finger count puts the drain in the shared inner diffusions."""
    if width <= 0 or int(fingers) != fingers or fingers < 1:
        raise TableError(f"no diffusion geometry for W = {width} um with {fingers} fingers")
    finger = max(width / fingers, FINGER_MIN)
    if fingers % 2:
        inner = (fingers - 1) / 2
        area = finger * (DIFFUSION_END + inner * DIFFUSION_SHARED)
        perimeter = 2 * (finger * (inner + 1) + DIFFUSION_END + inner * DIFFUSION_SHARED)
        return area, area, perimeter, perimeter
    inner = (fingers - 2) / 2
    source_area = finger * (2 * DIFFUSION_END + inner * DIFFUSION_SHARED)
    drain_area = finger * DIFFUSION_SHARED / 2 * fingers
    source_perimeter = 2 * (finger * (2 + inner) + 2 * DIFFUSION_END + inner * DIFFUSION_SHARED)
    drain_perimeter = (finger + DIFFUSION_SHARED) * fingers
    return source_area, drain_area, source_perimeter, drain_perimeter


@dataclass(frozen=True)
class JunctionTable:
    """Signed leakage of a p+ diffusion in n-well (positive into the diffusion
    terminal) against the reverse bias of the well over the diffusion, with the
    gate at the diffusion voltage. In this kit nearly all of it comes from the
    edge along the gate, which is W for the source and for the drain whatever
    the finger count."""

    device: str
    corner: str
    reverse: np.ndarray
    area_per_um2: np.ndarray
    perimeter_per_um: np.ndarray
    edge_per_um: np.ndarray

    def current(self, area: float, perimeter: float, edge: float, reverse: float) -> float:
        """Current in A of one diffusion of area AS (um2), perimeter PS (um) and
        gate edge (um), at a reverse bias in V (negative is forward)."""
        if not self.reverse[0] <= reverse <= self.reverse[-1]:
            raise TableError(f"reverse bias {reverse} V lies outside the {self.device} junction table at "
                             f"{self.corner} ({self.reverse[0]:g} to {self.reverse[-1]:g} V)")
        if area < 0 or perimeter < 0 or edge < 0:
            raise TableError(f"negative junction geometry: AS = {area}, PS = {perimeter}, edge = {edge}")
        return (area * float(np.interp(reverse, self.reverse, self.area_per_um2)) +
                perimeter * float(np.interp(reverse, self.reverse, self.perimeter_per_um)) +
                edge * float(np.interp(reverse, self.reverse, self.edge_per_um)))

    def terminals(self, width: float, fingers: int, source_reverse: float, drain_reverse: float) -> tuple:
        """Source and drain leakage in A of a device drawn with the kit's geometry."""
        source_area, drain_area, source_perimeter, drain_perimeter = diffusion_geometry(width, fingers)
        return (self.current(source_area, source_perimeter, width, source_reverse),
                self.current(drain_area, drain_perimeter, width, drain_reverse))


def nearest(device: str, width: float, length: float, body: bool) -> Family:
    """The characterised size nearest in W and L, each on a log scale."""
    choices = [family for family in FAMILIES if family.device == device and bool(family.body) == body]
    if not choices or length <= 0 or width <= 0:
        raise TableError(f"no characterised {device} size near W = {width} um, L = {length} um"
                         f"{' with body bias' if body else ''}")
    return min(choices, key=lambda family: abs(math.log(family.length / length)) +
               abs(math.log(family.width / width)))


class Tables:
    def __init__(self, folder: Path):
        self.folder = Path(folder)
        self._devices = {}
        self._gates = {}
        self._gate_splits = {}
        self._junctions = {}

    def device(self, device: str, corner, width: float, length: float, body: bool = False) -> DeviceTable:
        family = nearest(device, width, length, body)
        key = (family.name, corner.name)
        if key not in self._devices:
            data = read_csv(self.folder / f"iv_{family.name}_{corner.name}.csv",
                            ["drive_v", "id_per_square_a", "gm_over_id_per_v"])
            self._devices[key] = DeviceTable(device=device, corner=corner.name, temp=corner.temp,
                                             length=family.length, width=family.width,
                                             drive=data[:, 0], current=data[:, 1],
                                             gm_over_id=data[:, 2])
        return self._devices[key]

    def gate(self, device: str, corner) -> GateTable:
        key = (device, corner.name)
        if key not in self._gates:
            data = read_csv(self.folder / f"gate_{device}_{corner.name}.csv", ["drive_v", "ig_per_um2_a"])
            self._gates[key] = GateTable(device=device, corner=corner.name, drive=data[:, 0],
                                         current_per_um2=data[:, 1])
        return self._gates[key]

    def gate_split(self, device: str, corner) -> GateSplitTable:
        key = (device, corner.name)
        if key not in self._gate_splits:
            data = read_csv(self.folder / f"gate_split_{device}_{corner.name}.csv", GATE_SPLIT_COLUMNS)
            self._gate_splits[key] = GateSplitTable(device=device, corner=corner.name, drive=data[:, 0],
                                                    area_per_um2=data[:, 1], edge_per_um=data[:, 2])
        return self._gate_splits[key]

    def gate_current(self, device: str, corner, width: float, length: float, source_drive: float,
                     drain_drive: float) -> float:
        return self.gate_split(device, corner).current(width, length, source_drive, drain_drive)

    def junction(self, device: str, corner) -> JunctionTable:
        key = (device, corner.name)
        if key not in self._junctions:
            data = read_csv(self.folder / f"junction_{device}_{corner.name}.csv", JUNCTION_COLUMNS)
            self._junctions[key] = JunctionTable(device=device, corner=corner.name, reverse=data[:, 0],
                                                 area_per_um2=data[:, 1], perimeter_per_um=data[:, 2],
                                                 edge_per_um=data[:, 3])
        return self._junctions[key]
