import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_analysis  # noqa: E402
from model_analysis import AnalysisError  # noqa: E402

VREF = 1.2
LSB = 2 * VREF / 1024
SAMPLES = 4096
CARRIER = 1965


def sine(amplitude, frequency_bin):
    return amplitude * np.sin(2 * np.pi * frequency_bin * np.arange(SAMPLES) / SAMPLES)


# Tone

def test_ideal_ten_bit_tone_gives_the_textbook_sndr():
    # amplitude just inside full scale, so that no code clips
    codes = model_analysis.ideal_codes(model_analysis.tone_inputs(511.5 * LSB, CARRIER, SAMPLES), VREF)
    figures = model_analysis.tone_figures(codes, CARRIER)
    assert figures["sndr_db"] == pytest.approx(6.02 * 10 + 1.76, abs=0.1)
    assert figures["enob_bits"] == pytest.approx(10.0, abs=0.02)
    assert figures["spur_dbc"] < -70


def test_known_spur_and_noise():
    # a 1% spur is -40 dBc, and is the only error
    codes = 512 + sine(500, CARRIER) + sine(5, 300)
    figures = model_analysis.tone_figures(codes, CARRIER)
    assert figures["spur_dbc"] == pytest.approx(-40.0, abs=1e-6)
    assert figures["sndr_db"] == pytest.approx(40.0, abs=1e-6)
    assert figures["spur_bin"] == 300


def test_error_at_nyquist_counts_once():
    alternating = np.where(np.arange(SAMPLES) % 2, 5.0, -5.0)
    figures = model_analysis.tone_figures(512 + sine(500, CARRIER) + alternating, CARRIER)
    # 5 peak at Nyquist has the power of a 5 * sqrt(2) peak sine
    assert figures["sndr_db"] == pytest.approx(20 * np.log10(500 / np.sqrt(2) / 5), abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_spur_in_either_order(order):
    bins = [300, 1500][::order]
    codes = 512 + sine(500, CARRIER) + sine(5, bins[0]) + sine(2, bins[1])
    figures = model_analysis.tone_figures(codes, CARRIER)
    assert figures["spur_bin"] == bins[0]
    assert figures["spur_dbc"] == pytest.approx(-40.0, abs=1e-6)


def test_dc_is_left_out():
    codes = 512 + sine(500, CARRIER) + sine(5, 300)
    shifted = model_analysis.tone_figures(codes + 100, CARRIER)
    assert shifted["sndr_db"] == pytest.approx(40.0, abs=1e-6)


def test_tone_that_is_not_coherent_is_refused():
    with pytest.raises(AnalysisError):
        model_analysis.tone_inputs(1.2, 2048, SAMPLES)
    with pytest.raises(AnalysisError):
        model_analysis.tone_inputs(1.2, 1966, SAMPLES)


@pytest.mark.parametrize(
    "codes, carrier",
    [
        (np.full(SAMPLES, 512), CARRIER),  # stuck output
        (512 + sine(500, CARRIER)[:32], CARRIER),  # short
        (512 + sine(500, CARRIER), 0),  # carrier on DC
        (512 + sine(500, CARRIER), SAMPLES // 2),  # carrier past Nyquist
    ],
)
def test_bad_tone_raises(codes, carrier):
    with pytest.raises(AnalysisError):
        model_analysis.tone_figures(codes, carrier)


# Codes file

def test_codes_are_read(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0\n512\n1023\n")
    assert list(model_analysis.read_codes(path, 3)) == [0, 512, 1023]


def test_trim_code_is_read(tmp_path):
    path = tmp_path / "trim.txt"
    path.write_text("201\n")
    assert model_analysis.read_trim(path) == 201


@pytest.mark.parametrize("text", ["", "201\n12\n", "2o1\n", "256\n", "-3\n"])
def test_missing_garbled_or_out_of_range_trim_code_raises(tmp_path, text):
    path = tmp_path / "trim.txt"
    path.write_text(text)
    with pytest.raises(AnalysisError):
        model_analysis.read_trim(path)


def test_missing_trim_file_raises(tmp_path):
    with pytest.raises(AnalysisError):
        model_analysis.read_trim(tmp_path / "none.txt")


@pytest.mark.parametrize("text", ["0\n512\n", "0\n5x2\n1023\n", "0\n1024\n1\n", "0\n-1\n1\n", ""])
def test_short_garbled_or_out_of_range_codes_raise(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(AnalysisError):
        model_analysis.read_codes(path, 3)


def test_missing_codes_file_raises(tmp_path):
    with pytest.raises(AnalysisError):
        model_analysis.read_codes(tmp_path / "none.txt", 3)


# Transfer

STEPS = 16


def transfer_codes(widths=None, shift=0.0, gain=1.0):
    """Codes of a ramp through a converter with the given inner code widths in LSB."""
    widths = np.ones(1022) if widths is None else widths
    edges = (np.concatenate([[0.0], np.cumsum(widths)]) - 511) * LSB * gain + shift
    ramp, start, step = model_analysis.ramp_inputs(VREF, 8, STEPS)
    return np.searchsorted(edges, ramp, side="right"), start, step


def test_ideal_ramp_has_no_error():
    figures = model_analysis.transfer_figures(*transfer_codes(), VREF)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["offset_mv"] == pytest.approx(0, abs=1e-9)


def test_ideal_codes_follow_the_specified_transfer():
    codes = model_analysis.ideal_codes(np.array([-2.0, -LSB / 10, 0.0, LSB * 0.99, LSB, 511 * LSB, 2.0]), VREF)
    assert list(codes) == [0, 511, 512, 512, 513, 1023, 1023]


@pytest.mark.parametrize("sign", [1, -1])
def test_offset_has_its_sign(sign):
    # ten ramp steps, 1.465 mV: transitions later by that much read positive
    shift = sign * 10 * LSB / STEPS
    figures = model_analysis.transfer_figures(*transfer_codes(shift=shift), VREF)
    assert figures["offset_mv"] == pytest.approx(shift * 1000, abs=1e-6)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)


def test_gain_error_is_no_offset():
    figures = model_analysis.transfer_figures(*transfer_codes(gain=1.01), VREF)
    assert figures["offset_mv"] == pytest.approx(0, abs=0.01)
    assert figures["inl_lsb"] < 0.1


def test_one_wide_code():
    # code 300 half an LSB wide over, and the next four each an eighth narrow
    widths = np.ones(1022)
    widths[299] += 0.5
    widths[300:304] -= 0.125
    figures = model_analysis.transfer_figures(*transfer_codes(widths), VREF)
    assert figures["dnl_lsb"] == pytest.approx(0.5, abs=1e-9)
    assert figures["dnl_code"] == 300
    assert figures["inl_lsb"] == pytest.approx(0.5, abs=1e-9)
    assert figures["inl_code"] == 301


@pytest.mark.parametrize("narrow_first", [True, False])
def test_worst_of_a_wide_and_a_narrow_code_in_either_order(narrow_first):
    narrow, wide = (300, 600) if narrow_first else (600, 300)
    widths = np.ones(1022)
    widths[narrow - 1] -= 0.75
    widths[narrow : narrow + 4] += 0.1875
    widths[wide - 1] += 0.5
    widths[wide : wide + 4] -= 0.125
    figures = model_analysis.transfer_figures(*transfer_codes(widths), VREF)
    assert figures["dnl_lsb"] == pytest.approx(0.75, abs=1e-9)
    assert figures["dnl_signed"] == pytest.approx(-0.75, abs=1e-9)
    assert figures["dnl_code"] == narrow
    assert figures["inl_signed"] == pytest.approx(-0.75, abs=1e-9)
    assert figures["inl_code"] == narrow + 1


def test_ramp_short_of_full_scale_raises():
    codes, start, step = transfer_codes()
    with pytest.raises(AnalysisError):
        model_analysis.transfer_figures(np.clip(codes, 1, 1023), start, step, VREF)
    with pytest.raises(AnalysisError):
        model_analysis.transfer_figures(codes[::8], start, step * 8, VREF)


@pytest.mark.parametrize("sign", [1, -1])
def test_middle_ramp_gives_the_full_ramps_offset(sign):
    shift = sign * 7 * LSB / STEPS
    full = model_analysis.transfer_figures(*transfer_codes(shift=shift), VREF)
    edges = (np.arange(1023) - 511) * LSB + shift
    ramp, start, step = model_analysis.middle_ramp_inputs(VREF, 64, STEPS)
    assert ramp.size == 128 * STEPS
    assert ramp[0] == pytest.approx(-64 * LSB + step / 2)
    codes = np.searchsorted(edges, ramp, side="right")
    assert model_analysis.middle_offset(codes, start, step, VREF) == pytest.approx(shift, abs=1e-12)
    assert full["offset_mv"] == pytest.approx(shift * 1000, abs=1e-9)


@pytest.mark.parametrize("shift_lsb", [33, -33])
def test_middle_ramp_short_of_the_middle_transitions_raises(shift_lsb):
    # a 33 LSB offset pushes the transition into code 480 or 544 off a 64 LSB ramp
    edges = (np.arange(1023) - 511 + shift_lsb) * LSB
    ramp, start, step = model_analysis.middle_ramp_inputs(VREF, 64, STEPS)
    with pytest.raises(AnalysisError):
        model_analysis.middle_offset(np.searchsorted(edges, ramp, side="right"), start, step, VREF)


# Offset trim

BINARY = 40e-6 * 2.0 ** np.arange(8)


def test_trip_point_at_the_middle_code_is_the_offset():
    assert model_analysis.trim_trip(128, 1.5e-3, BINARY) == pytest.approx(1.5e-3)
    # one bit set above the middle lowers the trip point by its weight
    assert model_analysis.trim_trip(128 + 8, 1.5e-3, BINARY) == pytest.approx(1.5e-3 - 8 * 40e-6)
    # the MSB cleared raises it by the MSB's weight
    assert model_analysis.trim_trip(0, 1.5e-3, BINARY) == pytest.approx(1.5e-3 + 128 * 40e-6)


@pytest.mark.parametrize("offset, code", [(2.012e-3, 178), (-1.504e-3, 90), (0.0, 127)])
def test_binary_search_keeps_the_last_code_above_zero(offset, code):
    # 2.012 mV is 50.3 steps of 40 uV: the trip point stays above zero up to code 178
    assert model_analysis.trim_search(offset, BINARY) == code
    assert model_analysis.trim_trip(code, offset, BINARY) > 0
    assert model_analysis.trim_trip(code + 1, offset, BINARY) <= 0


@pytest.mark.parametrize("factor, code", [(1.5, 191), (0.5, 240), (1.0, 208)])
def test_search_with_an_unequal_bit(factor, code):
    # bit 6 off its binary weight: heavy, the search clears it and the bits under it can't
    # make up 4.01 mV; light, bits 5 and 4 take the rest
    weights = 50e-6 * 2.0 ** np.arange(8)
    weights[6] *= factor
    assert model_analysis.trim_search(4.01e-3, weights) == code


@pytest.mark.parametrize("order", [1, -1])
def test_drift_applies_the_calibration_runs_code_to_each_run(order):
    cold, hot = [(0.3e-3, BINARY * 1.25), (-0.2e-3, BINARY * 0.8)][::order]
    runs = {"cold": cold, "room": (2.012e-3, BINARY), "hot": hot}
    code, trips = model_analysis.trim_drift(runs, "room")
    assert code == 178
    # 50 steps above the middle, each weighed by its own run
    assert trips["room"] == pytest.approx(2.012e-3 - 50 * 40e-6)
    assert trips["cold"] == pytest.approx(cold[0] - 50 * cold[1][0])
    assert trips["hot"] == pytest.approx(hot[0] - 50 * hot[1][0])


@pytest.mark.parametrize("offset, weights, code", [
    (float("nan"), BINARY, 128),
    (1e-3, BINARY[:7], 128),
    (1e-3, np.where(np.arange(8) == 3, np.inf, BINARY), 128),
    (1e-3, BINARY, 256),
])
def test_unusable_trim_figures_raise(offset, weights, code):
    with pytest.raises(AnalysisError):
        model_analysis.trim_trip(code, offset, weights)
