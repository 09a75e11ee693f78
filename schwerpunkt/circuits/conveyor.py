"""End conveyors: the fast conveyor psd_conveyor, and the cancellation's own conveyor."""

from __future__ import annotations

from ..netlist import Capacitor, Resistor, Subcircuit
from . import sized

CELL = "psd_conveyor"
CANCEL_CELL = "psd_cancel_conveyor"
PORTS = ("end", "vx", "gate", "vmc", "vpu", "vbn", "vcas", "vpull", "trim1", "trim2", "vdd", "vss")
CANCEL_PORTS = ("end", "vx", "gate", "vmc", "vbn", "vdd", "vss")

# nets that the loop check breaks and probes
OUTPUT = "out"
FOLLOWER = "Mfollower"


def conveyor_subcircuit(devices: dict) -> Subcircuit:
    """Mirror OTA, pMOS follower onto Mc's gate, and the series RC on the
    OTA's output. The end node drives the side that the output copies, so a
    rising end raises Mc's gate."""
    pair, load, mirror = devices["ota_input"], devices["ota_load"], devices["ota_mirror"]

    # input pair and tail
    body = sized("Mina", pair, "da", "vx", "tail", "vss")
    body += sized("Minb", pair, "db", "end", "tail", "vss")
    body += sized("Mtail", devices["ota_tail"], "tail", "vbn", "vss", "vss")

    # trim pair on the loads; the servo steers its tail between them
    body += sized("Mtrima", devices["trim_input"], "da", "trim1", "trimtail", "vss")
    body += sized("Mtrimb", devices["trim_input"], "db", "trim2", "trimtail", "vss")
    body += sized("Mtrimtail", devices["trim_tail"], "trimtail", "vbn", "vss", "vss")

    # loads and their 1:1 copies
    body += sized("Mloada", load, "da", "da", "vdd", "vdd")
    body += sized("Mloadb", load, "db", "db", "vdd", "vdd")
    body += sized("Mup", devices["ota_copy"], OUTPUT, "db", "vdd", "vdd")
    body += sized("Mturn", devices["ota_copy"], "dn", "da", "vdd", "vdd")
    body += sized("Mdiode", mirror, "dn", "dn", "vss", "vss")
    body += sized("Mdown", mirror, "cas", "dn", "vss", "vss")
    body += sized("Mcas", devices["ota_cascode"], OUTPUT, "vcas", "cas", "vss")

    # lead network, the loop's one compensated node
    capacitor, resistor = devices["comp_cap"], devices["comp_res"]
    body.append(Capacitor("Ccomp", OUTPUT, "zero", capacitor.w, capacitor.l))
    nodes = ["zero"] + [f"Rzero_r{index}" for index in range(1, resistor.series)] + ["vss"]
    body += [Resistor(f"Rzero_{index}", nodes[index], nodes[index + 1], "vss", resistor.w, resistor.segment_l)
             for index in range(resistor.series)]

    # the resistor's shunt follows a copy of Mc's current, so the zero follows the end current
    body += sized("Mzerocopy", devices["zero_copy"], "track", "gate", "vmc", "vmc")
    body += sized("Mzerodiode", devices["zero_diode"], "track", "track", "vss", "vss")
    body += sized("Mzeroshunt", devices["zero_shunt"], "zero", "track", "vss", "vss")

    # follower in its own well, and the pull-up from the rail above vmc
    body += sized(FOLLOWER, devices["follower"], "vss", OUTPUT, "gate", "gate")
    body += sized("Mpull", devices["pull_up"], "gate", "vpull", "vpu", "vpu")

    # start-up: lifts the output when vmc sags to vx
    body += sized("Mstart", devices["conveyor_start"], OUTPUT, "vmc", "vpu", "vpu")

    # output device in a well on its own source
    body += sized("Mc", devices["mc"], "end", "gate", "vmc", "vmc")
    return Subcircuit(name=CELL, ports=PORTS, devices=body)


def cancel_conveyor_subcircuit(devices: dict) -> Subcircuit:
    """The dummy's conveyor: a single stage of flat gain onto a small Mc,
    and a capacitor on its node. Its node carries only the dummy's
    tunneling and integrates it, so the amplifier must not integrate too."""
    amp, mirror = devices["cancel_amp_input"], devices["cancel_mirror"]

    # the node drives the diode side, so a rising node raises Mc's gate
    body = sized("Mina", amp, "mirror", "end", "tail", "vss")
    body += sized("Minb", amp, "gate", "vx", "tail", "vss")
    body += sized("Mmirror", mirror, "mirror", "mirror", "vdd", "vdd")
    body += sized("Mout", mirror, "gate", "mirror", "vdd", "vdd")
    body += sized("Mtail", devices["cancel_tail"], "tail", "vbn", "vss", "vss")
    capacitor = devices["cancel_cap"]
    body.append(Capacitor("Cdamp", "end", "vss", capacitor.w, capacitor.l))
    body += sized("Mc", devices["cancel_mc"], "end", "gate", "vmc", "vmc")
    return Subcircuit(name=CANCEL_CELL, ports=CANCEL_PORTS, devices=body)
