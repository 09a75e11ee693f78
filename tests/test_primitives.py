import pytest

from schwerpunkt.layout.primitives import Canvas, LayoutError, gate_row, mos, series_stack


def _row(kit, width, length):
    return gate_row(Canvas.new(kit, "probe"), "p", width, [length], ["a", "b"])


def test_finger_of_exactly_ten_um_is_drawn(kit):
    row = _row(kit, 10.0, 10.0)
    x1, y1, x2, y2 = row.activ
    assert y2 - y1 == 10000
    assert row.gates[0][1] - row.gates[0][0] == 10000


@pytest.mark.parametrize("width, length", [(10.005, 1.0), (1.0, 10.005)])
def test_finger_past_ten_um_is_refused(kit, width, length):
    with pytest.raises(LayoutError, match="10.0 um"):
        _row(kit, width, length)


def test_too_narrow_or_too_short_is_refused(kit):
    with pytest.raises(LayoutError):
        _row(kit, 0.295, 1.0)
    with pytest.raises(LayoutError):
        _row(kit, 1.0, 0.125)
    _row(kit, 0.30, 0.13)


def test_off_grid_size_is_refused(kit):
    with pytest.raises(LayoutError, match="grid"):
        _row(kit, 1.002, 1.0)


def test_fingers_alternate_source_and_drain(kit):
    row = mos(Canvas.new(kit, "probe"), "p", 2.0, 1.0, 4, "s", "d")
    assert sorted(row.columns) == [0, 1, 2, 3, 4]
    assert len(row.gates) == 4


def test_series_stack_leaves_inner_diffusions_open(kit):
    row = series_stack(Canvas.new(kit, "probe"), "p", 1.0, 10.0, 3, "top", "bottom")
    assert sorted(row.columns) == [0, 3]
    gap = row.gates[1][0] - row.gates[0][1]
    assert gap == round(kit.rules.poly_space * 1000)
