import json
import math
import re
import sys
from pathlib import Path

from .post import report

CORNERS = ("slow", "cold", "fast")
SLOW_CORNERS = ("slow", "cold")
CHECKS = ("setup", "hold")
REPORTS = Path("reports/sky130hd/encoder/base")
LOGS = Path("logs/sky130hd/encoder/base")

TIMING_LINE = re.compile(r"^(?P<check>\w+) (?P<corner>\w+) (?P<value>\S+)$")
# OpenSTA gives a corner with no constrained path a slack near 1e30 s, which must not read as a pass.
UNCONSTRAINED_NS = 1e6

DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
DRC_METRIC = "detailedroute__route__drc_errors"
ANTENNA_METRIC = "detailedroute__antenna__violating__pins"


class FlowError(Exception):
    pass


# TIMING
def read_timing(path):
    """Values of a timing report written by flow/timing.tcl, keyed by (check, corner)."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no timing report")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = TIMING_LINE.match(line.strip())
        if not match:
            raise FlowError(f"{path}:{number}: unreadable line '{line}'")
        try:
            value = float(match["value"])
        except ValueError:
            raise FlowError(f"{path}:{number}: '{match['value']}' is not a number") from None
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
            raise FlowError(f"{path}:{number}: {match['check']} at {match['corner']} is {value}, no constrained path")
        key = (match["check"], match["corner"])
        if key in values:
            raise FlowError(f"{path}:{number}: {match['check']} at {match['corner']} is given twice")
        values[key] = value
    return values


def worst_slacks(values):
    """Least setup and hold slack over the corners, each of which must be present."""
    worst = {}
    for check in CHECKS:
        missing = [corner for corner in CORNERS if (check, corner) not in values]
        if missing:
            raise FlowError(f"no {check} slack at {', '.join(missing)}")
        worst[check] = min(values[(check, corner)] for corner in CORNERS)
    return worst


def select_clock_to_output(values):
    """Latest routed clock-to-select delay over the slow corners, each of which must be present."""
    missing = [corner for corner in SLOW_CORNERS if ("select_clock_to_output", corner) not in values]
    if missing:
        raise FlowError(f"no select clock-to-output delay at {', '.join(missing)}")
    return max(values[("select_clock_to_output", corner)] for corner in SLOW_CORNERS)


# ROUTING
def routing_violations(report, metrics):
    """Routing DRC and antenna violations after the detailed router's last pass.

    Each count comes from the router's metrics. The DRC report must list as many violations as the
    metric counts, so that a report from another run or a renamed metric can't pass for a clean one.
    """
    report, metrics = Path(report), Path(metrics)
    if not report.is_file():
        raise FlowError(f"{report}: no routing DRC report")
    if not metrics.is_file():
        raise FlowError(f"{metrics}: no routing metrics")
    try:
        values = json.loads(metrics.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{metrics}: {error}") from None
    counts = []
    for key in (DRC_METRIC, ANTENNA_METRIC):
        value = values.get(key) if isinstance(values, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"{metrics}: {key} is {value!r}, not a count")
        counts.append(value)
    listed = len(DRC_ENTRY.findall(report.read_text()))
    if listed != counts[0]:
        raise FlowError(f"{report} lists {listed} violations where {metrics} counts {counts[0]}")
    return counts[0] + counts[1]


# FIGURES
def figures(work):
    work = Path(work)
    timing = read_timing(work / "timing.txt")
    worst = worst_slacks(timing)
    try:
        select_delay = select_clock_to_output(timing)
    except FlowError as error:
        raise FlowError(f"{work / 'timing.txt'}: {error}") from None
    violations = routing_violations(work / REPORTS / "5_route_drc.rpt", work / LOGS / "5_2_route.json")
    return {
        "setup_slack_ns": worst["setup"],
        "hold_slack_ns": worst["hold"],
        "violations": violations,
        "select_clock_to_output_ns": select_delay,
    }


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m arnstage.flow WORK", file=sys.stderr)
        return 2
    return report(lambda: figures(argv[0]), FlowError)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
