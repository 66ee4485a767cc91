import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import preamp  # noqa: E402

ISLANDS = preamp.FINGERS + 2


def pair_places():
    cell = preamp.Preamp()
    places = {}
    for row in (1, -1):
        for island in range(ISLANDS):
            places.setdefault(cell.device(row, island), []).append((island, row))
    return places


def test_each_device_has_its_fingers_and_each_row_its_dummies():
    places = pair_places()
    assert len(places["xmp"]) == len(places["xmn"]) == preamp.FINGERS
    assert sorted(places[None]) == [(0, -1), (0, 1), (ISLANDS - 1, -1), (ISLANDS - 1, 1)]


def test_pair_on_one_centroid():
    places = pair_places()
    for device in ("xmp", "xmn"):
        islands, rows = zip(*places[device])
        assert sum(islands) / preamp.FINGERS == (ISLANDS - 1) / 2
        assert sum(rows) == 0


def test_both_rows_hold_both_devices_equally():
    places = pair_places()
    for row in (1, -1):
        counts = [sum(1 for _, each in places[device] if each == row) for device in ("xmp", "xmn")]
        assert counts == [preamp.FINGERS // 2, preamp.FINGERS // 2]


def segment_y(row):
    return (abs(row) - 0.5) * (1 if row > 0 else -1)


def test_loads_on_one_centroid_with_a_dummy_at_each_end():
    rows = preamp.LOAD_ROWS
    assert rows[max(rows)] == rows[min(rows)] == "d"
    for load in ("p", "n"):
        assert sorted(preamp.CHAIN[load]) == sorted(row for row, net in rows.items() if net == load)
        assert sum(segment_y(row) for row in preamp.CHAIN[load]) == 0
