"""Figures of the controller's flow run, read from report snippets in tests/cases/flow."""

import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import flow_report  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"
PLACES = {
    "5_route_drc.rpt": Path("reports") / flow_report.RUN,
    "6_finish.rpt": Path("reports") / flow_report.RUN,
    "6_report.json": Path("logs") / flow_report.RUN,
    "timing_slow.log": Path("."),
    "timing_fast.log": Path("."),
}

EXPECTED = {
    "violations": 5,
    "setup_slack_slow_ns": 1.3238,
    "hold_slack_slow_ns": 0.4358,
    "setup_slack_fast_ns": 2.2838,
    "hold_slack_fast_ns": 0.1418,
    "area_um2": 1491.43,
    "core_area_um2": 3052.93,
    "power_uw": 17.5,
}


def case(name):
    return (CASES / name).read_text()


@pytest.fixture
def run_folder(tmp_path):
    """A run folder laid out as the flow leaves it, from the snippets."""
    for name, place in PLACES.items():
        (tmp_path / place).mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, tmp_path / place / name)
    return tmp_path


def test_known_figures(run_folder):
    assert flow_report.figures(run_folder) == pytest.approx(EXPECTED)


def test_printed_figures(run_folder, capsys):
    assert flow_report.main([str(run_folder)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == list(EXPECTED)
    assert {name: float(value) for name, value in printed.items()} == pytest.approx(EXPECTED)


@pytest.mark.parametrize("name", list(PLACES))
def test_missing_report_fails(run_folder, name, capsys):
    (run_folder / PLACES[name] / name).unlink()
    with pytest.raises(flow_report.ReportError, match=name):
        flow_report.figures(run_folder)
    assert flow_report.main([str(run_folder)]) == 1
    assert capsys.readouterr().out == ""


# Router DRC markers
def test_drc_markers():
    assert flow_report.drc_markers(case("5_route_drc.rpt")) == 3
    assert flow_report.drc_markers("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(flow_report.ReportError):
        flow_report.drc_markers("[ERROR DRT-0073] No access point for _041_/A.\n")


# Antennas
def test_antenna_nets():
    assert flow_report.antenna_violations(case("timing_slow.log")) == 2


@pytest.mark.parametrize("log", ["", "[INFO ANT-0002] Found 2 net violations.\n" * 2, "[INFO ANT-0002] Found some net violations.\n"])
def test_missing_or_doubled_antenna_count_fails(log):
    with pytest.raises(flow_report.ReportError):
        flow_report.antenna_violations(log)


# Slacks
def test_slacks_by_label_in_either_order():
    assert flow_report.worst_slacks(case("timing_slow.log")) == (1.3238, 0.4358)
    assert flow_report.worst_slacks(case("timing_fast.log")) == (2.2838, 0.1418)


def test_negative_slack():
    assert flow_report.worst_slacks("worst slack max -0.0312\nworst slack min 0.0875\n") == (-0.0312, 0.0875)


@pytest.mark.parametrize(
    "log",
    [
        "worst slack max 1.3238\n",
        "worst slack min 0.4358\n",
        "worst slack max INF\nworst slack min 0.4358\n",
        "worst slack max 1.3.2\nworst slack min 0.4358\n",
        "worst slack max 1.3238\nworst slack max 1.0\nworst slack min 0.4358\n",
    ],
    ids=["no hold", "no setup", "unconstrained", "garbled", "doubled"],
)
def test_bad_slack_fails(log):
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slacks(log)


# Area
def test_areas():
    assert flow_report.areas(json.loads(case("6_report.json"))) == (1491.43, 3052.93)


@pytest.mark.parametrize(
    "change",
    [
        {"finish__design__instance__area__stdcell": None},
        {"finish__design__core__area": "3052.93"},
        {"finish__design__instance__area__stdcell": 0},
        {"finish__design__instance__area__stdcell": 3100.0},
    ],
    ids=["missing", "text", "zero", "over the core"],
)
def test_bad_area_fails(change):
    metrics = json.loads(case("6_report.json"))
    for key, value in change.items():
        if value is None:
            del metrics[key]
        else:
            metrics[key] = value
    with pytest.raises(flow_report.ReportError):
        flow_report.areas(metrics)


# Power
def test_typical_power_wherever_its_table_stands():
    text = case("6_finish.rpt")
    assert flow_report.power_uw(text) == pytest.approx(17.5)
    assert flow_report.power_uw(text, "slow") == pytest.approx(14.7)
    assert flow_report.power_uw(text, "fast") == pytest.approx(20.2)

    head, typical = text.split("Corner: typical")
    reordered = head.replace("Corner: slow", "Corner: typical" + typical + "Corner: slow")
    assert flow_report.power_uw(reordered) == pytest.approx(17.5)


def test_bad_power_table_fails():
    text = case("6_finish.rpt")
    with pytest.raises(flow_report.ReportError):
        flow_report.power_uw(text.replace("Corner: typical", "Corner: tt"))
    with pytest.raises(flow_report.ReportError):
        flow_report.power_uw(text.replace("1.75e-05 100.0%", "3.50e-05 100.0%"))
    with pytest.raises(flow_report.ReportError):
        flow_report.power_uw(text.replace("1.75e-05 100.0%", "nan 100.0%"))
