import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_analysis  # noqa: E402
import model_blocks  # noqa: E402
from model_blocks import BlockError  # noqa: E402

IDEAL = ROOT / "tests" / "cases" / "model_ideal.params"
TRIM_LOG = ROOT / "tests" / "cases" / "trim_offset_tt.log"
VREF = 1.2
LSB = 2 * VREF / 1024
UNIT = 10e-15
# the ideal case's array against its whole top plate
ATTENUATION = 1024 * UNIT / (1024 * UNIT + 1e-12)

ENVIRONMENT = {
    "SIGNOFF_DIR": "/tmp/run",
    "SIGNOFF_HEADER": "/tmp/run/header.spice",
    "SIGNOFF_NETLIST": "/tmp/run/cells.spice",
    "SIGNOFF_CORNER": "ss_cold",
    "SIGNOFF_VDD": "1.71",
    "SIGNOFF_VREF": "1.2",
    "SIGNOFF_VCM": "0.6",
    "SIGNOFF_TEMP": "-40",
    "SIGNOFF_SEED": "7",
}


def ideal_values(**changes):
    values = {}
    for line in IDEAL.read_text().splitlines():
        if line and not line.startswith("#"):
            name, value = line.split()
            values[name] = float(value)
    values.update(changes)
    return values


def centre(code):
    return (code - 511.5) * LSB


# Environment and decks

def test_corner_from_environment():
    corner = model_blocks.corner_from_environment(ENVIRONMENT)
    assert (corner.name, corner.vref, corner.temperature, corner.seed) == ("ss_cold", 1.2, -40.0, 7)


def test_nominal_run_takes_seed_one():
    environment = {name: value for name, value in ENVIRONMENT.items() if name != "SIGNOFF_SEED"}
    assert model_blocks.corner_from_environment(environment).seed == 1
    assert model_blocks.corner_from_environment({**ENVIRONMENT, "SIGNOFF_SEED": ""}).seed == 1


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_TEMP"])
def test_missing_environment_raises(name):
    environment = {key: value for key, value in ENVIRONMENT.items() if key != name}
    with pytest.raises(BlockError):
        model_blocks.corner_from_environment(environment)


@pytest.mark.parametrize("name, value", [("SIGNOFF_VREF", "1.2 V"), ("SIGNOFF_SEED", "one")])
def test_garbled_environment_raises(name, value):
    with pytest.raises(BlockError):
        model_blocks.corner_from_environment({**ENVIRONMENT, name: value})


def test_deck_gets_models_cells_and_project_files():
    corner = model_blocks.corner_from_environment(ENVIRONMENT)
    text = model_blocks.deck_text(ROOT / "benches" / "convert.sp", corner).splitlines()
    assert text[1:3] == [".include /tmp/run/header.spice", ".include /tmp/run/cells.spice"]
    assert not any("$ROOT" in line for line in text)
    assert any(line.startswith(".subckt sar_analog") for line in text)
    assert any(str(ROOT / "build" / "cosim" / "sar_ctrl_cosim.so") in line for line in text)


# Printed figures

OUTPUT = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
cap_p9 = 5.04429E-12
offset_mv = -1.5
offset_mv = -1.1322
noise_mv = nan
step of top_p: -0.174985 mV
"""


def test_printed_takes_the_last_value():
    assert model_blocks.printed(OUTPUT, ["cap_p9", "offset_mv"]) == {"cap_p9": 5.04429e-12, "offset_mv": -1.1322}


@pytest.mark.parametrize("name", ["cap_p8", "noise_mv", "TEMP"])
def test_missing_or_unreadable_figure_raises(name):
    with pytest.raises(BlockError):
        model_blocks.printed(OUTPUT, [name])


# Trim deck

def test_trim_figures_become_volts():
    values = model_blocks.trim_parameters(model_blocks.printed(TRIM_LOG.read_text(), model_blocks.TRIM_FIGURES))
    assert values["offset"] == pytest.approx(-4.88283e-6)
    assert values["trim_weight0"] == pytest.approx(0.0556512e-3)
    assert values["trim_weight3"] == pytest.approx(0.466601e-3)
    assert values["trim_weight7"] == pytest.approx(7.45077e-3)
    assert values["trim_step_mv"] == pytest.approx(0.0698998)


@pytest.mark.parametrize(
    "old, new",
    [
        # the bisection's bracket missed the trip point
        ("code = 128\noffset_mv = -0.00488283\n", "trip point outside -20 to 20 mV at code 128\n"),
        ("weight3_mv = 0.466601", "weight3_mv = 0.46x601"),
        ("weight5_mv = 1.86467", "weight5_mv = nan"),
        ("range_down_mv = 7.38853\n", ""),
    ],
)
def test_missing_or_garbled_trim_figure_raises(old, new):
    output = TRIM_LOG.read_text()
    assert old in output
    with pytest.raises(BlockError):
        model_blocks.printed(output.replace(old, new), model_blocks.TRIM_FIGURES)


def test_temperature_of_the_log():
    output = TRIM_LOG.read_text()
    model_blocks.check_temperature(output, 27.0, "trim")
    with pytest.raises(BlockError):
        model_blocks.check_temperature(output, -40.0, "trim")
    # one analysis left at the header's temperature
    with pytest.raises(BlockError):
        model_blocks.check_temperature(output.replace("TEMP = 27.000000", "TEMP = 105.000000", 2), 105.0, "trim")
    with pytest.raises(BlockError):
        model_blocks.check_temperature(output.replace("Doing analysis", "Done"), 27.0, "trim")


def moved_corner(tmp_path, header=".option seed=3\n.temp 27\n.param vdd=1.8\n"):
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text("* no cells\n")
    environment = {
        **ENVIRONMENT,
        "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
        "SIGNOFF_TEMP": "27",
    }
    return model_blocks.corner_from_environment(environment)


def test_header_at_another_temperature_keeps_the_rest(tmp_path):
    corner = moved_corner(tmp_path)
    path = model_blocks.header_at(corner, -40.0, "cold")
    assert path.read_text().splitlines() == [".option seed=3", ".temp -40", ".param vdd=1.8"]
    assert ".temp 27" in corner.header.read_text()


def test_header_without_a_temperature_raises(tmp_path):
    with pytest.raises(BlockError):
        model_blocks.header_at(moved_corner(tmp_path, ".option seed=3\n"), -40.0, "cold")


RESISTOR_DECK = """resistor at one temperature
r1 a 0 1k
v1 a 0 1
{temp}
.control
op
echo "current_ma = $&i(v1)"
.endc
.end
"""


def test_deck_runs_at_another_temperature(tmp_path):
    deck = tmp_path / "resistor.sp"
    deck.write_text(RESISTOR_DECK.format(temp=""))
    output = model_blocks.run_deck_at("resistor_hot", deck, moved_corner(tmp_path), 105.0)
    assert "TEMP = 105.000000" in output
    assert ".temp 105" in (tmp_path / "header_resistor_hot.spice").read_text()


def test_deck_that_sets_its_own_temperature_raises(tmp_path):
    # the deck's own .temp comes after the header's, and ngspice keeps the last
    deck = tmp_path / "resistor.sp"
    deck.write_text(RESISTOR_DECK.format(temp=".temp 27"))
    with pytest.raises(BlockError):
        model_blocks.run_deck_at("resistor_hot", deck, moved_corner(tmp_path), 105.0)


@pytest.mark.parametrize("own, runs", [(27.0, ["cold", "hot"]), (-40.0, ["room", "hot"]), (105.0, ["cold", "room"])])
def test_drift_reuses_the_corners_own_run(monkeypatch, own, runs):
    called = []

    def trim_at(corner, temperature, name):
        called.append((name, temperature))
        return {"offset": temperature}

    monkeypatch.setattr(model_blocks, "trim_at", trim_at)
    corner = model_blocks.corner_from_environment({**ENVIRONMENT, "SIGNOFF_TEMP": str(own)})
    result = model_blocks.drift_runs(corner, {"offset": "own"})
    assert called == [(name, model_blocks.DRIFT_TEMPERATURES[name]) for name in runs]
    assert {name: run["offset"] for name, run in result.items()} == {
        name: "own" if temperature == own else temperature for name, temperature in model_blocks.DRIFT_TEMPERATURES.items()
    }


def capacitance_figures(parasitic_p=1.2e-12, parasitic_n=1.1e-12, array_parasitic=0.1e-12):
    figures = {}
    for side in "pn":
        for index, line in enumerate(model_blocks.LINES):
            figures[f"cap_{side}{line}"] = UNIT * 2 ** (9 - index) if line != "t" else UNIT
    figures["top_p_total"] = 1024 * UNIT + parasitic_p
    figures["top_n_total"] = 1024 * UNIT + parasitic_n
    figures["alone_total"] = 1024 * UNIT + array_parasitic
    figures["alone_lines"] = 1024 * UNIT
    return figures


def test_capacitance_parameters():
    values = model_blocks.capacitance_parameters(capacitance_figures())
    assert values["parasitic_p"] == pytest.approx(1.2e-12)
    assert values["parasitic_n"] == pytest.approx(1.1e-12)
    assert values["alpha_p"] == pytest.approx((1024 * UNIT + 0.1e-12) / (1024 * UNIT + 1.2e-12))
    assert values["alpha_n"] == pytest.approx((1024 * UNIT + 0.1e-12) / (1024 * UNIT + 1.1e-12))


def test_negative_parasitic_raises():
    with pytest.raises(BlockError):
        model_blocks.capacitance_parameters(capacitance_figures(parasitic_n=-1e-15))


@pytest.mark.parametrize("bit, error", [(9, 0.5), (3, -0.25)])
def test_weight_errors(bit, error):
    values = model_blocks.capacitance_parameters(capacitance_figures())
    # one bit high by error LSB at an unchanged total: the terminating unit gives it up
    values[f"cap_p{bit}"] += error * UNIT
    values["cap_pt"] -= error * UNIT
    errors = model_blocks.weight_errors(values)
    assert errors["p"][9 - bit] == pytest.approx(error)
    assert np.abs(errors["n"]).max() == pytest.approx(0, abs=1e-9)


# Parameter file

def test_parameter_file_has_every_name(tmp_path):
    path = tmp_path / "model.params"
    model_blocks.write_parameters(path, ideal_values())
    names = [line.split()[0] for line in path.read_text().splitlines()]
    assert sorted(names) == sorted(model_blocks.PARAMETER_NAMES)
    assert len(names) == 40
    assert "trim_weight5 1.920000000e-03" in path.read_text().splitlines()


def test_parameter_file_without_a_trim_weight_raises(tmp_path):
    values = ideal_values()
    del values["trim_weight7"]
    with pytest.raises(BlockError):
        model_blocks.write_parameters(tmp_path / "model.params", values)


def test_parameter_file_with_a_missing_name_raises(tmp_path):
    values = ideal_values()
    del values["cap_n3"]
    with pytest.raises(BlockError):
        model_blocks.write_parameters(tmp_path / "model.params", values)


# Model in Icarus

CODES = [0, 24, 180, 511, 512, 860, 1000, 1023]


def convert(tmp_path, values, inputs, calibrate=False):
    path = tmp_path / "model.params"
    model_blocks.write_parameters(path, values)
    codes = model_blocks.run_model(path, inputs, tmp_path, 0.6, calibrate=calibrate)
    return list(model_analysis.read_codes(codes, len(inputs)))


def test_ideal_model_converts_code_centres(tmp_path):
    assert convert(tmp_path, ideal_values(), [centre(code) for code in CODES]) == CODES


def test_ideal_model_clips_beyond_full_scale(tmp_path):
    assert convert(tmp_path, ideal_values(), [-1.5, 1.5, -1.5]) == [0, 1023, 0]


@pytest.mark.parametrize("sign", [1, -1])
def test_comparator_offset_moves_codes_against_it(tmp_path, sign):
    # a trip point in top_n - top_p of three LSB at the comparator moves the input's by 3 LSB
    values = ideal_values(offset=sign * 3 * LSB * ATTENUATION)
    codes = convert(tmp_path, values, [centre(code) for code in CODES[1:-1]])
    assert codes == [code - sign * 3 for code in CODES[1:-1]]


def test_injection_difference_moves_codes(tmp_path):
    # the sampled top_p moves against inp, so a step of two LSB up on it reads as two LSB less input
    values = ideal_values(injection_p=2 * LSB * ATTENUATION)
    codes = convert(tmp_path, values, [centre(code) for code in CODES[1:-1]])
    assert codes == [code - 2 for code in CODES[1:-1]]


@pytest.mark.parametrize("sign, code", [(1, 234), (-1, 21)])
def test_calibration_trims_a_known_offset(tmp_path, sign, code):
    # Three LSB at the comparator are 6.406 mV, 106.76 steps of 60 uV. A bit stays while the
    # trip point is above zero, so the code is the last below 128 + 106.76, or 128 - 106.76.
    values = ideal_values(offset=sign * 3 * LSB * ATTENUATION)
    assert convert(tmp_path, values, [centre(code) for code in CODES[1:-1]], calibrate=True) == CODES[1:-1]
    assert model_analysis.read_trim(tmp_path / "model_trim.txt") == code


def test_uncalibrated_model_keeps_the_reset_code(tmp_path):
    values = ideal_values(offset=3 * LSB * ATTENUATION)
    assert convert(tmp_path, values, [centre(code) for code in CODES[1:-1]]) == [code - 3 for code in CODES[1:-1]]
    assert not (tmp_path / "model_trim.txt").exists()


def test_model_stops_on_a_missing_parameter(tmp_path):
    path = tmp_path / "model.params"
    path.write_text("\n".join(line for line in IDEAL.read_text().splitlines() if not line.startswith("cap_p3")) + "\n")
    with pytest.raises(BlockError):
        model_blocks.run_model(path, [0.0], tmp_path, 0.6)
