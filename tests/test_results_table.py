"""Results table generator: limits, worst values, and inputs that must be refused."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import results_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "results"


@pytest.fixture
def rows():
    return results_table.read_rows(CASES / "config.toml")


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + text)
    return path


def test_rows_follow_the_include(rows):
    assert set(rows) == {"codes", "noise", "sndr"}
    assert rows["codes"]["max"] == 4
    assert rows["sndr"]["min"] == 56


def test_known_table(tmp_path, rows):
    values = results_table.read_values(write(tmp_path, "codes,tt,0.0,LSB,schematic\ncodes,ss_cold,5.0,LSB,schematic\nsndr,tt,58.2,dB,model\n"), rows)
    text = results_table.table(rows, values, "a test")
    lines = text.splitlines()
    codes = lines.index("   * - ``codes``: Worst code error")
    assert lines[codes + 1] == "     - at most 4"
    assert lines[codes + 2 : codes + 5] == ["     - 0", "     - 5", "     -"]
    assert lines[codes + 6] == "     - missed on the schematic"
    sndr = lines.index("   * - ``sndr``: Model SNDR")
    assert lines[sndr + 1] == "     - at least 56"
    assert lines[sndr + 2] == "     - 58.2"
    assert lines[sndr + 6] == "     - met on the model"
    noise = lines.index("   * - ``noise``: Comparator noise")
    assert lines[noise + 6] == "     - not measured"


@pytest.mark.parametrize("order", [(1.5, 0.5), (0.5, 1.5)])
def test_worst_of_a_max_row_in_both_orders(tmp_path, rows, order):
    text = "".join(f"codes,tt,{value},LSB,schematic\n" for value in order)
    assert results_table.read_values(write(tmp_path, text), rows)[("codes", "tt")][0] == 1.5


@pytest.mark.parametrize("order", [(57.0, 59.0), (59.0, 57.0)])
def test_worst_of_a_min_row_in_both_orders(tmp_path, rows, order):
    text = "".join(f"sndr,ff_hot,{value},dB,model\n" for value in order)
    assert results_table.read_values(write(tmp_path, text), rows)[("sndr", "ff_hot")][0] == 57.0


def test_stretch_and_limit_sign(tmp_path, rows):
    values = results_table.read_values(write(tmp_path, "noise,tt,0.5,mV,schematic\nsndr,tt,55.9,dB,model\n"), rows)
    text = results_table.table(rows, values, "a test")
    assert "missed on the schematic (stretch)" in text
    assert "     - missed on the model" in text


@pytest.mark.parametrize(
    "text",
    [
        "",
        "codes,tt,zero,LSB,schematic\n",
        "codes,tt,nan,LSB,schematic\n",
        "unknown,tt,1,LSB,schematic\n",
        "codes,hot,1,LSB,schematic\n",
    ],
)
def test_garbled_values_fail(tmp_path, rows, text):
    with pytest.raises(results_table.TableError):
        results_table.read_values(write(tmp_path, text), rows)


def test_garbled_case_file_fails(rows):
    with pytest.raises(results_table.TableError):
        results_table.read_values(CASES / "garbled_values.csv", rows)


def test_missing_inputs_fail(tmp_path, rows):
    with pytest.raises(results_table.TableError):
        results_table.read_values(tmp_path / "missing.csv", rows)
    (tmp_path / "values.csv").write_text("row,value\ncodes,1\n")
    with pytest.raises(results_table.TableError):
        results_table.read_values(tmp_path / "values.csv", rows)
    assert results_table.main([str(tmp_path / "missing.csv"), "--config", str(CASES / "config.toml"), "--output", str(tmp_path / "out.rst")]) == 1
    assert not (tmp_path / "out.rst").exists()


def test_locked_rows_lead_and_commands_name_no_netlist(tmp_path, rows):
    assert list(rows)[:2] == ["codes", "noise"]
    values = results_table.read_values(write(tmp_path, "codes,tt,0.0,LSB,configured\n"), rows)
    assert "     - met\n" in results_table.table(rows, values, "a test")
