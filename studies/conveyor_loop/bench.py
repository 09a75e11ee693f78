# Conveyor loop bench: amplifier, Mc, chain, photodiodes and the vg replica
import os
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "conveyor_headroom"))

from amplifier import Design, netlist, stack  # noqa: E402
from spice import KIT, VDD, VMC, VX, mc_lines  # noqa: E402

RUN_ROOT = "/tmp/loop"

NODES = 20
CHAIN_W = 3.955
CHAIN_L = 4.83
ALPHA = 6
CORNERS = [("tt", 27), ("ss", 0), ("ff", 85)]


@dataclass(frozen=True)
class Compensation:
    miller: float = 0.0
    nulling: float = 0.0
    shunt: float = 0.0
    tracking_w: float = 0.0
    tracking_l: float = 1.0

    def describe(self):
        if not (self.miller or self.shunt):
            return "none"
        parts = []
        if self.miller:
            parts.append(f"Miller {self.miller:g} pF" + (f" with {self.nulling / 1e6:g} MOhm" if self.nulling else ""))
        if self.tracking_w:
            parts.append(f"tracking pMOS {self.tracking_w:g}/{self.tracking_l:g} um")
        if self.shunt:
            parts.append(f"shunt {self.shunt:g} pF")
        return ", ".join(parts)


def mim(name, plus, minus, capacitance):
    """Square cap_cmim of the given value in pF, at the kit's typical 1.5 fF/um2."""
    side = np.sqrt(capacitance * 1e3 / 1.5)
    return f"x{name} {plus} {minus} cap_cmim w={side:.3f}u l={side:.3f}u\n"


def mim_area(capacitance):
    return capacitance * 1e3 / 1.5


def compensation_lines(compensation):
    lines = ""
    if compensation.miller:
        if compensation.nulling or compensation.tracking_w:
            lines += mim("cmiller", "out", "zero", compensation.miller)
        if compensation.nulling:
            lines += f"rnull zero first {compensation.nulling}\n"
        if compensation.tracking_w:
            lines += stack("tracking", "pmos", "zero", "out", "first", "first", compensation.tracking_w,
                           compensation.tracking_l, max(1, round(compensation.tracking_w / 10)), 1)
        if not (compensation.nulling or compensation.tracking_w):
            lines += mim("cmiller", "out", "first", compensation.miller)
    if compensation.shunt:
        lines += mim("cshunt", "first", "0", compensation.shunt)
    return lines


def conveyor(compensation, gate="out", sense="end"):
    """Two-stage amplifier with Mc on the end node, Mc's gate on `gate` and the input on `sense`."""
    text = netlist(Design())
    landed = mc_lines("end", "out", "vmc")
    assert landed in text and "xnb first end tail" in text
    text = text.replace(landed, mc_lines("end", gate, "vmc")).replace("xnb first end tail", f"xnb first {sense} tail")
    return text + compensation_lines(compensation)


def node(index):
    return "end" if index == 1 else f"n{index}"


def chain(cpd):
    """Node 1 is the end node under test, node 20 is held at vx."""
    lines = [f"xchain{index} {node(index)} vg {node(index + 1)} vx sg13_lv_pmos w={CHAIN_W}u l={CHAIN_L}u ng=1\n"
             for index in range(1, NODES)]
    if cpd:
        lines += [f"cpd{index} {node(index)} 0 {cpd}p\n" for index in range(1, NODES + 1)]
    lines.append(f"xreplica vg vg vx vx sg13_lv_pmos w={CHAIN_W}u l={CHAIN_L}u ng=1\n")
    lines.append(f"vfar {node(NODES)} 0 {VX}\n")
    return "".join(lines)


def bench(corner, temp, cpd, compensation, sources, gate="out", sense="end", extra=""):
    """Whole bench. `sources` adds the input and replica sinks, `gate` and `sense` let a test source break the loop."""
    nodesets = " ".join(f"v({node(index)})={VX}" for index in range(1, NODES))
    return f"""* conveyor loop with the chain, {corner} {temp} C, cpd {cpd} pF
.lib cornerMOSlv.lib mos_{corner}
.lib cornerCAP.lib cap_typ
vdd vdd 0 {VDD}
vmc vmc 0 {VMC}
vx vx 0 {VX}
vxin vxin 0 {VX}
{conveyor(compensation, gate, sense)}{chain(cpd)}{sources}{extra}
.nodeset {nodesets} v(out)=0.8
.options gmin=1e-15 abstol=1e-14 reltol=1e-4 temp={temp}
"""


def dc_sources(position, current):
    return (f"iin {node(position)} 0 {current}\n"
            f"ireplica vg 0 {ALPHA * current}\n")


def read_complex(path):
    """wrdata table with complex vectors written as real and imaginary column pairs."""
    with open(path) as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    table = {}
    index = 0
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            table[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            table[name] = data[:, index]
            index += 1
    return table


def run(deck, outputs, label="run"):
    """Run a deck in a fresh folder under /tmp/loop and return its wrdata tables by name."""
    os.makedirs(RUN_ROOT, exist_ok=True)
    folder = tempfile.mkdtemp(prefix=label + "-", dir=RUN_ROOT)
    try:
        shutil.copy(os.path.join(KIT, "libs.tech/ngspice/.spiceinit"), folder)
        with open(os.path.join(folder, "deck.sp"), "w") as handle:
            handle.write(deck)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"), timeout=900)
        tables = {}
        for name in outputs:
            path = os.path.join(folder, name)
            if not os.path.exists(path):
                raise RuntimeError(f"{label}: no {name}\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}")
            tables[name] = read_complex(path)
        return tables
    finally:
        shutil.rmtree(folder)
