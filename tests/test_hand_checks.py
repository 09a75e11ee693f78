import math

import numpy as np
import pytest

from schwerpunkt.build import render
from schwerpunkt.characterise import run_deck
from schwerpunkt.kit import NMOS, PMOS, kit_root, load_pelgrom
from schwerpunkt.opcheck import compare, core_deck, predict, read_probes
from schwerpunkt.sizing.cancel import dummy_current
from schwerpunkt.sizing.chain import replica_vsg
from schwerpunkt.sizing.conveyor import amplifier_nodes, idle_channel, input_vgs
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
    drain where the first stage puts it; the source as given."""
    amp = devices["amp_input"]
    process = engine.corners[corner]
    nodes = amplifier_nodes(engine, devices, corner, None)
    # a long device is drawn as a stack of series segments, as the netlist draws it
    terminals = ["d"] + [f"m{index}" for index in range(1, amp.series)] + ["s"]
    return ["* input device in its bias", f".lib cornerMOSlv.lib mos_{process.process}", f".temp {process.temp:g}",
            "Vg g 0 0.7", f"Vd d 0 {nodes['drain']:.6g}", source] + [
            f"Xin{index} {terminals[index]} g {terminals[index + 1]} 0 {NMOS} w={amp.w}u l={amp.segment_l:.6g}u "
            f"ng={amp.fingers}" for index in range(amp.series)]


@pytest.mark.xfail(strict=True, reason="listed miss: the input device is a stack of two segments, whose VGS is "
                                       "7 to 8 mV above the tables' single device")
@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_audit_2_amplifier_input_vgs_in_its_real_bias(tmp_path, engine, devices, corner):
    # half the tail current sunk from the source
    amp = devices["amp_input"]
    lines = _input_deck(engine, devices, corner, f"Itail s 0 {amp.current:g}")
    simulated = 0.7 - _values(lines, ["v(s)"], tmp_path / "vgs", abstol=1e-14)["v(s)"]
    assert simulated == pytest.approx(input_vgs(engine, corner, amp), abs=5e-3)
    # the landed estimate took the source at the bulk, 70 mV or more low
    flat = engine.table(NMOS, corner, amp.w, amp.l).drive_at(amp.current / (amp.w / amp.l))
    assert simulated - flat > 0.05


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_amplifier_input_gate_current_against_simulation(tmp_path, engine, devices, corner):
    nodes = amplifier_nodes(engine, devices, corner, None)
    lines = _input_deck(engine, devices, corner, f"Vs s 0 {nodes['tail']:.6g}")
    # 10 fA is 1 % of the gate current; at 1 fA the stack's op is not solved at tt
    simulated = -_values(lines, ["i(vg)"], tmp_path / "gate", abstol=1e-14)["i(vg)"]
    predicted = gate_into(engine, NMOS, corner, devices["amp_input"], nodes["tail"], nodes["drain"], 0.7)
    assert simulated == pytest.approx(predicted, rel=0.35)


def _idle_mc(tmp_path, devices):
    mc = devices["mc"]
    nodes = ["end"] + [f"s{index}" for index in range(1, mc.series)] + ["vmc"]
    lines = ["* idle Mc", ".lib cornerMOSlv.lib mos_ff", ".temp 85", "Vmc vmc 0 1.0", "Vg g 0 1.2",
             "Vend end 0 0.7"]
    lines += [f"X{index} {nodes[index]} g {nodes[index + 1]} vmc {PMOS} w={mc.w}u l={mc.segment_l:.6g}u "
              f"ng={mc.fingers}" for index in range(mc.series)]
    probe = "@n.x0.nsg13_lv_pmos"
    return _values(lines, ["i(vend)", f"{probe}[igd]", f"{probe}[ids]"], tmp_path / "idle")


def test_audit_4_idle_mc_gate_current(tmp_path, engine, devices):
    # Mc at an idle end at ff, 85 C: gate at vdd, source and well on vmc, drain on the end node at vx
    mc = devices["mc"]
    values = _idle_mc(tmp_path, devices)
    gate = gate_drawn(engine, PMOS, "ff_hot", mc, 1.0, 0.7, 1.2)[1]
    assert values["@n.x0.nsg13_lv_pmos[igd]"] == pytest.approx(gate, rel=0.25)
    # the whole current into the end node: channel, gate and drain junction
    whole = -idle_channel(engine, "ff_hot", mc) + gate + junction_drawn(engine, "ff_hot", mc, 0.3, "d")
    assert -values["i(vend)"] == pytest.approx(whole, rel=0.25)


@pytest.mark.xfail(strict=True, reason="listed miss: the idle Mc's channel current at ff, 85 C reads about "
                                       "six times low, because the drain-current tables cannot resolve the "
                                       "channel below zero drive under their junction floor")
def test_idle_mc_channel_against_simulation(tmp_path, engine, devices):
    values = _idle_mc(tmp_path, devices)
    assert values["@n.x0.nsg13_lv_pmos[ids]"] == pytest.approx(idle_channel(engine, "ff_hot", devices["mc"]),
                                                               rel=0.5)


def test_audit_5_opcheck_catches_a_factor_of_two(tmp_path, engine, devices, kit):
    # the core in the bias that the sensor gives it: the sizing passes, and a rule off by 2 fails
    spec = engine.spec
    netlist = tmp_path / "psd_chain.spice"
    netlist.write_text(render(spec)["views/psd_chain.spice"])
    corner = engine.corners["tt"]
    folder = tmp_path / "core"
    run_deck(core_deck(spec, devices, netlist, corner, spec.input_min), folder, kit.root, columns=2, least_rows=2)
    simulated = read_probes((folder / "ngspice.out").read_text(), spec, devices)
    predicted = predict(engine, devices, "tt", spec.input_min)
    assert all(item.met for item in compare("tt", predicted, simulated, spec.ib))

    def missed(**changes):
        return [item.quantity for item in compare("tt", dict(predicted, **changes), simulated, spec.ib)
                if not item.met]

    assert "Mc current, node-1 end" in missed(mc1=2 * predicted["mc1"])
    assert "copy current, far end" in missed(copy2=predicted["copy2"] / 2)
    # the input's VGS with the source at the bulk, as the landed sizing took it
    flat = engine.table(NMOS, "tt", devices["amp_input"].w, devices["amp_input"].l).drive_at(
        devices["amp_input"].current / (devices["amp_input"].w / devices["amp_input"].l))
    assert "amplifier tail node" in missed(tail1=0.7 - flat)
