"""Coarse trim tests"""

import math

import numpy as np
import pytest

from okalo.trim import TrimError, read_table, trim

GHZ = 1e9

# List bank ranges in GHz as (f at vtune = 0.2 V, f at vtune = 1.4 V) with the
# expected codes, worst pair, overlap in MHz, f_low and f_high in GHz
CASES = {
    "worst_in_middle": (
        [(2.700, 2.560), (2.620, 2.490), (2.560, 2.445), (2.470, 2.400),
         (2.430, 2.330), (2.360, 2.280), (2.300, 2.220), (2.240, 2.160)],
        (1, 2, 3, 4), (2, 3), 25.0, 2.330, 2.620),
    "worst_first": (
        [(2.720, 2.600), (2.610, 2.480), (2.500, 2.420), (2.450, 2.360),
         (2.395, 2.300), (2.330, 2.250), (2.280, 2.200), (2.230, 2.150)],
        (1, 2, 3, 4), (1, 2), 20.0, 2.300, 2.610),
    "worst_last_uneven": (
        [(2.760, 2.650), (2.620, 2.470), (2.640, 2.430), (2.480, 2.290),
         (2.392, 2.350), (2.370, 2.250), (2.280, 2.200), (2.230, 2.150)],
        (1, 2, 3, 4), (3, 4), 42.0, 2.290, 2.640),
    "gap": (
        [(2.700, 2.560), (2.620, 2.490), (2.560, 2.445), (2.435, 2.400),
         (2.430, 2.330), (2.360, 2.280), (2.300, 2.220), (2.240, 2.160)],
        (1, 2, 3, 4), (2, 3), -10.0, 2.330, 2.620),
    "rising_with_code": (
        [(2.160, 2.240), (2.220, 2.300), (2.280, 2.360), (2.330, 2.430),
         (2.400, 2.470), (2.445, 2.560), (2.490, 2.620), (2.560, 2.700)],
        (3, 4, 5, 6), (4, 5), 25.0, 2.330, 2.620),
    "tie": (
        [(2.720, 2.600), (2.610, 2.480), (2.500, 2.420), (2.450, 2.360),
         (2.380, 2.300), (2.330, 2.250), (2.280, 2.200), (2.230, 2.150)],
        (1, 2, 3, 4), (1, 2), 20.0, 2.300, 2.610),
}

ORDERS = ["ascending", "descending", "ends_swapped", "descending_ends_swapped", "shuffled"]


def arrange(ends, order):
    """Return the ranges in Hz as a dict built in the given order."""
    codes = list(range(len(ends)))
    if order.startswith("descending"):
        codes.reverse()
    elif order == "shuffled":
        codes = list(np.random.default_rng(3).permutation(codes))
    swap = order.endswith("ends_swapped")
    ranges = {}
    for code in codes:
        f_a, f_b = (value * GHZ for value in ends[int(code)])
        ranges[int(code)] = (f_b, f_a) if swap else (f_a, f_b)
    return ranges


# Check coverage and overlap

@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("case", sorted(CASES))
def test_trim(case, order):
    ends, codes, worst_pair, overlap_mhz, f_low_ghz, f_high_ghz = CASES[case]
    result = trim(arrange(ends, order))
    assert result.codes == codes
    assert result.worst_pair == worst_pair
    assert result.overlap == pytest.approx(overlap_mhz * 1e6, abs=1.0)
    assert result.f_low == pytest.approx(f_low_ghz * GHZ, abs=1.0)
    assert result.f_high == pytest.approx(f_high_ghz * GHZ, abs=1.0)
    print(f"{case}, {order}: codes {result.codes}, worst {result.worst_pair} "
          f"at {result.overlap / 1e6:+.1f} MHz, {result.f_low / GHZ:.3f} to {result.f_high / GHZ:.3f} GHz")


def test_band_argument():
    ends = CASES["worst_in_middle"][0]
    result = trim(arrange(ends, "ascending"), band=(2.25e9, 2.35e9))
    assert result.codes == (4, 5, 6)
    assert result.worst_pair == (5, 6)
    assert result.overlap == pytest.approx(20e6, abs=1.0)
    print(f"band 2.25 to 2.35 GHz: codes {result.codes}, worst {result.worst_pair}")


# Reject ranges that cannot be trimmed

def shifted(offset_ghz):
    ends = CASES["worst_in_middle"][0]
    return {code: ((f_a + offset_ghz) * GHZ, (f_b + offset_ghz) * GHZ)
            for code, (f_a, f_b) in enumerate(ends)}


def test_no_code_in_band():
    with pytest.raises(TrimError, match="no code reaches") as caught:
        trim(shifted(1.0))
    print(f"every code above the band: {caught.value}")


def test_single_code_in_band():
    # Only code 7 still reaches the band after the shift
    ranges = shifted(0.30)
    with pytest.raises(TrimError, match="only 7") as caught:
        trim(ranges)
    print(f"one code in the band: {caught.value}")


def test_codes_apart():
    # Keep code 3 out of the band while codes 2 and 4 reach it
    ranges = shifted(0.0)
    ranges[1] = (2.60e9, 2.70e9)
    ranges[2] = (2.45e9, 2.56e9)
    ranges[3] = (2.51e9, 2.55e9)
    ranges[4] = (2.33e9, 2.43e9)
    ranges[5] = (2.28e9, 2.36e9)
    with pytest.raises(TrimError, match="no two adjacent") as caught:
        trim(ranges)
    print(f"codes 2 and 4 in the band, code 3 out: {caught.value}")


BAD_RANGES = {
    "missing_code": (5, None),
    "unknown_code": (8, (2.1e9, 2.2e9)),
    "nan": (3, (math.nan, 2.4e9)),
    "infinite": (3, (2.4e9, math.inf)),
    "zero": (3, (0.0, 2.4e9)),
    "negative": (3, (2.4e9, -2.47e9)),
    "one_end": (3, (2.4e9,)),
}


@pytest.mark.parametrize("fault", sorted(BAD_RANGES))
def test_bad_ranges(fault):
    ranges = arrange(CASES["worst_in_middle"][0], "ascending")
    code, ends = BAD_RANGES[fault]
    if ends is None:
        del ranges[code]
    else:
        ranges[code] = ends
    with pytest.raises(TrimError) as caught:
        trim(ranges)
    print(f"{fault}: {caught.value}")


# Read tables

def test_read_table(cases):
    ranges = read_table(cases / "trim_table.txt")
    expected = arrange(CASES["worst_in_middle"][0], "ascending")
    assert sorted(ranges) == list(range(8))
    for code in ranges:
        assert ranges[code] == pytest.approx(expected[code])
    print(f"trim_table.txt: {len(ranges)} codes read, ends in vtune order")


@pytest.mark.parametrize("name, fault", [
    ("trim_empty.txt", "empty table"),
    ("trim_bad_header.txt", "line 1: header must be"),
    ("trim_text_field.txt", "line 3: non-numeric"),
    ("trim_short_line.txt", "line 3: 2 fields"),
    ("trim_one_end.txt", "line 4: code 1 has one vtune value"),
    ("trim_three_ends.txt", "line 4: code 0 has a third vtune value"),
    ("trim_same_end.txt", "line 3: code 0 at vtune 0.2 V is already on line 2"),
    ("trim_missing_code.txt", "code 2 is missing"),
])
def test_bad_table(cases, name, fault):
    with pytest.raises(TrimError, match=fault) as caught:
        read_table(cases / name)
    assert name in str(caught.value)
    print(f"{name}: {caught.value}")


def test_missing_table(tmp_path):
    with pytest.raises(TrimError, match="cannot read table") as caught:
        read_table(tmp_path / "absent.txt")
    print(f"missing table: {caught.value}")


# Run the command line

def test_command_line(cases, run_module):
    result = run_module("okalo.trim", cases / "trim_table.txt")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.strip().splitlines()
    values = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(values["f_low_ghz"]) == pytest.approx(2.33)
    assert float(values["f_high_ghz"]) == pytest.approx(2.62)
    assert float(values["overlap_mhz"]) == pytest.approx(25.0)
    assert "trimmed codes: 1 2 3 4" in lines
    print("command line printed: " + "; ".join(lines))


@pytest.mark.parametrize("case", ["missing", "garbled", "out_of_band"])
def test_command_line_error(case, cases, tmp_path, run_module):
    if case == "missing":
        path = tmp_path / "absent.txt"
    elif case == "garbled":
        path = cases / "trim_text_field.txt"
    else:
        path = tmp_path / "high.txt"
        rows = [f"{code} {vtune} {f * GHZ + 1e9:.6e}"
                for code, ends in enumerate(CASES["worst_in_middle"][0])
                for vtune, f in zip((0.2, 1.4), ends)]
        path.write_text("code vtune f_hz\n" + "\n".join(rows) + "\n")
    result = run_module("okalo.trim", path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    print(f"{case}: {result.stderr.strip()}")
