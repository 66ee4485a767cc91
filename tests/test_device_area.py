"""Device area of a small hierarchy with a known answer, and inputs that must be refused."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import device_area  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "area"


def run(tmp_path, text=None, top="top"):
    netlist = CASES / "blocks.spice"
    if text is not None:
        netlist = tmp_path / "blocks.spice"
        netlist.write_text(text)
    subcircuits = device_area.read_subcircuits([netlist])
    cells = device_area.read_cell_areas(CASES / "cells.lef")
    return device_area.area(top, subcircuits, cells, {"cdac"})


def test_known_area(tmp_path):
    totals = run(tmp_path)
    # units=4 gives w=2, units=1 the floor of 1: (2 + 1) x (0.15 + 0.58)
    assert totals["transistors"] == pytest.approx(3 * 0.73)
    assert totals["resistors"] == pytest.approx(141.0)
    assert totals["standard cells"] == pytest.approx(1.84 * 2.72)


def test_repeated_instance_counts_twice(tmp_path):
    text = (CASES / "blocks.spice").read_text().replace("xtwo a b vss leaf units=1", "xtwo a b vss leaf units=4")
    assert run(tmp_path, text)["transistors"] == pytest.approx(4 * 0.73)


def test_printed_total(capsys):
    status = device_area.main([str(CASES / "blocks.spice"), "--top", "top", "--lef", str(CASES / "cells.lef")])
    assert status == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == f"devices_um2 = {3 * 0.73 + 141 + 1.84 * 2.72:.1f}"


@pytest.mark.parametrize(
    "broken",
    [
        ("xtwo a b vss leaf units=1", "xtwo a b vss missing units=1"),
        ("w={max(1, 0.5*units)}", "w={max(1, 0.5*size)}"),
        ("w=1.41 l=100", "w=wide l=100"),
        ("w={max(1, 0.5*units)}", "w={__import__('os')}"),
    ],
)
def test_garbled_netlist_fails(tmp_path, broken):
    text = (CASES / "blocks.spice").read_text().replace(*broken)
    with pytest.raises(device_area.AreaError):
        run(tmp_path, text)


def test_missing_inputs_fail(tmp_path):
    assert device_area.main([str(tmp_path / "none.spice"), "--top", "top", "--lef", str(CASES / "cells.lef")]) == 1
    empty = tmp_path / "empty.lef"
    empty.write_text("")
    with pytest.raises(device_area.AreaError):
        device_area.read_cell_areas(empty)


def test_instance_continued_on_a_second_line(tmp_path):
    text = (CASES / "blocks.spice").read_text().replace("xtwo a b vss leaf units=1", "xtwo a b vss\n+ leaf units=4")
    assert run(tmp_path, text)["transistors"] == pytest.approx(4 * 0.73)


def test_continuation_with_no_line_before_fails(tmp_path):
    with pytest.raises(device_area.AreaError):
        run(tmp_path, "+ leaf units=1\n" + (CASES / "blocks.spice").read_text())
