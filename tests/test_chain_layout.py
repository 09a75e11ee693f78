import pytest

from schwerpunkt.build import render
from schwerpunkt.spec import DeviceSize, PositionSensorSpec


@pytest.fixture(scope="module")
def spec():
    return PositionSensorSpec(chain=DeviceSize(w=2.0, l=4.0))


def test_size_matches_hand_calculation(spec):
    # Width: the row pitch is L + 2 Cnt.f + Cnt.a = 4 + 0.22 + 0.16 = 4.38 um,
    # the Activ strip is 19 pitches plus one contact and two Cnt.c (83.52 um),
    # and NW.c adds 0.31 um on each side, so 84.14 um.
    # Height, bottom to top: NW.c 0.31, finger 2, Gat.c 0.18 to the gate bar,
    # Metal1 gate strap 0.02 + 0.26 (Cnt.d less the endcap, then the strap),
    # M1.b 0.18, tie 0.30, NW.e 0.24, so 3.49 um.
    canvas = render(spec)["gds/psd_chain.gds"]
    left, bottom, right, top = canvas.bounds()
    assert (right - left, top - bottom) == (84140, 3490)


def test_every_port_is_a_labelled_pin(spec, kit):
    canvas = render(spec)["gds/psd_chain.gds"]
    nets = [pin.net for pin in canvas.pins]
    assert sorted(nets) == sorted([f"in{index}" for index in range(1, 21)] + ["vg", "vdd"])
    labels = {shape.text.string for shape in canvas.cell.each_shape(canvas.layout.layer(*kit.layer("Metal2", "pin"))) if shape.is_text()}
    assert labels == {f"in{index}" for index in range(1, 21)}


def test_lef_size_and_pins(spec):
    lef = render(spec)["views/psd_chain.lef"]
    assert "SIZE 84.140 BY 3.490 ;" in lef
    assert lef.count("  PIN ") == 22
    assert "USE POWER ;" in lef
