"""Builds the views of a position sensor specification into a folder."""

from __future__ import annotations

import argparse
import sys
from dataclasses import replace
from pathlib import Path

import klayout.db as db

from . import __version__
from . import DATA, LIMITS
from .circuits.sensor import CELL as SENSOR, sensor_subcircuits
from .circuits.chain import CELL as CHAIN, chain_subcircuit
from .kit import KitError, load_kit
from .layout.chain import draw_chain
from .layout.lef import write_lef
from .layout.primitives import Canvas, LayoutError
from .netlist import NetlistError, write_spice
from .sizing import SizingError, size_sensor
from .spec import DeviceSize, PositionSensorSpec, SpecError, load_spec
from .tables import TableError



class OutputError(Exception):
    pass


def to_origin(canvas: Canvas) -> None:
    left, bottom, _, _ = canvas.bounds()
    canvas.cell.transform(db.Trans(-left, -bottom))
    for pin in canvas.pins:
        x1, y1, x2, y2 = pin.box
        pin.box = (x1 - left, y1 - bottom, x2 - left, y2 - bottom)


def sized(spec: PositionSensorSpec, data: Path = DATA) -> PositionSensorSpec:
    """The specification with the chain size that the sizing engine chose, unless it fixes one."""
    if spec.chain is not None:
        return spec
    chain = size_sensor(spec, data, LIMITS).devices["chain"]
    return replace(spec, chain=DeviceSize(w=chain.w, l=chain.l))


def render(spec: PositionSensorSpec, data: Path = DATA) -> dict:
    """Every view of every cell, in memory: {relative path: text or Canvas}.
    The whole sensor is a netlist only until its layout is drawn."""
    devices = size_sensor(spec, data, LIMITS).devices
    if spec.chain is None:
        spec = replace(spec, chain=DeviceSize(w=devices["chain"].w, l=devices["chain"].l))
    kit = load_kit(spec.kit)
    chain = draw_chain(spec, kit)
    to_origin(chain)
    title = (f"{CHAIN}: pMOS chain of {spec.chain_devices} devices and its replica, "
             f"W = {spec.chain.w} um, L = {spec.chain.l} um")
    return {
        f"views/{CHAIN}.spice": write_spice([chain_subcircuit(spec)], title),
        f"views/{CHAIN}.lef": write_lef(chain),
        f"views/{SENSOR}.spice": write_spice(sensor_subcircuits(spec, devices),
                                             f"{SENSOR}: position sensor of {spec.nodes} nodes"),
        f"gds/{CHAIN}.gds": chain,
    }


def check_out(out: Path) -> None:
    """Refuse an output folder that cannot be made before the sizing runs."""
    out = Path(out)
    if out.exists() and not out.is_dir():
        raise OutputError(f"output folder {out} is a file")
    for parent in out.absolute().parents:
        if parent.exists():
            if not parent.is_dir():
                raise OutputError(f"output folder {out} cannot be created, because {parent} is a file")
            break


def build(spec: PositionSensorSpec, out: Path) -> list:
    check_out(out)
    views = render(spec)
    written = []
    for relative, view in views.items():
        path = Path(out) / relative
        try:
            path.parent.mkdir(parents=True, exist_ok=True)
            if isinstance(view, Canvas):
                view.layout.write(str(path))
            else:
                path.write_text(view)
        except (OSError, RuntimeError) as error:
            # KLayout reports a failed write as a RuntimeError, not an OSError
            raise OutputError(f"{path} cannot be written ({error})") from None
        written.append(path)
    return written


def main(argv: list | None = None) -> int:
    parser = argparse.ArgumentParser(prog="schwerpunkt", description="Build the views of a position sensor.")
    parser.add_argument("--spec", type=Path, help="specification in TOML (default: the default sensor)")
    parser.add_argument("--out", type=Path, default=Path("build"), help="output folder (default: build)")
    parser.add_argument("--version", action="version", version=f"%(prog)s {__version__}")
    arguments = parser.parse_args(argv)
    try:
        spec = load_spec(arguments.spec) if arguments.spec else PositionSensorSpec()
        written = build(spec, arguments.out)
    except (SpecError, KitError, LayoutError, NetlistError, OutputError, SizingError, TableError) as error:
        print(f"schwerpunkt: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0
