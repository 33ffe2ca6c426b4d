#!/usr/bin/env python3
"""Records of the runs outside CI"""

import argparse
import csv
import datetime
import fnmatch
import math
import re
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLAN = "plan.txt"
PLAN_KEYS = ("target", "started", "commit", "config", "corners", "modes", "benches")
MODE_NAMES = {"0": "low-power", "1": "high-performance"}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = ("Row", "Limit", "Status")

# A deck's run logs to run.log and a command bench's to command.log, and a post script to post.log.
LOGS = ("run.log", "command.log", "post.log")

# A figure line is "name = number", as signoff reads it from meas, print and
# echo. Names with spaces, such as ngspice's 'Total elapsed time (seconds)',
# are not figures.
FIGURE = re.compile(
    r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf)(?=\s|$)",
    re.IGNORECASE)
TROUBLE = re.compile(r"error|timestep too small|aborted|traceback|exception|cannot|not stay|exited|failed",
                     re.IGNORECASE)
EXIT_LINE = re.compile(r"^signoff sim exit status (\d+)$")
SAMPLE_FOLDER = re.compile(r"_sample_(\d+)$")


class ReportError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    about: str = ""
    corners: list = None
    modes: list = None
    locked: bool = False
    samples: int = 0
    pending: bool = False

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def measure(self):
        return self.figure.split(".", 1)[1]

    def limit(self):
        if self.minimum is not None and self.maximum is not None:
            text = f"{self.minimum:g} to {self.maximum:g}"
        elif self.minimum is not None:
            text = f"at least {self.minimum:g}"
        elif self.maximum is not None:
            text = f"at most {self.maximum:g}"
        else:
            text = "no bound"
        return f"{text} {self.unit}".rstrip()

    def scope(self, corners, modes):
        """Name the row's kind, and the corners or modes it is set for where these leave out some of those run."""
        words = ["locked" if self.locked else "design"]
        if self.pending:
            words.append("pending")
        if self.corners is not None and not set(corners) <= set(self.corners):
            words.append(f"set for {', '.join(self.corners)}")
        if self.modes is not None and not {float(mode) for mode in modes} <= set(self.modes):
            words.append(f"set for mode {', '.join(f'{value:g}' for value in self.modes)}")
        return "; ".join(words)

    def margin(self, value):
        """Return the distance of value inside the nearer bound (negative outside)."""
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins) if margins else math.inf


@dataclass
class Sample:
    folder: Path
    number: int = None
    figures: list = field(default_factory=list)
    reason: str = ""
    note: str = ""


@dataclass
class Run:
    corner: str
    mode: str
    bench: str
    samples: list = field(default_factory=list)
    values: list = field(default_factory=list)
    status: dict = field(default_factory=dict)
    row_notes: dict = field(default_factory=dict)
    netlists: set = field(default_factory=set)
    reason: str = ""


# Configuration

def load_config(path, root):
    """Return the rows and corners of a configuration and every file it includes.

    Rows from a locked limits file are marked locked, and rows on the
    project's pending list are marked pending."""
    merged = {"corner": [], "spec": []}
    locked = set()
    seen = set()

    def read(name):
        file = (root / name).resolve()
        if file in seen:
            return
        seen.add(file)
        try:
            data = tomllib.loads(file.read_text())
        except OSError as failure:
            raise ReportError(f"{name}: cannot read configuration ({failure.strerror})") from None
        except tomllib.TOMLDecodeError as failure:
            raise ReportError(f"{name}: not valid TOML ({failure})") from None
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            read(include)
        for entry in data.get("spec", []):
            if name.endswith(".limits.toml"):
                locked.add(entry.get("name"))
            merged["spec"].append(entry)
        merged["corner"] += data.get("corner", [])
        return data

    top = read(str(path))
    name = top.get("name", Path(path).stem)
    pending = read_pending(root, name)
    rows = []
    for entry in merged["spec"]:
        if "name" not in entry or "figure" not in entry or "." not in entry["figure"]:
            raise ReportError(f"{path}: a [[spec]] row lacks a name or a BENCH.NAME figure")
        modes = entry.get("at", {}).get("mode")
        if modes is not None and not isinstance(modes, list):
            modes = [modes]
        rows.append(Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"),
                        entry.get("unit", ""), entry.get("about", ""), entry.get("corners"),
                        [float(value) for value in modes] if modes is not None else None,
                        entry["name"] in locked, entry.get("samples", 0),
                        any(fnmatch.fnmatchcase(f"{name}:spec:{entry['name']}", key) for key in pending)))
    corners = {entry["name"]: entry for entry in merged["corner"]}
    return rows, corners


def read_pending(root, name):
    """Return the keys of the pending list that can name a row of the configuration called name."""
    keys = []
    for path in (root / "signoff" / "pending", root / "tb" / "pending"):
        if path.is_file():
            keys += [line.split()[0] for line in path.read_text().splitlines()
                     if line.strip() and not line.startswith("#") and ":spec:" in line.split()[0]]
    return [key for key in keys if fnmatch.fnmatchcase(name, key.split(":")[0])]


def own_corners(path):
    """Return the names of the corners that a configuration file defines itself, not through include."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as failure:
        raise ReportError(f"{path}: cannot read the corners ({failure})") from None
    names = [entry.get("name") for entry in data.get("corner", [])]
    if not names or None in names:
        raise ReportError(f"{path}: no named [[corner]] entries")
    return names


# Plan of a run

def read_plan(folder):
    path = folder / PLAN
    try:
        lines = path.read_text().splitlines()
    except OSError as failure:
        raise ReportError(f"{path}: cannot read the plan of the run ({failure.strerror})") from None
    plan = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        key, equals, value = line.partition(" = ")
        if not equals or not key.strip():
            raise ReportError(f"{path}: line {number}: expected 'key = value', got '{line}'")
        plan[key.strip()] = value.strip()
    missing = [key for key in PLAN_KEYS if not plan.get(key)]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    for key in ("corners", "modes", "benches"):
        plan[key] = plan[key].split()
    for mode in plan["modes"]:
        if mode not in MODE_NAMES:
            raise ReportError(f"{path}: unknown mode '{mode}'")
    if "samples" in plan:
        if not plan["samples"].isdigit():
            raise ReportError(f"{path}: samples must be a count, got '{plan['samples']}'")
        plan["samples"] = int(plan["samples"])
    return plan


def commit_name():
    """Return the checked-out commit, marked when the work tree differs from it."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()

    commit = git("rev-parse", "--short=12", "HEAD") or "unknown"
    if git("status", "--porcelain", "--untracked-files=no"):
        commit += " with uncommitted changes"
    return commit


# Outputs of signoff sim

def read_figures(path):
    """Return (name, value as printed) for every figure line in a log."""
    try:
        text = path.read_text(errors="replace")
    except OSError:
        return []
    return [match.groups() for match in map(FIGURE.match, text.splitlines()) if match]


def failure_reason(*logs):
    """Return a one-line reason from the logs of a run that printed no figure."""
    lines = []
    for log in logs:
        if log.is_file():
            lines += [(log, line.strip()) for line in log.read_text(errors="replace").splitlines()
                      if line.strip() and not FIGURE.match(line)]
    errors = [(log, line) for log, line in lines if TROUBLE.search(line)]
    if not errors:
        return ""
    log, line = errors[0]
    return f"{line} ({log.name})"


def read_values(path):
    """Return the rows of signoff's values.csv, or raise on a file that does not have its columns."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.reader(handle))
    except OSError as failure:
        raise ReportError(f"{path}: cannot read values ({failure.strerror})") from None
    if not records or records[0] != VALUES_HEADER:
        raise ReportError(f"{path}: expected the columns {','.join(VALUES_HEADER)}")
    values = []
    for number, record in enumerate(records[1:], 2):
        if len(record) != len(VALUES_HEADER):
            raise ReportError(f"{path}: line {number}: expected {len(VALUES_HEADER)} fields, got {len(record)}")
        entry = dict(zip(VALUES_HEADER, record))
        try:
            entry["value"] = float(entry["value"])
        except ValueError:
            raise ReportError(f"{path}: line {number}: value '{entry['value']}' is not a number") from None
        values.append(entry)
    return values


def read_status(path, rows):
    """Return row name -> (status, worst, where) from signoff's table.md.

    The table names a row by its about text, so rows are matched on that,
    or on the name where a row has no about, in the order they appear."""
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("|")]
    except OSError as failure:
        raise ReportError(f"{path}: cannot read the table ({failure.strerror})") from None
    if len(lines) < 2:
        raise ReportError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if any(column not in header for column in TABLE_COLUMNS):
        raise ReportError(f"{path}: expected the columns {', '.join(TABLE_COLUMNS)}")
    status = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise ReportError(f"{path}: expected {len(header)} cells in '{line}'")
        cell = dict(zip(header, cells))
        for row in rows:
            if row.name not in status and cell["Row"] in (row.about, row.name):
                status[row.name] = (cell["Status"], cell.get("Worst", ""), cell.get("Where", ""))
                break
    return status


def read_sim_log(path):
    """Return (exit status or None, signoff's notes on rows by name, other lines)."""
    notes = {}
    lines = []
    status = None
    for line in path.read_text(errors="replace").splitlines():
        match = EXIT_LINE.match(line.strip())
        if match:
            status = int(match.group(1))
            continue
        note = re.match(r"row (\w+), not measured: (.*)", line.strip())
        if note:
            notes[note.group(1)] = note.group(2)
        elif line.strip():
            lines.append(line.strip())
    return status, notes, lines


def read_run(corner, mode, bench, out, log, rows):
    """Read one signoff sim run of bench at corner and mode from its out folder and its log."""
    run = Run(corner, mode, bench)
    if not log.is_file():
        run.reason = "not run: signoff sim left no log (the run was stopped or never started)"
        return run
    exit_status, run.row_notes, lines = read_sim_log(log)

    # Samples and their figures
    prefix = f"{corner}_mode_"
    folders = sorted(path for path in (out / "spec" / bench).glob("*") if path.is_dir() and path.name.startswith(prefix))
    for folder in folders:
        match = SAMPLE_FOLDER.search(folder.name)
        sample = Sample(folder, int(match.group(1)) if match else None)
        logs = [folder / name for name in LOGS]
        for path in logs:
            sample.figures += read_figures(path)
        printed = {name for name, _ in sample.figures}
        missing = [row for row in rows if row.measure not in printed and not row.pending]
        fallback = next((run.row_notes[row.name] for row in missing if row.name in run.row_notes), "")
        fallback = fallback or f"no error in {', '.join(str(path) for path in logs if path.is_file()) or 'any log'}"
        if not sample.figures:
            sample.reason = failure_reason(*logs) or fallback
        elif missing:
            names = ", ".join(dict.fromkeys(row.measure for row in missing))
            sample.note = f"printed no {names}: {failure_reason(*logs) or fallback}"
        run.samples.append(sample)
    run.samples.sort(key=lambda sample: sample.number or 0)

    # Rows as signoff judged them
    values = out / "spec" / "values.csv"
    table = out / "spec" / "table.md"
    if values.is_file():
        run.values = [entry for entry in read_values(values) if entry["where"].startswith(f"{corner} ")]
        run.netlists = {entry["netlist"] for entry in run.values}
    if table.is_file():
        run.status = read_status(table, [row for row in rows if row.bench == bench])
    run.netlists |= {path.name.split(".")[-2] for path in (out / "netlists").glob("*.*.spice")}

    # A cell simulated from its layout leaves NAME.spice, with no kind in its name
    if any(path.name.count(".") == 1 for path in (out / "netlists").glob("*.spice")):
        run.netlists.add("extracted")

    if not folders:
        run.reason = "; ".join(lines[-2:]) or "signoff sim printed nothing"
    elif exit_status not in (0, None) and not run.status:
        run.reason = f"signoff sim exited with {exit_status} and left no table" + "".join(f": {line}" for line in lines[-1:])
    return run


# Worst values

def worst(row, entries):
    """Return the entry whose value lies nearest to, or furthest beyond, the row's bounds; the first on a tie."""
    chosen = None
    for entry in entries:
        if chosen is None or row.margin(entry["value"]) < row.margin(chosen["value"]):
            chosen = entry
    return chosen


# Document text

def cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def mode_name(mode):
    return f"{MODE_NAMES[mode]} (mode = {mode})"


def netlist_words(runs):
    kinds = set().union(*(run.netlists for run in runs)) if runs else set()
    if not kinds:
        return "on netlists that the runs did not name, since none finished"
    # signoff labels a figure "configured" when its cells ran as the
    # configuration lists them, which the other kinds already name.
    words = []
    if "extracted" in kinds:
        words.append("the extracted netlists of the drawn cells")
    if "schematic" in kinds:
        words.append("the schematic netlists" + (" of the others" if "extracted" in kinds else ""))
    words += [f"the {kind} netlists" for kind in sorted(kinds - {"extracted", "schematic", "configured"})]
    return "on " + " and ".join(words or ["the netlists that the configuration lists"])


def heading(plan, runs, script):
    return [
        f"<!-- Generated by scripts/corner_report.py {script}; do not edit. -->",
        "",
    ], (f"They were written by `{plan['target']}`, started at {plan['started']} on commit {plan['commit']}, "
        f"from `{plan['config']}`, and simulated {netlist_words(runs)}.")


def figure_values(run, name):
    """Return the values printed under name in every sample, with a mark for a sample that failed."""
    texts = []
    for sample in run.samples:
        printed = [value for figure, value in sample.figures if figure == name]
        texts.append(", ".join(printed) if printed else ("failed" if sample.reason else "not printed"))
    return " / ".join(texts)


def run_failures(run):
    """Return (where, reason) for the run and for each of its samples that printed no figure or not every row's."""
    failures = []
    if run.reason:
        failures.append(("", run.reason))
    for sample in run.samples:
        where = f"sample {sample.number}" if sample.number else ""
        if sample.reason:
            failures.append((where, f"printed no figure: {sample.reason}"))
        elif sample.note:
            failures.append((where, sample.note))
    return failures


def row_meets(run, row):
    status = run.status.get(row.name)
    if status is None:
        note = run.row_notes.get(row.name)
        return f"not judged: {note}" if note else "not judged, since the run left no table"
    text = status[0]
    if text == "not measured" and row.name in run.row_notes:
        text += f": {run.row_notes[row.name]}"
    return text


def write_crossings(folder, root, note=None):
    plan = read_plan(folder)
    rows, corners = load_config(plan["config"], root)
    runs = []
    for corner in plan["corners"]:
        for mode in plan["modes"]:
            for bench in plan["benches"]:
                print(f"corner_report: reading {bench} at {corner}, mode {mode}", file=sys.stderr)
                base = folder / corner / f"mode_{mode}"
                bench_rows = [row for row in rows if row.bench == bench]
                runs.append(read_run(corner, mode, bench, base / bench, base / f"{bench}.log", bench_rows))

    lines, source = heading(plan, runs, "crossings")
    lines += [
        "# Crossing corners",
        "",
        "OKALO's short benches were run once at each crossing corner of the specification's supply, temperature "
        "and process ranges, in both modes, outside CI. " + source + " Each figure is shown with the limit of "
        "every row of the configuration that judges it, and with what signoff found. A row set for other corners "
        "or another mode still gives the specification's limit for its figure, and is marked so. You can run it "
        "again with `make crossings`.",
        "",
    ]
    if note:
        lines += [note, ""]
    lines += [
        "## Corners",
        "",
        "| Corner | Devices | Supply (V) | Temperature (C) | Resistors | Capacitors |",
        "| --- | --- | ---: | ---: | --- | --- |",
    ]
    for name in plan["corners"]:
        corner = corners.get(name, {})
        lines.append(f"| `{name}` | {corner.get('process', '?')} | {corner.get('vdd', '?')} | "
                     f"{corner.get('temp', '?')} | {corner.get('res', 'typical')} | {corner.get('cap', 'typical')} |")

    # Worst of each row over every run
    lines += [
        "",
        "## Rows",
        "",
        "The worst value of each row over every crossing run, and the runs in which signoff did not find it met.",
        "",
        "| Row | Kind | Limit | Worst | Where | Not met in |",
        "| --- | --- | --- | ---: | --- | --- |",
    ]
    for row in rows:
        if row.bench not in plan["benches"]:
            continue
        entries = []
        missed = []
        for run in runs:
            if run.bench != row.bench:
                continue
            entries += [entry for entry in run.values if entry["row"] == row.name]
            status = run.status.get(row.name, ("not judged",))[0]
            if not status.startswith("met"):
                missed.append(f"{run.corner} mode {run.mode} ({status.split(' on ')[0]})")
        chosen = worst(row, entries)
        value = f"{chosen['value']:g}" if chosen else "none"
        where = chosen["where"] if chosen else "no run printed it"
        lines.append(f"| `{row.name}` | {row.scope(plan['corners'], plan['modes'])} | {row.limit()} | {value} | {cell(where)} | "
                     f"{', '.join(missed) or 'none'} |")

    # Runs that printed nothing
    failures = [(run, where, reason) for run in runs for where, reason in run_failures(run)]
    lines += ["", "## Failed runs", ""]
    if failures:
        lines += [
            "These runs or samples printed no figure, or not every figure that a row judges.",
            "",
            "| Corner | Mode | Bench | Sample | Reason |",
            "| --- | --- | --- | --- | --- |",
        ]
        for run, where, reason in failures:
            lines.append(f"| `{run.corner}` | {run.mode} | `{run.bench}` | {where or 'all'} | {cell(reason)} |")
    else:
        lines.append("Every run printed its figures.")

    # Figures of each corner and mode
    for corner in plan["corners"]:
        lines += ["", f"## {corner}"]
        for mode in plan["modes"]:
            lines += [
                "",
                f"### {mode_name(mode).capitalize()}",
                "",
                "Where a bench ran several mismatch samples, their values are given in sample order.",
                "",
                "| Bench | Figure | Value | Row | Limit | Meets |",
                "| --- | --- | ---: | --- | --- | --- |",
            ]
            for run in (run for run in runs if run.corner == corner and run.mode == mode):
                names = list(dict.fromkeys(name for sample in run.samples for name, _ in sample.figures))
                bench_rows = [row for row in rows if row.bench == run.bench]
                names += [row.measure for row in bench_rows if row.measure not in names]
                for where, reason in run_failures(run):
                    lines.append(f"| `{run.bench}` | none | failed | | | {cell((where + ': ' if where else '') + reason)} |")
                for name in names:
                    value = figure_values(run, name) if run.samples else "not printed"
                    judged = [row for row in bench_rows if row.measure == name]
                    if not judged:
                        lines.append(f"| `{run.bench}` | `{name}` | {value} | none | | |")
                    for row in judged:
                        lines.append(f"| `{run.bench}` | `{name}` | {value} | `{row.name}` ({row.scope([corner], [mode])}) "
                                     f"| {row.limit()} | {cell(row_meets(run, row))} |")
    return "\n".join(lines) + "\n"


def write_mc(folder, root, note=None):
    plan = read_plan(folder)
    if "samples" not in plan:
        raise ReportError(f"{folder / PLAN}: no samples")
    if len(plan["benches"]) != 1 or plan["modes"] != ["0"]:
        raise ReportError(f"{folder / PLAN}: expected one bench in mode 0")
    bench = plan["benches"][0]
    rows, _ = load_config(plan["config"], root)
    rows = [row for row in rows if row.bench == bench]
    ci_samples = max((row.samples for row in rows if row.samples), default=0)
    runs = []
    for corner in plan["corners"]:
        print(f"corner_report: reading {bench} at {corner}", file=sys.stderr)
        runs.append(read_run(corner, "0", bench, folder / corner, folder / f"{corner}.log", rows))

    lines, source = heading(plan, runs, "mc")
    lines += [
        "# Start-up mismatch",
        "",
        f"The `{bench}` bench ran on {plan['samples']} fixed-seed mismatch samples at each start-up corner in "
        f"low-power mode, outside CI, where CI runs {ci_samples}. " + source + " You can run it again with "
        "`make mc`.",
    ]
    if note:
        lines += ["", note]

    # Spread and worst at each corner
    for run in runs:
        names = list(dict.fromkeys([row.measure for row in rows] +
                                   [name for sample in run.samples for name, _ in sample.figures]))
        complete = [sample for sample in run.samples if not sample.reason and not sample.note]
        lines += [
            "",
            f"## {run.corner}",
            "",
            f"{len(complete)} of {plan['samples']} samples printed every figure that a row judges.",
        ]
        if run.reason:
            lines += ["", f"The run failed: {run.reason}"]
        if len(run.samples) not in (0, plan["samples"]):
            lines += ["", f"Note that signoff left {len(run.samples)} sample folders for {plan['samples']} samples."]
        lines += [
            "",
            "| Figure | Samples | Mean | Sigma | Least | Greatest | Row | Limit | Worst | Meets |",
            "| --- | ---: | ---: | ---: | ---: | ---: | --- | --- | ---: | --- |",
        ]
        for name in names:
            numbers = [float(value) for sample in run.samples for figure, value in sample.figures if figure == name]
            numbers = [value for value in numbers if math.isfinite(value)]
            spread = ["", "", "", ""]
            if numbers:
                sigma = statistics.stdev(numbers) if len(numbers) > 1 else 0.0
                spread = [f"{statistics.fmean(numbers):.4g}", f"{sigma:.3g}", f"{min(numbers):.4g}", f"{max(numbers):.4g}"]
            judged = [row for row in rows if row.measure == name]
            if not judged:
                lines.append(f"| `{name}` | {len(numbers)} | " + " | ".join(spread) + " | none | | | |")
            for row in judged:
                chosen = worst(row, [entry for entry in run.values if entry["row"] == row.name])
                value = f"{chosen['value']:g} ({cell(chosen['where'])})" if chosen else "none"
                lines.append(f"| `{name}` | {len(numbers)} | " + " | ".join(spread) +
                             f" | `{row.name}` ({row.scope([run.corner], ['0'])}) | {row.limit()} | {value} | "
                             f"{cell(row_meets(run, row))} |")

        # Every sample
        lines += [
            "",
            f"### Samples at {run.corner}",
            "",
            "| Sample | " + " | ".join(f"`{name}`" for name in names) + " | Note |",
            "| ---: | " + " | ".join("---:" for _ in names) + " | --- |",
        ]
        for sample in run.samples:
            values = []
            for name in names:
                printed = [value for figure, value in sample.figures if figure == name]
                values.append(", ".join(printed) if printed else "")
            note = f"failed: {cell(sample.reason)}" if sample.reason else cell(sample.note)
            lines.append(f"| {sample.number or ''} | " + " | ".join(values) + f" | {note} |")
    return "\n".join(lines) + "\n"


def write_plan(args):
    if not args.corners.split() or not args.modes.split() or not args.benches.split():
        raise ReportError("plan: corners, modes and benches must each name at least one")
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [
        f"target = {args.target}",
        f"started = {started}",
        f"commit = {commit_name()}",
        f"config = {args.config}",
        f"corners = {' '.join(args.corners.split())}",
        f"modes = {' '.join(args.modes.split())}",
        f"benches = {' '.join(args.benches.split())}",
    ]
    if args.samples is not None:
        lines.append(f"samples = {args.samples}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="corner_report", description=__doc__)
    parser.add_argument("--root", type=Path, default=ROOT, help="project root that configuration paths start from")
    commands = parser.add_subparsers(dest="command", required=True)

    # Plan of a run
    command = commands.add_parser("plan", help="print the plan of a run, with its time and commit")
    command.add_argument("--target", required=True)
    command.add_argument("--config", required=True)
    command.add_argument("--corners", required=True)
    command.add_argument("--modes", required=True)
    command.add_argument("--benches", required=True)
    command.add_argument("--samples", type=int)

    # Corners of a configuration
    command = commands.add_parser("corners", help="print the corners that a configuration defines itself")
    command.add_argument("config", type=Path)

    # Documents
    for name, text in (("crossings", "write the crossing corners' record"), ("mc", "write the start-up mismatch record")):
        command = commands.add_parser(name, help=text)
        command.add_argument("folder", type=Path, help="the run's build folder, holding plan.txt")
        command.add_argument("--output", type=Path, help="file to write (default: standard output)")
        command.add_argument("--note", help="a paragraph on how the run departs from the full one")

    args = parser.parse_args(argv)
    try:
        if args.command == "plan":
            text = write_plan(args)
        elif args.command == "corners":
            text = " ".join(own_corners(args.config)) + "\n"
        elif args.command == "crossings":
            text = write_crossings(args.folder, args.root, args.note)
        else:
            text = write_mc(args.folder, args.root, args.note)
    except ReportError as error:
        print(f"corner_report: {error}", file=sys.stderr)
        return 1

    # Write the document only when it is complete, to leave the previous one in place on a failure
    if getattr(args, "output", None):
        args.output.write_text(text)
        print(f"corner_report: wrote {args.output}", file=sys.stderr)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
