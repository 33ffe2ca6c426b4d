"""Control logic bench and reset test"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from okalo.textio import ExitParser

RTL = "rtl/okalo_ctrl.sv"
OSCILLATOR = "benches/logic/okalo_oscillator.sv"
BENCH = "benches/logic/okalo_ctrl_tb.sv"
RESET_BENCH = "benches/logic/okalo_ctrl_reset_tb.sv"
TABLES = "benches/logic/oscillator_tables.txt"

BENCH_TOP = "okalo_ctrl_tb"
RESET_TOP = "okalo_ctrl_reset_tb"
BENCH_KEYS = ("failures", "tables", "trims", "channel_checks", "bin_checks", "range_margin_min_khz",
              "neighbour_kept", "windows", "fine_windows", "trim_max_ps", "fs_hold_min_ps", "first_window_min_ps")
RESET_KEYS = ("unknown_outputs", "samples")

# Thirteen corners in two modes
EXPECTED_TABLES = 26

NAME = re.compile(r"^[a-z_]+$")
INTEGER = re.compile(r"^-?[0-9]+$")


class LogicError(RuntimeError):
    """A logic simulation that did not run to its summary."""


def parse_summary(text, top, keys):
    """Return {key: int} from the one line 'TOP summary: key value ...' in text, which must hold every key."""
    prefix = f"{top} summary:"
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if not lines:
        raise LogicError(f"{top}: no summary line, so the simulation did not finish")
    if len(lines) > 1:
        raise LogicError(f"{top}: {len(lines)} summary lines where one was expected")

    fields = lines[0][len(prefix):].split()
    if not fields or len(fields) % 2:
        raise LogicError(f"{top}: summary '{lines[0]}' is not pairs of a name and a count")
    values = {}
    for name, value in zip(fields[::2], fields[1::2]):
        if not NAME.match(name) or not INTEGER.match(value):
            raise LogicError(f"{top}: cannot read '{name} {value}' in the summary")
        if name in values:
            raise LogicError(f"{top}: '{name}' appears twice in the summary")
        values[name] = int(value)

    missing = [key for key in keys if key not in values]
    if missing:
        raise LogicError(f"{top}: the summary has no '{missing[0]}'")
    return values


def check_bench(values):
    """Raise LogicError where the bench's summary shows that part of it did not run."""
    if values["tables"] != EXPECTED_TABLES:
        raise LogicError(f"{BENCH_TOP}: ran {values['tables']} corner tables, {EXPECTED_TABLES} expected")
    for key in ("trims", "channel_checks", "bin_checks", "windows", "fine_windows", "trim_max_ps"):
        if values[key] <= 0:
            raise LogicError(f"{BENCH_TOP}: no {key.replace('_', ' ')} were made")
    for key in ("fs_hold_min_ps", "first_window_min_ps"):
        if values[key] <= 0:
            raise LogicError(f"{BENCH_TOP}: {key} was never measured")
    if values["failures"] < 0:
        raise LogicError(f"{BENCH_TOP}: negative failure count")


def check_reset(values):
    """Raise LogicError where the reset test's summary shows that it did not sample."""
    if values["samples"] <= 0:
        raise LogicError(f"{RESET_TOP}: no output was sampled")
    if values["unknown_outputs"] < 0:
        raise LogicError(f"{RESET_TOP}: negative unknown output count")


def run(command, log, cwd):
    """Run a command, echo and keep its output, and return the output; raise LogicError if it fails."""
    print("running " + " ".join(str(part) for part in command), flush=True)
    lines = []
    with open(log, "w", encoding="utf-8") as handle:
        process = subprocess.Popen([str(part) for part in command], cwd=cwd, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            handle.write(line)
            lines.append(line)
            print("  " + line.rstrip(), flush=True)
        status = process.wait()
    if status != 0:
        raise LogicError(f"{Path(command[0]).name} exited with status {status} (log {log})")
    return "".join(lines)


def simulate(root, folder, top, sources, log_name, plusargs=()):
    """Compile the sources with Icarus and run them, returning the simulation's output."""
    image = folder / f"{top}.vvp"
    run(["iverilog", "-g2012", "-s", top, "-o", image, *[root / source for source in sources]],
        folder / f"{top}_compile.log", folder)
    return run(["vvp", "-n", image, *plusargs], folder / f"{log_name}.log", folder)


def measure(root, folder):
    """Run both simulations and return their summaries."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on PATH")
    for source in (RTL, OSCILLATOR, BENCH, RESET_BENCH, TABLES):
        if not (root / source).is_file():
            raise LogicError(f"{root / source} is missing")

    # Run the self-checking bench
    text = simulate(root, folder, BENCH_TOP, [OSCILLATOR, BENCH, RTL], "logic_bench", [f"+tables={root / TABLES}"])
    bench = parse_summary(text, BENCH_TOP, BENCH_KEYS)
    check_bench(bench)

    # Run the reset test
    text = simulate(root, folder, RESET_TOP, [RESET_BENCH, RTL], "logic_reset")
    reset = parse_summary(text, RESET_TOP, RESET_KEYS)
    check_reset(reset)
    return bench, reset


def figures(bench, reset):
    """The lines that signoff reads."""
    return [
        f"failures = {bench['failures']}",
        f"unknown_outputs = {reset['unknown_outputs']}",
        f"trims_checked = {bench['trims']}",
        f"channel_checks = {bench['channel_checks']}",
        f"bin_checks = {bench['bin_checks']}",
        f"range_margin_min_mhz = {bench['range_margin_min_khz'] / 1000:.3f}",
        f"neighbour_kept = {bench['neighbour_kept']}",
        f"fine_windows = {bench['fine_windows']}",
        f"trim_max_us = {bench['trim_max_ps'] / 1e6:.2f}",
        f"fs_hold_min_ns = {bench['fs_hold_min_ps'] / 1000:.2f}",
        f"first_window_min_ns = {bench['first_window_min_ps'] / 1000:.2f}",
    ]


def main(argv=None):
    parser = ExitParser(prog="okalo.logic", description="Run the control logic's bench and reset test.")
    parser.add_argument("--out", help="run folder, by default $SIGNOFF_DIR")
    parser.add_argument("--root", default=".", help="project root holding rtl/ and benches/")
    args = parser.parse_args(argv)

    folder = args.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("okalo.logic: give --out or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    root = Path(args.root).resolve()

    try:
        bench, reset = measure(root, folder)
    except (LogicError, OSError) as failure:
        print(f"okalo.logic: {failure}", file=sys.stderr)
        return 1
    for line in figures(bench, reset):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
