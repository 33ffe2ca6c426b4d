"""Coarse trim coverage and overlap"""

import math
import sys
from dataclasses import dataclass

from okalo.textio import ExitParser, read_lines

CODES = range(8)
BAND = (2.38e9, 2.50e9)
HEADER = ["code", "vtune", "f_hz"]


class TrimError(ValueError):
    """Bank ranges that cannot be read or cannot cover the band."""


@dataclass(frozen=True)
class Trim:
    """Trimmed codes, the frequencies they reach and their least overlap in Hz."""

    codes: tuple
    f_low: float
    f_high: float
    overlap: float
    worst_pair: tuple

    def figures(self):
        """The lines that the benches print: the three figures, then the codes."""
        return [
            f"f_low_ghz = {self.f_low / 1e9:.6f}",
            f"f_high_ghz = {self.f_high / 1e9:.6f}",
            f"overlap_mhz = {self.overlap / 1e6:.3f}",
            "trimmed codes: " + " ".join(str(code) for code in self.codes)]


def trim(ranges, band=BAND):
    """Return the Trim of the bank codes whose tuning range meets the band.

    ranges maps every code 0 to 7 to its two frequencies in Hz at the ends
    of the tuning voltage, in either order.
    """
    band_low, band_high = band
    if not band_low < band_high:
        raise TrimError(f"band {band_low:g} Hz to {band_high:g} Hz is empty")

    # Check the codes
    unknown = [code for code in ranges if code not in CODES]
    if unknown:
        raise TrimError(f"unknown code {unknown[0]!r}, codes run from 0 to 7")
    missing = [code for code in CODES if code not in ranges]
    if missing:
        raise TrimError(f"code {missing[0]} is missing, every code 0 to 7 needs a range")

    # Sort each range
    spans = {}
    for code in CODES:
        try:
            f_a, f_b = (float(value) for value in ranges[code])
        except (TypeError, ValueError):
            raise TrimError(f"code {code}: range must be two frequencies, got {ranges[code]!r}") from None
        for value in (f_a, f_b):
            if not math.isfinite(value) or value <= 0:
                raise TrimError(f"code {code}: frequency {value!r} Hz is not a positive finite number")
        spans[code] = (min(f_a, f_b), max(f_a, f_b))

    # Pick the trimmed codes
    codes = [code for code in CODES if spans[code][0] <= band_high and spans[code][1] >= band_low]
    band_text = f"{band_low / 1e9:g} GHz to {band_high / 1e9:g} GHz"
    if not codes:
        raise TrimError(f"no code reaches the band {band_text}")
    pairs = [(code, code + 1) for code in codes if code + 1 in codes]
    if not pairs:
        listed = ", ".join(str(code) for code in codes)
        raise TrimError(
            f"no two adjacent codes reach the band {band_text} (only {listed}), so it cannot be covered")

    # Find the least overlap
    overlaps = {}
    for lower, upper in pairs:
        top = min(spans[lower][1], spans[upper][1])
        bottom = max(spans[lower][0], spans[upper][0])
        overlaps[(lower, upper)] = top - bottom
    worst_pair = min(pairs, key=overlaps.get)

    return Trim(
        codes=tuple(codes),
        f_low=min(spans[code][0] for code in codes),
        f_high=max(spans[code][1] for code in codes),
        overlap=overlaps[worst_pair],
        worst_pair=worst_pair)


def read_table(path):
    """Read a 'code vtune f_hz' table and return code -> (f at low vtune, f at high vtune)."""
    lines = read_lines(path, TrimError, "table")

    # Read header and runs
    header = None
    runs = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if header is None:
            if fields != HEADER:
                raise TrimError(
                    f"{path}: line {number}: header must be '{' '.join(HEADER)}', found '{line.strip()}'")
            header = number
            continue
        code, vtune, frequency = _parse_run(path, number, fields)

        # Check the vtune ends of this code
        seen = runs.setdefault(code, [])
        for other_vtune, _, other_number in seen:
            if other_vtune == vtune:
                raise TrimError(
                    f"{path}: line {number}: code {code} at vtune {vtune:g} V "
                    f"is already on line {other_number}")
        if len(seen) == 2:
            raise TrimError(
                f"{path}: line {number}: code {code} has a third vtune value "
                f"(lines {seen[0][2]} and {seen[1][2]})")
        seen.append((vtune, frequency, number))

    # Check every code has both ends
    if header is None:
        raise TrimError(f"{path}: empty table")
    if not runs:
        raise TrimError(f"{path}: header but no runs")
    for code, seen in sorted(runs.items()):
        if len(seen) != 2:
            raise TrimError(f"{path}: line {seen[0][2]}: code {code} has one vtune value, two are needed")
    for code in CODES:
        if code not in runs:
            raise TrimError(f"{path}: code {code} is missing, every code 0 to 7 needs two runs")

    return {code: tuple(frequency for _, frequency, _ in sorted(runs[code])) for code in CODES}


def _parse_run(path, number, fields):
    where = f"{path}: line {number}"
    if len(fields) != len(HEADER):
        raise TrimError(f"{where}: {len(fields)} fields where {len(HEADER)} are expected")
    try:
        code = int(fields[0])
    except ValueError:
        raise TrimError(f"{where}: code '{fields[0]}' is not an integer") from None
    if code not in CODES:
        raise TrimError(f"{where}: code {code} is outside 0 to 7")
    try:
        vtune, frequency = float(fields[1]), float(fields[2])
    except ValueError:
        raise TrimError(f"{where}: non-numeric vtune or frequency") from None
    if not math.isfinite(vtune):
        raise TrimError(f"{where}: vtune '{fields[1]}' is not finite")
    if not math.isfinite(frequency) or frequency <= 0:
        raise TrimError(f"{where}: frequency '{fields[2]}' is not a positive finite number")
    return code, vtune, frequency


def main(argv=None):
    parser = ExitParser(
        prog="okalo.trim",
        description="Print the band that the trimmed bank codes cover and their least overlap.")
    parser.add_argument("table", help="text table with a 'code vtune f_hz' header")
    args = parser.parse_args(argv)

    try:
        ranges = read_table(args.table)
    except TrimError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1
    try:
        result = trim(ranges)
    except TrimError as error:
        print(f"{parser.prog}: {args.table}: {error}", file=sys.stderr)
        return 1

    print("\n".join(result.figures()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
