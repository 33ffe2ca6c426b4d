"""Oscillator frequency model from the tank's current along the cycle"""

import math
import re

import numpy as np

from okalo.frequency import RecordError, find_frequency
from okalo.tank import cycle_slopes, harmonic_shift, harmonics, path_capacitance, zero_phase_frequency
from okalo.textio import finite_numbers, is_number, read_lines

PHASES = 16

# Every node that carries the swing or an AC-coupled bias, as seen from the
# bench's oscillator instance. Each is held at its value from the running
# transient while the tank's current is taken.
FORCED_NODES = [
    "tp", "tn", "top",
    "xcore.gp1", "xcore.gp2", "xcore.vgp", "xcore.vgn", "xcore.tvp", "xcore.tvn",
    "xcore.gate", "xcore.vwell",
    "xcore.s0p", "xcore.s0n", "xcore.s1p", "xcore.s1n", "xcore.s2p", "xcore.s2n",
    "xbuf.gp", "xbuf.gn",
]

# The current is read over this span, which holds every code's frequency
AC_START = 2.0e9
AC_STOP = 3.0e9
AC_POINTS = 11

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class ModelError(ValueError):
    """Model input that cannot be read or solved."""


def spice_number(text):
    """Return the value of a SPICE number such as 3n, 5.13 or 40f."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise ModelError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def inductor(netlist_text):
    """Return (L, R_s, C_pad) of the okalo_inductor subcircuit in a netlist.

    The subcircuit holds one inductor, one series resistor and a pad
    capacitor at each end, of equal value.
    """
    body = re.search(r"^\.subckt\s+okalo_inductor\b.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not body:
        raise ModelError("no okalo_inductor subcircuit in the netlist")
    values = {"l": [], "r": [], "c": []}
    for line in body.group(0).splitlines()[1:-1]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        kind = fields[0][0].lower()
        if kind not in values or len(fields) < 4:
            raise ModelError(f"okalo_inductor: unexpected line '{line.strip()}'")
        values[kind].append(spice_number(fields[3]))
    if len(values["l"]) != 1 or len(values["r"]) != 1 or len(values["c"]) != 2:
        raise ModelError("okalo_inductor must hold one inductor, one resistor and two pad capacitors")
    if values["c"][0] != values["c"][1]:
        raise ModelError(f"okalo_inductor pad capacitors differ ({values['c'][0]} and {values['c'][1]} F)")
    return values["l"][0], values["r"][0], values["c"][0]


def tank_wiring(vco_text):
    """Return the series resistance of the tank wiring in the okalo_vco subcircuit, both sides together.

    The wiring is one resistor on each tank net, named rw_tp and rw_tn.
    """
    body = re.search(r"^\.subckt\s+okalo_vco\b.*?^\.ends", vco_text, re.M | re.S | re.I)
    if not body:
        raise ModelError("no okalo_vco subcircuit in the top level")
    values = {}
    for line in body.group(0).splitlines():
        fields = line.split()
        if fields and fields[0].lower() in ("rw_tp", "rw_tn"):
            if len(fields) < 4:
                raise ModelError(f"okalo_vco: unexpected line '{line.strip()}'")
            values[fields[0].lower()] = spice_number(fields[3])
    if sorted(values) != ["rw_tn", "rw_tp"]:
        raise ModelError("okalo_vco must hold the tank wiring as rw_tp and rw_tn")
    return values["rw_tp"] + values["rw_tn"]


def read_nodes(path, count):
    """Read a wrdata record of time and count node voltages, as (time, columns)."""
    rows = []
    for number, line in enumerate(read_lines(path, RecordError, "record"), start=1):
        fields = line.split()
        if not fields or (number == 1 and not is_number(fields[0])):
            continue
        if len(fields) != count + 1:
            raise RecordError(f"{path}: line {number}: {len(fields)} fields where {count + 1} are expected")
        rows.append(finite_numbers(fields, f"{path}: line {number}", RecordError))
    if len(rows) < 2:
        raise RecordError(f"{path}: fewer than two data lines")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise RecordError(f"{path}: time does not increase")
    return data[:, 0], data[:, 1:]


def cycle_samples(time, nodes, phases=PHASES):
    """Return the node voltages at phases evenly spread over the last whole cycle.

    The cycle runs between the last two rising zero crossings of the
    differential voltage (the first node less the second), so phase 0 is a
    rising crossing.
    """
    differential = nodes[:, 0] - nodes[:, 1]
    index = np.flatnonzero((differential[:-1] < 0) & (differential[1:] >= 0))
    if index.size < 2:
        raise RecordError("fewer than two rising crossings, no whole cycle to sample")
    crossings = [time[i] + (time[i + 1] - time[i]) * -differential[i] / (differential[i + 1] - differential[i])
                 for i in index[-2:]]
    times = crossings[0] + (crossings[1] - crossings[0]) * np.arange(phases) / phases
    return np.array([[np.interp(moment, time, nodes[:, j]) for j in range(nodes.shape[1])] for moment in times])


def sample_slopes(samples):
    """Return the slope dv/dtheta in V/rad of every node at its sampled phases.

    The rows of samples span one whole cycle evenly, so each column's slope
    comes from its trigonometric interpolation. The term at half the
    sampling rate has no defined slope and is left out.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[0] < 4:
        raise ModelError(f"samples must hold 4 or more phases of every node, got shape {samples.shape}")
    count = samples.shape[0]
    order = np.fft.fftfreq(count, 1 / count)
    if count % 2 == 0:
        order[count // 2] = 0
    spectrum = np.fft.fft(samples, axis=0)
    return np.real(np.fft.ifft(1j * order[:, None] * spectrum, axis=0))


def forced_lines(samples, record_name):
    """Return the ngspice control lines that take the tank's current at each sampled phase.

    Every forced node is held at its sample and driven at its own slope over
    the cycle, so the .ac moves the circuit along the transient's path. A
    test current between tp and tn would let the tank's common mode and top
    answer it through the conducting half of each pair, which they never do
    in the cycle, and reads the capacitance low at high codes and at cold.
    The record holds (I_tp - I_tn) / 2 into the tank nets, whose Im / w is
    the charge that the tank takes per radian of the cycle.
    """
    tp, tn = FORCED_NODES.index("tp"), FORCED_NODES.index("tn")
    lines = []
    for index, (values, slopes) in enumerate(zip(samples, sample_slopes(samples))):
        for node, (value, slope) in enumerate(zip(values, slopes)):
            lines.append(f"alter @vforce{node}[dc] = {value:.6f}")
            lines.append(f"alter @vforce{node}[acmag] = {slope:.6e}")
        lines.append(f"ac lin {AC_POINTS} {AC_START:g} {AC_STOP:g}")
        lines.append(f"let current = (i(vhold{tp}) - i(vhold{tn})) / 2")
        lines.append(f"wrdata {record_name(index)} real(current) imag(current)")
        lines.append("destroy all")
    return lines


def forcing_elements(held=tuple(FORCED_NODES), probe=False):
    """Return the netlist lines that hold each forced node at a DC value.

    A node named in held is tied to its source vforce<index> through a 0 V
    source vhold<index>, which holds it at every frequency and carries its
    current. Any other node is tied through a 1 MH inductor, which passes
    the DC value and opens at the carrier, so the node keeps its own
    capacitive coupling in the AC analysis. The probe drives 1 A into tp
    and out of tn.
    """
    unknown = sorted(set(held) - set(FORCED_NODES))
    if unknown:
        raise ModelError(f"cannot hold {', '.join(unknown)}, which are not forced nodes")
    lines = []
    for index, node in enumerate(FORCED_NODES):
        lines.append(f"vforce{index} force{index} 0 dc 0")
        if node in held:
            lines.append(f"vhold{index} force{index} xdut.{node} 0")
        else:
            lines.append(f"lforce{index} force{index} xdut.{node} 1meg")
    if probe:
        lines.append("iprobe xdut.tn xdut.tp dc 0 ac 1")
    return lines


def read_admittance(path):
    """Read a wrdata record of frequency, Re(I) and Im(I) of the tank's current.

    Return (f, dq/dtheta), the charge in C/rad that the tank takes along the
    cycle, Im(I) / w.
    """
    rows = []
    for number, line in enumerate(read_lines(path, RecordError, "current record"), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise RecordError(f"{path}: line {number}: {len(fields)} fields where 3 are expected")
        rows.append(finite_numbers(fields, f"{path}: line {number}", RecordError))
    if len(rows) != AC_POINTS:
        raise RecordError(f"{path}: {len(rows)} frequencies where {AC_POINTS} are expected")
    data = np.array(rows)
    return data[:, 0], data[:, 2] / (2 * math.pi * data[:, 0])


def model_frequency(charge_tables, time, differential, tank, skip):
    """Return (model frequency, transistors' frequency) in Hz for one point.

    charge_tables holds, for each sampled phase, the (f, dq/dtheta) arrays
    of the tank's current. The capacitance over the swing is the part of
    that charge along the slope of the swing's fundamental, taken from the
    record's last cycle, which the samples came from. The tank's zero-phase
    frequency then comes less the harmonic shift of the record's own
    waveform.
    """
    frequency = charge_tables[0][0]
    for other, _ in charge_tables[1:]:
        if not np.array_equal(other, frequency):
            raise ModelError("the current records do not share their frequencies")
    theta = 2 * math.pi * np.arange(len(charge_tables)) / len(charge_tables)
    stack = np.array([charge for _, charge in charge_tables])
    _, fundamental_slope = cycle_slopes(time, differential, theta)
    effective = np.array([path_capacitance(theta, stack[:, column], fundamental_slope)
                          for column in range(frequency.size)])
    inductance, series, pad = tank
    resonance = zero_phase_frequency(inductance, series, np.column_stack([frequency, effective]), pad)

    transistors = find_frequency(time, differential, skip=skip)
    keep = time >= skip
    shift = harmonic_shift(harmonics(time[keep], differential[keep], transistors, count=5))
    return resonance * (1 + shift), transistors
