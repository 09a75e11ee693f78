import math
import re

import numpy as np
import pytest

from schwerpunkt.build import render
from schwerpunkt.characterise import run_deck
from schwerpunkt.kit import NMOS, PMOS, kit_root, load_pelgrom
from schwerpunkt.opcheck import LISTED_CORE, cascode_bias, compare, core_deck, listed, predict, read_probes
from schwerpunkt.sizing.cancel import dummy_current
from schwerpunkt.sizing.chain import replica_vsg
from schwerpunkt.sizing.conveyor import idle_channel, input_vgs, ota_nodes
from schwerpunkt.sizing.currents import gate_drawn, gate_into, junction_drawn
from schwerpunkt.sizing.leakage import chain_terms

SEED = 20261222
PAIRS = 40


def _run(deck, folder, columns=2, rows=2):
    return run_deck(deck, folder, kit_root("ihp-sg13g2"), columns=columns, least_rows=rows)


def _values(deck_lines, names, folder, abstol=1e-15):
    """Runs a deck that ends in an op and writes the named vectors, one a row.
    The transient op is switched off, so that an op that gmin and source
    stepping do not solve fails instead of giving a point that breaks
    Kirchhoff's current law."""
    lines = deck_lines + [f".options gmin=1e-15 abstol={abstol:g}", ".control", "set num_threads=1",
                          "optran 1 1 1 0 0 0", "op",
                          "setplot new", f"let index = vector({len(names)})", "let value = index * 0"]
    lines += [f"let value[{index}] = op1.{name}" for index, name in enumerate(names)]
    lines += ["wrdata result.txt value", "quit", ".endc", ".end"]
    data = _run("\n".join(lines) + "\n", folder, rows=len(names))
    return dict(zip(names, data[:, 1]))


# tables and mismatch

def test_weak_inversion_gm_over_id_against_n_ut(engine):
    # n from the current ratio over 60 mV deep in weak inversion, then 1/(n UT) against the peak of the table
    table = engine.table(NMOS, "tt", 10.0, 10.0)
    low, high = table.channel(0.05), table.channel(0.11)
    n = 0.06 / (table.ut * math.log(high / low))
    assert 1.1 < n < 1.4
    assert table.peak_gm_over_id == pytest.approx(1 / (n * table.ut), rel=0.10)


def test_pelgrom_pair_against_forty_samples(tmp_path, kit):
    # 40 pairs of diode-connected W = L = 2 um nMOS at 100 nA, mismatch models, one fixed seed
    lines = [f"* {PAIRS} mismatched pairs", f".options seed={SEED}", ".lib cornerMOSlv.lib mos_tt_mismatch",
             ".temp 27"]
    for index in range(PAIRS):
        for side in "ab":
            lines += [f"I{side}{index} 0 {side}{index} 100n",
                      f"X{side}{index} {side}{index} {side}{index} 0 0 {NMOS} w=2u l=2u ng=1"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let d{index} = v(a{index})-v(b{index})" for index in range(PAIRS)]
    lines += ["setplot new", f"let index = vector({PAIRS})", "let difference = index * 0"]
    lines += [f"let difference[{index}] = op1.d{index}" for index in range(PAIRS)]
    lines += ["wrdata result.txt difference", "quit", ".endc", ".end"]
    data = _run("\n".join(lines) + "\n", tmp_path / "pairs", rows=PAIRS)
    measured = float(np.std(data[:, 1], ddof=1))
    predicted = math.sqrt(2) * load_pelgrom(kit)[NMOS].a_vt / math.sqrt(2.0 * 2.0)
    # 40 samples give sigma within about 11 % (one sigma), so a factor of 2 falls well outside
    assert 0.7 < measured / predicted < 1.43


def test_mismatch_samples_repeat_with_the_seed(tmp_path):
    def deck(seed):
        return "\n".join(["* seed probe", f".options seed={seed}", ".lib cornerMOSlv.lib mos_tt_mismatch",
                          "I1 0 a 100n", f"X1 a a 0 0 {NMOS} w=2u l=2u ng=1", ".control", "set num_threads=1",
                          "op", "setplot new", "let index = vector(2)", "let value = index * 0 + op1.v(a)",
                          "wrdata result.txt value", "quit", ".endc", ".end"]) + "\n"

    runs = [_run(deck(seed), tmp_path / f"run{index}")[0, 1] for index, seed in enumerate((SEED, SEED, SEED + 1))]
    assert runs[0] == runs[1] != runs[2]


# findings of the audit of the landed sizing

@pytest.mark.parametrize("spot", [10, 20])
@pytest.mark.parametrize("cancel", [False, True])
def test_audit_1_chain_leakage_against_simulation(tmp_path, engine, devices, spot, cancel):
    # the sized chain at ff, 85 C with its well and both ends at vx and the replica fed alpha times
    # the input; with the cancellation, the dummy sits on a node held at vx and ideal copies return
    # half of its current to each end
    spec = engine.spec
    chain = devices["chain"]
    netlist = tmp_path / "psd_chain.spice"
    netlist.write_text(render(spec)["views/psd_chain.spice"])
    ports = " ".join(f"in{index}" for index in range(1, spec.nodes + 1))
    lines = ["* chain leakage", ".lib cornerMOSlv.lib mos_ff", ".temp 85", f".include {netlist}",
             "Vwell well 0 0.7", "Vx vx 0 0.7", "Vfirst in1 0 0.7", f"Vlast in{spec.nodes} 0 0.7",
             f"Ireplica vg 0 {spec.alpha * spec.input_min:g}", f"Iin in{spot} 0 {spec.input_min:g}",
             f"Xchain {ports} vg vx well psd_chain"]
    if cancel:
        lines += ["Vdummy dn 0 0.7", "Fcopy1 0 in1 Vdummy -0.5", f"Fcopy2 0 in{spec.nodes} Vdummy -0.5"]
        lines += [f"Xdummy{index} dn vg dn well {PMOS} w={chain.w}u l={chain.l}u ng=1"
                  for index in range(devices["dummy"].count)]
    values = _values(lines, ["i(vfirst)", "i(vlast)"], tmp_path / "leakage")
    simulated = -(values["i(vfirst)"] + values["i(vlast)"]) - spec.input_min

    vsg = replica_vsg(engine, "ff_hot", chain, spec.alpha * spec.input_min)
    table = engine.table(PMOS, "ff_hot", chain.w, chain.l)
    device_current = spec.alpha * spec.input_min / (1 - math.exp(-vsg / table.ut))
    gate, junction = chain_terms(engine, "ff_hot", devices, spot, 0.7 - vsg, device_current)
    predicted = gate + junction - (dummy_current(engine, "ff_hot", devices["dummy"], vsg) if cancel else 0.0)
    # the chain draws tens of picoamperes here, so 30 % plus 2 pA catches a factor of 2 or a lost term
    assert simulated == pytest.approx(predicted, rel=0.3, abs=2e-12)


def _input_deck(engine, devices, corner, source):
    """The sized input device with its gate at vx, the bulk at ground and the
    drain on its diode load; the source as given."""
    amp = devices["ota_input"]
    process = engine.corners[corner]
    nodes = ota_nodes(engine, devices, corner)
    # a long device is drawn as a stack of series segments, as the netlist draws it
    terminals = ["d"] + [f"m{index}" for index in range(1, amp.series)] + ["s"]
    return ["* input device in its bias", f".lib cornerMOSlv.lib mos_{process.process}", f".temp {process.temp:g}",
            "Vg g 0 0.7", f"Vd d 0 {nodes['diode']:.6g}", source] + [
            f"Xin{index} {terminals[index]} g {terminals[index + 1]} 0 {NMOS} w={amp.w}u l={amp.segment_l:.6g}u "
            f"ng={amp.fingers}" for index in range(amp.series)]


@pytest.mark.xfail(strict=True, reason="listed miss: the OTA's input device is 3.5 um long, and the tables' "
                                       "VGS for it reads 13 to 17 mV low against ngspice")
@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_audit_2_amplifier_input_vgs_in_its_real_bias(tmp_path, engine, devices, corner):
    # half the tail current sunk from the source
    amp = devices["ota_input"]
    lines = _input_deck(engine, devices, corner, f"Itail s 0 {amp.current:g}")
    simulated = 0.7 - _values(lines, ["v(s)"], tmp_path / "vgs", abstol=1e-14)["v(s)"]
    assert simulated == pytest.approx(input_vgs(engine, corner, amp), abs=5e-3)
    # the landed estimate took the source at the bulk, 70 mV or more low
    flat = engine.table(NMOS, corner, amp.w, amp.l).drive_at(amp.current / (amp.w / amp.l))
    assert simulated - flat > 0.05


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_amplifier_input_gate_current_against_simulation(tmp_path, engine, devices, corner):
    nodes = ota_nodes(engine, devices, corner)
    lines = _input_deck(engine, devices, corner, f"Vs s 0 {nodes['tail']:.6g}")
    # 10 fA is 1 % of the gate current; at 1 fA the stack's op is not solved at tt
    simulated = -_values(lines, ["i(vg)"], tmp_path / "gate", abstol=1e-14)["i(vg)"]
    predicted = gate_into(engine, NMOS, corner, devices["ota_input"], nodes["tail"], nodes["diode"], 0.7)
    assert simulated == pytest.approx(predicted, rel=0.35)


def _idle_mc(tmp_path, engine, devices):
    # its narrow drain segment first, on the end node, as the netlist draws it
    mc = devices["mc"]
    gate = 1.0 + engine.design.idle_drive
    segments = [(mc.drain_w, mc.drain_l, 1)] + [(mc.w, mc.segment_l, mc.fingers)] * mc.series
    nodes = ["end"] + [f"s{index}" for index in range(1, len(segments))] + ["vmc"]
    lines = ["* idle Mc", ".lib cornerMOSlv.lib mos_ff", ".temp 85", "Vmc vmc 0 1.0", f"Vg g 0 {gate}",
             "Vend end 0 0.7"]
    lines += [f"X{index} {nodes[index]} g {nodes[index + 1]} vmc {PMOS} w={w}u l={l:.6g}u ng={fingers}"
              for index, (w, l, fingers) in enumerate(segments)]
    probe = "@n.x0.nsg13_lv_pmos"
    return _values(lines, ["i(vend)", f"{probe}[igd]", f"{probe}[ids]"], tmp_path / "idle")


@pytest.mark.xfail(strict=True, reason="listed miss: an idle Mc's gate-drain tunneling at its 0.3 um drain "
                                       "segment reads 14 pA from the tables where ngspice gives 27 pA at ff, 85 C")
def test_audit_4_idle_mc_gate_current(tmp_path, engine, devices):
    # Mc at an idle end at ff, 85 C: gate at vpu, source and well on vmc, drain on the end node at vx
    mc = devices["mc"]
    values = _idle_mc(tmp_path, engine, devices)
    gate = gate_drawn(engine, PMOS, "ff_hot", mc, 1.0, 0.7, 1.0 + engine.design.idle_drive)[1]
    assert values["@n.x0.nsg13_lv_pmos[igd]"] == pytest.approx(gate, rel=0.25)
    # the whole current into the end node: channel, gate and drain junction
    whole = -idle_channel(engine, "ff_hot", mc) + gate + junction_drawn(engine, "ff_hot", mc, 0.3, "d")
    assert -values["i(vend)"] == pytest.approx(whole, rel=0.25)


@pytest.mark.xfail(strict=True, reason="listed miss: the idle Mc's channel current at ff, 85 C reads about "
                                       "six times low, because the drain-current tables cannot resolve the "
                                       "channel below zero drive under their junction floor")
def test_idle_mc_channel_against_simulation(tmp_path, engine, devices):
    values = _idle_mc(tmp_path, engine, devices)
    assert values["@n.x0.nsg13_lv_pmos[ids]"] == pytest.approx(idle_channel(engine, "ff_hot", devices["mc"]),
                                                               rel=0.5)


def test_audit_5_opcheck_catches_a_factor_of_two(tmp_path, engine, devices, kit):
    # the core in the bias that the sensor gives it: the sizing passes, and a rule off by 2 fails
    spec = engine.spec
    netlist = tmp_path / "psd_chain.spice"
    netlist.write_text(render(spec)["views/psd_chain.spice"])
    corner = engine.corners["tt"]
    folder = tmp_path / "core"
    run_deck(core_deck(spec, devices, netlist, corner, spec.input_min, cascode_bias(engine, devices, "tt")), folder,
             kit.root, columns=2, least_rows=2)
    simulated = read_probes((folder / "ngspice.out").read_text(), spec, devices)
    predicted = predict(engine, devices, "tt", spec.input_min)
    case = "tt, 1 nA on node 5"
    assert all(item.met or listed(item, LISTED_CORE) for item in compare(case, predicted, simulated, spec.ib))

    def missed(**changes):
        return [item.quantity for item in compare(case, dict(predicted, **changes), simulated, spec.ib)
                if not item.met]

    assert "Mc current, node-1 end" in missed(mc1=2 * predicted["mc1"])
    assert "copy current, far end" in missed(copy2=predicted["copy2"] / 2)
    # the input's VGS with the source at the bulk, as the landed sizing took it
    flat = engine.table(NMOS, "tt", devices["ota_input"].w, devices["ota_input"].l).drive_at(
        devices["ota_input"].current / (devices["ota_input"].w / devices["ota_input"].l))
    assert "OTA tail node" in missed(tail1=0.7 - flat)


def test_current_budget_against_the_whole_sensor(tmp_path, engine, devices, kit, spec):
    # ff, 85 C at the largest input on node 5, reached from 80 C; iref counts, as the budget's bias cell has it
    from schwerpunkt.opcheck import temperature_path
    budget = engine.budget(devices)["total"]
    netlist = tmp_path / "psd.spice"
    netlist.write_text(render(spec)["views/psd.spice"])
    nodes = " ".join(f"in{index}" for index in range(1, spec.nodes + 1))
    lines = ["* supply current", ".lib cornerMOSlv.lib mos_ff", ".lib cornerRES.lib res_typ",
             ".lib cornerCAP.lib cap_typ", f".include {netlist}", f"Vdd vdd 0 {spec.vdd}", "Vss vss 0 0",
             f"Iref vdd iref {spec.iref:g}", "Vout iout 0 0.6", f"Xpsd {nodes} iref iout vdd vss psd",
             f"Iin5 in5 0 {spec.input_max:g}", ".options gmin=1e-15 abstol=1e-13", ".control", "set num_threads=1",
             temperature_path(engine.corners["ff_hot"]), f"let supply = -i(vdd)[32] + {spec.iref:g}",
             "print supply", "setplot new", "let index = vector(2)", "wrdata result.txt index", "quit", ".endc",
             ".end"]
    run_deck("\n".join(lines) + "\n", tmp_path / "idd", kit.root, columns=2, least_rows=2)
    simulated = float(re.search(r"^supply = (\S+)$", (tmp_path / "idd" / "ngspice.out").read_text(), re.M).group(1))
    # a branch counted twice or left out moves the total by 100 nA or more
    assert simulated == pytest.approx(budget, rel=0.04)
