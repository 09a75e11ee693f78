"""Specifications of the generated blocks."""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

from .kit import SUPPORTED_KITS


class SpecError(ValueError):
    pass


def middle_node_load(nodes: int) -> float:
    """Device lengths that a current entering the middle node sees, both sides in parallel."""
    devices = nodes - 1
    left = devices // 2
    return left * (devices - left) / devices


def _positive(name: str, value) -> None:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SpecError(f"{name} must be a positive number, not {value!r}")


@dataclass(frozen=True)
class DeviceSize:
    """Drawn width and length of one device, in um."""

    w: float
    l: float

    def __post_init__(self) -> None:
        _positive("w", self.w)
        _positive("l", self.l)


@dataclass(frozen=True)
class PositionSensorSpec:
    kit: str = "ihp-sg13g2"
    nodes: int = 20
    input_min: float = 1e-9
    input_max: float = 10e-9
    ib: float = 100e-9
    iref: float = 100e-9
    alpha: float = 6.0
    vdd: float = 1.2
    chain: DeviceSize | None = None

    def __post_init__(self) -> None:
        if self.kit not in SUPPORTED_KITS:
            raise SpecError(f"kit {self.kit!r} is not supported (supported: {', '.join(SUPPORTED_KITS)})")
        if isinstance(self.nodes, bool) or not isinstance(self.nodes, int) or self.nodes < 3:
            raise SpecError(f"nodes must be a whole number of at least 3, not {self.nodes!r}")
        for name in ("input_min", "input_max", "ib", "iref", "alpha", "vdd"):
            _positive(name, getattr(self, name))
        if self.input_min >= self.input_max:
            raise SpecError(f"input_min ({self.input_min}) must be below input_max ({self.input_max})")

        # chain length against alpha
        load = middle_node_load(self.nodes)
        if self.alpha <= load:
            raise SpecError(f"alpha ({self.alpha:g}) must exceed {load:.4g} for {self.nodes} nodes, or the chain "
                            f"cannot pass the whole input at its middle node")

        if self.chain is not None and not isinstance(self.chain, DeviceSize):
            raise SpecError(f"chain must be a DeviceSize or left to the sizing, not {self.chain!r}")

    @property
    def chain_devices(self) -> int:
        return self.nodes - 1


def load_spec(path: Path) -> PositionSensorSpec:
    """Read a specification from TOML; keys left out keep their defaults."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SpecError(f"specification {path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"specification {path} cannot be read: {error}") from None
    known = {item.name for item in fields(PositionSensorSpec)}
    unknown = sorted(set(table) - known)
    if unknown:
        raise SpecError(f"specification {path} has unknown keys: {', '.join(unknown)}")
    if "chain" in table:
        chain = table["chain"]
        if not isinstance(chain, dict) or set(chain) != {"w", "l"}:
            raise SpecError("chain must be a table with exactly the keys w and l")
        table["chain"] = DeviceSize(**chain)
    return PositionSensorSpec(**table)
