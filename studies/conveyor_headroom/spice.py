# Batch ngspice runs for the conveyor headroom study
import os
import shutil
import subprocess
import tempfile

import numpy as np

CORNERS = [("tt", 27), ("tt", 0), ("tt", 85), ("ff", 0), ("ff", 85), ("ss", 0), ("ss", 85)]

VDD = 1.2
VMC = 1.0
VX = 0.7
I_SMALL = 1e-9 / 19
I_LARGE = 10e-9

RUN_ROOT = "/tmp/amplifier"
if "PDK_ROOT" not in os.environ:
    raise SystemExit("set PDK_ROOT to the folder that holds ihp-sg13g2")
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")


def thermal_voltage(temp):
    return 1.380649e-23 * (temp + 273.15) / 1.602176634e-19


def corner_name(corner, temp):
    return f"{corner} {temp} C"


# Mc and its series segments
MC_SEGMENT = "w=10.22u l=8.365u ng=2"


def mc_lines(drain, gate, source, name="mc"):
    return (f"x{name}1 {drain} {gate} {name}a {source} sg13_lv_pmos {MC_SEGMENT}\n"
            f"x{name}2 {name}a {gate} {name}b {source} sg13_lv_pmos {MC_SEGMENT}\n"
            f"x{name}3 {name}b {gate} {source} {source} sg13_lv_pmos {MC_SEGMENT}\n")


def probe(instance, kind, parameter):
    return f"@n.{instance}.nsg13_lv_{kind}[{parameter}]"


def run(deck, outputs=(), label="run"):
    """Run a deck in a fresh folder, return stdout and any wrdata tables by name."""
    os.makedirs(RUN_ROOT, exist_ok=True)
    folder = tempfile.mkdtemp(prefix=label + "-", dir=RUN_ROOT)
    try:
        shutil.copy(os.path.join(KIT, "libs.tech/ngspice/.spiceinit"), folder)
        with open(os.path.join(folder, "deck.sp"), "w") as handle:
            handle.write(deck)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"), timeout=600)
        tables = {}
        for name in outputs:
            path = os.path.join(folder, name)
            if not os.path.exists(path):
                raise RuntimeError(f"{label}: no {name}\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}")
            tables[name] = read_table(path)
        return result.stdout, tables
    finally:
        shutil.rmtree(folder)


def read_table(path):
    with open(path) as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    # wrdata with "set wr_singlescale" writes the scale once, then one column a vector
    return {name: data[:, index] for index, name in enumerate(header)}
