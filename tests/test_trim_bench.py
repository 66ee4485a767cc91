import io
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import gen_offset_trim  # noqa: E402
import trim_bench  # noqa: E402

DECK = (ROOT / "benches" / "trim_offset.sp").read_text()


def test_held_code_replaces_the_middle():
    text = trim_bench.held_at(37, DECK)
    assert ".param code=37\n" in text
    assert ".param code=128" not in text
    # only the held code changes
    assert text.replace(".param code=37", ".param code=128") == DECK


@pytest.mark.parametrize("code", [-1, 256])
def test_code_outside_the_trim_fails(code):
    with pytest.raises(trim_bench.TrimError):
        trim_bench.held_at(code, DECK)


def test_deck_without_its_code_line_fails():
    with pytest.raises(trim_bench.TrimError):
        trim_bench.held_at(100, DECK.replace(".param code=128", ".param code=100"))


def test_committed_trim_is_the_generators():
    text = io.StringIO()
    gen_offset_trim.main(text)
    assert (ROOT / "spice" / "offset_trim.spice").read_text() == text.getvalue()
