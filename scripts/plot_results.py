#!/usr/bin/env python3
"""The datasheet's plots from one model run and one convert run of signoff."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import model_analysis  # noqa: E402
import model_bench  # noqa: E402

PERIOD = 142.857e-9
SIZE = (6.4, 3.2)


def finish(figure, path, caption):
    figure.text(0.99, 0.01, caption, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)


def spectrum(codes, path, caption):
    tone = codes[: model_bench.TONE_SAMPLES]
    power = model_analysis.power_spectrum(tone)
    figures = model_analysis.tone_figures(tone, model_bench.TONE_BIN)
    frequency = np.arange(power.size) * model_bench.SAMPLE_RATE / tone.size
    relative = 10 * np.log10(np.maximum(power, 1e-30) / power[model_bench.TONE_BIN])

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency[1:] / 1e3, relative[1:], linewidth=0.6)
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Power (dBc)")
    axes.set_ylim(-140, 5)
    axes.set_xlim(0, model_bench.SAMPLE_RATE / 2e3)
    axes.set_title(f"Model, calibrated, full-scale 239.87 kHz: SNDR {figures['sndr_db']:.1f} dB, "
                   f"ENOB {figures['enob_bits']:.2f}, largest spur {figures['spur_dbc']:.1f} dBc", fontsize=8)
    finish(figure, path, caption)


def linearity(codes, vref, path, caption):
    ramp, start, step = model_analysis.ramp_inputs(vref, model_bench.RAMP_OVERRANGE_LSB, model_bench.RAMP_STEPS_PER_LSB)
    transfer = model_analysis.transfer_figures(codes[model_bench.TONE_SAMPLES:][: ramp.size], start, step, vref)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    upper.plot(np.arange(1, transfer["dnl"].size + 1), transfer["dnl"], linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(np.arange(1, transfer["inl"].size + 1), transfer["inl"], linewidth=0.6)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("Code")
    upper.set_title(f"Model transfer, calibrated, endpoint line: DNL {transfer['dnl_lsb']:.2f} LSB, INL {transfer['inl_lsb']:.2f} LSB", fontsize=9)
    finish(figure, path, caption)


def top_plates(table, conversion, path, caption):
    names = table.readline().split()
    data = np.loadtxt(table, ndmin=2)
    columns = {name.lower(): data[:, index] for index, name in enumerate(names)}
    time = columns[names[0].lower()]
    track_top = columns["v(track_top)"]

    # falling edges of track_top are the sampling instants
    middle = track_top.max() / 2
    falls = time[1:][(track_top[:-1] > middle) & (track_top[1:] <= middle)]
    if falls.size <= conversion:
        raise SystemExit(f"plot_results: only {falls.size} sampling instants in the run")
    begin = falls[conversion] - 3.5 * PERIOD
    end = begin + 14 * PERIOD
    window = (time >= begin) & (time <= end)

    figure, axes = plt.subplots(figsize=SIZE)
    for name, label in (("v(xadc.top_p)", "top_p"), ("v(xadc.top_n)", "top_n")):
        axes.plot((time[window] - begin) * 1e9, columns[name][window], linewidth=0.8, label=label)
    axes.plot((time[window] - begin) * 1e9, columns["v(strobe)"][window] / 4, linewidth=0.5, color="0.6", label="strobe / 4")
    axes.set_xlabel("Time from the conversion's first clock (ns)")
    axes.set_ylabel("Voltage (V)")
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title(f"Top plates during conversion {conversion + 1} of convert", fontsize=9)
    finish(figure, path, caption)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", required=True, help="a model run folder, with model_codes.txt")
    parser.add_argument("--convert", required=True, help="a convert run folder, with top_plates.txt")
    parser.add_argument("--run", required=True, help="the run's name, for the captions")
    parser.add_argument("--vref", type=float, default=1.2)
    parser.add_argument("--conversion", type=int, default=2, help="which conversion's top plates, from 0")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)

    model = Path(args.model)
    codes = np.loadtxt(model / "model_codes.txt", dtype=int)
    caption = f"{args.run}, {model.name}"
    out = Path(args.out)
    spectrum(codes, out / "model_spectrum.png", caption)
    linearity(codes, args.vref, out / "model_linearity.png", caption)
    with open(Path(args.convert) / "top_plates.txt") as table:
        top_plates(table, args.conversion, out / "conversion_top_plates.png", f"{args.run}, convert at {Path(args.convert).name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
