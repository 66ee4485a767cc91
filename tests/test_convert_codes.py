import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import convert_codes  # noqa: E402

VDD = 1.8
VREF = 1.2
LSB = 2 * VREF / 1024
PERIOD = 142.857e-9
NAMES = ["time", "v(vdd)", "v(vref_source)", "v(valid)", "v(track_top)", "v(inp_source)", "v(inn_source)"] + [
    f"v(data{bit})" for bit in range(10)
]


def write_run(path, inputs, codes, step_clock=6):
    """A convert table: one conversion of 14 clocks per input, with its code on valid.

    Input n appears at clock step_clock of conversion n - 1 (one value, or one per input;
    15 is clock 1 of conversion n itself).
    """
    time = np.arange(0, (len(inputs) * 14 + 2) * PERIOD, 1e-9)
    clock = np.floor(time / PERIOD).astype(int)
    phase = clock % 14
    number = clock // 14
    high = lambda flag: np.where(flag, VDD, 0.0)

    track_top = high((phase < 3) | ((phase == 3) & (time - clock * PERIOD < PERIOD / 2)))
    valid = high((phase == 0) & (number >= 1))
    index = np.clip(number - 1, 0, len(codes) - 1)
    code_now = np.asarray(codes)[index]

    steps = np.broadcast_to(np.asarray(step_clock), (len(inputs),))
    appear = [((n - 1) * 14 + steps[n]) * PERIOD for n in range(1, len(inputs))]
    differential = np.asarray(inputs)[np.searchsorted(appear, time, side="right")]

    columns = [time, np.full_like(time, VDD), np.full_like(time, VREF), valid, track_top, 0.6 + differential / 2, 0.6 - differential / 2]
    columns += [high((code_now >> bit) & 1) for bit in range(10)]
    np.savetxt(path, np.column_stack(columns), header=" ".join(NAMES), comments="")
    return path


def centre(code):
    return (code - 511.5) * LSB


def run(tmp_path, inputs, codes, capsys, **kwargs):
    path = write_run(tmp_path / "convert.txt", inputs, codes, **kwargs)
    status = convert_codes.main([str(path), "--conversions", str(len(codes))])
    return status, capsys.readouterr()


def figure(output, name="max_error_lsb"):
    line = [text for text in output.out.splitlines() if text.startswith(name + " =")][0]
    return float(line.split("=")[1])


def test_code_centres_decode_exactly(tmp_path, capsys):
    codes = [24, 1000, 180, 860]
    status, output = run(tmp_path, [centre(code) for code in codes], codes, capsys)
    assert status == 0
    assert figure(output) == pytest.approx(0.0, abs=1e-3)


def test_one_lsb_high_reads_plus_one():
    assert convert_codes.code_error(513, centre(512), VREF) == pytest.approx(1.0)
    assert convert_codes.code_error(511, centre(512), VREF) == pytest.approx(-1.0)
    assert convert_codes.code_error(1023, 1.2 - LSB / 2, VREF) == pytest.approx(0.0)
    assert convert_codes.code_error(0, -1.2 + LSB / 2, VREF) == pytest.approx(0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_in_either_order(tmp_path, capsys, order):
    codes = [100, 900][::order]
    inputs = [centre(100) + 0.3 * LSB, centre(900) - 1.2 * LSB][::order]
    status, output = run(tmp_path, inputs, codes, capsys)
    assert status == 0
    assert figure(output) == pytest.approx(1.2, abs=0.01)


def test_swapped_inputs_are_far_off(tmp_path, capsys):
    codes = [800]
    status, output = run(tmp_path, [-centre(800)], codes, capsys)
    assert status == 0
    assert figure(output) > 500


def test_input_still_from_step_to_sample(tmp_path, capsys):
    # first sample 3.5 clocks after the start; the second 11.5 clocks after its step at clock 6
    codes = [100, 900, 300]
    status, output = run(tmp_path, [centre(code) for code in codes], codes, capsys)
    assert status == 0
    assert figure(output, "input_still_ns") == pytest.approx(3.5 * PERIOD * 1e9, abs=1.5)


@pytest.mark.parametrize("order", [1, -1])
def test_shortest_still_time_in_either_order(tmp_path, capsys, order):
    # a step at clock 2 of its own conversion leaves 1.5 clocks; one at clock 9 before, 8.5
    codes = [100, 900, 300, 700]
    steps = [0, 16, 6, 9] if order == 1 else [0, 9, 6, 16]
    status, output = run(tmp_path, [centre(code) for code in codes], codes, capsys, step_clock=steps)
    assert status == 0
    assert figure(output, "input_still_ns") == pytest.approx(1.5 * PERIOD * 1e9, abs=1.5)


def test_too_few_conversions_fail(tmp_path, capsys):
    path = write_run(tmp_path / "convert.txt", [centre(100)], [100])
    assert convert_codes.main([str(path), "--conversions", "8"]) == 1


def test_missing_file_fails(tmp_path):
    assert convert_codes.main([str(tmp_path / "none.txt"), "--conversions", "1"]) == 1


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "convert.txt"
    path.write_text(" ".join(NAMES) + "\n0 1.8 0 garbled\n")
    assert convert_codes.main([str(path), "--conversions", "1"]) == 1


def test_missing_column_fails(tmp_path):
    path = write_run(tmp_path / "convert.txt", [centre(100)], [100])
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(valid)", "v(other)")
    path.write_text("\n".join(lines) + "\n")
    assert convert_codes.main([str(path), "--conversions", "1"]) == 1
