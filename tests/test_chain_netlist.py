import re

import pytest

from schwerpunkt.build import sized
from schwerpunkt.circuits.chain import REPLICA, chain_subcircuit
from schwerpunkt.kit import PMOS
from schwerpunkt.netlist import NetlistError, write_spice
from schwerpunkt.sizing import size_sensor
from schwerpunkt.spec import DeviceSize, PositionSensorSpec

FIXED = PositionSensorSpec(chain=DeviceSize(w=4.36, l=4.36))


def _instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_ports_in_order():
    ports = chain_subcircuit(FIXED).ports
    assert ports == tuple(f"in{index}" for index in range(1, 21)) + ("vg", "vx", "well")
    assert "vdd" not in ports


def test_nineteen_chain_pmos_and_one_replica():
    text = write_spice([chain_subcircuit(FIXED)], "chain")
    instances = _instances(text)
    assert len(instances) == 20
    assert sum(1 for fields in instances if fields[0] == f"X{REPLICA}") == 1
    assert all(fields[5] == PMOS for fields in instances)
    assert all(fields[4] == "well" for fields in instances)
    assert not any("vdd" in fields[1:5] for fields in instances)


def test_three_nodes_give_two_chain_devices_and_the_replica():
    chain = chain_subcircuit(PositionSensorSpec(nodes=3, chain=DeviceSize(w=1.0, l=2.0)))
    assert [device.name for device in chain.devices] == ["M1", "M2", REPLICA]
    assert chain.ports == ("in1", "in2", "in3", "vg", "vx", "well")


def test_chain_devices_join_neighbours():
    devices = [device for device in chain_subcircuit(FIXED).devices if device.name != REPLICA]
    assert len(devices) == 19
    for index, device in enumerate(devices, start=1):
        assert {device.drain, device.source} == {f"in{index}", f"in{index + 1}"}
        assert (device.gate, device.bulk) == ("vg", "well")


def test_replica_terminals_and_size():
    chain = chain_subcircuit(FIXED)
    replica = next(device for device in chain.devices if device.name == REPLICA)
    assert (replica.drain, replica.gate, replica.source, replica.bulk) == ("vg", "vg", "vx", "well")
    assert (replica.model, replica.w, replica.l, replica.ng) == (PMOS, 4.36, 4.36, 1)
    assert all((device.w, device.l) == (replica.w, replica.l) for device in chain.devices)


def test_no_multiplier_in_the_cell():
    text = write_spice([chain_subcircuit(FIXED)], "chain")
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)


def test_size_comes_from_the_spec():
    spec = PositionSensorSpec(chain=DeviceSize(w=2.0, l=4.0))
    lines = [device.line() for device in chain_subcircuit(spec).devices]
    assert all(line.endswith("w=2u l=4u ng=1") for line in lines)


def test_unsized_chain_is_refused():
    with pytest.raises(NetlistError, match="sized first"):
        chain_subcircuit(PositionSensorSpec())


def test_default_size_comes_from_the_sizing():
    spec = sized(PositionSensorSpec())
    chain = size_sensor(PositionSensorSpec()).devices["chain"]
    assert (spec.chain.w, spec.chain.l) == (chain.w, chain.l)
    assert chain.w * chain.l >= 16
