import math
import os
from pathlib import Path

import numpy as np
import pytest

from schwerpunkt import characterise
from schwerpunkt.characterise import (CharacteriseError, Corner, FAMILIES, iv_deck, read_corners, read_result,
                                      run_deck, slope_factor, thermal_voltage)
from schwerpunkt.kit import kit_root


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


def test_committed_tables_match_a_fresh_characterisation(tmp_path):
    # the last digits of ngspice results may differ between machines, so the
    # committed tables are held to a fresh run within a tolerance, not bit for bit
    written = characterise.characterise(tmp_path / "data", Path("signoff/psd.limits.toml"), workers=os.cpu_count(),
                                        run_root=tmp_path / "runs")
    assert len(written) == len(list(Path("data").glob("*.csv")))
    for path in written:
        if path.name == "summary.csv":
            continue
        fresh = np.loadtxt(path, delimiter=",", skiprows=2)
        committed = np.loadtxt(Path("data") / path.name, delimiter=",", skiprows=2)
        assert fresh.shape == committed.shape, path.name
        assert np.allclose(fresh[:, 1], committed[:, 1], rtol=1e-3, atol=1e-17), path.name
        if fresh.shape[1] > 2:
            assert np.allclose(fresh[:, 2], committed[:, 2], rtol=1e-2, atol=0.05), path.name
