"""Phase-noise bench helper tests"""

import math
import os
import stat
from pathlib import Path

import numpy as np
import pytest

from okalo import phase_noise, sessions
from okalo.contributions import (GATE_N, GATE_P, NODES, PAIR_GATES, PAIRS, SUPPLY, TAIL, TUNING, VTUNE,
                                 ContributionError)
from okalo.frequency import RecordError
from okalo.isf import Sensitivity
from okalo.model import FORCED_NODES

CARRIER = 2.45e9
PERIOD = 1 / CARRIER
CASES = Path(__file__).resolve().parent / "cases"

# Frequency shift of each step record, and the slope it stands for
SHIFTS = {"top": 4.585e6, "vtune": -10.5e6, "tvp": 6.3e6, "tvn": 6.0e6, "vbp": 4.0e6, "vdd": -0.25e6}
SLOPES = {"top": -45.85e9, VTUNE: -210e6, GATE_P: 126e6, GATE_N: 120e6, PAIR_GATES: 80e6, SUPPLY: -5e6}


def write_steps(folder, leave_out=(), decaying=()):
    """Write the step records of a running oscillator, as the step decks save them."""
    time = np.arange(round(phase_noise.STEP_STOP / phase_noise.STEP_TIME) + 1) * phase_noise.STEP_TIME
    for name, _, _, _ in phase_noise.STEPS:
        if name in leave_out:
            continue
        envelope = np.exp(-time / 13e-9) if name in decaying else 1.0
        tp = 0.45 * envelope * np.sin(2 * math.pi * (CARRIER + SHIFTS.get(name, 0.0)) * time + 0.3)
        columns = [tp, -tp]
        if name == "reference":
            columns += [np.full_like(time, 0.6)] * (len(FORCED_NODES) - 2)
        header = " ".join(["time"] + [f"v(n{index})" for index in range(len(columns))])
        np.savetxt(folder / f"step_{name}.txt", np.column_stack([time] + columns), fmt="%.10e", header=header,
                   comments="")


def test_impulse_plan_pairs():
    times, charges, nodes = phase_noise.impulse_plan(PERIOD, 0.9)
    assert len(times) == 2 * phase_noise.IMPULSES
    assert nodes[:16] == ["tp"] * 16 and nodes[16:] == ["top"] * 16
    assert np.all(np.diff(times) > 5 * PERIOD)

    # Keep each pair one whole number of cycles apart and of opposite sign
    gaps = (times[1::2] - times[0::2]) / PERIOD
    assert np.allclose(gaps, phase_noise.IMPULSE_SPACING)
    assert np.all(charges[0::2] * charges[1::2] < 0)
    charge = phase_noise.CHARGE_FRACTION * phase_noise.TANK_CAPACITANCE * 0.9
    assert np.allclose(np.abs(charges[:16]), charge)
    assert np.allclose(np.abs(charges[16:]), phase_noise.TOP_CHARGE_FACTOR * charge)

    # Spread the pairs over the cycle
    phases = np.mod(times[0:16:2] - times[0], PERIOD) / PERIOD
    assert np.allclose(np.sort(phases), np.arange(8) / 8)
    print(f"first pairs at {np.round(phases, 3).tolist()} of a cycle, {charge * 1e15:.1f} fC at tp")


# Turn densities into dBc/Hz

def test_known_levels():
    # 1 (rad/s)^2/Hz near the carrier and 1 Hz/sqrt(Hz) at the offset
    groups = {"a": (PAIRS, NODES), "b": (TAIL, NODES)}
    fast = {"a": 1.0}
    slow = {offset: {"b": 1.0} for offset in phase_noise.OFFSETS}
    total, by_group, by_path, white, low = phase_noise.summarize(fast, slow, groups, 1e6)
    assert white == pytest.approx(10 * math.log10(1 / (2 * (2 * math.pi * 1e6) ** 2)), abs=1e-6)
    assert white == pytest.approx(-138.97, abs=0.01)
    assert low == pytest.approx(-123.01, abs=0.01)
    assert by_group[PAIRS] == pytest.approx(white) and by_group[TAIL] == pytest.approx(low)
    assert total == pytest.approx(10 * math.log10(10 ** (white / 10) + 10 ** (low / 10)))
    assert by_path[NODES] == pytest.approx(low)

    # Move the offset a decade down
    _, _, _, white_100k, low_100k = phase_noise.summarize(fast, slow, groups, 1e5)
    assert white_100k - white == pytest.approx(20, abs=1e-6)
    assert low_100k == pytest.approx(-103.01, abs=0.01)
    print(f"white {white:.2f}, at the offset {low:.2f}, total {total:.2f} dBc/Hz at 1 MHz")


@pytest.mark.parametrize("values", [(4.0, 1.0), (1.0, 4.0)], ids=["first_larger", "second_larger"])
def test_group_shares_in_both_orders(values):
    groups = {"a": (PAIRS, NODES), "b": (TUNING, VTUNE)}
    slow = {offset: dict(zip("ab", values)) for offset in phase_noise.OFFSETS}
    _, by_group, by_path, _, _ = phase_noise.summarize({}, slow, groups, 1e6)
    assert by_group[PAIRS] - by_group[TUNING] == pytest.approx(20 * math.log10(values[0] / values[1]))
    assert by_path[NODES] - by_path[VTUNE] == pytest.approx(20 * math.log10(values[0] / values[1]))
    print(f"shares {by_group[PAIRS]:.2f} and {by_group[TUNING]:.2f} dBc/Hz")


# Turn steps into per-gate weights and shares

def test_step_slopes(tmp_path):
    write_steps(tmp_path)
    slopes, frequency, swing, samples = phase_noise.sensitivities(tmp_path)
    assert frequency == pytest.approx(CARRIER, rel=1e-6)
    assert swing == pytest.approx(0.9, rel=0.01)
    assert samples.shape == (phase_noise.PHASES, len(FORCED_NODES))
    assert set(slopes) == set(SLOPES)
    for path, expected in SLOPES.items():
        assert slopes[path] == pytest.approx(expected, rel=2e-3), path
    print("slopes " + ", ".join(f"{path} {value:.4g}" for path, value in slopes.items()))


def test_gate_weights():
    # Each gate takes its own slope, and vbp is split between the two PMOS gates
    isf = Sensitivity(phase=np.zeros(1), step=np.zeros(1), charge=np.ones(1), h=np.zeros(1), h0=2 * math.pi * 3e9,
                      a=np.zeros(3), b=np.zeros(3), h_rms=0.0, frequency=CARRIER)
    top, tank, voltage = phase_noise.slow_weights(SLOPES, isf)
    assert top == [0.0, 0.0, -45.85e9] + [0.0] * 6
    assert tank == pytest.approx([3e9, 3e9, 0.0] + [0.0] * 6)
    assert phase_noise.VOLTAGE_TERMS[1:3] == ["xdut.xcore.vgp", "xdut.xcore.vgn"]
    assert voltage == [0.0] * 3 + [-210e6, 126e6, 120e6, 40e6, 40e6, -5e6]
    print(f"voltage weights {voltage[3:]}")


def share_case():
    """Return (fast, slow, groups, alone) with one device on each slow source at 1 MHz."""
    groups = {"pair": (PAIRS, NODES), "gate resistor": (PAIRS, PAIR_GATES), "tail": (TAIL, NODES),
              "wire": (TUNING, VTUNE), "tap p": (TUNING, GATE_P), "tap n": (TUNING, GATE_N),
              "mirror": ("bias and buffer", PAIR_GATES), "supply": ("fixture and load", SUPPLY)}
    amplitudes = {"pair": 0.0, "gate resistor": 0.05, "tail": 5.0, "wire": 1.0, "tap p": 1.0, "tap n": 2.0,
                  "mirror": 0.1, "supply": 0.01}
    # 4 (2 pi)^2 (rad/s)^2/Hz near the carrier gives 4 / (2 * 1e12) at 1 MHz
    fast = {"pair": 4.0 * (2 * math.pi) ** 2}
    slow = {offset: dict(amplitudes) for offset in phase_noise.OFFSETS}
    alone = {"top": {offset: {"tail": 3.0} for offset in phase_noise.JUDGED},
             "tank": {offset: {"tail": 0.5} for offset in phase_noise.JUDGED}}
    return fast, slow, groups, alone


def level(power_sum):
    return 10 * math.log10(power_sum / (2 * 1e12))


def test_known_shares():
    fast, slow, groups, alone = share_case()
    shares = phase_noise.source_shares(slow, groups, alone, 1e6)
    expected = {"top": 9.0, "vtune": 1.0, "vgp": 1.0, "vgn": 4.0, "vbp": 0.05 ** 2 + 0.1 ** 2, "vdd": 1e-4}
    for name, power in expected.items():
        assert phase_noise.dbc(shares[name]) == pytest.approx(level(power), abs=1e-9), name
    assert phase_noise.dbc(shares["vgp"]) == pytest.approx(-123.01, abs=0.01)

    # The pairs' own noise leaves out their gate resistor
    assert phase_noise.dbc(phase_noise.pairs_own(fast, slow, groups, 1e6)) == pytest.approx(level(4.0), abs=1e-9)

    # The tuning line at a K_VCO of 200 MHz/V costs 6 dB against the plan's 100 MHz/V
    measured, planned = phase_noise.tuning_line(shares, -200e6)
    assert phase_noise.dbc(measured) == pytest.approx(level(6.0), abs=1e-9)
    assert phase_noise.dbc(measured) - phase_noise.dbc(planned) == pytest.approx(20 * math.log10(2), abs=1e-9)
    print(", ".join(f"{name} {phase_noise.dbc(value):.2f}" for name, value in shares.items()) + " dBc/Hz")


@pytest.mark.parametrize("extra", [0, phase_noise.LOW_POWER_EXTRA], ids=["high_performance", "low_power"])
def test_share_table_lines(extra):
    fast, slow, groups, alone = share_case()
    slopes = dict(SLOPES, **{VTUNE: -200e6})
    lines = phase_noise.share_table(fast, slow, groups, alone, slopes, 1e6, extra)
    text = "\n".join(lines)
    print(text)
    rows = {line[6:26].strip(): line for line in lines[2:8]}
    top = rows["current into top"]
    assert "-45.85 MHz/mA" in top and f"{-126 + extra} at 1 MHz" in top and f"{level(9.0):.1f}" in top
    assert "+126.00 MHz/V" in rows["varactor gate vgp"] and "+120.00 MHz/V" in rows["varactor gate vgn"]
    assert text.count("tuning source and varactor bias (below)") == 3
    assert f"vtune and both gates: {level(6.0):.1f}, {-128 + extra} at 1 MHz" in text
    assert f"the pairs' own {level(4.0):.1f} less 20 dB, {level(4.0) - 20 - level(0.05 ** 2 + 0.1 ** 2):.1f} dB below" \
        in rows["vbp"]
    assert rows["vdd"].endswith("none")
    assert "costs 6.0 dB" in text

    # Keep the budget numbers to 1 MHz
    at_100k = "\n".join(phase_noise.share_table(fast, slow, groups, alone, slopes, 1e5, extra))
    assert "at 1 MHz" not in at_100k and "vtune and both gates" in at_100k


# Fail where a run fails

def test_missing_environment(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_MODE"):
        monkeypatch.delenv(name, raising=False)
    assert phase_noise.main(["--folder", str(tmp_path)]) == 1
    print("no environment, exit 1")


def test_failed_simulation(monkeypatch, tmp_path):
    # Put an ngspice on PATH that writes a log and fails
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Error: no such deck'\nexit 1\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    (tmp_path / "a.spice").write_text("* a\n")
    with pytest.raises(sessions.SessionError, match="ngspice failed"):
        sessions.run_decks(tmp_path, ["a.spice"], 1, "test")
    print("failed session raises SessionError")


def test_session_reports_cpu_and_elapsed_time(monkeypatch, tmp_path, capsys):
    # Put an ngspice on PATH that burns a little CPU and reports its end
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\ni=0\nwhile [ $i -lt 400000 ]; do i=$((i + 1)); done\n"
                    "echo 'Total elapsed time (seconds) = 12.5'\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    (tmp_path / "a.spice").write_text("* a\n")
    sessions.run_decks(tmp_path, ["a.spice"], 1, "test")
    line = capsys.readouterr().err.strip()
    print(line)
    cpu = float(line.split("done, ")[1].split(" s of CPU")[0])
    assert 0 < cpu < 12.5
    assert line.endswith("12.5 s elapsed")


def test_log_without_rusage_line(tmp_path):
    log = tmp_path / "a.log"
    log.write_text("Note: Simulation executed from .control section\n")
    with pytest.raises(sessions.SessionError, match="no rusage line"):
        sessions.elapsed_seconds(log)
    print("log without rusage rejected")


@pytest.mark.parametrize("leave_out, decaying, error, message", [
    (("tvn",), (), RecordError, "step_tvn.txt"),
    ((), ("tvp",), phase_noise.BenchError, "tvp step"),
    (("reference",), (), RecordError, "step_reference.txt"),
], ids=["missing_gate_step", "gate_step_not_oscillating", "missing_reference"])
def test_garbled_steps(tmp_path, leave_out, decaying, error, message):
    write_steps(tmp_path, leave_out=leave_out, decaying=decaying)
    with pytest.raises(error, match=message):
        phase_noise.sensitivities(tmp_path)
    print(f"{message}: rejected")


@pytest.mark.parametrize("leave_out, decaying, message", [
    (("tvn",), (), "step_tvn.txt: cannot read record"),
    ((), ("tvp",), "tvp step"),
], ids=["missing_gate_step", "gate_step_not_oscillating"])
def test_bench_stops_on_garbled_step(monkeypatch, capsys, tmp_path, leave_out, decaying, message):
    # Put an ngspice on PATH that hands over prepared records and succeeds
    records = tmp_path / "records"
    records.mkdir()
    write_steps(records, leave_out=leave_out, decaying=decaying)
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(f"""#!/bin/sh
name=$(basename "$2" .spice)
if [ -f "{records}/$name.txt" ]; then cp "{records}/$name.txt" .; fi
echo 'Total elapsed time (seconds) = 0.100'
""")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "core_nets.spice"))
    monkeypatch.setenv("SIGNOFF_MODE", "1")
    run = tmp_path / "run"

    assert phase_noise.main(["--folder", str(run)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert message in output.err
    assert not (run / "pn_shares.txt").exists()
    print(f"bench exits 1 with: {output.err.strip().splitlines()[-1]}")
