# Saturation margin of every servo and trim stack, and the servo's supply current
import re
import sys

import bench
from corners import solve

PORTS = dict(zip(bench.SERVO_PORTS.split(), "n1 end2s gate1 gate2 vmc vbn vtrim vtr vdds".split()))
THERMAL = 8.617e-5
SLOPE = 1.3


def stacks():
    """(instance prefix, stack name, drain, gate, source, kind, last segment) of every servo and trim stack."""
    found = {}
    for prefix, text in (("xservo", bench.servo()), ("xconv2", bench.conveyor(True))):
        for line in text.splitlines():
            match = re.match(r"X(\w+)_(\d+) (\S+) (\S+) (\S+) (\S+) sg13_lv_(\w)mos", line)
            if not match:
                continue
            name, index, drain, gate, source, _, kind = match.groups()
            if prefix == "xconv2" and name not in ("tra", "trb", "ttail"):
                continue
            entry = found.setdefault((prefix, name), {"drain": drain, "gate": gate, "kind": kind, "last": index})
            entry["source"], entry["last"] = source, index
    return found


def node(prefix, name):
    if name == "0":
        return "0"
    if prefix == "xservo" and name in PORTS:
        return PORTS[name]
    if prefix == "xconv2" and name in ("vtrim", "vtr", "vbn", "vdd"):
        return {"vtrim": "vtrimg", "vtr": "vtr", "vbn": "vbn", "vdd": "vdd"}[name]
    return f"{prefix}.{name}"


def main(corner, case):
    devices = stacks()
    probes, queries = set(), []
    for (prefix, name), entry in devices.items():
        probes.update(node(prefix, entry[key]) for key in ("drain", "gate", "source"))
        device = f"@n.{prefix}.x{name}_{entry['last']}.nsg13_lv_{entry['kind']}mos"
        queries += [f"{device}[gm]", f"{device}[ids]"]
    probes.discard("0")
    extra = [probe for probe in probes if probe not in bench.PROBES]
    original = bench.op_control
    bench.op_control = lambda: original(extra) + "".join(f"print {query}\n" for query in queries)
    name, found = solve(corner, case, tag="_headroom")
    bench.op_control = original
    voltage = lambda label: 0.0 if label == "0" else found[f"v({label})"]
    thermal = THERMAL * (bench.CORNERS[corner][1] + 273.15)
    print(f"{corner} {case}: servo supply {-found['i(vdds)'] * 1e9:.1f} nA")
    for (prefix, stack_name), entry in sorted(devices.items()):
        device = f"@n.{prefix}.x{stack_name}_{entry['last']}.nsg13_lv_{entry['kind']}mos"
        current, gm = abs(found[f"{device}[ids]"]), abs(found[f"{device}[gm]"])
        drain, source = voltage(node(prefix, entry["drain"])), voltage(node(prefix, entry["source"]))
        gate = voltage(node(prefix, entry["gate"]))
        overdrive = max(0.0, 2 * current / gm - 2 * SLOPE * thermal) if gm else 0.0
        margin = abs(drain - source) - overdrive - 4 * thermal
        diode = entry["drain"] == entry["gate"]
        print(f"  {prefix}.{stack_name:8s} {current * 1e9:8.3f} nA  |VDS| {abs(drain - source):.3f}  "
              f"|VGS| {abs(gate - source):.3f}  margin {margin * 1e3:7.1f} mV{'  diode' if diode else ''}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
