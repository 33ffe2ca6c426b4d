"""Bank and varactor sweep with the coarse trim"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

from okalo.frequency import RecordError, find_frequency, read_record
from okalo.trim import CODES, TrimError, trim

VTUNE_ENDS = (0.2, 1.4)
DECK = "tuning.spice"

# Read after the fast-settle hold of the running drive
SKIP = 35e-9
TABLE = "tuning_table.txt"


def record_name(code, vtune):
    return f"tune_{code}_{round(vtune * 10)}.txt"


def write_deck(path, header, netlist, root):
    """Write one ngspice deck that runs every code at both ends of vtune."""
    runs = []
    for code in CODES:
        for vtune in VTUNE_ENDS:
            runs.append(f"""
alterparam code = {code}
alterparam vt = {vtune}
reset
tran 4p 60n 0 4p
linearize v(xdut.tp) v(xdut.tn)
wrdata {record_name(code, vtune)} v(xdut.tp) v(xdut.tn)
destroy all""")
    text = f"""* OKALO bank and varactor sweep
.include {header}
.include {netlist}
.param code=0 vt=0.2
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

    # Run every code at both ends of vtune in one session
    write_deck(folder / DECK, header, netlist, root)
    print(f"okalo.tuning: running {len(CODES) * len(VTUNE_ENDS)} transients in {folder / DECK}", file=sys.stderr)
    result = subprocess.run(["ngspice", "-b", DECK], cwd=folder, capture_output=True, text=True)
    (folder / "tuning.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(f"okalo.tuning: ngspice exited with {result.returncode}, see {folder / 'tuning.log'}", file=sys.stderr)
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
