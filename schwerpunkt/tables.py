"""Characterisation tables of the unit devices, as the sizing engine reads them."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .characterise import FAMILIES, HEADER, Family, slope_factor, thermal_voltage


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
    return np.array(rows)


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

