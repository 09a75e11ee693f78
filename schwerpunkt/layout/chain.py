"""Layout of psd_chain: one row of series pMOS and their replica in one n-well."""

from __future__ import annotations

from ..circuits.chain import CELL, node
from ..kit import Kit
from ..spec import PositionSensorSpec
from .primitives import Canvas, LayoutError, area_length, gate_row, tie, via1


def bottom_pin(canvas: Canvas, net: str, column: tuple, contact_bottom: int, bottom: int) -> None:
    """A Metal2 pin on the cell's bottom edge, joined to a contact column above it."""
    x1, x2 = column
    pad = canvas.rule("via1_size") // 2 + max(canvas.rule("metal1_endcap_via1"), canvas.rule("metaln_endcap_via"))
    landing = via1(canvas, (x1 + x2) // 2, bottom + pad)
    canvas.box("Metal1", x1, landing[1], x2, contact_bottom)
    height = max(landing[3] - landing[1], area_length(canvas, "metaln_area", landing[2] - landing[0]))
    terminal = canvas.box("Metal2", landing[0], landing[1], landing[2], landing[1] + height)
    canvas.pin(net, "Metal2", terminal)


def draw_chain(spec: PositionSensorSpec, kit: Kit) -> Canvas:
    if spec.chain is None:
        raise LayoutError(f"{CELL}: the specification gives no chain size, so it must be sized first")
    canvas = Canvas.new(kit, CELL)
    rule = canvas.rule
    width = round(spec.chain.w * 1000)

    # chain devices, every diffusion contacted
    nets = [node(index) for index in range(1, spec.nodes + 1)]
    row = gate_row(canvas, "p", spec.chain.w, [spec.chain.l] * spec.chain_devices, nets)
    activ_x1 = row.activ[0]

    # replica on its own Activ at the end of the row, drain (vg) first like the chain devices
    replica = gate_row(canvas, "p", spec.chain.w, [spec.chain.l], ["vg", "vx"],
                       x0=row.activ[2] + rule("activ_space"))
    activ_x2 = replica.activ[2]
    gates = row.gates + replica.gates

    # common gate bar above the row, one contact over each gate
    bar_y1 = width + rule("poly_endcap")
    bar_y2 = bar_y1 + rule("cont_size") + 2 * rule("poly_enclose_cont")
    contact_y1 = bar_y1 + rule("poly_enclose_cont")
    lefts = [canvas.snap((x1 + x2) // 2) - rule("cont_size") // 2 for x1, x2 in gates]
    for left in lefts:
        canvas.box("Cont", left, contact_y1, left + rule("cont_size"), contact_y1 + rule("cont_size"))
    first = lefts[0]
    last = lefts[-1] + rule("cont_size")

    # A gate shorter than a contact and its enclosure leaves the end contacts
    # hanging over the bar's ends, so the bar is stretched to enclose them.
    canvas.box("GatPoly", min(gates[0][0], first - rule("poly_enclose_cont")), bar_y1,
               max(gates[-1][1], last + rule("poly_enclose_cont")), bar_y2)
    endcap = rule("metal1_endcap_cont")
    gate_strap = canvas.box("Metal1", first - endcap, contact_y1 - endcap,
                            last + endcap, contact_y1 + rule("cont_size") + endcap)
    canvas.pin("vg", "Metal1", gate_strap)

    # replica drain up to the gate strap
    drain_x1, drain_x2 = replica.columns[0]
    canvas.box("Metal1", drain_x1, replica.contacts[1], drain_x2, gate_strap[3])

    # implant over the bar too, so that no poly edge crosses it
    canvas.box("pSD", activ_x1 - rule("psd_enclose_pdiff"), -rule("psd_enclose_pgate"),
               activ_x2 + rule("psd_enclose_pdiff"), bar_y2)

    # well tie along the whole row, above the gate strap
    tie_y1 = max(gate_strap[3] + rule("metal1_space"),
                 bar_y2 + rule("poly_space_activ"),
                 bar_y2 + rule("psd_space_ndiff_in_nwell"))
    tie_y1 = -canvas.snap(-tie_y1)
    well_tie = tie(canvas, "n", activ_x1, activ_x2, tie_y1)
    canvas.pin("well", "Metal1", well_tie)

    # one well for the row, the replica and the tie
    well = rule("nwell_enclose_pdiff")
    bottom = -well
    canvas.box("NWell", activ_x1 - well, bottom, activ_x2 + well, well_tie[3] + rule("nwell_enclose_tie"))

    # node pins and vx on Metal2 along the bottom edge
    for index, column in sorted(row.columns.items()):
        bottom_pin(canvas, nets[index], column, row.contacts[0], bottom)
    bottom_pin(canvas, "vx", replica.columns[1], replica.contacts[0], bottom)

    canvas.box("prBoundary", *canvas.bounds())
    return canvas
