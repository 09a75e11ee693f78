import numpy as np
import pytest

from schwerpunkt.characterise import HEADER
from schwerpunkt.tables import DeviceTable, GateTable, TableError, nearest, read_csv

COLUMNS = ["drive_v", "id_per_square_a", "gm_over_id_per_v"]


def _write(path, header, rows):
    path.write_text("\n".join([header, ",".join(COLUMNS)] + rows) + "\n")
    return path


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="missing"):
        read_csv(tmp_path / "iv.csv", COLUMNS)


def test_foreign_header_fails(tmp_path):
    path = _write(tmp_path / "iv.csv", "# written elsewhere", ["0,1,2"] * 12)
    with pytest.raises(TableError, match="header"):
        read_csv(path, COLUMNS)


@pytest.mark.parametrize("row", ["0,1,x", "0,1", "0,inf,2"])
def test_garbled_row_fails(tmp_path, row):
    path = _write(tmp_path / "iv.csv", HEADER, ["0,1,2"] * 11 + [row])
    with pytest.raises(TableError, match="iv.csv:14"):
        read_csv(path, COLUMNS)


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
    assert table.current(0.25) == pytest.approx(0.5e-12)
    with pytest.raises(TableError):
        table.current(0.6)


@pytest.mark.parametrize("width, length, expected", [(0.66, 131.0, (1.0, 100.0)), (10.2, 25.0, (10.0, 30.0)),
                                                     (201.0, 5.0, (10.0, 5.0)), (1.0, 2.0, (1.0, 2.0))])
def test_nearest_size(width, length, expected):
    family = nearest("sg13_lv_nmos", width, length, False)
    assert (family.width, family.length) == expected


def test_no_family_fails():
    with pytest.raises(TableError):
        nearest("sg13_lv_nmos", 1.0, 2.0, True)
