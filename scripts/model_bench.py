#!/usr/bin/env python3
"""Real-number model at one corner and sample: SNDR of a full-scale tone after calibration, its transfer, and the trim's drift."""
import math
import sys

import numpy as np

import model_analysis
import model_blocks

SAMPLE_RATE = 500e3
TONE_SAMPLES = 4096
# 239.87 kHz; odd, so that every sample lands on its own phase
TONE_BIN = 1965

# Ramp for DNL and INL, 16 steps an LSB
# It runs 32 LSB (75 mV) past each end, so that a converter with tens of millivolts of offset
# still reaches both end codes and its SNDR is still reported.
RAMP_OVERRANGE_LSB = 32
RAMP_STEPS_PER_LSB = 16
# The untrimmed offset comes from the middle transitions alone, with the same 32 LSB of margin.
MIDDLE_RAMP_HALF_WIDTH_LSB = 64


def main():
    try:
        corner = model_blocks.corner_from_environment()
        values = model_blocks.parameters(corner)
        parameter_file = corner.folder / "model.params"
        model_blocks.write_parameters(parameter_file, values)

        # untrimmed, at the reset code
        middle, middle_start, middle_step = model_analysis.middle_ramp_inputs(
            corner.vref, MIDDLE_RAMP_HALF_WIDTH_LSB, RAMP_STEPS_PER_LSB)
        codes_path = model_blocks.run_model(parameter_file, middle, corner.folder, corner.vcm, name="model_untrimmed")
        untrimmed = model_analysis.read_codes(codes_path, middle.size)
        untrimmed_offset = model_analysis.middle_offset(untrimmed, middle_start, middle_step, corner.vref)

        # calibrated with the comparator's noise, then a tone at full scale, whose peaks the
        # converter's offset clips, and a ramp
        tone = model_analysis.tone_inputs(corner.vref, TONE_BIN, TONE_SAMPLES)
        ramp, start, step = model_analysis.ramp_inputs(corner.vref, RAMP_OVERRANGE_LSB, RAMP_STEPS_PER_LSB)
        codes_path = model_blocks.run_model(
            parameter_file, np.concatenate([tone, ramp]), corner.folder, corner.vcm, calibrate=True)
        codes = model_analysis.read_codes(codes_path, tone.size + ramp.size)
        trim_code = model_analysis.read_trim(corner.folder / "model_trim.txt")

        spectrum = model_analysis.tone_figures(codes[: tone.size], TONE_BIN)
        transfer = model_analysis.transfer_figures(codes[tone.size :], start, step, corner.vref)

        # Drift of a code found at room temperature, on transistors. It runs only at a corner that
        # is itself at room temperature, because its two extra block runs cost about 20 s each.
        room = model_blocks.DRIFT_TEMPERATURES["room"]
        drift_code = drift = None
        if math.isclose(corner.temperature, room, abs_tol=1e-6):
            runs = model_blocks.drift_runs(corner, values)
            drift_code, drift = model_analysis.trim_drift(
                {name: (run["offset"], model_blocks.trim_weights(run)) for name, run in runs.items()}, "room")
    except (model_blocks.BlockError, model_analysis.AnalysisError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    alpha = (values["alpha_p"] + values["alpha_n"]) / 2
    weights = model_blocks.weight_errors(values)
    print(f"tone: {TONE_BIN * SAMPLE_RATE / TONE_SAMPLES / 1e3:.2f} kHz, {TONE_SAMPLES} samples, {2 * corner.vref:.2f} Vpp differential, "
          f"after the calibration")
    print(f"largest spur at bin {spectrum['spur_bin']}")
    print(f"worst DNL {transfer['dnl_signed']:+.3f} LSB at code {transfer['dnl_code']}, "
          f"worst INL {transfer['inl_signed']:+.3f} LSB at code {transfer['inl_code']} (endpoint line, after the calibration)")
    print(f"sndr_db = {spectrum['sndr_db']:.3f}")
    print(f"enob_bits = {spectrum['enob_bits']:.3f}")
    print(f"spur_dbc = {spectrum['spur_dbc']:.2f}")
    print(f"offset_mv = {untrimmed_offset * 1000:.4f}")
    print(f"trim_code = {trim_code}")
    print(f"trimmed_offset_mv = {transfer['offset_mv']:.4f}")
    print(f"dnl_lsb = {transfer['dnl_lsb']:.3f}")
    print(f"inl_lsb = {transfer['inl_lsb']:.3f}")

    # drift, referred to the converter's input
    if drift is None:
        print(f"drift: not run at {corner.name}, whose {corner.temperature:g} C is not the calibration's {room:g} C")
    else:
        temperatures = model_blocks.DRIFT_TEMPERATURES
        print(f"drift from benches/trim_offset.sp at {corner.name}'s process and {corner.vdd:g} V on this run's seed at "
              + ", ".join(f"{temperature:g}" for temperature in temperatures.values())
              + f" C (the {corner.temperature:g} C run is the model's own): code {drift_code} from a noise-free search "
              f"at {temperatures['room']:g} C, and each run's trip point at that code from its offset and weights, over alpha")
        print(f"drift_code = {drift_code}")
        for name in temperatures:
            print(f"drift_{name}_mv = {drift[name] / alpha * 1000:.4f}")

    # block figures behind the parameters
    print(f"alpha = {alpha:.5f}")
    print(f"comparator_offset_mv = {values['offset'] * 1000:.4f}")
    print(f"comparator_noise_mv = {values['noise'] * 1000:.4f}")
    print(f"trim_step_mv = {values['trim_step_mv']:.4f}")
    print(f"trim_range_up_mv = {values['trim_range_up_mv']:.4f}")
    print(f"trim_range_down_mv = {values['trim_range_down_mv']:.4f}")
    print(f"injection_difference_mv = {(values['injection_p'] - values['injection_n']) * 1000:.6f}")
    print(f"parasitic_p_pf = {values['parasitic_p'] * 1e12:.4f}")
    print(f"parasitic_n_pf = {values['parasitic_n'] * 1e12:.4f}")
    print(f"weight_error_lsb = {max(np.abs(weights['p']).max(), np.abs(weights['n']).max()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
