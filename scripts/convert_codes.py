#!/usr/bin/env python3
"""Decode the converter's output codes from a convert run and compare them with the inputs."""
import argparse
import os
import sys

import numpy as np

BITS = 10
# input counts as moved beyond this
STILL_V = 1e-6


class RunError(Exception):
    pass


def load_table(path):
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise RunError(f"{path}: no header line")
        try:
            rows = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise RunError(f"{path}: unreadable row ({error})") from error
    if rows.shape[0] < 2 or rows.shape[1] != len(header):
        raise RunError(f"{path}: {rows.shape[1] if rows.size else 0} columns for {len(header)} names, {rows.shape[0]} rows")
    return {name.lower(): rows[:, index] for index, name in enumerate(header)}


def column(table, name):
    if name not in table:
        raise RunError(f"column {name} missing")
    return table[name]


def crossings(time, signal, level, rising):
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def conversions(table):
    """One record per valid pulse: sampling instant, held input, time it was still, code."""
    time = column(table, "time")
    vdd = float(np.median(column(table, "v(vdd)")))
    level = vdd / 2
    valid = column(table, "v(valid)")
    track_top = column(table, "v(track_top)")
    differential = column(table, "v(inp_source)") - column(table, "v(inn_source)")

    valid_rises = crossings(time, valid, level, True)
    valid_falls = crossings(time, valid, level, False)
    samples = crossings(time, track_top, level, False)

    records = []
    previous = -np.inf
    for rise in valid_rises:
        falls = valid_falls[valid_falls > rise]
        if falls.size == 0:
            break
        instants = samples[(samples > previous) & (samples < rise)]
        if instants.size != 1:
            raise RunError(f"{instants.size} sampling instants before the valid pulse at {rise * 1e6:.3f} us")
        sample = instants[0]

        held = np.interp(sample, time, differential)
        before = time < sample
        moved = np.nonzero(before & (np.abs(differential - held) > STILL_V))[0]
        still = sample - (time[moved[-1]] if moved.size else time[0])

        middle = (rise + falls[0]) / 2
        code = 0
        for bit in range(BITS - 1, -1, -1):
            high = np.interp(middle, time, column(table, f"v(data{bit})")) > level
            code |= int(high) << bit
        records.append((sample, held, still, code))
        previous = rise
    return records


def code_error(code, differential, vref):
    """Code minus the ideal transfer, zero at a code centre."""
    lsb = 2 * vref / 2 ** BITS
    return code - (differential / lsb + 2 ** (BITS - 1) - 0.5)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", help="wrdata table of the convert run")
    parser.add_argument("--conversions", type=int, required=True)
    parser.add_argument("--vref", type=float, default=None, help="default: the run's reference source")
    args = parser.parse_args(argv)

    path = args.table or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "convert.txt")
    try:
        table = load_table(path)
        vref = args.vref if args.vref is not None else float(np.median(column(table, "v(vref_source)")))
        records = conversions(table)
        if len(records) < args.conversions:
            raise RunError(f"{len(records)} conversions decoded, {args.conversions} expected")
    except (OSError, RunError) as error:
        print(f"convert_codes: {error}", file=sys.stderr)
        return 1

    worst = 0.0
    shortest = np.inf
    for number, (sample, held, still, code) in enumerate(records[: args.conversions], 1):
        error = code_error(code, held, vref)
        worst = max(worst, abs(error))
        shortest = min(shortest, still)
        print(
            f"conversion {number}: sampled at {sample * 1e6:.3f} us, input {held:+.5f} V, "
            f"still for {still * 1e9:.1f} ns, code {code}, error {error:+.2f} LSB"
        )
    print(f"max_error_lsb = {worst:.3f}")
    print(f"input_still_ns = {shortest * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
