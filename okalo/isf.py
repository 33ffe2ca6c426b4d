"""Impulse sensitivity extractor"""

import math
from dataclasses import dataclass

import numpy as np

from okalo.frequency import MIN_CROSSINGS, RecordError, checked_record

WINDOW_CYCLES = 3
HARMONICS = 3
NEWTON_STEPS = 4

# Two impulses of a pair must sit this close in phase, in rad
PAIR_TOLERANCE = 0.15


class SensitivityError(RecordError):
    """Impulse records from which no sensitivity can be taken."""


@dataclass(frozen=True)
class Sensitivity:
    """Impulse sensitivity at the injected phases and its Fourier series.

    phase is the injected oscillator's phase at each impulse in rad, in
    [0, 2 pi), with 0 at a rising zero crossing of the differential voltage
    (v = A sin phase). It is the reference's phase plus the excess phase
    gained before the impulse.
    step is the excess phase gained across each impulse in rad, positive when
    the crossings come earlier. h = step / charge in rad/C, and
    h(theta) = h0 + sum over n of a[n-1] cos(n theta) + b[n-1] sin(n theta).
    h_rms is the rms of the samples and frequency the reference's in Hz.
    """

    phase: np.ndarray
    step: np.ndarray
    charge: np.ndarray
    h: np.ndarray
    h0: float
    a: np.ndarray
    b: np.ndarray
    h_rms: float
    frequency: float

    @property
    def coefficients(self):
        """Return the (a_n, b_n) pairs for n = 1, 2, ... as rows."""
        return np.column_stack((self.a, self.b))

    def series(self, theta):
        """Return the fitted h in rad/C at phases theta in rad."""
        theta = np.asarray(theta, dtype=float)
        total = np.full_like(theta, self.h0)
        for n, (cosine, sine) in enumerate(self.coefficients, start=1):
            total = total + cosine * np.cos(n * theta) + sine * np.sin(n * theta)
        return total


def extract_isf(reference, injected, impulse_times, charges, cycles=WINDOW_CYCLES, harmonics=HARMONICS):
    """Return the Sensitivity of a chain of impulses.

    reference and injected are (time in s, differential voltage in V) pairs
    of the same oscillator from the same state, on grids of their own. The
    injected record carries impulses of charge charges[k] in C at
    impulse_times[k] in s. Each step is the excess phase averaged over the
    last cycles cycles before the next impulse (or the record's end) less
    the same average before this impulse, so steps add up to the total.

    For an ideal tank of capacitance C at v = A sin(theta), a charge q moves
    v by q / C without changing dv/dt = A w cos(theta). The phase
    atan2(v, (dv/dt) / w) therefore moves by d(theta)/dv * q / C, which gives
    step = q cos(theta) / (C A) and h = cos(theta) / (C A).
    """
    charges = _vector(charges, "charges")
    phase, step = phase_steps(reference, injected, impulse_times, cycles)
    if charges.size != step.size:
        raise SensitivityError(f"{step.size} impulse times but {charges.size} charges")
    if np.any(charges == 0):
        raise SensitivityError(f"impulse {int(np.argmax(charges == 0))} has zero charge")

    # Scale and fit
    h = step / charges
    h0, a, b = fit_harmonics(phase, h, harmonics)
    return Sensitivity(phase=phase, step=step, charge=charges, h=h, h0=h0, a=a, b=b,
                       h_rms=float(np.sqrt(np.mean(h ** 2))), frequency=_frequency(reference))


def extract_paired_isf(reference, injected, impulse_times, charges, select=None, cycles=WINDOW_CYCLES,
                       harmonics=HARMONICS, tolerance=PAIR_TOLERANCE):
    """Return the Sensitivity of a chain of impulse pairs of opposite sign.

    The records and impulses are as in extract_isf, and every impulse of the
    chain takes part in the averaging windows. select (a boolean mask or
    index array over the impulses, default all) picks the impulses of one
    node, which must come in consecutive pairs of opposite charge at the
    same phase within tolerance rad. Each pair gives one sample,
    h = (step_a - step_b) / (q_a - q_b), in which the second-order part of
    the phase step, even in q, cancels. The sample's phase is the pair's
    circular mean, its step the antisymmetric part (step_a - step_b) / 2
    and its charge (q_a - q_b) / 2.
    """
    charges = _vector(charges, "charges")
    phase, step = phase_steps(reference, injected, impulse_times, cycles)
    if charges.size != step.size:
        raise SensitivityError(f"{step.size} impulse times but {charges.size} charges")
    chosen = np.arange(step.size) if select is None else np.arange(step.size)[select]
    if chosen.size == 0 or chosen.size % 2:
        raise SensitivityError(f"{chosen.size} impulses selected, pairs need an even number above 0")

    # Pair consecutive impulses
    first, second = chosen[0::2], chosen[1::2]
    if np.any(charges[first] * charges[second] >= 0):
        index = int(first[np.argmax(charges[first] * charges[second] >= 0)])
        raise SensitivityError(f"impulses {index} and {index + 1} are not of opposite sign")
    apart = np.abs(np.angle(np.exp(1j * (phase[first] - phase[second]))))
    if np.any(apart > tolerance):
        index = int(np.argmax(apart > tolerance))
        raise SensitivityError(
            f"pair {index} lies {apart[index]:.3g} rad apart in phase, more than {tolerance:.3g} rad")

    # Take the antisymmetric part and fit
    difference = charges[first] - charges[second]
    h = (step[first] - step[second]) / difference
    middle = np.mod(np.angle(np.exp(1j * phase[first]) + np.exp(1j * phase[second])), 2 * math.pi)
    h0, a, b = fit_harmonics(middle, h, harmonics)
    return Sensitivity(phase=middle, step=(step[first] - step[second]) / 2, charge=difference / 2, h=h, h0=h0,
                       a=a, b=b, h_rms=float(np.sqrt(np.mean(h ** 2))), frequency=_frequency(reference))


def phase_steps(reference, injected, impulse_times, cycles=WINDOW_CYCLES):
    """Return (phase, step) in rad for each impulse, as in extract_isf."""
    impulse_times = _vector(impulse_times, "impulse times")
    if impulse_times.size == 0:
        raise SensitivityError("no impulse times")
    if np.any(np.diff(impulse_times) <= 0):
        raise SensitivityError("impulse times do not increase strictly")
    if cycles < 1:
        raise SensitivityError(f"averaging window of {cycles} cycles, at least 1 is needed")

    # Pair the crossings
    reference = _record(reference, "reference")
    injected = _record(injected, "injected")
    for name, (time, _) in (("reference", reference), ("injected", injected)):
        if time[-1] <= impulse_times[-1]:
            raise SensitivityError(
                f"{name} record stops at {time[-1] * 1e9:.4g} ns, before the last impulse "
                f"at {impulse_times[-1] * 1e9:.4g} ns")
        if time[0] >= impulse_times[0]:
            raise SensitivityError(
                f"impulse at {impulse_times[0] * 1e9:.4g} ns lies before the {name} record's "
                f"start at {time[0] * 1e9:.4g} ns")
    crossing, excess, rising, period = _paired(reference, injected)
    guard = period / 4

    # Average the excess phase before each impulse and at the end
    count = 2 * cycles
    ends = np.append(impulse_times - guard, np.inf)
    starts = np.insert(impulse_times + guard, 0, -np.inf)
    level = np.empty(ends.size)
    for index, (start, end) in enumerate(zip(starts, ends)):
        window = np.flatnonzero(crossing.max(axis=1) < end)[-count:]
        where = (f"before the impulse at {impulse_times[index] * 1e9:.4g} ns" if index < impulse_times.size
                 else f"after the last impulse at {impulse_times[-1] * 1e9:.4g} ns")
        if window.size < count or crossing[window[0]].min() <= start:
            raise SensitivityError(
                f"too few crossings {where}, {count} ({cycles} cycles) clear of the impulses are needed")
        level[index] = excess[window].mean()
    step = np.diff(level)

    # Reject steps that slipped a crossing
    slipped = np.flatnonzero(np.abs(step) > math.pi / 2)
    if slipped.size:
        index = int(slipped[0])
        raise SensitivityError(
            f"phase step of {step[index]:+.3g} rad at {impulse_times[index] * 1e9:.4g} ns exceeds a "
            f"quarter cycle, a crossing is missing or extra")

    # Place each impulse in the reference's cycle
    rising = crossing[rising, 0]
    cycle = np.searchsorted(rising, impulse_times, side="right") - 1
    if np.any(cycle < 0) or np.any(cycle + 1 >= rising.size):
        raise SensitivityError("an impulse lies outside the reference's rising crossings")
    fraction = (impulse_times - rising[cycle]) / (rising[cycle + 1] - rising[cycle])
    phase = np.mod(2 * math.pi * fraction + level[:-1], 2 * math.pi)
    return phase, step


def excess_phase(reference, injected):
    """Return (crossing, excess) for the paired zero crossings of two records.

    crossing holds the reference's and the injected record's crossing times
    in s as two columns, and excess is 2 pi (t_reference - t_injected) / T
    in rad with T the reference's mean period, so an earlier crossing in the
    injected record gives a positive excess phase.
    """
    crossing, excess, _, _ = _paired(_record(reference, "reference"), _record(injected, "injected"))
    return crossing, excess


def fit_harmonics(phase, h, harmonics=HARMONICS):
    """Return (h0, a, b) of the least-squares Fourier series of h over phase."""
    phase = _vector(phase, "phases")
    h = _vector(h, "sensitivities")
    if phase.size != h.size:
        raise SensitivityError(f"{phase.size} phases but {h.size} sensitivities")
    unknowns = 2 * harmonics + 1
    if phase.size < unknowns:
        raise SensitivityError(f"{phase.size} samples cannot fit {harmonics} harmonics, {unknowns} are needed")

    # Build the basis
    columns = [np.ones_like(phase)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phase), np.sin(n * phase)]
    basis = np.column_stack(columns)

    # Solve, refusing phases bunched in one part of the cycle
    singular = np.linalg.svd(basis, compute_uv=False)
    if singular[-1] < 1e-3 * singular[0]:
        raise SensitivityError(f"impulse phases do not spread over the cycle enough to fit {harmonics} harmonics")
    solution = np.linalg.lstsq(basis, h, rcond=None)[0]
    return float(solution[0]), solution[1::2].copy(), solution[2::2].copy()


def _vector(values, name):
    values = np.atleast_1d(np.asarray(values, dtype=float))
    if values.ndim != 1:
        raise SensitivityError(f"{name} must be a 1-D array, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise SensitivityError(f"{name} hold a non-finite value")
    return values


def _record(record, name):
    try:
        time, signal = record
    except (TypeError, ValueError):
        raise SensitivityError(f"{name} record must be a (time, signal) pair") from None
    time, signal = checked_record(time, signal, SensitivityError, f"{name} record")
    return time, signal


def _paired(reference, injected):
    """Return the paired crossing times, excess phase, rising flags and the reference's period."""
    reference_time, reference_rising = _crossings(*reference, "reference")
    injected_time, injected_rising = _crossings(*injected, "injected")
    rising = reference_time[reference_rising]
    period = (rising[-1] - rising[0]) / (rising.size - 1)

    # Align the first crossings
    keep = injected_time >= reference_time[0] - period / 4
    injected_time, injected_rising = injected_time[keep], injected_rising[keep]
    if injected_time.size == 0:
        raise SensitivityError("the injected record has no crossing within the reference")
    first = int(np.argmin(np.abs(reference_time - injected_time[0])))
    offset = reference_time[first] - injected_time[0]
    if abs(offset) > period / 4 or reference_rising[first] != injected_rising[0]:
        raise SensitivityError(
            f"first injected crossing at {injected_time[0] * 1e9:.4g} ns has no reference crossing "
            "within a quarter cycle")

    # Pair in order
    count = min(reference_time.size - first, injected_time.size)
    reference_time = reference_time[first:first + count]
    reference_rising = reference_rising[first:first + count]
    injected_time, injected_rising = injected_time[:count], injected_rising[:count]
    if np.any(reference_rising != injected_rising):
        index = int(np.argmax(reference_rising != injected_rising))
        raise SensitivityError(
            f"crossing directions disagree at {injected_time[index] * 1e9:.4g} ns, "
            "a crossing is missing or extra")
    excess = 2 * math.pi * (reference_time - injected_time) / period

    # Reject slipped crossings
    jumps = np.flatnonzero(np.abs(np.diff(excess)) > math.pi / 2)
    if jumps.size:
        index = int(jumps[0]) + 1
        raise SensitivityError(
            f"excess phase jumps by {excess[index] - excess[index - 1]:+.3g} rad at "
            f"{injected_time[index] * 1e9:.4g} ns, more than a quarter cycle, a crossing is missing or extra")
    return np.column_stack((reference_time, injected_time)), excess, reference_rising, period


def _crossings(time, signal, name):
    """Return the zero-crossing times and a rising flag for each."""
    high = signal >= 0
    index = np.flatnonzero(high[:-1] != high[1:])
    if np.count_nonzero(high[index + 1]) < MIN_CROSSINGS:
        raise SensitivityError(
            f"{name} record has {np.count_nonzero(high[index + 1])} rising crossings, "
            f"at least {MIN_CROSSINGS} are needed")

    # Interpolate linearly
    before, after = signal[index], signal[index + 1]
    start, stop = time[index], time[index + 1]
    linear = start + (stop - start) * (-before) / (after - before)

    # Refine on a cubic through four samples where they exist. Linear
    # interpolation errs by about a femtosecond on a 1 ps grid where the
    # waveform bends at its crossing, and the error differs between two
    # grids, which is not small against the tens of femtoseconds that
    # carry the ISF's mean.
    inner = (index >= 1) & (index + 2 < time.size)
    points = index[inner, None] + np.arange(-1, 3)
    refined = _cubic_root(time[points], signal[points], linear[inner])
    good = (refined >= start[inner]) & (refined <= stop[inner])
    crossing = linear.copy()
    crossing[np.flatnonzero(inner)[good]] = refined[good]
    return crossing, high[index + 1]


def _cubic_root(times, values, guess):
    # Scale time to the middle interval
    origin = times[:, 1:2]
    scale = times[:, 2:3] - origin
    x = (times - origin) / scale
    root = (guess - origin[:, 0]) / scale[:, 0]

    # Take Newton steps on the Lagrange cubic
    for _ in range(NEWTON_STEPS):
        value = np.zeros_like(root)
        slope = np.zeros_like(root)
        for j in range(4):
            others = [m for m in range(4) if m != j]
            weight = values[:, j] / np.prod([x[:, j] - x[:, m] for m in others], axis=0)
            factors = [root - x[:, m] for m in others]
            value += weight * factors[0] * factors[1] * factors[2]
            slope += weight * (factors[1] * factors[2] + factors[0] * factors[2] + factors[0] * factors[1])
        with np.errstate(divide="ignore", invalid="ignore"):
            root = root - value / slope
    root = np.where(np.isfinite(root), root, np.nan)
    return origin[:, 0] + root * scale[:, 0]


def _frequency(record):
    time, signal = _record(record, "reference")
    crossing, rising = _crossings(time, signal, "reference")
    rising = crossing[rising]
    return float((rising.size - 1) / (rising[-1] - rising[0]))
