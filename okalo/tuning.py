"""Bank and varactor sweep with the coarse trim"""

import argparse
import os
import sys
from pathlib import Path

from okalo.frequency import RecordError, find_frequency, read_record
from okalo.model import (FORCED_NODES, PHASES, ModelError, cycle_samples, forced_lines, forcing_elements, inductor,
                         model_frequency, read_admittance, read_nodes)
from okalo.sessions import SessionError, run_decks
from okalo.tank import TankError
from okalo.trim import CODES, TrimError, trim

VTUNE_ENDS = (0.2, 1.4)
DECK = "tuning_{group}.spice"
MODEL_DECK = "model_{group}.spice"
VCO_WITHOUT_INDUCTOR = "okalo_vco_tank_only.spice"

# Split the transients over this many ngspice runs of one thread each, so
# that the bench's wall time stays well inside its limit on the extracted core
GROUPS = 4

# Read after the fast-settle hold of the running drive
SKIP = 35e-9
TABLE = "tuning_table.txt"
MODEL_TABLE = "model_table.txt"
SAVED = " ".join(f"v(xdut.{node})" for node in FORCED_NODES)


def record_name(code, vtune):
    return f"tune_{code}_{round(vtune * 10)}.txt"


def admittance_name(code, vtune, phase):
    return f"admittance_{code}_{round(vtune * 10)}_{phase}.txt"


def write_deck(path, header, netlist, root, points):
    """Write one ngspice deck that runs the (code, vtune) points in one session."""
    runs = []
    for code, vtune in points:
        runs.append(f"""
alterparam code = {code}
alterparam vt = {vtune}
reset
tran 4p 50n 0 4p
linearize {SAVED}
wrdata {record_name(code, vtune)} {SAVED}
destroy all""")
    text = f"""* OKALO bank and varactor sweep
.include {header}
.include {netlist}
.param code={points[0][0]} vt={points[0][1]:g}
.include {root}/netlist/okalo_vco.spice
.include {root}/benches/fixture.spice
.include {root}/benches/running.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {SAVED}
{''.join(runs)}
rusage totalcputime
.endc
.end
"""
    Path(path).write_text(text)


def write_model_deck(path, header, netlist, root, points, samples):
    """Write one ngspice deck that takes the tank's admittance at every sampled phase of the points."""
    runs = []
    for code, vtune in points:
        runs += [f"alterparam code = {code}", f"alterparam vt = {vtune}", "reset"]
        runs += forced_lines(samples[(code, vtune)], lambda phase: admittance_name(code, vtune, phase))
    elements = "\n".join(forcing_elements())
    control = "\n".join(runs)
    text = f"""* OKALO tank admittance over the cycle
.include {header}
.include {netlist}
.param code={points[0][0]} vt={points[0][1]:g}
.include {VCO_WITHOUT_INDUCTOR}
.include {root}/benches/fixture.spice

* Enabled, fast-settle released
ven en 0 {{vdd}}
vfs fs 0 0

* Held nodes and the probe
{elements}

.control
set num_threads=1
set wr_singlescale
{control}
rusage totalcputime
.endc
.end
"""
    Path(path).write_text(text)


def write_vco_without_inductor(root, folder):
    """Copy the top level without its inductor, whose admittance the model adds itself."""
    lines = (root / "netlist" / "okalo_vco.spice").read_text().splitlines()
    kept = [line for line in lines if not line.lower().startswith("xind ")]
    if len(lines) - len(kept) != 1:
        raise ModelError(f"okalo_vco must instantiate the inductor on exactly one line, found {len(lines) - len(kept)}")
    (folder / VCO_WITHOUT_INDUCTOR).write_text("\n".join(kept) + "\n")


def measure(folder):
    """Return code -> (f at vtune 0.2 V, f at 1.4 V) in Hz from the records in folder."""
    ranges = {}
    for code in CODES:
        ends = []
        for vtune in VTUNE_ENDS:
            record = Path(folder) / record_name(code, vtune)
            time, signal = read_record(record)
            try:
                ends.append(find_frequency(time, signal, skip=SKIP))
            except RecordError as error:
                raise RecordError(f"code {code} at vtune {vtune:g} V: {error}") from None
        ranges[code] = tuple(ends)
    return ranges


def main(argv=None):
    parser = argparse.ArgumentParser(prog="okalo.tuning", description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    # Find the header, the blocks and the project
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print("okalo.tuning: SIGNOFF_HEADER and SIGNOFF_NETLIST must name the model header and the blocks",
              file=sys.stderr)
        return 1
    root = Path.cwd().resolve()
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Run every code at both ends of vtune, split over a few sessions
    points = [(code, vtune) for code in CODES for vtune in VTUNE_ENDS]
    groups = [points[index::GROUPS] for index in range(GROUPS)]
    for group, members in enumerate(groups):
        write_deck(folder / DECK.format(group=group), header, netlist, root, members)
    print(f"okalo.tuning: running {len(points)} transients in {GROUPS} ngspice sessions in {folder}",
          file=sys.stderr)
    try:
        run_decks(folder, [DECK.format(group=group) for group in range(GROUPS)], GROUPS, "okalo.tuning")
    except SessionError as error:
        print(f"okalo.tuning: {error}", file=sys.stderr)
        return 1

    # Measure and trim
    try:
        ranges = measure(folder)
        with open(folder / TABLE, "w", encoding="ascii") as table:
            table.write("code vtune f_hz\n")
            for code in CODES:
                for vtune, frequency in zip(VTUNE_ENDS, ranges[code]):
                    table.write(f"{code} {vtune:g} {frequency:.6e}\n")
        result = trim(ranges)
    except (RecordError, TrimError) as error:
        print(f"okalo.tuning: {error}", file=sys.stderr)
        return 1
    for code in CODES:
        low, high = sorted(ranges[code])
        print(f"code {code}: {low / 1e9:.4f} to {high / 1e9:.4f} GHz", file=sys.stderr)

    # Sample every point's last cycle and take the tank's admittance there
    try:
        tank = inductor(Path(netlist).read_text(encoding="ascii", errors="replace"))
        write_vco_without_inductor(root, folder)
        samples = {}
        for point in points:
            time, nodes = read_nodes(folder / record_name(*point), len(FORCED_NODES))
            samples[point] = cycle_samples(time, nodes)
        for group, members in enumerate(groups):
            write_model_deck(folder / MODEL_DECK.format(group=group), header, netlist, root, members, samples)
    except (RecordError, ModelError, OSError) as error:
        print(f"okalo.tuning: {error}", file=sys.stderr)
        return 1
    print(f"okalo.tuning: taking the tank's admittance at {PHASES} phases of {len(points)} points", file=sys.stderr)
    try:
        run_decks(folder, [MODEL_DECK.format(group=group) for group in range(GROUPS)], GROUPS, "okalo.tuning")
    except SessionError as error:
        print(f"okalo.tuning: {error}", file=sys.stderr)
        return 1

    # Compare the model with the transistors
    try:
        errors = []
        with open(folder / MODEL_TABLE, "w", encoding="ascii") as table:
            table.write("code vtune f_hz f_model_hz\n")
            for code, vtune in points:
                tables = [read_admittance(folder / admittance_name(code, vtune, phase)) for phase in range(PHASES)]
                time, differential = read_record(folder / record_name(code, vtune))
                model, transistors = model_frequency(tables, time, differential, tank, SKIP)
                table.write(f"{code} {vtune:g} {transistors:.6e} {model:.6e}\n")
                errors.append(100 * (model / transistors - 1))
                print(f"code {code} at {vtune:g} V: model {model / 1e9:.4f} GHz, transistors "
                      f"{transistors / 1e9:.4f} GHz ({errors[-1]:+.3f}%)", file=sys.stderr)
    except (RecordError, ModelError, TankError) as error:
        print(f"okalo.tuning: {error}", file=sys.stderr)
        return 1

    print("\n".join(result.figures()))
    print(f"model_error_pct = {max(abs(error) for error in errors):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
