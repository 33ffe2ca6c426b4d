"""Impulse sensitivity against injected tones"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from okalo.contributions import ContributionError
from okalo.frequency import RecordError, amplitude, find_frequency, read_record
from okalo.isf import SensitivityError, excess_phase, extract_paired_isf
from okalo.model import ModelError
from okalo.phase_noise import (IMPULSE_TIME, IMPULSE_WIDTH, SESSIONS, SKIP, STEP_TIME, STEPS, BenchError, deck_head,
                               impulse_plan, write_impulse_deck, write_step_deck)
from okalo.sessions import SessionError, run_decks
from okalo.sensitivity import step_sensitivity

OFFSET = 20e6
TONE = 10e-6
TONE_START = 40e-9
TONE_CYCLES = 3
# Leave the tone's own start-up out of the fit
FIT_START = 60e-9
LIMIT_DB = 1.0

# Slow tone into top, two periods after the same start
TOP_OFFSET = 1e6
TOP_TONE = 5e-6
TOP_CYCLES = 2
TOP_FIT_START = 100e-9


class CheckError(ValueError):
    """A tone record from which no sideband can be read."""


def log(message):
    print(f"okalo.isf_check: {message}", file=sys.stderr, flush=True)


def write_tone_deck(folder, record, title, node, amplitude, frequency, step, stop, header, netlist, root):
    """Write a running deck with a sinusoidal current into node, saving the tank to record."""
    text = deck_head(f"OKALO impulse sensitivity check, {title}", header, netlist, root)
    text += f""".include {root}/benches/running.spice

* Tone
* The reference keeps the tone at zero, so both runs share their breakpoints.
itone 0 xdut.{node} sin(0 {amplitude} {frequency:.6e} {TONE_START:g} 0 0)

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
save v(xdut.tp) v(xdut.tn)
tran {step:g} {stop:.6e} 0 {step:g}
wrdata {record}.txt v(xdut.tp) v(xdut.tn)
rusage totalcputime
.endc
.end
"""
    (folder / f"{record}.spice").write_text(text)


def write_tone_decks(folder, name, strength, frequency, header, netlist, root):
    """Write the tank tone's and the top tone's decks of one run."""
    write_tone_deck(folder, f"tone_{name}", f"tone ({name})", "tp", f"{{{strength}*{TONE:g}}}",
                    frequency + OFFSET, IMPULSE_TIME, TONE_START + TONE_CYCLES / OFFSET, header, netlist, root)
    write_tone_deck(folder, f"top_tone_{name}", f"tone into top ({name})", "top", f"{{{strength}*{TOP_TONE:g}}}",
                    TOP_OFFSET, STEP_TIME, TONE_START + TOP_CYCLES / TOP_OFFSET, header, netlist, root)


def tone_phase(reference, injected, offset, start):
    """Return the peak excess phase in rad at offset Hz, fitted from start seconds on.

    The excess phase of the injected record against the reference is
    fitted with a sinusoid at the offset plus a constant and a slope, so a
    small frequency pull does not leak into the sideband.
    """
    crossing, excess = excess_phase(reference, injected)
    time = crossing[:, 0]
    keep = time >= start
    cycles = (time[keep][-1] - start) * offset if np.any(keep) else 0
    if cycles < 1:
        raise CheckError(f"{cycles:.2f} cycles of the offset after {start * 1e9:g} ns, at least 1 is needed")
    time, excess = time[keep], excess[keep]
    omega = 2 * math.pi * offset
    basis = np.column_stack([np.cos(omega * time), np.sin(omega * time), np.ones_like(time), time - start])
    solution, *_ = np.linalg.lstsq(basis, excess, rcond=None)
    return float(math.hypot(solution[0], solution[1]))


def predicted_phase(isf, tone, offset):
    """Return the peak excess phase in rad that the ISF's first harmonic gives for a tone near the carrier.

    dphi/dt = h(theta) i(t), and the product of c1 cos(theta) with a tone of
    peak I at f0 + offset leaves c1 I / 2 at the offset.
    """
    c1 = math.hypot(isf.a[0], isf.b[0])
    return c1 * tone / (2 * 2 * math.pi * offset)


def step_sideband_dbc(slope, tone, offset):
    """Return each sideband in dBc that a static df/dI of slope Hz/A gives for a current tone.

    A tone of peak I at the offset moves the frequency by K I in peak, so
    the phase swings by beta = K I / f_m and each sideband lies at beta / 2.
    """
    beta = abs(slope) * tone / offset
    if not beta > 0:
        raise CheckError(f"df/dI of {slope:.4g} Hz/A gives no sideband")
    return 20 * math.log10(beta / 2)


def sideband_dbc(phase):
    """Return each sideband in dBc of a fitted peak phase in rad."""
    if not phase > 0:
        raise CheckError(f"peak phase of {phase:.4g} rad gives no sideband")
    return 20 * math.log10(phase / 2)


def top_sidebands(phase, slope):
    """Return (transistors' sideband in dBc, step's sideband in dBc, their difference in dB) of the tone into top."""
    simulated = sideband_dbc(phase)
    stepped = step_sideband_dbc(slope, TOP_TONE, TOP_OFFSET)
    return simulated, stepped, simulated - stepped


def main(argv=None):
    parser = argparse.ArgumentParser(prog="okalo.isf_check", description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        log("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the model header and the blocks")
        return 1
    root = Path.cwd().resolve()
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        return run(folder, header, netlist, root)
    except (BenchError, SessionError, CheckError, RecordError, SensitivityError, ModelError, ContributionError, OSError) as error:
        log(str(error))
        return 1


def run(folder, header, netlist, root):
    # Find the carrier and the step's df/dI at top
    for name, extra, _, _ in STEPS[:2]:
        write_step_deck(folder, name, extra, header, netlist, root)
    run_decks(folder, ["step_reference.spice", "step_top.spice"], SESSIONS, "okalo.isf_check")
    reference = read_record(folder / "step_reference.txt")
    frequency = find_frequency(*reference, skip=SKIP)
    swing = amplitude(*reference, skip=SKIP)
    slope, _ = step_sensitivity(reference, read_record(folder / "step_top.txt"), STEPS[1][2], SKIP)
    log(f"carrier {frequency / 1e9:.4f} GHz, {swing * 1e3:.0f} mV differential peak, "
        f"df/dI at top {slope / 1e9:+.2f} MHz/mA")

    # Take the ISF at tp and inject the tone
    plan = impulse_plan(1 / frequency, swing)
    for name, strength in (("reference", 0), ("injected", 1)):
        write_impulse_deck(folder, name, strength, plan, header, netlist, root, 1 / frequency)
        write_tone_decks(folder, name, strength, frequency, header, netlist, root)
    log(f"running the impulse chains, a {TONE * 1e6:g} uA tone at {OFFSET / 1e6:g} MHz above the carrier into tp "
        f"and a {TOP_TONE * 1e6:g} uA tone at {TOP_OFFSET / 1e6:g} MHz into top")
    decks = ["top_tone_reference.spice", "top_tone_injected.spice", "impulse_reference.spice",
             "impulse_injected.spice", "tone_reference.spice", "tone_injected.spice"]
    run_decks(folder, decks, SESSIONS, "okalo.isf_check")
    times, charges, nodes = plan
    at_tp = np.array([node == "tp" for node in nodes])
    centres = times + IMPULSE_WIDTH / 2
    impulse_reference = read_record(folder / "impulse_reference.txt")
    impulse_injected = read_record(folder / "impulse_injected.txt")
    isf = extract_paired_isf(impulse_reference, impulse_injected, centres, charges, select=at_tp)
    isf_top = extract_paired_isf(impulse_reference, impulse_injected, centres, charges, select=~at_tp)

    # Compare the sidebands
    measured = tone_phase(read_record(folder / "tone_reference.txt"), read_record(folder / "tone_injected.txt"),
                          OFFSET, FIT_START)
    predicted = predicted_phase(isf, TONE, OFFSET)
    error = 20 * math.log10(measured / predicted)
    log(f"peak phase {measured * 1e3:.3f} mrad from the transistors, {predicted * 1e3:.3f} mrad from the ISF "
        f"(c1 {math.hypot(isf.a[0], isf.b[0]):.3e} rad/C), {error:+.2f} dB against a limit of {LIMIT_DB:g} dB")
    print(f"sideband_sim_dbc = {20 * math.log10(measured / 2):.2f}")
    print(f"sideband_isf_dbc = {20 * math.log10(predicted / 2):.2f}")
    print(f"sideband_error_db = {error:.2f}")

    # Compare the slow tone at top with the step and with the ISF's mean
    top_phase = tone_phase(read_record(folder / "top_tone_reference.txt"),
                           read_record(folder / "top_tone_injected.txt"), TOP_OFFSET, TOP_FIT_START)
    transistors = top_phase * TOP_OFFSET / TOP_TONE
    log(f"tone into top: peak phase {top_phase * 1e3:.2f} mrad, {transistors / 1e9:.2f} MHz/mA in size, against "
        f"{abs(slope) / 1e9:.2f} MHz/mA from the step and {abs(isf_top.h0) / (2 * math.pi) / 1e9:.2f} MHz/mA "
        f"from the ISF's mean")

    # Report a miss of the top sideband without failing on it
    simulated, stepped, top_error = top_sidebands(top_phase, slope)
    verdict = "within" if abs(top_error) <= LIMIT_DB else "outside"
    log(f"tone into top: sideband {simulated:.2f} dBc from the transistors, {stepped:.2f} dBc from the step's df/dI, "
        f"{top_error:+.2f} dB, {verdict} the {LIMIT_DB:g} dB limit")
    print(f"top_sideband_sim_dbc = {simulated:.2f}")
    print(f"top_sideband_step_dbc = {stepped:.2f}")
    print(f"top_sideband_error_db = {top_error:.2f}")
    print(f"top_tone_mhz_per_ma = {transistors / 1e9:.2f}")
    print(f"top_step_mhz_per_ma = {abs(slope) / 1e9:.2f}")
    print(f"top_h0_mhz_per_ma = {abs(isf_top.h0) / (2 * math.pi) / 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
