"""Bench figure tests"""

import math

import numpy as np
import pytest

from okalo.figures import (cycle_peaks, divider_error, peak_swing, pushing, settle_time, toggle_settling,
                           window_frequency)
from okalo.frequency import NotOscillating, RecordError

F_TEST = 2.437e9
STEP = 1e-12


def grid(stop=40e-9):
    return np.arange(round(stop / STEP) + 1) * STEP


def sine(frequency=F_TEST, peak=0.4, stop=40e-9):
    time = grid(stop)
    return time, peak * np.sin(2 * math.pi * frequency * time + 0.2)


# Divider

def test_divider_exact():
    f_out, f_div, error = divider_error(*sine(), *sine(F_TEST / 2, 0.3))
    print(f"divider at half the input: error {error:.2e} %")
    assert error < 0.01
    assert f_div == pytest.approx(F_TEST / 2, rel=1e-4)


def test_divider_off_by_two_percent_either_way():
    for factor in (1.02, 0.98):
        _, _, error = divider_error(*sine(), *sine(F_TEST / 2 * factor, 0.3))
        print(f"divider {factor:g} times half the input: error {error:.3f} %")
        assert error == pytest.approx(2.0, abs=0.02)


def test_divider_not_dividing():
    _, _, error = divider_error(*sine(), *sine(F_TEST, 0.3))
    assert error == pytest.approx(100.0, abs=0.1)


def test_divider_stuck():
    time, _ = sine()
    with pytest.raises(NotOscillating):
        divider_error(*sine(), time, np.full_like(time, 0.3))


# Swing

def test_swing_peak():
    assert peak_swing(*sine(peak=0.3)) == pytest.approx(0.3, rel=2e-3)


def test_swing_decaying_rejected():
    time, signal = sine(peak=0.3)
    with pytest.raises(NotOscillating):
        peak_swing(time, signal * np.exp(-time / 13e-9))


# Start-up

def growing(t0=50e-9, tau=20e-9, final=0.5, stop=400e-9):
    time = np.arange(round(stop / 2e-12) + 1) * 2e-12
    envelope = np.where(time > t0, final * (1 - np.exp(-(time - t0) / tau)), 1e-4)
    return time, envelope * np.sin(2 * math.pi * F_TEST * time)


def test_settle_time_known_envelope():
    time, signal = growing()
    expected = 50e-9 + 20e-9 * math.log(10)
    measured = settle_time(time, signal, 0.5)
    print(f"t90 {measured * 1e9:.2f} ns against {expected * 1e9:.2f} ns")
    assert abs(measured - expected) < 1 / F_TEST


def test_settle_time_against_final_not_own_end():
    time, signal = growing(tau=200e-9)
    with pytest.raises(NotOscillating):
        settle_time(time, signal, 0.5)


def test_settle_time_dip_counts():
    time, signal = growing()
    dip = (time > 300e-9) & (time < 310e-9)
    signal = np.where(dip, signal * 0.5, signal)
    measured = settle_time(time, signal, 0.5)
    assert measured == pytest.approx(310e-9, abs=1 / F_TEST)


def test_settle_time_bad_final():
    with pytest.raises(RecordError):
        settle_time(*growing(), 0.0)


# Supply pushing

def test_pushing_both_orders():
    low = sine(F_TEST)
    high = sine(F_TEST + 3e6)
    for first, second in ((low, high), (high, low)):
        _, _, slope = pushing(*first, *second, 0.1)
        print(f"pushing {slope / 1e6:.2f} MHz/V")
        assert slope == pytest.approx(30e6, rel=0.02)


def test_pushing_bad_step():
    with pytest.raises(RecordError):
        pushing(*sine(), *sine(), 0.0)


# Frequency over a stretch

def two_tone(first, second, change=60e-9, stop=120e-9):
    time = grid(stop)
    phase = 2 * math.pi * np.where(time < change, first * time,
                                   first * change + second * (time - change))
    return time, 0.4 * np.sin(phase + 0.2)


def test_window_frequency_reads_its_stretch():
    for first, second in ((F_TEST, F_TEST + 2e6), (F_TEST + 2e6, F_TEST)):
        time, signal = two_tone(first, second)
        early = window_frequency(time, signal, 15e-9, 40e-9)
        late = window_frequency(time, signal, 70e-9, 40e-9)
        print(f"early {early / 1e6:.3f} MHz, late {late / 1e6:.3f} MHz")
        assert early == pytest.approx(first, abs=50e3)
        assert late == pytest.approx(second, abs=50e3)


def test_window_frequency_past_the_record():
    time, signal = sine(stop=40e-9)
    with pytest.raises(RecordError, match="ends at"):
        window_frequency(time, signal, 20e-9, 40e-9)


# Command line

# Mode toggle

def stepped_envelope(high=0.5, low=0.3, change=40e-9, tau=10e-9, stop=120e-9):
    # Take an amplitude that moves exponentially from high to low after change
    time = grid(stop)
    envelope = np.where(time < change, high, low + (high - low) * np.exp(-(time - change) / tau))
    return time, envelope * np.sin(2 * math.pi * F_TEST * time + 0.2)


def test_toggle_settling_known_envelope():
    # Within 5% of 0.3 V once 0.2 exp(-t / tau) < 0.015, at tau ln(0.2 / 0.015)
    time, signal = stepped_envelope()
    final, settle = toggle_settling(time, signal, 40e-9, 120e-9, tail=30e-9)
    expected = 10e-9 * math.log(0.2 / 0.015)
    print(f"toggle settles in {settle * 1e9:.2f} ns, expected {expected * 1e9:.2f} ns")
    assert final == pytest.approx(0.3, rel=2e-3)
    assert settle == pytest.approx(expected, abs=0.5e-9)


def test_toggle_settling_both_directions():
    # A rising envelope settles in the same time as a falling one
    falling = toggle_settling(*stepped_envelope(0.5, 0.3), 40e-9, 120e-9, tail=30e-9)
    rising = toggle_settling(*stepped_envelope(0.3, 0.5, tau=6e-9), 40e-9, 120e-9, tail=30e-9)
    expected = 6e-9 * math.log(0.2 / 0.025)
    print(f"falling {falling[1] * 1e9:.2f} ns, rising {rising[1] * 1e9:.2f} ns")
    assert rising[0] == pytest.approx(0.5, rel=2e-3)
    assert rising[1] == pytest.approx(expected, abs=0.5e-9)
    assert falling[1] > rising[1]


def test_toggle_settling_still_moving():
    # Take an amplitude that is still growing by a third over the averaged tail
    time = grid(120e-9)
    signal = (0.1 + 5e6 * time) * np.sin(2 * math.pi * F_TEST * time + 0.2)
    with pytest.raises(NotOscillating):
        toggle_settling(time, signal, 40e-9, 120e-9, tail=30e-9)


def test_cycle_peaks_outside_record():
    time, signal = sine()
    with pytest.raises(RecordError):
        cycle_peaks(time, signal, 10e-9, 50e-9)


def test_cycle_peaks_dead_record():
    time = grid()
    with pytest.raises(NotOscillating):
        cycle_peaks(time, np.full(time.size, 0.1), 5e-9, 30e-9)


def test_cli_main(write_record, run_module):
    time, signal = sine()
    out = write_record("out.txt", time, signal / 2, -signal / 2)
    _, divided = sine(F_TEST / 2, 0.3)
    div = write_record("div.txt", time, divided)
    result = run_module("okalo.figures", "main", out, div)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["f_ghz"]) == pytest.approx(F_TEST / 1e9, rel=1e-4)
    assert float(figures["div_error_pct"]) < 0.01


def test_cli_missing_record(tmp_path, run_module):
    result = run_module("okalo.figures", "swing", tmp_path / "absent.txt")
    assert result.returncode == 1
    assert "cannot read record" in result.stderr
