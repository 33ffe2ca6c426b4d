"""Flow figure tests"""

import os
import subprocess
import sys

import pytest

from okalo import flow
from okalo.flow import FlowError, figures, route_violations, worst_slacks

REPO = flow.ROOT


def lines(cases, name):
    return (cases / "flow" / name).read_text(encoding="ascii").splitlines()


# Route violations
@pytest.mark.parametrize("name, expected", [
    ("route_clean.log", 0),
    ("route_left_last.log", 3),
    ("route_left_first.log", 0),
])
def test_route_violations_come_from_the_last_pass(cases, name, expected):
    print(f"reading {name}")
    assert route_violations(lines(cases, name), name) == expected


@pytest.mark.parametrize("name", [
    "route_unfinished.log",
    "route_garbled.log",
    "route_no_count.log",
])
def test_unreadable_route_log_fails(cases, name):
    print(f"reading {name}")
    with pytest.raises(FlowError):
        route_violations(lines(cases, name), name)


def test_empty_route_log_fails():
    with pytest.raises(FlowError):
        route_violations([], "empty")


# Worst slacks
@pytest.mark.parametrize("name, setup, hold", [
    ("timing_met.rpt", 6.3388, 0.2813),
    ("timing_violated.rpt", -0.8757, 0.4123),
    ("timing_worst_first.rpt", 1.25, -0.05),
    ("timing_worst_last.rpt", 1.25, -0.05),
])
def test_worst_slacks(cases, name, setup, hold):
    print(f"reading {name}")
    assert worst_slacks(lines(cases, name), name) == pytest.approx((setup, hold), abs=1e-9)


@pytest.mark.parametrize("name", [
    "timing_empty.rpt",
    "timing_no_unit.rpt",
    "timing_unit_ps.rpt",
    "timing_no_paths.rpt",
    "timing_garbled_slack.rpt",
    "timing_no_hold_summary.rpt",
    "timing_two_summaries.rpt",
    "timing_no_path_type.rpt",
])
def test_unreadable_timing_report_fails(cases, name):
    print(f"reading {name}")
    with pytest.raises(FlowError):
        worst_slacks(lines(cases, name), name)


# Figures from the files of a run
def test_figures_name_each_corner(cases):
    values = figures(cases / "flow" / "route_left_last.log",
                     {"slow": cases / "flow" / "timing_violated.rpt",
                      "fast": cases / "flow" / "timing_met.rpt"})
    assert values == pytest.approx({
        "route_violations": 3,
        "setup_slack_slow_ns": -0.8757,
        "hold_slack_slow_ns": 0.4123,
        "setup_slack_fast_ns": 6.3388,
        "hold_slack_fast_ns": 0.2813,
    })


def test_missing_report_fails(cases, tmp_path):
    with pytest.raises(FlowError):
        figures(cases / "flow" / "route_clean.log",
                {"slow": cases / "flow" / "timing_met.rpt", "fast": tmp_path / "absent.rpt"})
    with pytest.raises(FlowError):
        figures(cases / "flow" / "route_clean.log", {"slow": cases / "flow" / "timing_met.rpt"})
    with pytest.raises(FlowError):
        figures(tmp_path / "absent.log",
                {"slow": cases / "flow" / "timing_met.rpt", "fast": cases / "flow" / "timing_met.rpt"})


# Failing steps
def test_failing_step_raises(tmp_path):
    with pytest.raises(FlowError, match="status 3"):
        flow._run([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path / "step.log")


def run_bench(tmp_path, bin_folder):
    environment = dict(os.environ, PATH=str(bin_folder), FLOW_HOME=str(tmp_path),
                       PDK_ROOT=str(tmp_path))
    environment.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, "-m", "okalo.flow", "--work", str(tmp_path / "run")],
                          cwd=REPO, env=environment, capture_output=True, text=True, timeout=60)


def test_missing_tool_prints_no_figure(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = run_bench(tmp_path, empty)
    print(result.stderr)
    assert result.returncode != 0
    assert "not on PATH" in result.stderr
    assert " = " not in result.stdout


def test_failing_flow_prints_no_figure(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in flow.TOOLS:
        script = tools / tool
        script.write_text("#!/bin/sh\nexit 2\n", encoding="ascii")
        script.chmod(0o755)
    result = run_bench(tmp_path, tools)
    print(result.stderr)
    assert result.returncode != 0
    assert "flow: ERROR" in result.stderr
    assert " = " not in result.stdout
