#!/usr/bin/env python3
# Conveyor amplifier in its real bias: output range with every device saturated, idle end, input gate current
import argparse
from dataclasses import dataclass

import numpy as np

from mc_gate import characterise, crossing
from spice import CORNERS, I_LARGE, I_SMALL, VDD, VMC, VX, corner_name, mc_lines, probe, run, thermal_voltage


@dataclass(frozen=True)
class Design:
    input_w: float = 100.0
    input_l: float = 10.0
    input_fingers: int = 10
    input_series: int = 1
    load_w: float = 30.0
    load_l: float = 15.0
    load_fingers: int = 3
    load_series: int = 2
    tail_w: float = 1.0
    tail_l: float = 10.0
    reference: float = 100e-9
    stages: int = 2
    second_w: float = 10.0
    second_l: float = 5.0
    second_fingers: int = 1
    second_series: int = 1


def stack(name, kind, drain, gate, source, bulk, w, l, fingers, series):
    """Series stack of equal segments with one gate, drain segment first."""
    nodes = [drain] + [f"{name}s{index}" for index in range(1, series)] + [source]
    return "".join(f"x{name}{'' if series == 1 else index + 1} {nodes[index]} {gate} {nodes[index + 1]} {bulk} "
                   f"sg13_lv_{kind} w={w}u l={l}u ng={fingers}\n" for index in range(series))


def netlist(design):
    """Five-transistor stage, alone or ahead of a pMOS common-source stage.

    Alone, the end node drives the diode side so that Mc's gate rises with the end node. With the
    inverting second stage the end node moves to the other side.
    """
    load_segment = design.load_l / design.load_series
    input_segment = design.input_l / design.input_series
    first = "out" if design.stages == 1 else "first"
    side_a, side_b = ("end", "vxin") if design.stages == 1 else ("vxin", "end")
    lines = [
        stack("na", "nmos", "da", side_a, "tail", "0", design.input_w, input_segment, design.input_fingers,
              design.input_series),
        stack("nb", "nmos", first, side_b, "tail", "0", design.input_w, input_segment, design.input_fingers,
              design.input_series),
        stack("pa", "pmos", "da", "da", "vdd", "vdd", design.load_w, load_segment, design.load_fingers, design.load_series),
        stack("pb", "pmos", first, "da", "vdd", "vdd", design.load_w, load_segment, design.load_fingers, design.load_series),
        stack("nt1", "nmos", "tail", "bias", "0", "0", design.tail_w, design.tail_l, 1, 1),
        stack("nt2", "nmos", "tail", "bias", "0", "0", design.tail_w, design.tail_l, 1, 1),
        stack("nr", "nmos", "bias", "bias", "0", "0", design.tail_w, design.tail_l, 1, 1),
        f"ireference vdd bias {design.reference}\n",
    ]
    if design.stages == 2:
        lines += [
            stack("p2", "pmos", "out", first, "vdd", "vdd", design.second_w, design.second_l / design.second_series,
                  design.second_fingers, design.second_series),
            stack("n2", "nmos", "out", "bias", "0", "0", design.tail_w, design.tail_l, 1, 1),
        ]
    lines.append(mc_lines("end", "out", "vmc"))
    return "".join(lines)


# Saturation checks, with the stack's whole VDS and the lowest gm/ID of its segments
CHECKED = [("na", "nmos"), ("nb", "nmos"), ("pa", "pmos"), ("pb", "pmos"), ("nt1", "nmos")]
SECOND_CHECKED = [("p2", "pmos"), ("n2", "nmos")]


def terminals(design, name):
    first = "out" if design.stages == 1 else "first"
    drain, source = {"na": ("da", "tail"), "nb": (first, "tail"), "pa": ("da", "vdd"), "pb": (first, "vdd"),
                     "nt1": ("tail", "0"), "p2": ("out", "vdd"), "n2": ("out", "0")}[name]
    series = {"na": design.input_series, "nb": design.input_series, "pa": design.load_series,
              "pb": design.load_series, "p2": design.second_series}.get(name, 1)
    segments = ["x" + name] if series == 1 else [f"x{name}{index + 1}" for index in range(series)]
    return drain, source, segments


def gate_segments(design):
    return terminals(design, "na" if design.stages == 1 else "nb")[2]


def voltage(table, node):
    return 0.0 if node == "0" else (VDD if node == "vdd" else table[f"v({node})"])


def probes(design, checked):
    names = []
    for name, kind in checked:
        for segment in terminals(design, name)[2]:
            for parameter in ("ids", "gm", "gmb"):
                names.append(probe(segment, kind, parameter))
    names += [probe(segment, "nmos", "ige") for segment in gate_segments(design)]
    names += [probe("xmc1", "pmos", "ids"), probe("xmc1", "pmos", "igd"), probe("xmc1", "pmos", "idb")]
    return " ".join(names)


def sweep_deck(design, corner, temp, checked):
    nodes = "v(end) v(out) v(tail) v(da)" + (" v(first)" if design.stages == 2 else "")
    vectors = f"{nodes} {probes(design, checked)}"
    return f"""* conveyor amplifier with the end node swept around vx
.lib cornerMOSlv.lib mos_{corner}
vdd vdd 0 {VDD}
vmc vmc 0 {VMC}
vx vxin 0 {VX}
vend end 0 {VX}
{netlist(design)}
.options gmin=1e-15 abstol=1e-14 temp={temp}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {vectors}
dc vend {VX - 0.0005} {VX + 0.0005} 0.0000005
wrdata sweep.dat {vectors}
dc vend {VX + 0.001} {VX + 0.011} 0.001
wrdata idle.dat {vectors}
.endc
.end
"""


def loop_deck(design, corner, temp, checked):
    """The end node is held only by the loop, with the end current sunk by an ideal source."""
    nodes = "v(end) v(out) v(tail) v(da)" + (" v(first)" if design.stages == 2 else "")
    vectors = f"{nodes} {probes(design, checked)}"
    return f"""* conveyor amplifier regulating the end node
.lib cornerMOSlv.lib mos_{corner}
vdd vdd 0 {VDD}
vmc vmc 0 {VMC}
vx vxin 0 {VX}
iend end 0 {I_LARGE}
{netlist(design)}
.nodeset v(end)={VX}
.options gmin=1e-15 abstol=1e-14 temp={temp}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {vectors}
dc iend {I_LARGE} {I_SMALL} {-(I_LARGE - I_SMALL) / 400}
wrdata loop.dat {vectors}
.endc
.end
"""


def margins(table, design, temp, checked):
    """Saturation margin |VDS| - (V_ov + 4 UT) of every checked device, with V_ov = max(0, 2 / (gm/ID) - 2 n UT)."""
    thermal = thermal_voltage(temp)
    result = {}
    for name, kind in checked:
        drain, source, segments = terminals(design, name)
        overdrive = 0.0
        for segment in segments:
            current = abs(table[probe(segment, kind, "ids")])
            gm = abs(table[probe(segment, kind, "gm")])
            slope = 1 + abs(table[probe(segment, kind, "gmb")]) / gm
            overdrive = np.maximum(overdrive, np.maximum(0.0, 2 * current / gm - 2 * slope * thermal))
        vds = abs(voltage(table, drain) - voltage(table, source))
        result[name] = vds - overdrive - 4 * thermal
    return result


def saturated_range(table, design, temp, checked):
    worst = np.min(np.vstack(list(margins(table, design, temp, checked).values())), axis=0)
    output = table["v(out)"]
    good = worst >= 0
    if not good.any():
        return float("nan"), float("nan")
    return float(output[good].min()), float(output[good].max())


def study(design, checked, mc_range):
    rows = []
    for corner, temp in CORNERS:
        _, tables = run(sweep_deck(design, corner, temp, checked), ["sweep.dat", "idle.dat"], label="sweep")
        table = tables["sweep.dat"]
        idle_table = tables["idle.dat"]
        _, tables = run(loop_deck(design, corner, temp, checked), ["loop.dat"], label="loop")
        loop = tables["loop.dat"]
        regulated = np.min(np.vstack(list(margins(loop, design, temp, checked).values())), axis=0)
        low, high = saturated_range(table, design, temp, checked)
        need_low, need_high = mc_range[(corner, temp)]

        # regulated points are the two ends of the loop sweep
        points = {"10 nA": 0, "53 pA": len(loop["v(end)"]) - 1}

        # idle end, 2 mV and 10 mV above vx
        idle = {}
        for offset in (0.002, 0.010):
            index = int(np.argmin(abs(idle_table["v(end)"] - (VX + offset))))
            idle[offset] = (idle_table["v(out)"][index], idle_table[probe("xmc1", "pmos", "ids")][index],
                            -idle_table[probe("xmc1", "pmos", "igd")][index],
                            idle_table[probe("xmc1", "pmos", "idb")][index])

        gate_input = -sum(loop[probe(segment, "nmos", "ige")] for segment in gate_segments(design))
        rows.append(dict(corner=corner_name(corner, temp), low=low, high=high, need_low=need_low,
                         need_high=need_high, table=loop, points=points, idle=idle,
                         gate_input=gate_input, regulated=float(regulated.min()),
                         within=float(regulated[loop["v(out)"] <= need_high].min()),
                         span=(float(loop["v(out)"].min()), float(loop["v(out)"].max()))))
    return rows


def report(design, rows, checked):
    print(f"stages {design.stages}, second {design.second_w}/{design.second_l}, "
          f"input {design.input_w}/{design.input_l} ng={design.input_fingers}, load {design.load_w}/{design.load_l} "
          f"ng={design.load_fingers} series={design.load_series}, tail {2 * design.reference * 1e9:.0f} nA")
    print("| Corner | Tail (V) | Diode node (V) | Saturated output, open loop (V) | Needed (V) | Regulated (V) | "
          "Lowest margin, all and up to the needed top (mV) | Met | Margins at 10 nA (mV) | Margins at 53 pA (mV) | End error 10 nA, 53 pA (uV) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        table = row["table"]
        index = 0
        text = []
        for label in ("10 nA", "53 pA"):
            point = row["points"][label]
            each = margins({key: value[point:point + 1] for key, value in table.items()}, design,
                           int(row["corner"].split()[1]), checked)
            text.append(" ".join(f"{name} {float(value[0]) * 1e3:.0f}" for name, value in each.items()))
        errors = [(table["v(end)"][row["points"][label]] - VX) * 1e6 for label in ("10 nA", "53 pA")]
        met = row["regulated"] >= 0 and row["span"][0] <= row["need_low"] + 0.005 and row["span"][1] >= row["need_high"] - 0.005
        print(f"| {row['corner']} | {table['v(tail)'][index]:.3f} | {table['v(da)'][index]:.3f} | "
              f"{row['low']:.3f} to {row['high']:.3f} | {row['need_low']:.3f} to {row['need_high']:.3f} | "
              f"{row['span'][0]:.3f} to {row['span'][1]:.3f} | {row['regulated'] * 1e3:.0f}, {row['within'] * 1e3:.0f} | "
              f"{'yes' if met else 'no'} | {text[0]} | {text[1]} | {errors[0]:.1f}, {errors[1]:.1f} |")
    print()
    print("| Corner | Idle output at +2 mV, +10 mV (V) | Mc channel (pA) | Mc gate into end (pA) | "
          "Mc junction (pA) | Input gate into end at 10 nA, 53 pA (pA) |")
    print("|---|---|---|---|---|---|")
    for row in rows:
        small, large = row["idle"][0.002], row["idle"][0.010]
        gate_input = [row["gate_input"][row["points"][label]] * 1e12 for label in ("10 nA", "53 pA")]
        print(f"| {row['corner']} | {small[0]:.3f}, {large[0]:.3f} | {small[1] * 1e12:.2f}, {large[1] * 1e12:.2f} | "
              f"{small[2] * 1e12:.2f}, {large[2] * 1e12:.2f} | {small[3] * 1e12:.2f} | "
              f"{gate_input[0]:.2f}, {gate_input[1]:.2f} |")


def main():
    parser = argparse.ArgumentParser()
    for name, value in Design().__dict__.items():
        parser.add_argument("--" + name.replace("_", "-"), type=type(value), default=value)
    arguments = parser.parse_args()
    design = Design(**vars(arguments))
    mc_range = {}
    for corner, temp in CORNERS:
        gate, channel, *_ = characterise(corner, temp)
        active = gate < VMC - 0.05
        mc_range[(corner, temp)] = (crossing(gate[active], channel[active], I_LARGE),
                                    crossing(gate[active], channel[active], I_SMALL))
    checked = CHECKED + (SECOND_CHECKED if design.stages == 2 else [])
    rows = study(design, checked, mc_range)
    report(design, rows, checked)


if __name__ == "__main__":
    main()
