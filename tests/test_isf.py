"""Impulse sensitivity extractor tests"""

import math

import numpy as np
import pytest

from okalo.frequency import RecordError, read_record
from okalo.isf import SensitivityError, excess_phase, extract_isf, extract_paired_isf, fit_harmonics, phase_steps

F_TANK = 2.45e9
OMEGA = 2 * math.pi * F_TANK
PERIOD = 1 / F_TANK
C_TANK = 1.4e-12
PEAK = 0.5
TANK_CHARGE = C_TANK * PEAK
START_PHASE = 0.4
STEP = 1e-12
SETTLE = 2e-9
TAIL = 3e-9


def uniform_grid(stop, step=STEP):
    return np.arange(round(stop / step) + 1) * step


def jittered_grid(stop, breakpoints=(), seed=11):
    # Draw steps of 0.3 to 1.7 ps and put a sample on every breakpoint
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, int(1.2 * stop / STEP)) * STEP
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.union1d(time[time <= stop], breakpoints)


def impulse_chain(count=16, cycles=7):
    # Move the impulse by a sixteenth of a cycle from one to the next
    return SETTLE + np.arange(count) * (cycles + 1 / count) * PERIOD


def oscillator(time, impulse_times=(), charges=()):
    """Return an ideal oscillator's voltage and its phase at each impulse.

    v = A(t) sin(w t + phi(t)). A charge q at phase theta steps phi by
    q cos(theta) / (C A) and A by q sin(theta) / C, so that v jumps by q / C,
    and the amplitude then recovers with the tank's time constant 2 Q / w.
    """
    recovery = 2 * 9 / OMEGA
    phase = np.full_like(time, START_PHASE)
    amplitude = np.full_like(time, PEAK)
    excess = 0.0
    injected = []
    for when, charge in zip(impulse_times, charges):
        theta = (OMEGA * when + START_PHASE + excess) % (2 * math.pi)
        injected.append(theta)
        step = charge * math.cos(theta) / TANK_CHARGE
        excess += step
        after = time >= when
        phase[after] += step
        amplitude[after] += charge * math.sin(theta) / C_TANK * np.exp(-(time[after] - when) / recovery)
    return amplitude * np.sin(OMEGA * time + phase), np.array(injected)


def stepped(time, steps):
    """Return a sine whose phase steps by each (time, step) pair."""
    phase = np.full_like(time, START_PHASE)
    for when, step in steps:
        phase[time >= when] += step
    return PEAK * np.sin(OMEGA * time + phase)


def chain_records(fraction, separate_grids, count=16):
    times = impulse_chain(count)
    charges = fraction * TANK_CHARGE * (-1.0) ** np.arange(count)
    stop = times[-1] + TAIL
    reference_time = uniform_grid(stop)
    if separate_grids:
        injected_time = jittered_grid(stop, breakpoints=times)
    else:
        injected_time = reference_time
    reference = (reference_time, oscillator(reference_time)[0])
    signal, phases = oscillator(injected_time, times, charges)
    return reference, (injected_time, signal), times, charges, phases


# Extract the cosine sensitivity of an ideal tank

def check_ideal_tank(extract, fraction, separate_grids):
    """Extract h from an impulse chain and hold it to cos(theta) / (C A)."""
    reference, injected, times, charges, phases = chain_records(fraction, separate_grids)
    result = extract(reference, injected, times, charges)
    expected = np.cos(phases) / TANK_CHARGE
    scale = 1 / TANK_CHARGE

    # Check samples and phases
    error = np.max(np.abs(result.h - expected)) / scale
    assert error < 0.02, f"h off by {error:.2%} of its peak"
    large = np.abs(expected) > 0.3 * scale
    assert np.all(np.sign(result.h[large]) == np.sign(expected[large])), "h has the wrong sign"
    phase_error = np.angle(np.exp(1j * (result.phase - phases)))
    assert np.max(np.abs(phase_error)) < 1e-3, f"phases off by up to {np.max(np.abs(phase_error)):.2e} rad"

    # Check the series
    assert abs(result.a[0] / scale - 1) < 0.02, f"a1 = {result.a[0] / scale:.4f} / (C A)"
    others = np.concatenate(([result.h0], result.a[1:], result.b))
    assert np.max(np.abs(others)) < 0.02 * scale, f"other terms reach {np.max(np.abs(others)) / scale:.2e} / (C A)"
    fitted = np.max(np.abs(result.series(phases) - expected)) / scale
    assert fitted < 0.02, f"fitted series off by {fitted:.2%} of its peak"
    assert abs(result.h_rms / scale - 1 / math.sqrt(2)) < 0.02
    assert abs(result.frequency / F_TANK - 1) < 1e-6
    return result, error


@pytest.mark.parametrize("fraction, separate_grids", [(0.05, False), (0.01, True)],
                         ids=["5_percent_shared_grid", "1_percent_separate_grids"])
def test_ideal_tank(fraction, separate_grids):
    result, error = check_ideal_tank(extract_isf, fraction, separate_grids)
    scale = 1 / TANK_CHARGE
    print(f"charge {fraction:.0%} of C A, separate grids {separate_grids}: h error {error:.2e} of peak, "
          f"a1 = {result.a[0] / scale:.6f} / (C A), h0 = {result.h0 / scale:+.1e} / (C A)")


@pytest.mark.parametrize("fault", ["isf_advance_sign.patch", "isf_half_period.patch"])
def test_planted_fault(patched_module, fault):
    planted = patched_module("isf", fault)
    with pytest.raises(AssertionError) as caught:
        check_ideal_tank(planted.extract_isf, 0.01, True)
    print(f"{fault} caught: {str(caught.value).splitlines()[0]}")


def test_dr12_impulse_moves_crossings_under_a_picosecond():
    reference, injected, times, charges, _ = chain_records(0.01, True)
    crossing, _ = excess_phase(reference, injected)
    shift = np.max(np.abs(crossing[:, 0] - crossing[:, 1]))
    assert 0.1e-12 < shift < 1e-12
    print(f"1 % impulses move a crossing by at most {shift * 1e12:.3f} ps")


def test_fit_catches_factor_and_sign():
    # Compare against halved, doubled and inverted answers
    reference, injected, times, charges, phases = chain_records(0.01, True)
    result = extract_isf(reference, injected, times, charges)
    expected = np.cos(phases) / TANK_CHARGE
    for factor in (1, 0.5, 2, -1):
        error = np.max(np.abs(result.h - factor * expected)) * TANK_CHARGE
        assert (error < 0.02) == (factor == 1), f"factor {factor}: error {error:.3f} of peak"
        print(f"h against {factor:+g} times the answer: error {error:.3f} of peak")


def test_read_records(write_record):
    reference, injected, times, charges, phases = chain_records(0.01, True)
    common = 0.9

    # Write both records as tp and tn columns
    paths = [write_record(name, time, common + signal / 2, common - signal / 2)
             for name, (time, signal) in (("reference.txt", reference), ("injected.txt", injected))]
    result = extract_isf(read_record(paths[0]), read_record(paths[1]), times, charges)
    error = np.max(np.abs(result.h * TANK_CHARGE - np.cos(phases)))
    assert error < 0.02
    print(f"records read from files: h error {error:.2e} of peak")


# Measure known phase steps

@pytest.mark.parametrize("step", [0.02, -0.02])
def test_known_step(step):
    when = SETTLE + 0.3 * PERIOD
    time = uniform_grid(when + TAIL)
    reference = (time, stepped(time, []))
    injected = (time, stepped(time, [(when, step)]))
    _, measured = phase_steps(reference, injected, [when])
    assert abs(measured[0] - step) < 1e-6, f"measured {measured[0]:+.6f} rad"

    # Check that an advance means earlier crossings
    crossing, excess = excess_phase(reference, injected)
    late = crossing[:, 0] > when + PERIOD
    assert np.all(np.sign(crossing[late, 0] - crossing[late, 1]) == np.sign(step))
    assert np.all(np.sign(excess[late]) == np.sign(step))
    print(f"phase step {step:+} rad measured as {measured[0]:+.7f} rad")


@pytest.mark.parametrize("steps", [(0.03, -0.01), (-0.01, 0.03)], ids=["large_first", "small_first"])
def test_unequal_steps(steps):
    times = SETTLE + np.array([0.3, 7.6]) * PERIOD
    time = uniform_grid(times[-1] + TAIL)
    reference = (time, stepped(time, []))
    injected_time = jittered_grid(times[-1] + TAIL, times)
    injected = (injected_time, stepped(injected_time, zip(times, steps)))
    _, measured = phase_steps(reference, injected, times)
    assert np.allclose(measured, steps, atol=1e-6), f"measured {measured}"
    print(f"steps {steps} rad measured as {np.round(measured, 7).tolist()}")


# Reject garbled input

def garble(case):
    """Return (reference, injected, times, charges) spoiled in one way."""
    reference, injected, times, charges, _ = chain_records(0.01, False, count=8)
    time, signal = injected
    if case == "short_record":
        keep = time < 2.5e-9
        reference = (time[keep], reference[1][keep])
        injected = (time[keep], signal[keep])
        times, charges = times[:1], charges[:1]
    elif case == "stops_before_last":
        keep = time < times[-1] - PERIOD
        injected = (time[keep], signal[keep])
    elif case == "stops_soon_after_last":
        keep = time < times[-1] + 2 * PERIOD
        injected = (time[keep], signal[keep])
    elif case == "impulse_before_record":
        times = times - SETTLE - 1e-9
    elif case == "impulse_after_record":
        times = times.copy()
        times[-1] = time[-1] + 1e-9
    elif case == "length_mismatch":
        injected = (time, signal[:-1])
    elif case == "charge_count":
        charges = charges[:-1]
    elif case == "zero_charge":
        charges = charges.copy()
        charges[3] = 0.0
    elif case == "quarter_cycle_step":
        injected = (time, stepped(time, [(times[2], 2.0)]))
    elif case == "extra_crossings":
        # Pull a short stretch at a peak below zero for two spurious crossings
        signal = signal.copy()
        peak = np.flatnonzero(time > times[4] + 2 * PERIOD)[0]
        peak += int(np.argmax(signal[peak:peak + 500]))
        signal[peak - 3:peak + 3] = -0.05
        injected = (time, signal)
    elif case == "nan_signal":
        signal = signal.copy()
        signal[1000] = np.nan
        injected = (time, signal)
    elif case == "nan_charge":
        charges = charges.copy()
        charges[1] = np.inf
    elif case == "crowded_impulses":
        times = times.copy()
        times[5] = times[4] + 2 * PERIOD
    elif case == "times_out_of_order":
        times = times[::-1]
    elif case == "bunched_phases":
        times = SETTLE + np.arange(8) * (7 + 1 / 200) * PERIOD
    return reference, injected, times, charges


@pytest.mark.parametrize("case, message", [
    ("short_record", "rising crossings"),
    ("stops_before_last", "stops at .* before the last impulse"),
    ("stops_soon_after_last", "too few crossings after the last impulse"),
    ("impulse_before_record", "before the reference record's start"),
    ("impulse_after_record", "before the last impulse"),
    ("length_mismatch", "one length"),
    ("charge_count", "8 impulse times but 7 charges"),
    ("zero_charge", "zero charge"),
    ("quarter_cycle_step", "quarter cycle"),
    ("extra_crossings", "quarter cycle, a crossing is missing or extra"),
    ("nan_signal", "non-finite"),
    ("nan_charge", "non-finite"),
    ("crowded_impulses", "too few crossings before the impulse"),
    ("times_out_of_order", "do not increase"),
    ("bunched_phases", "spread over the cycle"),
])
def test_garbled(case, message):
    reference, injected, times, charges = garble(case)
    with pytest.raises(SensitivityError, match=message) as caught:
        extract_isf(reference, injected, times, charges)
    assert isinstance(caught.value, RecordError)
    print(f"{case}: {caught.value}")


def test_too_few_samples_for_harmonics():
    phases = np.linspace(0, 2 * math.pi, 6, endpoint=False)
    with pytest.raises(SensitivityError, match="cannot fit 3 harmonics") as caught:
        fit_harmonics(phases, np.cos(phases))
    print(f"six samples: {caught.value}")


def test_distorted_waveform_on_two_grids():
    # Bend the crossings with second and third harmonics, inject nothing
    stop = 20e-9
    reference_time = uniform_grid(stop)
    injected_time = jittered_grid(stop)

    def distorted(time):
        angle = OMEGA * time + START_PHASE
        return PEAK * (np.sin(angle) + 0.15 * np.cos(2 * angle) + 0.08 * np.sin(3 * angle + 0.5))

    _, excess = excess_phase((reference_time, distorted(reference_time)), (injected_time, distorted(injected_time)))
    worst = np.max(np.abs(excess))
    assert worst < 1e-6, f"grids alone give {worst:.2e} rad"
    print(f"distorted sine on two grids: excess phase within {worst:.1e} rad ({worst / OMEGA * 1e18:.2f} as)")


# Pair impulses of opposite sign

CURVATURE = 20.0


def curved_oscillator(time, impulse_times, charges):
    """Return an ideal oscillator whose phase step also holds a term even in q.

    Each step is q cos(theta) / (C A) + CURVATURE (q / (C A))^2, the kind of
    second-order term that a finite impulse adds, and which a pair of
    opposite sign at one phase cancels.
    """
    phase = np.full_like(time, START_PHASE)
    excess = 0.0
    injected = []
    for when, charge in zip(impulse_times, charges):
        theta = (OMEGA * when + START_PHASE + excess) % (2 * math.pi)
        injected.append(theta)
        step = charge * math.cos(theta) / TANK_CHARGE + CURVATURE * (charge / TANK_CHARGE) ** 2
        excess += step
        phase[time >= when] += step
    return PEAK * np.sin(OMEGA * time + phase), np.array(injected)


def paired_chain(first_sign=1, count=16, cycles=6, fraction=0.01):
    # Keep each pair at one phase and move the next pair an eighth of a cycle on
    index = np.arange(count)
    times = SETTLE + index * cycles * PERIOD + (index // 2) * PERIOD / (count // 2)
    charges = first_sign * fraction * TANK_CHARGE * (-1.0) ** index
    stop = times[-1] + TAIL
    reference_time = uniform_grid(stop)
    injected_time = jittered_grid(stop, breakpoints=times)
    reference = (reference_time, curved_oscillator(reference_time, [], [])[0])
    signal, phases = curved_oscillator(injected_time, times, charges)
    return reference, (injected_time, signal), times, charges, phases


@pytest.mark.parametrize("first_sign", [1, -1], ids=["positive_first", "negative_first"])
def test_pairs_cancel_second_order(first_sign):
    reference, injected, times, charges, phases = paired_chain(first_sign)
    scale = 1 / TANK_CHARGE
    paired = extract_paired_isf(reference, injected, times, charges)
    single = extract_isf(reference, injected, times, charges)

    # Hold the pairs to cos(theta) / (C A)
    expected = np.cos(phases[0::2]) / TANK_CHARGE
    error = np.max(np.abs(paired.h - expected)) / scale
    assert error < 0.02, f"paired h off by {error:.2%} of its peak"
    assert abs(paired.a[0] / scale - 1) < 0.02
    assert abs(paired.h0) < 0.02 * scale, f"paired h0 = {paired.h0 / scale:+.3f} / (C A)"
    assert np.allclose(paired.charge, first_sign * 0.01 * TANK_CHARGE)

    # Show that single impulses keep the second-order term
    assert np.max(np.abs(single.h - np.cos(phases) / TANK_CHARGE)) / scale > 0.1
    print(f"{'positive' if first_sign > 0 else 'negative'} first: paired h error {error:.2e} of peak, "
          f"h0 {paired.h0 / scale:+.1e} / (C A); single impulses err by "
          f"{np.max(np.abs(single.h - np.cos(phases) / TANK_CHARGE)) / scale:.2f} of peak")


def test_pairs_select_one_node():
    # Take the second half of a chain as its own node
    reference, injected, times, charges, phases = paired_chain(count=16)
    select = np.arange(16) >= 8
    paired = extract_paired_isf(reference, injected, times, charges, select=select, harmonics=1)
    expected = np.cos(phases[8::2]) / TANK_CHARGE
    assert paired.h.size == 4
    assert np.max(np.abs(paired.h - expected)) * TANK_CHARGE < 0.02
    print(f"selected pairs: {paired.h.size} samples, h error "
          f"{np.max(np.abs(paired.h - expected)) * TANK_CHARGE:.2e} of peak")


@pytest.mark.parametrize("case, message", [
    ("same_sign", "opposite sign"),
    ("odd_count", "even number"),
    ("apart", "apart in phase"),
])
def test_pairs_garbled(case, message):
    reference, injected, times, charges, _ = paired_chain()
    select = None
    if case == "same_sign":
        charges = np.abs(charges)
    elif case == "odd_count":
        select = np.arange(times.size) < 15
    elif case == "apart":
        times = times.copy()
        times[1::2] += 0.1 * PERIOD
        charges = charges.copy()
    with pytest.raises(SensitivityError, match=message):
        extract_paired_isf(reference, injected, times, charges, select=select)
    print(f"{case} rejected")
