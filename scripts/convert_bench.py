#!/usr/bin/env python3
"""Whole converter on transistors from reset, and the real-number model on the same inputs."""
import re
import sys

import convert_codes
import model_analysis
import model_blocks

CONVERSIONS = 8

# figures that the deck prints itself, meas lines with their trailing from= or at= included
FIGURE = re.compile(rf"^([A-Za-z_]\w*)\s*=\s*({model_blocks.NUMBER})(?:\s|$)")


def deck_figures(output):
    """Each "name = number" of the deck's output, in order."""
    return [match.groups() for match in map(FIGURE.match, output.splitlines()) if match]


def model_difference(model_codes, transistor_codes):
    """Worst |model code - transistor code| over the conversions, in LSB."""
    if len(model_codes) != len(transistor_codes) or not len(model_codes):
        raise model_analysis.AnalysisError(f"{len(model_codes)} model codes for {len(transistor_codes)} conversions")
    return max(abs(int(model) - int(transistor)) for model, transistor in zip(model_codes, transistor_codes))


def main():
    try:
        corner = model_blocks.corner_from_environment()

        # transistors
        output = model_blocks.run_deck("convert", model_blocks.ROOT / "benches" / "convert.sp", corner)
        figures = deck_figures(output)
        if not figures:
            raise model_blocks.BlockError("convert: the deck printed no figure")
        for name, value in figures:
            print(f"{name} = {value}")
        table_path = corner.folder / "convert.txt"
        if convert_codes.main([str(table_path), "--conversions", str(CONVERSIONS)]) != 0:
            return 1
        records = convert_codes.conversions(convert_codes.load_table(table_path))[:CONVERSIONS]

        # model on the inputs that the transistors held
        values = model_blocks.parameters(corner)
        parameter_file = corner.folder / "model.params"
        model_blocks.write_parameters(parameter_file, values)
        inputs = [held for _, held, _, _ in records]
        codes_path = model_blocks.run_model(parameter_file, inputs, corner.folder, corner.vcm)
        model_codes = model_analysis.read_codes(codes_path, len(inputs))
    except (model_blocks.BlockError, model_analysis.AnalysisError, convert_codes.RunError, OSError) as error:
        print(f"convert_bench: {error}", file=sys.stderr)
        return 1

    transistor_codes = [code for _, _, _, code in records]
    for number, (held, model, transistor) in enumerate(zip(inputs, model_codes, transistor_codes), 1):
        print(f"conversion {number}: input {held:+.5f} V, model {model}, transistors {transistor}")
    print(f"model_diff_lsb = {model_difference(model_codes, transistor_codes)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
