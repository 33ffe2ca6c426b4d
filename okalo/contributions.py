"""Device noise contributions and their groups"""

import math
import re

from okalo.textio import is_number, read_lines

# Component suffixes that ngspice appends to a device's total
COMPONENTS = {"id", "1overf", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs",
              "thermal"}

PAIRS = "pairs"
TAIL = "tail and filter"
TUNING = "tuning source and varactor bias"
SWITCHES = "bank switches"
INDUCTOR = "inductor"
BIAS = "bias and buffer"
FIXTURE = "fixture and load"
GROUPS = (PAIRS, TAIL, TUNING, SWITCHES, INDUCTOR, BIAS, FIXTURE)

# Paths by which noise at the offset reaches the frequency
NODES = "tank and common nodes"
VTUNE = "vtune"
GATE_P = "varactor gate vgp"
GATE_N = "varactor gate vgn"
PAIR_GATES = "pmos gates (vbp)"
SUPPLY = "vdd"
PATHS = (NODES, VTUNE, GATE_P, GATE_N, PAIR_GATES, SUPPLY)

TUNING_NETS = {"vtune", "vwell"}
GATE_P_NETS = {"vgp", "tvp"}
GATE_N_NETS = {"vgn", "tvn"}
SWITCH_NETS = {"s0p", "s0n", "s1p", "s1n", "s2p", "s2n", "g0", "g1", "g2", "n0", "n1", "n2", "b0", "b1", "b2"}
PAIR_GATE_NETS = {"gp1", "gp2", "vbp"}
PAIR_NETS = {"tp", "tn"}
TAIL_NETS = {"gate", "pbias", "fs", "fs_b", "top"}


class ContributionError(ValueError):
    """A noise print that cannot be read, or a device that belongs nowhere."""


def read_contributions(path, tolerance=0.02):
    """Return (frequency, total, {device: density}) from an ngspice print of a noise plot.

    The print holds 'name = value' lines: frequency, onoise_spectrum and
    one onoise total per device with its components. Densities are in the
    output's unit per sqrt(Hz). The devices' totals must add in power to
    onoise_spectrum within tolerance.
    """
    values = {}
    for number, line in enumerate(read_lines(path, ContributionError, "noise print"), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match or not is_number(match.group(2)):
            raise ContributionError(f"{path}: line {number}: not a 'name = number' line: {line.strip()}")
        value = float(match.group(2))
        if not math.isfinite(value) or value < 0:
            raise ContributionError(f"{path}: line {number}: {match.group(1)} = {value} is not a density")
        values[match.group(1)] = value
    for name in ("frequency", "onoise_spectrum"):
        if name not in values:
            raise ContributionError(f"{path}: no {name}")

    # Keep each device's total, dropping its components
    names = {key[len("onoise") + 1:]: value for key, value in values.items()
             if key.startswith("onoise") and key != "onoise_spectrum"}
    devices = {}
    for name, value in names.items():
        head, _, tail = name.rpartition("_" if name.rpartition("_")[2] in COMPONENTS else ".")
        if tail in COMPONENTS and head in names:
            continue
        devices[name] = value
    if not devices:
        raise ContributionError(f"{path}: no device contributions (was the noise run without a summary point?)")

    # Check the power sum
    total = values["onoise_spectrum"]
    summed = math.sqrt(sum(value ** 2 for value in devices.values()))
    if abs(summed - total) > tolerance * total:
        raise ContributionError(f"{path}: devices add to {summed:.4e} where onoise_spectrum is {total:.4e}")
    return values["frequency"], total, devices


def core_nets(netlist_text):
    """Return {instance: set of nets} of the okalo_core subcircuit's noisy devices.

    A resistor drawn as a chain of segments joined by unnamed nets
    (net_...) is returned once for each segment with the named nets at the
    chain's ends. Bulk terminals and the resistor body are left out.
    """
    body = re.search(r"^\.subckt\s+okalo_core\b.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not body:
        raise ContributionError("no okalo_core subcircuit in the netlist")
    devices = {}
    for line in body.group(0).splitlines()[1:-1]:
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        nets = [field for field in fields[1:] if "=" not in field]
        model = nets[-1].lower()
        if "res_" in model:
            devices[fields[0].lower()] = set(nets[:2])
        elif "fet" in model:
            devices[fields[0].lower()] = set(nets[:3])

    # Join resistor segments through unnamed nets
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for nets in devices.values():
        unnamed = [net for net in nets if net.startswith("net_")]
        for net in unnamed[1:]:
            parent[root(net)] = root(unnamed[0])
    ends = {}
    for nets in devices.values():
        named = {net for net in nets if not net.startswith("net_")}
        for net in nets:
            if net.startswith("net_"):
                ends.setdefault(root(net), set()).update(named)
    for instance, nets in devices.items():
        named = {net for net in nets if not net.startswith("net_")}
        for net in nets:
            if net.startswith("net_"):
                named |= ends[root(net)]
        devices[instance] = named
    return devices


def assign(device, core):
    """Return (group, path) of a device named as in a noise print.

    core is core_nets() of the netlist. The path is the slow node through
    which the device's noise at the offset reaches the frequency.
    """
    parts = device.lower().split(".")
    if len(parts) >= 3 and parts[1] == "xdut" and parts[2] == "xcore":
        instance = parts[3] if len(parts) > 3 else ""
        if instance not in core:
            raise ContributionError(f"{device}: {instance} is not a noisy device of okalo_core")
        return _core_group(device, core[instance])
    path = ".".join(parts[1:]) if len(parts) > 1 else parts[0]
    if path.startswith("xdut.xbias.xvbp"):
        return BIAS, PAIR_GATES
    if path.startswith(("xdut.xbias.", "xdut.xbuf.")):
        return BIAS, NODES
    if path.startswith("xdut.xind.") or path in ("xdut.rw_tp", "xdut.rw_tn"):
        return INDUCTOR, NODES
    if path in ("xdut.rw_vtune", "rvt"):
        return TUNING, VTUNE
    if path == "rsup":
        return FIXTURE, SUPPLY
    if path.startswith("xpre.") or path in ("rrefout", "rmode", "rb0", "rb1", "rb2", "ren", "rfs", "rref"):
        return FIXTURE, NODES
    raise ContributionError(f"{device}: no group for this device")


def _core_group(device, nets):
    if nets & TUNING_NETS:
        return TUNING, VTUNE
    if nets & GATE_P_NETS and nets & GATE_N_NETS:
        raise ContributionError(f"{device}: nets {sorted(nets)} reach both varactor gates")
    if nets & GATE_P_NETS:
        return TUNING, GATE_P
    if nets & GATE_N_NETS:
        return TUNING, GATE_N
    if nets & SWITCH_NETS:
        return SWITCHES, NODES
    if nets & PAIR_GATE_NETS and not nets & PAIR_NETS:
        return PAIRS, PAIR_GATES
    if nets & PAIR_NETS:
        return PAIRS, NODES
    if nets & TAIL_NETS:
        return TAIL, NODES
    if nets == {"vss"}:
        return PAIRS, NODES
    raise ContributionError(f"{device}: nets {sorted(nets)} match no group")
