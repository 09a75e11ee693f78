"""Drawn primitives: MOS gate rows, series stacks, ties and vias."""

from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from ..kit import Kit

DBU_UM = 0.001
MAX_FINGER_UM = 10.0


class LayoutError(ValueError):
    pass


def nm(value_um: float) -> int:
    return round(value_um * 1000)


@dataclass
class Pin:
    net: str
    metal: str
    box: tuple


@dataclass
class Canvas:
    """One flat cell with the kit's layers, drawn in integer nanometres."""

    kit: Kit
    layout: db.Layout
    cell: db.Cell
    pins: list = field(default_factory=list)

    @classmethod
    def new(cls, kit: Kit, name: str) -> "Canvas":
        layout = db.Layout()
        layout.dbu = DBU_UM
        return cls(kit=kit, layout=layout, cell=layout.create_cell(name))

    def rule(self, name: str) -> int:
        return nm(getattr(self.kit.rules, name))

    def snap(self, value: int) -> int:
        grid = self.rule("grid")
        return (value // grid) * grid

    def _index(self, name: str, purpose: str) -> int:
        number, datatype = self.kit.layer(name, purpose)
        return self.layout.layer(number, datatype)

    def box(self, name: str, x1: int, y1: int, x2: int, y2: int, purpose: str = "drawing") -> tuple:
        if x2 <= x1 or y2 <= y1:
            raise LayoutError(f"empty {name} box ({x1}, {y1}, {x2}, {y2})")
        self.cell.shapes(self._index(name, purpose)).insert(db.Box(x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def pin(self, net: str, metal: str, box: tuple) -> None:
        # pin shape and label on the pin purpose, label again as text for the kit's own LVS deck
        x1, y1, x2, y2 = box
        self.box(metal, *box, purpose="pin")
        centre = db.Trans((x1 + x2) // 2, (y1 + y2) // 2)
        self.cell.shapes(self._index(metal, "pin")).insert(db.Text(net, centre))
        self.cell.shapes(self._index(metal, "text")).insert(db.Text(net, centre))
        self.pins.append(Pin(net=net, metal=metal, box=box))

    def bounds(self) -> tuple:
        bbox = self.cell.bbox()
        return (bbox.left, bbox.bottom, bbox.right, bbox.top)


def area_length(canvas: Canvas, area_rule: str, width: int) -> int:
    """Length on the grid that gives a shape of this width its minimum area."""
    grid = canvas.rule("grid")
    area = getattr(canvas.kit.rules, area_rule) * 1e6
    return -(-round(area) // width // grid) * grid


def contact_count(length: int, size: int, space: int, enclosure: int) -> int:
    return max(0, (length - 2 * enclosure + space) // (size + space))


@dataclass
class GateRow:
    activ: tuple
    gates: list
    columns: dict
    contacts: tuple


def gate_row(canvas: Canvas, kind: str, width_um: float, lengths_um: list, nets: list,
             x0: int = 0, y0: int = 0) -> GateRow:
    """Gates in a row on one Activ strip. nets has one entry per diffusion;
    None leaves an inner diffusion without contacts (a series stack)."""
    if kind not in ("p", "n"):
        raise LayoutError(f"device kind must be 'p' or 'n', not {kind!r}")
    if not lengths_um:
        raise LayoutError("a gate row needs at least one gate")
    if len(nets) != len(lengths_um) + 1:
        raise LayoutError(f"{len(lengths_um)} gates need {len(lengths_um) + 1} diffusion nets, got {len(nets)}")
    if nets[0] is None or nets[-1] is None:
        raise LayoutError("both end diffusions must be contacted")

    size = canvas.rule("cont_size")
    space = canvas.rule("cont_space")
    enclosure = canvas.rule("activ_enclose_cont")
    to_gate = canvas.rule("cont_space_gate")
    endcap = canvas.rule("poly_endcap")
    width = nm(width_um)
    smallest_width = size + 2 * enclosure
    if not smallest_width <= width <= nm(MAX_FINGER_UM):
        raise LayoutError(f"finger width {width_um} um is outside {smallest_width / 1000} to {MAX_FINGER_UM} um")
    lengths = [nm(length) for length in lengths_um]
    for length_um, length in zip(lengths_um, lengths):
        if not canvas.rule("gate_length_min") <= length <= nm(MAX_FINGER_UM):
            raise LayoutError(f"finger length {length_um} um is outside "
                              f"{canvas.kit.rules.gate_length_min} to {MAX_FINGER_UM} um")
    if width % canvas.rule("grid") or any(length % canvas.rule("grid") for length in lengths):
        raise LayoutError("finger width and lengths must lie on the manufacturing grid")

    count = contact_count(width, size, space, enclosure)
    span = count * size + (count - 1) * space
    contact_y1 = y0 + canvas.snap((width - span) // 2)
    contact_y2 = contact_y1 + span

    columns = {}
    gates = []
    x = x0
    for index, net in enumerate(nets):
        if net is not None:
            left = x + (enclosure if index == 0 else to_gate)
            columns[index] = (left, left + size)
            for row in range(count):
                y = contact_y1 + row * (size + space)
                canvas.box("Cont", left, y, left + size, y + size)
            canvas.box("Metal1", left, contact_y1 - canvas.rule("metal1_endcap_cont"),
                       left + size, contact_y2 + canvas.rule("metal1_endcap_cont"))
            x = left + size + (enclosure if index == len(nets) - 1 else to_gate)
        else:
            x += canvas.rule("poly_space")
        if index < len(lengths):
            gates.append((x, x + lengths[index]))
            canvas.box("GatPoly", x, y0 - endcap, x + lengths[index], y0 + width + endcap)
            x += lengths[index]

    activ = canvas.box("Activ", x0, y0, x, y0 + width)
    if kind == "p":
        canvas.box("pSD", x0 - canvas.rule("psd_enclose_pdiff"), y0 - canvas.rule("psd_enclose_pgate"),
                   x + canvas.rule("psd_enclose_pdiff"), y0 + width + canvas.rule("psd_enclose_pgate"))
        well = canvas.rule("nwell_enclose_pdiff")
        canvas.box("NWell", x0 - well, y0 - well, x + well, y0 + width + well)
    return GateRow(activ=activ, gates=gates, columns=columns, contacts=(contact_y1, contact_y2))


def mos(canvas: Canvas, kind: str, width_um: float, length_um: float, fingers: int,
        source: str, drain: str, x0: int = 0, y0: int = 0) -> GateRow:
    """Parallel fingers with shared diffusions, source first."""
    if fingers < 1:
        raise LayoutError("a device needs at least one finger")
    nets = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    return gate_row(canvas, kind, width_um, [length_um] * fingers, nets, x0, y0)


def series_stack(canvas: Canvas, kind: str, width_um: float, length_um: float, count: int,
                 first: str, last: str, x0: int = 0, y0: int = 0) -> GateRow:
    """Devices in series with a common gate, inner diffusions left uncontacted."""
    if count < 1:
        raise LayoutError("a stack needs at least one device")
    nets = [first] + [None] * (count - 1) + [last]
    return gate_row(canvas, kind, width_um, [length_um] * count, nets, x0, y0)


def tie(canvas: Canvas, kind: str, x1: int, x2: int, y1: int) -> tuple:
    """A horizontal tie strip: kind 'n' is a well tie, 'p' a substrate tie.
    Returns its Metal1 box."""
    size = canvas.rule("cont_size")
    space = canvas.rule("cont_space")
    enclosure = canvas.rule("activ_enclose_cont")
    y2 = y1 + size + 2 * enclosure
    count = contact_count(x2 - x1, size, space, enclosure)
    if count < 1:
        raise LayoutError(f"tie of {(x2 - x1) / 1000} um holds no contact")
    span = count * size + (count - 1) * space
    left = x1 + canvas.snap((x2 - x1 - span) // 2)
    for column in range(count):
        x = left + column * (size + space)
        canvas.box("Cont", x, y1 + enclosure, x + size, y1 + enclosure + size)
    canvas.box("Activ", x1, y1, x2, y2)
    metal = canvas.box("Metal1", x1, y1, x2, y2)
    if kind == "n":
        well = canvas.rule("nwell_enclose_tie")
        canvas.box("NWell", x1 - well, y1 - well, x2 + well, y2 + well)
    elif kind == "p":
        implant = canvas.rule("psd_enclose_pdiff")
        canvas.box("pSD", x1 - implant, y1 - implant, x2 + implant, y2 + implant)
    else:
        raise LayoutError(f"tie kind must be 'p' or 'n', not {kind!r}")
    return metal


def via1(canvas: Canvas, x: int, y: int) -> tuple:
    """A Via1 centred at (x, y) with square landing pads. Returns the Metal2 pad."""
    half = canvas.rule("via1_size") // 2
    pad = half + max(canvas.rule("metal1_endcap_via1"), canvas.rule("metaln_endcap_via"))
    canvas.box("Via1", x - half, y - half, x + half, y + half)
    canvas.box("Metal1", x - pad, y - pad, x + pad, y + pad)
    return canvas.box("Metal2", x - pad, y - pad, x + pad, y + pad)
