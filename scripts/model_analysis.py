"""Figures of the real-number model from its codes: a coherent tone's spectrum and a ramp's transfer."""
from pathlib import Path

import numpy as np

BITS = 10
CODES = 2**BITS

# transitions around mid-scale that the offset averages, symmetric about code 512
OFFSET_HALF_WIDTH = 32

# fewest ramp samples a code on average, for a DNL resolution of 1/4 LSB
RAMP_DENSITY = 4

TRIM_BITS = 8
TRIM_MIDDLE = 128


class AnalysisError(Exception):
    pass


def read_trim(path):
    """The one trim code, 0 to 255, that a calibration wrote."""
    try:
        words = Path(path).read_text().split()
    except OSError as error:
        raise AnalysisError(f"cannot read the trim code: {error}") from error
    if len(words) != 1 or not words[0].isdigit():
        raise AnalysisError(f"{path}: {words!r} is not one trim code")
    code = int(words[0])
    if code >= 2**TRIM_BITS:
        raise AnalysisError(f"{path}: trim code {code} outside 0 to {2**TRIM_BITS - 1}")
    return code


def read_codes(path, count):
    """Exactly count codes, one a line, each 0 to 1023."""
    try:
        words = Path(path).read_text().split()
    except OSError as error:
        raise AnalysisError(f"cannot read codes: {error}") from error
    if len(words) != count:
        raise AnalysisError(f"{path}: {len(words)} codes for {count} inputs")
    try:
        codes = np.array([int(word) for word in words])
    except ValueError as error:
        raise AnalysisError(f"{path}: unreadable code ({error})") from error
    if codes.min() < 0 or codes.max() >= CODES:
        raise AnalysisError(f"{path}: code outside 0 to {CODES - 1}")
    return codes


def ideal_codes(differential, vref):
    """The ideal transfer: code D from (D - 512) to (D - 511) LSB, clipped to the range."""
    lsb = 2 * vref / CODES
    return np.clip(np.floor(np.asarray(differential) / lsb + CODES // 2), 0, CODES - 1).astype(int)


# Tone

def tone_inputs(amplitude, carrier_bin, count):
    """A coherent sine: carrier_bin whole periods in count samples."""
    if not 0 < carrier_bin < count // 2 or np.gcd(carrier_bin, count) != 1:
        raise AnalysisError(f"bin {carrier_bin} of {count} is not a coherent carrier")
    return amplitude * np.sin(2 * np.pi * carrier_bin * np.arange(count) / count)


def power_spectrum(codes):
    """One-sided power a bin, DC at bin 0."""
    codes = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(codes)) ** 2
    if codes.size % 2 == 0:
        power[1:-1] *= 2
    else:
        power[1:] *= 2
    return power


def tone_figures(codes, carrier_bin):
    """SNDR, ENOB and the largest spur against the carrier, with no window and DC left out."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size < 64:
        raise AnalysisError(f"{codes.size} codes are too few for a spectrum")
    if not 0 < carrier_bin < codes.size // 2:
        raise AnalysisError(f"carrier bin {carrier_bin} outside 1 to {codes.size // 2 - 1}")
    power = power_spectrum(codes)
    carrier = power[carrier_bin]
    rest = np.delete(power, [0, carrier_bin])
    if carrier <= 0 or rest.sum() <= 0:
        raise AnalysisError("no carrier, or a carrier with no error at all")
    sndr = 10 * np.log10(carrier / rest.sum())
    spur = np.argmax(rest)
    spur_bin = spur + 1 if spur + 1 < carrier_bin else spur + 2
    return {
        "sndr_db": sndr,
        "enob_bits": (sndr - 1.76) / 6.02,
        # negative: below the carrier
        "spur_dbc": 10 * np.log10(rest[spur] / carrier),
        "spur_bin": spur_bin,
    }


# Transfer

def ramp_inputs(vref, overrange_lsb, steps_per_lsb):
    """A linear ramp past both ends of the range, half a step off the ideal transitions."""
    lsb = 2 * vref / CODES
    count = (CODES + 2 * overrange_lsb) * steps_per_lsb
    step = lsb / steps_per_lsb
    start = -vref - overrange_lsb * lsb + step / 2
    return start + step * np.arange(count), start, step


def middle_ramp_inputs(vref, half_width_lsb, steps_per_lsb):
    """A linear ramp from -half_width_lsb to +half_width_lsb, half a step off the ideal transitions."""
    lsb = 2 * vref / CODES
    step = lsb / steps_per_lsb
    start = -half_width_lsb * lsb + step / 2
    return start + step * np.arange(2 * half_width_lsb * steps_per_lsb), start, step


def middle_offset(codes, start, step, vref):
    """Mean shift of the transitions into codes 480 to 544 from their ideal inputs, in volts.

    The ramp may stop short of the range's ends, but must start below the first of those
    transitions and end above the last.
    """
    codes = np.asarray(codes)
    first, last = CODES // 2 - OFFSET_HALF_WIDTH, CODES // 2 + OFFSET_HALF_WIDTH
    if codes.size == 0 or codes[0] >= first or codes[-1] < last:
        raise AnalysisError(f"the ramp does not span the transitions into codes {first} to {last}")
    code = np.arange(first, last + 1)
    edges = edges_of(codes, start, step, code)
    return np.mean(edges - (code - CODES // 2) * 2 * vref / CODES)


def transitions(codes, start, step):
    """Input at which each code 1 to 1023 begins, from a linear ramp's histogram."""
    codes = np.asarray(codes)
    if codes.size < RAMP_DENSITY * CODES:
        raise AnalysisError(f"{codes.size} ramp samples, under {RAMP_DENSITY} a code")
    counts = np.bincount(codes, minlength=CODES)
    if counts.size != CODES or counts[0] == 0 or counts[-1] == 0:
        raise AnalysisError("the ramp does not reach both ends of the range")
    return edges_of(codes, start, step, np.arange(1, CODES))


def edges_of(codes, start, step, code):
    """Input at which each of the given codes begins, from a linear ramp's samples below it."""
    below = np.searchsorted(np.sort(codes), code)
    # each sample stands for the step around it
    return start + (below - 0.5) * step


def transfer_figures(codes, start, step, vref):
    """Worst DNL and INL against the endpoint line, and the offset of the middle transitions."""
    edges = transitions(codes, start, step)
    code = np.arange(1, CODES)

    width = (edges[-1] - edges[0]) / (CODES - 2)
    dnl = np.diff(edges) / width - 1
    inl = (edges - edges[0]) / width - (code - 1)

    offset = middle_offset(codes, start, step, vref)

    worst_dnl = np.argmax(np.abs(dnl))
    worst_inl = np.argmax(np.abs(inl))
    return {
        "dnl_lsb": abs(dnl[worst_dnl]),
        "inl_lsb": abs(inl[worst_inl]),
        "offset_mv": offset * 1000,
        # codes 1 to 1022 for DNL, transitions into codes 1 to 1023 for INL
        "dnl_code": int(worst_dnl + 1),
        "inl_code": int(worst_inl + 1),
        "dnl_signed": dnl[worst_dnl],
        "inl_signed": inl[worst_inl],
        "dnl": dnl,
        "inl": inl,
    }


# Offset trim

def trim_trip(code, offset, weights):
    """Trip point at a trim code: the middle code's, less the weight of each bit set above it."""
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (TRIM_BITS,) or not np.all(np.isfinite(weights)) or not np.isfinite(offset):
        raise AnalysisError(f"trim weights {weights!r} or offset {offset!r} unusable")
    if not 0 <= code < 2**TRIM_BITS:
        raise AnalysisError(f"trim code {code} outside 0 to {2**TRIM_BITS - 1}")
    bit = np.arange(TRIM_BITS)
    return offset - np.dot((code >> bit & 1) - (TRIM_MIDDLE >> bit & 1), weights)


def trim_search(offset, weights):
    """The calibration's code without noise: from the MSB, a bit stays while the trip point is still above zero."""
    code = 0
    for bit in range(TRIM_BITS - 1, -1, -1):
        trial = code | 1 << bit
        if trim_trip(trial, offset, weights) > 0:
            code = trial
    return code


def trim_drift(runs, calibration):
    """The code found without noise on the calibration run, and each run's trip point at that code.

    runs maps a name to its offset and weights.
    """
    code = trim_search(*runs[calibration])
    return code, {name: trim_trip(code, offset, weights) for name, (offset, weights) in runs.items()}
