"""Tone check tests"""

import math

import numpy as np
import pytest

from okalo.isf import Sensitivity
from okalo.isf_check import (TOP_OFFSET, TOP_TONE, CheckError, predicted_phase, step_sideband_dbc, tone_phase,
                             top_sidebands)

F_CARRIER = 2.45e9
OFFSET = 20e6
STEP = 2e-12


def modulated(peak, stop=190e-9, start=40e-9, pull=0.0):
    # Modulate the phase at the offset from start on, with an optional frequency pull
    time = np.arange(round(stop / STEP) + 1) * STEP
    phase = np.where(time >= start, peak * np.sin(2 * math.pi * OFFSET * (time - start)), 0.0)
    phase += 2 * math.pi * pull * np.clip(time - start, 0, None)
    return time, 0.45 * np.sin(2 * math.pi * F_CARRIER * time + phase)


@pytest.mark.parametrize("peak", [0.016, 0.004])
def test_known_phase(peak):
    measured = tone_phase(modulated(0.0), modulated(peak), OFFSET, 60e-9)
    assert measured == pytest.approx(peak, rel=0.02)
    print(f"peak phase {peak * 1e3:g} mrad measured as {measured * 1e3:.4f} mrad")


def test_pull_does_not_leak():
    measured = tone_phase(modulated(0.0), modulated(0.01, pull=20e3), OFFSET, 60e-9)
    assert measured == pytest.approx(0.01, rel=0.03)
    print(f"with a 20 kHz pull: {measured * 1e3:.4f} mrad for 10 mrad")


def test_records_in_both_orders():
    # Swapping the records turns the phase's sign, not its size
    forward = tone_phase(modulated(0.0), modulated(0.012), OFFSET, 60e-9)
    backward = tone_phase(modulated(0.012), modulated(0.0), OFFSET, 60e-9)
    assert forward == pytest.approx(backward, rel=1e-3)
    assert forward == pytest.approx(0.012, rel=0.02)
    print(f"forward {forward * 1e3:.4f} mrad, backward {backward * 1e3:.4f} mrad")


def test_prediction():
    # c1 = 5e11 rad/C from a1 = 3e11 and b1 = -4e11, a 10 uA tone at 20 MHz
    isf = Sensitivity(phase=np.zeros(1), step=np.zeros(1), charge=np.ones(1), h=np.zeros(1), h0=1e11,
                      a=np.array([3e11, 1e10]), b=np.array([-4e11, 0.0]), h_rms=0.0, frequency=F_CARRIER)
    expected = 5e11 * 10e-6 / (2 * 2 * math.pi * 20e6)
    assert predicted_phase(isf, 10e-6, 20e6) == pytest.approx(expected, rel=1e-9)
    assert predicted_phase(isf, 10e-6, 40e6) == pytest.approx(expected / 2, rel=1e-9)
    print(f"predicted {expected * 1e3:.4f} mrad")


def test_short_record():
    with pytest.raises(CheckError):
        tone_phase(modulated(0.0, stop=80e-9), modulated(0.01, stop=80e-9), OFFSET, 60e-9)
    print("record shorter than one offset cycle rejected")


def test_garbled_record():
    time, signal = modulated(0.01)
    signal = signal.copy()
    signal[5000] = np.nan
    with pytest.raises(ValueError):
        tone_phase(modulated(0.0), (time, signal), OFFSET, 60e-9)
    print("record with a NaN rejected")


# Sidebands of the tone into top

def test_step_sideband():
    # 45.85 MHz/mA and 5 uA at 1 MHz swing the phase by 229.25 mrad
    expected = 20 * math.log10(45.85e9 * 5e-6 / 1e6 / 2)
    assert step_sideband_dbc(-45.85e9, 5e-6, 1e6) == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(-18.81, abs=0.01)
    assert step_sideband_dbc(45.85e9, 5e-6, 2e6) == pytest.approx(expected - 20 * math.log10(2), abs=1e-9)
    print(f"step sideband {expected:.2f} dBc")


@pytest.mark.parametrize("phase, error", [(0.2084, -0.83), (0.02084, -20.83)], ids=["close", "far"])
def test_top_sidebands(phase, error):
    # A large miss is reported as a number, never raised
    simulated, stepped, difference = top_sidebands(phase, -45.85e9)
    assert simulated == pytest.approx(20 * math.log10(phase / 2), abs=1e-9)
    assert stepped == pytest.approx(step_sideband_dbc(-45.85e9, TOP_TONE, TOP_OFFSET), abs=1e-9)
    assert difference == pytest.approx(error, abs=0.01)
    print(f"{simulated:.2f} against {stepped:.2f} dBc, {difference:+.2f} dB")


@pytest.mark.parametrize("phase, slope", [(0.0, -45.85e9), (0.2, 0.0), (float("nan"), -45.85e9)],
                         ids=["no_phase", "no_slope", "nan_phase"])
def test_top_sidebands_unusable(phase, slope):
    with pytest.raises(CheckError):
        top_sidebands(phase, slope)
    print(f"phase {phase}, slope {slope}: rejected")
