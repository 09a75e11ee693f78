# Servo bench: chain, two follower conveyors, the precision servo and the trim pair
import math
import os
import shutil
import subprocess
import sys

PDK_ROOT = os.environ["PDK_ROOT"]
RUN_ROOT = "/tmp/servo"
NODES = 20
CORNERS = {"tt27": ("tt", 27), "tt0": ("tt", 0), "tt85": ("tt", 85), "ff0": ("ff", 0),
           "ff85": ("ff", 85), "ss0": ("ss", 0), "ss85": ("ss", 85)}
CASES = {"1n_on_19": (19, 1e-9), "1n_on_2": (2, 1e-9), "10n_on_2": (2, 10.56e-9), "10n_on_19": (19, 10.56e-9)}


def stack(name, drain, gate, source, bulk, kind, w, l, count=1, ng=1, mm=True):
    """Series stack of `count` equal segments with a common gate."""
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    flag = "" if mm else " mm_ok=0"
    nodes = [drain] + [f"{name}_s{index}" for index in range(1, count)] + [source]
    return "".join(f"X{name}_{index} {nodes[index]} {gate} {nodes[index + 1]} {bulk} {model} "
                   f"w={w}u l={l}u ng={ng}{flag}\n" for index in range(count))


def mim(name, plus, minus, picofarads):
    side = math.sqrt(picofarads * 1e3 / 1.5)
    return f"X{name} {plus} {minus} cap_cmim w={side:.3f}u l={side:.3f}u\n"


def conveyor(trim):
    """Follower conveyor at 50 nA per branch; the second placement carries the trim pair."""
    ports = "end vx gate vmcs vmc vpu vbn vbpu vcas vdd" + (" vtrim vtr" if trim else "")
    text = f".subckt conveyor{'_trim' if trim else ''} {ports}\n"
    text += stack("na", "da", "vx", "tail", "0", "n", 100, 10, ng=10)
    text += stack("nb", "db", "end", "tail", "0", "n", 100, 10, ng=10)
    text += stack("nt", "tail", "vbn", "0", "0", "n", 1, 10)
    text += stack("pa", "da", "da", "vdd", "vdd", "p", 10, 5)
    text += stack("pb", "db", "db", "vdd", "vdd", "p", 10, 5)
    text += stack("up", "out", "db", "vdd", "vdd", "p", 10, 5)
    text += stack("turn", "nd", "da", "vdd", "vdd", "p", 10, 5)
    text += stack("nd", "nd", "nd", "0", "0", "n", 1, 10)
    text += stack("down", "casc", "nd", "0", "0", "n", 1, 10)
    text += stack("ncas", "out", "vcas", "casc", "0", "n", 4, 10)
    text += mim("comp", "out", "rz", 10)
    text += "Xrz rz 0 0 rhigh w=0.5u l=463u\n"
    text += stack("follow", "0", "out", "gate", "gate", "p", 20, 1, ng=2)
    text += stack("pull", "gate", "vbpu", "vpu", "vpu", "p", 10, 5, count=2)
    text += stack("mcd", "end", "gate", "mc_s0", "vmc", "p", 2.5, 0.13)
    text += stack("mc", "mc_s0", "gate", "vmcs", "vmc", "p", 10.31, 8.435, count=3, ng=2)
    if trim:
        text += stack("tra", "da", "vtr", "ttail", "0", "n", TRIM_W, 10, count=TRIM_SEGMENTS)
        text += stack("trb", "db", "vtrim", "ttail", "0", "n", TRIM_W, 10, count=TRIM_SEGMENTS)
        text += stack("ttail", "ttail", "vbn", "0", "0", "n", 1, 10, count=7)
    text += ".ends\n"
    return text


TRIM_SEGMENTS = 25
TRIM_W = 0.3


def bias():
    """Conveyor biases from the 100 nA reference diode."""
    text = "Iref vdd vbn 100n\n"
    text += stack("nref", "vbn", "vbn", "0", "0", "n", 1, 10)
    text += stack("npu", "vbpu", "vbn", "0", "0", "n", 1, 10)
    text += stack("ppu", "vbpu", "vbpu", "vpu", "vpu", "p", 10, 5, count=2)
    text += stack("pcas", "vcas", "vbpu", "vpu", "vpu", "p", 10, 5, count=2)
    text += stack("ncasb", "vcas", "vcas", "0", "0", "n", 1, 10, count=CASCODE_SEGMENTS)
    return text


CASCODE_SEGMENTS = 12


SERVO_PORTS = "end1 end2 gate1 gate2 vmc vbn vtrim vtr vdd"


def servo(start=False):
    """Preamplifier, transconductor, integrator, hold and clamps."""
    text = f".subckt servo {SERVO_PORTS}\n"
    if start:
        text += "Vstart vint vref 0\n"
    # bias line
    text += stack("nbs", "vbs", "vbn", "0", "0", "n", 1, 10, count=5)
    text += stack("pbs", "vbs", "vbs", "vdd", "vdd", "p", 2, 10)
    # preamplifier
    text += stack("pt1", "s1", "vbs", "vdd", "vdd", "p", 4, 10, ng=2)
    text += stack("pin1", "o1", "end1", "s1", "s1", "p", 40, 10, ng=4)
    text += stack("pin2", "o2", "end2", "s1", "s1", "p", 40, 10, ng=4)
    text += stack("nl1", "o1", "o1", "0", "0", "n", LOAD_W, 10, count=LOAD_SEGMENTS)
    text += stack("nl2", "o2", "o2", "0", "0", "n", LOAD_W, 10, count=LOAD_SEGMENTS)
    # transconductor
    text += stack("pt2", "s2", "vbs", "vdd", "vdd", "p", 0.5, 10, count=TAIL2_SEGMENTS)
    text += stack("pg1", "m1", "o1", "s2", "s2", "p", GM_W, 10, count=GM_SEGMENTS)
    text += stack("pg2", "gout", "o2", "s2", "s2", "p", GM_W, 10, count=GM_SEGMENTS)
    # The mirror gates tunnel tens of picoamperes, so a helper follower feeds them instead of the diode node.
    text += stack("nm1", "m1", "mg", "0", "0", "n", 0.15, 10, count=20)
    text += stack("nm2", "gout", "mg", "0", "0", "n", 0.15, 10, count=20)
    text += stack("nhelp", "vdd", "m1", "mg", "0", "n", 0.15, 10, count=2)
    text += stack("nhelpb", "mg", "vbn", "0", "0", "n", 0.15, 10, count=5)
    # hold switch and integrator
    text += stack("psw", "gout", "hold", "vint", "vdd", "p", 1, 1)
    text += mim("cint", "vint", "0", CINT)
    # clamps at the trim window
    # An nMOS clamp at the lower edge leaked 35 pA at ff 85 C, so the lower edge is the stage's own rail.
    text += stack("pclamp", "0", "vhi", "vint", "vint", "p", 0.15, 10, count=10)
    # idle detector on both Mc gates
    text += stack("ndt", "dtail", "vbn", "0", "0", "n", 1, 10, count=20)
    text += stack("nda", "dref", "vmc", "dtail", "0", "n", 4, 2)
    text += stack("ndb", "run", "gate1", "dtail", "0", "n", 1, 2)
    text += stack("ndc", "run", "gate2", "dtail", "0", "n", 1, 2)
    text += stack("pda", "dref", "dref", "vdd", "vdd", "p", 1, 5)
    text += stack("pdb", "run", "dref", "vdd", "vdd", "p", 1, 5)
    text += stack("pinv", "hold", "run", "vdd", "vdd", "p", 1, 1)
    text += stack("ninv", "hold", "vbn", "0", "0", "n", 0.15, 10, count=5)
    # trim reference and clamp levels
    text += stack("pref", "vhi", "vbs", "vdd", "vdd", "p", 0.5, 10)
    text += stack("nref3", "vhi", "vhi", "vref", "0", "n", 0.15, 10)
    text += stack("nref2", "vref", "vref", "vlow", "0", "n", 0.15, 10, count=REF_SEGMENTS)
    text += stack("nref1", "vlow", "vlow", "0", "0", "n", 0.15, 10, count=10)
    # followers onto the trim gates
    # The trim gates tunnel about 0.1 nA, so they hang on small followers and never on the integrator.
    text += stack("pfs", "vtrim", "vbs", "vdd", "vdd", "p", 0.5, 10)
    text += stack("pfo", "0", "vint", "vtrim", "vtrim", "p", 1, 2)
    text += stack("pfrs", "vtr", "vbs", "vdd", "vdd", "p", 0.5, 10)
    text += stack("pfr", "0", "vref", "vtr", "vtr", "p", 1, 2)
    text += ".ends\n"
    return text


REF_SEGMENTS = 1
LOAD_W = 0.2
LOAD_SEGMENTS = 40
TAIL2_SEGMENTS = 10
GM_W = 0.5
GM_SEGMENTS = 10
CINT = 5


def deck(corner, inputs, cpd=0.0, mismatch_seed=None, extra="", start="", offset=0.0, held=False):
    """Whole bench; inputs maps node number to current in amperes."""
    process, temperature = CORNERS[corner]
    library = f"mos_{process}_mismatch" if mismatch_seed is not None else f"mos_{process}"
    lines = ["* servo bench", f".lib cornerMOSlv.lib {library}", ".lib cornerRES.lib res_typ",
             ".lib cornerCAP.lib cap_typ", f".temp {temperature}"]
    option = ".option gmin=1e-15 abstol=1e-13"
    if mismatch_seed is not None:
        option += f" seed={mismatch_seed}"
    lines.append(option)
    text = "\n".join(lines) + "\n"
    text += conveyor(False) + conveyor(True) + servo(held)
    text += "Vdd vdd 0 1.2\nVdds vdds 0 1.2\nVx vx 0 0.7\nVmc vmc 0 1.0\nVpu vpu 0 1.1\n"
    text += bias()

    # chain, replica and inputs
    for node in range(1, NODES):
        text += (f"Xch{node} n{node} vg n{node + 1} vx sg13_lv_pmos w=4.275u l=4.47u ng=1 mm_ok=0\n")
    text += "Xreplica vg vg vx vx sg13_lv_pmos w=4.275u l=4.47u ng=1 mm_ok=0\n"
    total = sum(inputs.values())
    text += f"Isink vg 0 {6 * total + 1e-9:.6g}\n"
    for node in range(1, NODES + 1):
        text += f"Iin{node} n{node} 0 {inputs.get(node, 0.0):.6g}\n"
        if cpd:
            text += f"Cpd{node} n{node} 0 {cpd}p\n"
    text += "Vm1 vmc vmcs1 0\nVm2 vmc vmcs2 0\n"
    text += "Xconv1 n1 vx gate1 vmcs1 vmc vpu vbn vbpu vcas vdd conveyor\n"
    text += "Xconv2 n20 vx gate2 vmcs2 vmc vpu vbn vbpu vcas vdd vtrimg vtr conveyor_trim\n"
    text += f"Vofs n20 end2s {offset}\n"
    text += f"Xservo n1 end2s gate1 gate2 vmc vbn vtrim vtr vdds servo\n"
    text += extra if extra else "Vbreak vtrimg vtrim 0\n"
    text += start if start else nodeset()
    return text


def nodeset():
    guess = {"vg": 0.42, "gate1": 0.85, "gate2": 0.85}
    guess.update({f"n{node}": 0.7 for node in range(1, NODES + 1)})
    for side in ("xconv1", "xconv2"):
        guess.update({f"{side}.out": 0.6, f"{side}.da": 0.87, f"{side}.db": 0.87, f"{side}.tail": 0.45,
                      f"{side}.nd": 0.22, f"{side}.casc": 0.3, f"{side}.mc_s0": 0.99})
    guess.update({"vtrim": 0.42, "xservo.gout": 0.42, "xservo.s1": 0.94, "xservo.o1": 0.3,
                  "xservo.o2": 0.3})
    return ".nodeset " + " ".join(f"v({name})={value}" for name, value in guess.items()) + "\n"


def run(folder, text, control, timeout=900):
    path = os.path.join(RUN_ROOT, folder)
    os.makedirs(path, exist_ok=True)
    shutil.copy(os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), path)
    with open(os.path.join(path, "run.sp"), "w") as handle:
        handle.write(text + ".control\nset num_threads=1\n" + control + "\n.endc\n.end\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=path, capture_output=True, text=True,
                            env=environment, timeout=timeout)
    with open(os.path.join(path, "log.txt"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    return result.stdout + result.stderr


def start_point(corner, inputs, cpd=0.0, mismatch_seed=None, folder="start"):
    """Node voltages of the bench with the servo loop open (trim at its reference), as a nodeset."""
    text = deck(corner, inputs, cpd, mismatch_seed, extra="Vbreak vtrimg vtrim 0\n", held=True)
    output = run(folder, text, "op\nprint all > all.txt")
    path = os.path.join(RUN_ROOT, folder, "all.txt")
    if not os.path.exists(path):
        raise RuntimeError(f"no open-loop solution in {folder}: {output[-400:]}")
    pairs = []
    for line in open(path):
        name, _, value = line.partition("=")
        name = name.strip()
        if "#" in name or not value.strip() or name in ("vtrimg",):
            continue
        pairs.append(f"v({name})={float(value.split()[0]):.6g}")
    lines = [".nodeset " + " ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]
    return "\n".join(lines) + "\n"


def values(output):
    """name = value pairs printed by the control block."""
    found = {}
    for line in output.splitlines():
        parts = line.split("=")
        if len(parts) == 2:
            key = parts[0].strip()
            try:
                found[key] = float(parts[1].split()[0])
            except (ValueError, IndexError):
                pass
    return found


PROBES = ["n1", "n20", "gate1", "gate2", "vg", "xservo.o1", "xservo.o2", "xservo.s1", "xservo.s2",
          "xservo.m1", "xservo.mg", "xservo.gout", "xservo.vint", "vtrim", "vtr", "xservo.vref", "xservo.vlow", "xservo.run", "xservo.hold",
          "xservo.dtail", "xservo.vbs", "xconv1.out", "xconv2.out", "xconv2.ttail", "xconv2.da", "xconv2.db",
          "vcas", "xconv1.casc", "xconv2.casc", "xconv1.tail"]


def op_control(extra_probes=()):
    names = PROBES + list(extra_probes)
    text = "op\n"
    text += "".join(f"print v({name})\n" for name in names)
    text += "print i(Vm1) i(Vm2) i(Vdd) i(Vdds)\n"
    return text


if __name__ == "__main__":
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt27"
    case = sys.argv[2] if len(sys.argv) > 2 else "1n_on_19"
    node, current = CASES[case]
    output = run(f"op_{corner}_{case}", deck(corner, {node: current}), op_control())
    for line in output.splitlines():
        if "=" in line or "rror" in line:
            print(line)
