"""Figures of a flow run of sar_ctrl, read from the flow's reports and the corner timing logs."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

RUN = Path("sky130hd") / "sar_ctrl" / "base"
CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def drc_markers(text):
    """Markers left in the detailed router's DRC report; a clean route leaves it empty."""
    count = len(re.findall(r"(?m)^\s*violation type:", text))
    if count == 0 and text.strip():
        raise ReportError("the DRC report holds text but no markers")
    return count


def antenna_violations(log):
    """Nets that check_antennas finds in violation."""
    found = re.findall(r"(?m)\[INFO ANT-0002\] Found (\d+) net violations", log)
    if len(found) != 1:
        raise ReportError(f"expected one antenna count, found {len(found)}")
    return int(found[0])


def worst_slacks(log):
    """Worst setup and hold slack in ns from report_worst_slack."""
    slacks = []
    for side in ("max", "min"):
        found = re.findall(rf"(?m)^worst slack {side} (\S+)\s*$", log)
        if len(found) != 1:
            raise ReportError(f"expected one worst {side} slack, found {len(found)}")
        try:
            slack = float(found[0])
        except ValueError:
            raise ReportError(f"worst {side} slack reads {found[0]!r}") from None
        if not math.isfinite(slack):
            raise ReportError(f"worst {side} slack is {found[0]}: no constrained path")
        slacks.append(slack)
    return tuple(slacks)


def areas(metrics):
    """Standard-cell area (fillers aside) and core area in um^2 from the final metrics."""
    values = []
    for key in ("finish__design__instance__area__stdcell", "finish__design__core__area"):
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or not value > 0:
            raise ReportError(f"metric {key} is {value!r}")
        values.append(float(value))
    if values[0] > values[1]:
        raise ReportError(f"cell area {values[0]} exceeds core area {values[1]}")
    return tuple(values)


def power_uw(text, corner="typical"):
    """Total power in uW of one corner in the final report's report_power."""
    sections = re.split(r"(?m)^Corner: (\S+)\s*$", text)
    tables = [table for name, table in zip(sections[1::2], sections[2::2]) if name == corner]
    if len(tables) != 1:
        raise ReportError(f"expected one power table for corner {corner}, found {len(tables)}")
    total = re.search(r"(?m)^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%", tables[0])
    if not total:
        raise ReportError(f"no total in the power table for corner {corner}")
    watts = [float(word) for word in total.groups()]
    if not watts[3] > 0 or not math.isclose(sum(watts[:3]), watts[3], rel_tol=0.02, abs_tol=1e-8):
        raise ReportError(f"power table total {total[0]!r} doesn't add up")
    return watts[3] * 1e6


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def figures(folder):
    """Every figure of a run folder, by name."""
    folder = Path(folder)
    reports = folder / "reports" / RUN
    logs = folder / "logs" / RUN
    timing = {corner: read(folder / f"timing_{corner}.log") for corner in CORNERS}

    result = {"violations": drc_markers(read(reports / "5_route_drc.rpt")) + antenna_violations(timing["slow"])}
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"], result[f"hold_slack_{corner}_ns"] = worst_slacks(timing[corner])
    try:
        metrics = json.loads(read(logs / "6_report.json"))
    except json.JSONDecodeError as error:
        raise ReportError(f"6_report.json: {error}") from None
    result["area_um2"], result["core_area_um2"] = areas(metrics)
    result["power_uw"] = power_uw(read(reports / "6_finish.rpt"))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the flow's WORK_HOME")
    args = parser.parse_args(argv)
    try:
        found = figures(args.folder)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print(f"violations = {found['violations']}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {found[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {found[f'hold_slack_{corner}_ns']:.4f}")
    print(f"area_um2 = {found['area_um2']:.2f}")
    print(f"core_area_um2 = {found['core_area_um2']:.2f}")
    print(f"power_uw = {found['power_uw']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
