import numpy as np
import pytest

from schwerpunkt.opcheck import (Comparison, OpcheckError, compare_chain, compare_device, device_lines,
                                 relative)
from schwerpunkt.sizing import SizedDevice
from schwerpunkt.spec import PositionSensorSpec


def _device(**values):
    base = dict(name="probe", model="sg13_lv_nmos", w=20.0, l=25.0, fingers=2, series=3, current=1e-8,
                gm_over_id=30.0, vgs=0.3, sigma_vt=1e-4, rule="")
    base.update(values)
    return SizedDevice(**base)


def _points(current, gm_over_id):
    return np.array([[0.3, current], [0.301, current * np.exp(gm_over_id * 1e-3)]])


def test_device_drawn_as_segments_and_fingers():
    lines = device_lines(_device(), "d", "g", "s", "b")
    assert len(lines) == 3
    assert lines[0].startswith("Xprobe0 d g probe_s1 b") and lines[-1].split()[3] == "s"
    assert all(line.endswith("w=20u l=8.33333u ng=2") for line in lines)


def test_exact_match_is_met():
    assert all(item.met for item in compare_device(_device(), _points(1e-8, 30.0)))


@pytest.mark.parametrize("ratio, met", [(1.24, True), (1.26, False), (0.76, True), (0.74, False)])
def test_current_just_inside_and_past(ratio, met):
    current = next(item for item in compare_device(_device(), _points(1e-8 * ratio, 30.0))
                   if item.quantity == "current")
    assert current.met is met


@pytest.mark.parametrize("gm_over_id, met", [(27.1, True), (26.9, False), (32.9, True), (33.1, False)])
def test_gm_over_id_just_inside_and_past(gm_over_id, met):
    item = next(item for item in compare_device(_device(), _points(1e-8, gm_over_id))
                if item.quantity == "gm/ID")
    assert item.met is met


def test_vgs_shift_follows_the_current():
    # 10 % more current at gm/ID 30 is ln(1.1) / 30 = 3.18 mV lower VGS
    item = next(item for item in compare_device(_device(), _points(1.1e-8, 30.0)) if item.quantity == "VGS")
    assert item.error == pytest.approx(-np.log(1.1) / 30, rel=1e-3)
    assert Comparison("probe", "VGS", 0.3, 0.311, 0.011, 0.010).met is False


def test_fixed_drive_compares_current_only():
    assert [item.quantity for item in compare_device(_device(fixed_drive=True), _points(1e-8, 30.0))] == ["current"]


@pytest.mark.parametrize("data", [np.array([[0.3, 1e-8]]), np.array([[0.3, 1e-8], [0.301, 1e-8]]),
                                  np.array([[0.3, -1e-8], [0.301, 1e-8]])])
def test_garbled_operating_points_fail(data):
    with pytest.raises(OpcheckError):
        compare_device(_device(), data)


def test_relative_needs_a_prediction():
    with pytest.raises(OpcheckError):
        relative(0.0, 1.0)


def test_chain_split_by_hand():
    spec = PositionSensorSpec()
    # node 10 of 20: ten devices to node 20, nine to node 1, so 10/19 of it at node 1
    items = compare_chain(spec, 10e-9 * 10 / 19, 10e-9 * 9 / 19, 0.0)
    assert all(item.met for item in items)
    swapped = compare_chain(spec, 10e-9 * 9 / 19, 10e-9 * 10 / 19, 0.0)
    assert not swapped[1].met


def test_chain_with_no_current_fails():
    with pytest.raises(OpcheckError):
        compare_chain(PositionSensorSpec(), 0.0, 0.0, 0.0)
