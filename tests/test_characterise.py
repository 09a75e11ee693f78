import math
from pathlib import Path

import numpy as np
import pytest

from schwerpunkt import characterise
from schwerpunkt.characterise import (GATE_W, JUNCTION_AREA, JUNCTION_PERIMETER, JUNCTION_WIDTH, SPLIT_LENGTHS,
                                      CharacteriseError, Corner, FAMILIES, gate_split_deck, gate_split_rows, iv_deck,
                                      junction_deck, junction_rows, read_corners, read_result, run_deck,
                                      slope_factor, split_gate, split_junction, thermal_voltage)
from schwerpunkt.kit import NMOS, PMOS, kit_root

FF_HOT = Corner("ff_hot", "ff", 1.2, 85)


def test_corners_come_from_the_limits():
    corners = read_corners("signoff/psd.limits.toml")
    assert [corner.name for corner in corners] == ["tt", "tt_cold", "tt_hot", "ff_cold", "ff_hot", "ss_cold",
                                                   "ss_hot"]


@pytest.mark.parametrize("text, message", [
    ("", "lists no corner"),
    ("[[corner]]\nname = 'tt'\n", "cannot be read"),
    ("[[corner]\n", "cannot be read"),
])
def test_bad_corners_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CharacteriseError, match=message):
        read_corners(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(CharacteriseError, match="missing"):
        read_corners(tmp_path / "absent.toml")


@pytest.mark.parametrize("text, message", [
    ("0 1\n0.1 x\n", "cannot read"),
    ("0 1 2\n", "expected 2"),
    ("0 nan\n", "expected 2"),
    ("0 1\n", "holds 1 points"),
])
def test_garbled_results_fail(tmp_path, text, message):
    path = tmp_path / "result.txt"
    path.write_text(text)
    with pytest.raises(CharacteriseError, match=message):
        read_result(path)


def test_missing_result_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="not written"):
        read_result(tmp_path / "result.txt")


def test_slope_of_a_pure_exponential():
    # hand case: I = I0 exp(V / (n UT)) with n = 1.3 and a flat junction floor
    drive = np.arange(-0.4, 0.3, 0.005)
    current = 1e-9 * np.exp(drive / (1.3 * thermal_voltage(27))) + 1e-15
    assert slope_factor(drive, current, 27) == pytest.approx(1.3, rel=0.01)


def test_slope_needs_points_above_the_floor():
    drive = np.arange(-0.4, 0.0, 0.005)
    with pytest.raises(CharacteriseError, match="floor"):
        slope_factor(drive, np.full(drive.size, 1e-12), 27)


def test_ngspice_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise.shutil, "which", lambda name: None)
    with pytest.raises(CharacteriseError, match="not installed"):
        run_deck("* empty\n.end\n", tmp_path / "run", kit_root("ihp-sg13g2"))


def test_failing_deck_fails(tmp_path):
    deck = "* broken\nXdut d g 0 0 nomodel w=1u l=1u\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(CharacteriseError):
        run_deck(deck, tmp_path / "run", kit_root("ihp-sg13g2"))


def test_long_family_is_a_series_stack():
    family = next(item for item in FAMILIES if item.length == 100.0 and item.width == 1.0)
    deck = iv_deck(family, Corner("tt", "tt", 1.2, 27))
    assert sum(line.startswith("Xdut") for line in deck.splitlines()) == 10
    assert math.isclose(family.squares, 0.01)


def test_stale_result_is_not_read(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "result.txt").write_text("".join(f"{index} 1\n" for index in range(20)))
    with pytest.raises(CharacteriseError, match="not written"):
        run_deck("* nothing written\n.control\nquit\n.endc\n.end\n", folder, kit_root("ihp-sg13g2"))


def test_runs_go_under_build_by_default(monkeypatch):
    seen = {}

    def record(out, limits, workers, run_root=None):
        seen["runs"] = run_root
        return []

    monkeypatch.setattr(characterise, "characterise", record)
    assert characterise.main([]) == 0
    assert seen["runs"] == Path("build/characterise")


# body families

def test_body_family_lifts_the_nmos_source():
    family = next(item for item in FAMILIES if item.body and item.length == 5.0)
    assert (family.device, family.width, family.body) == (NMOS, 10.0, 0.6)
    lines = iv_deck(family, FF_HOT).splitlines()
    assert "Vs s 0 0.6" in lines and "Vd d 0 1.2" in lines and "Vdrive g s 0" in lines
    assert "Xdut0 d g s 0 sg13_lv_nmos w=10u l=5u ng=1" in lines


def test_no_pmos_family_has_body_bias():
    assert not [family for family in FAMILIES if family.device == PMOS and family.body]
    assert sorted(family.length for family in FAMILIES if family.body) == [2.0, 5.0]


# gate current split

def test_gate_split_recovers_known_parts():
    drive = np.linspace(-0.5, 0.7, 7)
    area = 1e-13 * np.sinh(4 * drive)
    edge = 3e-13 * drive ** 3 - 1e-14
    long_length, short_length = SPLIT_LENGTHS
    long = GATE_W * long_length * area + 2 * GATE_W * edge
    short = GATE_W * short_length * area + 2 * GATE_W * edge
    solved_area, solved_edge = split_gate(long, short)
    assert np.allclose(solved_area, area, rtol=1e-12, atol=0)
    assert np.allclose(solved_edge, edge, rtol=1e-12, atol=0)

    # the lengths in the other order give other parts
    swapped_area, swapped_edge = split_gate(short, long)
    assert not np.allclose(swapped_area, area, rtol=0.05, atol=0)
    assert not np.allclose(swapped_edge, edge, rtol=0.05, atol=0)


def test_gate_split_edge_is_one_of_two():
    # a 10 um device with edges of 1 pA/um at source and drain and no area part draws 20 pA
    _, edge = split_gate(np.array([20e-12]), np.array([20e-12]))
    assert edge[0] == pytest.approx(1e-12, rel=1e-12, abs=0)


def test_gate_split_deck_reads_the_gate_sources_only():
    for device, bulk in ((NMOS, "Vbulk bulk 0 -0.6"), (PMOS, "Vbulk bulk 0 0")):
        lines = gate_split_deck(device, FF_HOT).splitlines()
        assert bulk in lines
        assert [line for line in lines if line.startswith("let ")] == ["let gate0 = -i(Vgate0)",
                                                                       "let gate1 = -i(Vgate1)"]
        assert f"Xdut0 0 g0 0 bulk {device} w=10u l=10u ng=1" in lines
        assert f"Xdut1 0 g1 0 bulk {device} w=10u l=1u ng=1" in lines
    assert "dc Vdrive -0.6 0.6 0.01" in gate_split_deck(NMOS, FF_HOT).splitlines()
    assert "dc Vdrive -0.7 0.5 0.01" in gate_split_deck(PMOS, FF_HOT).splitlines()


def test_gate_split_rows_turn_the_pmos_drive():
    gate = np.array([-0.7, -0.2, 0.0, 0.5])
    data = np.column_stack([gate, 10 * gate, gate])
    drive, _, _ = gate_split_rows(PMOS, data)
    assert list(drive) == [-0.5, 0.0, 0.2, 0.7]
    drive, area, _ = gate_split_rows(NMOS, data)
    assert list(drive) == [-0.7, -0.2, 0.0, 0.5]
    assert area[-1] == pytest.approx((10 * 0.5 - 0.5) / (GATE_W * 9), rel=1e-12, abs=0)


# junction leakage

def test_junction_split_recovers_known_parts():
    reverse = np.linspace(-0.05, 0.6, 9)
    area = -1e-15 * np.tanh(20 * reverse)
    perimeter = -2e-17 * reverse
    edge = -6e-12 * np.tanh(10 * reverse)
    gate_edge = 2 * JUNCTION_WIDTH * edge
    solved = split_junction(gate_edge, gate_edge + 2 * JUNCTION_AREA * area,
                            gate_edge + 2 * JUNCTION_PERIMETER * perimeter)
    for part, expected in zip(solved, (area, perimeter, edge)):
        assert np.allclose(part, expected, rtol=1e-9, atol=0)
    swapped = split_junction(gate_edge, gate_edge + 2 * JUNCTION_PERIMETER * perimeter,
                             gate_edge + 2 * JUNCTION_AREA * area)
    assert not np.allclose(swapped[0], area, rtol=0.05, atol=0)


def test_junction_deck_reads_the_diffusion_sources_only():
    lines = junction_deck(FF_HOT).splitlines()
    assert [line for line in lines if line.startswith("let ")] == [
        "let edge = -i(Vedge)", "let area = -i(Varea)", "let perimeter = -i(Vperimeter)"] * 2
    assert [line for line in lines if line.startswith("dc ")] == ["dc Vwell -0.05 0.1 0.005",
                                                                  "dc Vwell 0.125 0.6 0.025"]
    assert ("Xarea area garea area well sg13_lv_pmos w=10u l=1u ng=1 as=1000p ad=1000p ps=0 pd=0" in lines)


def test_junction_rows_must_rise():
    data = np.column_stack([np.array([-0.05, 0.0, 0.1, 0.1, 0.2]), np.ones((5, 3))])
    with pytest.raises(CharacteriseError, match="do not rise"):
        junction_rows(data)


def _compare(fresh_path, committed_path):
    fresh = fresh_path.read_text().splitlines()
    committed = committed_path.read_text().splitlines()
    assert fresh[:2] == committed[:2], fresh_path.name
    assert len(fresh) == len(committed), fresh_path.name
    columns = fresh[1].split(",")
    for fresh_line, committed_line in zip(fresh[2:], committed[2:]):
        for column, new, old in zip(columns, fresh_line.split(","), committed_line.split(",")):
            if column in ("family", "corner", "temp_c", "drive_v", "reverse_v"):
                assert new == old, (fresh_path.name, column)
            elif column.endswith("_a"):
                assert math.isclose(float(new), float(old), rel_tol=1e-3, abs_tol=1e-20), (fresh_path.name, column)
            else:
                assert math.isclose(float(new), float(old), rel_tol=1e-2, abs_tol=0.05), (fresh_path.name, column)


def test_committed_tables_match_a_fresh_characterisation(tmp_path):
    # the last digits of ngspice results may differ between machines, so the
    # committed tables are held to a fresh run within a tolerance, not bit for bit
    written = characterise.characterise(tmp_path / "data", Path("signoff/psd.limits.toml"), workers=2,
                                        run_root=tmp_path / "runs")
    assert sorted(path.name for path in written) == sorted(path.name for path in Path("data").glob("*.csv"))
    for prefix in ("iv_", "gate_sg13", "gate_split_", "junction_", "summary"):
        assert any(path.name.startswith(prefix) for path in written), prefix
    for path in written:
        _compare(path, Path("data") / path.name)
