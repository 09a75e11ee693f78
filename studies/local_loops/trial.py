"""The vpu rail's and the servo helper's loops with their capacitors at
several sizes, through the loop check, and the second pole that each
margin implies for a two-pole loop."""

import math
import re
import subprocess
import sys
from pathlib import Path

SIDES = {"none": None, "0.5 pF": 18.26, "1 pF": 25.82, "2 pF": 36.51}
STATES = ("10+11 least", "10+11 most", "4", "19")


def variant(text: str, side) -> str:
    for name in ("XCcomppu", "XChelper"):
        pattern = rf"^{name} (\S+) (\S+) cap_cmim w=\S+ l=\S+$"
        if not re.search(pattern, text, re.M):
            sys.exit(f"the netlist has no {name}")
        replacement = "" if side is None else rf"{name} \1 \2 cap_cmim w={side}u l={side}u"
        text = re.sub(pattern, replacement, text, flags=re.M)
    return text


def main():
    netlist = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/views/psd.spice")
    folder = Path("build/local_loops/trial")
    folder.mkdir(parents=True, exist_ok=True)
    for label, side in SIDES.items():
        name = label.replace(" ", "")
        path = folder / f"psd_{name}.spice"
        path.write_text(variant(netlist.read_text(), side))
        command = [sys.executable, "-m", "schwerpunkt.loopcheck", "--sensor", str(path), "--workers", "8",
                   "--runs", str(folder / name)] + [item for state in STATES for item in ("--state", state)]
        output = subprocess.run(command, capture_output=True, text=True).stdout
        rows = [line.split() for line in output.splitlines() if re.match(r"^\w+\s+(vpu|helper)\s", line)]
        for corner in sorted({row[0] for row in rows}):
            for loop in ("vpu", "helper"):
                found = [row for row in rows if row[0] == corner and row[1] == loop and len(row) > 7
                         and row[5] != "nan" and row[6].lstrip("-").replace(".", "").isdigit()]
                if not found:
                    print(f"| {label} | {corner} | {loop} | no point |")
                    continue
                unity = min(float(row[5]) for row in found)
                phase = min(float(row[6]) for row in found)
                pole = unity / math.tan(math.radians(90 - phase)) if 0 < phase < 90 else math.nan
                print(f"| {label} | {corner} | {loop} | {unity:.4g} | {phase:.1f} | {pole:.3g} |")


if __name__ == "__main__":
    main()
