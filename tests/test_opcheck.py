import pytest

from schwerpunkt.opcheck import (CURRENT_TOLERANCE, END_TOLERANCE, OUTPUT_TOLERANCE, PROBES, VOLTAGE_TOLERANCE,
                                 Comparison, OpcheckError, compare, read_probes)
from schwerpunkt.sizing import SizedDevice
from schwerpunkt.spec import PositionSensorSpec


def _device(**values):
    base = dict(name="probe", model="sg13_lv_pmos", w=10.0, l=25.0, fingers=1, series=3, current=1e-8,
                gm_over_id=30.0, vgs=0.3, sigma_vt=1e-4, rule="")
    base.update(values)
    return SizedDevice(**base)


DEVICES = {"mc": _device(), "ota_tail": _device(model="sg13_lv_nmos", series=1)}


def _predicted():
    return {"end": 0.7, "mc1": 7.9e-9, "mc2": 2.1e-9, "gate1": 0.72, "gate2": 0.725, "tail1": 0.6,
            "diode1": 0.9, "first1": 0.9, "amp_tail1": 2e-7, "copy1": 3.2e-8, "copy2": 2.8e-8, "normalizer_tail": 1.01,
            "output": -6e-9}


def _simulated(**changes):
    values = {"end1": 0.7, "end2": 0.7, "mc1": 7.9e-9, "mc2": 2.1e-9, "gate1": 0.72, "gate2": 0.725,
              "tail1": 0.6, "diode1": 0.9, "first1": 0.9, "amp_tail1": 2e-7, "copy1": -3.2e-8, "copy2": -2.8e-8,
              "normalizer_tail": 1.01, "output": -6e-9}
    values.update(changes)
    return values


def _quantity(items, name):
    return next(item for item in items if item.quantity == name)


def test_exact_match_is_met():
    assert all(item.met for item in compare("case", _predicted(), _simulated(), 1e-7))


@pytest.mark.parametrize("shift, met", [(0.99, True), (1.01, False)])
def test_voltages_just_inside_and_past(shift, met):
    items = compare("case", _predicted(), _simulated(tail1=0.6 + shift * VOLTAGE_TOLERANCE), 1e-7)
    assert _quantity(items, "OTA tail node").met is met
    items = compare("case", _predicted(), _simulated(gate1=0.72 - shift * VOLTAGE_TOLERANCE), 1e-7)
    assert _quantity(items, "Mc gate, node-1 end").met is met


@pytest.mark.parametrize("ratio, met", [(1 + 0.99 * CURRENT_TOLERANCE, True), (1 + 1.01 * CURRENT_TOLERANCE, False),
                                        (1 - 0.99 * CURRENT_TOLERANCE, True), (1 - 1.01 * CURRENT_TOLERANCE, False)])
def test_currents_just_inside_and_past(ratio, met):
    items = compare("case", _predicted(), _simulated(mc2=2.1e-9 * ratio), 1e-7)
    assert _quantity(items, "Mc current, far end").met is met


@pytest.mark.parametrize("offset, met", [(0.99, True), (1.01, False)])
def test_ends_and_output_just_inside_and_past(offset, met):
    items = compare("case", _predicted(), _simulated(end2=0.7 + offset * END_TOLERANCE), 1e-7)
    assert _quantity(items, "end 2 at vx").met is met
    items = compare("case", _predicted(), _simulated(output=-6e-9 + offset * OUTPUT_TOLERANCE * 2e-7), 1e-7)
    assert _quantity(items, "output current in 2 Ib").met is met


def test_a_factor_of_two_in_a_current_rule_fails():
    # a split rule off by 2, or a tail mirrored at half its ratio
    predicted = _predicted()
    for key, label in (("mc1", "Mc current, node-1 end"), ("amp_tail1", "OTA tail current")):
        doubled = dict(predicted, **{key: 2 * predicted[key]})
        assert not _quantity(compare("case", doubled, _simulated(), 1e-7), label).met


def test_swapped_ends_fail():
    swapped = dict(_predicted(), mc1=2.1e-9, mc2=7.9e-9, output=6e-9)
    items = compare("case", swapped, _simulated(), 1e-7)
    assert not _quantity(items, "Mc current, node-1 end").met
    assert not _quantity(items, "output current in 2 Ib").met


def test_relative_needs_a_prediction():
    with pytest.raises(OpcheckError):
        Comparison("case", "probe", 0.0, 1.0, 0.1, relative=True).error


def test_a_non_number_is_never_met():
    assert not Comparison("case", "probe", 1.0, float("nan"), 0.1).met


def _printout(**changes):
    names = {"mc": "xmc_0", "tail": "xmtail", "last": 20}
    values = dict.fromkeys(PROBES, 1.0)
    values.update(changes)
    return "\n".join(f"{PROBES[key].format(**names)} = {value}" for key, value in values.items()) + "\n"


def test_probes_are_read_by_name():
    values = read_probes(_printout(vg=0.45), PositionSensorSpec(), DEVICES)
    assert values["vg"] == 0.45 and set(values) == set(PROBES)


@pytest.mark.parametrize("text, message", [
    (_printout().replace("v(vg) = 1.0\n", ""), "printed no v\\(vg\\)"),
    (_printout(vg="abc"), "cannot read"),
    (_printout(vg="nan"), "not a number"),
])
def test_a_missing_or_garbled_probe_fails(text, message):
    with pytest.raises(OpcheckError, match=message):
        read_probes(text, PositionSensorSpec(), DEVICES)
