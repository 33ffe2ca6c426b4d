"""Static sensitivity tests"""

import math

import numpy as np
import pytest

from okalo.frequency import NotOscillating, RecordError
from okalo.sensitivity import StepError, step_sensitivity

F_REFERENCE = 2.45e9
SHIFT = 4.7e6
STEP = -0.1e-3
SKIP = 35e-9


def sine(frequency, stop=70e-9, step=4e-12, decay=0.0):
    time = np.arange(round(stop / step) + 1) * step
    return time, 0.45 * np.exp(-decay * time) * np.sin(2 * math.pi * frequency * time + 0.3)


def test_known_answer():
    # Drawing 0.1 mA from top raises the frequency by 4.7 MHz: -47 MHz/mA injected
    slope, reference = step_sensitivity(sine(F_REFERENCE), sine(F_REFERENCE + SHIFT), STEP, SKIP)
    assert slope == pytest.approx(SHIFT / STEP, rel=1e-3)
    assert reference == pytest.approx(F_REFERENCE, rel=1e-6)
    print(f"df/dI = {slope / 1e9:+.3f} MHz/mA at {reference / 1e9:.4f} GHz")


@pytest.mark.parametrize("first, second, sign", [(0.0, SHIFT, -1), (SHIFT, 0.0, 1)],
                         ids=["raised", "lowered"])
def test_both_orders(first, second, sign):
    slope, _ = step_sensitivity(sine(F_REFERENCE + first), sine(F_REFERENCE + second), STEP, SKIP)
    assert np.sign(slope) == sign
    assert abs(slope) == pytest.approx(SHIFT / abs(STEP), rel=1e-3)
    print(f"reference +{first / 1e6:g} MHz, stepped +{second / 1e6:g} MHz: {slope / 1e9:+.3f} MHz/mA")


@pytest.mark.parametrize("case, error", [
    ("zero_step", StepError),
    ("nan_step", StepError),
    ("nan_sample", RecordError),
    ("decaying", NotOscillating),
    ("short", NotOscillating),
    ("mismatched", RecordError),
])
def test_garbled(case, error):
    reference, stepped, step = sine(F_REFERENCE), sine(F_REFERENCE + SHIFT), STEP
    if case == "zero_step":
        step = 0.0
    elif case == "nan_step":
        step = float("nan")
    elif case == "nan_sample":
        signal = stepped[1].copy()
        signal[9000] = np.nan
        stepped = (stepped[0], signal)
    elif case == "decaying":
        stepped = sine(F_REFERENCE + SHIFT, decay=1 / 13e-9)
    elif case == "short":
        stepped = sine(F_REFERENCE + SHIFT, stop=30e-9)
    elif case == "mismatched":
        stepped = (stepped[0][:-5], stepped[1])
    with pytest.raises(error):
        step_sensitivity(reference, stepped, step, SKIP)
    print(f"{case} rejected")
