"""Block runs on transistors that set the real-number model's parameters, and the model in Icarus."""
import dataclasses
import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BITS = 10
KELVIN = 273.15
LINES = [str(bit) for bit in range(BITS - 1, -1, -1)] + ["t"]
TRIM_BITS = 8
TRIM_DECK = ROOT / "benches" / "trim_offset.sp"

# the trim code's drift: found at room temperature, held at both ends of the range
DRIFT_TEMPERATURES = {"cold": -40.0, "room": 27.0, "hot": 105.0}

# sources of the model in compile order; the controller is the product's RTL
MODEL_SOURCES = ["rtl/sar_ctrl.sv", "model/sar_analog_model.sv", "model/sar_adc_model.sv", "benches/model_tb.sv"]

# ngspice settings of a signoff run
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BlockError(Exception):
    pass


@dataclass
class Corner:
    folder: Path
    header: Path
    netlist: Path
    name: str
    vdd: float
    vref: float
    vcm: float
    temperature: float
    seed: int


def corner_from_environment(environ=None):
    """The corner and sample that signoff runs this command at."""
    environ = os.environ if environ is None else environ

    def value(name):
        if name not in environ:
            raise BlockError(f"{name} is not set: run under signoff")
        return environ[name]

    def number(name):
        try:
            return float(value(name))
        except ValueError as error:
            raise BlockError(f"{name} is not a number: {environ[name]!r}") from error

    # nominal runs have no sample, and so no seed: SIGNOFF_SEED is empty or missing
    try:
        seed = int(environ.get("SIGNOFF_SEED") or "1")
    except ValueError as error:
        raise BlockError(f"SIGNOFF_SEED is not a whole number: {environ['SIGNOFF_SEED']!r}") from error
    return Corner(
        folder=Path(value("SIGNOFF_DIR")),
        header=Path(value("SIGNOFF_HEADER")),
        netlist=Path(value("SIGNOFF_NETLIST")),
        name=value("SIGNOFF_CORNER"),
        vdd=number("SIGNOFF_VDD"),
        vref=number("SIGNOFF_VREF"),
        vcm=number("SIGNOFF_VCM"),
        temperature=number("SIGNOFF_TEMP"),
        seed=seed,
    )


# Decks

def inline(lines):
    """The project's own includes read in, with $ROOT filled in, as signoff does for a deck."""
    result = []
    for line in lines:
        match = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.I)
        if match:
            result += inline((ROOT / match[1]).read_text().splitlines())
        else:
            result.append(line.replace("$ROOT", str(ROOT)))
    return result


def deck_text(deck, corner):
    """A project deck with the run's models and cells in front."""
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise BlockError(f"{deck} is empty")
    body = "\n".join(inline(lines[1:]))
    return f"{lines[0]}\n.include {corner.header}\n.include {corner.netlist}\n{body}\n"


def run_deck(name, deck, corner):
    """Runs a deck in the run's folder and returns its output."""
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    path = folder / f"{name}.sp"
    path.write_text(deck_text(deck, corner))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {result.returncode}, see {folder / (name + '.log')}")
    errors = [line for line in output.splitlines() if re.match(r"\s*error", line, re.I)]
    if errors:
        raise BlockError(f"{name}: {errors[0].strip()}")
    return output


def header_at(corner, temperature, name):
    """A copy of the run's header with its .temp line set to another temperature."""
    lines = corner.header.read_text().splitlines()
    temp_lines = [index for index, line in enumerate(lines) if re.match(r"\s*\.temp\b", line, re.I)]
    if not temp_lines:
        raise BlockError(f"{corner.header} has no .temp line")
    for index in temp_lines:
        lines[index] = f".temp {temperature:g}"
    path = corner.folder / f"header_{name}.spice"
    corner.folder.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def check_temperature(output, temperature, source):
    """Every analysis of a deck's output ran at the temperature asked for."""
    found = re.findall(rf"^Doing analysis at TEMP = ({NUMBER})", output, re.M)
    if not found:
        raise BlockError(f"{source}: no analysis temperature in the log")
    wrong = sorted({float(value) for value in found if not math.isclose(float(value), temperature, abs_tol=1e-6)})
    if wrong:
        raise BlockError(f"{source}: analyses at {', '.join(f'{value:g}' for value in wrong)} C, not {temperature:g} C")


def run_deck_at(name, deck, corner, temperature):
    """Runs a deck at the run's process, supply and seed, at another temperature."""
    moved = dataclasses.replace(corner, header=header_at(corner, temperature, name), temperature=temperature)
    output = run_deck(name, deck, moved)
    check_temperature(output, temperature, name)
    return output


def printed(output, names, source="run"):
    """The last value printed as "name = number" for each name; all must be there and finite."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", output, re.M | re.I)
        if not found:
            raise BlockError(f"{source}: no {name} printed")
        value = float(found[-1])
        if not math.isfinite(value):
            raise BlockError(f"{source}: {name} is {value}")
        values[name] = value
    return values


# Blocks

def capacitances(corner):
    """Each bit's capacitance to its top plate and the rest of each top plate, in farads."""
    names = [f"cap_{side}{line}" for side in "pn" for line in LINES]
    totals = ["top_p_total", "top_n_total", "alone_total", "alone_lines"]
    output = run_deck("capacitance", ROOT / "benches" / "model_capacitance.sp", corner)
    return capacitance_parameters(printed(output, names + totals, "capacitance"))


def capacitance_parameters(figures):
    values = {name: value for name, value in figures.items() if name.startswith("cap_")}
    if any(value <= 0 for value in values.values()):
        raise BlockError("capacitance: a bit capacitance is not positive")
    array_parasitic = figures["alone_total"] - figures["alone_lines"]
    for side in "pn":
        array = sum(values[f"cap_{side}{line}"] for line in LINES)
        parasitic = figures[f"top_{side}_total"] - array
        if parasitic <= 0:
            raise BlockError(f"capacitance: top plate {side} has {parasitic:g} F besides its bits")
        values[f"parasitic_{side}"] = parasitic
        # the comparator's share of the residue, as alpha.sp defines it
        values[f"alpha_{side}"] = (array + array_parasitic) / figures[f"top_{side}_total"]
    values["array_parasitic"] = array_parasitic
    return values


def injection(corner):
    """Each top plate's step when the top switches open, in volts."""
    output = run_deck("injection", ROOT / "benches" / "injection.sp", corner)
    steps = {}
    for side in "pn":
        found = re.findall(rf"^step of top_{side}: ({NUMBER}) mV$", output, re.M)
        if not found:
            raise BlockError(f"injection: no step of top_{side} printed")
        steps[f"injection_{side}"] = float(found[-1]) / 1000
    return steps


TRIM_FIGURES = (
    ["offset_mv"] + [f"weight{bit}_mv" for bit in range(TRIM_BITS)] + ["gain", "step_mv", "range_up_mv", "range_down_mv"]
)


def trim_parameters(figures):
    """The comparator's trip point at the middle trim code and each bit's weight, in volts."""
    values = {"offset": figures["offset_mv"] / 1000}
    values.update({f"trim_weight{bit}": figures[f"weight{bit}_mv"] / 1000 for bit in range(TRIM_BITS)})
    values.update({f"trim_{name}": figures[name] for name in ["gain", "step_mv", "range_up_mv", "range_down_mv"]})
    return values


def trim(corner):
    """The comparator with its trim at the middle code, at the run's corner."""
    output = run_deck("trim_offset", TRIM_DECK, corner)
    check_temperature(output, corner.temperature, "trim_offset")
    return trim_parameters(printed(output, TRIM_FIGURES, "trim_offset"))


def trim_at(corner, temperature, name):
    """The same deck on the same seed at another temperature."""
    output = run_deck_at(f"trim_offset_{name}", TRIM_DECK, corner, temperature)
    return trim_parameters(printed(output, TRIM_FIGURES, f"trim_offset_{name}"))


def drift_runs(corner, values):
    """Trim figures at each drift temperature, the corner's own run standing for its temperature."""
    runs = {}
    for name, temperature in DRIFT_TEMPERATURES.items():
        if math.isclose(temperature, corner.temperature, abs_tol=1e-6):
            runs[name] = values
        else:
            runs[name] = trim_at(corner, temperature, name)
    return runs


def trim_weights(values):
    return np.array([values[f"trim_weight{bit}"] for bit in range(TRIM_BITS)])


def comparator_noise(corner):
    """Input-referred rms noise in volts."""
    output = run_deck("noise", ROOT / "benches" / "noise.sp", corner)
    return printed(output, ["noise_mv"], "noise")["noise_mv"] / 1000


def parameters(corner):
    """The model's 40 parameters from the block runs, and the figures behind them."""
    values = {"vref": corner.vref, "vcm": corner.vcm, "temperature_k": corner.temperature + KELVIN}
    values.update(trim(corner))
    values["noise"] = comparator_noise(corner)
    values.update(injection(corner))
    values.update(capacitances(corner))
    values["seed"] = corner.seed
    return values


PARAMETER_NAMES = (
    ["vref", "vcm", "temperature_k", "offset", "noise", "injection_p", "injection_n", "parasitic_p", "parasitic_n"]
    + [f"cap_p{line}" for line in LINES]
    + [f"cap_n{line}" for line in LINES]
    + [f"trim_weight{bit}" for bit in range(TRIM_BITS)]
    + ["seed"]
)


def write_parameters(path, values):
    """The model's parameter file: one "name value" a line."""
    missing = [name for name in PARAMETER_NAMES if name not in values]
    if missing:
        raise BlockError(f"model parameters: {', '.join(missing)} missing")
    lines = []
    for name in PARAMETER_NAMES:
        value = values[name]
        if name == "seed":
            lines.append(f"seed {int(value)}")
        else:
            if not math.isfinite(value):
                raise BlockError(f"model parameters: {name} is {value}")
            lines.append(f"{name} {value:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def weight_errors(values):
    """Each side's bit-weight errors in LSB, bits 9 to 0, against its own array."""
    errors = {}
    for side in "pn":
        caps = np.array([values[f"cap_{side}{line}"] for line in LINES])
        share = caps[:-1] / caps.sum() * 2**BITS
        errors[side] = share - 2.0 ** np.arange(BITS - 1, -1, -1)
    return errors


# Model

def run_model(parameter_file, inputs, folder, vcm, calibrate=False, name="model"):
    """Converts each differential input in the model, first after reset, and returns the codes.

    With calibrate, the converter is calibrated after reset first, and its trim code is written
    to NAME_trim.txt in the folder.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    inputs_path = folder / f"{name}_inputs.txt"
    codes_path = folder / f"{name}_codes.txt"
    trim_path = folder / f"{name}_trim.txt"
    program = folder / f"{name}.vvp"
    np.savetxt(inputs_path, np.asarray(inputs, dtype=float), fmt="%.12e")
    codes_path.unlink(missing_ok=True)
    trim_path.unlink(missing_ok=True)

    compile_command = [
        "iverilog", "-g2012", "-o", str(program),
        f'-Pmodel_tb.PARAMETERS="{Path(parameter_file).resolve()}"',
        f'-Pmodel_tb.INPUTS="{inputs_path.resolve()}"',
        f'-Pmodel_tb.CODES="{codes_path.resolve()}"',
        f"-Pmodel_tb.CALIBRATE={int(calibrate)}",
        f'-Pmodel_tb.TRIM="{trim_path.resolve()}"',
        f"-Pmodel_tb.VCM={vcm!r}",
    ] + [str(ROOT / source) for source in MODEL_SOURCES]
    for command, log in ((compile_command, f"{name}_compile.log"), (["vvp", "-n", str(program)], f"{name}.log")):
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        output = result.stdout + result.stderr
        (folder / log).write_text(output)
        if result.returncode != 0 or re.search(r"^(FATAL|ERROR)", output, re.M):
            raise BlockError(f"{command[0]} failed ({result.returncode}): {output.strip()[-400:]}")
    return codes_path
