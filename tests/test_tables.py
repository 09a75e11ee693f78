import numpy as np
import pytest

from schwerpunkt.characterise import (GATE_SPLIT_COLUMNS, HEADER, JUNCTION_COLUMNS, Corner, read_corners,
                                      run_deck)
from schwerpunkt.kit import NMOS, PMOS, kit_root
from schwerpunkt.tables import (DeviceTable, GateSplitTable, GateTable, JunctionTable, TableError, Tables,
                                diffusion_geometry, nearest, read_csv)

COLUMNS = ["drive_v", "id_per_square_a", "gm_over_id_per_v"]
CORNERS = {corner.name: corner for corner in read_corners("signoff/psd.limits.toml")}
TT = Corner("tt", "tt", 1.2, 27)
SIMULATION_OPTIONS = ".options gmin=1e-15 abstol=1e-14"


def _write(path, header, rows, columns=COLUMNS):
    path.write_text("\n".join([header, ",".join(columns)] + rows) + "\n")
    return path


def _rising(count, columns):
    return [",".join([f"{index * 0.01:g}"] + ["1e-12"] * (len(columns) - 1)) for index in range(count)]


def _simulate(tmp_path, title, process, temp, lines, currents, sweep):
    """One short dc sweep of the kit's devices; returns its rows."""
    deck = [f"* {title}", f".lib cornerMOSlv.lib mos_{process}", f".temp {temp:g}", SIMULATION_OPTIONS]
    deck += lines + [".control", "set num_threads=1", "set wr_singlescale", f"dc {sweep}"]
    deck += [f"let {name} = {expression}" for name, expression in currents.items()]
    deck += ["wrdata result.txt " + " ".join(currents), "quit", ".endc", ".end"]
    return run_deck("\n".join(deck) + "\n", tmp_path / "run", kit_root("ihp-sg13g2"), columns=len(currents) + 1,
                    least_rows=1)


# file checks

def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="missing"):
        read_csv(tmp_path / "iv.csv", COLUMNS)


def test_foreign_header_fails(tmp_path):
    path = _write(tmp_path / "iv.csv", "# written elsewhere", ["0,1,2"] * 12)
    with pytest.raises(TableError, match="header"):
        read_csv(path, COLUMNS)


@pytest.mark.parametrize("row", ["0.5,1,x", "0.5,1", "0.5,inf,2"])
def test_garbled_row_fails(tmp_path, row):
    path = _write(tmp_path / "iv.csv", HEADER, _rising(11, COLUMNS) + [row])
    with pytest.raises(TableError, match="iv.csv:14"):
        read_csv(path, COLUMNS)


def test_first_column_must_rise(tmp_path):
    rows = _rising(12, COLUMNS)
    rows[5], rows[6] = rows[6], rows[5]
    with pytest.raises(TableError, match="does not rise"):
        read_csv(_write(tmp_path / "iv.csv", HEADER, rows), COLUMNS)


READERS = [
    ("gate_split", f"gate_split_{NMOS}_tt.csv", GATE_SPLIT_COLUMNS, lambda tables: tables.gate_split(NMOS, TT)),
    ("junction", f"junction_{PMOS}_tt.csv", JUNCTION_COLUMNS, lambda tables: tables.junction(PMOS, TT)),
    ("body", f"iv_{NMOS}_w10_l5_body_tt.csv", COLUMNS, lambda tables: tables.device(NMOS, TT, 10.0, 5.0, body=True)),
]


@pytest.mark.parametrize("name, file, columns, read", READERS, ids=[reader[0] for reader in READERS])
def test_new_reader_missing_file_fails(tmp_path, name, file, columns, read):
    with pytest.raises(TableError, match="missing"):
        read(Tables(tmp_path))


@pytest.mark.parametrize("name, file, columns, read", READERS, ids=[reader[0] for reader in READERS])
def test_new_reader_garbled_file_fails(tmp_path, name, file, columns, read):
    _write(tmp_path / file, HEADER, _rising(11, columns) + ["0.5," + ",".join(["junk"] * (len(columns) - 1))],
           columns)
    with pytest.raises(TableError, match=f"{file}:14"):
        read(Tables(tmp_path))


@pytest.mark.parametrize("name, file, columns, read", READERS, ids=[reader[0] for reader in READERS])
def test_new_reader_foreign_columns_fail(tmp_path, name, file, columns, read):
    foreign = ["drive_v", "ig_per_um2_a"] + ["extra_a"] * (len(columns) - 2)
    _write(tmp_path / file, HEADER, _rising(12, foreign), foreign)
    with pytest.raises(TableError, match="columns"):
        read(Tables(tmp_path))


# device tables

def _exponential(n=1.25, temp=27.0):
    # weak inversion joined to a square law, with a junction floor
    drive = np.arange(-0.4, 1.2, 0.005)
    ut = 8.617333262e-5 * (temp + 273.15)
    x = np.log1p(np.exp(drive / (2 * n * ut)))
    current = 1e-8 * x ** 2 + 1e-14
    gm_over_id = np.gradient(current, drive) / current
    return DeviceTable(device="probe", corner="tt", temp=temp, length=10.0, width=10.0, drive=drive,
                       current=current, gm_over_id=gm_over_id)


def test_weak_limit_lies_at_the_fraction():
    table = _exponential()
    limit = table.weak_limit(0.85)
    assert table.gm_over_id_at(limit * 0.97) > 0.85 * table.peak_gm_over_id
    assert table.gm_over_id_at(limit * 1.03) < 0.85 * table.peak_gm_over_id


def test_drive_outside_the_table_fails():
    table = _exponential()
    with pytest.raises(TableError, match="outside"):
        table.drive_at(1.0)


def test_channel_below_zero_drive_follows_the_slope():
    table = _exponential()
    ratio = table.channel(-0.1) / table.channel(-0.05)
    assert ratio == pytest.approx(np.exp(-0.05 / (table.slope * table.ut)), rel=1e-9)


def test_gate_table_range():
    table = GateTable(device="probe", corner="tt", drive=np.array([-0.5, 0.0, 0.5]),
                      current_per_um2=np.array([2e-12, 0.0, 1e-12]))
    assert table.current(0.25) == pytest.approx(0.5e-12, rel=1e-12, abs=0)
    with pytest.raises(TableError):
        table.current(0.6)


@pytest.mark.parametrize("width, length, expected", [(0.66, 131.0, (1.0, 100.0)), (10.2, 25.0, (10.0, 30.0)),
                                                     (201.0, 5.0, (10.0, 5.0)), (1.0, 2.0, (1.0, 2.0))])
def test_nearest_size(width, length, expected):
    family = nearest("sg13_lv_nmos", width, length, False)
    assert (family.width, family.length) == expected


@pytest.mark.parametrize("length, expected", [(3.0, 2.0), (3.3, 5.0), (201.0, 5.0), (0.5, 2.0)])
def test_nearest_body_size(length, expected):
    family = nearest(NMOS, 201.39, length, True)
    assert (family.width, family.length, family.body) == (10.0, expected, 0.6)


def test_no_pmos_body_family():
    with pytest.raises(TableError, match="body bias"):
        nearest(PMOS, 10.0, 4.0, True)
    with pytest.raises(TableError, match="body bias"):
        Tables("data").device(PMOS, CORNERS["ff_hot"], 10.0, 4.0, body=True)


# gate current split

def _split_table():
    drive = np.linspace(-0.5, 0.7, 13)
    return GateSplitTable(device="probe", corner="tt", drive=drive, area_per_um2=1e-13 * drive,
                          edge_per_um=1e-12 * drive ** 3)


def test_gate_split_reader_adds_area_and_both_edges():
    table = _split_table()
    # channel at the mean drive, one edge at each drive
    expected = 8.0 * 3.0 * 1e-13 * 0.3 + 8.0 * 1e-12 * (0.2 ** 3 + 0.4 ** 3)
    assert table.current(8.0, 3.0, 0.2, 0.4) == pytest.approx(expected, rel=1e-12, abs=0)
    assert table.current(8.0, 3.0, 0.4, 0.2) == pytest.approx(expected, rel=1e-12, abs=0)
    assert table.current(3.0, 8.0, 0.2, 0.4) != pytest.approx(expected, rel=0.05, abs=0)


def test_gate_split_reader_range():
    table = _split_table()
    table.current(1.0, 1.0, 0.7, -0.5)
    with pytest.raises(TableError, match="outside"):
        table.current(1.0, 1.0, 0.701, 0.0)
    with pytest.raises(TableError, match="outside"):
        table.current(1.0, 1.0, 0.0, -0.501)
    with pytest.raises(TableError):
        table.current(0.0, 1.0, 0.1, 0.1)


def test_gate_split_signs_in_the_tables():
    tables = Tables("data")
    # a pMOS gate below its source sources current into the gate node, an nMOS gate above it sinks it
    for name in CORNERS:
        assert tables.gate_current(PMOS, CORNERS[name], 10.0, 10.0, 0.2, 0.2) < 0
        assert tables.gate_current(NMOS, CORNERS[name], 10.0, 10.0, 0.2, 0.2) > 0
        assert tables.gate_current(PMOS, CORNERS[name], 10.0, 10.0, -0.2, -0.2) > 0


def _chain_gate_simulation(tmp_path):
    lines = ["Vsd sd 0 0.7", "Vgate g 0 0.5", "Xchain sd g sd sd sg13_lv_pmos w=8.105u l=3.155u ng=1"]
    data = _simulate(tmp_path, "chain device gate current", "ff", 85, lines, {"gate": "-i(Vgate)"},
                     "Vgate 0.5 0.5 0.1")
    return float(data[0, 1])


def test_audit_3_gate_current_of_the_actual_geometry(tmp_path):
    tables = Tables("data")
    corner = CORNERS["ff_hot"]
    simulated = _chain_gate_simulation(tmp_path)
    estimate = tables.gate_current(PMOS, corner, 8.105, 3.155, 0.2, 0.2)
    area_scaled = 8.105 * 3.155 * tables.gate(PMOS, corner).current(0.2)
    assert simulated < 0
    assert estimate == pytest.approx(simulated, rel=0.15, abs=0)
    assert abs(area_scaled) != pytest.approx(abs(simulated), rel=0.15, abs=0)


# junction leakage

@pytest.mark.parametrize("width, fingers, expected", [
    (10.0, 1, (3.4, 3.4, 20.68, 20.68)),
    (10.22, 2, (3.4748, 1.9418, 21.8, 10.98)),
    (3.0, 3, (0.72, 0.72, 5.44, 5.44)),
    (8.0, 4, (2.12, 1.52, 14.12, 9.52)),
    (0.2, 2, (0.102, 0.057, 1.96, 1.06)),
])
def test_diffusion_geometry_by_hand(width, fingers, expected):
    assert diffusion_geometry(width, fingers) == pytest.approx(expected, rel=1e-12, abs=0)


def test_diffusion_geometry_matches_the_kit(tmp_path):
    cases = [(10.0, 1), (10.22, 2), (3.0, 3), (8.0, 4), (0.2, 2), (21.0, 5)]
    lines = ["Vwell well 0 1"]
    currents = {}
    for index, (width, fingers) in enumerate(cases):
        lines.append(f"X{index} 0 0 0 well sg13_lv_pmos w={width:g}u l=1u ng={fingers}")
        for name in ("as", "ad", "ps", "pd"):
            currents[f"{name}{index}"] = f"@n.x{index}.nsg13_lv_pmos[{name}]"
    data = _simulate(tmp_path, "kit junction geometry", "tt", 27, lines, currents, "Vwell 1 1 1")
    kit = data[0, 1:].reshape(len(cases), 4)
    kit[:, :2] *= 1e12
    kit[:, 2:] *= 1e6
    for (width, fingers), row in zip(cases, kit):
        assert diffusion_geometry(width, fingers) == pytest.approx(tuple(row), rel=1e-6, abs=0), (width, fingers)


@pytest.mark.parametrize("width, fingers", [(0.0, 1), (10.0, 0), (10.0, 2.5), (-1.0, 2)])
def test_diffusion_geometry_refuses_bad_devices(width, fingers):
    with pytest.raises(TableError):
        diffusion_geometry(width, fingers)


def _junction_table():
    reverse = np.linspace(-0.05, 0.6, 14)
    return JunctionTable(device="probe", corner="tt", reverse=reverse, area_per_um2=-1e-15 * reverse,
                         perimeter_per_um=-1e-16 * reverse, edge_per_um=-1e-12 * reverse)


def test_junction_reader_weights_each_part():
    table = _junction_table()
    assert table.current(2.0, 0.0, 0.0, 0.3) == pytest.approx(-6e-16, rel=1e-12, abs=0)
    assert table.current(0.0, 2.0, 0.0, 0.3) == pytest.approx(-6e-17, rel=1e-12, abs=0)
    assert table.current(0.0, 0.0, 2.0, 0.3) == pytest.approx(-6e-13, rel=1e-12, abs=0)
    source, drain = table.terminals(10.22, 2, 0.3, 0.1)
    assert source == pytest.approx(table.current(3.4748, 21.8, 10.22, 0.3), rel=1e-12, abs=0)
    assert drain == pytest.approx(table.current(1.9418, 10.98, 10.22, 0.1), rel=1e-12, abs=0)


def test_junction_reader_range():
    table = _junction_table()
    table.current(1.0, 1.0, 1.0, 0.6)
    table.current(1.0, 1.0, 1.0, -0.05)
    for reverse in (0.601, -0.051):
        with pytest.raises(TableError, match="outside"):
            table.current(1.0, 1.0, 1.0, reverse)
    with pytest.raises(TableError, match="negative"):
        table.current(-1.0, 1.0, 1.0, 0.1)


def test_junction_signs_in_the_tables():
    tables = Tables("data")
    # a reverse-biased diffusion sources current into its node, a forward one sinks it
    for name in CORNERS:
        table = tables.junction(PMOS, CORNERS[name])
        assert table.current(3.4, 20.68, 10.0, 0.3) < 0
        assert table.current(3.4, 20.68, 10.0, -0.03) > 0


def test_junction_of_a_chain_device_at_40_mv(tmp_path):
    lines = ["Vsd sd 0 0.7", "Vgate g 0 0.7", "Vwell well 0 0.74",
             "Xchain sd g sd well sg13_lv_pmos w=8.105u l=3.155u ng=1"]
    data = _simulate(tmp_path, "chain device junction leakage", "ff", 85, lines, {"junction": "-i(Vsd)"},
                     "Vwell 0.74 0.74 0.1")
    simulated = float(data[0, 1])
    estimate = sum(Tables("data").junction(PMOS, CORNERS["ff_hot"]).terminals(8.105, 1, 0.04, 0.04))
    assert simulated < 0
    assert estimate == pytest.approx(simulated, rel=0.15, abs=0)


def _inner_drain_simulation(tmp_path):
    lines = ["Vdrain d 0 0.7", "Vsource s 0 0.7", "Vgate g 0 0.7", "Vwell well 0 1.0",
             "Xdevice d g s well sg13_lv_pmos w=10.22u l=8.365u ng=2"]
    data = _simulate(tmp_path, "two-finger junction leakage", "ff", 85, lines,
                     {"drain": "-i(Vdrain)", "source": "-i(Vsource)"}, "Vwell 1.0 1.0 0.1")
    return float(data[0, 1]), float(data[0, 2])


def test_junction_of_a_two_finger_device(tmp_path):
    drain, source = _inner_drain_simulation(tmp_path)
    estimate = Tables("data").junction(PMOS, CORNERS["ff_hot"]).terminals(10.22, 2, 0.3, 0.3)
    assert drain < 0
    assert estimate[1] == pytest.approx(drain, rel=0.15, abs=0)
    assert estimate[0] == pytest.approx(source, rel=0.15, abs=0)


def test_area_and_perimeter_alone_miss_the_inner_drain(tmp_path):
    # Fitted to one-finger devices of 1 and 10 um, an area and a perimeter part
    # cannot follow the gate edge of the shared drain, so the tables keep it apart.
    lines = ["Vgate g 0 0.7", "Vwell well 0 1.0"]
    for width in (1, 10):
        lines += [f"Vsd{width} sd{width} 0 0.7", f"X{width} sd{width} g sd{width} well sg13_lv_pmos w={width}u l=1u ng=1"]
    data = _simulate(tmp_path, "one-finger junction leakage", "ff", 85, lines,
                     {"narrow": "-i(Vsd1)", "wide": "-i(Vsd10)"}, "Vwell 1.0 1.0 0.1")
    shapes = [diffusion_geometry(width, 1) for width in (1.0, 10.0)]
    matrix = np.array([[shape[0] + shape[1], shape[2] + shape[3]] for shape in shapes])
    area, perimeter = np.linalg.solve(matrix, data[0, 1:])
    _, drain_area, _, drain_perimeter = diffusion_geometry(10.22, 2)
    drain, _ = _inner_drain_simulation(tmp_path)
    assert area * drain_area + perimeter * drain_perimeter != pytest.approx(drain, rel=0.15, abs=0)


# body effect

def test_body_table_against_a_source_follower(tmp_path):
    lines = ["Vgate g 0 0.7", "Vdrain d 0 1.0", "Isink s 0 100n",
             "Xinput d g s 0 sg13_lv_nmos w=201.39u l=5.035u ng=21"]
    data = _simulate(tmp_path, "input pair device with its source above the substrate", "tt", 27, lines,
                     {"source": "v(s)"}, "Vgate 0.7 0.7 0.1")
    simulated = 0.7 - float(data[0, 1])
    table = Tables("data").device(NMOS, CORNERS["tt"], 201.39, 5.035, body=True)
    assert table.drive_at(100e-9 / (201.39 / 5.035)) == pytest.approx(simulated, abs=0.010)
    assert simulated > 0.05
