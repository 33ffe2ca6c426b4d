"""Bank and varactor sweep with the coarse trim"""

import argparse
import math
import os
import sys
from pathlib import Path

from okalo.frequency import MIN_CROSSINGS, RecordError, checked_record, find_frequency, read_record
from okalo.model import (FORCED_NODES, PHASES, ModelError, cycle_samples, forced_lines, forcing_elements, inductor,
                         model_frequency, read_admittance, read_nodes, tank_wiring)
from okalo.sensitivity import step_sensitivity
from okalo.sessions import SessionError, run_decks
from okalo.tank import TankError
from okalo.trim import CODES, TrimError, trim

VTUNE_ENDS = (0.2, 1.4)

# The control logic counts with vtune held here, so its trim tables need
# the transistors' frequency at this point too, in both modes.
VTUNE_MIDDLE = 0.8
TABLE_POINTS = (0.2, VTUNE_MIDDLE, 1.4)
DECK = "tuning_{group}.spice"
MODEL_DECK = "model_{group}.spice"
VCO_WITHOUT_INDUCTOR = "okalo_vco_tank_only.spice"

# Split the transients over this many ngspice runs of one thread each, so
# that the bench's wall time stays well inside its limit on the extracted core
GROUPS = 4

# Read after the fast-settle hold of the running drive
SKIP = 35e-9
STOP = 50e-9

# K_VCO steps as (reference vtune, stepped vtune), each judged at its
# reference. The steps at the ends reuse the sweep's transients.
KVCO_STEPS = ((0.2, 0.25), (0.8, 0.85), (1.4, 1.35))
KVCO_CODE = 4
KVCO_CENTRE = 0.8

# Stop the step transients once the frequency finder has its crossings, with
# two to spare, down to 2 GHz. Both records of a step are cut there, so they
# are measured over one window while the amplitude still settles.
LOWEST_FREQUENCY = 2.0e9
STEP_STOP = SKIP + (MIN_CROSSINGS + 2) / LOWEST_FREQUENCY

TABLE = "tuning_table.txt"
MODEL_TABLE = "model_table.txt"
KVCO_TABLE = "kvco_table.txt"
SAVED = " ".join(f"v(xdut.{node})" for node in FORCED_NODES)
TANK = "v(xdut.tp) v(xdut.tn)"


class KvcoError(RecordError):
    """Step records or a table from which no K_VCO can be taken."""


def record_name(code, vtune):
    return f"tune_{code}_{round(vtune * 1000)}.txt"


def admittance_name(code, vtune, phase):
    return f"admittance_{code}_{round(vtune * 1000)}_{phase}.txt"


def high_performance_mode(text):
    """Return True for SIGNOFF_MODE 1 (high-performance), False for 0, and raise ValueError otherwise."""
    value = float(text)
    if value not in (0, 1):
        raise ValueError(f"mode {text!r} is neither 0 nor 1")
    return value == 1


def transient_plan(high_performance):
    """Return the sessions' transients, each a list of (code, vtune, stop).

    Every session gets its share of the table's points and then of the K_VCO
    steps, so the sessions stay about equally long. The middle point runs as
    long as the ends, since its frequency goes into the table, and the K_VCO
    step at it reads only its first STEP_STOP seconds.
    """
    points = [(code, vtune, STOP) for code in CODES for vtune in TABLE_POINTS]
    steps = []
    if high_performance:
        for code in CODES:
            for pair in KVCO_STEPS:
                steps += [(code, vtune, STEP_STOP) for vtune in pair if vtune not in TABLE_POINTS]
    return [points[index::GROUPS] + steps[index::GROUPS] for index in range(GROUPS)]


def write_deck(path, header, netlist, root, points):
    """Write one ngspice deck that runs the (code, vtune, stop) points in one session."""
    runs = []
    for code, vtune, stop in points:
        # Keep every node of a sweep end for the model, and only the tank of a step
        written = SAVED if vtune in VTUNE_ENDS else TANK
        runs.append(f"""
alterparam code = {code}
alterparam vt = {vtune}
reset
tran 4p {stop:g} 0 4p
linearize {written}
wrdata {record_name(code, vtune)} {written}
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
    """Write one ngspice deck that takes the tank's current at every sampled phase of the points."""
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


def measure(folder, points=TABLE_POINTS):
    """Return code -> (f at each vtune of points) in Hz from the records in folder."""
    frequencies = {}
    for code in CODES:
        values = []
        for vtune in points:
            record = Path(folder) / record_name(code, vtune)
            time, signal = read_record(record)
            try:
                values.append(find_frequency(time, signal, skip=SKIP))
            except RecordError as error:
                raise RecordError(f"code {code} at vtune {vtune:g} V: {error}") from None
        frequencies[code] = tuple(values)
    return frequencies


def window(record, stop, name="record"):
    """Return the record up to stop seconds, or raise KvcoError if it ends before stop."""
    time, signal = checked_record(*record, error=KvcoError, name=name)
    if time.size < 2:
        raise KvcoError(f"{name}: fewer than two samples")

    # Allow a tenth of a sample for the rounding of the last time point
    slack = 0.1 * (time[-1] - time[-2])
    if time[-1] < stop - slack:
        raise KvcoError(f"{name}: ends at {time[-1] * 1e9:g} ns, before the window's end at {stop * 1e9:g} ns")
    keep = time <= stop + slack
    return time[keep], signal[keep]


def kvco(reference, stepped, step, skip=SKIP, stop=STEP_STOP):
    """Return K_VCO in MHz/V from two running transients a vtune step (V) apart.

    Both (time, differential voltage) records are read from skip to stop
    seconds. A record that shows no steady oscillation raises
    NotOscillating, and a zero or non-finite step raises StepError.
    """
    slope, _ = step_sensitivity(window(reference, stop, "reference record"), window(stepped, stop, "stepped record"),
                                step, skip)
    return slope / 1e6


def kvco_table(records, steps=KVCO_STEPS, skip=SKIP, stop=STEP_STOP):
    """Return {(code, reference vtune): K_VCO in MHz/V} for every code and step.

    records maps (code, vtune) to a (time, differential voltage) record.
    """
    table = {}
    for code in CODES:
        for reference, stepped in steps:
            for vtune in (reference, stepped):
                if (code, vtune) not in records:
                    raise KvcoError(f"code {code}: no record at vtune {vtune:g} V")
            try:
                table[(code, reference)] = kvco(records[(code, reference)], records[(code, stepped)],
                                                stepped - reference, skip, stop)
            except RecordError as error:
                raise type(error)(f"code {code} at vtune {reference:g} V: {error}") from None
    return table


def kvco_figures(table, code=KVCO_CODE, centre=KVCO_CENTRE):
    """Return the printed lines: the largest and smallest |K_VCO| and |K_VCO| of code at centre V."""
    if not table:
        raise KvcoError("no K_VCO values")
    for (entry_code, vtune), value in table.items():
        if not math.isfinite(value):
            raise KvcoError(f"code {entry_code} at vtune {vtune:g} V: K_VCO is {value}")
    if (code, centre) not in table:
        raise KvcoError(f"no K_VCO of code {code} at vtune {centre:g} V")
    magnitudes = [abs(value) for value in table.values()]
    return [
        f"kvco_max_mhz_per_v = {max(magnitudes):.3f}",
        f"kvco_min_mhz_per_v = {min(magnitudes):.3f}",
        f"kvco_mid_mhz_per_v = {abs(table[(code, centre)]):.3f}"]


def write_kvco_table(path, table, steps=KVCO_STEPS):
    """Write the K_VCO table with a title line that names this program."""
    stepped = dict(steps)
    lines = ["# okalo.tuning: K_VCO in MHz/V of every bank code, from two transients a vtune step apart",
             "code vtune vtune_stepped kvco_mhz_per_v"]
    lines += [f"{code} {vtune:g} {stepped[vtune]:g} {table[(code, vtune)]:.4f}" for code, vtune in sorted(table)]
    Path(path).write_text("\n".join(lines) + "\n", encoding="ascii")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="okalo.tuning", description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    # Find the header, the blocks, the project and the mode
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    mode = os.environ.get("SIGNOFF_MODE")
    if not header or not netlist or mode is None:
        print("okalo.tuning: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_MODE must name the model header, "
              "the blocks and the mode", file=sys.stderr)
        return 1
    try:
        high_performance = high_performance_mode(mode)
    except ValueError as error:
        print(f"okalo.tuning: SIGNOFF_MODE: {error}", file=sys.stderr)
        return 1
    root = Path.cwd().resolve()
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Run every code at both ends of vtune, and at the K_VCO steps, split over a few sessions
    # The steps run in high-performance mode only, where the phase noise is
    # judged, to hold down the bench's CI cost.
    sessions = transient_plan(high_performance)
    for group, members in enumerate(sessions):
        write_deck(folder / DECK.format(group=group), header, netlist, root, members)
    points = [(code, vtune) for code in CODES for vtune in VTUNE_ENDS]
    groups = [[(code, vtune) for code, vtune, _ in members if vtune in VTUNE_ENDS] for members in sessions]
    count = sum(len(members) for members in sessions)
    print(f"okalo.tuning: running {count} transients in {GROUPS} ngspice sessions in {folder}"
          + ("" if high_performance else ", low-power mode, so no K_VCO steps"), file=sys.stderr)
    try:
        run_decks(folder, [DECK.format(group=group) for group in range(GROUPS)], GROUPS, "okalo.tuning")
    except SessionError as error:
        print(f"okalo.tuning: {error}", file=sys.stderr)
        return 1

    # Measure and trim
    try:
        frequencies = measure(folder)
        with open(folder / TABLE, "w", encoding="ascii") as table:
            table.write("code vtune f_hz\n")
            for code in CODES:
                for vtune, frequency in zip(TABLE_POINTS, frequencies[code]):
                    table.write(f"{code} {vtune:g} {frequency:.6e}\n")
        ranges = {code: (values[0], values[-1]) for code, values in frequencies.items()}
        result = trim(ranges)
    except (RecordError, TrimError) as error:
        print(f"okalo.tuning: {error}", file=sys.stderr)
        return 1
    for code in CODES:
        low, high = sorted(ranges[code])
        print(f"code {code}: {low / 1e9:.4f} to {high / 1e9:.4f} GHz", file=sys.stderr)

    # Take K_VCO from the steps
    kvco_lines = []
    if high_performance:
        try:
            records = {}
            for code in CODES:
                for pair in KVCO_STEPS:
                    for vtune in pair:
                        records[(code, vtune)] = read_record(folder / record_name(code, vtune))
            slopes = kvco_table(records)
            kvco_lines = kvco_figures(slopes)
        except RecordError as error:
            print(f"okalo.tuning: K_VCO: {error}", file=sys.stderr)
            return 1
        write_kvco_table(folder / KVCO_TABLE, slopes)
        centres = [reference for reference, _ in KVCO_STEPS]
        print("K_VCO in MHz/V at vtune " + ", ".join(f"{vtune:g}" for vtune in centres) + " V", file=sys.stderr)
        for code in CODES:
            print(f"code {code}: " + " ".join(f"{slopes[(code, vtune)]:+8.2f}" for vtune in centres),
                  file=sys.stderr)

    # Sample every point's last cycle and take the tank's admittance there
    try:
        # Add the tank wiring to the inductor's series loss, since the model leaves the top level's copy out
        inductance, loss, pad = inductor(Path(netlist).read_text(encoding="ascii", errors="replace"))
        wiring = tank_wiring((root / "netlist" / "okalo_vco.spice").read_text(encoding="ascii", errors="replace"))
        tank = (inductance, loss + wiring, pad)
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
    print(f"okalo.tuning: taking the tank's current at {PHASES} phases of {len(points)} points", file=sys.stderr)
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

    print("\n".join(result.figures() + kvco_lines))
    print(f"model_error_pct = {max(abs(error) for error in errors):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
