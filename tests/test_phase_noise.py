"""Phase-noise bench helper tests"""

import math
import os
import stat

import numpy as np
import pytest

from okalo import phase_noise, sessions
from okalo.contributions import NODES, PAIRS, TAIL, VTUNE, TUNING

PERIOD = 1 / 2.45e9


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


def test_log_without_cpu_line(tmp_path):
    log = tmp_path / "a.log"
    log.write_text("Note: Simulation executed from .control section\n")
    with pytest.raises(sessions.SessionError, match="no rusage line"):
        sessions.cpu_seconds(log)
    print("log without rusage rejected")
