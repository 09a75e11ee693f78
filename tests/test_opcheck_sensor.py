import math
from dataclasses import replace
from pathlib import Path

import pytest

from schwerpunkt import opcheck
from schwerpunkt.build import render
from schwerpunkt.characterise import run_deck
from schwerpunkt.opcheck import (CURRENT_TOLERANCE, END_TOLERANCE, OUTPUT_TOLERANCE, SOLVE, VOLTAGE_TOLERANCE,
                                 Comparison, OpcheckError, check_netlist, last, places, read_values, sensor_compare,
                                 sensor_currents, sensor_deck, sensor_vectors, sensor_voltages, skipped, solve_row,
                                 worst)
from schwerpunkt.sizing.bias import BIAS

CURRENT = 10e-9


@pytest.fixture(scope="module")
def predicted(engine, devices):
    values = sensor_currents(engine, devices, "tt", CURRENT)
    values.update(sensor_voltages(engine, devices, "tt", CURRENT, {"vx": engine.design.vx, "vmc": engine.vmc,
                                                                   "vpu": engine.vmc + engine.design.idle_drive}))
    return values


def _compare(engine, predicted, **changes):
    simulated = dict(predicted, **changes)
    return sensor_compare("case", engine.spec, predicted, simulated)


def _row(items, name):
    found = [item for item in items if item.quantity == name]
    assert len(found) == 1, name
    return found[0]


# comparisons without ngspice

def test_exact_match_is_met(engine, predicted):
    items = _compare(engine, predicted)
    assert items and all(item.met for item in items)


@pytest.mark.parametrize("key, label, tolerance", [
    ("vg", "vg", VOLTAGE_TOLERANCE),
    ("vmc", "vmc", VOLTAGE_TOLERANCE),
    ("follow", "vx follower gate", VOLTAGE_TOLERANCE),
    ("vx", "vx", BIAS.vx_tolerance),
    ("end2", "end 2 at vx", END_TOLERANCE),
    ("dummy", "dummy node at vx", END_TOLERANCE),
])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("shift, met", [(0.99, True), (1.01, False)])
def test_voltages_just_inside_and_past(engine, predicted, key, label, tolerance, sign, shift, met):
    items = _compare(engine, predicted, **{key: predicted[key] + sign * shift * tolerance})
    assert _row(items, label).met is met


@pytest.mark.parametrize("key", ["bias.Mstartvg", "chain.Mreplica", "bias.Mfollow", "cancel.conveyor.Mc"])
@pytest.mark.parametrize("ratio, met", [(1 + 0.99 * CURRENT_TOLERANCE, True), (1 + 1.01 * CURRENT_TOLERANCE, False),
                                        (1 - 0.99 * CURRENT_TOLERANCE, True), (1 - 1.01 * CURRENT_TOLERANCE, False)])
def test_currents_just_inside_and_past(engine, predicted, key, ratio, met):
    items = _compare(engine, predicted, **{key: predicted[key] * ratio})
    assert _row(items, f"{key} current").met is met


@pytest.mark.parametrize("shift, met", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_output_just_inside_and_past(engine, predicted, shift, met):
    span = 2 * engine.spec.ib
    items = _compare(engine, predicted, output=predicted["output"] + shift * OUTPUT_TOLERANCE * span)
    assert _row(items, "output current in 2 Ib").met is met


def test_a_factor_of_two_in_a_current_fails(engine, predicted):
    for key in ("bias.Mstartvg", "bias.Msum", "bias.Mcopy2", "normalizer.M4", "conveyor2.Mc"):
        assert not _row(_compare(engine, predicted, **{key: 2 * predicted[key]}), f"{key} current").met
        assert not _row(_compare(engine, predicted, **{key: predicted[key] / 2}), f"{key} current").met


@pytest.mark.parametrize("first, second", [(1.30, 1.10), (1.10, 1.30)])
def test_chain_side_reports_its_worst_device_in_either_order(engine, predicted, first, second):
    items = _compare(engine, predicted, **{"chain.M2": predicted["chain.M2"] * first,
                                           "chain.M3": predicted["chain.M3"] * second})
    worse = "chain.M2" if first > second else "chain.M3"
    row = _row(items, f"{worse} current, worst of M1 to M4")
    assert not row.met and row.error == pytest.approx(max(first, second) - 1)


@pytest.mark.parametrize("key", ["chain.M1", "chain.M4"])
def test_a_chain_value_that_is_no_number_is_the_worst(engine, predicted, key):
    items = _compare(engine, predicted, **{key: float("nan")})
    assert not _row(items, f"{key} current, worst of M1 to M4").met


def test_far_side_of_the_chain_is_its_own_row(engine, predicted):
    items = _compare(engine, predicted, **{"chain.M19": predicted["chain.M19"] * 1.5})
    assert not _row(items, "chain.M19 current, worst of M5 to M19").met
    assert [item.met for item in items if "worst of M1 to M4" in item.quantity] == [True]


@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_two_in_either_order(order):
    inside = Comparison("case", "inside", 1.0, 1.05, 0.1, relative=True)
    past = Comparison("case", "past", 1.0, 0.85, 0.1, relative=True)
    pair = [inside, past] if order == 0 else [past, inside]
    assert worst(pair) is past


def test_worst_of_nothing_fails():
    with pytest.raises(OpcheckError):
        worst([])


def test_a_missing_simulated_value_fails(engine, predicted):
    simulated = dict(predicted)
    del simulated["bias.Mvg"]
    with pytest.raises(OpcheckError, match="bias.Mvg"):
        sensor_compare("case", engine.spec, predicted, simulated)


# the printout

def _printout(vectors, **changes):
    values = dict.fromkeys(vectors, "1.0")
    values.update(changes)
    return "\n".join(f"{last(vectors[key])} = {value}" for key, value in values.items()) + "\n"


def test_printout_is_read_by_key(engine, devices):
    vectors = sensor_vectors(engine.spec, devices)
    values = read_values(_printout(vectors, vg="3.5e-01"), vectors, "probe")
    assert values["vg"] == 0.35 and set(values) == set(vectors)


@pytest.mark.parametrize("key, value, message", [
    ("vg", None, "printed no"),
    ("bias.Mstartvg", None, "printed no"),
    ("bias.Mstartvg", "abc", "cannot read"),
    ("vx", "nan", "not a number"),
    ("bias.Mcopy2", "naWarning from checkvalid: vector vout#branch is not available", "printed no"),
])
def test_a_missing_or_garbled_value_fails(engine, devices, key, value, message):
    vectors = sensor_vectors(engine.spec, devices)
    text = _printout(vectors, **({key: value} if value is not None else {}))
    if value is None:
        text = text.replace(f"{last(vectors[key])} = 1.0\n", "")
    with pytest.raises(OpcheckError, match=message):
        read_values(text, vectors, "probe")


def test_only_the_last_point_of_the_temperature_path_is_read(engine, devices):
    vectors = sensor_vectors(engine.spec, devices)
    # the first point of a node voltage printed under its name at index 0
    text = _printout(vectors).replace("v(xpsd.vx)[32] = 1.0", "v(xpsd.vx)[0] = 1.0")
    with pytest.raises(OpcheckError, match="printed no v.xpsd.vx..32."):
        read_values(text, vectors, "probe")
    assert last("@n.xpsd.xm1.nsg13_lv_pmos[ids]") == "@n.xpsd.xm1.nsg13_lv_pmos[ids]"


def test_a_point_from_the_transient_op_never_passes():
    solved = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
    assert solve_row("case", solved).met
    assert not solve_row("case", solved + "Note: Transient op started\nNote: Transient op finished successfully\n").met


# devices and deck

def test_probes_follow_the_instance_path(engine, devices):
    probes = {place.key: place.probe for place in places(engine.spec, devices)}
    assert probes["conveyor1.Mc"] == "@n.xpsd.xconveyor1.xmc_0.nsg13_lv_pmos[ids]"
    assert probes["cancel.conveyor.Mc"] == "@n.xpsd.xcancel.xconveyor.xmc_0.nsg13_lv_pmos[ids]"
    assert probes["bias.Mfollow"] == "@n.xpsd.xbias.xmfollow.nsg13_lv_nmos[ids]"
    assert probes["chain.M3"] == "@n.xpsd.xchain.xm3.nsg13_lv_pmos[ids]"


def test_every_device_is_compared_or_skipped_with_a_reason(engine, devices):
    currents = sensor_currents(engine, devices, "tt", CURRENT)
    left_out = dict(skipped(engine.spec, devices, currents))
    dummies = {f"cancel.Mdummy{index}" for index in range(1, engine.spec.nodes)}
    servo = {f"servo.{name}" for name in ("Mgmtail", "Mgma", "Mgmb", "Mmirrora", "Mmirrorb", "Mhelper", "Mhelpersink",
                                          "Mswitch", "Mclamp", "Mdet1", "Mdet2", "Mdetloadb", "Mholddriver", "Mholdsink")}
    assert set(left_out) == dummies | servo | {"bias.Mcap", "conveyor1.Mstart", "conveyor2.Mstart", "conveyor1.Mzeroshunt",
                                               "conveyor2.Mzeroshunt"}
    assert all(left_out.values())
    assert "bias.Mstartvg" in currents and "chain.Mreplica" in currents


def test_a_device_without_prediction_fails(engine, devices):
    currents = sensor_currents(engine, devices, "tt", CURRENT)
    del currents["bias.Mstartvg"]
    with pytest.raises(OpcheckError, match="bias.Mstartvg"):
        skipped(engine.spec, devices, currents)


def test_a_prediction_for_a_lost_device_fails(engine, devices):
    currents = dict(sensor_currents(engine, devices, "tt", CURRENT), **{"bias.Mnone": 1e-9})
    with pytest.raises(OpcheckError, match="bias.Mnone"):
        skipped(engine.spec, devices, currents)


def test_deck_feeds_the_sensor_from_vdd_and_iref_alone(engine, devices):
    spec = engine.spec
    vectors = sensor_vectors(spec, devices)
    deck = sensor_deck(spec, Path("psd.spice"), engine.corners["ss_cold"], CURRENT, list(vectors.values()))
    lines = deck.splitlines()
    assert lines[0].startswith("* ")
    assert ".lib cornerMOSlv.lib mos_ss" in lines and ".temp 0" in lines
    assert "Iref vdd iref 1e-07" in lines and "Vout iout 0 0.6" in lines
    assert ".options gmin=1e-15 abstol=1e-13" in lines and "gminsteps" not in deck
    assert "set num_threads=1" in lines
    sinks = [line for line in lines if line.startswith("Iin")]
    assert len(sinks) == spec.nodes
    assert [line for line in sinks if not line.endswith(" 0")] == ["Iin5 in5 0 1e-08"]
    assert all(f"print {last(vector)}" in lines for vector in vectors.values())
    assert "dc temp 80 0 -2.5" in lines and "op" not in lines
    assert not any(line.startswith(("V", "I")) and "vx" in line.split()[1:3] for line in lines)


@pytest.mark.parametrize("temp, passes", [(78.9, True), (79.1, False), (80.9, False), (81.1, True)])
def test_the_deck_needs_a_corner_away_from_the_start_of_its_path(engine, devices, temp, passes):
    spec = engine.spec
    vectors = list(sensor_vectors(spec, devices).values())
    corner = replace(engine.corners["tt"], temp=temp)
    if passes:
        assert f"dc temp 80 {temp:g} {(temp - 80) / 32!r}" in sensor_deck(spec, Path("p"), corner, CURRENT, vectors)
    else:
        with pytest.raises(OpcheckError, match="within 1 C of the start"):
            sensor_deck(spec, Path("p"), corner, CURRENT, vectors)


def test_netlist_must_match_the_sizing(tmp_path, engine, devices):
    spec = engine.spec
    netlist = tmp_path / "psd.spice"
    with pytest.raises(OpcheckError, match="missing"):
        check_netlist(netlist, spec, devices)
    text = render(spec)["views/psd.spice"]
    netlist.write_text(text)
    check_netlist(netlist, spec, devices)
    netlist.write_text(text.replace("XMstartvg_0 sum vbp", "XMstartvg_0 sum vdd"))
    with pytest.raises(OpcheckError, match="differs"):
        check_netlist(netlist, spec, devices)


@pytest.mark.parametrize("sensor, code", [([Comparison("case", "vg", 0.4, 0.4, 0.01)], 0),
                                          ([Comparison("case", "vg", 0.4, 0.42, 0.01)], 1),
                                          ([Comparison("case", "vg", 0.4, math.nan, 0.01)], 1)])
def test_the_run_fails_on_any_miss(monkeypatch, capsys, sensor, code):
    core = [Comparison("case", "end 1 at vx", 0.7, 0.7, END_TOLERANCE)]
    monkeypatch.setattr(opcheck, "opcheck", lambda *arguments: (core, sensor, [("bias.Mcap", "capacitor")]))
    assert opcheck.main([]) == code
    assert "Whole sensor in its own bias" in capsys.readouterr().out


TAIL = "vx amplifier tail node"


@pytest.mark.parametrize("sensor, code", [
    ([Comparison("tt, 1 nA on node 5", TAIL, 0.42, 0.40, 0.01)], 0),
    ([Comparison("tt, 1 nA on node 5", TAIL, 0.42, 0.415, 0.01)], 1),
    ([Comparison("tt, 1 nA on node 5", "vg", 0.42, 0.40, 0.01), Comparison("tt, 1 nA on node 5", TAIL, 0.42, 0.40, 0.01)], 1),
    ([Comparison("ss_cold, 1 nA on node 5", SOLVE, 0.0, 1.0, 0.0), Comparison("ss_cold, 1 nA on node 5", "vg", 0.4, 0.9, 0.01)], 0),
    ([Comparison("ss_cold, 1 nA on node 5", SOLVE, 0.0, 0.0, 0.0), Comparison("ss_cold, 1 nA on node 5", "vg", 0.4, 0.9, 0.01)], 1),
    ([Comparison("ss_cold, 1 nA on node 5", SOLVE, 0.0, 1.0, 0.0), Comparison("ff_hot, 1 nA on node 5", "vg", 0.4, 0.9, 0.01)], 1),
])
def test_listed_misses_gate_nothing_and_a_met_one_fails(monkeypatch, capsys, sensor, code):
    # ss_cold listed whole, as it was while ngspice found no operating point there
    monkeypatch.setattr(opcheck, "LISTED_CORNERS", {"ss_cold": "no operating point"})
    core = [Comparison("case", "end 1 at vx", 0.7, 0.7, END_TOLERANCE)]
    monkeypatch.setattr(opcheck, "opcheck", lambda *arguments: (core, sensor, []))
    assert opcheck.main([]) == code


@pytest.mark.parametrize("core, code", [
    ([Comparison("ss_cold, 1 nA on node 5", TAIL, 0.42, 0.40, 0.01)], 1),
    ([Comparison("ss_cold, 1 nA on node 5", "OTA tail node", 0.42, 0.40, 0.01)], 0),
    ([Comparison("ss_cold, 1 nA on node 5", "OTA tail node", 0.42, 0.415, 0.01)], 1),
    ([Comparison("ff_hot, 1 nA on node 5", "end 1 at vx", 0.7, 0.6975, END_TOLERANCE)], 0),
    ([Comparison("tt, 1 nA on node 5", "end 1 at vx", 0.7, 0.6975, END_TOLERANCE)], 1),
])
def test_a_core_miss_is_listed_only_in_the_core_list(monkeypatch, core, code):
    monkeypatch.setattr(opcheck, "opcheck", lambda *arguments: (core, [], []))
    assert opcheck.main([]) == code


def test_the_run_fails_when_a_case_cannot_run(monkeypatch):
    def refuse(*arguments):
        raise OpcheckError("the sensor deck printed no v(xpsd.vx)")

    monkeypatch.setattr(opcheck, "opcheck", refuse)
    assert opcheck.main([]) == 1


# the whole sensor in ngspice at tt

@pytest.fixture(scope="module")
def tt_run(tmp_path_factory, engine, devices, kit):
    spec = engine.spec
    folder = tmp_path_factory.mktemp("sensor")
    netlist = folder / "psd.spice"
    netlist.write_text(render(spec)["views/psd.spice"])
    vectors = sensor_vectors(spec, devices)
    deck = sensor_deck(spec, netlist, engine.corners["tt"], spec.input_max, list(vectors.values()))
    run_deck(deck, folder / "run", kit.root, columns=2, least_rows=2)
    output = (folder / "run" / "ngspice.out").read_text()
    simulated = read_values(output, vectors, "the sensor deck")
    predicted = sensor_currents(engine, devices, "tt", spec.input_max)
    predicted.update(sensor_voltages(engine, devices, "tt", spec.input_max, simulated))
    return output, predicted, simulated


@pytest.mark.xfail(strict=True, reason="listed miss: at tt the quantities that opcheck lists miss (the vx buffer's "
                                       "tail node and follower gate, the OTAs' tail nodes, the cascode bias, the vpu "
                                       "pass gate, the servo's reference chain and the half copies)")
def test_whole_sensor_at_tt_within_tolerance(engine, tt_run):
    output, predicted, simulated = tt_run
    items = [solve_row("tt", output)] + sensor_compare("tt", engine.spec, predicted, simulated)
    missed = [f"{item.quantity}: {item.predicted:.4g} predicted, {item.simulated:.4g} simulated"
              for item in items if not item.met]
    assert not missed, "; ".join(missed)


def test_whole_sensor_at_tt_catches_a_factor_of_two(engine, tt_run):
    _, predicted, simulated = tt_run

    def missed(**changes):
        return [item.quantity for item in sensor_compare("tt", engine.spec, dict(predicted, **changes), simulated)
                if not item.met]

    assert "bias.Mstartvg current" in missed(**{"bias.Mstartvg": 2 * predicted["bias.Mstartvg"]})
    assert "chain.Mreplica current" in missed(**{"chain.Mreplica": predicted["chain.Mreplica"] / 2})
    assert "bias.Mcopy1 current" in missed(**{"bias.Mcopy1": 2 * predicted["bias.Mcopy1"]})
    assert "cancel.conveyor.Mc current" in missed(**{"cancel.conveyor.Mc": 2 * predicted["cancel.conveyor.Mc"]})
