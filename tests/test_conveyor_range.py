import pytest

from schwerpunkt.characterise import run_deck
from schwerpunkt.circuits.conveyor import CELL, conveyor_subcircuit
from schwerpunkt.kit import kit_root
from schwerpunkt.netlist import write_spice
from schwerpunkt.opcheck import stack_lines
from schwerpunkt.sizing.bias import BIAS
from schwerpunkt.sizing.conveyor import cascode_gate, mc_gate_voltage, regulated_top

SWING = 5e-3


@pytest.mark.parametrize("corner", ["ss_cold", "ff_hot"])
def test_conveyor_output_covers_what_regulation_needs(tmp_path, engine, devices, corner):
    # the conveyor with its loop open: the end node held 5 mV either side of vx, Mc's drain on it
    spec = engine.spec
    process = engine.corners[corner]
    vpu = engine.vmc + engine.design.idle_drive
    lines = [f"* conveyor output range at {corner}", f".lib cornerMOSlv.lib mos_{process.process}",
             ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
             f".temp {process.temp:g}", write_spice([conveyor_subcircuit(devices)], "conveyor"),
             f"Vdd vdd 0 {spec.vdd}", "Vss vss 0 0", "Vx vx 0 0.7", f"Vmc vmc 0 {engine.vmc}", f"Vpu vpu 0 {vpu}",
             f"Vcas vcas 0 {cascode_gate(engine, devices, corner):.6g}", "Vtrim trimref 0 0.84",
             f"Ipull vpull 0 {BIAS.pull_reference_current:g}", "Vend end 0 0.7", f"Iref vdd vbn {spec.iref:g}"]
    lines += stack_lines("Xbias", devices["bias"], "vbn", "vbn", "vss", "vss")
    lines += stack_lines("Xpullref", devices["pull_reference"], "vpull", "vpull", "vpu", "vpu")
    lines += [f"Xconveyor end vx gate vmc vpu vbn vcas vpull trimref trimref vdd vss {CELL}",
              ".options gmin=1e-15 abstol=1e-13",
              ".control", "set num_threads=1", f"dc Vend {0.7 - SWING:g} {0.7 + SWING:g} {SWING:g}",
              "let output = v(gate)", "wrdata result.txt output", "quit", ".endc", ".end"]
    data = run_deck("\n".join(lines) + "\n", tmp_path / "range", kit_root(spec.kit), columns=2, least_rows=3)
    low, high = float(data[0, 1]), float(data[-1, 1])
    # the end below vx asks for more current, so the gate goes low
    assert low < mc_gate_voltage(engine, corner, devices["mc"], spec.input_max)
    assert high > regulated_top(engine, devices, corner)
