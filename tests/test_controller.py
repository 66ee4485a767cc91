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

EXPECTED_CODES = [3, 1000, 0, 1023, 511, 512, 200, 700]
CLOCKS_PER_CONVERSION = 14
SAMPLED_CLOCK = 5
SAMPLE_CLOCK = 3
FIRST_TRIAL_CLOCK = 4
BITS = 10
RESET_RELEASE = 2.2 * 142.9e-9

# Columns of the deck's wrdata, each after its own time column
SIGNALS = ["clk", "track_top", "track", "strobe", "valid", "sampled", "code"]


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
    """Clock numbers of a signal's edges in one direction."""
    clock = clock_edges(waves)
    return [clock_index(clock, t) for t in crossings(waves[name], threshold(waves), rising)]


@pytest.fixture(scope="module")
def smoke(tmp_path_factory):
    return run_smoke(tmp_path_factory.mktemp("controller_smoke"), LIBRARY)


def test_codes(smoke):
    log, _ = smoke
    printed = {int(number): float(value) for number, value in re.findall(r"(?m)^code(\d+)\s*=\s*(\S+)", log)}
    assert [printed.get(n + 1) for n in range(len(EXPECTED_CODES))] == EXPECTED_CODES


def test_valid_once_per_conversion(smoke):
    _, waves = smoke
    rising = clock_edges(waves)
    valid_up = edge_clocks(waves, "valid", True)
    valid_down = edge_clocks(waves, "valid", False)

    assert len(valid_up) == len(EXPECTED_CODES)
    assert all(b - a == CLOCKS_PER_CONVERSION for a, b in zip(valid_up, valid_up[1:]))
    assert valid_down == [edge + 1 for edge in valid_up]

    # The first conversion is a whole one, from the edge at which the synchronised reset lets go
    release = next(n for n, t in enumerate(rising) if t > RESET_RELEASE)
    assert valid_up[0] == release + 1 + CLOCKS_PER_CONVERSION


def test_sampled_five_clocks_after_valid(smoke):
    _, waves = smoke
    clocks = len(clock_edges(waves))
    valid_up = edge_clocks(waves, "valid", True)
    sampled_up = edge_clocks(waves, "sampled", True)
    sampled_down = edge_clocks(waves, "sampled", False)

    first = valid_up[0] - CLOCKS_PER_CONVERSION + SAMPLED_CLOCK
    expected = [first] + [edge + SAMPLED_CLOCK for edge in valid_up if edge + SAMPLED_CLOCK < clocks]
    assert sampled_up == expected
    assert sampled_down == valid_up


def test_conversion_phases(smoke):
    _, waves = smoke
    rising = clock_edges(waves)
    falling = clock_edges(waves, rising=False)
    valid_up = edge_clocks(waves, "valid", True)
    starts = [valid_up[0] - CLOCKS_PER_CONVERSION] + valid_up[:-1]

    # track_top falls on a falling edge, track on the next rising edge
    top_down = crossings(waves["track_top"], threshold(waves), False)
    assert [clock_index(rising, t) for t in top_down][: len(starts)] == [n + SAMPLE_CLOCK for n in starts]
    assert all(clock_index(falling, t) >= 0 and t - falling[clock_index(falling, t)] < 1e-9 for t in top_down)
    track_down = edge_clocks(waves, "track", False)
    assert track_down[: len(starts)] == [n + FIRST_TRIAL_CLOCK for n in starts]

    # One strobe a bit
    strobes = edge_clocks(waves, "strobe", True)
    for start, end in zip(starts, valid_up):
        assert len([n for n in strobes if start <= n < end]) == BITS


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
