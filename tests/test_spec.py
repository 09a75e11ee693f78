from pathlib import Path

import pytest

from schwerpunkt.build import main
from schwerpunkt.spec import DeviceSize, PositionSensorSpec, SpecError, load_spec

CASES = Path(__file__).parent / "cases"


def test_default_is_valid():
    spec = PositionSensorSpec()
    assert (spec.nodes, spec.chain_devices, spec.chain) == (20, 19, None)


@pytest.mark.parametrize("values, message", [
    ({"nodes": 0}, "nodes"),
    ({"nodes": 2}, "nodes"),
    ({"nodes": 20.0}, "nodes"),
    ({"ib": -100e-9}, "ib"),
    ({"input_min": 0.0}, "input_min"),
    ({"input_min": 10e-9, "input_max": 10e-9}, "below"),
    ({"alpha": float("nan")}, "alpha"),
    ({"kit": "nokit"}, "nokit"),
])
def test_bad_value_is_refused(values, message):
    with pytest.raises(SpecError, match=message):
        PositionSensorSpec(**values)


def test_three_nodes_is_the_least():
    assert PositionSensorSpec(nodes=3).chain_devices == 2


def test_bad_device_size_is_refused():
    with pytest.raises(SpecError, match="w must be"):
        DeviceSize(w=0.0, l=4.0)


def test_file_values_reach_the_spec():
    spec = load_spec(CASES / "spec_small.toml")
    assert (spec.nodes, spec.chain) == (5, DeviceSize(w=1.0, l=2.0))


@pytest.mark.parametrize("case, message", [
    ("spec_zero_nodes.toml", "nodes"),
    ("spec_negative_ib.toml", "ib"),
    ("spec_nokit.toml", "nokit"),
    ("spec_garbled.toml", "cannot be read"),
    ("spec_missing.toml", "missing"),
])
def test_bad_file_writes_nothing(tmp_path, capsys, case, message):
    out = tmp_path / "build"
    assert main(["--spec", str(CASES / case), "--out", str(out)]) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_good_file_builds(tmp_path):
    out = tmp_path / "build"
    assert main(["--spec", str(CASES / "spec_small.toml"), "--out", str(out)]) == 0
    netlist = (out / "views/psd_chain.spice").read_text()
    assert netlist.count("sg13_lv_pmos") == 4
