"""Tank frequency model"""

import math

import numpy as np

from okalo.frequency import checked_record

SCAN_POINTS = 256
BISECTIONS = 200


class TankError(ValueError):
    """Tank data from which no frequency can be found."""


def zero_phase_frequency(L, R_s, C_of_f, C_pad=0.0, span=None):
    """Return the frequency in Hz where the tank's admittance is real.

    The inductor L (H) in series with R_s (Ohm) lies across the differential
    capacitance C(f) (F) and the pad capacitance C_pad (F), which sits from
    each end of the inductor to ground and so adds C_pad / 2 across it. The
    root solves Im(j w C + 1 / (R_s + j w L)) = 0, which at constant C is
    w^2 = 1 / (L C) - (R_s / L)^2.

    C_of_f is a number, a callable that takes an array of frequencies in
    Hz, or a table of (f, C) rows interpolated linearly. The root is sought over the table's
    frequencies, or over span = (low, high) in Hz for a callable.
    """
    for name, value in (("L", L), ("R_s", R_s), ("C_pad", C_pad)):
        if not math.isfinite(value) or value < 0:
            raise TankError(f"{name} = {value} must be finite and not negative")
    if L == 0:
        raise TankError("L = 0 gives no resonance")

    # Solve at constant capacitance
    if not callable(C_of_f) and np.ndim(C_of_f) == 0:
        C = _capacitance(np.array([float(C_of_f)]), "C")[0] + C_pad / 2
        square = 1 / (L * C) - (R_s / L) ** 2
        if square <= 0:
            raise TankError(f"R_s = {R_s} Ohm exceeds sqrt(L / C), the tank cannot resonate")
        return math.sqrt(square) / (2 * math.pi)

    # Take the capacitance over frequency
    if callable(C_of_f):
        if span is None:
            raise TankError("a capacitance given as a function needs a span of frequencies")
        low, high = (float(value) for value in span)
        if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
            raise TankError(f"span ({low}, {high}) Hz must rise from above 0")
        capacitance = C_of_f
    else:
        table = np.asarray(C_of_f, dtype=float)
        if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 2:
            raise TankError(f"capacitance table must hold two or more (f, C) rows, got shape {table.shape}")
        frequency, values = table[:, 0], _capacitance(table[:, 1], "C")
        if not np.all(np.isfinite(frequency)) or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
            raise TankError("table frequencies must be finite, above 0 and rising")
        low, high = frequency[0], frequency[-1]

        def capacitance(f):
            return np.interp(f, frequency, values)

    # Bracket the root
    def susceptance(f):
        w = 2 * math.pi * f
        C = _capacitance(np.atleast_1d(capacitance(f)), "C(f)") + C_pad / 2
        return w * C - w * L / (R_s ** 2 + (w * L) ** 2)

    grid = np.linspace(low, high, SCAN_POINTS)
    sign = np.sign(susceptance(grid))
    rising = np.flatnonzero((sign[:-1] <= 0) & (sign[1:] > 0))
    if rising.size == 0:
        raise TankError(f"no zero-phase frequency between {low / 1e9:.6g} and {high / 1e9:.6g} GHz")
    if rising.size > 1:
        raise TankError(
            f"{rising.size} zero-phase frequencies between {low / 1e9:.6g} and {high / 1e9:.6g} GHz")

    # Bisect
    below, above = grid[rising[0]], grid[rising[0] + 1]
    for _ in range(BISECTIONS):
        middle = 0.5 * (below + above)
        if middle in (below, above):
            break
        if susceptance(middle)[0] > 0:
            above = middle
        else:
            below = middle
    return float(0.5 * (below + above))


def differential_capacitance(f, y):
    """Return C = Im(Y) / (2 pi f) in F from an .ac admittance Y = I / V in S
    between tp and tn at frequencies f in Hz."""
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=complex)
    if f.shape != y.shape or f.size == 0:
        raise TankError(f"frequencies and admittances must be non-empty and of one shape, got {f.shape} and {y.shape}")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(y))):
        raise TankError("frequency or admittance holds a non-finite value")
    if np.any(f <= 0):
        raise TankError("frequencies must lie above 0")
    return _capacitance(y.imag / (2 * math.pi * f), "C")


def large_signal_capacitance(theta, C_theta, slope=None, fundamental_slope=None):
    """Return the effective capacitance in F of C sampled over one cycle.

    theta (rad) holds N evenly spaced phases of the swing v = A sin(theta),
    0 at the rising zero crossing of the differential voltage. The current
    C(theta) dv/dt has a fundamental of A w mean(2 C cos^2 theta) in phase
    with dv/dt, so C_eff = mean(2 C(theta) cos^2 theta).

    Given the swing's own slope dv/dtheta at the phases and the slope of its
    fundamental alone, the harmonics of the swing count too. C_eff is then
    the path_capacitance of the charge C v', which is the sinusoid's value
    when v' = v1'.
    """
    theta = _even_phases(theta)
    C_theta = np.asarray(C_theta, dtype=float)
    if theta.shape != C_theta.shape:
        raise TankError(f"phases and capacitances must be of one length, got {theta.shape} and {C_theta.shape}")
    C_theta = _capacitance(C_theta, "C(theta)")
    if slope is None and fundamental_slope is None:
        return float(np.mean(2 * C_theta * np.cos(theta) ** 2))

    # Weight by the swing's own slope
    if slope is None or fundamental_slope is None:
        raise TankError("the swing's slope needs its fundamental's slope too")
    slope = _slope(slope, theta, "slope")
    return path_capacitance(theta, C_theta * slope, fundamental_slope)


def path_capacitance(theta, charge_slope, fundamental_slope):
    """Return the effective capacitance in F from the charge taken along one cycle.

    charge_slope holds dq/dtheta (C/rad) at N evenly spaced phases theta,
    the charge that a network takes while every node follows its own
    waveform, and fundamental_slope the slope dv1/dtheta (V/rad) of the
    swing's fundamental there. The capacitive current w dq/dtheta has a
    part along v1' of w C_eff v1', so C_eff = mean(q' v1') / mean(v1'^2).
    For a one-port capacitance q' = C(theta) v'.
    """
    theta = _even_phases(theta)
    charge_slope = _slope(charge_slope, theta, "charge slope")
    fundamental_slope = _slope(fundamental_slope, theta, "fundamental slope")
    power = np.mean(fundamental_slope ** 2)
    if power == 0:
        raise TankError("the fundamental's slope is 0 at every phase")
    return float(np.mean(charge_slope * fundamental_slope) / power)


def cycle_slopes(time, signal, theta, count=15):
    """Return (v', v1') in V/rad at phases theta of the last whole cycle.

    The cycle runs between the last two rising zero crossings of signal, so
    phase 0 is a rising crossing as in the model's samples. Its Fourier
    series to count harmonics gives the slope dv/dtheta of the whole swing
    (v') and of its fundamental alone (v1').
    """
    time, signal = checked_record(time, signal, TankError, "cycle slopes")
    index = np.flatnonzero((signal[:-1] < 0) & (signal[1:] >= 0))
    if index.size < 2:
        raise TankError("cycle slopes: fewer than two rising crossings, no whole cycle")
    start, stop = (time[i] + (time[i + 1] - time[i]) * -signal[i] / (signal[i + 1] - signal[i])
                   for i in index[-2:])

    # Resample the cycle and take its series
    grid = np.linspace(0, 2 * math.pi, 1024, endpoint=False)
    cycle = np.interp(start + (stop - start) * grid / (2 * math.pi), time, signal)
    n = np.arange(1, count + 1)[:, None]
    cosine = 2 * np.mean(cycle * np.cos(n * grid), axis=1)
    sine = 2 * np.mean(cycle * np.sin(n * grid), axis=1)
    theta = np.asarray(theta, dtype=float)
    terms = n * (sine[:, None] * np.cos(n * theta) - cosine[:, None] * np.sin(n * theta))
    return terms.sum(axis=0), terms[0]


def harmonic_shift(v_harmonics):
    """Return the Groszkowski shift df / f from the tank voltage's harmonic
    amplitudes V_1, V_2, ...: -1/2 sum over n >= 2 of (n^2 - 1) (V_n / V_1)^2.

    A core current that is a function of the tank voltage traces a closed
    loop against it, so sum over n of n Im(V_n I_n*) = 0. The tank's
    susceptance at harmonic n is w C (n^2 - 1) / n, so each harmonic
    detunes the fundamental by n times its own reactive power. Balancing
    the plain sum of reactive powers instead gives the weight (n^2 - 1) / n,
    which reads a third of the van der Pol oscillator's shift.
    """
    ratio, n = _ratios(v_harmonics, "voltage")
    return float(-0.5 * np.sum((n ** 2 - 1) * ratio ** 2))


def current_harmonic_shift(i_harmonics, Q):
    """Return the Groszkowski shift df / f from the core current's harmonic
    amplitudes I_1, I_2, ... into a tank of quality Q:
    -1 / (2 Q^2) sum over n >= 2 of (n^2 / (n^2 - 1)) (I_n / I_1)^2.
    This equals harmonic_shift of V_n / V_1 = (I_n / I_1) n / ((n^2 - 1) Q)."""
    if not (math.isfinite(Q) and Q > 0):
        raise TankError(f"Q = {Q} must be finite and above 0")
    ratio, n = _ratios(i_harmonics, "current")
    return float(-np.sum(n ** 2 / (n ** 2 - 1) * ratio ** 2) / (2 * Q ** 2))


def harmonics(time, signal, frequency, count=5):
    """Return the amplitudes of harmonics 1 to count of a periodic record.

    The record's last whole number of cycles at frequency (Hz) is projected
    on cos and sin of each harmonic by trapezoidal integration, so the time
    grid may be uneven. Amplitudes are peak values in the signal's unit.
    """
    time, signal = checked_record(time, signal, TankError, "harmonics")
    if time.size < 2:
        raise TankError("harmonics: time must hold two or more values")
    if not (math.isfinite(frequency) and frequency > 0):
        raise TankError(f"frequency {frequency} Hz must be finite and above 0")
    if count < 1:
        raise TankError(f"count {count} must be 1 or more")

    # Cut whole cycles from the end
    cycles = math.floor((time[-1] - time[0]) * frequency * (1 + 1e-12))
    if cycles < 1:
        raise TankError(f"record of {(time[-1] - time[0]) * 1e9:.4g} ns holds no whole cycle at "
                        f"{frequency / 1e9:.6g} GHz")
    start = time[-1] - cycles / frequency
    keep = time > start
    first = np.interp(start, time, signal)
    time = np.concatenate(([start], time[keep]))
    signal = np.concatenate(([first], signal[keep]))

    # Project on each harmonic
    span = time[-1] - time[0]
    angle = 2 * math.pi * frequency * (time - start)
    n = np.arange(1, count + 1)[:, None]
    cosine = 2 / span * np.trapezoid(signal * np.cos(n * angle), time, axis=1)
    sine = 2 / span * np.trapezoid(signal * np.sin(n * angle), time, axis=1)
    return np.hypot(cosine, sine)


def _even_phases(theta):
    theta = np.asarray(theta, dtype=float)
    if theta.ndim != 1 or theta.size < 4:
        raise TankError(f"phases must be 1-D and at least 4, got shape {theta.shape}")
    if not np.all(np.isfinite(theta)):
        raise TankError("phases hold a non-finite value")
    spacing = np.diff(np.sort(np.mod(theta, 2 * math.pi)))
    gaps = np.append(spacing, 2 * math.pi - spacing.sum())
    if np.max(np.abs(gaps - 2 * math.pi / theta.size)) > 1e-6:
        raise TankError(f"the {theta.size} phases are not evenly spaced over one cycle")
    return theta


def _slope(values, theta, name):
    values = np.asarray(values, dtype=float)
    if values.shape != theta.shape:
        raise TankError(f"{name} must have the phases' shape {theta.shape}, got {values.shape}")
    if not np.all(np.isfinite(values)):
        raise TankError(f"{name} holds a non-finite value")
    return values


def _capacitance(values, name):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise TankError(f"{name} is empty")
    if not np.all(np.isfinite(values)):
        raise TankError(f"{name} holds a non-finite value")
    if np.any(values <= 0):
        raise TankError(f"{name} holds a capacitance at or below 0 ({np.min(values):.4g} F)")
    return values


def _ratios(amplitudes, kind):
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.size == 0:
        raise TankError(f"{kind} harmonics must be a non-empty 1-D array")
    if not np.all(np.isfinite(amplitudes)) or np.any(amplitudes < 0):
        raise TankError(f"{kind} harmonics must be finite and not negative")
    if amplitudes[0] == 0:
        raise TankError(f"the fundamental {kind} is 0")
    n = np.arange(2, amplitudes.size + 1)
    return amplitudes[1:] / amplitudes[0], n
