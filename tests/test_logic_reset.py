"""The controller's reset test in Icarus: its counts, and designs it must fault."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import logic_reset  # noqa: E402

COPIES = 8
RELEASES = 2
TRIM_BITS = 8
CLEAN = {"reset_unknowns": 0, "reset_valid_misses": 0, "reset_trim_misses": 0}


def changed_rtl(folder, old, new):
    """A copy of the RTL with one line changed."""
    text = logic_reset.RTL.read_text()
    assert text.count(old) == 1, f"{old!r} is not in the RTL once"
    path = folder / "sar_ctrl.sv"
    path.write_text(text.replace(old, new))
    return path


def test_read_figures():
    log = "copy 3: output bit 4 unknown\nreset_unknowns = 12\nreset_valid_misses = 3\nreset_trim_misses = 5\n"
    assert logic_reset.read_figures(log) == {"reset_unknowns": 12, "reset_valid_misses": 3, "reset_trim_misses": 5}


@pytest.mark.parametrize(
    "log",
    [
        "reset_valid_misses = 0\nreset_trim_misses = 0\n",
        "reset_unknowns = 0\nreset_valid_misses = 0\n",
        "reset_unknowns = x\nreset_valid_misses = 0\nreset_trim_misses = 0\n",
        "reset_unknowns = -1\nreset_valid_misses = 0\nreset_trim_misses = 0\n",
        "reset_unknowns = 0\nreset_unknowns = 0\nreset_valid_misses = 0\nreset_trim_misses = 0\n",
    ],
    ids=["missing", "missing trim", "unknown", "negative", "doubled"],
)
def test_bad_log_fails(log):
    with pytest.raises(logic_reset.ResetError):
        logic_reset.read_figures(log)


def test_rtl_resets_cleanly(tmp_path):
    assert logic_reset.run(tmp_path) == CLEAN


def test_unreset_data_is_counted(tmp_path):
    design = changed_rtl(tmp_path, "      data        <= 10'd0;\n", "")
    figures = logic_reset.run(tmp_path, [design])
    assert figures == {**CLEAN, "reset_unknowns": 10 * COPIES}


def test_early_valid_is_counted(tmp_path):
    design = changed_rtl(tmp_path, "reset_sync <= {reset_sync[0], 1'b1}", "reset_sync <= 2'b11")
    figures = logic_reset.run(tmp_path, [design])
    assert figures == {**CLEAN, "reset_valid_misses": RELEASES * COPIES}


def test_unreset_trim_is_counted(tmp_path):
    # Every first reset finds the trim unknown. The second cuts a calibration at clocks 3, 8, 13, 4,
    # 9, 0, 5 and 10, and the four after the MSB's decision (clock 6) find a code off its middle.
    design = changed_rtl(tmp_path, "      trim_stored <= 8'd0;\n      ones", "      ones")
    figures = logic_reset.run(tmp_path, [design])
    assert figures == {**CLEAN, "reset_unknowns": TRIM_BITS * COPIES, "reset_trim_misses": COPIES + 4}


def test_unreset_calibrated_is_counted(tmp_path):
    design = changed_rtl(tmp_path, "      calibrated  <= 1'b0;\n", "")
    figures = logic_reset.run(tmp_path, [design])
    assert figures == {**CLEAN, "reset_unknowns": COPIES, "reset_trim_misses": RELEASES * COPIES}


def test_trim_off_its_middle_in_reset_is_counted(tmp_path):
    design = changed_rtl(tmp_path, "assign trim = trim_stored ^ TRIM_MIDDLE;", "assign trim = trim_stored;")
    figures = logic_reset.run(tmp_path, [design])
    assert figures == {**CLEAN, "reset_trim_misses": RELEASES * COPIES}


def test_broken_design_fails(tmp_path):
    design = changed_rtl(tmp_path, "endmodule", "")
    with pytest.raises(logic_reset.ResetError, match="iverilog"):
        logic_reset.run(tmp_path, [design])
    assert logic_reset.main([str(tmp_path / "run"), "--netlist", str(tmp_path / "missing.v")]) == 1
