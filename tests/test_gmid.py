"""gm/ID table tests"""

import math
import shutil

import pytest

from okalo.gmid import TABLES, TableError, load, read_table

DEVICES = {"nfet_01v8_lvt": (0.15, 0.5), "nfet_01v8": (0.15, 0.5, 1.0), "pfet_01v8": (0.15, 0.5, 1.0)}
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


@pytest.fixture
def small(cases):
    return read_table(cases / "gmid_small.csv")


@pytest.fixture
def write_table(tmp_path, cases):
    """Return a writer of variants of the small table."""
    text = (cases / "gmid_small.csv").read_text(encoding="ascii")

    def write(edit):
        path = tmp_path / "variant.csv"
        path.write_text(edit(text), encoding="ascii")
        return path

    return write


# Look up known points

def test_gm_over_id_key(small):
    point = small.lookup(0.15, 0.3, gm_over_id=10)
    assert point.vgs_v == pytest.approx(0.65)
    assert point.id_per_w_a_per_um == pytest.approx(10 ** -5.5)
    assert point.gm_over_gds == pytest.approx(15)
    assert point.ft_hz == pytest.approx(3.5e8)
    print(f"gm/ID 10 at L 0.15, V_DS 0.3: {point}")


def test_current_key(small):
    point = small.lookup(0.15, 0.3, id_per_w=1e-6)
    assert point.vgs_v == pytest.approx(0.6)
    assert point.gm_over_id_per_v == pytest.approx(12)
    assert point.vdsat_v == pytest.approx(2 / 12)
    print(f"1 uA/um at L 0.15, V_DS 0.3: V_GS {point.vgs_v:.3f} V, V_DS,sat {point.vdsat_v:.3f} V")


def test_drain_interpolation(small):
    point = small.lookup(0.15, 0.45, id_per_w=1e-6)
    upper = 0.5 + 0.1 * math.log10(1e-6 / 2e-7)
    assert point.vgs_v == pytest.approx((0.6 + upper) / 2)
    assert point.id_per_w_a_per_um == pytest.approx(1e-6)
    print(f"1 uA/um at V_DS 0.45 V between the 0.3 and 0.6 V curves: V_GS {point.vgs_v:.4f} V")


def test_weak_inversion_hump(small):
    point = small.lookup(0.5, 0.3, gm_over_id=19)
    assert point.vgs_v == pytest.approx(0.61)
    with pytest.raises(TableError, match="outside 5 to 20") as caught:
        small.lookup(0.5, 0.3, gm_over_id=22)
    print(f"gm/ID 19 on the strong-inversion branch at V_GS {point.vgs_v:.3f} V, 22 refused: {caught.value}")


@pytest.mark.parametrize("arguments, fault", [
    ((0.3, 0.3), "L = 0.3 um is not in the table"),
    ((0.15, 0.9), "V_DS = 0.9 V is outside"),
    ((0.15, 0.2), "V_DS = 0.2 V is outside"),
])
def test_outside_grid(small, arguments, fault):
    with pytest.raises(TableError, match=fault) as caught:
        small.lookup(*arguments, gm_over_id=10)
    print(f"{arguments}: {caught.value}")


@pytest.mark.parametrize("keys, fault", [
    ({"gm_over_id": 2}, "gm/ID = 2 /V is outside"),
    ({"id_per_w": 1e-3}, "ID/W = 0.001 A/um is outside"),
    ({}, "exactly one"),
    ({"gm_over_id": 10, "id_per_w": 1e-6}, "exactly one"),
])
def test_bad_key(small, keys, fault):
    with pytest.raises(TableError, match=fault) as caught:
        small.lookup(0.15, 0.3, **keys)
    print(f"{keys}: {caught.value}")


def test_load_by_device(cases, tmp_path):
    shutil.copy(cases / "gmid_small.csv", tmp_path / "nfet_01v8_tt.csv")
    short = load("nfet_01v8", "tt", folder=tmp_path)
    full = load("sky130_fd_pr__nfet_01v8", "tt", folder=tmp_path)
    assert short.lengths == full.lengths == (0.15, 0.5)
    assert short.drains == (0.3, 0.6)
    print(f"loaded by short and full name: L {short.lengths}, V_DS {short.drains}")


# Read faulty tables

def test_missing_table(tmp_path):
    with pytest.raises(TableError, match="cannot read table") as caught:
        load("pfet_01v8", "tt", folder=tmp_path)
    assert "pfet_01v8_tt.csv" in str(caught.value)
    print(f"missing table: {caught.value}")


def replace_row(old, new):
    return lambda text: text.replace(old, new, 1)


@pytest.mark.parametrize("name, edit, fault", [
    ("empty", lambda text: "", "empty table"),
    ("comments_only", lambda text: "# nothing\n", "empty table"),
    ("header_only", lambda text: "\n".join(text.splitlines()[:4]) + "\n", "header but no data"),
    ("wrong_header", lambda text: text.replace("ft_hz", "f_t"), "line 4: header is not"),
    ("text_field", replace_row("0.15,0.30,0.50,1e-07", "0.15,0.30,0.50,one"), "line 6: non-numeric field 'one'"),
    ("nan", replace_row(",16,18,", ",nan,18,"), "line 6: non-finite"),
    ("short_line", replace_row(",2e+08,1.1e-15\n", ",2e+08\n"), "line 6: 7 fields where 8"),
    ("current_falls", replace_row("0.60,1e-06,12", "0.60,1e-09,12"), "ID/W does not rise"),
    ("repeated_vgs", replace_row("0.15,0.30,0.50", "0.15,0.30,0.40"), "repeated V_GS"),
])
def test_bad_table(write_table, name, edit, fault):
    with pytest.raises(TableError, match=fault) as caught:
        read_table(write_table(edit))
    assert "variant.csv" in str(caught.value)
    print(f"{name}: {caught.value}")


# Read the shipped tables

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("device", DEVICES)
def test_shipped_table(device, corner):
    table = load(device, corner)
    assert table.lengths == DEVICES[device]
    assert table.drains == (0.3, 0.6, 0.9)
    assert len(table.data) == 91 * 3 * len(DEVICES[device])
    point = table.lookup(table.lengths[0], 0.6, gm_over_id=10)
    print(f"{device} {corner} in {TABLES.name}: gm/ID 10 at L {table.lengths[0]} um, "
          f"V_DS 0.6 V needs {point.id_per_w_a_per_um * 1e6:.2f} uA/um at V_GS {point.vgs_v:.3f} V")
