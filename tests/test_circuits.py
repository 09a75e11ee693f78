import re

import pytest

from schwerpunkt.circuits import sized
from schwerpunkt.circuits.conveyor import (CANCEL_CELL, CELL as CONVEYOR, PORTS, cancel_conveyor_subcircuit,
                                          conveyor_subcircuit)
from schwerpunkt.circuits.normalizer import normalizer_subcircuit
from schwerpunkt.netlist import write_spice
from schwerpunkt.sizing import SizedDevice, size_sensor
from schwerpunkt.spec import PositionSensorSpec


@pytest.fixture(scope="module")
def devices():
    return size_sensor(PositionSensorSpec()).devices


def _device(series=1, fingers=1):
    return SizedDevice(name="probe", model="sg13_lv_pmos", w=10.0 * fingers, l=8.0 * series, fingers=fingers,
                       series=series, current=1e-8, gm_over_id=30.0, vgs=0.3, sigma_vt=1e-4, rule="")


def test_a_stack_is_drawn_as_segments_with_all_fingers():
    segments = sized("Mx", _device(series=3, fingers=2), "d", "g", "s", "b")
    assert [segment.name for segment in segments] == ["Mx_0", "Mx_1", "Mx_2"]
    assert (segments[0].drain, segments[0].source, segments[-1].source) == ("d", "Mx_s1", "s")
    assert all(segment.w == 20.0 and segment.l == 8.0 and segment.ng == 2 for segment in segments)
    assert [segment.name for segment in sized("My", _device(), "d", "g", "s", "b")] == ["My"]


def _terminals(cell, name):
    """Drain, gate, source and bulk of a device; a stack's drain is its first
    segment's and its source its last segment's."""
    stack = [item for item in cell.devices if item.name == name or re.fullmatch(rf"{name}_\d+", item.name)]
    assert stack, f"no device {name}"
    stack.sort(key=lambda item: int(item.name.rpartition("_")[2]) if item.name != name else 0)
    return stack[0].drain, stack[0].gate, stack[-1].source, stack[0].bulk


def test_conveyor_feeds_back_through_the_output_side(devices):
    cell = conveyor_subcircuit(devices)
    assert cell.name == CONVEYOR and cell.ports == PORTS
    # a rising end must raise Mc's gate: the end drives the side that the output copies
    assert _terminals(cell, "Minb") == ("db", "end", "tail", "vss")
    assert _terminals(cell, "Mina") == ("da", "vx", "tail", "vss")
    assert _terminals(cell, "Mup") == ("out", "db", "vdd", "vdd")
    assert _terminals(cell, "Mturn") == ("dn", "da", "vdd", "vdd")
    assert _terminals(cell, "Mcas") == ("out", "vcas", "cas", "vss")
    assert _terminals(cell, "Mfollower") == ("vss", "out", "gate", "gate")
    assert _terminals(cell, "Mpull") == ("gate", "vpull", "vpu", "vpu")
    assert _terminals(cell, "Mc") == ("end", "gate", "vmc", "vmc")


def test_conveyor_has_its_lead_network_on_the_output(devices):
    lines = write_spice([conveyor_subcircuit(devices)], "probe").splitlines()
    assert any(line.startswith("XCcomp out zero cap_cmim ") for line in lines)
    assert any(line.startswith("XRzero_0 zero Rzero_r1 vss rhigh ") for line in lines)
    last = devices["comp_res"].series - 1
    assert any(line.startswith(f"XRzero_{last} Rzero_r{last} vss vss rhigh ") for line in lines)


def test_mc_starts_with_its_narrow_drain_segment_on_the_end(devices):
    segments = sized("Mc", devices["mc"], "end", "gate", "vmc", "vmc")
    assert len(segments) == devices["mc"].series + 1
    first = segments[0]
    assert (first.drain, first.w, first.l, first.ng) == ("end", devices["mc"].drain_w, devices["mc"].drain_l, 1)
    assert all(segment.w == devices["mc"].w for segment in segments[1:])


def test_cancel_conveyor_takes_its_own_input_pair_and_mc(devices):
    cell = cancel_conveyor_subcircuit(devices)
    assert cell.name == CANCEL_CELL
    mc = next(item for item in cell.devices if item.name.startswith("Mc"))
    assert mc.w == pytest.approx(devices["cancel_mc"].w)


def test_normalizer_pair_sits_in_a_well_on_its_tail(devices):
    cell = normalizer_subcircuit(devices)
    assert _terminals(cell, "M3") == ("d3", "g1", "tail", "tail")
    assert _terminals(cell, "M4") == ("iout", "g2", "tail", "tail")
    assert _terminals(cell, "Mn4")[:2] == ("iout", "d3")


def test_no_multiplier_on_any_device(devices):
    text = write_spice([conveyor_subcircuit(devices), normalizer_subcircuit(devices)], "probe")
    assert " m=" not in text.lower()
