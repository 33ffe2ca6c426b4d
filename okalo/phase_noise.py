"""Phase-noise estimate from the impulse sensitivity and .noise"""

import argparse
import math
import os
import sys
import time as clock
from pathlib import Path

import numpy as np

from okalo.contributions import (GATE_N, GATE_P, GROUPS, INDUCTOR, NODES, PAIR_GATES, PAIRS, PATHS, SUPPLY, SWITCHES,
                                 TAIL, TUNING, VTUNE, ContributionError, assign, core_nets, read_contributions)
from okalo.frequency import RecordError, amplitude, read_record
from okalo.isf import SensitivityError, extract_paired_isf
from okalo.model import FORCED_NODES, PHASES, ModelError, cycle_samples, forcing_elements, read_nodes
from okalo.sessions import SessionError, run_decks
from okalo.sensitivity import step_sensitivity

CODE = 4
VTUNE_CENTRE = 0.8

# Running transients, read after the fast-settle hold of the running drive
SKIP = 35e-9
STEP_STOP = 70e-9
STEP_TIME = 4e-12
STEP_CURRENT = 0.1e-3
STEP_VOLTAGE = 0.05

# Impulse chain
IMPULSE_TIME = 2e-12
IMPULSE_START = 40e-9
IMPULSE_SPACING = 6
IMPULSES = 16
IMPULSE_WIDTH = 20e-12
TANK_CAPACITANCE = 1.40e-12
CHARGE_FRACTION = 0.01
# Give the impulses at top four times the charge, because the sensitivity
# there is a third of the tank's and its mean is compared with the step's
# df/dI. The pairs cancel the larger second-order term.
TOP_CHARGE_FACTOR = 4

# Offsets at which noise at the offset is taken; the first two are judged
OFFSETS = (1e6, 1e5, 1e4, 1e7)
JUDGED = {1e6: "1m", 1e5: "100k"}

# Plan's budget lines at 1 MHz in high-performance mode, dBc/Hz
BUDGET = {PAIRS: -121, INDUCTOR: -121, TAIL: -126, TUNING: -128, SWITCHES: -130}
LOW_POWER_EXTRA = 6

# The tuning line assumes this K_VCO
PLAN_KVCO = 100e6
# The noise through vbp must stay this far below the pairs' own
PAIR_GATE_MARGIN = 20

SESSIONS = 3
HELD = ("tp", "tn", "top")
SAVED = " ".join(f"v(xdut.{node})" for node in FORCED_NODES)
TANK = "v(xdut.tp) v(xdut.tn)"

# Steps of the static sensitivities: name, extra netlist lines, step size,
# and the slow path they feed. Each varactor gate is stepped at its own tap,
# because the gates face opposite tank nodes and need not move the
# frequency alike.
TOP = "top"
STEPS = [
    ("reference", "", None, None),
    ("top", f"istep xdut.top 0 dc {STEP_CURRENT:g}", -STEP_CURRENT, TOP),
    ("vtune", f".param vt={VTUNE_CENTRE + STEP_VOLTAGE:g}", STEP_VOLTAGE, VTUNE),
    ("tvp", f"vstep xdut.xcore.tvp 0 dc {STEP_VOLTAGE:g}", STEP_VOLTAGE, GATE_P),
    ("tvn", f"vstep xdut.xcore.tvn 0 dc {STEP_VOLTAGE:g}", STEP_VOLTAGE, GATE_N),
    ("vbp", f"vstep xdut.vbp 0 dc {STEP_VOLTAGE:g}", STEP_VOLTAGE, PAIR_GATES),
    ("vdd", f".param dvdd={STEP_VOLTAGE:g}", STEP_VOLTAGE, SUPPLY),
]

# Slow sources of the share table: name, label, path, unit of the
# sensitivity with its scale, and the budget line that holds the source
SOURCES = [
    ("top", "current into top", TOP, ("MHz/mA", 1e9), TAIL),
    ("vtune", "vtune", VTUNE, ("MHz/V", 1e6), TUNING),
    ("vgp", "varactor gate vgp", GATE_P, ("MHz/V", 1e6), TUNING),
    ("vgn", "varactor gate vgn", GATE_N, ("MHz/V", 1e6), TUNING),
    ("vbp", "vbp", PAIR_GATES, ("MHz/V", 1e6), PAIRS),
    ("vdd", "vdd", SUPPLY, ("MHz/V", 1e6), None),
]


class BenchError(RuntimeError):
    """A simulation or a record that the estimate cannot use."""


def log(message):
    print(f"okalo.phase_noise: {message}", file=sys.stderr, flush=True)


def deck_head(title, header, netlist, root):
    return f"""* {title}
.include {header}
.include {netlist}
.param code={CODE} vt={VTUNE_CENTRE:g}
.include {root}/netlist/okalo_vco.spice
.include {root}/benches/fixture.spice
"""


def write_step_deck(folder, name, extra, header, netlist, root):
    saved = SAVED if name == "reference" else TANK
    text = deck_head(f"OKALO phase noise, {name} step", header, netlist, root)
    text += f""".include {root}/benches/running.spice

* Step
{extra}

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
save {saved}
tran {STEP_TIME:g} {STEP_STOP:g} 0 {STEP_TIME:g}
wrdata step_{name}.txt {saved}
rusage totalcputime
.endc
.end
"""
    (folder / f"step_{name}.spice").write_text(text)


def impulse_plan(period, amplitude_v):
    """Return (times, charges, node of each impulse) of the chain at tp and then top."""
    charge = CHARGE_FRACTION * TANK_CAPACITANCE * amplitude_v
    times, charges, nodes = [], [], []
    start = IMPULSE_START
    for node, factor in (("tp", 1), ("top", TOP_CHARGE_FACTOR)):
        for k in range(IMPULSES):
            # Keep each pair at one phase and move the next pair an eighth of a cycle on
            times.append(start + k * IMPULSE_SPACING * period + (k // 2) * period / (IMPULSES // 2))
            charges.append(factor * charge * (1 if k % 2 == 0 else -1))
            nodes.append(node)
        start = times[-1] + IMPULSE_SPACING * period + period / (2 * IMPULSES)
    return np.array(times), np.array(charges), nodes


def write_impulse_deck(folder, name, strength, plan, header, netlist, root, period):
    times, charges, nodes = plan
    sources = []
    for node in ("tp", "top"):
        points = ["0 0"]
        for when, charge, where in zip(times, charges, nodes):
            if where != node:
                continue
            peak = 2 * charge / IMPULSE_WIDTH
            points.append(f"{when:.6e} 0 {when + IMPULSE_WIDTH / 2:.6e} {{{strength}*{peak:.6e}}} "
                          f"{when + IMPULSE_WIDTH:.6e} 0")
        sources.append(f"iimp_{node} 0 xdut.{node} pwl({' '.join(points)})")
    stop = times[-1] + (IMPULSE_SPACING + 1) * period
    text = deck_head(f"OKALO phase noise, impulse chain ({name})", header, netlist, root)
    text += f""".include {root}/benches/running.spice

* Impulses
* The reference keeps these sources at zero, so both runs share their breakpoints.
{chr(10).join(sources)}

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
save {TANK}
tran {IMPULSE_TIME:g} {stop:.6e} 0 {IMPULSE_TIME:g}
wrdata impulse_{name}.txt {TANK}
rusage totalcputime
.endc
.end
"""
    (folder / f"impulse_{name}.spice").write_text(text)


# Terms of the weighted output, in series from out to ground: the held
# nodes' short-circuit currents, then the slow nodes' voltages
CURRENT_TERMS = [f"vhold{FORCED_NODES.index(node)}" for node in HELD]
VOLTAGE_TERMS = ["xdut.xcore.vwell", "xdut.xcore.vgp", "xdut.xcore.vgn", "xdut.xcore.gp1", "xdut.xcore.gp2", "vdd"]


def weight_names():
    return ([f"hw{index}" for index in range(len(CURRENT_TERMS))]
            + [f"ew{index}" for index in range(len(CURRENT_TERMS), len(CURRENT_TERMS) + len(VOLTAGE_TERMS))])


def weight_elements():
    lines = []
    sensed = CURRENT_TERMS + [f"{node} 0" for node in VOLTAGE_TERMS]
    count = len(sensed)
    for index, (name, what) in enumerate(zip(weight_names(), sensed)):
        upper = "out" if index == 0 else f"sum{index}"
        lower = "0" if index == count - 1 else f"sum{index + 1}"
        lines.append(f"{name} {upper} {lower} {what} 0")
    return lines


def noise_name(case, run, phase):
    return f"noise_{case}_{run}_{phase}.txt"


def noise_runs(weights_fast, weights_top, weights_tank, weights_voltage):
    """Return (run name, frequency, weights or a node) of every noise run at one phase."""
    runs = [("fast", None, weights_fast)]
    for offset in OFFSETS:
        runs.append((f"current_{offset:.0f}", offset, [a + b for a, b in zip(weights_top, weights_tank)]))
        runs.append((f"voltage_{offset:.0f}", offset, weights_voltage))
    for offset in JUDGED:
        runs.append((f"top_{offset:.0f}", offset, weights_top))
        runs.append((f"tank_{offset:.0f}", offset, weights_tank))
        runs.append((f"gate_{offset:.0f}", offset, "v(xdut.xcore.gate)"))
    return runs


def write_noise_deck(folder, case, header, netlist, root, samples, frequency, weights, bypass):
    names = weight_names()
    control = []
    for phase, values in enumerate(samples):
        control += [f"alter @vforce{node}[dc] = {value:.6f}" for node, value in enumerate(values)]
        for run, offset, weighting in noise_runs(*weights[phase]):
            point = frequency if offset is None else offset
            if isinstance(weighting, str):
                output = weighting
            else:
                output = "v(out)"
                control += [f"alter @{name}[gain] = {value:.6e}" for name, value in zip(names, weighting)]
            control += [f"noise {output} vref lin 1 {point:.6e} {point:.6e} 1",
                        f"print all > {noise_name(case, run, phase)}", "destroy all"]
    elements = "\n".join(forcing_elements(held=HELD, probe=False))
    short = "vbypass xdut.pbias xdut.xcore.gate 0" if bypass else "* Filter resistor in place"
    text = deck_head(f"OKALO phase noise, device densities over the cycle ({case})", header, netlist, root)
    text += f"""
* Enabled, fast-settle released
ven en 0 {{vdd}}
vfs fs 0 0

* Held nodes
* The tank nodes and the common node are held through 0 V sources, whose
* currents are the nodes' short-circuit noise. The inductor stays in, so
* its loss sends its noise current between the held tank nodes, and the
* forced DC difference across it only sets a current in the holding sources.
{elements}

* Filter bypass
{short}

* Reference input
* .noise needs a source with an AC value. This one drives only its own load.
vref ref 0 dc 0 ac 1
rref ref 0 1k

* Weighted output
{chr(10).join(weight_elements())}

.control
set num_threads=1
set numdgt=10
{chr(10).join(control)}
rusage totalcputime
.endc
.end
"""
    (folder / f"noise_{case}.spice").write_text(text)


def sensitivities(folder):
    """Return ({path: df/dx in Hz per A or V}, reference frequency, amplitude, samples)."""
    reference = read_record(folder / "step_reference.txt")
    result = {}
    frequency = None
    for name, _, step, path in STEPS[1:]:
        stepped = read_record(folder / f"step_{name}.txt")
        try:
            slope, frequency = step_sensitivity(reference, stepped, step, SKIP)
        except RecordError as error:
            raise BenchError(f"{name} step (step_{name}.txt against step_reference.txt): {error}") from None
        result[path] = slope
    time, nodes = read_nodes(folder / "step_reference.txt", len(FORCED_NODES))
    return result, frequency, amplitude(*reference, skip=SKIP), cycle_samples(time, nodes)


def slow_weights(slopes, isf_tp):
    """Return (top, tank, voltage) weights in Hz per A or V for the slow runs."""
    tank_weight = isf_tp.h0 / (2 * math.pi)
    top = [0.0, 0.0, slopes[TOP]] + [0.0] * len(VOLTAGE_TERMS)
    tank = [tank_weight, tank_weight, 0.0] + [0.0] * len(VOLTAGE_TERMS)
    voltage = [0.0] * len(CURRENT_TERMS) + [slopes[VTUNE], slopes[GATE_P], slopes[GATE_N],
                                            slopes[PAIR_GATES] / 2, slopes[PAIR_GATES] / 2, slopes[SUPPLY]]
    return top, tank, voltage


def fast_weights(isf_tp, isf_top):
    """Return the fast run's weights at each sampled phase, the ISFs less their means, in rad/C."""
    theta = 2 * math.pi * np.arange(PHASES) / PHASES
    tp = isf_tp.series(theta) - isf_tp.h0
    tn = isf_tp.series(theta + math.pi) - isf_tp.h0
    top = isf_top.series(theta) - isf_top.h0
    return [[tp[j], tn[j], top[j]] + [0.0] * len(VOLTAGE_TERMS) for j in range(PHASES)]


def combine(folder, case, core):
    """Return the phase-averaged device densities of one case.

    fast maps each device to mean(D^2) over the phases of the carrier run,
    slow[offset] and alone[run][offset] to the phase mean of its amplitude
    at the offset, and gate[offset] holds the tail gate's density at each
    phase.
    """
    fast = {}
    slow = {offset: {} for offset in OFFSETS}
    alone = {run: {offset: {} for offset in JUDGED} for run in ("top", "tank")}
    gate = {offset: [] for offset in JUDGED}
    groups = {}
    resistors = {}

    def add(store, device, value):
        store[device] = store.get(device, 0.0) + value

    for phase in range(PHASES):
        _, _, devices = read_contributions(folder / noise_name(case, "fast", phase))
        for device, density in devices.items():
            groups.setdefault(device, assign(device, core))
            add(fast, device, density ** 2 / PHASES)
            if device.endswith((".rbody", ".rhead")):
                add(resistors, device, density)
        for offset in OFFSETS:
            _, _, current = read_contributions(folder / noise_name(case, f"current_{offset:.0f}", phase))
            _, _, voltage = read_contributions(folder / noise_name(case, f"voltage_{offset:.0f}", phase))
            for device in set(current) | set(voltage):
                path = groups.setdefault(device, assign(device, core))[1]
                add(slow[offset], device, (current if path == NODES else voltage).get(device, 0.0) / PHASES)
                if device.endswith((".rbody", ".rhead")):
                    add(resistors, device, current.get(device, 0.0) + voltage.get(device, 0.0))
        for offset in JUDGED:
            for run, store in alone.items():
                _, _, devices = read_contributions(folder / noise_name(case, f"{run}_{offset:.0f}", phase))
                for device, density in devices.items():
                    if groups.setdefault(device, assign(device, core))[1] == NODES:
                        add(store[offset], device, density / PHASES)
            _, total, _ = read_contributions(folder / noise_name(case, f"gate_{offset:.0f}", phase))
            gate[offset].append(total)

    # Check that every poly resistor makes noise
    silent = sorted(device for device, density in resistors.items() if not density > 0)
    if not resistors or silent:
        raise BenchError(f"{case}: poly resistors that make no noise: {', '.join(silent[:5])}")
    return fast, slow, groups, alone, gate


def spoken(offset):
    """Return an offset as it is written, such as 100 kHz or 1 MHz."""
    return f"{offset / 1e6:g} MHz" if offset >= 1e6 else f"{offset / 1e3:g} kHz"


def dbc(power):
    with np.errstate(divide="ignore"):
        return float(10 * np.log10(power)) if power > 0 else -math.inf


def estimate(fast, slow, groups, offset):
    """Return {device: (white L, offset L)} in 1/Hz at one offset.

    fast holds mean(D^2) in (rad/s)^2/Hz, slow the phase-averaged amplitude
    in Hz/sqrt(Hz).
    """
    result = {}
    for device in groups:
        white = fast.get(device, 0.0) / (2 * (2 * math.pi * offset) ** 2)
        low = slow[offset].get(device, 0.0) ** 2 / (2 * offset ** 2)
        result[device] = (white, low)
    return result


def summarize(fast, slow, groups, offset):
    """Return (total L in dBc/Hz, {group: dBc/Hz}, {path: dBc/Hz}, fast total, slow total) at one offset."""
    parts = estimate(fast, slow, groups, offset)
    by_group = {group: 0.0 for group in GROUPS}
    by_path = {path: 0.0 for path in PATHS}
    white_total = low_total = 0.0
    for device, (white, low) in parts.items():
        group, path = groups[device]
        by_group[group] += white + low
        by_path[path] += low
        white_total += white
        low_total += low
    total = white_total + low_total
    return (dbc(total), {k: dbc(v) for k, v in by_group.items()}, {k: dbc(v) for k, v in by_path.items()},
            dbc(white_total), dbc(low_total))


def source_shares(slow, groups, alone, offset):
    """Return {source: L in 1/Hz} of the slow sources at one offset.

    The current into top is read from its own run, over the devices that
    no slow voltage node carries. Every voltage node takes the devices
    behind it, read from the weighted output.
    """
    shares = {name: 0.0 for name, *_ in SOURCES}
    by_path = {path: name for name, _, path, _, _ in SOURCES if path != TOP}
    for device, (_, path) in groups.items():
        if path in by_path:
            shares[by_path[path]] += slow[offset].get(device, 0.0) ** 2 / (2 * offset ** 2)
    shares["top"] = sum(value ** 2 for value in alone["top"][offset].values()) / (2 * offset ** 2)
    return shares


def pairs_own(fast, slow, groups, offset):
    """Return the pairs' L in 1/Hz at one offset, leaving out what reaches the frequency through vbp."""
    parts = estimate(fast, slow, groups, offset)
    return sum(white + low for device, (white, low) in parts.items() if groups[device] == (PAIRS, NODES))


def tuning_line(shares, kvco):
    """Return the tuning line's L in 1/Hz as measured and at the plan's K_VCO.

    The varactor gates' slopes follow the varactors' C-V slope as K_VCO
    does, so the whole line is scaled by (PLAN_KVCO / K_VCO)^2.
    """
    measured = shares["vtune"] + shares["vgp"] + shares["vgn"]
    return measured, measured * (PLAN_KVCO / kvco) ** 2


def against(share, line):
    """Return how far a share in dBc/Hz lies over or below a line."""
    return f"{share - line:.1f} dB over" if share > line else f"{line - share:.1f} dB below"


def share_table(fast, slow, groups, alone, slopes, offset, extra):
    """Return the lines of the slow sources' shares at one offset, each beside its budget line."""
    shares = source_shares(slow, groups, alone, offset)
    at_1m = offset == 1e6
    lines = ["    slow sources, each through its static sensitivity:",
             f"      {'source':<20} {'sensitivity':>17} {'dBc/Hz':>8}   budget line"]
    for name, label, path, (unit, scale), line in SOURCES:
        share = dbc(shares[name])
        head = f"      {label:<20} {slopes[path] / scale:+9.2f} {unit:<7} {share:8.1f}"
        if line == TAIL:
            budget = BUDGET[TAIL] + extra
            note = f"tail and filter, {budget} at 1 MHz, {against(share, budget)}" if at_1m else "tail and filter"
        elif line == TUNING:
            note = "tuning source and varactor bias (below)"
        elif line == PAIRS:
            own = dbc(pairs_own(fast, slow, groups, offset))
            limit = own - PAIR_GATE_MARGIN
            note = (f"pairs' gate bias, at most the pairs' own {own:.1f} less {PAIR_GATE_MARGIN} dB, "
                    f"{against(share, limit)}")
        else:
            note = "none"
        lines.append(f"{head}   {note}")

    # Add the tuning line, as measured and at the plan's K_VCO
    measured, planned = tuning_line(shares, slopes[VTUNE])
    budget = BUDGET[TUNING] + extra
    held = f", {budget} at 1 MHz, {against(dbc(measured), budget)}" if at_1m else ""
    cost = 20 * math.log10(abs(slopes[VTUNE]) / PLAN_KVCO)
    lines.append(f"      tuning source and varactor bias line, vtune and both gates: {dbc(measured):.1f}{held}")
    lines.append(f"        {dbc(planned):.1f} at the plan's K_VCO of {PLAN_KVCO / 1e6:.0f} MHz/V, so the measured "
                 f"{slopes[VTUNE] / 1e6:+.1f} MHz/V costs {cost:.1f} dB")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="okalo.phase_noise", description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    started = clock.time()

    # Find the header, the blocks, the project and the mode
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    mode = os.environ.get("SIGNOFF_MODE")
    if not header or not netlist or mode is None:
        log("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_MODE must name the model header, the blocks and the mode")
        return 1
    high_performance = float(mode) == 1
    root = Path.cwd().resolve()
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        return run(folder, header, netlist, root, high_performance, started)
    except (BenchError, SessionError, RecordError, SensitivityError, ModelError, ContributionError, OSError) as error:
        log(str(error))
        return 1


def run(folder, header, netlist, root, high_performance, started):
    core = core_nets(Path(netlist).read_text(encoding="ascii", errors="replace"))

    # Run the reference and the DC steps
    log(f"running {len(STEPS)} step transients at code {CODE}, vtune {VTUNE_CENTRE} V in {folder}")
    for name, extra, _, _ in STEPS:
        write_step_deck(folder, name, extra, header, netlist, root)
    run_decks(folder, [f"step_{name}.spice" for name, _, _, _ in STEPS], SESSIONS, "okalo.phase_noise")
    slopes, frequency, swing, samples = sensitivities(folder)
    period = 1 / frequency
    log(f"reference {frequency / 1e9:.4f} GHz, {swing * 1e3:.0f} mV differential peak")

    # Run the impulse chains
    plan = impulse_plan(period, swing)
    for name, strength in (("reference", 0), ("injected", 1)):
        write_impulse_deck(folder, name, strength, plan, header, netlist, root, period)
    log(f"running the impulse chains, {IMPULSES} impulses at tp and {IMPULSES} at top")
    run_decks(folder, ["impulse_reference.spice", "impulse_injected.spice"], SESSIONS, "okalo.phase_noise")

    # Extract the ISF at tp and top
    times, charges, nodes = plan
    centres = times + IMPULSE_WIDTH / 2
    reference = read_record(folder / "impulse_reference.txt")
    injected = read_record(folder / "impulse_injected.txt")
    at_tp = np.array([node == "tp" for node in nodes])
    isf_tp = extract_paired_isf(reference, injected, centres, charges, select=at_tp)
    isf_top = extract_paired_isf(reference, injected, centres, charges, select=~at_tp)
    write_isf(folder / "pn_isf.txt", isf_tp, isf_top)
    log(f"ISF at tp: rms {isf_tp.h_rms:.3e} rad/C, h0 {isf_tp.h0:+.3e} rad/C; at top: rms {isf_top.h_rms:.3e} "
        f"rad/C, h0 {isf_top.h0:+.3e} rad/C")

    # Take the device densities at the sampled phases
    top, tank, voltage = slow_weights(slopes, isf_tp)
    weights = [(fast, top, tank, voltage) for fast in fast_weights(isf_tp, isf_top)]
    cases = [("filter", False)] + ([("bypass", True)] if high_performance else [])
    for case, bypass in cases:
        write_noise_deck(folder, case, header, netlist, root, samples, frequency, weights, bypass)
    log(f"running .noise at {PHASES} phases for {', '.join(case for case, _ in cases)}")
    run_decks(folder, [f"noise_{case}.spice" for case, _ in cases], SESSIONS, "okalo.phase_noise")

    # Combine and report
    results = {}
    for case, _ in cases:
        results[case] = combine(folder, case, core)
    report(folder, results, slopes, isf_tp, isf_top, frequency, high_performance, started)
    return 0


def write_isf(path, isf_tp, isf_top):
    with open(path, "w", encoding="ascii") as record:
        record.write("# OKALO impulse sensitivity, written by okalo.phase_noise\n")
        record.write("# node phase_rad h_rad_per_c step_rad charge_c\n")
        for node, isf in (("tp", isf_tp), ("top", isf_top)):
            for phase, h, step, charge in zip(isf.phase, isf.h, isf.step, isf.charge):
                record.write(f"{node} {phase:.6f} {h:.6e} {step:.6e} {charge:.6e}\n")
        record.write("# node h0 a1 b1 a2 b2 a3 b3 (rad/C)\n")
        for node, isf in (("tp", isf_tp), ("top", isf_top)):
            terms = " ".join(f"{a:.6e} {b:.6e}" for a, b in isf.coefficients)
            record.write(f"series {node} {isf.h0:.6e} {terms}\n")


def gate_density(gate, offset):
    """Return the tail gate's density in V/sqrt(Hz), rms over the phases."""
    return math.sqrt(np.mean(np.square(gate[offset])))


def top_ratio_db(slopes, isf_top):
    """Return 20 log10 of the ISF's mean at top over the step's df/dI, in size."""
    return 20 * math.log10(abs(isf_top.h0 / (2 * math.pi)) / abs(slopes[TOP]))


def report(folder, results, slopes, isf_tp, isf_top, frequency, high_performance, started):
    extra = 0 if high_performance else LOW_POWER_EXTRA
    lines = []
    figures = {}
    shares = {}
    for case, (fast, slow, groups, alone, gate) in results.items():
        lines.append(f"{case}: filter resistor {'in place' if case == 'filter' else 'bypassed'}")
        for offset, label in JUDGED.items():
            total, by_group, by_path, white, low = summarize(fast, slow, groups, offset)
            figures[(case, label)] = total
            shares[(case, label)] = source_shares(slow, groups, alone, offset)
            lines.append(f"  {spoken(offset)}: total {total:.1f} dBc/Hz (white near the carrier {white:.1f}, "
                         f"at the offset {low:.1f})")
            for group in GROUPS:
                budget = BUDGET.get(group)
                note = f"   budget {budget + extra} at 1 MHz" if budget is not None and offset == 1e6 else ""
                lines.append(f"    {group:<34} {by_group[group]:8.1f}{note}")
            lines.append("    at the offset, by path:")
            for path in PATHS:
                lines.append(f"      {path:<32} {by_path[path]:8.1f}")
            power = sum(value ** 2 for value in alone["tank"][offset].values()) / (2 * offset ** 2)
            lines.append(f"      {'tank nodes through h0 alone':<32} {dbc(power):8.1f}")
            lines += share_table(fast, slow, groups, alone, slopes, offset, extra)
            lines.append(f"    tail gate density {1e9 * gate_density(gate, offset):.2f} nV/sqrt(Hz)")
        write_curve(folder / f"pn_curve_{case}.txt", fast, slow, groups)
        write_devices(folder / f"pn_devices_{case}.txt", fast, slow, groups)

    # Add the sensitivities and the tail gate in both states
    lines.append(f"static sensitivities at {frequency / 1e9:.4f} GHz: top {slopes[TOP] / 1e9:+.2f} MHz/mA, "
                 f"vtune {slopes[VTUNE] / 1e6:+.1f} MHz/V, varactor gate vgp {slopes[GATE_P] / 1e6:+.1f} MHz/V, "
                 f"varactor gate vgn {slopes[GATE_N] / 1e6:+.1f} MHz/V, vbp {slopes[PAIR_GATES] / 1e6:+.1f} MHz/V, "
                 f"vdd {slopes[SUPPLY] / 1e6:+.1f} MHz/V")
    sign = "" if isf_top.h0 * slopes[TOP] > 0 else ", of opposite sign"
    lines.append(f"current into top: df/dI {slopes[TOP] / 1e9:+.2f} MHz/mA from the step, ISF mean h0/(2 pi) "
                 f"{isf_top.h0 / (2 * math.pi) / 1e9:+.2f} MHz/mA, ratio {top_ratio_db(slopes, isf_top):+.1f} dB{sign}")
    for offset in JUDGED:
        states = [f"{1e9 * gate_density(results[case][4], offset):.2f} {name}"
                  for case, name in (("filter", "with the filter"), ("bypass", "bypassed")) if case in results]
        lines.append(f"tail gate at {spoken(offset)}: {', '.join(states)} (nV/sqrt(Hz))")
    table = "\n".join(lines)
    (folder / "pn_shares.txt").write_text(table + "\n")
    print(table, file=sys.stderr)
    log(f"done in {clock.time() - started:.0f} s")

    # Figures
    figure("pn_1m_dbc", figures[("filter", "1m")])
    figure("pn_100k_dbc", figures[("filter", "100k")])
    if "bypass" in results:
        figure("filter_gain_100k_db", figures[("bypass", "100k")] - figures[("filter", "100k")])
    for case, (_, _, _, _, gate) in results.items():
        prefix = "tail_gate" if case == "filter" else "tail_gate_bypass"
        for offset, label in JUDGED.items():
            figure(f"{prefix}_{label}_nv", 1e9 * gate_density(gate, offset))
    figure("top_dfdi_mhz_per_ma", slopes[TOP] / 1e9)
    figure("top_h0_mhz_per_ma", isf_top.h0 / (2 * math.pi) / 1e9)
    figure("top_h0_ratio_db", top_ratio_db(slopes, isf_top))
    figure("kvco_mhz_per_v", slopes[VTUNE] / 1e6, 1)
    figure("gate_vgp_mhz_per_v", slopes[GATE_P] / 1e6, 1)
    figure("gate_vgn_mhz_per_v", slopes[GATE_N] / 1e6, 1)
    at_1m = shares[("filter", "1m")]
    for name, *_ in SOURCES:
        figure(f"share_{name}_1m_dbc", dbc(at_1m[name]))
    measured, planned = tuning_line(at_1m, slopes[VTUNE])
    figure("share_tuning_1m_dbc", dbc(measured))
    figure("share_tuning_plan_kvco_1m_dbc", dbc(planned))


def figure(name, value, digits=2):
    """Print one figure, or log why it has no value."""
    if math.isfinite(value):
        print(f"{name} = {value:.{digits}f}")
    else:
        log(f"{name} is {value}, not printed")


def write_curve(path, fast, slow, groups):
    with open(path, "w", encoding="ascii") as record:
        record.write("# OKALO phase noise against offset, written by okalo.phase_noise\n")
        record.write("# offset_hz total_dbc white_dbc offset_dbc " + " ".join(g.replace(" ", "_") for g in GROUPS)
                     + "\n")
        for offset in sorted(OFFSETS):
            total, by_group, _, white, low = summarize(fast, slow, groups, offset)
            record.write(f"{offset:.6e} {total:.3f} {white:.3f} {low:.3f} "
                         + " ".join(f"{by_group[g]:.3f}" for g in GROUPS) + "\n")


def write_devices(path, fast, slow, groups):
    with open(path, "w", encoding="ascii") as record:
        record.write("# OKALO device noise densities, written by okalo.phase_noise\n")
        record.write("# device group path white_rad_per_s_rthz " + " ".join(
            f"slow_{offset:.0f}_hz_rthz" for offset in OFFSETS) + "\n")
        for device in sorted(groups):
            group, path_name = groups[device]
            record.write(f"{device} {group.replace(' ', '_')} {path_name.replace(' ', '_')} "
                         f"{math.sqrt(fast.get(device, 0.0)):.4e} "
                         + " ".join(f"{slow[offset].get(device, 0.0):.4e}" for offset in OFFSETS) + "\n")


if __name__ == "__main__":
    sys.exit(main())
