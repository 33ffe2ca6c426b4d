#!/usr/bin/env python3
"""gm/ID table generator"""

import argparse
import concurrent.futures
import math
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parent.parent
OUTPUT = REPO / "tables" / "gmid"

DEVICES = {
    "sky130_fd_pr__nfet_01v8_lvt": (0.15, 0.5),
    "sky130_fd_pr__nfet_01v8": (0.15, 0.5, 1.0),
    "sky130_fd_pr__pfet_01v8": (0.15, 0.5, 1.0),
}

# Process, resistor and capacitor corner, temperature, supply
CORNERS = {
    "tt": ("tt", "typical", "typical", 27, 1.8),
    "ss_hot": ("ss", "high", "high", 85, 1.62),
    "ss_cold": ("ss", "high", "high", -20, 1.62),
    "ff_cold": ("ff", "low", "low", -20, 1.98),
}

WIDTH_UM = 5.0
DIFFUSION_UM = 0.29
VGS_STOP = 1.8
VGS_STEP = 0.02
VDS_VALUES = (0.3, 0.6, 0.9)
VGS_POINTS = round(VGS_STOP / VGS_STEP) + 1

SPICEINIT = """\
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
set num_threads=1
"""

COLUMNS = ("l_um", "vds_v", "vgs_v", "id_per_w_a_per_um", "gm_over_id_per_v",
           "gm_over_gds", "ft_hz", "cgg_per_w_f_per_um")
QUANTITIES = ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo")


class RunError(RuntimeError):
    """An ngspice run or a table that cannot be used."""


def short_name(device):
    return device.removeprefix("sky130_fd_pr__")


def table_name(device, corner):
    return f"{short_name(device)}_{corner}.csv"


def model_header(corner, pdk_root):
    """Return the model header of one corner, as the project's benches use it."""
    process, resistor, capacitor, temperature, supply = CORNERS[corner]
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    resistor_name = "nom" if resistor == "typical" else resistor
    capacitor_name = "nom" if capacitor == "typical" else capacitor
    includes = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{resistor_name}.spice",
        f"continuous/parameters_cap_{capacitor_name}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/res_{resistor}__cap_{capacitor}.spice",
        f"rescap/res_{resistor}__cap_{capacitor}__lin.spice",
    ]
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    lines += [f".include {combined / name}" for name in includes]
    lines += [f".temp {temperature}", f".param vdd={supply}"]
    return "\n".join(lines) + "\n"


def probe(index, device):
    return f"@m.xm{index}.m{device}"


def deck(device, corner, pdk_root, record):
    """Return an ngspice deck that sweeps every length of one device at one corner."""
    area = WIDTH_UM * DIFFUSION_UM
    perimeter = 2 * (WIDTH_UM + DIFFUSION_UM)
    lines = [f"* gm/ID sweep of {device} at {corner}", model_header(corner, pdk_root)]

    # Place one device a length on shared gate and drain
    for index, length in enumerate(DEVICES[device], start=1):
        lines.append(
            f"xm{index} d g 0 0 {device} w={WIDTH_UM:g} l={length:g} nf=1 "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")

    # The PMOS sources are reversed so that one positive sweep serves both types.
    if device.startswith("sky130_fd_pr__pfet"):
        lines += ["vg 0 g dc 0", "vd 0 d dc 0"]
    else:
        lines += ["vg g 0 dc 0", "vd d 0 dc 0"]

    # Sweep and write the operating-point values
    vectors = ["v(g)", "v(d)"]
    for index in range(1, len(DEVICES[device]) + 1):
        vectors += [f"{probe(index, device)}[{name}]" for name in QUANTITIES]
    vds_step = VDS_VALUES[1] - VDS_VALUES[0]
    lines += [
        ".control",
        "save " + " ".join(vectors),
        f"dc vg 0 {VGS_STOP:g} {VGS_STEP:g} vd {VDS_VALUES[0]:g} {VDS_VALUES[-1]:g} {vds_step:g}",
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata {record} " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_record(path, lengths):
    """Return table rows from an ngspice wrdata record of one sweep."""
    try:
        text = Path(path).read_text(encoding="ascii")
    except OSError as error:
        raise RunError(f"{path}: cannot read record ({error.strerror})") from None
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise RunError(f"{path}: record holds no data")
    expected = 3 + len(QUANTITIES) * len(lengths)
    values = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != expected:
            raise RunError(f"{path}: line {number}: {len(fields)} columns where {expected} are expected")
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            raise RunError(f"{path}: line {number}: non-numeric field") from None
    data = np.array(values)
    if data.shape[0] != VGS_POINTS * len(VDS_VALUES):
        raise RunError(
            f"{path}: record has {data.shape[0]} points where {VGS_POINTS * len(VDS_VALUES)} are expected")

    # Convert to magnitudes per width
    vgs = np.abs(data[:, 1])
    vds = np.abs(data[:, 2])
    rows = []
    for position, length in enumerate(lengths):
        start = 3 + position * len(QUANTITIES)
        current, gm, gds, cgg, cgso, cgdo, cgbo = np.abs(data[:, start:start + len(QUANTITIES)]).T

        # The device cgg excludes the overlap capacitances, which an AC
        # check of the gate current shows must be added for the total.
        total = cgg + cgso + cgdo + cgbo
        with np.errstate(divide="ignore", invalid="ignore"):
            columns = (
                np.full_like(vgs, length), vds, vgs, current / WIDTH_UM, gm / current,
                gm / gds, gm / (2 * math.pi * total), total / WIDTH_UM)
        rows.append(np.column_stack(columns))
    rows = np.vstack(rows)
    order = np.lexsort((rows[:, 2], rows[:, 1], rows[:, 0]))
    return rows[order]


def write_table(path, device, corner, rows, version):
    temperature = CORNERS[corner][3]
    with open(path, "w", encoding="ascii", newline="\n") as handle:
        handle.write("# Generated by scripts/gmid.py from ngspice sweeps, do not edit.\n")
        handle.write(f"# {device}, corner {corner}, {temperature} C, W = {WIDTH_UM:g} um, nf = 1, "
                     f"{version}\n")
        handle.write(",".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(
                f"{row[0]:g},{row[1]:.2f},{row[2]:.2f},{row[3]:.6e},{row[4]:.5g},"
                f"{row[5]:.5g},{row[6]:.5e},{row[7]:.5e}\n")


def sweep(device, corner, pdk_root, ngspice, folder):
    """Run one device at one corner and return its table rows."""
    stem = f"{short_name(device)}_{corner}"
    deck_path = folder / f"{stem}.spice"
    record = folder / f"{stem}.txt"
    deck_path.write_text(deck(device, corner, pdk_root, record.name), encoding="ascii")
    try:
        result = subprocess.run([ngspice, "-b", deck_path.name], cwd=folder,
                                capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"{stem}: cannot run {ngspice} ({error.strerror})") from None
    (folder / f"{stem}.log").write_text(result.stdout + result.stderr, encoding="utf-8")
    if result.returncode != 0:
        raise RunError(f"{stem}: ngspice exited with status {result.returncode}, "
                       f"see {folder / (stem + '.log')}")
    if not record.exists():
        raise RunError(f"{stem}: ngspice wrote no record, see {folder / (stem + '.log')}")

    rows = read_record(record, DEVICES[device])
    if rows.size == 0:
        raise RunError(f"{stem}: empty table")
    if not np.all(np.isfinite(rows)):
        count = int(np.count_nonzero(~np.all(np.isfinite(rows), axis=1)))
        raise RunError(f"{stem}: {count} rows hold NaN or infinite values")
    return rows


def ngspice_version(ngspice):
    try:
        result = subprocess.run([ngspice, "-v"], capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"cannot run {ngspice} ({error.strerror})") from None
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* ").split(":")[0].strip()
    raise RunError(f"{ngspice} -v printed no version")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="gmid.py", description="Build gm/ID tables of the SKY130 MOS devices with ngspice.")
    parser.add_argument("--output", type=Path, default=OUTPUT, help="folder for the CSV tables")
    parser.add_argument("--jobs", type=int, default=min(4, os.cpu_count() or 1),
                        help="ngspice runs at once, each one thread")
    parser.add_argument("--ngspice", default="ngspice", help="ngspice executable")
    parser.add_argument("--keep", action="store_true", help="keep the run folder")
    args = parser.parse_args(argv)

    # Check the kit
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("gmid.py: PDK_ROOT is not set", file=sys.stderr)
        return 1
    if not (Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "continuous").is_dir():
        print(f"gmid.py: no sky130A combined models under {pdk_root}", file=sys.stderr)
        return 1
    # Resolve ngspice before the runs change folder
    ngspice = shutil.which(args.ngspice)
    if ngspice is None:
        print(f"gmid.py: cannot find {args.ngspice}", file=sys.stderr)
        return 1
    ngspice = str(Path(ngspice).resolve())
    try:
        version = ngspice_version(ngspice)
    except RunError as error:
        print(f"gmid.py: {error}", file=sys.stderr)
        return 1

    # Prepare the run folder
    folder = Path(tempfile.mkdtemp(prefix="gmid_"))
    (folder / ".spiceinit").write_text(SPICEINIT, encoding="ascii")
    print(f"gmid.py: {version}, models from {pdk_root}, runs in {folder}", flush=True)

    # Run every device at every corner
    runs = [(device, corner) for device in DEVICES for corner in CORNERS]
    tables = {}
    failures = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {pool.submit(sweep, device, corner, pdk_root, ngspice, folder): (device, corner)
                   for device, corner in runs}
        for done, future in enumerate(concurrent.futures.as_completed(futures), start=1):
            device, corner = futures[future]
            try:
                rows = future.result()
            except RunError as error:
                failures += 1
                print(f"[{done}/{len(runs)}] FAIL {error}", flush=True)
                continue
            tables[device, corner] = rows
            print(f"[{done}/{len(runs)}] {short_name(device)} {corner}: {len(rows)} rows, "
                  f"peak gm/ID {rows[:, 4].max():.1f} /V", flush=True)

    # Write nothing unless every run passed, so the tables always come from one run.
    if failures:
        print(f"gmid.py: {failures} of {len(runs)} runs failed, no table written, "
              f"run folder kept at {folder}", file=sys.stderr)
        return 1
    args.output.mkdir(parents=True, exist_ok=True)
    for device, corner in runs:
        path = args.output / table_name(device, corner)
        write_table(path, device, corner, tables[device, corner], version)
        print(f"gmid.py: wrote {path} ({path.stat().st_size / 1e3:.0f} kB)", flush=True)

    # Report and clean up
    if args.keep:
        print(f"gmid.py: run folder kept at {folder}")
    else:
        shutil.rmtree(folder)
    print(f"gmid.py: {len(runs)} tables from {len(runs)} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
