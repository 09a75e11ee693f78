import math

import pytest

from schwerpunkt.restcheck import (PROBE_FLOOR, RIPPLE, SETTLED, RestcheckError, Result, check_start, deck, judge,
                                   largest, read_swings, regulated, runs)
from schwerpunkt.spec import PositionSensorSpec

SPEC = PositionSensorSpec()
LIMIT = RIPPLE * 2 * SPEC.ib


def judged(output: float, early: float, last: float) -> Result:
    result = Result("tt", "pulse")
    judge(SPEC, result, {"output": (3 * output, output), "xpsd.xservo.m1": (early, last)})
    return result


@pytest.mark.parametrize("output, fails", [(1.02 * LIMIT, True), (0.98 * LIMIT, False)])
def test_output_swing_just_either_side_of_the_limit(output, fails):
    assert bool(judged(output, 0.1, 0.01).problem) is fails


@pytest.mark.parametrize("last, fails", [(1.02 * SETTLED * 0.1, True), (0.98 * SETTLED * 0.1, False)])
def test_a_probe_must_fall_to_half_its_swing_after_the_pulse(last, fails):
    assert bool(judged(0.0, 0.1, last).problem) is fails


@pytest.mark.parametrize("last, fails", [(1.05 * PROBE_FLOOR, True), (0.95 * PROBE_FLOOR, False)])
def test_a_probe_that_grows_passes_only_under_the_floor(last, fails):
    assert bool(judged(0.0, 0.5 * PROBE_FLOOR, last).problem) is fails


def test_a_swing_that_is_not_a_number_fails():
    assert judged(math.nan, 0.1, 0.01).problem
    assert judged(0.0, 0.1, math.nan).problem


def swings_text(values: dict) -> str:
    return "\n".join(f"{name} = {value}" for name, value in values.items()) + "\n"


def test_swings_are_read_for_the_output_and_every_probe():
    run = runs(SPEC)[2]
    values = {f"{window}{index}": 1e-3 * (index + 1) for index in range(1 + len(run.probes))
              for window in ("early", "last")}
    swings = read_swings(swings_text(values), run)
    assert list(swings) == ["output", *run.probes]
    assert swings[run.probes[-1]] == (1e-3 * len(swings), 1e-3 * len(swings))


def test_a_missing_or_garbled_swing_fails():
    run = runs(SPEC)[0]
    values = {f"{window}{index}": 1e-3 for index in range(1 + len(run.probes)) for window in ("early", "last")}
    del values["last1"]
    with pytest.raises(RestcheckError, match="no last1"):
        read_swings(swings_text(values), run)
    values["last1"] = "garbled"
    with pytest.raises(RestcheckError, match="cannot read"):
        read_swings(swings_text(values), run)


def test_the_run_starts_from_the_solved_point_with_its_ends_on_vx():
    start = {"in1": 0.70, "in20": 0.70, "xpsd.vx": 0.70}
    text = "v(in1) = 0.7005\nv(in20) = 0.6995\nv(xpsd.vx) = 0.7\n"
    check_start(SPEC, text, start, ["in1", "in20"])
    with pytest.raises(RestcheckError, match="off the solved point"):
        check_start(SPEC, text.replace("0.7005", "0.7025"), start, [])
    away = {"in1": 0.725, "in20": 0.70, "xpsd.vx": 0.70}
    with pytest.raises(RestcheckError, match="from vx"):
        check_start(SPEC, "v(in1) = 0.725\nv(in20) = 0.7\nv(xpsd.vx) = 0.7\n", away, ["in1"])
    with pytest.raises(RestcheckError, match="no v\\(in20\\)"):
        check_start(SPEC, "v(in1) = 0.7\nv(xpsd.vx) = 0.7\n", start, [])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_picks_the_greatest_swing_in_either_order(order):
    results = [Result("tt", "rest least", output=1e-9, probes={"a": (0, 0)}),
               Result("ss_hot", "pulse", output=3e-9, probes={"a": (0, 0)})]
    assert largest([results[index] for index in order]).corner == "ss_hot"


def test_largest_takes_a_run_without_figures_first():
    results = [Result("tt", "rest least", output=5e-9, probes={"a": (0, 0)}), Result("ff_hot", "pulse")]
    assert largest(results).corner == "ff_hot"


def test_the_windows_follow_the_pulse_and_end_the_run():
    for run in runs(SPEC):
        node, current, begin, width = run.kick
        assert run.early[0] == pytest.approx(begin + width)
        assert run.last[1] == pytest.approx(run.stop)
        assert run.early[1] <= run.last[0]
        assert 0 < current < SPEC.input_min


def test_the_middle_runs_regulate_both_ends_and_the_deck_measures_every_probe():
    rest, _, pulse = runs(SPEC)
    assert regulated(SPEC, rest.state) == ["in1", "in20"]
    text = deck(SPEC, type("Corner", (), {"name": "tt", "process": "tt", "temp": 27.0})(), pulse, "psd.spice", {})
    for index in range(1 + len(pulse.probes)):
        assert f"meas tran early{index} pp" in text and f"print last{index}" in text
    assert "Ikick in1 0 dc 0 pulse(0 2e-10 1e-05 1n 1n 1e-06 1)" in text


def listed_run(monkeypatch, results, listed):
    from schwerpunkt import restcheck
    monkeypatch.setattr(restcheck, "run_all", lambda *arguments: results)
    monkeypatch.setattr(restcheck, "LISTED_RUNS", listed)
    return restcheck.main(["--corner", "tt"])


@pytest.mark.parametrize("output, listed, code", [
    (0.5 * LIMIT, {}, 0),
    (2 * LIMIT, {}, 1),
    (2 * LIMIT, {("pulse", "tt"): "listed"}, 0),
    (0.5 * LIMIT, {("pulse", "tt"): "listed"}, 1),
])
def test_listed_runs_gate_nothing_and_a_passing_one_fails(monkeypatch, output, listed, code):
    result = judged(output, 0.1, 0.01)
    assert listed_run(monkeypatch, [result], listed) == code


def test_a_run_without_figures_fails(monkeypatch):
    assert listed_run(monkeypatch, [Result("tt", "pulse", problem="no run: ngspice failed")], {}) == 1
