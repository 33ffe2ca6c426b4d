"""Frequency finder tests"""

import math

import numpy as np
import pytest

from okalo.frequency import NotOscillating, RecordError, amplitude, find_frequency, read_record

F_TEST = 2.437e9
STOP = 30e-9
STEP = 1e-12


def grid(stop=STOP, step=STEP):
    return np.arange(round(stop / step) + 1) * step


def sine(frequency=F_TEST, peak=0.4, offset=0.0, phase=0.3, time=None):
    time = grid() if time is None else time
    return time, peak * np.sin(2 * math.pi * frequency * time + phase) + offset


def check_close(measured, expected, tolerance=1e-4):
    error = measured / expected - 1
    assert abs(error) < tolerance, f"{measured / 1e9:.6f} GHz is {error:+.3%} off {expected / 1e9:.6f} GHz"
    return error


# Measure steady sinusoids

def test_sine_with_offset():
    time, signal = sine(offset=0.02)
    error = check_close(find_frequency(time, signal), F_TEST)
    print(f"sine at {F_TEST / 1e9} GHz with 20 mV offset: error {error:+.2e}")


def test_sign_swap():
    time, signal = sine(offset=0.02)
    error = check_close(find_frequency(time, -signal), F_TEST)
    print(f"inverted sine with 20 mV offset: error {error:+.2e}")


def test_uneven_steps():
    rng = np.random.default_rng(7)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(0.3, 1.7, 30000) * STEP)))
    time, signal = sine(offset=-0.03, time=time)
    error = check_close(find_frequency(time, signal), F_TEST)
    print(f"sine on a jittered time grid: error {error:+.2e}")


def test_rising_edges_only():
    # Hold the rising crossings on the period grid and let the falling ones
    # drift, so counting falling or both edges shows up as an error.
    time = grid()
    period = 1 / F_TEST
    drift = 1.0 * time / STOP * np.sin(math.pi * time / period) ** 2
    signal = 0.4 * np.sin(2 * math.pi * time / period + drift)
    error = check_close(find_frequency(time, signal), F_TEST)
    print(f"sine with drifting falling edges: error {error:+.2e}")


def test_column_order(write_record):
    time, signal = sine(offset=0.01)
    common = 0.9 + 0.05 * np.sin(2 * math.pi * 0.3e9 * time)
    positive = common + signal / 2
    negative = common - signal / 2

    # Read the same waveform three ways
    pair = read_record(write_record("pair.txt", time, positive, negative))
    swapped = read_record(write_record("swapped.txt", time, negative, positive))
    single = read_record(write_record("single.txt", time, signal))

    # Compare signals and frequencies
    assert np.allclose(pair[1], single[1], atol=1e-6), "two-column signal differs from one-column signal"
    assert np.allclose(swapped[1], -single[1], atol=1e-6), "swapped columns do not invert the signal"
    frequencies = [find_frequency(*record) for record in (pair, swapped, single)]
    for frequency in frequencies:
        check_close(frequency, F_TEST)
    assert abs(frequencies[0] / frequencies[2] - 1) < 1e-6
    print("pair, swapped pair, single column (GHz): " + ", ".join(f"{f / 1e9:.6f}" for f in frequencies))


# Reject records that do not oscillate

def ring(quality=9, frequency=2.4e9, kick=0.8):
    time = grid()
    omega = 2 * math.pi * frequency
    decay = 2 * quality / omega
    damped = omega * math.sqrt(1 - 1 / (4 * quality ** 2))
    return time, kick * np.exp(-time / decay) * np.sin(damped * time)


@pytest.mark.parametrize("options", [{}, {"floor": 0.0}, {"floor": 0.0, "skip": 0.0}],
                         ids=["defaults", "no_floor", "no_floor_no_skip"])
def test_ring_rejected(options):
    time, signal = ring()
    with pytest.raises(NotOscillating, match="decays") as caught:
        find_frequency(time, signal, **options)
    print(f"Q = 9 ring at 2.4 GHz, options {options}: {caught.value}")


def test_growth_rejected():
    time = grid()
    _, signal = sine(peak=0.2)
    signal = signal * np.exp((time - STOP) / 60e-9)
    with pytest.raises(NotOscillating, match="grows") as caught:
        find_frequency(time, signal)
    print(f"sine growing with a 60 ns time constant: {caught.value}")


@pytest.mark.parametrize("change, steady", [(0.05, True), (-0.05, True), (0.15, False), (-0.15, False)])
def test_steadiness_limit(change, steady):
    # Ramp the amplitude linearly across the measured window
    time, signal = sine(peak=0.3)
    start = 10e-9 + (STOP - 10e-9) / 3
    ramp = 1 + change * np.clip((time - start) / (STOP - start), 0, 1)
    signal = signal * ramp
    if steady:
        error = check_close(find_frequency(time, signal), F_TEST)
        print(f"amplitude change {change:+.0%} accepted: error {error:+.2e}")
    else:
        with pytest.raises(NotOscillating) as caught:
            find_frequency(time, signal)
        print(f"amplitude change {change:+.0%} rejected: {caught.value}")


def test_ripple_rejected():
    # Modulate the amplitude by 12 % with first and last cycles alike
    time, signal = sine(peak=0.3)
    start = 10e-9 + (STOP - 10e-9) / 3
    envelope = 1 - 0.12 * np.sin(math.pi * np.clip((time - start) / (STOP - start), 0, 1))
    with pytest.raises(NotOscillating, match="varies") as caught:
        find_frequency(time, signal * envelope)
    print(f"sine with a 12 % dip in its envelope: {caught.value}")


def test_settling_ignored():
    # Let the amplitude settle within the first third after the skip
    time, signal = sine(peak=0.3)
    envelope = 1 - 0.4 * np.exp(-np.clip(time - 10e-9, 0, None) / 1e-9)
    error = check_close(find_frequency(time, signal * envelope), F_TEST)
    print(f"sine settling with a 1 ns time constant after the skip: error {error:+.2e}")


@pytest.mark.parametrize("peak, steady", [(0.04, False), (0.052, True)])
def test_floor(peak, steady):
    time, signal = sine(peak=peak)
    if steady:
        check_close(find_frequency(time, signal), F_TEST)
        print(f"{peak * 1e3:g} mV sine accepted above the 50 mV floor")
    else:
        with pytest.raises(NotOscillating, match="floor") as caught:
            find_frequency(time, signal)
        print(f"{peak * 1e3:g} mV sine rejected: {caught.value}")


def test_too_few_crossings():
    time, signal = sine(time=grid(stop=12e-9))
    with pytest.raises(NotOscillating, match="rising crossings") as caught:
        find_frequency(time, signal)
    print(f"2 ns of sine after the skip: {caught.value}")


def test_flat_record():
    time = grid()
    with pytest.raises(NotOscillating) as caught:
        find_frequency(time, np.full_like(time, 0.3))
    print(f"flat record: {caught.value}")


def test_amplitude():
    time, signal = sine(peak=0.35)
    measured = amplitude(time, signal)
    assert abs(measured / 0.35 - 1) < 1e-3
    print(f"amplitude of a 350 mV sine: {measured * 1e3:.2f} mV")


# Read faulty record files

@pytest.mark.parametrize("name, fault", [
    ("record_empty.txt", "empty record"),
    ("record_header_only.txt", "header but no data"),
    ("record_text_field.txt", "line 4: non-numeric field 'error'"),
    ("record_nan.txt", "line 3: non-finite"),
    ("record_ragged.txt", "line 4: ragged line"),
    ("record_time_backwards.txt", "line 5: time .* does not increase"),
    ("record_one_column.txt", "fewer than two columns"),
])
def test_bad_record(cases, name, fault):
    with pytest.raises(RecordError, match=fault) as caught:
        read_record(cases / name)
    assert name in str(caught.value)
    print(f"{name}: {caught.value}")


def test_missing_record(tmp_path):
    path = tmp_path / "absent.txt"
    with pytest.raises(RecordError, match="cannot read record") as caught:
        read_record(path)
    assert "absent.txt" in str(caught.value)
    print(f"missing file: {caught.value}")


# Run the command line

def test_command_line(write_record, run_module):
    time, signal = sine()
    path = write_record("tank.txt", time, 0.9 + signal / 2, 0.9 - signal / 2)
    result = run_module("okalo.frequency", path, "--name", "f_tank_ghz")
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "f_tank_ghz"
    check_close(float(value) * 1e9, F_TEST)
    print(f"command line printed: {result.stdout.strip()}")


@pytest.mark.parametrize("case", ["missing", "ring", "bad_option"])
def test_command_line_error(case, tmp_path, write_record, run_module):
    if case == "missing":
        args = [tmp_path / "absent.txt"]
    elif case == "ring":
        args = [write_record("ring.txt", *ring())]
    else:
        args = [write_record("tank.txt", *sine()), "--skip", "ten"]
    result = run_module("okalo.frequency", *args)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    print(f"{case}: {result.stderr.strip()}")
