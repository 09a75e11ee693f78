import numpy as np
import pytest

from schwerpunkt.build import render
from schwerpunkt.characterise import read_corners, run_deck
from schwerpunkt.kit import kit_root, load_pelgrom
from schwerpunkt.model import ModelError, ideal, solve, spot, thermal_voltage
from schwerpunkt.opcheck import cascode_bias, read_sweep, sweep_deck
from schwerpunkt.sizing import Engine
from schwerpunkt.spec import PositionSensorSpec
from schwerpunkt.tables import Tables
from schwerpunkt.transfer_plot import read_position
from schwerpunkt import DATA, LIMITS

UT = thermal_voltage(27.0)


# the model alone

@pytest.mark.parametrize("node", [1, 2, 10, 11, 19, 20])
def test_a_spot_splits_by_the_chain_lengths(node):
    solution = solve(spot(20, node, 1e-9), 6.0, 1e-7, UT)
    assert solution.first == pytest.approx(1e-9 * (20 - node) / 19)
    assert solution.last == pytest.approx(1e-9 * (node - 1) / 19)
    assert solution.output == pytest.approx(ideal(20, node, 1e-7))


def test_three_nodes_by_hand():
    # one inner node between two devices: p = 1 - I / (2 I_dev), with I_dev = alpha I
    solution = solve([0.0, 2e-9, 0.0], 4.0, 1e-7, UT)
    assert solution.voltages[1] == pytest.approx(0.7 + UT * np.log(1 - 1 / 8))
    assert solution.first == pytest.approx(1e-9) and solution.output == pytest.approx(0.0, abs=1e-20)


def test_a_spread_input_is_its_centroid():
    inputs = np.zeros(20)
    inputs[[4, 14]] = 1e-9
    # nodes 5 and 15 carry equal light, so the output is that of their mean position, node 10
    assert solve(inputs, 6.0, 1e-7, UT).output == pytest.approx((ideal(20, 5, 1e-7) + ideal(20, 15, 1e-7)) / 2)
    assert solve(inputs, 6.0, 1e-7, UT).output == pytest.approx(ideal(20, 10, 1e-7))


def test_output_scales_with_ib_and_changes_sign_with_the_ends():
    near, far = (solve(spot(20, node, 1e-9), 6.0, 1e-7, UT).output for node in (5, 16))
    assert near == pytest.approx(-far)
    assert solve(spot(20, 5, 1e-9), 6.0, 5e-8, UT).output == pytest.approx(near / 2)


@pytest.mark.parametrize("inputs, alpha, message", [
    ([0.0, 1e-9], 6.0, "three nodes"),
    ([0.0, 0.0, 0.0], 6.0, "not all zero"),
    ([0.0, -1e-9, 0.0], 6.0, "negative"),
    ([0.0, float("nan"), 0.0], 6.0, "finite"),
    ([0.0, 1e-9, 0.0], 0.0, "positive"),
    (list(spot(20, 10, 1e-9)), 4.7, "too small"),
])
def test_bad_inputs_fail(inputs, alpha, message):
    with pytest.raises(ModelError, match=message):
        solve(inputs, alpha, 1e-7, UT)


def test_a_spot_off_the_chain_fails():
    with pytest.raises(ModelError):
        spot(20, 21, 1e-9)


# the model against the simulated core

@pytest.fixture(scope="module")
def core(tmp_path_factory, kit):
    spec = PositionSensorSpec()
    engine = Engine(spec, Tables(DATA), load_pelgrom(kit), read_corners(LIMITS))
    devices = engine.size().devices
    folder = tmp_path_factory.mktemp("model")
    netlist = folder / "psd_chain.spice"
    netlist.write_text(render(spec)["views/psd_chain.spice"])
    runs = {}
    for current in (1e-9, 1e-8):
        run = folder / f"sweep_{current:g}"
        run_deck(sweep_deck(spec, devices, netlist, engine.corners["tt"], current,
                                cascode_bias(engine, devices, "tt")), run, kit_root(spec.kit),
                 columns=2, least_rows=2)
        runs[current] = read_sweep((run / "ngspice.out").read_text(), spec, devices)
    return spec, runs


@pytest.mark.parametrize("current", [1e-9, 1e-8])
def test_model_matches_the_core_at_every_position(core, current):
    # within 2 % of 2 Ib: a swapped I1 and I2 moves an end position by 100 %, a halved Ib by 25 %
    spec, runs = core
    for node, point in enumerate(runs[current], start=1):
        model = solve(spot(spec.nodes, node, current), spec.alpha, spec.ib, UT)
        assert point["output"] == pytest.approx(model.output, abs=0.02 * 2 * spec.ib), node
        assert point["mc1"] == pytest.approx(model.first, rel=0.05, abs=0.02 * current), node


def test_model_matches_the_chain_voltages_at_the_middle(core):
    # the dip at the spot is about 48 mV at 1 nA; 3 mV catches a wrong alpha or a device far from weak inversion
    spec, runs = core
    point = runs[1e-9][9]
    model = solve(spot(spec.nodes, 10, 1e-9), spec.alpha, spec.ib, UT)
    simulated = np.array([point[f"v{node}"] for node in range(1, spec.nodes + 1)])
    assert np.max(np.abs(simulated - model.voltages)) < 3e-3


# the model against the whole sensor in its own bias, through the position bench

@pytest.fixture(scope="module")
def whole(tmp_path_factory, kit):
    from test_benches import run_bench

    spec = PositionSensorSpec()
    cell = render(spec)["views/psd.spice"]
    folder = tmp_path_factory.mktemp("whole")
    tables = {}
    for iin in ("1n", "10n"):
        returncode, log, _ = run_bench("position", cell, folder / iin, iin=iin, models=True)
        solved = returncode == 0 and "Error" not in log
        tables[iin] = read_position(folder / iin / "position.txt", spec.nodes) if solved else log[-2000:]
    return spec, tables


@pytest.mark.parametrize("iin, current", [("1n", 1e-9), ("10n", 1e-8)])
@pytest.mark.xfail(strict=True, reason="listed miss: with the fast conveyors and the servo the position bench "
                                       "finds no first point of the whole sensor at tt")
def test_model_matches_the_whole_sensor_at_every_position(whole, iin, current):
    # tt, 27 C; within 2 % of 2 Ib, as for the core: a swapped I1 and I2 moves an
    # end position by 100 %, a halved Ib by 25 %
    spec, tables = whole
    assert not isinstance(tables[iin], str), tables[iin]
    for node, output in enumerate(tables[iin], start=1):
        model = solve(spot(spec.nodes, node, current), spec.alpha, spec.ib, UT)
        assert output == pytest.approx(model.output, abs=0.02 * 2 * spec.ib), node
