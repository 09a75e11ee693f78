import re
from dataclasses import replace

import pytest

from schwerpunkt.characterise import CharacteriseError, run_deck
from schwerpunkt.circuits.bias import CELL, PORTS, bias_subcircuit
from schwerpunkt.kit import kit_root
from schwerpunkt.netlist import Capacitor, write_spice
from schwerpunkt.opcheck import stack_lines
from schwerpunkt.sizing import SizingError
from schwerpunkt.sizing.bias import (BIAS, capacitor, divider, drop, size_bias, size_sink, zero_drive)
from schwerpunkt.sizing.bias import pull_step
from schwerpunkt.sizing.conveyor import FAST, cascode_gate, mc_gate_voltage



@pytest.fixture(scope="module")
def devices(engine):
    sized = dict(engine.size().devices)
    start = len(engine.checks)
    sized.update(size_bias(engine, sized))
    engine.bias_checks = engine.checks[start:]
    return sized


# netlist

def test_ports_in_order(devices):
    cell = bias_subcircuit(devices)
    assert cell.name == CELL
    assert cell.ports == ("iref", "vx", "vmc", "vpu", "vbp", "vcas", "vpull", "vg", "gate1", "gate2", "vdd", "vss")
    assert PORTS == cell.ports


def test_only_kit_devices(devices):
    text = write_spice([bias_subcircuit(devices)], "probe")
    body = [line for line in text.splitlines() if line and not line.startswith(("*", ".subckt", ".ends"))]
    assert body and all(line.startswith("X") for line in body)
    transistors = [line for line in body if line.startswith("XM")]
    assert all(line.split()[5] in ("sg13_lv_nmos", "sg13_lv_pmos") for line in transistors)
    assert [line.split()[1:4] for line in body if line not in transistors] == [["vpux", "vdd", "cap_cmim"]]
    assert " m=" not in text.lower()


def test_every_device_comes_from_the_sizing(devices):
    sizes = {(round(device.finger_w * device.fingers, 6), round(device.segment_l, 6), device.fingers)
             for device in devices.values()}
    for device in bias_subcircuit(devices).devices:
        if isinstance(device, Capacitor):
            assert (devices["vpu_comp"].w, devices["vpu_comp"].l) == (device.w, device.l)
            continue
        assert (round(device.w, 6), round(device.l, 6), device.ng) in sizes, device.name
        assert device.w / device.ng <= 10.0 and device.l <= 10.0


def test_replica_sink_mirrors_the_copies(devices):
    cell = {device.name: device for device in bias_subcircuit(devices).devices}
    assert (cell["Msum_0"].drain, cell["Msum_0"].gate) == ("sum", "sum")
    assert (cell["Mvg_0"].drain, cell["Mvg_0"].gate) == ("vg", "sum")
    assert (cell["Mcopy1"].gate, cell["Mcopy2"].gate) == ("gate1", "gate2")
    assert cell["Minb_0"].gate == "vx" and cell["Minb_0"].drain == "follow"


def test_old_call_keeps_the_bias_device(engine, devices):
    assert list(size_bias(engine)) == ["bias"]
    assert size_bias(engine)["bias"] == devices["bias"]


# rules

def test_bias_checks_are_met(engine, devices):
    unmet = [check.name for check in engine.bias_checks if not check.met]
    assert not unmet


def test_sink_floor_just_past_its_limit(engine, devices):
    sink = devices["vg_sink"]
    least = engine.replica_current(engine.spec.input_min)
    assert least / zero_drive(engine, "ff_hot", sink) >= engine.design.diode_floor_ratio
    shorter = replace(sink, l=sink.l * 0.98)
    assert least / zero_drive(engine, "ff_hot", shorter) < engine.design.diode_floor_ratio


def test_sink_needs_the_chain_and_copy(engine, devices):
    with pytest.raises(KeyError):
        size_sink(engine, {})


def test_drop_grows_with_load_and_with_heat(engine, devices):
    light, heavy = drop(engine, devices, "ff_hot", 0.0), drop(engine, devices, "ff_hot", BIAS.rail_load)
    assert heavy > light >= engine.design.vmc_drop
    assert drop(engine, devices, "ff_cold", 0.0) < light


def test_divider_in_both_orders(engine, devices):
    top, bottom = devices["vx_reference_p"], devices["vx_reference_n"]
    current, middle = divider(engine, "tt", top, bottom)
    assert 50e-9 < current < 200e-9 and abs(middle - engine.design.vx) < BIAS.vx_tolerance
    # a stronger nMOS half pulls the threshold down, a stronger pMOS half up
    assert divider(engine, "tt", top, replace(bottom, l=bottom.l / 2))[1] < middle
    assert divider(engine, "tt", replace(top, l=top.l / 2), bottom)[1] > middle


def test_capacitor_refuses_no_area():
    with pytest.raises(SizingError):
        capacitor("probe", 0.0)
    cap = capacitor("probe", 332.0)
    assert cap.finger_w <= 10.0 and cap.l <= 10.0 and cap.area == pytest.approx(332.0, rel=0.01)


# simulation with ideal loads

POINTS = ((1e-9, 0.0), (10e-9, 0.0), (10e-9, 70e-9))
VECTORS = ("v(vx)", "v(vmc)", "v(vpu)", "v(vcas)", "i(vrep)", "i(ve1)", "i(ve2)", "i(vn)", "i(vp)")


def bench(engine, devices, corner: str) -> str:
    """The cell with the replica on vg, two Mc on gate1 and gate2 with their
    drains held at 0.7 V, a mirror device on each of vbn and vbp, an
    ideal extra load on vmc, and both pull-ups' current drawn from vpu.
    Each point sets both Mc to half the input."""
    spec, chain = engine.spec, devices["chain"]
    setting = engine.corners[corner]

    def gate(current):
        return mc_gate_voltage(engine, corner, devices["mc"], current)

    lines = [f"* psd_bias at {corner}", f".lib cornerMOSlv.lib mos_{setting.process}", ".lib cornerCAP.lib cap_typ",
             f".temp {setting.temp:g}",
             write_spice([bias_subcircuit(devices)], "bias cell"),
             f"Vdd vdd 0 {spec.vdd}", "Vss vss 0 0", f"Iref vdd iref {spec.iref:g}",
             "Xbias iref vx vmc vpu vbp vcas vpull vg gate1 gate2 vdd vss psd_bias",
             f"Ipull vpu 0 {2 * FAST.pull_current:g}",
             "Vrep vx source 0", f"Xreplica vg vg source source sg13_lv_pmos w={chain.w}u l={chain.l}u ng=1",
             "Iload vmc 0 0", "Vn mirrorn 0 0.6", "Vp mirrorp 0 0.6"]
    for index in (1, 2):
        lines += [f"Vgate{index} gate{index} 0 {gate(POINTS[0][0] / 2):.5f}", f"Ve{index} end{index} 0 0.7"]
        lines += stack_lines(f"Xmc{index}", devices["mc"], f"end{index}", f"gate{index}", "vmc", "vmc")
    lines += stack_lines("Xmirrorn", devices["bias"], "mirrorn", "iref", "vss", "vss")
    lines += stack_lines("Xmirrorp", devices["tail"], "mirrorp", "vbp", "vdd", "vdd")
    lines += [".nodeset v(vx)=0.7 v(vmc)=1.0 v(xbias.follow)=0.95 v(vbp)=0.85 v(iref)=0.44 v(xbias.vref)=0.7",
              ".options gmin=1e-15 abstol=1e-14", ".control", "set num_threads=1"]
    for number, (current, load) in enumerate(POINTS):
        lines += [f"alter vgate{index} dc = {gate(current / 2):.5f}" for index in (1, 2)]
        lines += [f"alter iload dc = {load:g}", "op", f"echo point {number}"]
        lines += [f"print {vector}" for vector in VECTORS]
    lines += ["setplot new", "let index = vector(2)", "wrdata result.txt index", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_points(text: str) -> list:
    blocks = re.split(r"^point \d+\s*$", text, flags=re.M)[1:]
    if len(blocks) != len(POINTS):
        raise CharacteriseError(f"the bench printed {len(blocks)} points, not {len(POINTS)}")
    points = []
    for block in blocks:
        values = {}
        for vector in VECTORS:
            match = re.search(rf"^{re.escape(vector)}\s*=\s*(\S+)\s*$", block, re.M)
            if not match:
                raise CharacteriseError(f"the bench printed no {vector}")
            values[vector] = float(match.group(1))
        points.append(values)
    return points


def test_garbled_printout_fails():
    with pytest.raises(CharacteriseError):
        read_points("point 0\nv(vx) = 0.7\n")
    with pytest.raises(ValueError):
        read_points("".join(f"point {n}\n" + "".join(f"{v} = abc\n" for v in VECTORS) for n in range(3)))


@pytest.fixture(scope="module")
def simulated(engine, devices, tmp_path_factory):
    runs = tmp_path_factory.mktemp("bias")
    results = {}
    for corner in ("tt", "ss_cold", "ff_hot"):
        folder = runs / corner
        run_deck(bench(engine, devices, corner), folder, kit_root("ihp-sg13g2"), 2, 1)
        results[corner] = read_points((folder / "ngspice.out").read_text())
    return results


CORNERS = ("tt", "ss_cold", "ff_hot")


@pytest.mark.parametrize("corner", CORNERS)
def test_vx_in_band(simulated, corner):
    assert all(abs(point["v(vx)"] - 0.7) <= BIAS.vx_tolerance for point in simulated[corner])


@pytest.mark.parametrize("corner", CORNERS)
def test_vx_holds_against_the_replica(simulated, corner):
    light, heavy = simulated[corner][0], simulated[corner][1]
    assert abs(heavy["v(vx)"] - light["v(vx)"]) <= 2e-3


@pytest.mark.parametrize("corner", CORNERS)
def test_vmc_drop_in_band(simulated, corner):
    low, high = 0.15, 0.25
    assert all(low <= 1.2 - point["v(vmc)"] <= high for point in simulated[corner])


@pytest.mark.parametrize("corner", CORNERS)
def test_mirrors_give_100_na(simulated, corner):
    for point in simulated[corner]:
        assert abs(point["i(vn)"]) == pytest.approx(100e-9, rel=0.1)
        assert abs(point["i(vp)"]) == pytest.approx(100e-9, rel=0.1)


@pytest.mark.parametrize("corner, index", [("tt", 0), ("tt", 1), ("ss_cold", 0), ("ss_cold", 1), ("ff_hot", 0),
                                           ("ff_hot", 1)])
def test_alpha(engine, simulated, corner, index):
    # the replica carries alpha (I1 + I2) and the start-up path's current on top
    point = simulated[corner][index]
    total = point["i(ve1)"] + point["i(ve2)"]
    assert point["i(vrep)"] == pytest.approx(engine.replica_current(total), rel=0.1)


@pytest.mark.parametrize("corner", CORNERS)
def test_vpu_stands_over_vmc_within_its_window(simulated, corner):
    assert all(0.1 <= point["v(vpu)"] - point["v(vmc)"] <= 0.2 for point in simulated[corner])


@pytest.mark.xfail(strict=True, reason="listed miss: the sizing's vpu step reads 15 to 19 mV low and its cascode "
                                       "bias 14 to 27 mV low against ngspice, the tables' VGS of the vpu follower "
                                       "and of the cascode stack")
@pytest.mark.parametrize("corner", CORNERS)
def test_vpu_step_and_cascode_bias_as_the_sizing_predicts(engine, devices, simulated, corner):
    point = simulated[corner][1]
    assert point["v(vpu)"] - point["v(vmc)"] == pytest.approx(pull_step(engine, devices, corner, 0.0), abs=0.015)
    assert point["v(vcas)"] == pytest.approx(cascode_gate(engine, devices, corner), abs=0.02)
