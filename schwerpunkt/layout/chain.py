"""Layout of psd_chain: one row of series pMOS in one n-well."""

from __future__ import annotations

from ..circuits.chain import CELL, node
from ..kit import Kit
from ..spec import PositionSensorSpec
from .primitives import Canvas, area_length, gate_row, tie, via1


def draw_chain(spec: PositionSensorSpec, kit: Kit) -> Canvas:
    canvas = Canvas.new(kit, CELL)
    rule = canvas.rule
    width = round(spec.chain.w * 1000)

    # devices, every diffusion contacted
    nets = [node(index) for index in range(1, spec.nodes + 1)]
    row = gate_row(canvas, "p", spec.chain.w, [spec.chain.l] * spec.chain_devices, nets)
    activ_x1, _, activ_x2, _ = row.activ

    # common gate bar above the row
    bar_y1 = width + rule("poly_endcap")
    bar_y2 = bar_y1 + rule("cont_size") + 2 * rule("poly_enclose_cont")
    canvas.box("GatPoly", row.gates[0][0], bar_y1, row.gates[-1][1], bar_y2)
    contact_y1 = bar_y1 + rule("poly_enclose_cont")
    for x1, x2 in row.gates:
        centre = canvas.snap((x1 + x2) // 2)
        left = centre - rule("cont_size") // 2
        canvas.box("Cont", left, contact_y1, left + rule("cont_size"), contact_y1 + rule("cont_size"))
    endcap = rule("metal1_endcap_cont")
    first = canvas.snap((row.gates[0][0] + row.gates[0][1]) // 2) - rule("cont_size") // 2
    last = canvas.snap((row.gates[-1][0] + row.gates[-1][1]) // 2) + rule("cont_size") // 2
    gate_strap = canvas.box("Metal1", first - endcap, contact_y1 - endcap,
                            last + endcap, contact_y1 + rule("cont_size") + endcap)
    canvas.pin("vg", "Metal1", gate_strap)

    # implant over the bar too, so that no poly edge crosses it
    canvas.box("pSD", activ_x1 - rule("psd_enclose_pdiff"), -rule("psd_enclose_pgate"),
               activ_x2 + rule("psd_enclose_pdiff"), bar_y2)

    # well tie along the whole row, above the gate strap
    tie_y1 = max(gate_strap[3] + rule("metal1_space"),
                 bar_y2 + rule("poly_space_activ"),
                 bar_y2 + rule("psd_space_ndiff_in_nwell"))
    tie_y1 = -canvas.snap(-tie_y1)
    well_tie = tie(canvas, "n", activ_x1, activ_x2, tie_y1)
    canvas.pin("vdd", "Metal1", well_tie)

    # one well for the row and its tie
    well = rule("nwell_enclose_pdiff")
    bottom = -well
    canvas.box("NWell", activ_x1 - well, bottom, activ_x2 + well, well_tie[3] + rule("nwell_enclose_tie"))

    # node pins on Metal2 along the bottom edge
    pad = rule("via1_size") // 2 + max(rule("metal1_endcap_via1"), rule("metaln_endcap_via"))
    for index, (x1, x2) in sorted(row.columns.items()):
        centre = (x1 + x2) // 2
        landing = via1(canvas, centre, bottom + pad)
        canvas.box("Metal1", x1, landing[1], x2, row.contacts[0])
        height = max(landing[3] - landing[1], area_length(canvas, "metaln_area", landing[2] - landing[0]))
        terminal = canvas.box("Metal2", landing[0], landing[1], landing[2], landing[1] + height)
        canvas.pin(nets[index], "Metal2", terminal)

    canvas.box("prBoundary", *canvas.bounds())
    return canvas
