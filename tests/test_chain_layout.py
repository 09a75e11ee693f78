from pathlib import Path

import klayout.db as db
import pytest

from schwerpunkt.build import render
from schwerpunkt.circuits.chain import chain_ports
from schwerpunkt.layout.chain import draw_chain
from schwerpunkt.layout.primitives import LayoutError
from schwerpunkt.spec import DeviceSize, PositionSensorSpec, load_spec

CASES = Path(__file__).parent / "cases"
FIXED_SIZES = ["chain_square.toml", "chain_wide.toml"]


def _region(canvas, kit, name, purpose="drawing"):
    return db.Region(canvas.cell.begin_shapes_rec(canvas.layout.layer(*kit.layer(name, purpose))))


def _labels(canvas, kit, name):
    index = canvas.layout.layer(*kit.layer(name, "pin"))
    return [(shape.text.string, db.Point(shape.text.x, shape.text.y))
            for shape in canvas.cell.each_shape(index) if shape.is_text()]


@pytest.fixture(scope="module")
def hand():
    return render(PositionSensorSpec(chain=DeviceSize(w=2.0, l=4.0)))


def test_size_matches_hand_calculation(hand):
    # Width: the row pitch is L + 2 Cnt.f + Cnt.a = 4 + 0.22 + 0.16 = 4.38 um, and the
    # chain's Activ is 19 pitches plus one contact and two Cnt.c (83.52 um). The replica
    # follows after Act.b (0.21 um) on an Activ of L + 2 Cnt.f + 2 Cnt.a + 2 Cnt.c (4.68 um),
    # and NW.c adds 0.31 um on each side, so 89.03 um.
    # Height, bottom to top: NW.c 0.31, finger 2, Gat.c 0.18 to the gate bar,
    # Metal1 gate strap 0.02 + 0.26 (Cnt.d less the endcap, then the strap),
    # M1.b 0.18, tie 0.30, NW.e 0.24, so 3.49 um.
    left, bottom, right, top = hand["gds/psd_chain.gds"].bounds()
    assert (right - left, top - bottom) == (89030, 3490)


def test_lef_size_and_pins(hand):
    lef = hand["views/psd_chain.lef"]
    assert "SIZE 89.030 BY 3.490 ;" in lef
    assert lef.count("  PIN ") == 23
    well = lef[lef.index("  PIN well"):lef.index("  END well")]
    assert "USE SIGNAL ;" in well
    assert "USE POWER" not in lef and "PIN vdd" not in lef


@pytest.mark.parametrize("case", FIXED_SIZES)
def test_every_port_is_a_labelled_pin(kit, case):
    spec = load_spec(CASES / case)
    canvas = draw_chain(spec, kit)
    ports = chain_ports(spec)
    assert sorted(pin.net for pin in canvas.pins) == sorted(ports)

    # every label sits on a pin shape of its own net, over drawn metal
    expected = {"Metal1": {"vg", "well"}, "Metal2": {f"in{index}" for index in range(1, 21)} | {"vx"}}
    for metal, nets in expected.items():
        labels = _labels(canvas, kit, metal)
        assert sorted(net for net, _ in labels) == sorted(nets)
        drawn = _region(canvas, kit, metal)
        for net, point in labels:
            boxes = [db.Box(*pin.box) for pin in canvas.pins if pin.net == net and pin.metal == metal]
            assert any(box.contains(point) for box in boxes), net
            assert all((db.Region(box) - drawn).is_empty() for box in boxes), net


@pytest.mark.parametrize("case", FIXED_SIZES)
def test_one_row_in_one_well(kit, case):
    spec = load_spec(CASES / case)
    canvas = draw_chain(spec, kit)
    well = _region(canvas, kit, "NWell").merged()
    assert well.count() == 1

    # device Activ pieces are the ones under a gate, the tie is the other
    activ = _region(canvas, kit, "Activ").merged()
    gates = _region(canvas, kit, "GatPoly")
    devices = activ.interacting(gates)
    assert devices.count() == 2
    assert {(box.bottom, box.top) for box in (polygon.bbox() for polygon in devices.each())} == {
        (0, round(spec.chain.w * 1000))}
    assert (activ - well).is_empty()


@pytest.mark.parametrize("width, length", [(10.0, 10.0), (0.3, 0.13)])
def test_finger_at_its_limits_is_drawn(kit, width, length):
    canvas = draw_chain(PositionSensorSpec(nodes=3, chain=DeviceSize(w=width, l=length)), kit)
    assert len(canvas.pins) == 6


@pytest.mark.parametrize("width, length", [(10.005, 10.0), (10.0, 10.005), (0.295, 0.13), (0.3, 0.125)])
def test_finger_past_its_limits_is_refused(kit, width, length):
    with pytest.raises(LayoutError, match="outside"):
        draw_chain(PositionSensorSpec(nodes=3, chain=DeviceSize(w=width, l=length)), kit)


def test_off_grid_size_is_refused(kit):
    with pytest.raises(LayoutError, match="grid"):
        draw_chain(PositionSensorSpec(chain=DeviceSize(w=4.362, l=4.36)), kit)


def test_unsized_chain_is_refused(kit):
    with pytest.raises(LayoutError, match="sized first"):
        draw_chain(PositionSensorSpec(), kit)
