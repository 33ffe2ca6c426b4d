"""Phase noise from the impulse sensitivity"""

import math

import numpy as np


class NoiseError(ValueError):
    """Noise data from which no phase noise can be found."""


def white_phase_noise(h_theta, S_theta, offset_hz):
    """Return L(offset) in dBc/Hz of a cyclostationary white current source.

    h_theta (rad/C) and S_theta (one-sided A^2/Hz) are sampled at the same
    evenly spaced phases, and L = 10 log10(mean(h^2 S) / (2 (2 pi offset)^2)).
    """
    h_theta = _samples(h_theta, "h")
    S_theta = _density(S_theta, "S")
    if h_theta.shape != S_theta.shape:
        raise NoiseError(f"{h_theta.size} sensitivities but {S_theta.size} densities")
    offset = _offset(offset_hz)
    return _dbc(np.mean(h_theta ** 2 * S_theta) / (2 * (2 * math.pi * offset) ** 2))


def low_frequency_phase_noise(h0, S_low, offset_hz):
    """Return L(offset) in dBc/Hz of a slow current noise of one-sided
    density S_low (A^2/Hz) at the offset, through the ISF's mean h0 (rad/C):
    10 log10(h0^2 S_low / (2 (2 pi offset)^2))."""
    h0 = _number(h0, "h0")
    S_low = _number(S_low, "S_low", density=True)
    offset = _offset(offset_hz)
    return _dbc(h0 ** 2 * S_low / (2 * (2 * math.pi * offset) ** 2))


def harmonic_phase_noise(coefficients, S_near_harmonics, offset_hz):
    """Return L(offset) in dBc/Hz of current noise near n f0 for n = 1, 2, ...

    coefficients holds the ISF's (a_n, b_n) in rad/C as rows, and
    S_near_harmonics the one-sided density (A^2/Hz) at n f0 +- offset. Both
    sidebands fold down to the offset, each weighted by c_n^2 / 4, so
    L = 10 log10(sum((a_n^2 + b_n^2) / 2 S_n) / (2 (2 pi offset)^2)).
    """
    coefficients = np.asarray(coefficients, dtype=float)
    if coefficients.ndim != 2 or coefficients.shape[1] != 2 or coefficients.shape[0] == 0:
        raise NoiseError(f"coefficients must be (a_n, b_n) rows, got shape {coefficients.shape}")
    if not np.all(np.isfinite(coefficients)):
        raise NoiseError("coefficients hold a non-finite value")
    S_near_harmonics = _density(S_near_harmonics, "S_near_harmonics")
    if S_near_harmonics.size != coefficients.shape[0]:
        raise NoiseError(f"{coefficients.shape[0]} harmonics but {S_near_harmonics.size} densities")
    offset = _offset(offset_hz)
    weight = np.sum(coefficients ** 2, axis=1) / 2
    return _dbc(np.sum(weight * S_near_harmonics) / (2 * (2 * math.pi * offset) ** 2))


def fm_phase_noise(K_hz_per_v, S_v, offset_hz):
    """Return L(offset) in dBc/Hz of a voltage noise S_v (one-sided V^2/Hz)
    on a tuning node of gain K (Hz/V): 10 log10(K^2 S_v / (2 offset^2))."""
    K = _number(K_hz_per_v, "K")
    S_v = _number(S_v, "S_v", density=True)
    offset = _offset(offset_hz)
    return _dbc(K ** 2 * S_v / (2 * offset ** 2))


def sum_dbc(levels):
    """Return the power sum in dBc/Hz of levels in dBc/Hz."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size == 0:
        raise NoiseError("levels must be a non-empty list")
    if np.any(np.isnan(levels)) or np.any(levels == np.inf):
        raise NoiseError("levels hold a non-finite value")
    return _dbc(np.sum(10 ** (levels / 10)))


def _samples(values, name):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise NoiseError(f"{name} is empty")
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{name} holds a non-finite value")
    return values


def _number(value, name, density=False):
    if np.ndim(value) != 0:
        raise NoiseError(f"{name} must be a single number")
    value = float(value)
    if not math.isfinite(value):
        raise NoiseError(f"{name} = {value} is not finite")
    if density and value < 0:
        raise NoiseError(f"{name} = {value} is a negative density")
    return value


def _density(values, name):
    values = _samples(values, name)
    if np.any(values < 0):
        raise NoiseError(f"{name} holds a negative density")
    return values


def _offset(offset_hz):
    offset = float(offset_hz)
    if not (math.isfinite(offset) and offset > 0):
        raise NoiseError(f"offset {offset_hz} Hz must be finite and above 0")
    return offset


def _dbc(power):
    # A source with no density gives -inf dBc/Hz, which sum_dbc accepts
    with np.errstate(divide="ignore"):
        return float(10 * np.log10(power))
