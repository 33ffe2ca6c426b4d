"""Phase noise combination tests"""

import math

import numpy as np
import pytest

from okalo.pnoise import (NoiseError, fm_phase_noise, harmonic_phase_noise, low_frequency_phase_noise, sum_dbc,
                          white_phase_noise)

BOLTZMANN = 1.380649e-23
KELVIN = 300.0
F_TANK = 2.45e9
C_TANK = 1.4e-12
PEAK = 0.5
Q_TANK = 9
R_PARALLEL = Q_TANK / (2 * math.pi * F_TANK * C_TANK)
PHASES = np.arange(16) * 2 * math.pi / 16
OFFSET = 1e6


# Hold levels to 0.01 dB, so a lost factor of 2 (3 dB) cannot pass
def check_db(found, expected, tolerance=0.01):
    assert abs(found - expected) < tolerance, f"{found:.3f} dBc/Hz against {expected:.3f} dBc/Hz"


# Combine known sources

def test_tuning_resistor():
    # A 10 kOhm resistor on a 100 MHz/V tuning node gives 2 K^2 k T R / f_m^2
    gain = 100e6
    resistance = 10e3
    found = fm_phase_noise(gain, 4 * BOLTZMANN * KELVIN * resistance, OFFSET)
    expected = 10 * math.log10(2 * gain ** 2 * BOLTZMANN * KELVIN * resistance / OFFSET ** 2)
    check_db(found, expected)
    print(f"10 kOhm on 100 MHz/V at 1 MHz: {found:.2f} dBc/Hz")


def test_leeson_tank():
    # The tank's own loss through h = cos(theta) / (C A) matches Leeson's
    # 2 k T / P (f0 / (2 Q f_m))^2 with P = A^2 / (2 R_p)
    h = np.cos(PHASES) / (C_TANK * PEAK)
    density = np.full(16, 4 * BOLTZMANN * KELVIN / R_PARALLEL)
    found = white_phase_noise(h, density, OFFSET)
    power = PEAK ** 2 / (2 * R_PARALLEL)
    expected = 10 * math.log10(2 * BOLTZMANN * KELVIN / power * (F_TANK / (2 * Q_TANK * OFFSET)) ** 2)
    check_db(found, expected)
    print(f"Q = 9 tank of {R_PARALLEL:.1f} Ohm at {PEAK} V: {found:.2f} dBc/Hz at 1 MHz, Leeson {expected:.2f}")


def test_cyclostationary_source():
    # A source on only where the ISF peaks, S = S0 (1 + cos 2 theta), gives 3/4 of S0 / (C A)^2
    h = np.cos(PHASES) / (C_TANK * PEAK)
    level = 1e-22
    found = white_phase_noise(h, level * (1 + np.cos(2 * PHASES)), OFFSET)
    expected = 10 * math.log10(0.75 * level / (C_TANK * PEAK) ** 2 / (2 * (2 * math.pi * OFFSET) ** 2))
    check_db(found, expected)
    print(f"source peaking with the ISF: {found:.2f} dBc/Hz, expected {expected:.2f}")


def test_white_source_splits_by_harmonic():
    # Spread a white source into its parts near 0, f0, 2 f0 and 3 f0
    h0 = 2e10
    coefficients = np.array([[6e11, -1e11], [5e10, 8e10], [0.0, 3e10]])
    h = h0 + sum(a * np.cos(n * PHASES) + b * np.sin(n * PHASES)
                 for n, (a, b) in enumerate(coefficients, start=1))
    density = 3e-23
    whole = white_phase_noise(h, np.full(16, density), OFFSET)
    parts = [low_frequency_phase_noise(h0, density, OFFSET),
             harmonic_phase_noise(coefficients, np.full(3, density), OFFSET)]
    check_db(sum_dbc(parts), whole, tolerance=1e-9)
    print(f"white source {whole:.3f} dBc/Hz, from its parts {sum_dbc(parts):.3f} dBc/Hz")


def test_low_frequency():
    h0 = 1e10
    found = low_frequency_phase_noise(h0, 1e-20, 100e3)
    expected = 10 * math.log10(h0 ** 2 * 1e-20 / (2 * (2 * math.pi * 100e3) ** 2))
    check_db(found, expected)
    print(f"h0 = 1e10 rad/C with 1e-20 A^2/Hz at 100 kHz: {found:.2f} dBc/Hz")


def test_sum_dbc():
    check_db(sum_dbc([-120.0, -120.0]), -120 + 10 * math.log10(2), tolerance=1e-9)
    check_db(sum_dbc([-110.0, -130.0]), -110 + 10 * math.log10(1.01), tolerance=1e-9)
    assert sum_dbc([-float("inf"), -125.0]) == -125.0
    print(f"two sources of -120 dBc/Hz sum to {sum_dbc([-120.0, -120.0]):.4f} dBc/Hz")


# Reject garbled input

@pytest.mark.parametrize("case, call, message", [
    ("empty_isf", lambda: white_phase_noise([], [], OFFSET), "empty"),
    ("length_mismatch", lambda: white_phase_noise(np.ones(16), np.ones(15), OFFSET), "16 sensitivities but 15"),
    ("negative_density", lambda: white_phase_noise(np.ones(2), [1e-22, -1e-22], OFFSET), "negative"),
    ("nan_isf", lambda: white_phase_noise([1.0, float("nan")], [1e-22, 1e-22], OFFSET), "non-finite"),
    ("zero_offset", lambda: white_phase_noise(np.ones(2), np.ones(2), 0.0), "offset"),
    ("nan_h0", lambda: low_frequency_phase_noise(float("nan"), 1e-20, OFFSET), "not finite"),
    ("array_h0", lambda: low_frequency_phase_noise([1e10, 2e10], 1e-20, OFFSET), "single number"),
    ("bad_coefficients", lambda: harmonic_phase_noise([1.0, 2.0, 3.0], [1e-22], OFFSET), "rows"),
    ("harmonic_count", lambda: harmonic_phase_noise([[1.0, 2.0]], [1e-22, 1e-22], OFFSET), "1 harmonics but 2"),
    ("negative_voltage_density", lambda: fm_phase_noise(1e8, -1e-17, OFFSET), "negative"),
    ("negative_offset", lambda: fm_phase_noise(1e8, 1e-17, -OFFSET), "offset"),
    ("empty_sum", lambda: sum_dbc([]), "non-empty"),
    ("nan_sum", lambda: sum_dbc([-120.0, float("nan")]), "non-finite"),
])
def test_garbled(case, call, message):
    with pytest.raises(NoiseError, match=message) as caught:
        call()
    print(f"{case}: {caught.value}")
