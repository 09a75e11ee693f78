"""The whole position sensor, psd."""

from __future__ import annotations

from ..netlist import Instance, Subcircuit
from ..spec import PositionSensorSpec
from .bias import CELL as BIAS, bias_subcircuit
from .cancel import CELL as CANCEL, cancel_subcircuit
from .chain import CELL as CHAIN, chain_subcircuit, node
from .conveyor import CELL as CONVEYOR, cancel_conveyor_subcircuit, conveyor_subcircuit
from .normalizer import CELL as NORMALIZER, normalizer_subcircuit
from .servo import CELL as SERVO, servo_subcircuit

CELL = "psd"


def sensor_ports(spec: PositionSensorSpec) -> tuple:
    return tuple(node(index) for index in range(1, spec.nodes + 1)) + ("iref", "iout", "vdd", "vss")


def sensor_subcircuits(spec: PositionSensorSpec, devices: dict) -> list:
    """Every cell of the sensor, the top cell last. The chain's n-well is on the
    vx net, which the bias drives, and the nMOS tails take their gate from the
    reference diode on iref."""
    first, last = node(1), node(spec.nodes)
    nodes = tuple(node(index) for index in range(1, spec.nodes + 1))
    top = [
        Instance("chain", CHAIN, nodes + ("vg", "vx", "vx")),
        Instance("conveyor1", CONVEYOR, (first, "vx", "gate1", "vmc", "vpu", "iref", "vcas", "vpull", "trimref",
                                         "trimref", "vdd", "vss")),
        Instance("conveyor2", CONVEYOR, (last, "vx", "gate2", "vmc", "vpu", "iref", "vcas", "vpull", "trimref",
                                         "trim", "vdd", "vss")),
        Instance("servo", SERVO, (first, last, "gate1", "gate2", "vmc", "vbp", "trim", "trimref", "vdd", "vss")),
        Instance("normalizer", NORMALIZER, ("gate1", "gate2", "vbp", "iout", "vdd", "vss")),
        Instance("cancel", CANCEL, ("vg", "vx", "vx", "vmc", "iref", first, last, "vdd", "vss")),
        Instance("bias", BIAS, ("iref", "vx", "vmc", "vpu", "vbp", "vcas", "vpull", "vg", "gate1", "gate2", "vdd",
                                "vss")),
    ]
    return [chain_subcircuit(spec), conveyor_subcircuit(devices), cancel_conveyor_subcircuit(devices),
            cancel_subcircuit(devices), normalizer_subcircuit(devices), servo_subcircuit(devices),
            bias_subcircuit(devices),
            Subcircuit(name=CELL, ports=sensor_ports(spec), instances=top)]
