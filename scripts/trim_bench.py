#!/usr/bin/env python3
"""Offset trim on transistors: one calibration through the controller, then the residue at its code."""
import re
import sys

import model_blocks

ROOT = model_blocks.ROOT
CALIBRATION_DECK = ROOT / "benches" / "trim_calibration.sp"
OFFSET_DECK = ROOT / "benches" / "trim_offset.sp"

HELD_CODE = re.compile(r"^\.param code=128$", re.M)

TRIM_FIGURES = ["offset_mv", "gain", "step_mv", "step_min_mv", "range_up_mv", "range_down_mv"] + [
    f"weight{bit}_mv" for bit in range(8)
]


class TrimError(Exception):
    pass


def held_at(code, deck_text):
    """trim_offset.sp with its held code set."""
    if not 0 <= code <= 255:
        raise TrimError(f"trim code {code} outside 0 to 255")
    text, count = HELD_CODE.subn(f".param code={code}", deck_text)
    if count != 1:
        raise TrimError("trim_offset.sp: no single '.param code=128' line")
    return text


def main():
    try:
        corner = model_blocks.corner_from_environment()
        corner.folder.mkdir(parents=True, exist_ok=True)

        # calibration
        output = model_blocks.run_deck("calibration", CALIBRATION_DECK, corner)
        calibration = model_blocks.printed(output, ["trim_code", "calibration_clocks"], "calibration")
        code = int(round(calibration["trim_code"]))

        # residue at the code found, on the same chip
        deck = corner.folder / "trim_offset_held.sp"
        deck.write_text(held_at(code, OFFSET_DECK.read_text()))
        output = model_blocks.run_deck("trim_offset", deck, corner)
        figures = model_blocks.printed(output, TRIM_FIGURES, "trim_offset")
    except (model_blocks.BlockError, TrimError, OSError) as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        return 1

    print(f"trim_code = {code}")
    print(f"calibration_clocks = {calibration['calibration_clocks']:.2f}")
    print(f"trimmed_offset_mv = {figures['offset_mv']:.4f}")
    for name in TRIM_FIGURES[1:]:
        print(f"{name} = {figures[name]:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
