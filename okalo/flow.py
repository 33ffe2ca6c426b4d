"""Control logic flow and its figures"""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from okalo.textio import ExitParser, read_lines

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "okalo_ctrl.sdc"
CORNER_SCRIPT = ROOT / "flow" / "corner_timing.tcl"
RTL = ROOT / "rtl" / "okalo_ctrl.sv"
TOOLS = ("make", "yosys", "openroad", "klayout")
CORNERS = ("slow", "fast")
THREADS = 2

ROUTE_START = re.compile(r"\[INFO DRT-0194\] Start detail routing\.")
ROUTE_DONE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)$")
PATH_SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)$")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
TIME_UNIT = re.compile(r"^time unit (\S+) s$")


class FlowError(RuntimeError):
    """A flow step that failed, or a report that cannot be read."""


def _last(pattern, lines):
    found = [number for number, line in enumerate(lines) if pattern.search(line)]
    return found[-1] if found else None


def route_violations(lines, source):
    """Return the violations left after the last pass of detailed routing."""
    start, done, count = (_last(pattern, lines) for pattern in (ROUTE_START, ROUTE_DONE, ROUTE_COUNT))
    if start is None or done is None or done < start:
        raise FlowError(f"{source}: the last detailed routing did not complete")
    if count is None or not start < count < done:
        raise FlowError(f"{source}: no violation count in the last detailed routing")
    field = ROUTE_COUNT.search(lines[count]).group(1)
    if not field.isdigit():
        raise FlowError(f"{source}: line {count + 1}: unreadable violation count '{field}'")
    return int(field)


def _is_nanosecond(field):
    try:
        return math.isclose(float(field), 1e-9, rel_tol=1e-6)
    except ValueError:
        return False


def _slack(field, source, number):
    try:
        value = float(field)
    except ValueError:
        raise FlowError(f"{source}: line {number}: unreadable slack '{field}'") from None
    if not math.isfinite(value):
        raise FlowError(f"{source}: line {number}: slack is {field}")
    return value


def worst_slacks(lines, source):
    """Return the worst setup and hold slack in ns over every path and
    summary line of one corner's timing report."""
    units = [TIME_UNIT.match(line) for line in lines]
    units = [match.group(1) for match in units if match]
    if len(units) != 1 or not _is_nanosecond(units[0]):
        raise FlowError(f"{source}: the report's time unit is not 1 ns")
    slacks = {"max": [], "min": []}
    summaries = {"max": 0, "min": 0}
    path_type = None
    for number, line in enumerate(lines, 1):
        match = PATH_TYPE.match(line)
        if match:
            path_type = match.group(1)
            continue
        match = PATH_SLACK.match(line)
        if match:
            if path_type is None:
                raise FlowError(f"{source}: line {number}: slack outside a path")
            slacks[path_type].append(_slack(match.group(1), source, number))
            path_type = None
            continue
        match = WORST_SLACK.match(line)
        if match:
            slacks[match.group(1)].append(_slack(match.group(2), source, number))
            summaries[match.group(1)] += 1
        elif line.startswith("worst slack"):
            raise FlowError(f"{source}: line {number}: unreadable '{line.strip()}'")
    for kind, check in (("max", "setup"), ("min", "hold")):
        if summaries[kind] != 1:
            raise FlowError(f"{source}: {summaries[kind]} worst {check} slack lines, expected 1")
    return min(slacks["max"]), min(slacks["min"])


def figures(route_log, reports):
    """Return the printed figures from the route log and the timing report
    of each corner (a dict of corner to path)."""
    values = {"route_violations": route_violations(read_lines(route_log, FlowError, "route log"),
                                                   route_log)}
    for corner in CORNERS:
        if corner not in reports:
            raise FlowError(f"no timing report for the {corner} corner")
        path = reports[corner]
        setup, hold = worst_slacks(read_lines(path, FlowError, "timing report"), path)
        values[f"setup_slack_{corner}_ns"] = setup
        values[f"hold_slack_{corner}_ns"] = hold
    return values


def _run(command, log, environment=None):
    """Run one tool with its output in a log, failing on a non-zero status."""
    with open(log, "w", encoding="utf-8") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                env=environment, check=False)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with status {result.returncode} (log {log})")


def _flow_variables(work, names):
    """Ask the stock flow for the values of some of its variables."""
    command = ["make", "-s", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}"] + [f"print-{name}" for name in names]
    result = subprocess.run(command, capture_output=True, text=True, check=False)
    if result.returncode != 0:
        raise FlowError(f"make print- exited with status {result.returncode}: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        values[name.strip()] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the stock flow does not set {' '.join(missing)}")
    return values


def _check_setup():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"not on PATH: {' '.join(missing)}")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name) or not Path(os.environ[name]).is_dir():
            raise FlowError(f"{name} does not name a folder")
    for path in (CONFIG, SDC, CORNER_SCRIPT, RTL):
        if not path.is_file():
            raise FlowError(f"missing {path}")


def run_flow(work):
    """Run the stock flow and time each corner after routing. Return the
    route log and the timing report of each corner."""
    _check_setup()
    work = work.resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Run the stock flow to the final report
    log = work / "flow.log"
    print(f"flow: running the stock flow on {RTL.relative_to(ROOT)} (log {log})", flush=True)
    _run(["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
          f"NUM_CORES={THREADS}", "finish"], log)

    # Time each corner alone with the routed parasitics
    variables = _flow_variables(work, ["RESULTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    results = Path(variables["RESULTS_DIR"])
    reports = {}
    for corner in CORNERS:
        libraries = variables[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            raise FlowError(f"{corner} corner: expected one library, got {len(libraries)}")
        reports[corner] = work / f"timing_{corner}.rpt"
        environment = dict(os.environ, OKALO_ODB=str(results / "6_final.odb"),
                           OKALO_SPEF=str(results / "6_final.spef"), OKALO_LIB=libraries[0],
                           OKALO_SDC=str(SDC), OKALO_REPORT=str(reports[corner]))
        print(f"flow: timing the {corner} corner ({Path(libraries[0]).name})", flush=True)
        _run(["openroad", "-no_init", "-exit", "-threads", str(THREADS), str(CORNER_SCRIPT)],
             work / f"timing_{corner}.log", environment)
    return Path(variables["LOG_DIR"]) / "5_2_route.log", reports


def main(argv=None):
    parser = ExitParser(prog="okalo.flow", description="Run the control logic's flow and print its figures.")
    parser.add_argument("--work", type=Path, help="run folder (default $SIGNOFF_DIR/flow, else build/flow)")
    args = parser.parse_args(argv)
    work = args.work
    if work is None:
        signoff_dir = os.environ.get("SIGNOFF_DIR")
        work = Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build" / "flow"

    start = time.monotonic()
    try:
        route_log, reports = run_flow(work)
        values = figures(route_log, reports)
    except FlowError as failure:
        print(f"flow: ERROR {failure}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: wall {time.monotonic() - start:.0f} s, CPU {usage.ru_utime + usage.ru_stime:.0f} s", flush=True)
    for name, value in values.items():
        print(f"{name} = {value:g}" if name == "route_violations" else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
