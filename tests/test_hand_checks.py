import math
from pathlib import Path

import numpy as np
import pytest

from schwerpunkt.characterise import read_corners, run_deck
from schwerpunkt.kit import NMOS, PMOS, kit_root, load_pelgrom
from schwerpunkt.opcheck import device_deck
from schwerpunkt.sizing import Engine, drain_width, size_sensor
from schwerpunkt.spec import PositionSensorSpec
from schwerpunkt.tables import Tables

LIMITS = Path("signoff/psd.limits.toml")
SEED = 20261222
PAIRS = 40


def test_weak_inversion_gm_over_id_against_n_ut(kit):
    # n from the current ratio over 60 mV deep in weak inversion, then 1/(n UT) against the peak of the table
    engine = Engine(PositionSensorSpec(), Tables(Path("data")), load_pelgrom(kit), read_corners(LIMITS))
    table = engine.table(NMOS, "tt", 10.0, 10.0)
    low, high = table.channel(0.05), table.channel(0.11)
    n = 0.06 / (table.ut * math.log(high / low))
    assert 1.1 < n < 1.4
    assert table.peak_gm_over_id == pytest.approx(1 / (n * table.ut), rel=0.10)


def test_pelgrom_pair_against_forty_samples(tmp_path, kit):
    # 40 pairs of diode-connected W = L = 2 um nMOS at 100 nA, mismatch models, one fixed seed
    lines = [f"* {PAIRS} mismatched pairs", f".options seed={SEED}", ".lib cornerMOSlv.lib mos_tt_mismatch",
             ".temp 27"]
    for index in range(PAIRS):
        for side in "ab":
            lines += [f"I{side}{index} 0 {side}{index} 100n",
                      f"X{side}{index} {side}{index} {side}{index} 0 0 {NMOS} w=2u l=2u ng=1"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let d{index} = v(a{index})-v(b{index})" for index in range(PAIRS)]
    lines += ["setplot new", f"let index = vector({PAIRS})", "let difference = index * 0"]
    lines += [f"let difference[{index}] = op1.d{index}" for index in range(PAIRS)]
    lines += ["wrdata result.txt difference", "quit", ".endc", ".end"]
    data = run_deck("\n".join(lines) + "\n", tmp_path / "pairs", kit_root("ihp-sg13g2"), columns=2,
                    least_rows=PAIRS)
    measured = float(np.std(data[:, 1], ddof=1))
    predicted = math.sqrt(2) * load_pelgrom(kit)[NMOS].a_vt / math.sqrt(2.0 * 2.0)
    # 40 samples give sigma within about 11 % (one sigma), so a factor of 2 falls well outside
    assert 0.7 < measured / predicted < 1.43


def test_mc_floor_against_zero_drive_at_ff_hot(tmp_path, kit):
    sizing = size_sensor(PositionSensorSpec())
    mc = sizing.devices["mc"]
    engine = Engine(PositionSensorSpec(), Tables(Path("data")), load_pelgrom(kit), read_corners(LIMITS))
    table = engine.table(PMOS, "ff_hot", mc.w, mc.l)
    predicted = (mc.w / mc.l) * table.channel(0.0) + drain_width(mc.finger_w, mc.fingers) * table.junction_per_um
    probe = type(mc)(**{**mc.__dict__, "vgs": 0.0})
    deck = device_deck(probe, 1.2, process="ff", temp=85)
    data = run_deck(deck, tmp_path / "floor", kit_root("ihp-sg13g2"), columns=2, least_rows=2)
    simulated = float(data[0, 1])
    assert simulated == pytest.approx(predicted, rel=0.30)


@pytest.mark.xfail(strict=True, reason="listed miss: the sizing's injection estimate reads about 3.8 times the "
                                       "simulated gate current at ff, 85 C")
def test_amplifier_injection_against_simulation(tmp_path, kit):
    # the sized input device at ff, 85 C with its gate on the end node at vx,
    # its source and drain where the sizing puts them, gate current simulated
    engine = Engine(PositionSensorSpec(), Tables(Path("data")), load_pelgrom(kit), read_corners(LIMITS))
    sizing = engine.size()
    amp = sizing.devices["amp_input"]
    predicted = next(check.value for check in sizing.checks if check.name == "amplifier injection at ff_hot")
    vx = engine.design.vx
    source, drain = vx - engine.injection_vgs, vx - engine.injection_vgd
    lines = ["* gate current of the amplifier input", ".lib cornerMOSlv.lib mos_ff", ".temp 85",
             f"Vs s 0 {source:.6g}", f"Vd d 0 {drain:.6g}", f"Vg g 0 {vx}",
             f"Xin d g s 0 {amp.model} w={amp.finger_w * amp.fingers:.6g}u l={amp.l:.6g}u ng={amp.fingers}",
             ".control", "set num_threads=1", "op", "setplot new", "let index = vector(2)",
             "let current = index * 0 + abs(op1.i(Vg))", "wrdata result.txt current", "quit", ".endc", ".end"]
    data = run_deck("\n".join(lines) + "\n", tmp_path / "injection", kit_root("ihp-sg13g2"), columns=2,
                    least_rows=2)
    assert float(data[0, 1]) == pytest.approx(predicted, rel=0.5)


def test_mismatch_samples_repeat_with_the_seed(tmp_path):
    def deck(seed):
        return "\n".join(["* seed probe", f".options seed={seed}", ".lib cornerMOSlv.lib mos_tt_mismatch",
                          "I1 0 a 100n", f"X1 a a 0 0 {NMOS} w=2u l=2u ng=1", ".control", "set num_threads=1",
                          "op", "setplot new", "let index = vector(2)", "let value = index * 0 + op1.v(a)",
                          "wrdata result.txt value", "quit", ".endc", ".end"]) + "\n"

    runs = [run_deck(deck(seed), tmp_path / f"run{index}", kit_root("ihp-sg13g2"), least_rows=2)[0, 1]
            for index, seed in enumerate((SEED, SEED, SEED + 1))]
    assert runs[0] == runs[1] != runs[2]
