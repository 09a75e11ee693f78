#!/usr/bin/env python3
# Weight of a narrow drain segment in Mc's stack: current with the segment over current without, at one gate voltage
import os
import shutil
import subprocess
import sys
import tempfile

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
CORNERS = [("tt", 27, 0.70), ("ss", 0, 0.65), ("ff", 85, 0.80)]
SEGMENTS = [(2.6, 0.13), (5, 0.13), (10, 0.13), (5, 0.3), (5, 0.5), (10, 0.5), (3, 1.0), (5, 1.0)]
STACK = "w=10.31u l=8.435u ng=2"


def deck(process, temp, gate, width, length):
    return f"""* drain segment weight
.lib cornerMOSlv.lib mos_{process}
.temp {temp}
Vmc vmc 0 1.0
Vd1 d1 0 0.7
Vd2 d2 0 0.7
Vg g 0 {gate}
XA0 d1 g a1 vmc sg13_lv_pmos {STACK}
XA1 a1 g a2 vmc sg13_lv_pmos {STACK}
XA2 a2 g vmc vmc sg13_lv_pmos {STACK}
XB3 d2 g b0 vmc sg13_lv_pmos w={width}u l={length}u ng=1
XB0 b0 g b1 vmc sg13_lv_pmos {STACK}
XB1 b1 g b2 vmc sg13_lv_pmos {STACK}
XB2 b2 g vmc vmc sg13_lv_pmos {STACK}
.control
set num_threads=1
op
print i(vd1) i(vd2)
.endc
.end
"""


def run(text):
    folder = tempfile.mkdtemp(prefix="segment-")
    try:
        shutil.copy(os.path.join(KIT, "libs.tech/ngspice/.spiceinit"), folder)
        with open(os.path.join(folder, "deck.sp"), "w") as handle:
            handle.write(text)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"), timeout=120)
        values = {}
        for line in result.stdout.splitlines():
            parts = line.split()
            if len(parts) == 3 and parts[1] == "=" and parts[0].startswith("i(vd"):
                values[parts[0]] = float(parts[2])
        if len(values) != 2:
            sys.exit(f"ngspice printed no currents\n{result.stdout[-2000:]}")
        return values["i(vd1)"], values["i(vd2)"]
    finally:
        shutil.rmtree(folder)


def main():
    print("| Segment W / L (um) | " + " | ".join(f"{p} {t} C, gate {g} V" for p, t, g in CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for width, length in SEGMENTS:
        cells = []
        for process, temp, gate in CORNERS:
            plain, segmented = run(deck(process, temp, gate, width, length))
            cells.append(f"{100 * (1 - segmented / plain):.1f} % of {plain * 1e9:.2f} nA")
        print(f"| {width:g} / {length:g} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
