from pathlib import Path

import numpy as np
import pytest

from schwerpunkt.characterise import read_corners
from schwerpunkt.kit import NMOS, PMOS, KitError, load_pelgrom, read_pelgrom
from schwerpunkt.sizing import (Check, Engine, SizingError, floor_squares, headroom_ratio, injection,
                                inversion_squares, mismatch_area, pick_worst, shape, size_sensor, split)
from schwerpunkt.spec import PositionSensorSpec
from schwerpunkt.tables import GateTable, Tables

LIMITS = Path("signoff/psd.limits.toml")


@pytest.fixture(scope="module")
def engine(kit):
    return Engine(PositionSensorSpec(), Tables(Path("data")), load_pelgrom(kit), read_corners(LIMITS))


@pytest.fixture(scope="module")
def sizing():
    return size_sensor(PositionSensorSpec())


# Pelgrom coefficients

def test_pelgrom_comes_from_the_kit(kit):
    coefficients = load_pelgrom(kit)
    assert coefficients[NMOS].a_vt == pytest.approx(3.9e-3)
    assert coefficients[PMOS].a_beta == pytest.approx(3.3e-3)


def test_missing_mismatch_library_fails(tmp_path):
    with pytest.raises(KitError, match="missing"):
        read_pelgrom(tmp_path / "absent.lib")


@pytest.mark.parametrize("text, message", [
    (".param sg13g2_lv_nmos_delvto_mm = abc\n", "cannot read"),
    (".param sg13g2_lv_nmos_delvto_mm = 0.0039\n", "no parameter"),
    ("".join(f".param sg13g2_lv_{kind}_{name}_mm = {value}\n" for kind in ("nmos", "pmos")
             for name, value in (("delvto", 0.0039), ("factuo", -0.005))), "not positive"),
])
def test_garbled_mismatch_library_fails(tmp_path, text, message):
    path = tmp_path / "mismatch.lib"
    path.write_text(text)
    with pytest.raises(KitError, match=message):
        read_pelgrom(path)


# rules at and just past their limits

def test_mismatch_area_by_hand():
    # 2.2 mV um over 0.5 mV is 4.4 um, squared 19.36 um2
    assert mismatch_area(2.2e-3, 0.5e-3) == pytest.approx(19.36)
    with pytest.raises(SizingError):
        mismatch_area(2.2e-3, 0.0)


def test_inversion_squares_at_the_limit(engine):
    table = engine.table(PMOS, "ss_cold", 10.0, 30.0)
    least = inversion_squares(table, 10e-9, 0.85)
    assert table.gm_over_id_at(10e-9 / (least * 1.02)) > 0.85 * table.peak_gm_over_id
    assert table.gm_over_id_at(10e-9 / (least * 0.98)) < 0.85 * table.peak_gm_over_id


def test_floor_squares_at_the_limit(engine):
    table = engine.table(PMOS, "ff_hot", 10.0, 30.0)
    most = floor_squares(table, -0.2, 52.6e-12, 3.0)
    assert most * table.channel(-0.2) == pytest.approx(52.6e-12 / 3)
    assert 1.01 * most * table.channel(-0.2) > 52.6e-12 / 3 > 0.99 * most * table.channel(-0.2)


def test_headroom_ratio_by_hand():
    # 100 nA over 1 nA is 100, times exp(-0.1 / 0.04) = 0.0821
    assert headroom_ratio(100e-9, 1e-9, 0.1, 0.04) == pytest.approx(8.2085, rel=1e-4)


def test_injection_by_hand():
    gate = GateTable(device="probe", corner="tt", drive=np.array([-1.0, 0.0, 1.0]),
                     current_per_um2=np.array([2e-13, 0.0, 1e-13]))
    # 1000 um2, half at 0.5 V (0.05 pA/um2), half at -0.5 V (0.1 pA/um2)
    assert injection(gate, 1000.0, 0.5, -0.5) == pytest.approx(75e-12)


@pytest.mark.parametrize("values", [{"a": 1.0, "b": 2.0}, {"b": 2.0, "a": 1.0}])
def test_pick_worst_in_both_orders(values):
    assert pick_worst(values) == ("b", 2.0)
    assert pick_worst(values, largest=False) == ("a", 1.0)


def test_pick_worst_of_nothing_fails():
    with pytest.raises(SizingError):
        pick_worst({})


@pytest.mark.parametrize("value, kind, met", [(1.001, "max", False), (0.999, "max", True),
                                              (0.999, "min", False), (1.001, "min", True)])
def test_check_just_past_its_limit(value, kind, met):
    assert Check("probe", value, 1.0, "", kind).met is met


def test_split_into_ten_micron_pieces():
    assert split(10.0) == (1, 10.0)
    assert split(10.005) == (2, 5.005)
    assert split(25.1) == (3, 8.37)


def test_shape_rounds_up():
    w, l = shape(20.0, 2.0)
    assert w * l >= 20.0 and w / l == pytest.approx(2.0, rel=1e-3)


def test_u_cold_is_the_least(engine):
    values = [engine.table(device, name).slope * engine.table(device, name).ut
              for name in ("tt_cold", "ff_cold", "ss_cold") for device in (NMOS, PMOS)]
    assert engine.u_cold == pytest.approx(min(values))


def test_missing_corner_fails(kit):
    corners = [corner for corner in read_corners(LIMITS) if corner.name != "ss_cold"]
    with pytest.raises(SizingError, match="ss_cold"):
        Engine(PositionSensorSpec(), Tables(Path("data")), load_pelgrom(kit), corners)


# findings of the design review

def _check(sizing, name):
    return next(check for check in sizing.checks if check.name == name)


def test_review_o1_l1_b1_mc_floor_and_inversion_both_met(engine, sizing):
    mc = sizing.devices["mc"]
    squares = mc.w / mc.l
    least = inversion_squares(engine.table(PMOS, "ss_cold", mc.w, mc.l), 10e-9, 0.85)
    most = floor_squares(engine.table(PMOS, "ff_hot", mc.w, mc.l), -0.2, 1e-9 / 19, 3.0)
    assert least <= squares * 1.001 and squares <= most
    assert _check(sizing, "mc squares within floor").met


def test_review_b2_injection_within_limit(sizing):
    check = _check(sizing, "amplifier injection at ff_hot")
    assert check.met and check.value > 0


def test_review_o2_b3_offset_budget_includes_the_chain(sizing):
    assert set(sizing.offset) == {"amplifier", "chain", "mc", "translinear", "mirror", "sink", "total"}
    assert sizing.offset["chain"] <= 0.18 * 1.001
    assert 3 * sizing.offset["total"] <= 1.5
    chain = sizing.devices["chain"]
    assert chain.w * chain.l >= 16


def test_every_finger_within_the_model_range(sizing):
    for device in sizing.devices.values():
        assert device.finger_w <= 10.0 and device.segment_l <= 10.0, device.name


@pytest.mark.xfail(strict=True, reason="listed miss: a zero-drive pMOS sink does not track the end-node "
                                       "leakage over the corners")
def test_sink_covers_the_leakage_at_every_corner(sizing):
    assert all(check.met for check in sizing.checks if check.name.startswith("sink over leakage"))


@pytest.mark.xfail(strict=True, reason="listed miss: the chain gate current at the smallest input exceeds a "
                                       "third of the smallest end current at five corners")
def test_chain_gate_current_within_limit(sizing):
    assert all(check.met for check in sizing.checks if check.name.startswith("chain gate current"))


def test_chain_split_follows_the_node_count(kit):
    def split_for(nodes):
        return Engine(PositionSensorSpec(nodes=nodes), Tables(Path("data")), load_pelgrom(kit),
                      read_corners(LIMITS)).chain_split

    assert split_for(20) == pytest.approx(18 ** 0.5 / 38)
    assert split_for(5) == pytest.approx(3 ** 0.5 / 8)
