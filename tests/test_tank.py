"""Tank frequency model tests"""

import math

import numpy as np
import pytest

from okalo.frequency import find_frequency
from okalo.tank import (TankError, current_harmonic_shift, cycle_slopes, differential_capacitance, harmonic_shift,
                        harmonics, large_signal_capacitance, path_capacitance, zero_phase_frequency)

L_TANK = 3e-9
Q_TANK = 9
F_LC = 2.45e9
OMEGA_LC = 2 * math.pi * F_LC
C_TANK = 1 / (OMEGA_LC ** 2 * L_TANK)
R_SERIES = OMEGA_LC * L_TANK / Q_TANK
C_PAD = 40e-15


def closed_form(C, R_s=R_SERIES, L=L_TANK):
    return math.sqrt(1 / (L * C) - (R_s / L) ** 2) / (2 * math.pi)


def lossless(C, L=L_TANK):
    return 1 / (2 * math.pi * math.sqrt(L * C))


# Solve the zero-phase frequency

def check_rlc_tank(solve):
    """Solve the Q = 9 tank and hold it to the closed form."""
    found = solve(L_TANK, R_SERIES, C_TANK)
    assert abs(found / closed_form(C_TANK) - 1) < 1e-6, f"{found / 1e9:.6f} GHz"

    # Compare with the lossless tank
    shift = found / lossless(C_TANK) - 1
    expected = math.sqrt(1 - 1 / Q_TANK ** 2) - 1
    assert abs(shift - expected) < 1e-6, f"shift {shift:+.5%}, expected {expected:+.5%}"
    return found, shift


def test_rlc_tank():
    found, shift = check_rlc_tank(zero_phase_frequency)
    print(f"R_s = {R_SERIES:.3f} Ohm, C = {C_TANK * 1e12:.4f} pF: {found / 1e9:.6f} GHz, "
          f"{shift:+.4%} from 1/(2 pi sqrt(LC))")


def test_planted_fault(patched_module):
    planted = patched_module("tank", "tank_lost_loss.patch")
    with pytest.raises(AssertionError) as caught:
        check_rlc_tank(planted.zero_phase_frequency)
    print(f"tank_lost_loss.patch caught: {str(caught.value).splitlines()[0]}")


@pytest.mark.parametrize("f_lc, shift", [(2.68e9, -0.0052), (2.15e9, -0.0081)])
def test_design_review_shifts(f_lc, shift):
    # Reproduce the series-loss shifts quoted in the design review (DR-6)
    C = 1 / ((2 * math.pi * f_lc) ** 2 * L_TANK)
    found = zero_phase_frequency(L_TANK, 5.13, C) / f_lc - 1
    assert abs(found - shift) < 0.0001
    print(f"f_LC = {f_lc / 1e9} GHz: shift {found:+.3%}")


def test_pad_capacitance():
    found = zero_phase_frequency(L_TANK, R_SERIES, C_TANK, C_pad=C_PAD)
    expected = closed_form(C_TANK + C_PAD / 2)
    assert abs(found / expected - 1) < 1e-6
    assert abs(found / closed_form(C_TANK + C_PAD) - 1) > 1e-3
    print(f"with 40 fF pads: {found / 1e9:.6f} GHz, {found / closed_form(C_TANK) - 1:+.4%} from no pads")


@pytest.mark.parametrize("form", ["table", "callable"])
def test_capacitance_over_frequency(form):
    # Let C rise by 1 % per GHz about 2.45 GHz
    def capacitance(f):
        return C_TANK * (1 + 0.01 * (f - F_LC) / 1e9)

    if form == "table":
        frequency = np.linspace(2.0e9, 3.0e9, 11)
        found = zero_phase_frequency(L_TANK, R_SERIES, np.column_stack((frequency, capacitance(frequency))),
                                     C_pad=C_PAD)
    else:
        found = zero_phase_frequency(L_TANK, R_SERIES, capacitance, C_pad=C_PAD, span=(2.0e9, 3.0e9))

    # Iterate the closed form to its fixed point
    expected = F_LC
    for _ in range(50):
        expected = closed_form(capacitance(expected) + C_PAD / 2)
    assert abs(found / expected - 1) < 1e-6
    print(f"C(f) as a {form}: {found / 1e9:.6f} GHz against {expected / 1e9:.6f} GHz")


# Read capacitance from admittance

def test_differential_capacitance():
    frequency = np.array([2.2e9, 2.45e9, 2.7e9])
    admittance = 1e-3 + 1j * 2 * math.pi * frequency * C_TANK
    found = differential_capacitance(frequency, admittance)
    assert np.allclose(found, C_TANK, rtol=1e-12)
    print(f"capacitance from Y = G + j w C: {found * 1e12} pF")


# Average a capacitance over the swing

PHASES = np.arange(16) * 2 * math.pi / 16
SWING = 0.6


def test_constant_capacitance():
    found = large_signal_capacitance(PHASES, np.full(16, C_TANK))
    assert abs(found / C_TANK - 1) < 1e-12
    print(f"constant {C_TANK * 1e12:.4f} pF averages to {found * 1e12:.4f} pF")


def test_linear_capacitance():
    # Take C(v) = C0 (1 + v / 1 V), whose odd part gives no fundamental
    voltage = SWING * np.sin(PHASES)
    found = large_signal_capacitance(PHASES, C_TANK * (1 + voltage))
    assert abs(found / C_TANK - 1) < 1e-12
    print(f"linear C(v) over a {SWING} V swing averages to {found * 1e12:.4f} pF")


def test_quadratic_capacitance():
    # Take C(v) = C0 (1 + v^2 / 1 V^2), which averages to C0 (1 + A^2 / 4)
    voltage = SWING * np.sin(PHASES)
    found = large_signal_capacitance(PHASES, C_TANK * (1 + voltage ** 2))
    expected = C_TANK * (1 + SWING ** 2 / 4)
    assert abs(found / expected - 1) < 1e-12
    assert abs(found / (C_TANK * (1 + SWING ** 2 / 2)) - 1) > 1e-2
    print(f"quadratic C(v) averages to {found * 1e12:.4f} pF, expected {expected * 1e12:.4f} pF")


# Weight by the swing's own slope

THIRD = 0.08


def distorted_record(cycles=6, points=4000):
    # Take v = A sin(theta) + B sin(3 theta), starting a little after a crossing
    time = (np.arange(cycles * points) + 0.3) / (points * F_LC)
    theta = 2 * math.pi * F_LC * time
    return time, SWING * np.sin(theta) + THIRD * np.sin(3 * theta)


def test_cycle_slopes_of_a_distorted_swing():
    time, signal = distorted_record()
    slope, fundamental = cycle_slopes(time, signal, PHASES)
    assert np.max(np.abs(slope - (SWING * np.cos(PHASES) + 3 * THIRD * np.cos(3 * PHASES)))) < 2e-4
    assert np.max(np.abs(fundamental - SWING * np.cos(PHASES))) < 2e-4
    print(f"slopes at phase 0: {slope[0]:.5f} and {fundamental[0]:.5f} V/rad")


def test_slope_weighting_of_a_sinusoid():
    # A pure swing gives the unweighted average
    voltage = SWING * np.sin(PHASES)
    capacitance = C_TANK * (1 + voltage ** 2)
    slope = SWING * np.cos(PHASES)
    found = large_signal_capacitance(PHASES, capacitance, slope, slope)
    assert abs(found / large_signal_capacitance(PHASES, capacitance) - 1) < 1e-12
    print(f"sinusoidal swing weighted by its slope: {found * 1e12:.4f} pF")


def test_slope_weighting_of_a_distorted_swing():
    # Take C = C0 (1 + k cos 2 theta) under the distorted swing: C0 (1 + k / 2 + 3 k B / (2 A))
    k = 0.3
    capacitance = C_TANK * (1 + k * np.cos(2 * PHASES))
    slope = SWING * np.cos(PHASES) + 3 * THIRD * np.cos(3 * PHASES)
    fundamental = SWING * np.cos(PHASES)
    found = large_signal_capacitance(PHASES, capacitance, slope, fundamental)
    expected = C_TANK * (1 + k / 2 + 3 * k * THIRD / (2 * SWING))
    assert abs(found / expected - 1) < 1e-12
    assert abs(found / large_signal_capacitance(PHASES, capacitance) - 1) > 1e-2

    # A constant capacitance ignores the harmonics
    constant = large_signal_capacitance(PHASES, np.full(16, C_TANK), slope, fundamental)
    assert abs(constant / C_TANK - 1) < 1e-12
    print(f"distorted swing: {found * 1e12:.4f} pF, expected {expected * 1e12:.4f} pF")


# Take the charge along the cycle

def test_path_charge_of_a_nonlinear_capacitance():
    # Take q(v) = C0 (v + v^3 / 3 V^2), so q' = C0 (1 + v^2) v' and C_eff = C0 (1 + A^2 / 4)
    voltage = SWING * np.sin(PHASES)
    slope = SWING * np.cos(PHASES)
    found = path_capacitance(PHASES, C_TANK * (1 + voltage ** 2) * slope, slope)
    expected = C_TANK * (1 + SWING ** 2 / 4)
    assert abs(found / expected - 1) < 1e-12
    assert abs(found / large_signal_capacitance(PHASES, C_TANK * (1 + voltage ** 2), slope, slope) - 1) < 1e-12
    print(f"nonlinear charge along the cycle: {found * 1e12:.4f} pF, expected {expected * 1e12:.4f} pF")


def test_path_charge_of_a_common_mode_swing():
    # Let a capacitance C0 k sin(theta) carry a common-mode swing B cos(2 theta),
    # whose charge -C0 k B (cos theta - cos 3 theta) takes C0 k B / A off
    k, swing = 0.4, 0.03
    slope = SWING * np.cos(PHASES)
    common = -2 * swing * np.sin(2 * PHASES)
    charge = C_TANK * slope + C_TANK * k * np.sin(PHASES) * common
    found = path_capacitance(PHASES, charge, slope)
    expected = C_TANK * (1 - k * swing / SWING)
    assert abs(found / expected - 1) < 1e-12
    print(f"common-mode swing moves the tank to {found * 1e12:.4f} pF, expected {expected * 1e12:.4f} pF")


# Shift the frequency by harmonics

def square_harmonics(count):
    n = np.arange(1, count + 1)
    return np.where(n % 2 == 1, 4 / (math.pi * n), 0.0)


def test_square_current_shift():
    # Give the core a square current, (I_n / I_1) = 1 / n at odd n, whose sum
    # of 1 / (n^2 - 1) over odd n from 3 to M is 1/4 - 1 / (2 (M + 1))
    count = 2001
    current = square_harmonics(count)
    found = current_harmonic_shift(current, Q_TANK)
    expected = -(0.25 - 1 / (2 * (count + 1))) / (2 * Q_TANK ** 2)
    assert abs(found / expected - 1) < 1e-9

    # Form the tank voltage's harmonics and compare
    n = np.arange(1, current.size + 1)
    voltage = current / current[0] * np.where(n > 1, n / np.maximum(n ** 2 - 1, 1) / Q_TANK, 1.0)
    from_voltage = harmonic_shift(voltage)
    assert abs(from_voltage / found - 1) < 1e-12
    assert abs(current_harmonic_shift(current, 2 * Q_TANK) / found - 0.25) < 1e-12
    print(f"square current into Q = 9: df/f = {found:+.4e}, expected {expected:+.4e}")


def van_der_pol(epsilon, step=0.01, periods=60):
    # Integrate x'' + x = epsilon (1 - x^2) x' by fixed-step Runge-Kutta from the limit cycle's amplitude
    def rate(state):
        x, y = state
        return np.array([y, epsilon * (1 - x * x) * y - x])

    count = int(periods * 2 * math.pi / step)
    state = np.array([2.0, 0.0])
    record = np.empty(count)
    for index in range(count):
        k1 = rate(state)
        k2 = rate(state + step / 2 * k1)
        k3 = rate(state + step / 2 * k2)
        k4 = rate(state + step * k3)
        state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        record[index] = state[0]
    return np.arange(1, count + 1) * step, record


def test_van_der_pol_shift():
    # The van der Pol oscillator runs at 1 - epsilon^2 / 16 of its tank's frequency
    epsilon = 0.2
    time, record = van_der_pol(epsilon)
    frequency = find_frequency(time, record, skip=time[-1] / 2)
    measured = 2 * math.pi * frequency - 1
    keep = time > time[-1] / 2
    found = harmonic_shift(harmonics(time[keep], record[keep], frequency, count=7))
    assert abs(measured / (-epsilon ** 2 / 16) - 1) < 0.01
    assert abs(found / measured - 1) < 0.02
    print(f"van der Pol at epsilon {epsilon}: df/f = {measured:+.4e}, from the harmonics {found:+.4e}")


def test_pure_sine_shift():
    assert harmonic_shift([0.6, 0.0, 0.0, 0.0]) == 0.0
    assert current_harmonic_shift([1e-3], Q_TANK) == 0.0
    print("pure sine: no shift")


def test_second_harmonic_shift():
    # Put 5 % second harmonic on the tank voltage, giving -3/2 (0.05)^2
    found = harmonic_shift([1.0, 0.05])
    assert abs(found / (-1.5 * 0.05 ** 2) - 1) < 1e-12
    print(f"5 % second harmonic: df/f = {found:+.4e}")


def test_harmonics_of_record():
    rng = np.random.default_rng(5)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(0.5, 1.5, 12000) * 1e-12)))
    angle = OMEGA_LC * time
    signal = 0.1 + 0.5 * np.sin(angle + 0.2) + 0.04 * np.cos(2 * angle) + 0.02 * np.sin(3 * angle - 1)
    found = harmonics(time, signal, F_LC, count=4)
    assert np.allclose(found, [0.5, 0.04, 0.02, 0.0], atol=2e-5), found
    print(f"harmonics of an uneven record (V): {np.round(found, 6).tolist()}")


def test_square_record_shift():
    time = np.arange(40001) * 0.25e-12
    current = np.sign(np.sin(OMEGA_LC * time + 0.1))
    found = harmonics(time, current, F_LC, count=9)
    assert np.allclose(found, square_harmonics(9), atol=2e-3), found
    shift = current_harmonic_shift(found, Q_TANK)
    expected = current_harmonic_shift(square_harmonics(9), Q_TANK)
    assert abs(shift / expected - 1) < 0.01
    print(f"square record: harmonics {np.round(found, 4).tolist()}, df/f = {shift:+.4e}")


# Reject garbled input

@pytest.mark.parametrize("case, call, message", [
    ("empty_table", lambda: zero_phase_frequency(L_TANK, R_SERIES, np.empty((0, 2))), "two or more"),
    ("nan_capacitance", lambda: zero_phase_frequency(L_TANK, R_SERIES, float("nan")), "non-finite"),
    ("negative_capacitance", lambda: zero_phase_frequency(L_TANK, R_SERIES, -C_TANK), "at or below 0"),
    ("negative_in_table", lambda: zero_phase_frequency(
        L_TANK, R_SERIES, [(2e9, C_TANK), (3e9, -C_TANK)]), "at or below 0"),
    ("no_root_in_table", lambda: zero_phase_frequency(
        L_TANK, R_SERIES, [(2.6e9, C_TANK), (3e9, C_TANK)]), "no zero-phase frequency"),
    ("no_span", lambda: zero_phase_frequency(L_TANK, R_SERIES, lambda f: C_TANK), "span"),
    ("loss_too_large", lambda: zero_phase_frequency(L_TANK, 100.0, C_TANK), "cannot resonate"),
    ("nan_inductance", lambda: zero_phase_frequency(float("nan"), R_SERIES, C_TANK), "L = nan"),
    ("falling_table", lambda: zero_phase_frequency(
        L_TANK, R_SERIES, [(3e9, C_TANK), (2e9, C_TANK)]), "rising"),
    ("empty_admittance", lambda: differential_capacitance([], []), "non-empty"),
    ("inductive_admittance", lambda: differential_capacitance([2.45e9], [-1j * 1e-2]), "at or below 0"),
    ("nan_admittance", lambda: differential_capacitance([2.45e9], [complex("nan")]), "non-finite"),
    ("uneven_phases", lambda: large_signal_capacitance(PHASES ** 1.01, np.full(16, C_TANK)), "evenly"),
    ("negative_swing_capacitance", lambda: large_signal_capacitance(PHASES, np.full(16, -C_TANK)), "at or below"),
    ("slope_alone", lambda: large_signal_capacitance(PHASES, np.full(16, C_TANK), np.cos(PHASES)), "fundamental"),
    ("short_slope", lambda: large_signal_capacitance(
        PHASES, np.full(16, C_TANK), np.cos(PHASES)[:8], np.cos(PHASES)[:8]), "shape"),
    ("flat_fundamental", lambda: large_signal_capacitance(
        PHASES, np.full(16, C_TANK), np.cos(PHASES), np.zeros(16)), "is 0"),
    ("nan_slope", lambda: large_signal_capacitance(
        PHASES, np.full(16, C_TANK), np.full(16, float("nan")), np.cos(PHASES)), "non-finite"),
    ("short_charge", lambda: path_capacitance(PHASES, np.cos(PHASES)[:8], np.cos(PHASES)), "shape"),
    ("nan_charge", lambda: path_capacitance(PHASES, np.full(16, float("nan")), np.cos(PHASES)), "non-finite"),
    ("uneven_charge_phases", lambda: path_capacitance(PHASES ** 1.01, np.cos(PHASES), np.cos(PHASES)), "evenly"),
    ("flat_charge_fundamental", lambda: path_capacitance(PHASES, np.cos(PHASES), np.zeros(16)), "is 0"),
    ("slopes_without_cycle", lambda: cycle_slopes(np.arange(100) * 1e-12, np.sin(np.arange(100) * 0.01), PHASES),
     "no whole cycle"),
    ("empty_harmonics", lambda: harmonic_shift([]), "non-empty"),
    ("nan_harmonic", lambda: harmonic_shift([1.0, float("nan")]), "finite"),
    ("no_fundamental", lambda: harmonic_shift([0.0, 0.1]), "fundamental"),
    ("short_record", lambda: harmonics(np.arange(100) * 1e-12, np.zeros(100), F_LC), "no whole cycle"),
    ("nan_record", lambda: harmonics([0, 1e-9, 2e-9], [0, float("nan"), 0], F_LC), "non-finite"),
])
def test_garbled(case, call, message):
    with pytest.raises(TankError, match=message) as caught:
        call()
    print(f"{case}: {caught.value}")
