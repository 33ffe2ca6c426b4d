#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import io
import math
import re
import sys
import tempfile
import tomllib
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402
from PIL.PngImagePlugin import PngInfo  # noqa: E402

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from okalo.figures import cycle_peaks, peak_swing, settle_time  # noqa: E402
from okalo.frequency import RecordError, read_record  # noqa: E402
from okalo.textio import finite_numbers, read_lines  # noqa: E402

LIMITS = REPO / "signoff" / "okalo.limits.toml"
LAYOUT = REPO / "doc" / "okalo_core_layout.png"

# Figure size in inches at DPI, about 640 by 400 pixels
SIZE = (6.4, 4.0)
DPI = 100
MAX_BYTES = 100_000
PALETTE = 64

BLE_LOW = 2.402e9
BLE_HIGH = 2.480e9
CODES = range(8)
MODES = {1: "high-performance", 0: "low-power"}

# Bench timing, as the decks drive it
STARTUP_ENABLE = 10e-9
STARTUP_SETTLED_SKIP = 210e-9
STARTUP_CORNERS = ("ss_hot", "ss_cold")
STARTUP_SAMPLE = 1
TOGGLE_TO_LOW_POWER = 700e-9
TOGGLE_TO_HIGH_PERFORMANCE = 1300e-9
TOGGLE_STOP = 1900e-9

NOISE_OFFSETS = (1e4, 1e7)
NOISE_AT = 1e6

FOLDER = re.compile(r"(?P<corner>.+?)(?:_mode_(?P<mode>[0-9.]+))?(?:_sample_(?P<sample>[0-9]+))?")


class PlotError(ValueError):
    """A run folder or record that a plot cannot be drawn from."""


def log(message):
    print(f"datasheet_plots: {message}", file=sys.stderr, flush=True)


# Limits and corners

def read_limits(path=LIMITS):
    """Return (corner names, {row name: limit row}) of the locked limits file."""
    try:
        data = tomllib.loads(Path(path).read_text(encoding="ascii"))
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as failure:
        raise PlotError(f"{path}: cannot read the limits ({failure})") from None
    corners = [entry.get("name") for entry in data.get("corner", [])]
    if not corners or not all(corners):
        raise PlotError(f"{path}: no named [[corner]] entries")
    rows = {entry.get("name"): entry for entry in data.get("spec", [])}
    return corners, rows


def limit(rows, name, key, path=LIMITS):
    """Return the number under key of row name, or raise PlotError."""
    value = rows.get(name, {}).get(key)
    if not isinstance(value, (int, float)):
        raise PlotError(f"{path}: row {name} has no {key}")
    return float(value)


# Run folders

def parse_folder(name):
    """Return (corner, mode or None, sample or None) of a run folder's name."""
    match = FOLDER.fullmatch(name)
    mode = match["mode"]
    if mode is not None:
        try:
            mode = float(mode)
        except ValueError:
            return name, None, None
    sample = int(match["sample"]) if match["sample"] else None
    return match["corner"], mode, sample


def find_run(roots, bench, corner, mode=None, sample=None):
    """Return the one folder of bench at corner, mode and sample under the run roots.

    Each root holds spec/BENCH/POINT folders, as both signoff sim --out and
    signoff run leave them. A folder found under two roots is an error,
    since the plot could not say which run it shows.
    """
    found = []
    seen = []
    for root in roots:
        for folder in sorted((Path(root) / "spec" / bench).glob("*")):
            if not folder.is_dir():
                continue
            seen.append(folder.name)
            key = parse_folder(folder.name)
            if key == (corner, None if mode is None else float(mode), sample):
                found.append(folder)
    wanted = " ".join([f"{bench} at {corner}"] + [f"mode {mode}"] * (mode is not None)
                      + [f"sample {sample}"] * (sample is not None))
    if not found:
        where = ", ".join(str(Path(root) / "spec" / bench) for root in roots)
        listed = ", ".join(sorted(set(seen))) or "no run folders"
        raise PlotError(f"no run of {wanted} in {where} ({listed})")
    if len(found) > 1:
        raise PlotError(f"more than one run of {wanted}: {', '.join(map(str, found))}")
    return found[0]


def record(folder, name):
    path = folder / name
    if not path.is_file():
        raise PlotError(f"{path}: missing record")
    return path


def written(paths):
    """Return the UTC time at which the last of the records was written."""
    stamp = max(path.stat().st_mtime for path in paths)
    return datetime.fromtimestamp(stamp, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


# Readers

def read_tuning_table(path):
    """Return {code: (vtune, f_hz)} arrays sorted by vtune from a tuning_table.txt."""
    lines = [line for line in read_lines(path, PlotError, "tuning table") if line.strip()]
    if not lines or lines[0].split() != ["code", "vtune", "f_hz"]:
        raise PlotError(f"{path}: line 1: header 'code vtune f_hz' expected")
    points = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 3:
            raise PlotError(f"{path}: line {number}: {len(fields)} fields where 3 are expected")
        code, vtune, frequency = finite_numbers(fields, f"{path}: line {number}", PlotError)
        if code not in CODES or frequency <= 0:
            raise PlotError(f"{path}: line {number}: code {fields[0]} or frequency {fields[2]} out of range")
        points.setdefault(int(code), []).append((vtune, frequency))
    table = {}
    for code in CODES:
        ends = sorted(points.get(code, []))
        if len({vtune for vtune, _ in ends}) != len(ends) or len(ends) < 2:
            raise PlotError(f"{path}: code {code} needs at least two distinct vtune points, has {len(ends)}")
        table[code] = tuple(np.array(column) for column in zip(*ends))
    return table


def read_noise_curve(path):
    """Return (offset_hz, L in dBc/Hz) from the offset_hz and total_dbc columns of a curve record."""
    lines = [line for line in read_lines(path, PlotError, "noise curve") if line.strip()]

    # Skip title lines down to the column header
    comments = 0
    while comments < len(lines) and lines[comments].startswith("#"):
        comments += 1
    if comments == 0:
        raise PlotError(f"{path}: line 1: a '# offset_hz ...' header is expected")
    names = lines[comments - 1].lstrip("#").split()
    if "offset_hz" not in names or "total_dbc" not in names:
        raise PlotError(f"{path}: line {comments}: the header lacks offset_hz or total_dbc")
    rows = []
    for number, line in enumerate(lines[comments:], start=comments + 1):
        fields = line.split()
        if len(fields) != len(names):
            raise PlotError(f"{path}: line {number}: {len(fields)} fields where {len(names)} are expected")
        rows.append(finite_numbers(fields, f"{path}: line {number}", PlotError))
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two offsets")
    data = np.array(rows)
    offset = data[:, names.index("offset_hz")]
    if np.any(offset <= 0) or np.any(np.diff(offset) <= 0):
        raise PlotError(f"{path}: offsets must be positive and rise from line to line")
    return offset, data[:, names.index("total_dbc")]


def read_log_figure(path, name):
    """Return the last value printed as 'name = value' in a bench log."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=(.*)$")
    values = [match[1].strip() for line in read_lines(path, PlotError, "log")
              if (match := pattern.match(line))]
    if not values:
        raise PlotError(f"{path}: no line '{name} = ...'")
    return finite_numbers(values[-1].split()[:1] or [""], f"{path}: {name}", PlotError)[0]


# Figure handling

def new_figure():
    return plt.figure(figsize=SIZE, dpi=DPI)


def save(figure, path):
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)

    # Store a palette image, which keeps the plots small in the repository
    buffer.seek(0)
    with Image.open(buffer) as image:
        info = PngInfo()
        info.add_text("Description", "Generated by scripts/datasheet_plots.py")
        palette = image.convert("RGB").quantize(colors=PALETTE, dither=Image.Dither.NONE)
        palette.save(path, optimize=True, pnginfo=info)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path}: {size} bytes, more than {MAX_BYTES}")
    log(f"drew {path.name} ({size // 1000} kB)")


def ghz_axis(axis):
    axis.yaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda value, _: f"{value / 1e9:.1f}"))


# Plots

def plot_tuning(roots, corners, output):
    """Draw every code's frequency against vtune at each corner in both modes."""
    tables = {}
    paths = []
    for corner in corners:
        for mode in MODES:
            path = record(find_run(roots, "tuning", corner, mode), "tuning_table.txt")
            tables[corner, mode] = read_tuning_table(path)
            paths.append(path)
    log(f"read {len(paths)} tuning tables")

    # One panel a corner, shared axes
    figure = new_figure()
    columns = 2
    rows = math.ceil(len(corners) / columns)
    axes = figure.subplots(rows, columns, sharex=True, sharey=True, squeeze=False).ravel()
    colours = plt.get_cmap("viridis")(np.linspace(0, 0.9, len(CODES)))
    for axis, corner in zip(axes, corners):
        axis.axhspan(BLE_LOW, BLE_HIGH, color="0.85", lw=0)
        for mode, style in ((1, "-"), (0, "--")):
            for code in CODES:
                vtune, frequency = tables[corner, mode][code]
                label = f"code {code}" if mode == 1 else None
                axis.plot(vtune, frequency, style, marker="o", ms=2.5, lw=1, color=colours[code], label=label)
        axis.text(0.97, 0.95, corner, transform=axis.transAxes, ha="right", va="top", fontsize=9)
        axis.tick_params(labelsize=8)
        ghz_axis(axis)
    for axis in axes[len(corners):]:
        axis.set_visible(False)
    for axis in axes[(rows - 1) * columns:]:
        axis.set_xlabel("vtune (V)", fontsize=8)
    for axis in axes[::columns]:
        axis.set_ylabel("frequency (GHz)", fontsize=8)
    figure.suptitle("Tuning curves, solid high-performance, dashed low-power", fontsize=10)
    figure.legend(*axes[0].get_legend_handles_labels(), loc="center right", fontsize=7, frameon=False)
    figure.tight_layout(rect=(0, 0, 0.86, 1), pad=0.4, h_pad=0.3, w_pad=0.3)
    save(figure, output / "tuning.png")

    counts = sorted({len(points[0]) for table in tables.values() for points in table.values()})
    points = " or ".join(map(str, counts))
    caption = (f"The frequency of every bank code against `vtune` at {', '.join(corners[:-1])} and {corners[-1]}, "
               f"high-performance mode solid and low-power mode dashed, with the BLE band of 2.402 to 2.480 GHz "
               f"shaded. Each code was simulated at {points} values of `vtune`, and the straight lines only join "
               f"those points.")
    return "tuning.png", caption, paths


def startup_envelope(time, signal, enable):
    """Return (time from enable, per-cycle peak) of a start-up record."""
    moments, peaks = cycle_peaks(time, signal, enable, time[-1])
    return moments - enable, peaks


def plot_startup(roots, rows, output):
    """Draw the tank envelope from enable at the start-up corners in low-power mode."""
    bound = limit(rows, "startup", "max") * 1e-9
    figure = new_figure()
    axis = figure.add_subplot()
    paths = []
    notes = []
    for corner, colour in zip(STARTUP_CORNERS, ("tab:red", "tab:blue")):
        folder = find_run(roots, "startup", corner, 0, STARTUP_SAMPLE)
        run_path, settled_path = record(folder, "startup_run.txt"), record(folder, "startup_settled.txt")
        time, signal = read_record(run_path)
        final = peak_swing(*read_record(settled_path), skip=STARTUP_SETTLED_SKIP)
        t90 = settle_time(time, signal, final) - STARTUP_ENABLE
        moments, peaks = startup_envelope(time, signal, STARTUP_ENABLE)
        log(f"start-up at {corner}: final {final * 1e3:.0f} mV, 90% after {t90 * 1e9:.1f} ns")
        axis.plot(moments * 1e9, peaks * 1e3, color=colour, lw=1.2, label=f"{corner}, t90 = {t90 * 1e9:.0f} ns")
        axis.axhline(0.9 * final * 1e3, color=colour, ls=":", lw=1)
        paths += [run_path, settled_path]
        notes.append(f"{corner} reaches 90% of {final * 1e3:.0f} mV after {t90 * 1e9:.1f} ns")
    axis.axvline(bound * 1e9, color="black", ls="--", lw=1, label=f"limit {bound * 1e9:.0f} ns")
    axis.set_xlim(0, None)
    axis.set_ylim(0, None)
    axis.set_xlabel("time from enable (ns)")
    axis.set_ylabel("differential peak (mV)")
    axis.set_title(f"Start-up in low-power mode, sample {STARTUP_SAMPLE}", fontsize=10)
    axis.legend(fontsize=8, loc="lower right")
    figure.tight_layout(pad=0.4)
    save(figure, output / "startup.png")

    caption = (f"The per-cycle peak of the differential tank voltage after `en` rises at "
               f"{' and '.join(STARTUP_CORNERS)} in low-power mode, mismatch sample {STARTUP_SAMPLE}. Dotted lines "
               f"are 90% of each corner's settled amplitude and the dashed line is the {bound * 1e9:.0f} ns "
               f"limit. In this run {' and '.join(notes)}.")
    return "startup.png", caption, paths


def plot_toggle(roots, output):
    """Draw the tank envelope through a low-power request and back."""
    folder = find_run(roots, "mode_toggle", "tt")
    tank, run_log = record(folder, "toggle_tank.txt"), record(folder, "run.log")
    high = read_log_figure(run_log, "idd_high_performance_ma")
    low = read_log_figure(run_log, "idd_low_power_ma")
    time, signal = read_record(tank)
    log(f"mode toggle: {time.size} samples, {high:.2f} mA high-performance, {low:.2f} mA low-power")

    # Allow for rounding in the last time step of the record
    if time[-1] < TOGGLE_STOP * (1 - 1e-6):
        raise PlotError(f"{tank}: the record ends at {time[-1] * 1e9:g} ns, before {TOGGLE_STOP * 1e9:g} ns")
    moments, peaks = cycle_peaks(time, signal, time[0], time[-1])

    figure = new_figure()
    axis = figure.add_subplot()
    axis.plot(moments * 1e9, peaks * 1e3, color="tab:blue", lw=1)
    for moment, name in ((TOGGLE_TO_LOW_POWER, "low-power request"),
                         (TOGGLE_TO_HIGH_PERFORMANCE, "high-performance request")):
        axis.axvline(moment * 1e9, color="black", ls="--", lw=1)
        axis.annotate(name, (moment * 1e9, 1), xycoords=("data", "axes fraction"), xytext=(3, -3),
                      textcoords="offset points", ha="left", va="top", fontsize=8)
    axis.set_ylim(0, peaks.max() * 1.15e3)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("differential peak (mV)")
    axis.set_title(f"Mode toggle at tt ({high:.2f} mA high-performance, {low:.2f} mA low-power)", fontsize=10)
    figure.tight_layout(pad=0.4)
    save(figure, output / "mode_toggle.png")

    caption = (f"The per-cycle peak of the differential tank voltage at tt from the start of the run, with "
               f"low-power mode requested from the control logic at {TOGGLE_TO_LOW_POWER * 1e9:.0f} ns and "
               f"high-performance mode again at {TOGGLE_TO_HIGH_PERFORMANCE * 1e9:.0f} ns. The supply current is "
               f"{high:.2f} mA in high-performance mode and {low:.2f} mA in low-power mode.")
    return "mode_toggle.png", caption, [tank, run_log]


def plot_noise(roots, rows, corner, output):
    """Draw phase noise against offset in both modes and with the tail filter bypassed."""
    curves = [("high-performance", 1, "pn_curve_filter.txt", "tab:blue", "-", "in high-performance mode"),
              ("low-power", 0, "pn_curve_filter.txt", "tab:red", "-", "in low-power mode"),
              ("high-performance, filter bypassed", 1, "pn_curve_bypass.txt", "tab:blue", ":",
               "with the filter bypassed")]
    bounds = [(limit(rows, "phase_noise_hp", "max"), "tab:blue", "high-performance limit"),
              (limit(rows, "phase_noise_lp", "max"), "tab:red", "low-power limit")]
    figure = new_figure()
    axis = figure.add_subplot()
    paths = []
    notes = []
    for name, mode, file, colour, style, where in curves:
        path = record(find_run(roots, "phase_noise", corner, mode), file)
        offset, noise = read_noise_curve(path)
        if offset[0] > NOISE_OFFSETS[0] or offset[-1] < NOISE_OFFSETS[1]:
            raise PlotError(f"{path}: the offsets do not span {NOISE_OFFSETS[0]:g} to {NOISE_OFFSETS[1]:g} Hz")
        axis.semilogx(offset, noise, style, marker="o", ms=3, color=colour, lw=1.2, label=name)
        paths.append(path)
        at = np.interp(math.log10(NOISE_AT), np.log10(offset), noise)
        notes.append(f"{at:.1f} dBc/Hz {where}")
    for value, colour, name in bounds:
        axis.plot([NOISE_AT], [value], marker="_", ms=18, mew=2.5, color=colour, ls="none", label=name)
    log(f"phase noise at {corner}, 1 MHz: {', '.join(notes)}")
    axis.set_xlim(*NOISE_OFFSETS)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_title(f"Phase noise at {corner}", fontsize=10)
    axis.grid(True, which="major", color="0.9", lw=0.6)
    axis.legend(fontsize=8, loc="upper right")
    figure.tight_layout(pad=0.4)
    save(figure, output / "phase_noise.png")

    caption = (f"The phase-noise estimate of the `phase_noise` bench at {corner} in both modes, and in "
               f"high-performance mode with the tail filter resistor bypassed. The bars at 1 MHz are the limits "
               f"({bounds[0][0]:.0f} and {bounds[1][0]:.0f} dBc/Hz), and the lines only join the offsets that the "
               f"bench computes. At 1 MHz this run gives {', '.join(notes[:-1])} and {notes[-1]}.")
    return "phase_noise.png", caption, paths


# README

def shown(path):
    """Return a path relative to the checkout where it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(REPO)) if path.is_relative_to(REPO) else str(path)


def provenance(paths):
    """Return the sentence that names the run folders and records behind one plot."""
    groups = {}
    for path in paths:
        groups.setdefault(path.parent.parent, {}).setdefault(path.parent.name, set()).add(path.name)
    parts = []
    for bench, folders in groups.items():
        names = sorted(set().union(*folders.values()))
        folders = sorted(folders)
        listed = ", ".join(f"`{folder}`" for folder in folders[:-1]) + " and " * (len(folders) > 1)
        parts.append(f"{' and '.join(f'`{name}`' for name in names)} in {listed}`{folders[-1]}` "
                     f"of `{shown(bench)}`")
    return f"Drawn from {'; '.join(parts)}, the last written {written(paths)}."


def write_readme(output, entries, source):
    lines = ["<!-- Generated by scripts/datasheet_plots.py from sign-off run folders; do not edit. -->", "",
             "# Datasheet plots", "",
             f"These plots were drawn by `scripts/datasheet_plots.py` from {source}. "
             "You can draw them again from a sign-off run with `make plots RUN=FOLDER`.", ""]
    for name, caption, paths in entries:
        lines.append(f"- `{name}`: {caption} {provenance(paths)}")
    lines.append(f"- `../{LAYOUT.name}`: The drawn core, plotted from `layout/okalo_core.py` by "
                 "`make layout PLOT=1`.")
    lines.append("")
    (output / "README.md").write_text("\n".join(lines), encoding="ascii")
    log("wrote README.md")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet_plots", description=__doc__)
    parser.add_argument("roots", nargs="+", type=Path,
                        help="run roots holding spec/BENCH/POINT folders, e.g. build/signoff/okalo")
    parser.add_argument("--output", type=Path, default=REPO / "doc" / "plots", help="folder for the plots")
    parser.add_argument("--noise-corner", default="tt", help="corner of the phase-noise plot")
    parser.add_argument("--source", help="the run to name in the README (default: the run roots)")
    args = parser.parse_args(argv)

    try:
        # Check the inputs
        for root in args.roots:
            if not (root / "spec").is_dir():
                raise PlotError(f"{root}: no spec folder, so not a signoff run root")
        if not LAYOUT.is_file():
            raise PlotError(f"{LAYOUT}: missing, draw it with make layout PLOT=1")
        corners, rows = read_limits()
        if args.noise_corner not in corners:
            raise PlotError(f"--noise-corner {args.noise_corner} is not a corner of {LIMITS.name}")
        args.output.mkdir(parents=True, exist_ok=True)

        # Draw every plot into a scratch folder first, so a failure leaves the old set whole
        with tempfile.TemporaryDirectory(dir=args.output) as scratch:
            scratch = Path(scratch)
            entries = [plot_tuning(args.roots, corners, scratch),
                       plot_startup(args.roots, rows, scratch),
                       plot_toggle(args.roots, scratch),
                       plot_noise(args.roots, rows, args.noise_corner, scratch)]
            source = args.source or "the run roots " + ", ".join(f"`{shown(root)}`" for root in args.roots)
            write_readme(scratch, entries, source)

            # Move the set into place
            for path in sorted(scratch.iterdir()):
                path.replace(args.output / path.name)
        log(f"{len(entries)} plots and README.md in {args.output}")
    except (PlotError, RecordError) as error:
        log(str(error))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
