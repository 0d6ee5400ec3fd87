import json
import shutil
import subprocess
import sys

import pytest

from arnstage import flow
from conftest import CASES, ROOT


def timing_file(folder, lines):
    path = folder / "timing.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def work_folder(folder, timing="flow_timing.txt", report="flow_route_drc.rpt", metrics="flow_route.json"):
    """A flow folder laid out as flow/run.sh leaves it, from the cases named."""
    (folder / flow.REPORTS).mkdir(parents=True)
    (folder / flow.LOGS).mkdir(parents=True)
    if timing:
        shutil.copy(CASES / timing, folder / "timing.txt")
    if report:
        shutil.copy(CASES / report, folder / flow.REPORTS / "5_route_drc.rpt")
    if metrics:
        shutil.copy(CASES / metrics, folder / flow.LOGS / "5_2_route.json")
    return folder


def run_module(folder):
    result = subprocess.run([sys.executable, "-m", "arnstage.flow", str(folder)], cwd=ROOT,
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, {name: float(value) for name, value in figures.items()}, result.stderr


# TIMING
def test_worst_slack_is_the_least_of_each_check():
    values = flow.read_timing(CASES / "flow_timing.txt")
    assert flow.worst_slacks(values) == {"setup": 0.115, "hold": 0.465}


@pytest.mark.parametrize("slow, cold, fast", [(-0.3, 0.1, 0.2), (0.2, -0.3, 0.1), (0.1, 0.2, -0.3)])
def test_worst_slack_in_every_order_keeps_its_sign(tmp_path, slow, cold, fast):
    path = timing_file(tmp_path, [f"setup slow {slow}", f"setup cold {cold}", f"setup fast {fast}",
                                  "hold slow 0.5", "hold cold 0.6", "hold fast 0.7"])
    assert flow.worst_slacks(flow.read_timing(path)) == {"setup": -0.3, "hold": 0.5}


@pytest.mark.parametrize("missing", ["slow", "cold", "fast"])
def test_missing_corner_fails(tmp_path, missing):
    lines = [f"setup {corner} 0.1" for corner in flow.CORNERS if corner != missing]
    lines += [f"hold {corner} 0.2" for corner in flow.CORNERS]
    with pytest.raises(flow.FlowError, match=f"no setup slack at {missing}"):
        flow.worst_slacks(flow.read_timing(timing_file(tmp_path, lines)))


@pytest.mark.parametrize("slow, cold", [(1.529, 1.558), (1.558, 1.529)])
def test_clock_to_output_is_the_latest_slow_corner(tmp_path, slow, cold):
    path = timing_file(tmp_path, [f"select_clock_to_output slow {slow}", f"select_clock_to_output cold {cold}"])
    assert flow.select_clock_to_output(flow.read_timing(path)) == 1.558


def test_clock_to_output_without_the_cold_corner_fails(tmp_path):
    path = timing_file(tmp_path, ["select_clock_to_output slow 1.529", "select_clock_to_output fast 2.0"])
    with pytest.raises(flow.FlowError, match="no select clock-to-output delay at cold"):
        flow.select_clock_to_output(flow.read_timing(path))


@pytest.mark.parametrize("line", ["setup fast nan", "setup fast 1e+21", "setup fast 0.1 ns", "setup fast"])
def test_unreadable_or_unconstrained_slack_fails(tmp_path, line):
    path = timing_file(tmp_path, ["setup slow 0.1", "setup cold 0.1", line, "hold slow 0.2", "hold cold 0.2",
                                  "hold fast 0.3"])
    with pytest.raises(flow.FlowError):
        flow.read_timing(path)


def test_repeated_slack_fails(tmp_path):
    path = timing_file(tmp_path, ["setup slow 0.1", "setup slow 0.4"])
    with pytest.raises(flow.FlowError, match="given twice"):
        flow.read_timing(path)


def test_garbled_timing_report_fails():
    with pytest.raises(flow.FlowError, match="flow_timing_garbled.txt:2"):
        flow.read_timing(CASES / "flow_timing_garbled.txt")


def test_missing_timing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no timing report"):
        flow.read_timing(tmp_path / "timing.txt")


# ROUTING
def test_routing_counts_drc_and_antenna_violations():
    assert flow.routing_violations(CASES / "flow_route_drc.rpt", CASES / "flow_route.json") == 3


def test_clean_routing_counts_zero(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text(json.dumps({flow.DRC_METRIC: 0, flow.ANTENNA_METRIC: 0}))
    assert flow.routing_violations(report, metrics) == 0


def test_report_and_metric_that_disagree_fail(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text(json.dumps({flow.DRC_METRIC: 0, flow.ANTENNA_METRIC: 0}))
    with pytest.raises(flow.FlowError, match="lists 2 violations"):
        flow.routing_violations(CASES / "flow_route_drc.rpt", metrics)


@pytest.mark.parametrize("content", ["{", json.dumps({flow.DRC_METRIC: 2}),
                                     json.dumps({flow.DRC_METRIC: "2", flow.ANTENNA_METRIC: 0}),
                                     json.dumps({flow.DRC_METRIC: -1, flow.ANTENNA_METRIC: 0})])
def test_broken_metrics_fail(tmp_path, content):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text(content)
    with pytest.raises(flow.FlowError):
        flow.routing_violations(CASES / "flow_route_drc.rpt", metrics)


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no routing DRC report"):
        flow.routing_violations(tmp_path / "5_route_drc.rpt", CASES / "flow_route.json")


# FIGURES
def test_module_prints_the_figures(tmp_path):
    code, figures, _ = run_module(work_folder(tmp_path))
    assert code == 0
    assert figures == {"setup_slack_ns": 0.115, "hold_slack_ns": 0.465, "violations": 3,
                       "select_clock_to_output_ns": 1.558}


@pytest.mark.parametrize("missing", ["timing", "report", "metrics"])
def test_module_without_a_report_fails(tmp_path, missing):
    code, figures, message = run_module(work_folder(tmp_path, **{missing: None}))
    assert code != 0 and not figures
    assert message.startswith("error:")


def test_module_without_clock_to_output_fails(tmp_path):
    folder = work_folder(tmp_path)
    timing_file(folder, ["setup slow 0.1", "setup cold 0.2", "setup fast 0.3", "hold slow 0.3", "hold cold 0.4",
                         "hold fast 0.5", "select_clock_to_output slow 1.5"])
    code, figures, message = run_module(folder)
    assert code != 0 and not figures
    assert "clock-to-output" in message
