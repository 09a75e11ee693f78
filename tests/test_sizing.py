from pathlib import Path

import numpy as np
import pytest

from schwerpunkt.characterise import read_corners
from schwerpunkt.kit import NMOS, PMOS, KitError, load_pelgrom, read_pelgrom
from schwerpunkt.sizing import (Check, Engine, SizingError, channel_drive, floor_squares,
                                inversion_squares, mismatch_area, overdrive, pick_worst, saturation_need, shape,
                                size_sensor, split)
from schwerpunkt.sizing.leakage import Leakage, node_voltages, worst_position
from schwerpunkt.spec import PositionSensorSpec
from schwerpunkt.tables import DeviceTable, TableError, Tables

LIMITS = Path("signoff/psd.limits.toml")
UT = 8.617333262e-5 * 300.15


@pytest.fixture(scope="module")
def sizing():
    return size_sensor(PositionSensorSpec())


def _check(sizing, start):
    return [check for check in sizing.checks if check.name.startswith(start)]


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
    most = floor_squares(table, -0.15, 52.6e-12, 3.0)
    assert 1.01 * most * table.channel(-0.15) > 52.6e-12 / 3 > 0.99 * most * table.channel(-0.15)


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


# saturation margins

def _table(n=1.25, temp=27.0, floor=1e-13):
    # weak inversion joined to a square law, with a junction floor
    drive = np.arange(-0.4, 1.2, 0.005)
    ut = 8.617333262e-5 * (temp + 273.15)
    x = np.log1p(np.exp(drive / (2 * n * ut)))
    current = 1e-8 * x ** 2 + floor
    return DeviceTable(device="probe", corner="tt", temp=temp, length=10.0, width=10.0, drive=drive,
                       current=current, gm_over_id=np.gradient(current, drive) / current)


def test_overdrive_by_hand():
    # weak inversion has none; at gm/ID = 8 the square law gives 2/8 less 2 n UT
    assert overdrive(1 / (1.3 * UT), 1.3, UT) == 0.0
    assert overdrive(8.0, 1.3, UT) == pytest.approx(0.25 - 2.6 * UT)


def test_saturation_need_is_four_ut_in_weak_inversion():
    table = _table()
    assert saturation_need(table, 1e-11) == pytest.approx(4 * table.ut, rel=0.05)
    assert saturation_need(table, 1e-6) > 4 * table.ut + 0.1


def test_channel_drive_below_the_floor_follows_the_slope():
    table = _table(floor=1e-12)
    high, low = channel_drive(table, 1e-10), channel_drive(table, 1e-11)
    assert high - low == pytest.approx(table.slope * table.ut * np.log(10), rel=0.05)
    with pytest.raises(SizingError):
        channel_drive(table, 0.0)
    with pytest.raises(SizingError):
        channel_drive(table, 1.0)


# the chain in pseudo-voltage form

def test_node_voltages_by_hand():
    # middle node of 20 at alpha = 6: 1 - 10 * 9 / (19 * 6) = 0.2105, so the spot sits UT ln(0.2105) below vx
    voltages = node_voltages(20, 10, 1e-9, 6e-9, 0.7, UT)
    assert voltages[0] == voltages[-1] == pytest.approx(0.7)
    assert voltages[9] == pytest.approx(0.7 + UT * np.log(1 - 90 / 114), rel=1e-9)
    assert np.all(voltages <= 0.7 + 1e-12) and np.argmin(voltages) == 9


def test_node_voltages_refuse_a_chain_too_weak_for_its_input():
    # 4.74 times the input is the least a device must carry at the middle node
    node_voltages(20, 10, 1e-9, 4.8e-9, 0.7, UT)
    with pytest.raises(SizingError):
        node_voltages(20, 10, 1e-9, 4.7e-9, 0.7, UT)
    with pytest.raises(SizingError):
        node_voltages(20, 21, 1e-9, 6e-9, 0.7, UT)


@pytest.mark.parametrize("net, spread, worst", [(5e-12, 2e-12, 7e-12), (-5e-12, 2e-12, 7e-12)])
def test_leakage_worst_adds_the_spread_on_its_own_side(net, spread, worst):
    case = Leakage(spot=1, chain_gate=net, chain_junction=0.0, cancel=0.0, ends=0.0, idle=0.0, spread=spread)
    assert case.worst == pytest.approx(worst)


def _case(spot, net, spread=0.0):
    return Leakage(spot=spot, chain_gate=net, chain_junction=0.0, cancel=0.0, ends=0.0, idle=0.0, spread=spread)


@pytest.mark.parametrize("order", [(3, 7), (7, 3)])
def test_worst_position_in_both_orders(order):
    cases = {spot: _case(spot, -9e-12 if spot == 7 else 8e-12) for spot in order}
    assert worst_position(cases).spot == 7


@pytest.mark.parametrize("order", [(10, 11), (11, 10)])
def test_mirrored_positions_tie_to_the_lower_node_in_both_orders(order):
    # the same leakage but for rounding goes to node 10 whichever comes first
    cases = {spot: _case(spot, 5e-11 * (1 + (1e-13 if spot == 11 else 0))) for spot in order}
    assert worst_position(cases).spot == 10


@pytest.mark.parametrize("order", [(10, 11), (11, 10)])
def test_a_real_difference_is_no_tie(order):
    # 1e-8 apart relative is past the tie, so the larger wins in either order
    cases = {spot: _case(spot, 5e-11 * (1 + (1e-8 if spot == 11 else 0))) for spot in order}
    assert worst_position(cases).spot == 11


def test_worst_position_of_nothing_fails():
    with pytest.raises(SizingError):
        worst_position({})


@pytest.mark.parametrize("net, met", [(19.9e-12, True), (20.1e-12, False), (-19.9e-12, True), (-20.1e-12, False)])
def test_leakage_limit_on_both_sides(net, met):
    case = _case(10, net)
    assert Check("net leakage", case.worst, 20e-12, "A", "max").met is met


# the sized sensor

def test_review_o1_l1_b1_mc_floor_and_inversion_both_met(engine, sizing):
    # the gate of an idle Mc sits at vdd, 0.2 V above its source on vmc
    mc = sizing.devices["mc"]
    squares = mc.w / mc.l
    least = inversion_squares(engine.table(PMOS, "ss_cold", mc.w, mc.l), 10e-9, 0.85)
    most = floor_squares(engine.table(PMOS, "ff_hot", mc.w, mc.l), -0.2, 1e-9 / 19, 3.0)
    assert least <= squares * 1.001 and squares <= most
    assert all(check.met for check in _check(sizing, "mc squares within floor"))


def test_every_finger_within_the_model_range(sizing):
    for device in sizing.devices.values():
        if device.model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            assert device.finger_w <= 10.0 and device.segment_l <= 10.0, device.name


def test_offset_budget_meets_its_target(sizing):
    assert set(sizing.offset) == {"servo", "chain", "mc", "translinear", "mirror", "cancel", "total"}
    assert sizing.offset["chain"] == pytest.approx(0.21, rel=0.02)
    assert 3 * sizing.offset["total"] <= 1.5 * 1.001


def test_chain_is_near_square_within_the_replica_floor(sizing):
    chain = sizing.devices["chain"]
    assert 0.7 < chain.w / chain.l <= 1.0
    assert all(check.met for check in _check(sizing, "replica floor"))


def test_review_a1_amplifier_saturated_over_its_range_at_every_corner(sizing):
    checks = _check(sizing, "OTA")
    assert len(checks) == 5 * 7
    assert all(check.met for check in checks), [check.name for check in checks if not check.met]


def test_normalizer_tail_saturated_at_every_corner(sizing):
    checks = _check(sizing, "tail source saturated")
    assert len(checks) == 7 and all(check.met for check in checks)


@pytest.mark.xfail(strict=True, reason="listed miss: at ff, 0 C the net leakage is 36.7 pA against 20 pA, since "
                                       "the servo's pMOS input pair adds its gate current to both end nodes")
def test_review_c1_leakage_within_limit_at_the_cold_and_typical_corners(sizing):
    checks = [check for check in _check(sizing, "net leakage") if "_hot" not in check.name]
    assert len(checks) == 4 and all(check.met for check in checks)


@pytest.mark.xfail(strict=True, reason="listed miss: at the three 85 C corners the net leakage of the chain and "
                                       "both end nodes at 1 nA is 40 to 95 pA against 20 pA: the chain's "
                                       "junctions, the ends' input gates and Mc's drain segment")
def test_review_c1_leakage_within_limit_at_every_corner(sizing):
    assert all(check.met for check in _check(sizing, "net leakage"))


def test_missing_leakage_table_fails(tmp_path, kit):
    for path in Path("data").glob("*.csv"):
        if not path.name.startswith("junction_"):
            (tmp_path / path.name).write_text(path.read_text())
    with pytest.raises(TableError, match="missing"):
        size_sensor(PositionSensorSpec(), tmp_path)


def test_garbled_gate_table_fails(tmp_path, kit):
    for path in Path("data").glob("*.csv"):
        (tmp_path / path.name).write_text(path.read_text())
    target = tmp_path / "gate_split_sg13_lv_pmos_ff_hot.csv"
    lines = target.read_text().splitlines()
    lines[5] = lines[5].replace(",", ",x", 1)
    target.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match="cannot read"):
        size_sensor(PositionSensorSpec(), tmp_path)


def _input_headroom(kit, devices, vx):
    from dataclasses import replace

    from schwerpunkt.sizing import Design
    from schwerpunkt.sizing.conveyor import check_fast

    engine = Engine(PositionSensorSpec(), Tables(Path("data")), load_pelgrom(kit), read_corners(LIMITS),
                    replace(Design(), vx=vx))
    check_fast(engine, devices)
    checks = [check for check in engine.checks if check.name.startswith("OTA input saturated")]
    assert len(checks) == 7
    return min(check.value - check.limit for check in checks)


@pytest.mark.parametrize("side, met", [(-0.015, True), (0.015, False)])
def test_amplifier_input_headroom_just_past_its_limit(kit, sizing, side, met):
    # a higher vx lifts the tail node into the room that the input pair's drain needs, nearly one
    # for one, so the margin at vx = 0.7 V says where it runs out; a few steps settle the body effect
    vx = 0.7
    for _ in range(3):
        vx += _input_headroom(kit, sizing.devices, vx)
    assert (_input_headroom(kit, sizing.devices, vx + side) >= 0) is met
