"""Bank and varactor sweep with the coarse trim"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

from okalo.frequency import RecordError, find_frequency, read_record
from okalo.trim import CODES, TrimError, trim

VTUNE_ENDS = (0.2, 1.4)
DECK = "tuning_{group}.spice"
LOG = "tuning_{group}.log"

# Split the transients over this many ngspice runs of one thread each, so
# that the bench's wall time stays well inside its limit on the extracted core
GROUPS = 4

# Read after the fast-settle hold of the running drive
SKIP = 35e-9
TABLE = "tuning_table.txt"


def record_name(code, vtune):
    return f"tune_{code}_{round(vtune * 10)}.txt"


def write_deck(path, header, netlist, root, points):
    """Write one ngspice deck that runs the (code, vtune) points in one session."""
    runs = []
    for code, vtune in points:
        runs.append(f"""
alterparam code = {code}
alterparam vt = {vtune}
reset
tran 4p 50n 0 4p
linearize v(xdut.tp) v(xdut.tn)
wrdata {record_name(code, vtune)} v(xdut.tp) v(xdut.tn)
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
save v(xdut.tp) v(xdut.tn)
{''.join(runs)}
rusage totalcputime
.endc
.end
"""
    Path(path).write_text(text)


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
    runs = []
    for group, members in enumerate(groups):
        write_deck(folder / DECK.format(group=group), header, netlist, root, members)
        log = open(folder / LOG.format(group=group), "w", encoding="ascii", errors="replace")
        runs.append((group, log, subprocess.Popen(["ngspice", "-b", DECK.format(group=group)], cwd=folder,
                                                  stdout=log, stderr=subprocess.STDOUT)))
    print(f"okalo.tuning: running {len(points)} transients in {GROUPS} ngspice sessions in {folder}",
          file=sys.stderr)
    failed = []
    for group, log, process in runs:
        process.wait()
        log.close()
        if process.returncode != 0:
            failed.append(f"{folder / LOG.format(group=group)} (exit {process.returncode})")
    if failed:
        print(f"okalo.tuning: ngspice failed, see {', '.join(failed)}", file=sys.stderr)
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
    print("\n".join(result.figures()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
