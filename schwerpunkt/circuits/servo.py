"""Precision servo psd_servo: integrates end 2 minus end 1 onto conveyor 2's trim pair."""

from __future__ import annotations

from ..netlist import Capacitor, Subcircuit
from . import sized

CELL = "psd_servo"
PORTS = ("end1", "end2", "gate1", "gate2", "vmc", "vbp", "trim", "trimref", "vdd", "vss")

# net that the loop check breaks: the servo's output into conveyor 2
OUTPUT = "trim"


def servo_subcircuit(devices: dict) -> Subcircuit:
    """A preamplifier with diode loads on both sides, a transconductor of a
    fraction of a nanoampere into the integrating capacitor through a hold
    switch, and pMOS followers onto both trim gates."""
    pair, load = devices["servo_pair"], devices["servo_load"]
    gm_pair, mirror = devices["servo_gm_pair"], devices["servo_mirror"]

    # local reference and the pMOS bias line
    body = sized("Mfeed", devices["servo_feed"], "vbl", "vbp", "vdd", "vdd")
    body += sized("Mreference", devices["servo_reference"], "vbl", "vbl", "vss", "vss")
    body += sized("Mbiassink", devices["servo_bias_sink"], "vbs", "vbl", "vss", "vss")
    body += sized("Mbiasdiode", devices["servo_bias_diode"], "vbs", "vbs", "vdd", "vdd")

    # preamplifier: pMOS pair in its own well, a diode load on each side
    body += sized("Mtail", devices["servo_tail"], "s1", "vbs", "vdd", "vdd")
    body += sized("Mina", pair, "o1", "end1", "s1", "s1")
    body += sized("Minb", pair, "o2", "end2", "s1", "s1")
    body += sized("Mloada", load, "o1", "o1", "vss", "vss")
    body += sized("Mloadb", load, "o2", "o2", "vss", "vss")

    # transconductor; the helper feeds the mirror gates so that their tunneling
    # leaves m1 alone, and Chelper on m1 is its loop's dominant pole
    body += sized("Mgmtail", devices["servo_gm_tail"], "s2", "vbs", "vdd", "vdd")
    body += sized("Mgma", gm_pair, "m1", "o1", "s2", "s2")
    body += sized("Mgmb", gm_pair, "gout", "o2", "s2", "s2")
    body += sized("Mmirrora", mirror, "m1", "mg", "vss", "vss")
    body += sized("Mmirrorb", mirror, "gout", "mg", "vss", "vss")
    body += sized("Mhelper", devices["servo_helper"], "vdd", "m1", "mg", "vss")
    body += sized("Mhelpersink", devices["servo_helper_sink"], "mg", "vbl", "vss", "vss")
    helper_cap = devices["servo_helper_cap"]
    body.append(Capacitor("Chelper", "m1", "vss", helper_cap.w, helper_cap.l))

    # hold switch, integrator and the clamp at the top of the trim window
    body += sized("Mswitch", devices["servo_switch"], "gout", "hold", "vint", "vdd")
    capacitor = devices["servo_cap"]
    body.append(Capacitor("Cint", "vint", "vss", capacitor.w, capacitor.l))
    body += sized("Mclamp", devices["servo_clamp"], "vss", "vhigh", "vint", "vint")

    # trim reference chain
    body += sized("Mrefsource", devices["servo_reference_source"], "vhigh", "vbs", "vdd", "vdd")
    body += sized("Mreftop", devices["servo_reference_diode"], "vhigh", "vhigh", "vref", "vss")
    body += sized("Mrefmiddle", devices["servo_reference_diode"], "vref", "vref", "vlow", "vss")
    body += sized("Mreffoot", devices["servo_reference_foot"], "vlow", "vlow", "vss", "vss")

    # followers onto the trim gates, each in its own well
    body += sized("Mtrimsource", devices["servo_follower_source"], OUTPUT, "vbs", "vdd", "vdd")
    body += sized("Mtrimfollower", devices["servo_follower"], "vss", "vint", OUTPUT, OUTPUT)
    body += sized("Mrefsource2", devices["servo_follower_source"], "trimref", "vbs", "vdd", "vdd")
    body += sized("Mreffollower", devices["servo_follower"], "vss", "vref", "trimref", "trimref")

    # idle detector: run falls when either Mc gate rises over vmc, and hold follows
    body += sized("Mdettail", devices["detector_tail"], "dtail", "vbl", "vss", "vss")
    body += sized("Mdetref", devices["detector_reference"], "dref", "vmc", "dtail", "vss")
    body += sized("Mdet1", devices["detector_input"], "run", "gate1", "dtail", "vss")
    body += sized("Mdet2", devices["detector_input"], "run", "gate2", "dtail", "vss")
    body += sized("Mdetloada", devices["detector_load"], "dref", "dref", "vdd", "vdd")
    body += sized("Mdetloadb", devices["detector_load"], "run", "dref", "vdd", "vdd")
    body += sized("Mholddriver", devices["hold_driver"], "hold", "run", "vdd", "vdd")
    body += sized("Mholdsink", devices["hold_sink"], "hold", "vbl", "vss", "vss")
    return Subcircuit(name=CELL, ports=PORTS, devices=body)
