"""Bias cell psd_bias: mirrors from iref, the vx buffer, the vmc and vpu rails, the cascode bias and the replica's sink."""

from __future__ import annotations

from ..netlist import Capacitor, Subcircuit
from . import sized

CELL = "psd_bias"
PORTS = ("iref", "vx", "vmc", "vpu", "vbp", "vcas", "vpull", "vg", "gate1", "gate2", "vdd", "vss")


def bias_subcircuit(devices: dict) -> Subcircuit:
    bias, tail = devices["bias"], devices["tail"]

    # iref into the nMOS diode, whose gate is the nMOS bias of every cell
    body = sized("Mbias", bias, "iref", "iref", "vss", "vss")
    body += sized("Mbiasp", bias, "vbp", "iref", "vss", "vss")
    body += sized("Mtailp", tail, "vbp", "vbp", "vdd", "vdd")

    # vx reference at the divider's threshold
    body += sized("Mrefp", devices["vx_reference_p"], "vref", "vref", "vdd", "vdd")
    body += sized("Mrefn", devices["vx_reference_n"], "vref", "vref", "vss", "vss")

    # vx buffer; vx drives the output side, because the follower does not invert
    body += sized("Mina", devices["vx_input"], "diode", "vref", "tail", "vss")
    body += sized("Minb", devices["vx_input"], "follow", "vx", "tail", "vss")
    body += sized("Mloada", devices["vx_load"], "diode", "diode", "vdd", "vdd")
    body += sized("Mloadb", devices["vx_load"], "follow", "diode", "vdd", "vdd")
    body += sized("Mtail", devices["vx_tail"], "tail", "iref", "vss", "vss")
    body += sized("Mfollow", devices["vx_follower"], "vdd", "follow", "vx", "vss")
    body += sized("Mbleed", bias, "vx", "iref", "vss", "vss")
    body += sized("Mcap", devices["vx_cap"], "vdd", "follow", "vdd", "vdd")

    # vmc rail: two tail copies into a pMOS shunt follower
    body += sized("Msource1", tail, "vmc", "vbp", "vdd", "vdd")
    body += sized("Msource2", tail, "vmc", "vbp", "vdd", "vdd")
    body += sized("Mshunt", devices["vmc_shunt"], "vss", "vset", "vmc", "vmc")
    body += sized("Mrefmc", devices["vmc_reference"], "vset", "vset", "vdd", "vdd")
    body += sized("Msinkmc", devices["vmc_sink"], "vset", "iref", "vss", "vss")

    # vpu rail for the pull-ups: a flipped voltage follower on vset, its
    # dominant pole on the pass device's gate
    body += sized("Mfollowpu", devices["vpu_follower"], "vpux", "vset", "vpu", "vpu")
    body += sized("Msinkpu", devices["vpu_sink"], "vpux", "iref", "vss", "vss")
    body += sized("Mpasspu", devices["vpu_pass"], "vpu", "vpux", "vdd", "vdd")
    comp = devices["vpu_comp"]
    body.append(Capacitor("Ccomppu", "vpux", "vdd", comp.w, comp.l))

    # pull-up reference diode on vpu
    body += sized("Mpullref", devices["pull_reference"], "vpull", "vpull", "vpu", "vpu")
    body += sized("Mpullsink", devices["pull_sink"], "vpull", "iref", "vss", "vss")

    # cascode bias of the conveyors' down branches
    body += sized("Mcassource", devices["cascode_source"], "vcas", "vbp", "vdd", "vdd")
    body += sized("Mcasbias", devices["cascode_bias"], "vcas", "vcas", "casx", "vss")
    body += sized("Mcasmirror", devices["cascode_mirror"], "casx", "casx", "vss", "vss")

    # copies of both Mc into the sink of the replica's current
    body += sized("Mcopy1", devices["copy"], "sum", "gate1", "vmc", "vmc")
    body += sized("Mcopy2", devices["copy"], "sum", "gate2", "vmc", "vmc")
    body += sized("Msum", devices["vg_sink"], "sum", "sum", "vss", "vss")
    body += sized("Mvg", devices["vg_sink"], "vg", "sum", "vss", "vss")

    # start-up of the vg loop: a least current into the sink's diode, so
    # that the replica never carries less and the chain is never off
    body += sized("Mstartvg", devices["vg_start"], "sum", "vbp", "vdd", "vdd")
    return Subcircuit(name=CELL, ports=PORTS, devices=body)
