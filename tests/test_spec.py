import re
from pathlib import Path

import pytest

from schwerpunkt.build import main
from schwerpunkt.spec import DeviceSize, PositionSensorSpec, SpecError, load_spec, middle_node_load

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


@pytest.mark.parametrize("nodes, load", [(3, 0.5), (4, 2 / 3), (20, 90 / 19), (25, 6.0)])
def test_middle_node_load(nodes, load):
    assert middle_node_load(nodes) == pytest.approx(load)


@pytest.mark.parametrize("nodes, alpha", [(24, 6.0), (25, 6.001), (20, 4.74)])
def test_chain_just_inside_its_alpha_is_accepted(nodes, alpha):
    assert PositionSensorSpec(nodes=nodes, alpha=alpha).nodes == nodes


@pytest.mark.parametrize("nodes, alpha, message", [
    (25, 6.0, r"alpha \(6\) must exceed 6 for 25 nodes"),
    (20, 4.73, r"alpha \(4.73\) must exceed 4.737 for 20 nodes"),
    (1000, 6.0, r"alpha \(6\) must exceed 249.7 for 1000 nodes"),
])
def test_chain_too_long_for_its_alpha_is_refused(nodes, alpha, message):
    with pytest.raises(SpecError, match=message):
        PositionSensorSpec(nodes=nodes, alpha=alpha)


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
    ("spec_long_chain.toml", "must exceed"),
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
    chain = [line for line in netlist.splitlines() if re.match(r"XM\d+ ", line)]
    assert len(chain) == 4
    assert all("sg13_lv_pmos w=1u l=2u" in line for line in chain)
