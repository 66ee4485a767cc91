#!/usr/bin/env python3
"""Real-number model at one corner and sample: SNDR of a full-scale tone, and its transfer."""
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


def main():
    try:
        corner = model_blocks.corner_from_environment()
        values = model_blocks.parameters(corner)
        parameter_file = corner.folder / "model.params"
        model_blocks.write_parameters(parameter_file, values)

        # tone at full scale; the converter's offset clips its peaks
        tone = model_analysis.tone_inputs(corner.vref, TONE_BIN, TONE_SAMPLES)
        ramp, start, step = model_analysis.ramp_inputs(corner.vref, RAMP_OVERRANGE_LSB, RAMP_STEPS_PER_LSB)
        codes_path = model_blocks.run_model(parameter_file, np.concatenate([tone, ramp]), corner.folder, corner.vcm)
        codes = model_analysis.read_codes(codes_path, tone.size + ramp.size)

        spectrum = model_analysis.tone_figures(codes[: tone.size], TONE_BIN)
        transfer = model_analysis.transfer_figures(codes[tone.size :], start, step, corner.vref)
    except (model_blocks.BlockError, model_analysis.AnalysisError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    alpha = (values["alpha_p"] + values["alpha_n"]) / 2
    weights = model_blocks.weight_errors(values)
    print(f"tone: {TONE_BIN * SAMPLE_RATE / TONE_SAMPLES / 1e3:.2f} kHz, {TONE_SAMPLES} samples, {2 * corner.vref:.2f} Vpp differential")
    print(f"largest spur at bin {spectrum['spur_bin']}")
    print(f"worst DNL {transfer['dnl_signed']:+.3f} LSB at code {transfer['dnl_code']}, "
          f"worst INL {transfer['inl_signed']:+.3f} LSB at code {transfer['inl_code']} (endpoint line)")
    print(f"sndr_db = {spectrum['sndr_db']:.3f}")
    print(f"enob_bits = {spectrum['enob_bits']:.3f}")
    print(f"spur_dbc = {spectrum['spur_dbc']:.2f}")
    print(f"offset_mv = {transfer['offset_mv']:.4f}")
    print(f"dnl_lsb = {transfer['dnl_lsb']:.3f}")
    print(f"inl_lsb = {transfer['inl_lsb']:.3f}")

    # block figures behind the parameters
    print(f"alpha = {alpha:.5f}")
    print(f"comparator_offset_mv = {values['offset'] * 1000:.4f}")
    print(f"comparator_noise_mv = {values['noise'] * 1000:.4f}")
    print(f"injection_difference_mv = {(values['injection_p'] - values['injection_n']) * 1000:.6f}")
    print(f"parasitic_p_pf = {values['parasitic_p'] * 1e12:.4f}")
    print(f"parasitic_n_pf = {values['parasitic_n'] * 1e12:.4f}")
    print(f"weight_error_lsb = {max(np.abs(weights['p']).max(), np.abs(weights['n']).max()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
