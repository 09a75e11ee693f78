# Whole-sensor bench with a replacement cancellation conveyor
import math
import os
import re
import shutil
import subprocess
import tempfile

import numpy as np

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
HERE = os.path.dirname(os.path.abspath(__file__))
SNAPSHOT = "/tmp/briefs/psd_snapshot.spice"
RUN_ROOT = "/tmp/cancel_conveyor"

CORNERS = [("tt", 27), ("tt", 0), ("tt", 85), ("ff", 0), ("ff", 85), ("ss", 0), ("ss", 85)]
CASES = [(1, 1e-9), (10, 1e-9), (20, 1e-9), (1, 10e-9), (10, 10e-9), (20, 10e-9)]
QUICK = [(1, 1e-9), (1, 10e-9)]
PORTS = ["in%d" % index for index in range(1, 21)] + ["iref", "iout", "vdd", "vss"]
CANCEL = "xpsd.xcancel"
CELL = CANCEL + ".xconveyor"


def cell_text(path=os.path.join(HERE, "cancel_conveyor.spice")):
    with open(path) as handle:
        return handle.read().strip() + "\n"


def sensor(cell):
    """The snapshot with psd_cancel_conveyor replaced, and vbp brought to the cancellation cell when asked."""
    with open(SNAPSHOT) as handle:
        text = handle.read()
    text = re.sub(r"\.subckt psd_cancel_conveyor .*?\.ends psd_cancel_conveyor\n", lambda match: cell, text,
                  flags=re.S)
    header = re.search(r"\.subckt psd_cancel_conveyor ([^\n]*)", cell).group(1).split()
    if "vbp" in header:
        text = text.replace(".subckt psd_cancel vg vx well vmc vbn end1 end2 vdd vss",
                            ".subckt psd_cancel vg vx well vmc vbn vbp end1 end2 vdd vss")
        text = text.replace("Xconveyor dn vx gate vmc vbn vdd vss psd_cancel_conveyor",
                            "Xconveyor dn vx gate vmc vbn vbp vdd vss psd_cancel_conveyor")
        text = text.replace("Xcancel vg vx vx vmc iref in1 in20 vdd vss psd_cancel",
                            "Xcancel vg vx vx vmc iref vbp in1 in20 vdd vss psd_cancel")
    return text


def header(corner, temp, position, current, cell, title):
    return f"""* {title}, {corner} {temp} C, {current * 1e9:g} nA on node {position}
.lib cornerMOSlv.lib mos_{corner}
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp {temp}
{sensor(cell)}
Vdd vdd 0 1.2
Vss vss 0 0
Iref vdd iref 100n
Vout iout 0 0.6
Xpsd {' '.join(PORTS)} psd
Iin in{position} 0 {current}
.options gmin=1e-15 abstol=1e-13 reltol=1e-4
"""


def run(deck, outputs, label):
    os.makedirs(RUN_ROOT, exist_ok=True)
    folder = tempfile.mkdtemp(prefix=label + "-", dir=RUN_ROOT)
    shutil.copy(os.path.join(KIT, "libs.tech/ngspice/.spiceinit"), folder)
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"), timeout=1800)
    missing = [name for name in outputs if not os.path.exists(os.path.join(folder, name))]
    if missing:
        raise RuntimeError(f"{label} in {folder}: no {missing}\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return folder


def read_table(path):
    """wrdata table with a header line; complex vectors come as real and imaginary column pairs."""
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    table, index = {}, 0
    while index < len(names):
        if index + 1 < len(names) and names[index + 1] == names[index]:
            table[names[index]] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            table[names[index]] = data[:, index]
            index += 1
    return table


def read_raw_last(path):
    """Last point of an ascii raw file, as node name to voltage."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [lines[start + index].split()[1] for index in range(count)]
    values_at = lines.index("Values:") + 1
    numbers = " ".join(lines[values_at:]).split()
    # each point is an index followed by count values
    points = len(numbers) // (count + 1)
    last = numbers[(points - 1) * (count + 1) + 1:points * (count + 1)]
    return dict(zip(names, (float(value) for value in last)))


def nodeset(corner, temp, position, current, cell):
    """Operating point by a temperature sweep from 95 C, returned as a .nodeset card."""
    steps = max(1, math.ceil((95 - temp) / 2.96875))
    step = (temp - 95) / steps
    deck = header(corner, temp, position, current, cell, "temperature sweep") + f"""
.control
set num_threads=1
set filetype=ascii
dc temp 95 {temp} {step:.6f}
write sweep.raw all
.endc
.end
"""
    folder = run(deck, ["sweep.raw"], f"sweep-{corner}{temp}-{position}-{current * 1e9:g}")
    voltages = read_raw_last(os.path.join(folder, "sweep.raw"))
    cards = [f"v({name[2:-1]})={value:.6g}" for name, value in voltages.items()
             if name.startswith("v(") and "#" not in name and name[2:-1] not in PORTS[20:] + ["0"]]
    lines, line = [], ".nodeset"
    for card in cards:
        if len(line) + len(card) > 200:
            lines.append(line)
            line = "+"
        line += " " + card
    lines.append(line)
    return "\n".join(lines) + "\n", voltages
