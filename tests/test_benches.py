import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from schwerpunkt import DATA, LIMITS
from schwerpunkt.build import render
from schwerpunkt.characterise import read_corners
from schwerpunkt.circuits.chain import CELL as CHAIN
from schwerpunkt.circuits.conveyor import CELL as CONVEYOR, conveyor_subcircuit
from schwerpunkt.circuits.normalizer import CELL as NORMALIZER, normalizer_subcircuit
from schwerpunkt.kit import kit_root, load_kit, load_pelgrom
from schwerpunkt.netlist import write_spice
from schwerpunkt.opcheck import COPY_DRAIN, segment, stack_lines
from schwerpunkt.sizing import Engine
from schwerpunkt.sizing.bias import BIAS
from schwerpunkt.sizing.conveyor import cascode_gate
from schwerpunkt.spec import PositionSensorSpec
from schwerpunkt.tables import Tables

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = Path(__file__).resolve().parent / "cases"
SPEC = PositionSensorSpec()
IB = SPEC.ib
NODES = SPEC.nodes
K = np.arange(1, NODES + 1)
IDEAL = IB * (2 * K - NODES - 1) / (NODES - 1)


def _load(name):
    # registered under its own name, so that center.py imports this same position module
    module_spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(module_spec)
    sys.modules[name] = module
    module_spec.loader.exec_module(module)
    return module


position = _load("position")
center = _load("center")
BenchError = position.BenchError


# position figures against hand calculations

def test_an_ideal_sensor_has_no_error():
    figures = position.position_figures(IDEAL, [1e-6] * NODES, IB)
    assert figures["nl_rms_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["nl_peak_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["transfer_rms_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["transfer_peak_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["span_na"] == pytest.approx(200.0)
    assert figures["idd_ua"] == pytest.approx(1.0)


def test_a_bow_off_the_line():
    # +1 nA at both ends and -1 nA at nodes 10 and 11 is orthogonal to any line,
    # so the fit stays on the ideal and the r.m.s. is 1 nA sqrt(4 / 20) of a 200 nA span
    bow = np.zeros(NODES)
    bow[[0, 19]] = 1e-9
    bow[[9, 10]] = -1e-9
    figures = position.position_figures(IDEAL + bow, [1e-6] * NODES, IB)
    assert figures["nl_rms_pct"] == pytest.approx(100 * 1e-9 * math.sqrt(0.2) / 200e-9)
    assert figures["nl_peak_pct"] == pytest.approx(0.5)
    assert figures["transfer_rms_pct"] == pytest.approx(0.2236068, rel=1e-6)
    assert figures["transfer_peak_pct"] == pytest.approx(0.5)
    assert figures["span_na"] == pytest.approx(200.0)


def test_a_gain_error_is_seen_by_transfer_only():
    # 10 % low: the error is 0.1 Ib (2k - 21) / 19, whose r.m.s. over the nodes is
    # 0.1 Ib sqrt(133) / 19, and its peak 0.1 Ib at the ends, both in 2 Ib
    figures = position.position_figures(0.9 * IDEAL, [1e-6] * NODES, IB)
    assert figures["nl_rms_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["transfer_rms_pct"] == pytest.approx(100 * 0.1 * math.sqrt(133) / 19 / 2)
    assert figures["transfer_peak_pct"] == pytest.approx(5.0)
    assert figures["span_na"] == pytest.approx(180.0)


def test_a_swapped_output_fails_transfer():
    figures = position.position_figures(-IDEAL, [1e-6] * NODES, IB)
    assert figures["nl_rms_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["transfer_peak_pct"] == pytest.approx(100.0)
    assert figures["span_na"] == pytest.approx(-200.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_the_peaks_and_the_supply_are_the_worst_in_either_order(reverse):
    deviation = np.zeros(NODES)
    deviation[3], deviation[14] = 3e-9, -5e-9
    supply = np.linspace(0.8e-6, 1.5e-6, NODES)
    if reverse:
        deviation, supply = -deviation[::-1], supply[::-1]
    figures = position.position_figures(IDEAL + deviation, supply, IB)
    assert figures["transfer_peak_pct"] == pytest.approx(2.5)
    assert figures["idd_ua"] == pytest.approx(1.5)


@pytest.mark.parametrize("output, supply", [
    (np.zeros(NODES), [1e-6] * NODES),
    (IDEAL[:2], [1e-6] * 2),
    (IDEAL, [1e-6] * (NODES - 1)),
])
def test_no_figures_without_a_usable_sweep(output, supply):
    with pytest.raises(BenchError):
        position.position_figures(output, supply, IB)


# the center figure

@pytest.mark.parametrize("split, offset", [(2e-9, 1.0), (-2e-9, -1.0), (0.0, 0.0)])
def test_offset_in_percent_of_the_end_to_end_change(split, offset):
    assert center.offset_pct(-100e-9, 100e-9, split) == pytest.approx(offset)


@pytest.mark.parametrize("first, last", [(100e-9, -100e-9), (50e-9, 50e-9)])
def test_offset_needs_a_rising_output(first, last):
    with pytest.raises(BenchError):
        center.offset_pct(first, last, 0.0)


# tables that the decks write

def _table(folder, rows, header="position io idd"):
    path = folder / "position.txt"
    path.write_text(header + "\n" + "".join(row + "\n" for row in rows))
    return path


def _rows():
    return [f"{k} {IDEAL[k - 1]:.6g} 9.1E-07" for k in K]


def test_a_whole_table_is_read(tmp_path):
    rows = position.read_table(_table(tmp_path, _rows()), ["position", "io", "idd"], [str(k) for k in K])
    assert rows["20"] == pytest.approx([IB, 9.1e-7])


@pytest.mark.parametrize("change", ["missing", "repeated", "garbled", "short", "nan", "header", "empty"])
def test_a_bad_table_fails(tmp_path, change):
    rows, header = _rows(), "position io idd"
    if change == "missing":
        del rows[7]
    elif change == "repeated":
        rows[7] = rows[6]
    elif change == "garbled":
        rows[7] = "8 -2.5e-08x 9.1E-07"
    elif change == "short":
        rows[7] = "8 -2.5e-08"
    elif change == "nan":
        rows[7] = "8 nan 9.1E-07"
    elif change == "header":
        header = "position io"
    else:
        rows, header = [], ""
    with pytest.raises(BenchError):
        position.read_table(_table(tmp_path, rows, header), ["position", "io", "idd"], [str(k) for k in K])


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(BenchError):
        position.read_table(tmp_path / "position.txt", ["position", "io", "idd"], [str(k) for k in K])


def _post(name, folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(BENCHES / f"{name}.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_the_post_scripts_print_figures_or_fail(tmp_path):
    _table(tmp_path, _rows())
    result = _post("position", tmp_path)
    assert result.returncode == 0
    assert re.search(r"^transfer_peak_pct = \S+$", result.stdout, re.M)
    assert _post("position", None).returncode == 1
    (tmp_path / "center.txt").write_text("case io idd\nfirst -1e-07 9e-07\nlast 1e-07 9e-07\nsplit 1e-09 9e-07\n")
    assert _post("center", tmp_path).stdout.strip() == "offset_pct = 0.5"
    (tmp_path / "center.txt").write_text("case io idd\nfirst -1e-07 9e-07\nlast 1e-07 9e-07\n")
    result = _post("center", tmp_path)
    assert result.returncode == 1 and not result.stdout


def test_the_decks_use_the_specification_currents():
    for name in ("position", "center"):
        deck = (BENCHES / f"{name}.sp").read_text()
        assert re.search(r"^Iref vdd iref (\S+)$", deck, re.M).group(1) == f"{SPEC.iref * 1e9:g}n"
        assert re.search(r"^let ib = (\S+)$", deck, re.M).group(1) == f"{IB * 1e9:g}n"


# the decks on an ideal sensor

def ideal_psd(levels=None, end1=0.0, end20=0.0, idle20=0.0, supply=0.5e-6, scale=1.0):
    """A psd of ideal sources. Every input node is held, the ends near vx, and the
    output is Ib (I2 - I1) / (I1 + I2) of the held currents, with the inner inputs
    reaching the ends scaled by scale. idle20 moves end 20 only while node 1 carries
    the input."""
    levels = levels or {}
    inputs = " ".join(f"in{k}" for k in K)
    lines = [f".subckt psd {inputs} iref iout vdd vss",
             "Vx vx vss 0.7", "Vg vg vss 0.6", "Vgate1 gate1 vss 0.9", "Vgate2 gate2 vss 0.9",
             "Viref iref vss 0.5", f"Isupply vdd vss {supply:.12g}",
             f"Vn1 in1 vss {0.7 + end1:.12g}"]
    lines += [f"Vn{k} in{k} vss {levels.get(k, 0.68):.12g}" for k in K[1:-1]]
    lines += ["Vn20 in20 m20 0",
              f"Bn20 m20 vss V = {0.7 + end20:.12g} + {idle20:.12g} * (-i(Vn1) > {{iin}} / 2 ? 1 : 0)"]
    first = " + ".join(f"{(NODES - k) / (NODES - 1):.12g} * i(Vn{k})" for k in K[1:-1])
    last = " + ".join(f"{(k - 1) / (NODES - 1):.12g} * i(Vn{k})" for k in K[1:-1])
    lines += [f"B1 one vss V = -i(Vn1) - {scale:.12g} * ({first})",
              f"B2 two vss V = -i(Vn20) - {scale:.12g} * ({last})",
              f"Bout vss iout I = {IB:.12g} * (v(two) - v(one)) / (v(one) + v(two))",
              ".ends psd"]
    return "\n".join(lines) + "\n"


def run_bench(name, cell, folder, iin="1n", models=False, temp=27, edit=None):
    """The deck as signoff runs it: its temperature and parameters before and after the deck, the cell
    included. edit changes a copy of the deck's text."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "psd.spice").write_text(cell)
    deck = (BENCHES / f"{name}.sp").read_text()
    if edit:
        changed = edit(deck)
        assert changed != deck, "the edit did not change the deck"
        deck = changed
    deck = deck.splitlines()
    parameters = [".param vdd=1.2", f".param iin={iin}"]
    header = [deck[0], f".temp {temp:g}"]
    if models:
        shutil.copy(kit_root(SPEC.kit) / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
        header += [".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ"]
    body = deck[1:-1] if deck[-1].strip() == ".end" else deck[1:]
    text = header + parameters + [".include psd.spice"] + body + parameters + [".end"]
    (folder / "run.sp").write_text("\n".join(text) + "\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    post = _post(name, folder)
    figures = {match[0]: float(match[1]) for match in re.findall(r"^(\w+) = (\S+)$", post.stdout, re.M)}
    return result.returncode, log, figures


def _voided(returncode, log, figures, message):
    return returncode != 0 and re.search(rf"^Error: .*{message}", log, re.M) is not None and not figures


def test_the_ideal_sensor_passes(tmp_path):
    returncode, log, figures = run_bench("position", ideal_psd(), tmp_path)
    assert returncode == 0 and "Error" not in log
    assert figures["transfer_peak_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["nl_rms_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["idd_ua"] == pytest.approx(0.6, rel=1e-4)


@pytest.mark.parametrize("level, passes", [(1.199, True), (1.201, False), (0.001, True), (-0.001, False)])
def test_a_node_just_inside_and_past_the_supply(tmp_path, level, passes):
    result = run_bench("position", ideal_psd(levels={7: level}), tmp_path)
    assert (result[0] == 0 and bool(result[2])) if passes else _voided(*result, "in7 outside 0 to vdd")


@pytest.mark.parametrize("offset, passes", [(9.99e-3, True), (10.01e-3, False), (-9.99e-3, True), (-10.01e-3, False)])
def test_both_ends_just_inside_and_past_10_mv_from_vx(tmp_path, offset, passes):
    # both ends moved together, so that only their distance from vx is judged
    result = run_bench("position", ideal_psd(end1=offset, end20=offset), tmp_path)
    assert (result[0] == 0 and bool(result[2])) if passes else _voided(*result, "end in1 more than 10 mV")


@pytest.mark.parametrize("offset, passes", [(0.99e-3, True), (1.01e-3, False), (-0.99e-3, True), (-1.01e-3, False)])
def test_the_ends_just_inside_and_past_1_mv_apart(tmp_path, offset, passes):
    for end in ("end1", "end20"):
        for name in ("position", "center"):
            result = run_bench(name, ideal_psd(**{end: offset}), tmp_path / end / name)
            assert (result[0] == 0 and bool(result[2])) if passes else _voided(*result, "ends more than 1 mV apart")


def test_an_idle_end_may_leave_vx(tmp_path):
    # end 20 is 5 mV off while node 1 carries the input, which is when it idles
    result = run_bench("position", ideal_psd(idle20=5e-3), tmp_path / "idle")
    assert result[0] == 0 and result[2]
    result = run_bench("center", ideal_psd(idle20=5e-3), tmp_path / "idle_center")
    assert result[0] == 0 and result[2]
    # the same offset on a regulated end fails
    result = run_bench("position", ideal_psd(end20=5e-3), tmp_path / "regulated")
    assert _voided(*result, "ends more than 1 mV apart")


@pytest.mark.parametrize("total, passes", [(9.99e-6, True), (10.01e-6, False)])
def test_a_supply_current_just_inside_and_past_10_ua(tmp_path, total, passes):
    result = run_bench("position", ideal_psd(supply=total - SPEC.iref), tmp_path)
    assert (result[0] == 0 and bool(result[2])) if passes else _voided(*result, "more than 10 uA")


@pytest.mark.parametrize("name", ["position", "center"])
@pytest.mark.parametrize("scale, passes", [(0.91, True), (0.89, False)])
def test_a_denominator_just_above_and_below_0_9_of_the_input(tmp_path, name, scale, passes):
    result = run_bench(name, ideal_psd(scale=scale), tmp_path)
    assert (result[0] == 0 and bool(result[2])) if passes else _voided(*result, "denominator below 0.9")


def test_a_latched_chain_is_refused(tmp_path):
    # 34 pA of 1 nA reaching the ends, with every node inside the supply
    for name in ("position", "center"):
        assert _voided(*run_bench(name, ideal_psd(scale=0.034), tmp_path / name), "denominator below 0.9")


@pytest.mark.parametrize("temp, passes", [(79.0, True), (79.5, False), (80.5, False), (81.0, True)])
def test_the_center_deck_needs_a_corner_away_from_its_start(tmp_path, temp, passes):
    result = run_bench("center", ideal_psd(), tmp_path, temp=temp)
    assert (result[0] == 0 and bool(result[2])) if passes else _voided(*result, "within 1 C of the start at 80 C")


@pytest.mark.parametrize("offset, passes", [(0.5e-6, True), (2e-6, False), (-2e-6, False)])
def test_the_center_deck_reads_at_the_corner_temperature_only(tmp_path, offset, passes):
    # the corner that the path aims at set off the circuit temperature
    def edit(deck):
        return deck.replace("alter vcorner dc = $temp", f"alter vcorner dc = {27 + offset!r}")
    result = run_bench("center", ideal_psd(), tmp_path, temp=27, edit=edit)
    assert (result[0] == 0 and bool(result[2])) if passes else _voided(*result, "away from the corner temperature")


@pytest.mark.parametrize("reach, passes", [(1 - 0.5e-6, True), (1 - 2e-6, False)])
def test_the_center_deck_reads_the_whole_input_only(tmp_path, reach, passes):
    # the ramp stops short of the whole input: at 10 nA, 1 - reach of the 9 nA above 1 nA is missing
    def edit(deck):
        return deck.replace("* min(1, max(0,", f"* min({reach!r}, max(0,")
    result = run_bench("center", ideal_psd(), tmp_path, iin="10n", edit=edit)
    assert (result[0] == 0 and bool(result[2])) if passes else _voided(*result, "or the whole input")


def test_a_node_above_vdd_ends_the_run_with_an_error(tmp_path):
    result = run_bench("position", (CASES / "psd_node_above_vdd.spice").read_text(), tmp_path)
    assert _voided(*result, "in12 outside 0 to vdd")
    assert (tmp_path / "position.txt").read_text().split() == ["position", "io", "idd"]


@pytest.mark.parametrize("name", ["position", "center"])
def test_a_missing_sensor_ends_the_run_with_an_error(tmp_path, name):
    returncode, log, figures = run_bench(name, "* no psd here\n", tmp_path)
    assert returncode != 0 and not figures


# the decks on the signal path with ideal references

def stand_in(spec=SPEC) -> tuple:
    """psd from the chain, both conveyors and the normalizer, with ideal vx, vmc,
    vpu, cascode bias, trim reference and tail, and the replica fed with the two
    copies of Mc, as opcheck wires them."""
    engine = Engine(spec, Tables(DATA), load_pelgrom(load_kit(spec.kit)), read_corners(LIMITS))
    devices = engine.size().devices
    chain = render(spec)[f"views/{CHAIN}.spice"]
    cells = write_spice([conveyor_subcircuit(devices), normalizer_subcircuit(devices)], "conveyor and normalizer")
    inputs = " ".join(f"in{node}" for node in range(1, spec.nodes + 1))
    lines = [f".subckt psd {inputs} iref iout vdd vss",
             "Vx vx vss 0.7", "Vmc vdd vmc 0.2", "Vpu vdd vpu 0.035", f"Itail vbp vss {spec.ib:g}",
             f"Vcas vcas vss {cascode_gate(engine, devices, 'tt'):.6g}", "Vtrim trimref vss 0.84",
             f"Ipull vpull vss {BIAS.pull_reference_current:g}",
             f"Xchain {inputs} vg vx vx {CHAIN}",
             f"Xconv1 in1 vx gate1 vmc vpu iref vcas vpull trimref trimref vdd vss {CONVEYOR}",
             f"Xconv2 in{spec.nodes} vx gate2 vmc vpu iref vcas vpull trimref trimref vdd vss {CONVEYOR}",
             f"Xnorm gate1 gate2 vbp iout vdd vss {NORMALIZER}"]
    lines += stack_lines("Xbiasp", devices["tail"], "vbp", "vbp", "vdd", "vdd")
    lines += stack_lines("Xbias", devices["bias"], "iref", "iref", "vss", "vss")
    lines += stack_lines("Xpullref", devices["pull_reference"], "vpull", "vpull", "vpu", "vpu")
    for index in (1, 2):
        lines += [f"Vcopy{index} copy{index} vss {COPY_DRAIN}", f"Freplica{index} vg vss Vcopy{index} 1"]
        lines += stack_lines(f"Xcopy{index}", devices["copy"], f"copy{index}", f"gate{index}", "vmc", "vmc")
    lines.append(".ends psd")
    return chain + "\n" + cells + "\n" + "\n".join(lines) + "\n", segment("Mc", devices["mc"])


@pytest.fixture(scope="module")
def sensor(kit):
    return stand_in()


@pytest.mark.xfail(strict=True, reason="listed miss: with the fast conveyors the center bench finds no first point "
                                       "of the stand-in at tt with an end idle")
@pytest.mark.parametrize("iin", ["1n", "10n"])
def test_the_stand_in_sensor_gives_figures(tmp_path, sensor, iin):
    returncode, log, figures = run_bench("position", sensor[0], tmp_path, iin=iin, models=True)
    assert returncode == 0 and "Error" not in log
    assert set(figures) == {"nl_rms_pct", "nl_peak_pct", "transfer_rms_pct", "transfer_peak_pct", "idd_ua",
                            "span_na"}
    assert figures["nl_rms_pct"] < 1.0 and 150 < figures["span_na"] < 210 and 0.5 < figures["idd_ua"] < 2
    returncode, log, figures = run_bench("center", sensor[0], tmp_path / "center", iin=iin, models=True)
    assert returncode == 0 and abs(figures["offset_pct"]) < 0.5


@pytest.mark.xfail(strict=True, reason="listed miss: with the fast conveyors the position deck finds no first "
                                       "point of the stand-in at tt")
def test_the_driven_denominator_matches_the_mc_currents(tmp_path, sensor):
    # a second simulation: the same driven point, read against both Mc currents
    deck = (BENCHES / "position.sp").read_text().split(".control")[0]
    assert "Vpos pos 0 1" in deck
    deck = deck.replace("Vpos pos 0 1", "Vpos pos 0 8")
    mc = sensor[1]
    probes = [f"@n.xpsd.xconv{index}.{mc}.nsg13_lv_pmos[ids]" for index in (1, 2)]
    control = [".control", "set num_threads=1", "save all " + " ".join(probes), "dc vdrive 0 1 1", "let step = i(vout)[1] - i(vout)[0]",
               "print step"] + [f"let mc{index} = {probe}[0]" for index, probe in enumerate(probes, 1)] + [
               "print mc1 mc2", ".endc", ".end"]
    folder = tmp_path
    shutil.copy(kit_root(SPEC.kit) / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "psd.spice").write_text(sensor[0])
    lines = deck.splitlines()
    text = [lines[0], ".lib cornerMOSlv.lib mos_tt", ".temp 27", ".param vdd=1.2 iin=1n",
            ".include psd.spice"] + lines[1:] + control
    (folder / "run.sp").write_text("\n".join(text) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    denominator = 2 * IB * (1e-9 / 50) / values["step"]
    ends = abs(values["mc1"]) + abs(values["mc2"])
    assert ends == pytest.approx(1e-9, rel=0.1)
    assert denominator == pytest.approx(ends, rel=0.02)
