"""sar_ctrl through d_cosim in ngspice, against an ideal array and comparator."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "controller_smoke.sp"
LIBRARY = ROOT / "build" / "cosim" / "sar_ctrl_cosim.so"
LIBRARY_IN_DECK = "$ROOT/build/cosim/sar_ctrl_cosim.so"

EXPECTED_CODES = [3, 1000, 0, 1023, 511, 512, 200, 700, 700]
CLOCKS_PER_CONVERSION = 14
SAMPLED_CLOCK = 5
SAMPLE_CLOCK = 3
FIRST_TRIAL_CLOCK = 4
BITS = 10
PERIOD = 142.9e-9
RESET_RELEASE = 2.2 * PERIOD

# Calibration: cal rises in clock 6 of the eighth conversion, and the ninth follows the search
CONVERSIONS_BEFORE_CALIBRATION = 8
CAL_CLOCK = 6
TRIM_BITS = 8
STROBES = 5
CLOCKS_PER_TRIM_BIT = 1 + STROBES
CALIBRATION_CLOCKS = TRIM_BITS * CLOCKS_PER_TRIM_BIT
TRIM_MIDDLE = 128
# the deck's comparator: trip point in volts at the middle code, and its fall a code
TRIP_AT_MIDDLE = -0.53e-3
TRIM_STEP = 20e-6

# Columns of the deck's wrdata, each after its own time column
SIGNALS = ["clk", "track_top", "track", "strobe", "valid", "sampled", "code", "cal", "calibrated", "trim"]


def inline(path, root, library):
    """The deck with $ROOT filled in and the project's includes read in, as signoff does."""
    lines = []
    text = path.read_text().replace(LIBRARY_IN_DECK, str(library)).replace("$ROOT", str(root))
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match and match[1].startswith(str(root)):
            lines += inline(Path(match[1]), root, library)
        else:
            lines.append(line)
    return lines


def run_smoke(folder, library):
    """Run the deck in folder; return its log and waveforms, or fail on any sign of a bad run."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    assert library.is_file(), f"{library} is missing: build it with `make cosim`"

    deck = folder / DECK.name
    deck.write_text("\n".join(inline(DECK, ROOT, library)) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)

    assert result.returncode == 0, f"ngspice exited with {result.returncode}:\n{log[-2000:]}"
    trouble = [line for line in log.splitlines() if re.search(r"(?i)error|cannot open|failed", line)]
    assert not trouble, "ngspice reported:\n" + "\n".join(trouble[:10])

    rows = [[float(word) for word in line.split()] for line in (folder / "controller_smoke.txt").read_text().splitlines()]
    assert rows, "the run wrote no waveforms"
    waves = {name: [(row[2 * i], row[2 * i + 1]) for row in rows] for i, name in enumerate(SIGNALS)}
    return log, waves


def crossings(wave, level, rising):
    """Times at which a waveform crosses level in one direction, interpolated."""
    times = []
    for (t0, v0), (t1, v1) in zip(wave, wave[1:]):
        if (v0 < level <= v1) if rising else (v0 >= level > v1):
            times.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return times


def clock_index(edges, time):
    """Number of the last clock edge at or before time (the first edge is 0)."""
    return sum(1 for edge in edges if edge <= time) - 1


def threshold(waves):
    return max(v for _, v in waves["clk"]) / 2


def clock_edges(waves, rising=True):
    return crossings(waves["clk"], threshold(waves), rising)


def edge_clocks(waves, name, rising):
    """Clock numbers of a signal's edges in one direction, from the first clock edge on."""
    clock = clock_edges(waves)
    numbers = [clock_index(clock, t) for t in crossings(waves[name], threshold(waves), rising)]
    return [n for n in numbers if n >= 0]


def schedule(waves):
    """First clocks of the conversions and of the calibration.

    The first conversion is a whole one, from the edge at which the synchronised reset lets go.
    """
    rising = clock_edges(waves)
    release = next(n for n, t in enumerate(rising) if t > RESET_RELEASE)
    starts = [release + 1 + n * CLOCKS_PER_CONVERSION for n in range(CONVERSIONS_BEFORE_CALIBRATION)]
    calibration = starts[-1] + CLOCKS_PER_CONVERSION
    return starts + [calibration + CALIBRATION_CLOCKS], calibration


def level_in_clock(waves, name, clock):
    """A signal's value a quarter period after a rising clock edge."""
    time = clock_edges(waves)[clock] + PERIOD / 4
    return next(v for t, v in waves[name] if t >= time)


def reference_trials():
    """Trim code on the outputs during each trim bit's clocks, then the code found."""
    code = 0
    trials = []
    for bit in reversed(range(TRIM_BITS)):
        code |= 1 << bit
        trials.append(code)
        # comp is 1, and the bit is cleared, where the trip point is below zero
        if TRIP_AT_MIDDLE - TRIM_STEP * (code - TRIM_MIDDLE) < 0:
            code &= ~(1 << bit)
    return trials, code


@pytest.fixture(scope="module")
def smoke(tmp_path_factory):
    return run_smoke(tmp_path_factory.mktemp("controller_smoke"), LIBRARY)


def test_codes(smoke):
    log, _ = smoke
    printed = {int(number): float(value) for number, value in re.findall(r"(?m)^code(\d+)\s*=\s*(\S+)", log)}
    assert [printed.get(n + 1) for n in range(len(EXPECTED_CODES))] == EXPECTED_CODES


def test_valid_once_per_conversion(smoke):
    _, waves = smoke
    starts, _ = schedule(waves)
    valid_up = edge_clocks(waves, "valid", True)
    valid_down = edge_clocks(waves, "valid", False)

    assert valid_up == [start + CLOCKS_PER_CONVERSION for start in starts]
    assert valid_down == [edge + 1 for edge in valid_up]


def test_sampled_five_clocks_into_each_conversion(smoke):
    _, waves = smoke
    starts, _ = schedule(waves)
    sampled_up = edge_clocks(waves, "sampled", True)
    sampled_down = edge_clocks(waves, "sampled", False)

    assert sampled_up == [start + SAMPLED_CLOCK for start in starts]
    assert sampled_down == edge_clocks(waves, "valid", True)


def test_conversion_phases(smoke):
    _, waves = smoke
    starts, calibration = schedule(waves)
    falling = clock_edges(waves, rising=False)

    # track_top falls on a falling edge, track on the next rising edge
    top_down = crossings(waves["track_top"], threshold(waves), False)
    assert edge_clocks(waves, "track_top", False) == [start + SAMPLE_CLOCK for start in starts]
    assert all(min(abs(t - edge) for edge in falling) < 1e-9 for t in top_down)
    assert edge_clocks(waves, "track", False) == [start + FIRST_TRIAL_CLOCK for start in starts]

    # track stays low from the last conversion into the whole calibration
    ends = [start + CLOCKS_PER_CONVERSION for start in starts]
    held = [end for end in ends if end != calibration] + [calibration + CALIBRATION_CLOCKS]
    assert edge_clocks(waves, "track", True) == sorted(held)
    assert edge_clocks(waves, "track_top", True) == ends

    # One strobe a bit, on clocks 4 to 13, and five a trim bit after its settling clock
    strobes = [start + clock for start in starts for clock in range(FIRST_TRIAL_CLOCK, CLOCKS_PER_CONVERSION)]
    strobes += [
        calibration + bit * CLOCKS_PER_TRIM_BIT + clock for bit in range(TRIM_BITS) for clock in range(1, 1 + STROBES)
    ]
    assert edge_clocks(waves, "strobe", True) == sorted(strobes)


def test_calibration(smoke):
    _, waves = smoke
    starts, calibration = schedule(waves)
    done = calibration + CALIBRATION_CLOCKS
    trials, found = reference_trials()

    assert edge_clocks(waves, "cal", True) == [starts[CONVERSIONS_BEFORE_CALIBRATION - 1] + CAL_CLOCK]
    assert edge_clocks(waves, "calibrated", True) == [done]
    assert edge_clocks(waves, "calibrated", False) == []

    # The middle code until the search, each trial for its bit's clocks, then the code found, to
    # the last whole clock of the run. The code is off the middle and not its own bit reversal, so
    # that a trim bus in the wrong order shows.
    assert found != TRIM_MIDDLE and found != int(f"{found:08b}"[::-1], 2)
    expected = [TRIM_MIDDLE] * calibration
    expected += [trial for trial in trials for _ in range(CLOCKS_PER_TRIM_BIT)]
    expected += [found] * (len(clock_edges(waves)) - 1 - done)
    assert [round(level_in_clock(waves, "trim", clock)) for clock in range(len(expected))] == expected

    # Plates held off the inputs with the top plates on VCM, and data held
    for clock in range(calibration, done):
        assert level_in_clock(waves, "track", clock) < threshold(waves)
        assert level_in_clock(waves, "track_top", clock) > threshold(waves)
        assert round(level_in_clock(waves, "code", clock)) == EXPECTED_CODES[CONVERSIONS_BEFORE_CALIBRATION - 1]


def test_reset_and_output_timing(smoke):
    _, waves = smoke
    half = threshold(waves)
    rising = clock_edges(waves)

    # Tracking with strobe low while reset holds
    held = [(t, i) for i, (t, _) in enumerate(waves["clk"]) if 1e-9 < t < RESET_RELEASE]
    for name, level in (("track", True), ("track_top", True), ("strobe", False), ("valid", False)):
        assert all((waves[name][i][1] > half) == level for _, i in held), name

    # About 0.3 ns from the clock's edge to an output's
    # The input bridge sees a crossing only at the next time point, up to 0.4 ns later in this
    # coarse run, so the bound is loose.
    for t in crossings(waves["valid"], half, True):
        assert 0.25e-9 < t - rising[clock_index(rising, t)] < 0.75e-9


@pytest.mark.parametrize("content", [None, "not a shared library\n"], ids=["missing", "broken"])
def test_bad_library_fails(tmp_path, content):
    library = tmp_path / "sar_ctrl_cosim.so"
    if content is not None:
        library.write_text(content)
    with pytest.raises(AssertionError):
        run_smoke(tmp_path, library)
