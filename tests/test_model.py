"""Frequency model tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from okalo.frequency import RecordError
from okalo.model import (AC_POINTS, AC_START, AC_STOP, FORCED_NODES, ModelError, cycle_samples, forced_lines,
                         forcing_elements, inductor, model_frequency, read_admittance, sample_slopes, spice_number,
                         tank_wiring)

INDUCTOR = """* lumped inductor
.subckt okalo_inductor tp tn vss
lspiral tp mid 3n
rloss mid tn 5.13
cpadp tp vss 40f
cpadn tn vss 40f
.ends okalo_inductor
"""


def test_spice_numbers():
    print("reading SPICE numbers")
    assert spice_number("3n") == pytest.approx(3e-9)
    assert spice_number("40f") == pytest.approx(40e-15)
    assert spice_number("1meg") == pytest.approx(1e6)
    assert spice_number("5.13") == pytest.approx(5.13)
    with pytest.raises(ModelError):
        spice_number("three")


def test_inductor_parameters():
    print("reading the inductor subcircuit")
    assert inductor(INDUCTOR) == pytest.approx((3e-9, 5.13, 40e-15))


@pytest.mark.parametrize("text", ["", INDUCTOR.replace("cpadn tn vss 40f\n", ""),
                                  INDUCTOR.replace("cpadn tn vss 40f", "cpadn tn vss 50f"),
                                  INDUCTOR.replace("rloss mid tn 5.13", "rloss mid tn five")])
def test_inductor_garbled(text):
    print("rejecting a garbled inductor subcircuit")
    with pytest.raises(ModelError):
        inductor(text)


def _sine_nodes(frequency=2.45e9, cycles=40, points_per_cycle=100):
    time = np.arange(cycles * points_per_cycle) / (frequency * points_per_cycle)
    tp = 0.6 + 0.25 * np.sin(2 * math.pi * frequency * time)
    tn = 0.6 - 0.25 * np.sin(2 * math.pi * frequency * time)
    return time, np.column_stack([tp, tn, np.full_like(time, 0.9)])


def test_cycle_samples_start_at_rising_crossing():
    print("sampling the last cycle")
    time, nodes = _sine_nodes()
    samples = cycle_samples(time, nodes, phases=16)
    assert samples.shape == (16, 3)
    assert samples[0, 0] - samples[0, 1] == pytest.approx(0, abs=1e-3)
    assert samples[4, 0] - samples[4, 1] == pytest.approx(0.5, abs=2e-3)
    assert samples[12, 0] - samples[12, 1] == pytest.approx(-0.5, abs=2e-3)


def test_cycle_samples_need_a_cycle():
    print("rejecting a record with no whole cycle")
    time, nodes = _sine_nodes(cycles=1, points_per_cycle=50)
    with pytest.raises(RecordError):
        cycle_samples(time[:40], nodes[:40])


def test_sample_slopes_of_a_distorted_swing():
    print("taking the slopes of sampled nodes")
    theta = 2 * math.pi * np.arange(16) / 16
    samples = np.column_stack([0.6 + 0.25 * np.sin(theta) + 0.02 * np.sin(3 * theta + 0.4),
                               0.9 + 0.01 * np.cos(2 * theta)])
    expected = np.column_stack([0.25 * np.cos(theta) + 0.06 * np.cos(3 * theta + 0.4),
                                -0.02 * np.sin(2 * theta)])
    assert np.allclose(sample_slopes(samples), expected, atol=1e-12)
    with pytest.raises(ModelError):
        sample_slopes(samples[:3])


def test_forced_lines_drive_every_node_at_its_slope():
    print("driving the held nodes along the cycle")
    theta = 2 * math.pi * np.arange(16) / 16
    swing = np.outer(np.sin(theta), 0.1 * np.arange(1, len(FORCED_NODES) + 1))
    lines = forced_lines(0.5 + swing, lambda phase: f"i{phase}.txt")
    assert lines.count("destroy all") == 16
    node = len(FORCED_NODES) - 1
    phase = 3
    block = lines[phase * len(lines) // 16:(phase + 1) * len(lines) // 16]
    slope = 0.1 * (node + 1) * math.cos(theta[phase])
    assert f"alter @vforce{node}[dc] = {0.5 + 0.1 * (node + 1) * math.sin(theta[phase]):.6f}" in block
    assert f"alter @vforce{node}[acmag] = {slope:.6e}" in block
    tp, tn = FORCED_NODES.index("tp"), FORCED_NODES.index("tn")
    assert f"let current = (i(vhold{tp}) - i(vhold{tn})) / 2" in block
    assert f"wrdata i{phase}.txt real(current) imag(current)" in block


def test_forcing_elements_hold_every_node():
    print("holding every forced node through a 0 V source")
    lines = forcing_elements()
    assert sum(line.startswith("vhold") for line in lines) == len(FORCED_NODES)
    assert not any(line.startswith(("lforce", "iprobe")) for line in lines)
    partial = forcing_elements(held=("tp", "tn"), probe=True)
    assert sum(line.startswith("lforce") for line in partial) == len(FORCED_NODES) - 2
    assert partial[-1].startswith("iprobe")
    with pytest.raises(ModelError):
        forcing_elements(held=("xcore.nowhere",))


def _current_file(path, charge, lines=AC_POINTS):
    frequency = np.linspace(AC_START, AC_STOP, AC_POINTS)[:lines]
    with open(path, "w", encoding="ascii") as handle:
        for f in frequency:
            handle.write(f" {f:.8e} {-1e-3:.8e} {2 * math.pi * f * charge:.8e}\n")


def _tank_tables(tmp_path, charge_of_phase):
    tables = []
    for phase in range(16):
        _current_file(tmp_path / f"i{phase}.txt", charge_of_phase(2 * math.pi * phase / 16))
        tables.append(read_admittance(tmp_path / f"i{phase}.txt"))
    return tables


TANK = (3e-9, 5.13, 40e-15)


def _sine_swing(capacitance, swing):
    """Return the zero-phase frequency of TANK with capacitance, and a sinusoidal record at it."""
    L, R_s, C_pad = TANK
    expected = math.sqrt(1 / (L * (capacitance + C_pad / 2)) - (R_s / L) ** 2) / (2 * math.pi)
    time = np.arange(200000) * 1e-13
    return expected, time, swing * np.sin(2 * math.pi * expected * time)


def test_model_of_a_known_tank(tmp_path):
    print("solving a tank of known capacitance")
    capacitance = 1.40e-12
    swing = 0.5
    tables = _tank_tables(tmp_path, lambda theta: capacitance * swing * math.cos(theta))
    expected, time, differential = _sine_swing(capacitance, swing)
    model, transistors = model_frequency(tables, time, differential, TANK, skip=1e-9)
    assert transistors == pytest.approx(expected, rel=1e-5)
    assert model == pytest.approx(expected, rel=1e-5)

    # A halved series loss or a lost pad must show
    L, R_s, C_pad = TANK
    half = model_frequency(tables, time, differential, (L, R_s / 2, C_pad), skip=1e-9)[0]
    bare = model_frequency(tables, time, differential, (L, R_s, 0.0), skip=1e-9)[0]
    assert abs(half / model - 1) > 1e-3
    assert abs(bare / model - 1) > 5e-3


def test_model_of_a_nonlinear_tank(tmp_path):
    print("solving a tank whose capacitance moves with the swing")
    capacitance = 1.20e-12
    swing = 0.5
    effective = capacitance * (1 + swing ** 2 / 4)
    tables = _tank_tables(tmp_path, lambda theta: capacitance * (1 + (swing * math.sin(theta)) ** 2)
                          * swing * math.cos(theta))
    expected, time, differential = _sine_swing(effective, swing)
    model, _ = model_frequency(tables, time, differential, TANK, skip=1e-9)
    assert model == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("lines", [0, 5])
def test_current_record_short(tmp_path, lines):
    print("rejecting a short current record")
    _current_file(tmp_path / "y.txt", 1.4e-12, lines=lines)
    with pytest.raises(RecordError):
        read_admittance(tmp_path / "y.txt")


def test_current_record_garbled(tmp_path):
    print("rejecting a garbled current record")
    _current_file(tmp_path / "y.txt", 1.4e-12)
    text = (tmp_path / "y.txt").read_text().replace("-1.00000000e-03", "nan", 1)
    (tmp_path / "y.txt").write_text(text)
    with pytest.raises(RecordError):
        read_admittance(tmp_path / "y.txt")
    with pytest.raises(RecordError):
        read_admittance(tmp_path / "missing.txt")


def test_tank_wiring_adds_both_sides():
    text = Path(__file__).resolve().parent.parent.joinpath("netlist", "okalo_vco.spice").read_text()
    ohms = tank_wiring(text)
    print(f"tank wiring {ohms:.4f} Ohm")
    assert ohms == pytest.approx(0.894)


@pytest.mark.parametrize("text, message", [
    ("* no top level\n", "no okalo_vco"),
    (".subckt okalo_vco a b\nrw_tp tp tp_ind 0.4\n.ends okalo_vco\n", "rw_tp and rw_tn"),
    (".subckt okalo_vco a b\nrw_tp tp tp_ind 0.4\nrw_tn tn tn_ind ohms\n.ends okalo_vco\n", "not a SPICE number"),
])
def test_garbled_tank_wiring_fails(text, message):
    with pytest.raises(ModelError, match=message):
        tank_wiring(text)
