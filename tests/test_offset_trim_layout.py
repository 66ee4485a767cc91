import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import offset_trim  # noqa: E402

UPPER = [f"segment{k}" for k in range(1, 8)] + ["bit4", "bit3"]


def rows():
    trim = offset_trim.Trim()
    return {row: trim.net(row) for row in range(offset_trim.ROWS)}


def test_units_a_node_and_a_dummy_at_each_end():
    nets = rows()
    counts = Counter(node for node, _ in nets.values())
    expected = {**{f"segment{k}": 4 for k in range(1, 8)}, "bit4": 2, "bit3": 1, "bit2": 2, "bit1": 4,
                "bit0": 8, "half": 8, None: 2}
    assert counts == expected
    assert nets[0][0] is None and nets[offset_trim.ROWS - 1][0] is None


def test_upper_bits_on_one_centroid():
    nets = rows()
    for node in UPPER:
        places = [row for row, (each, _) in nets.items() if each == node]
        assert sum(places) / len(places) == offset_trim.CENTRE, node


def test_chains_run_up_through_neighbouring_rows():
    nets = rows()
    for node, (first, count) in offset_trim.CHAINS.items():
        assert [nets[first + k] for k in range(count)] == [(node, (k, count)) for k in range(count)]
