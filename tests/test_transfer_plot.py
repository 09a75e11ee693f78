import re

import pytest

from schwerpunkt.spec import PositionSensorSpec
from schwerpunkt.transfer_plot import (BOTTOM_PANEL, LEFT, RIGHT, TOP_PANEL, WIDTH, PlotError, errors_pct,
                                       ideal_line, main, read_position, svg)

SPEC = PositionSensorSpec()


def _table(path, currents, header="position io idd"):
    lines = [header] + [f"{k} {io:g} 1.6e-06" for k, io in enumerate(currents, 1)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_a_table_is_read_in_node_order(tmp_path):
    currents = ideal_line(SPEC)
    path = tmp_path / "position.txt"
    lines = ["position io idd"] + [f"{k} {currents[k - 1]:g} 1.6e-06" for k in range(20, 0, -1)]
    path.write_text("\n".join(lines) + "\n")
    assert read_position(path, SPEC.nodes) == pytest.approx(currents)


@pytest.mark.parametrize("change", ["missing", "header", "garbled", "short", "twice"])
def test_a_bad_table_fails(tmp_path, change):
    path = tmp_path / "position.txt"
    currents = ideal_line(SPEC)
    if change == "header":
        _table(path, currents, header="case io idd")
    elif change == "garbled":
        _table(path, currents)
        path.write_text(path.read_text().replace("\n2 ", "\nzwei ", 1))
    elif change == "short":
        _table(path, currents[:19])
    elif change == "twice":
        _table(path, currents)
        path.write_text(path.read_text() + "3 0 1e-6\n")
    assert path.exists() == (change != "missing")
    with pytest.raises(PlotError):
        read_position(path, SPEC.nodes)


def test_the_error_is_in_percent_of_2_ib_with_its_sign():
    # 2 nA above the line at node 1 and 4 nA below it at node 20, against 2 Ib = 200 nA
    currents = ideal_line(SPEC)
    currents[0] += 2e-9
    currents[-1] -= 4e-9
    errors = errors_pct(SPEC, currents)
    assert errors[0] == pytest.approx(1.0) and errors[-1] == pytest.approx(-2.0)
    assert errors[5] == pytest.approx(0.0, abs=1e-12)


def test_the_curve_is_placed_by_hand_calculation():
    # node 1 at the left edge; Io = -100 nA at 1.2 Ib full scale sits at 5/6 of the
    # top panel's height below its top edge; an error of +1 % on a 2 % scale sits
    # at a quarter of the bottom panel below its top edge
    currents = ideal_line(SPEC)
    currents[0] += 2e-9
    text = svg(SPEC, {"run": currents}, "t")
    io = re.search(r'class="io" d="M ([^"]+)"', text).group(1).split()
    error = re.search(r'class="error" d="M ([^"]+)"', text).group(1).split()
    x0, y0 = map(float, io[0].split(","))
    assert x0 == pytest.approx(LEFT)
    height = TOP_PANEL[1] - TOP_PANEL[0]
    assert y0 == pytest.approx(TOP_PANEL[0] + height * (120 + 98) / 240, abs=0.1)
    x19, _ = map(float, io[19].split(","))
    assert x19 == pytest.approx(WIDTH - RIGHT)
    _, e0 = map(float, error[0].split(","))
    assert e0 == pytest.approx(BOTTOM_PANEL[0] + (BOTTOM_PANEL[1] - BOTTOM_PANEL[0]) * 0.25, abs=0.1)


def test_no_curve_fails():
    with pytest.raises(PlotError):
        svg(SPEC, {}, "t")


def test_the_command_fails_on_a_missing_run(tmp_path):
    assert main(["--runs", str(tmp_path), "--run", "tt_iin_1n", "--out", str(tmp_path / "plot.svg")]) == 1
    assert not (tmp_path / "plot.svg").exists()


def test_the_command_writes_a_plot(tmp_path):
    (tmp_path / "tt_iin_1n").mkdir()
    _table(tmp_path / "tt_iin_1n" / "position.txt", ideal_line(SPEC))
    assert main(["--runs", str(tmp_path), "--run", "tt_iin_1n=tt, 27 C, 1 nA", "--out", str(tmp_path / "p.svg")]) == 0
    text = (tmp_path / "p.svg").read_text()
    assert "tt, 27 C, 1 nA" in text and text.count('class="io"') == 1


def test_the_plot_is_well_formed_svg():
    import xml.etree.ElementTree as ElementTree

    root = ElementTree.fromstring(svg(SPEC, {"a": ideal_line(SPEC), "b": ideal_line(SPEC)}, "t"))
    assert root.tag == "{http://www.w3.org/2000/svg}svg"
    assert len(root.findall("{http://www.w3.org/2000/svg}path")) == 5
