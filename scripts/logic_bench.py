#!/usr/bin/env python3
"""Run the controller's Icarus benches and print their counts."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import logic_reset

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCES = ["rtl/sar_ctrl.sv", "model/sar_analog_model.sv", "model/sar_adc_model.sv"]
LOGIC_BENCH = "benches/logic_tb.sv"
LOGIC_PARAMETERS = "tests/cases/logic.params"
# bench lines worth repeating in the run's log
SHOWN_PREFIX = "failure at "


class RunError(Exception):
    pass


def run(command, folder, log_name):
    """Run one tool in folder and keep its output there; fail on any non-zero status."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"{command[0]}: {error}") from error
    output = result.stdout + result.stderr
    (folder / log_name).write_text(output)
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-10:])
        raise RunError(f"{command[0]} exited with {result.returncode} ({folder / log_name}):\n{tail}")
    return output


def read_count(output, name):
    """The whole number on the one line 'name = N' of output."""
    values = [match[1] for match in re.finditer(rf"^\s*{re.escape(name)}\s*=(.*)$", output, re.M)]
    if not values:
        raise RunError(f"no '{name} =' line")
    if len(values) > 1:
        raise RunError(f"'{name} =' printed {len(values)} times")
    if not re.fullmatch(r"\s*\d+\s*", values[0]):
        raise RunError(f"unreadable count '{name} ={values[0]}'")
    return int(values[0])


def logic_bench(folder):
    """Failed checks of the self-checking bench around the model."""
    sources = [str(ROOT / path) for path in MODEL_SOURCES + [LOGIC_BENCH]]
    parameters = f'-Plogic_tb.PARAMETERS="{ROOT / LOGIC_PARAMETERS}"'
    run(["iverilog", "-g2012", "-s", "logic_tb", "-o", "logic_tb.vvp", parameters, *sources], folder, "logic_tb_compile.log")
    output = run(["vvp", "-n", "logic_tb.vvp"], folder, "logic_tb.log")
    for line in output.splitlines():
        if line.startswith(SHOWN_PREFIX):
            print(line)
    return {"failures": read_count(output, "failures")}


def reset_test(folder):
    """Output bits left unknown by a reset, and first valids out of place, on the RTL."""
    try:
        return logic_reset.run(folder)
    except (logic_reset.ResetError, OSError) as error:
        raise RunError(str(error)) from error


# Name of each check and the function that runs it
CHECKS = [("logic_tb", logic_bench), ("reset", reset_test)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    folder = args.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic_bench: no run folder: give --out or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    status = 0
    for name, check in CHECKS:
        try:
            figures = check(folder)
        except RunError as error:
            print(f"logic_bench: {name}: {error}", file=sys.stderr)
            status = 1
            continue
        for figure, count in figures.items():
            print(f"{figure} = {count}")
    return status


if __name__ == "__main__":
    sys.exit(main())
