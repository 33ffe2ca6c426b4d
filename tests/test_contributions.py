"""Noise contribution reader and device grouping tests"""

import math

import pytest

from okalo.contributions import (BIAS, FIXTURE, GATE_N, GATE_P, INDUCTOR, NODES, PAIR_GATES, PAIRS, SUPPLY, SWITCHES,
                                 TAIL, TUNING, VTUNE, ContributionError, assign, core_nets, read_contributions)

MOS = "m.xdut.xcore.xm3_0.msky130_fd_pr__nfet_01v8_lvt"
RESISTOR = "r.xdut.xcore.x18.x0.rbody"


# Read a print with known totals

def test_known_print(cases):
    frequency, total, devices = read_contributions(cases / "noise_print.txt")
    assert frequency == 1e6
    assert total == 5.0
    assert devices == {MOS: 3.0, RESISTOR: 4.0, "rsup": 0.0}
    assert math.hypot(*devices.values()) == pytest.approx(total)
    print(f"devices {sorted(devices)} add to {total}")


@pytest.mark.parametrize("case, message", [
    ("no_spectrum", "no onoise_spectrum"),
    ("no_frequency", "no frequency"),
    ("unbalanced", "add to"),
    ("text_value", "not a 'name = number' line"),
    ("negative", "not a density"),
    ("nan", "not a density"),
    ("no_devices", "no device contributions"),
    ("empty", "no frequency"),
])
def test_garbled_print(cases, tmp_path, case, message):
    lines = (cases / "noise_print.txt").read_text().splitlines()
    if case == "no_spectrum":
        lines = [line for line in lines if not line.startswith("onoise_spectrum")]
    elif case == "no_frequency":
        lines = lines[1:]
    elif case == "unbalanced":
        lines = [line.replace("5.000000e+00", "1.000000e+01") for line in lines]
    elif case == "text_value":
        lines[2] = lines[2].replace("3.000000e+00", "three")
    elif case == "negative":
        lines[2] = lines[2].replace("3.000000e+00", "-3.000000e+00")
    elif case == "nan":
        lines[6] = lines[6].replace("4.000000e+00", "nan")
    elif case == "no_devices":
        lines = [line for line in lines if not line.startswith("onoise") or line.startswith("onoise_spectrum")]
    elif case == "empty":
        lines = []
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ContributionError, match=message):
        read_contributions(path)
    print(f"{case} rejected")


def test_missing_print(tmp_path):
    with pytest.raises(ContributionError):
        read_contributions(tmp_path / "absent.txt")
    print("missing print rejected")


# Group devices by their nets

def test_resistor_chains(cases):
    nets = core_nets((cases / "core_nets.spice").read_text())
    assert nets["x18"] == {"pbias", "gate"}
    assert nets["x121"] == {"tvp", "vss"}
    assert nets["x31"] == {"gp1", "vbp"}
    assert "x1" not in nets
    print(f"{len(nets)} noisy devices, the filter chain's middle segment ends on {sorted(nets['x18'])}")


@pytest.mark.parametrize("device, expected", [
    (MOS, (PAIRS, NODES)),
    ("m.xdut.xcore.xm4_0.msky130_fd_pr__pfet_01v8", (PAIRS, NODES)),
    (RESISTOR, (TAIL, NODES)),
    ("m.xdut.xcore.xm6_0.msky130_fd_pr__pfet_01v8", (TAIL, NODES)),
    ("m.xdut.xcore.xm1_0.msky130_fd_pr__pfet_01v8", (TUNING, VTUNE)),
    ("r.xdut.xcore.x40.x0.rbody", (TUNING, VTUNE)),
    ("r.xdut.xcore.x121.x0.rhead", (TUNING, GATE_P)),
    ("r.xdut.xcore.x123.x0.rbody", (TUNING, GATE_N)),
    ("r.xdut.xcore.x125.x0.rbody", (TUNING, GATE_N)),
    ("m.xdut.xcore.xm30_0.msky130_fd_pr__nfet_01v8", (TUNING, GATE_P)),
    ("r.xdut.xcore.x30.x0.rbody", (PAIRS, PAIR_GATES)),
    ("r.xdut.xcore.x5.x0.rbody", (SWITCHES, NODES)),
    ("m.xdut.xcore.xm19_0.msky130_fd_pr__nfet_01v8_lvt", (PAIRS, NODES)),
    ("m.xdut.xbias.xvbp.msky130_fd_pr__nfet_01v8", (BIAS, PAIR_GATES)),
    ("m.xdut.xbias.xmd1.msky130_fd_pr__pfet_01v8", (BIAS, NODES)),
    ("m.xdut.xbuf.xmsp.msky130_fd_pr__nfet_01v8", (BIAS, NODES)),
    ("r.xdut.xind.rloss", (INDUCTOR, NODES)),
    ("r.xdut.rw_vtune", (TUNING, VTUNE)),
    ("rvt", (TUNING, VTUNE)),
    ("rsup", (FIXTURE, SUPPLY)),
])
def test_groups(cases, device, expected):
    nets = core_nets((cases / "core_nets.spice").read_text())
    assert assign(device, nets) == expected
    print(f"{device}: {expected[0]}, through {expected[1]}")


@pytest.mark.parametrize("device", ["m.xdut.xcore.xm99_0.msky130_fd_pr__pfet_01v8", "rmystery"])
def test_unknown_device(cases, device):
    nets = core_nets((cases / "core_nets.spice").read_text())
    with pytest.raises(ContributionError):
        assign(device, nets)
    print(f"{device} rejected")


def test_device_on_both_gates():
    # A resistor across the two taps has no one gate to be read through
    nets = core_nets(".subckt okalo_core vdd vss\nX1 tvp tvn vss sky130_fd_pr__res_high_po_0p35 l=1\n.ends\n")
    with pytest.raises(ContributionError, match="both varactor gates"):
        assign("r.xdut.xcore.x1.x0.rbody", nets)
    print("device on both varactor gates rejected")


def test_no_core():
    with pytest.raises(ContributionError, match="no okalo_core"):
        core_nets("* empty\n")
    print("netlist without a core rejected")
