import re

from schwerpunkt.circuits.chain import chain_subcircuit
from schwerpunkt.kit import PMOS
from schwerpunkt.build import sized
from schwerpunkt.netlist import write_spice
from schwerpunkt.sizing import size_sensor
from schwerpunkt.spec import DeviceSize, PositionSensorSpec


def test_nineteen_pmos_between_twenty_nodes(spec):
    chain = chain_subcircuit(spec)
    text = write_spice([chain], "chain")
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 19
    assert all(fields[5] == PMOS for fields in devices)
    node_pins = [port for port in chain.ports if re.fullmatch(r"in\d+", port)]
    assert node_pins == [f"in{index}" for index in range(1, 21)]
    assert set(chain.ports) - set(node_pins) == {"vg", "vdd"}


def test_devices_join_neighbours(spec):
    for index, device in enumerate(chain_subcircuit(spec).devices, start=1):
        assert {device.drain, device.source} == {f"in{index}", f"in{index + 1}"}
        assert (device.gate, device.bulk) == ("vg", "vdd")


def test_size_comes_from_the_spec():
    spec = PositionSensorSpec(chain=DeviceSize(w=2.0, l=4.0))
    line = chain_subcircuit(spec).devices[0].line()
    assert line.endswith("w=2u l=4u ng=1")


def test_default_size_comes_from_the_sizing():
    spec = sized(PositionSensorSpec())
    chain = size_sensor(PositionSensorSpec()).devices["chain"]
    assert (spec.chain.w, spec.chain.l) == (chain.w, chain.l)
    assert chain.w * chain.l >= 16
