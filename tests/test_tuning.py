"""Tuning bench K_VCO tests"""

import math

import numpy as np
import pytest

from okalo import tuning
from okalo.frequency import NotOscillating, RecordError
from okalo.sensitivity import StepError
from okalo.trim import CODES
from okalo.tuning import (KVCO_STEPS, STEP_STOP, STOP, TABLE_POINTS, VTUNE_ENDS, KvcoError, high_performance_mode,
                          kvco, kvco_figures, kvco_table, record_name, transient_plan, write_deck, write_kvco_table)

F_REFERENCE = 2.45e9
SHIFT = -10.5e6
STEP = 0.05
TIME_STEP = 4e-12


def sine(frequency, stop=STEP_STOP, decay=0.0, drift=0.0):
    """Return a running record whose frequency rises by drift Hz per second."""
    time = np.arange(round(stop / TIME_STEP) + 1) * TIME_STEP
    phase = 2 * math.pi * (frequency * time + drift * time ** 2 / 2)
    return time, 0.45 * np.exp(-decay * time) * np.sin(phase + 0.3)


def band(code, vtune):
    """Return a made-up tuning curve in Hz, steepest at 0.8 V and falling with vtune."""
    return 2.70e9 - 60e6 * code - 20e6 * vtune - 70e6 * math.tanh((vtune - 0.8) / 0.35)


def sweep_records(skip=()):
    """Return records of every code at every vtune of the steps, ends 50 ns long and steps shorter."""
    records = {}
    for code in CODES:
        for pair in KVCO_STEPS:
            for vtune in pair:
                if (code, vtune) not in skip:
                    stop = STOP if vtune in VTUNE_ENDS else STEP_STOP
                    records[(code, vtune)] = sine(band(code, vtune), stop=stop)
    return records


# Take K_VCO from two records

def test_known_answer():
    slope = kvco(sine(F_REFERENCE, stop=STOP), sine(F_REFERENCE + SHIFT), STEP)
    assert slope == pytest.approx(SHIFT / STEP / 1e6, rel=1e-3)
    print(f"{SHIFT / 1e6:+.1f} MHz over {STEP * 1e3:g} mV: {slope:+.2f} MHz/V")


@pytest.mark.parametrize("step, sign", [(STEP, -1), (-STEP, 1)], ids=["stepped_up", "stepped_down"])
def test_sign(step, sign):
    slope = kvco(sine(F_REFERENCE), sine(F_REFERENCE + SHIFT), step)
    assert np.sign(slope) == sign
    assert abs(slope) == pytest.approx(abs(SHIFT / step) / 1e6, rel=1e-3)
    print(f"step {step * 1e3:+g} mV: {slope:+.2f} MHz/V")


def test_common_window():
    # Let both runs drift by 0.5 MHz over 15 ns as the amplitude settles. Only a
    # window common to the 50 ns end and the shorter step cancels the drift.
    drift = 0.5e6 / 15e-9
    reference = sine(F_REFERENCE, stop=STOP, drift=drift)
    stepped = sine(F_REFERENCE + SHIFT, drift=drift)
    slope = kvco(reference, stepped, STEP)
    assert slope == pytest.approx(SHIFT / STEP / 1e6, rel=2e-3)
    print(f"drifting records, windows cut at {STEP_STOP * 1e9:g} ns: {slope:+.2f} MHz/V")


def test_step_stop_allows_the_finder():
    # The lowest band at a slow corner must still give its crossings before the step's stop
    slope = kvco(sine(2.05e9), sine(2.05e9 + SHIFT), STEP)
    assert slope == pytest.approx(SHIFT / STEP / 1e6, rel=1e-2)
    print(f"2.05 GHz, stop at {STEP_STOP * 1e9:g} ns: {slope:+.2f} MHz/V")


@pytest.mark.parametrize("case, error", [
    ("zero_step", StepError),
    ("nan_step", StepError),
    ("decaying", NotOscillating),
    ("flat", NotOscillating),
    ("ends_early", KvcoError),
    ("nan_sample", RecordError),
    ("mismatched", KvcoError),
    ("one_sample", KvcoError),
])
def test_garbled(case, error):
    reference, stepped, step = sine(F_REFERENCE, stop=STOP), sine(F_REFERENCE + SHIFT), STEP
    if case == "zero_step":
        step = 0.0
    elif case == "nan_step":
        step = float("nan")
    elif case == "decaying":
        stepped = sine(F_REFERENCE + SHIFT, decay=1 / 13e-9)
    elif case == "flat":
        stepped = (stepped[0], np.zeros_like(stepped[1]))
    elif case == "ends_early":
        stepped = sine(F_REFERENCE + SHIFT, stop=STEP_STOP - 1e-9)
    elif case == "nan_sample":
        signal = stepped[1].copy()
        signal[9000] = np.nan
        stepped = (stepped[0], signal)
    elif case == "mismatched":
        stepped = (stepped[0][:-5], stepped[1])
    elif case == "one_sample":
        stepped = (stepped[0][:1], stepped[1][:1])
    with pytest.raises(error) as caught:
        kvco(reference, stepped, step)
    print(f"{case}: {caught.value}")


# Take K_VCO of every code

def test_table_known_answer():
    table = kvco_table(sweep_records())
    assert sorted(table) == sorted((code, reference) for code in CODES for reference, _ in KVCO_STEPS)
    for (code, reference), slope in table.items():
        stepped = dict(KVCO_STEPS)[reference]
        expected = (band(code, stepped) - band(code, reference)) / (stepped - reference) / 1e6
        assert slope == pytest.approx(expected, rel=2e-3)
        assert slope < 0
    print("K_VCO in MHz/V: " + ", ".join(f"{reference:g} V {table[(4, reference)]:+.1f}"
                                         for reference, _ in KVCO_STEPS) + " at code 4")


def test_figures():
    table = kvco_table(sweep_records())
    values = dict(line.split(" = ") for line in kvco_figures(table))
    magnitudes = [abs(value) for value in table.values()]
    assert float(values["kvco_max_mhz_per_v"]) == pytest.approx(max(magnitudes), abs=1e-3)
    assert float(values["kvco_min_mhz_per_v"]) == pytest.approx(min(magnitudes), abs=1e-3)
    assert float(values["kvco_mid_mhz_per_v"]) == pytest.approx(abs(table[(4, 0.8)]), abs=1e-3)
    assert float(values["kvco_max_mhz_per_v"]) > 200 > float(values["kvco_min_mhz_per_v"])
    print("figures: " + "; ".join(f"{name} = {value}" for name, value in values.items()))


def test_table_file(tmp_path):
    table = kvco_table(sweep_records())
    path = tmp_path / "kvco_table.txt"
    write_kvco_table(path, table)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# okalo.tuning: ")
    assert lines[1].split() == ["code", "vtune", "vtune_stepped", "kvco_mhz_per_v"]
    rows = [line.split() for line in lines[2:]]
    assert len(rows) == len(table)
    for code, vtune, stepped, value in rows:
        assert dict(KVCO_STEPS)[float(vtune)] == float(stepped)
        assert float(value) == pytest.approx(table[(int(code), float(vtune))], abs=1e-4)
    print(f"{path.name}: {len(rows)} rows under '{lines[0]}'")


@pytest.mark.parametrize("case, error", [
    ("missing_step", KvcoError),
    ("missing_end", KvcoError),
    ("zero_step", StepError),
    ("flat", NotOscillating),
])
def test_table_garbled(case, error):
    steps = KVCO_STEPS
    records = sweep_records()
    if case == "missing_step":
        records = sweep_records(skip={(6, 0.85)})
    elif case == "missing_end":
        records = sweep_records(skip={(3, 1.4)})
    elif case == "zero_step":
        steps = ((0.2, 0.25), (0.8, 0.8), (1.4, 1.35))
    elif case == "flat":
        time, signal = records[(5, 1.35)]
        records[(5, 1.35)] = (time, 1e-3 * signal)
    with pytest.raises(error) as caught:
        kvco_table(records, steps)
    print(f"{case}: {caught.value}")


@pytest.mark.parametrize("case", ["empty", "no_mid", "nan", "infinite"])
def test_figures_garbled(case):
    table = {(code, reference): -100.0 - code for code in CODES for reference, _ in KVCO_STEPS}
    if case == "empty":
        table = {}
    elif case == "no_mid":
        del table[(4, 0.8)]
    elif case == "nan":
        table[(2, 1.4)] = math.nan
    elif case == "infinite":
        table[(7, 0.2)] = -math.inf
    with pytest.raises(KvcoError) as caught:
        kvco_figures(table)
    print(f"{case}: {caught.value}")


# Plan the sessions

@pytest.mark.parametrize("high_performance, steps", [(True, 24), (False, 0)], ids=["high_performance", "low_power"])
def test_plan(high_performance, steps):
    sessions = transient_plan(high_performance)
    assert len(sessions) == tuning.GROUPS
    points = [(code, vtune) for members in sessions for code, vtune, _ in members]
    table = [(code, vtune) for code in CODES for vtune in TABLE_POINTS]
    assert len(table) == 24
    assert sorted(points) == sorted(table + [(code, vtune) for code in CODES for pair in KVCO_STEPS
                                             for vtune in pair if vtune not in TABLE_POINTS][:steps])
    assert len({record_name(code, vtune) for code, vtune in points}) == len(points)
    assert {len(members) for members in sessions} == {(len(table) + steps) // tuning.GROUPS}
    for members in sessions:
        for _, vtune, stop in members:
            assert stop == (STOP if vtune in TABLE_POINTS else STEP_STOP)
    print(f"{len(points)} transients, {len(sessions[0])} in each of {len(sessions)} sessions")


def test_deck(tmp_path):
    members = transient_plan(True)[1]
    path = tmp_path / "tuning_1.spice"
    write_deck(path, "header.spice", "cells.spice", tmp_path, members)
    text = path.read_text()
    assert text.count("\ntran 4p 5e-08 0 4p\n") == 6
    assert text.count("\ntran 4p 4e-08 0 4p\n") == 6
    assert "wrdata tune_0_800.txt v(xdut.tp) v(xdut.tn)\n" in text
    assert "wrdata tune_1_1400.txt v(xdut.tp) v(xdut.tn) v(xdut.top)" in text
    print(f"deck with {text.count('reset')} transients")


# Read the mode

@pytest.mark.parametrize("text, expected", [("1.0", True), ("1", True), ("0", False), ("0.0", False)])
def test_mode(text, expected):
    assert high_performance_mode(text) is expected
    print(f"SIGNOFF_MODE {text}: high-performance {expected}")


@pytest.mark.parametrize("text", ["", "high", "0.5", "nan", "2"])
def test_bad_mode(text, monkeypatch, tmp_path, capsys):
    with pytest.raises(ValueError):
        high_performance_mode(text)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_MODE", text)
    assert tuning.main(["--folder", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert not list(tmp_path.iterdir())
    print(f"SIGNOFF_MODE {text!r}: {captured.err.strip()}")


def test_missing_mode(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.delenv("SIGNOFF_MODE", raising=False)
    assert tuning.main(["--folder", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_MODE" in captured.err
    print(f"no SIGNOFF_MODE: {captured.err.strip()}")
