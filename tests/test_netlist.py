import re

import pytest

from schwerpunkt.circuits.chain import chain_subcircuit
from schwerpunkt.netlist import Device, Instance, NetlistError, Subcircuit, write_spice


def _design(spec):
    chain = chain_subcircuit(spec)
    top = Subcircuit(name="top", ports=chain.ports)
    top.instances = [Instance(name=f"chain{index}", cell=chain.name, pins=chain.ports) for index in range(3)]
    return [chain, top]


def test_no_multiplier_on_own_subcircuits(spec):
    text = write_spice(_design(spec), "design")
    own = [line for line in text.splitlines() if line.startswith("X") and line.split()[-1] == "psd_chain"]
    assert len(own) == 3
    assert not any(re.search(r"\bm\s*=", line, re.IGNORECASE) for line in own)


def test_instance_takes_no_multiplier():
    with pytest.raises(TypeError):
        Instance(name="a", cell="psd_chain", pins=("x",), m=2)


def test_unknown_cell_fails(spec):
    top = Subcircuit(name="top", ports=("a",), instances=[Instance(name="x1", cell="nothing", pins=("a",))])
    with pytest.raises(NetlistError, match="not defined"):
        write_spice([top], "design")


def test_pin_count_mismatch_fails(spec):
    chain = chain_subcircuit(spec)
    top = Subcircuit(name="top", ports=("a",), instances=[Instance(name="x1", cell=chain.name, pins=("a",))])
    with pytest.raises(NetlistError, match="pins"):
        write_spice([chain, top], "design")


def test_duplicate_names_fail():
    device = Device(name="M1", model="sg13_lv_pmos", drain="a", gate="b", source="c", bulk="d", w=1, l=1)
    with pytest.raises(NetlistError, match="twice"):
        write_spice([Subcircuit(name="cell", ports=("a", "b", "c", "d"), devices=[device, device])], "design")
