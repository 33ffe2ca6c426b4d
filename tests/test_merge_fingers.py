"""Finger merge tests"""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from merge_fingers import NetlistError, compare, merge  # noqa: E402


def instances(text):
    rows = {}
    for line in text.splitlines():
        if line.startswith("XM"):
            fields = line.split()
            params = dict(field.split("=") for field in fields[6:])
            rows[fields[0]] = (fields[1:5], fields[5], {key: float(value) for key, value in params.items()})
    return rows


def test_merges_swapped_fingers_and_keeps_junctions(cases):
    text = (cases / "extracted_fingers.spice").read_text()
    merged, fingers, count = merge(text)
    rows = instances(merged)
    print(f"{fingers} fingers into {count} instances")
    assert (fingers, count) == (4, 2)
    nmos = [row for row in rows.values() if "nfet" in row[1]][0]
    assert sorted(nmos[0][::2]) == ["a", "vss"]
    assert nmos[2]["w"] == pytest.approx(6)
    assert nmos[2]["nf"] == 3
    drain = nmos[2]["ad"] if nmos[0][0] == "a" else nmos[2]["as"]
    source = nmos[2]["as"] if nmos[0][0] == "a" else nmos[2]["ad"]
    assert drain == pytest.approx(4)
    assert source == pytest.approx(30)


def test_keeps_other_devices_and_continuations(cases):
    merged, _, _ = merge((cases / "extracted_fingers.spice").read_text())
    assert "X4 a b sky130_fd_pr__cap_mim_m3_1" in merged
    assert "Cw0 a b 1.5e-16" in merged
    pmos = [row for row in instances(merged).values() if "pfet" in row[1]][0]
    assert pmos[2]["l"] == pytest.approx(0.5)
    assert merged.rstrip().endswith(".ends cell")


def test_splits_long_groups_evenly():
    lines = [".subckt cell d g s"]
    lines += [f"X{index} d g s s sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15" for index in range(100)]
    lines += [".ends cell"]
    merged, fingers, count = merge("\n".join(lines), max_fingers=40)
    widths = sorted(row[2]["nf"] for row in instances(merged).values())
    print(f"100 fingers as {widths}")
    assert (fingers, count) == (100, 3)
    assert widths == [33, 33, 34]


@pytest.mark.parametrize("text, message", [
    (".subckt cell d g s\n.ends cell\n", "no MOS"),
    (".subckt cell d g s\nX0 d g s s sky130_fd_pr__nfet_01v8 w=1 l=0.15\n", "no .ends"),
    (".subckt cell d g s\nX0 d g s s sky130_fd_pr__nfet_01v8 w=1x l=0.15\n.ends cell\n", "not a number"),
    (".subckt cell d g s\nX0 d g s sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends cell\n", "four nodes"),
    (".subckt cell d g s\nX0 d g s s sky130_fd_pr__nfet_01v8 w=1\n.ends cell\n", "no l"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(NetlistError, match=message):
        merge(text)


def test_merged_fingers_match_the_schematic(cases):
    merged, _, _ = merge((cases / "extracted_fingers.spice").read_text())
    differences = compare(merged, (cases / "schematic_fingers.spice").read_text(), "cell")
    print(f"{len(differences)} differences")
    assert differences == []


@pytest.mark.parametrize("old, new, message", [
    ("w=6 l=0.15 nf=3", "w=6 l=0.15 nf=6", "finger W 1: drawn fingers none, schematic fingers \\[6\\]"),
    ("w=4 l=0.5", "w=4 l=1", "L 1, finger W 4: drawn fingers none"),
    ("xp b g vdd vdd", "xp b g a vdd", "gate g on a/b"),
])
def test_other_geometry_is_listed(cases, old, new, message):
    merged, _, _ = merge((cases / "extracted_fingers.spice").read_text())
    schematic = (cases / "schematic_fingers.spice").read_text().replace(old, new)
    differences = compare(merged, schematic, "cell")
    print("\n".join(differences))
    assert any(re.search(message, line) for line in differences)


def test_compare_needs_the_cell(cases):
    merged, _, _ = merge((cases / "extracted_fingers.spice").read_text())
    with pytest.raises(NetlistError, match="no other subcircuit"):
        compare(merged, (cases / "schematic_fingers.spice").read_text(), "other")
