"""LEF abstracts written from the drawn geometry."""

from __future__ import annotations

import klayout.db as db

from .primitives import Canvas, LayoutError

METALS = ("Metal1", "Metal2", "Metal3")
POWER_NETS = {"vdd": "POWER", "vss": "GROUND"}


def _um(value: int) -> str:
    return f"{value / 1000:.3f}"


def _rect(box: db.Box) -> str:
    return f"RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;"


def _boxes(region: db.Region) -> list:
    boxes = []
    for polygon in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if not polygon.is_box():
            raise LayoutError(f"metal shape {polygon} is not a rectangle")
        boxes.append(polygon.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def write_lef(canvas: Canvas, directions: dict | None = None) -> str:
    """The cell must have its lower left corner at the origin."""
    left, bottom, right, top = canvas.bounds()
    if (left, bottom) != (0, 0):
        raise LayoutError(f"{canvas.cell.name} is not at the origin (lower left at {left}, {bottom})")
    directions = directions or {}
    name = canvas.cell.name

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             "UNITS", "  DATABASE MICRONS 1000 ;", "END UNITS", "",
             f"MACRO {name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {_um(right)} BY {_um(top)} ;", "  SYMMETRY X Y ;"]

    pin_regions = {metal: db.Region() for metal in METALS}
    nets = []
    for pin in canvas.pins:
        if pin.net not in nets:
            nets.append(pin.net)
        pin_regions[pin.metal].insert(db.Box(*pin.box))
    for net in nets:
        lines += [f"  PIN {net}", f"    DIRECTION {directions.get(net, 'INOUT')} ;",
                  f"    USE {POWER_NETS.get(net, 'SIGNAL')} ;", "    PORT"]
        for metal in METALS:
            region = db.Region()
            for pin in canvas.pins:
                if pin.net == net and pin.metal == metal:
                    region.insert(db.Box(*pin.box))
            if region.is_empty():
                continue
            lines.append(f"      LAYER {metal} ;")
            lines += [f"        {_rect(box)}" for box in _boxes(region)]
        lines += ["    END", f"  END {net}"]

    obstruction = []
    for metal in METALS:
        number, datatype = canvas.kit.layer(metal)
        index = canvas.layout.find_layer(number, datatype)
        if index is None:
            continue
        rest = db.Region(canvas.cell.begin_shapes_rec(index)) - pin_regions[metal]
        if rest.is_empty():
            continue
        obstruction.append(f"    LAYER {metal} ;")
        obstruction += [f"      {_rect(box)}" for box in _boxes(rest)]
    if obstruction:
        lines += ["  OBS"] + obstruction + ["  END"]
    lines += [f"END {name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"
