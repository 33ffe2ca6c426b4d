"""gm/ID table lookup"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from okalo.textio import finite_numbers, read_lines

TABLES = Path(__file__).resolve().parent.parent / "tables" / "gmid"
COLUMNS = ("l_um", "vds_v", "vgs_v", "id_per_w_a_per_um", "gm_over_id_per_v",
           "gm_over_gds", "ft_hz", "cgg_per_w_f_per_um")
PREFIX = "sky130_fd_pr__"
TOLERANCE = 1e-6


class TableError(ValueError):
    """A gm/ID table that cannot be read, or a lookup it cannot answer."""


@dataclass(frozen=True)
class Point:
    """One bias point read from a table, all magnitudes."""

    vgs_v: float
    id_per_w_a_per_um: float
    gm_over_id_per_v: float
    ft_hz: float
    gm_over_gds: float
    cgg_per_w_f_per_um: float

    @property
    def vdsat_v(self):
        """The usual 2 / (gm/ID) estimate of V_DS,sat."""
        return 2 / self.gm_over_id_per_v


class Table:
    """The sweeps of one device at one corner."""

    def __init__(self, data, source="table"):
        self.source = str(source)
        self.data = np.asarray(data, dtype=float)
        self.lengths = tuple(float(value) for value in np.unique(self.data[:, 0]))
        self.drains = tuple(float(value) for value in np.unique(self.data[:, 1]))

    def curve(self, l_um, vds_v):
        """Return the rows of one length and one V_DS, in rising V_GS."""
        rows = self.data[(np.abs(self.data[:, 0] - l_um) < TOLERANCE)
                         & (np.abs(self.data[:, 1] - vds_v) < TOLERANCE)]
        return rows[np.argsort(rows[:, 2])]

    def lookup(self, l_um, vds_v, gm_over_id=None, id_per_w=None):
        """Return the Point at a gm/ID in 1/V or at an ID/W in A/um.

        L must be one of the table's lengths. V_DS is interpolated linearly
        between the table's values.
        """
        if (gm_over_id is None) == (id_per_w is None):
            raise TableError("give exactly one of gm_over_id and id_per_w")
        length = self._length(l_um)
        below, above, share = self._drains(vds_v)
        low = self._at(length, below, gm_over_id, id_per_w)
        if above == below:
            return low

        # Interpolate between the two V_DS curves, the current geometrically
        high = self._at(length, above, gm_over_id, id_per_w)
        values = {}
        for name in Point.__dataclass_fields__:
            first, second = getattr(low, name), getattr(high, name)
            if name == "id_per_w_a_per_um":
                values[name] = math.exp((1 - share) * math.log(first) + share * math.log(second))
            else:
                values[name] = (1 - share) * first + share * second
        return Point(**values)

    def _length(self, l_um):
        for length in self.lengths:
            if abs(length - l_um) < TOLERANCE:
                return length
        listed = ", ".join(f"{length:g}" for length in self.lengths)
        raise TableError(f"{self.source}: L = {l_um:g} um is not in the table (L = {listed} um)")

    def _drains(self, vds_v):
        drains = self.drains
        if not drains[0] - TOLERANCE <= vds_v <= drains[-1] + TOLERANCE:
            raise TableError(f"{self.source}: V_DS = {vds_v:g} V is outside "
                             f"{drains[0]:g} to {drains[-1]:g} V")
        for vds in drains:
            if abs(vds - vds_v) < TOLERANCE:
                return vds, vds, 0.0
        index = int(np.searchsorted(drains, vds_v))
        below, above = drains[index - 1], drains[index]
        return below, above, (vds_v - below) / (above - below)

    def _at(self, l_um, vds_v, gm_over_id, id_per_w):
        rows = self.curve(l_um, vds_v)
        vgs = rows[:, 2]
        if gm_over_id is not None:
            # Search only the branch on which gm/ID falls steadily towards
            # strong inversion. Some PMOS curves have a second hump in weak
            # inversion, which would give two answers.
            ratio = rows[:, 4]
            start = len(ratio) - 1
            while start > 0 and ratio[start - 1] > ratio[start]:
                start -= 1
            top, bottom = ratio[start], ratio[-1]
            if not bottom <= gm_over_id <= top:
                raise TableError(
                    f"{self.source}: gm/ID = {gm_over_id:g} /V is outside {bottom:.4g} to {top:.4g} /V "
                    f"at L = {l_um:g} um, V_DS = {vds_v:g} V")
            target = np.interp(-gm_over_id, -ratio[start:], vgs[start:])
        else:
            current = rows[:, 3]
            if not current[0] <= id_per_w <= current[-1]:
                raise TableError(
                    f"{self.source}: ID/W = {id_per_w:g} A/um is outside {current[0]:.4g} to "
                    f"{current[-1]:.4g} A/um at L = {l_um:g} um, V_DS = {vds_v:g} V")
            target = np.interp(math.log(id_per_w), np.log(current), vgs)
        return self._point(rows, float(target))

    @staticmethod
    def _point(rows, vgs_v):
        vgs = rows[:, 2]
        return Point(
            vgs_v=vgs_v,
            id_per_w_a_per_um=float(np.exp(np.interp(vgs_v, vgs, np.log(rows[:, 3])))),
            gm_over_id_per_v=float(np.interp(vgs_v, vgs, rows[:, 4])),
            ft_hz=float(np.interp(vgs_v, vgs, rows[:, 6])),
            gm_over_gds=float(np.interp(vgs_v, vgs, rows[:, 5])),
            cgg_per_w_f_per_um=float(np.interp(vgs_v, vgs, rows[:, 7])))


def read_table(path):
    """Read one CSV table written by scripts/gmid.py and return a Table."""
    lines = read_lines(path, TableError, "table")

    # Find the header after the comments
    header = None
    rows = []
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = [field.strip() for field in line.split(",")]
        if header is None:
            if tuple(fields) != COLUMNS:
                raise TableError(f"{path}: line {number}: header is not {','.join(COLUMNS)}")
            header = fields
            continue
        if len(fields) != len(COLUMNS):
            raise TableError(
                f"{path}: line {number}: {len(fields)} fields where {len(COLUMNS)} are expected")
        values = finite_numbers(fields, f"{path}: line {number}", TableError)
        if values[3] <= 0:
            raise TableError(f"{path}: line {number}: ID/W is not positive")
        rows.append(values)
    if header is None:
        raise TableError(f"{path}: empty table")
    if not rows:
        raise TableError(f"{path}: header but no data")

    # Check every curve
    table = Table(rows, source=Path(path).name)
    for length in table.lengths:
        for vds in table.drains:
            curve = table.curve(length, vds)
            if len(curve) < 2:
                raise TableError(f"{path}: fewer than two points at L = {length:g} um, V_DS = {vds:g} V")
            if np.any(np.diff(curve[:, 2]) <= 0):
                raise TableError(f"{path}: repeated V_GS at L = {length:g} um, V_DS = {vds:g} V")
            if np.any(np.diff(curve[:, 3]) <= 0):
                raise TableError(
                    f"{path}: ID/W does not rise with V_GS at L = {length:g} um, V_DS = {vds:g} V")
    return table


def load(device, corner, folder=TABLES):
    """Return the Table of a device (with or without the sky130_fd_pr__ prefix) at a corner."""
    name = device.removeprefix(PREFIX)
    return read_table(Path(folder) / f"{name}_{corner}.csv")


def lookup(device, corner, l_um, vds_v, gm_over_id=None, id_per_w=None, folder=TABLES):
    """Return the Point of a device at a corner, L, V_DS and either gm/ID or ID/W."""
    return load(device, corner, folder).lookup(l_um, vds_v, gm_over_id=gm_over_id, id_per_w=id_per_w)
