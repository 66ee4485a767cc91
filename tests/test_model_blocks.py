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
    assert len(names) == 32


def test_parameter_file_with_a_missing_name_raises(tmp_path):
    values = ideal_values()
    del values["cap_n3"]
    with pytest.raises(BlockError):
        model_blocks.write_parameters(tmp_path / "model.params", values)


# Model in Icarus

CODES = [0, 24, 180, 511, 512, 860, 1000, 1023]


def convert(tmp_path, values, inputs):
    path = tmp_path / "model.params"
    model_blocks.write_parameters(path, values)
    codes = model_blocks.run_model(path, inputs, tmp_path, 0.6)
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


def test_model_stops_on_a_missing_parameter(tmp_path):
    path = tmp_path / "model.params"
    path.write_text("\n".join(line for line in IDEAL.read_text().splitlines() if not line.startswith("cap_p3")) + "\n")
    with pytest.raises(BlockError):
        model_blocks.run_model(path, [0.0], tmp_path, 0.6)
