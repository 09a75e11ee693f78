import math
import re

import numpy as np
import pytest

from schwerpunkt.characterise import run_ngspice
from schwerpunkt.circuits.conveyor import FOLLOWER
from schwerpunkt.kit import kit_root
from schwerpunkt.loopcheck import (GAIN_FLOOR, HELPER_SENSE, PHASE_FLOOR, RAIL_SENSE, Cut, LoopcheckError, Margins,
                                   Point, ac_deck, check_operating_point, cut_inside, end_current, loops, margins, nodesets,
                                   open_netlist, read_complex, return_ratio, states, subcircuits, watched, worst)
from schwerpunkt.spec import PositionSensorSpec

FREQUENCY = np.logspace(-2, 8, 401)


def two_pole(gain: float, first: float, second: float) -> np.ndarray:
    s = 2j * np.pi * FREQUENCY
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def two_pole_margin(gain: float, first: float, second: float) -> float:
    """Phase margin of the two-pole loop from its formula: solve |T| = 1, then 180 less both poles' lag."""
    low, high = first, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        size = gain / math.sqrt((1 + (middle / first) ** 2) * (1 + (middle / second) ** 2))
        low, high = (middle, high) if size > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / first)) - math.degrees(math.atan(low / second))


def second_pole_for(margin: float, gain: float = 1000.0, first: float = 10.0) -> float:
    """The second pole that gives a two-pole loop a phase margin, by bisection on the hand formula."""
    low, high = 1.0, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (low, middle) if two_pole_margin(gain, first, middle) > margin else (middle, high)
    return math.sqrt(low * high)


def point(item: Margins) -> Point:
    return Point("tt", "state", 0.0, "conveyor1", 1e-9, margins=item)


def test_two_pole_margin_matches_the_hand_formula():
    item = margins(FREQUENCY, two_pole(1000.0, 10.0, 20e3))
    assert item.phase == pytest.approx(two_pole_margin(1000.0, 10.0, 20e3), abs=0.2)
    assert item.dc_db == pytest.approx(60.0, abs=0.01)
    assert math.isinf(item.gain)


@pytest.mark.parametrize("margin, fails", [(PHASE_FLOOR - 0.3, True), (PHASE_FLOOR + 0.3, False)])
def test_phase_margin_just_either_side_of_the_floor(margin, fails):
    item = margins(FREQUENCY, two_pole(1000.0, 10.0, second_pole_for(margin)))
    assert item.phase == pytest.approx(margin, abs=0.2)
    assert point(item).failed is fails


@pytest.mark.parametrize("gain_margin, fails", [(GAIN_FLOOR - 0.2, True), (GAIN_FLOOR + 0.2, False)])
def test_gain_margin_just_either_side_of_the_floor(gain_margin, fails):
    # an integrator crossing one at 1 kHz with 90 degrees, whose phase then
    # falls to -180 degrees where the gain is gain_margin below one
    unity = 1e3
    turn = unity * 10 ** (gain_margin / 20)
    lag = 90 * np.clip(np.log10(FREQUENCY / (1.1 * unity)) / math.log10(turn / (1.1 * unity)), 0, None)
    item = margins(FREQUENCY, unity / FREQUENCY * np.exp(1j * np.radians(-90 - lag)))
    assert item.gain == pytest.approx(gain_margin, abs=0.05)
    assert item.lowest > PHASE_FLOOR
    assert point(item).failed is fails


def test_positive_feedback_at_dc_fails():
    item = margins(FREQUENCY, -two_pole(1000.0, 10.0, 1e5))
    assert item.lowest == -math.inf
    assert point(item).failed


def test_a_loop_below_one_everywhere_has_its_gain_margin_only():
    item = margins(FREQUENCY, two_pole(0.25, 10.0, 1e3))
    assert math.isnan(item.unity) and item.phase == math.inf
    assert item.gain == pytest.approx(-20 * math.log10(0.25), abs=1e-3)
    assert not point(item).failed


def test_a_crossing_of_minus_180_below_the_crossover_is_undecided():
    # three poles give -270 degrees with the gain still far above one, and a
    # zero pair brings the phase back before the gain reaches one
    s = 2j * np.pi * FREQUENCY
    ratio = 1e6 * (1 + s / (2 * np.pi * 1e3)) ** 2 / ((1 + s / (2 * np.pi * 1.0)) ** 3 * (1 + s / (2 * np.pi * 1e6)))
    item = margins(FREQUENCY, ratio)
    assert item.conditional
    assert point(item).failed


@pytest.mark.parametrize("order", [(30.0, 50.0), (50.0, 30.0)])
def test_worst_picks_the_least_margin_in_either_order(order):
    points = [point(Margins(60.0, 1e3, value, 20.0, value)) for value in order]
    assert worst(points, lambda item: item.lowest).margins.lowest == 30.0


def test_worst_takes_a_point_without_margins_first():
    points = [point(Margins(60.0, 1e3, 50.0, 20.0, 50.0)), Point("tt", "state", 0.0, "conveyor2", 0.0,
                                                                   problem="no operating point")]
    assert worst(points, lambda item: item.lowest).loop == "conveyor2"


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(LoopcheckError, match="not written"):
        read_complex(tmp_path / "conveyor1_voltage.txt", 2)


def test_a_garbled_table_fails(tmp_path):
    path = tmp_path / "conveyor1_voltage.txt"
    path.write_text("frequency v(out1) v(out1) v(fgate1) v(fgate1)\n" + "1 2 3 4 x\n" * 30)
    with pytest.raises(LoopcheckError, match="cannot read"):
        read_complex(path, 2)


def test_a_table_with_too_few_columns_fails(tmp_path):
    path = tmp_path / "conveyor1_current.txt"
    path.write_text("frequency i(vinj)\n" + "1 2\n" * 30)
    with pytest.raises(LoopcheckError, match="complex vectors"):
        read_complex(path, 1)


def test_injections_over_other_frequencies_fail():
    voltage = np.column_stack([FREQUENCY, np.ones((FREQUENCY.size, 4))])
    current = np.column_stack([FREQUENCY * 2, np.ones((FREQUENCY.size, 2))])
    with pytest.raises(LoopcheckError, match="same frequencies"):
        return_ratio(voltage, current)


def test_a_missing_or_garbled_path_table_fails(tmp_path):
    with pytest.raises(LoopcheckError, match="not written"):
        nodesets(tmp_path / "path.txt")
    path = tmp_path / "path.txt"
    path.write_text("temp-sweep in1 xpsd.vx\n95 0.7 0.7\n0 0.69 nan\n")
    with pytest.raises(LoopcheckError, match="not all numbers"):
        nodesets(path)


def test_path_table_gives_the_last_point_of_every_node(tmp_path):
    path = tmp_path / "path.txt"
    path.write_text("temp-sweep in1 xpsd.vx n.xpsd.xm1.nsg13_lv_pmos#GP\n95 0.7 0.7 0.1\n0 0.69 0.691 0.2\n")
    assert nodesets(path) == {"in1": 0.69, "xpsd.vx": 0.691}


def test_the_opened_netlist_cuts_only_the_follower_gates(spec, devices):
    from schwerpunkt.circuits.sensor import sensor_subcircuits
    from schwerpunkt.netlist import write_spice
    text = write_spice(sensor_subcircuits(spec, devices), "psd")
    opened = open_netlist(text, spec)
    follower = [line for line in opened.splitlines() if line.lower().startswith(f"x{FOLLOWER.lower()}")]
    assert any(" out " in line for line in follower)
    assert any(" fgate " in line for line in follower)
    assert "out1 fgate1 psd_conveyor_open" in opened and "out2 fgate2 psd_conveyor_open" in opened
    conveyor2 = next(line for line in opened.splitlines() if line.startswith("Xconveyor2 "))
    assert " trimload " in conveyor2 and " trim " not in conveyor2
    servo = next(line for line in opened.splitlines() if line.startswith("Xservo "))
    assert " trim " in servo
    assert text.count("\n") < opened.count("\n")


def test_the_opened_netlist_cuts_the_rail_and_the_helper_inside_their_cells(spec, devices):
    from schwerpunkt.circuits.sensor import sensor_subcircuits
    from schwerpunkt.netlist import write_spice
    opened = open_netlist(write_spice(sensor_subcircuits(spec, devices), "psd"), spec)
    cells = subcircuits(opened)
    for cell, device, net, sense in (("psd_bias", "Mpasspu", "vpux", RAIL_SENSE),
                                     ("psd_servo", "Mhelper", "m1", HELPER_SENSE)):
        body = cells[cell][1]
        segments = [line.split() for line in body if re.fullmatch(rf"X{device}(_\d+)?", line.split()[0])]
        assert segments and all(tokens[2] == sense for tokens in segments)
        assert f"Vinj {sense} {net} dc 0 ac 0" in body and f"Iinj 0 {sense} dc 0 ac 0" in body


def test_a_cut_of_a_missing_device_or_net_is_refused(spec, devices):
    from schwerpunkt.circuits.sensor import sensor_subcircuits
    from schwerpunkt.netlist import write_spice
    text = write_spice(sensor_subcircuits(spec, devices), "psd")
    with pytest.raises(LoopcheckError, match="no Mnothing"):
        cut_inside(text, subcircuits(text), Cut("psd_bias", "Mnothing", "vpux", "sense"))
    with pytest.raises(LoopcheckError, match="no Mpasspu with its gate on vpu"):
        cut_inside(text, subcircuits(text), Cut("psd_bias", "Mpasspu", "vpu", "sense"))


def test_the_middle_states_split_the_light_between_both_ends():
    spec = PositionSensorSpec()
    chosen = {state.key: state for state in states(spec)}
    first, last = loops(spec)[:2]
    middle = chosen["10+11 most"]
    assert end_current(spec, middle, first) == pytest.approx(spec.input_max / 2)
    assert end_current(spec, middle, last) == pytest.approx(spec.input_max / 2)
    near = chosen["4"]
    assert end_current(spec, near, first) == pytest.approx(spec.input_max * 16 / 19)
    assert end_current(spec, near, first) + end_current(spec, near, last) == pytest.approx(spec.input_max)


def test_a_start_that_leaves_an_end_off_vx_gives_way_to_the_next(monkeypatch, tmp_path):
    from schwerpunkt import loopcheck
    spec = PositionSensorSpec()
    corner = next(item for item in loopcheck.read_corners(loopcheck.LIMITS) if item.name == "tt")
    tried = []

    def fake(deck, folder, root, limit):
        tried.append(folder.name)
        end = 0.70 + (25e-3 if folder.name == "direct" else 1e-3)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "path.txt").write_text(f"temp-sweep in1 xpsd.vx\n27 {end} 0.70\n")
        return ""

    monkeypatch.setattr(loopcheck, "run_ngspice", fake)
    values = loopcheck.solve_path(spec, corner, states(spec)[0], 0.0, tmp_path / "psd.spice", (), tmp_path,
                                  tmp_path / "point", ["in1"])
    assert tried == ["direct", "path_80"]
    assert values["in1"] == pytest.approx(0.701)
    monkeypatch.setattr(loopcheck, "run_ngspice", lambda deck, folder, root, limit: tried.append(folder.name))
    with pytest.raises(LoopcheckError, match="was not written"):
        loopcheck.solve_path(spec, corner, states(spec)[0], 0.0, tmp_path / "psd.spice", (), tmp_path,
                             tmp_path / "other", ["in1"])


def test_a_netlist_without_a_follower_is_refused(spec, devices):
    from schwerpunkt.circuits.sensor import sensor_subcircuits
    from schwerpunkt.netlist import write_spice
    text = write_spice(sensor_subcircuits(spec, devices), "psd").replace(f"X{FOLLOWER}", "Xother")
    with pytest.raises(LoopcheckError, match=f"no {FOLLOWER}"):
        open_netlist(text, spec)


def operating_output(values: dict) -> str:
    return "\n".join(f"v({name}) = {value:.6e}" for name, value in values.items()) + "\ni(vdd) = -1.5e-06\n"


def test_an_operating_point_off_the_path_or_off_vx_fails():
    spec = PositionSensorSpec()
    values = {name: 0.7 for name in watched(spec)}
    check_operating_point(spec, operating_output(values), dict(values), ["in1"])
    moved = dict(values, **{"xpsd.vg": 0.7 + 2e-3})
    with pytest.raises(LoopcheckError, match="off the path"):
        check_operating_point(spec, operating_output(moved), dict(values), [])
    away = dict(values, in1=0.7 + 25e-3)
    with pytest.raises(LoopcheckError, match="from vx"):
        check_operating_point(spec, operating_output(away), dict(away), ["in1"])
    check_operating_point(spec, operating_output(away), dict(away), [])


def test_double_injection_in_ngspice_matches_the_hand_formula(tmp_path):
    # a transconductor into an RC, buffered through an output resistance into
    # a second RC that closes the loop: T = gm R1 / ((1 + s R1 C1)(1 + s (Ro +
    # R2) C2)), broken between the buffer's resistance and the second RC, so
    # that both sides of the break have a finite impedance
    gm, r1, c1, ro, r2, c2 = 1e-3, 1e6, 1e-9, 1e3, 1e3, 1e-9
    deck = f"""* two-pole loop
G1 a 0 b 0 {gm}
R1 a 0 {r1}
C1 a 0 {c1}
E1 source 0 a 0 1
Ro source drive {ro}
Vinj load drive dc 0 ac 0
Iinj 0 load dc 0 ac 0
R2 load b {r2}
C2 b 0 {c2}
.control
set wr_vecnames
set wr_singlescale
alter @vinj[acmag] = 1
ac dec 40 0.01 100meg
wrdata voltage.txt v(drive) v(load)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 0.01 100meg
wrdata current.txt i(vinj)
quit
.endc
.end
"""
    run_ngspice(deck, tmp_path, kit_root("ihp-sg13g2"))
    frequency, ratio = return_ratio(read_complex(tmp_path / "voltage.txt", 2), read_complex(tmp_path / "current.txt", 1))
    item = margins(frequency, ratio)
    first, second = 1 / (2 * math.pi * r1 * c1), 1 / (2 * math.pi * (ro + r2) * c2)
    assert item.dc_db == pytest.approx(20 * math.log10(gm * r1), abs=0.05)
    assert item.phase == pytest.approx(two_pole_margin(gm * r1, first, second), abs=0.5)


def listed_run(monkeypatch, points, listed):
    from schwerpunkt import loopcheck
    monkeypatch.setattr(loopcheck, "run", lambda *arguments: points)
    monkeypatch.setattr(loopcheck, "LISTED_POINTS", listed)
    return loopcheck.main(["--corner", "tt"])


def held(value):
    return Point("tt", "state", 0.0, "conveyor1", 1e-9, margins=Margins(60.0, 1e3, value, 20.0, value), state_key="19")


@pytest.mark.parametrize("margin, listed, code", [
    (PHASE_FLOOR + 1, {}, 0),
    (PHASE_FLOOR - 1, {}, 1),
    (PHASE_FLOOR - 1, {("conveyor1", "tt", "19", 0): "listed"}, 0),
    (PHASE_FLOOR + 1, {("conveyor1", "tt", "19", 0): "listed"}, 1),
    (PHASE_FLOOR - 1, {("conveyor1", "tt", "19", 1): "listed"}, 1),
])
def test_listed_points_gate_nothing_and_a_held_one_fails(monkeypatch, margin, listed, code):
    assert listed_run(monkeypatch, [held(margin)], listed) == code


def test_a_point_without_an_operating_point_fails(monkeypatch):
    point = Point("tt", "state", 0.0, "conveyor1", 1e-9, problem="no operating point", state_key="19")
    assert listed_run(monkeypatch, [point], {}) == 1


def test_rail_and_helper_loops_against_the_sizing(tmp_path, engine, devices, spec):
    # tt, 27 C, 10 nA in the middle: both loops' unity from the sizing
    # against ngspice's double injection, so a capacitor off by two or a gain
    # left out shows. The sizing's vpu margin takes the second pole at its
    # least over the corners, so it is a floor to ngspice's at tt.
    from schwerpunkt import loopcheck
    from schwerpunkt.build import render
    from schwerpunkt.sizing.bias import BIAS, rail_margin, rail_unity
    from schwerpunkt.sizing.conveyor import mim_capacitance as farad
    from schwerpunkt.sizing.servo import helper_unity
    netlist = tmp_path / "psd.spice"
    netlist.write_text(render(spec)["views/psd.spice"])
    opened = tmp_path / "psd_open.spice"
    opened.write_text(open_netlist(netlist.read_text(), spec))
    corner = engine.corners["tt"]
    state = next(item for item in states(spec) if item.key == "10+11 most")
    points = {point.loop: point for point in
              loopcheck.point_runs(spec, corner, state, 0.0, opened, kit_root(spec.kit), tmp_path / "point")}
    rail, helper = points["vpu"], points["helper"]
    assert rail.margins and helper.margins, rail.problem
    follower, mirror = devices["vpu_follower"], devices["servo_mirror"]
    assert rail.margins.phase > rail_margin(engine, "tt", follower, farad(devices["vpu_comp"])) - 3
    assert rail.margins.unity == pytest.approx(rail_unity(engine, "tt", follower, farad(devices["vpu_comp"])),
                                               rel=0.3)
    # balanced, the mirror carries half the transconductor's tail
    assert helper.margins.unity == pytest.approx(
        helper_unity(engine, "tt", mirror, farad(devices["servo_helper_cap"])) / 2, rel=0.3)
    assert BIAS.rail_margin_least < rail.margins.phase


def test_the_operating_point_deck_has_no_sweeps():
    spec = PositionSensorSpec()
    corner = type("Corner", (), {"name": "tt", "process": "tt", "temp": 27.0})()
    state = states(spec)[0]
    both = ac_deck(spec, corner, state, 0.0, "psd.spice", {"in1": 0.7}, loops(spec))
    alone = ac_deck(spec, corner, state, 0.0, "psd.spice", {"in1": 0.7}, loops(spec), sweeps=False)
    assert both.count("\nac ") == 2 * len(loops(spec)) and "\nac " not in alone
    assert "\nop\n" in alone and ".nodeset v(in1)=0.7" in alone
