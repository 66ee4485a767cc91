import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import logic_bench  # noqa: E402

# A bench that ends without its count
SILENT_BENCH = """
module logic_tb #(parameter PARAMETERS = "");
  initial begin
    $display("conversions = 3");
    $finish;
  end
endmodule
"""


def test_count_read():
    output = "failure at 12.000 ns: valid is 0\nconversions = 1064\nfailures = 17\n"
    assert logic_bench.read_count(output, "failures") == 17
    assert logic_bench.read_count(output, "conversions") == 1064


def test_zero_read():
    assert logic_bench.read_count("failures = 0\n", "failures") == 0


@pytest.mark.parametrize(
    "output",
    [
        "",
        "conversions = 1064\n",
        "failures_total = 0\n",
        "failures = \n",
        "failures = seven\n",
        "failures = 2.5\n",
        "failures = -1\n",
        "failures = 3 4\n",
        "failures = 0\nfailures = 1\n",
    ],
)
def test_missing_or_garbled_count_fails(output):
    with pytest.raises(logic_bench.RunError):
        logic_bench.read_count(output, "failures")


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic_bench.main([]) != 0
    assert "failures =" not in capsys.readouterr().out


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic_bench.main([]) != 0
    output = capsys.readouterr()
    assert "failures =" not in output.out
    assert "iverilog" in output.err


def test_compile_error_fails(tmp_path, monkeypatch, capsys):
    bench = tmp_path / "broken_tb.sv"
    bench.write_text("module logic_tb; initial undeclared = 1; endmodule\n")
    monkeypatch.setattr(logic_bench, "LOGIC_BENCH", str(bench))
    assert logic_bench.main(["--out", str(tmp_path / "run")]) != 0
    output = capsys.readouterr()
    assert "failures =" not in output.out
    assert "iverilog exited" in output.err


def test_bench_without_count_fails(tmp_path, monkeypatch, capsys):
    bench = tmp_path / "silent_tb.sv"
    bench.write_text(SILENT_BENCH)
    monkeypatch.setattr(logic_bench, "LOGIC_BENCH", str(bench))
    assert logic_bench.main(["--out", str(tmp_path / "run")]) != 0
    output = capsys.readouterr()
    assert "failures =" not in output.out
    assert "no 'failures =' line" in output.err


def test_product_passes(tmp_path, capsys):
    assert logic_bench.main(["--out", str(tmp_path)]) == 0
    assert "failures = 0" in capsys.readouterr().out.splitlines()
    log = (tmp_path / "logic_tb.log").read_text()
    assert logic_bench.read_count(log, "conversions") >= 1000
    # at least one calibration for each clock of a conversion at which cal rises
    assert logic_bench.read_count(log, "calibrations") >= 14
