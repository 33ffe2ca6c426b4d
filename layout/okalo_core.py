"""OKALO oscillator core layout"""

import argparse
import math
import pathlib

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Device sizes from netlist/okalo_core.spice
NMOS_PAIR = dict(w=168, l=0.15, finger_w=7)
PMOS_PAIR = dict(w=240, l=0.15, finger_w=5)
TAIL = dict(w=1728, l=1.0, finger_w=16)
TAIL_CAP_FINGERS = 46
BANK_SWITCH_W = [120, 240, 480]
BANK_SWITCH_FINGER_W = 8
BANK_UNIT_CAP = 9.9
BANK_PULL_R = dict(w=0.35, l=8.5)
VARACTOR_CELLS = 15
VARACTOR_FINGERS = 40
VARACTOR_FINGER_W = 1
VARACTOR_ROWS = 2
VARACTOR_DRAWN_FINGER_W = 6
COUPLING_CAP = 37
VARACTOR_COUPLING_CAP = 35.2
TOP_CAP = 44
FILTER_CAP = 48
TAP_CAP = dict(w=42, l=70)
GATE_BIAS_R = dict(w=0.69, l=12.3)
VARACTOR_GATE_R = dict(w=0.35, l=3)
VARACTOR_BIAS_R = dict(w=0.35, l=1200)
FILTER_R = dict(w=0.35, l=7296)
FILTER_SEGMENT = 60
TUNING_R = dict(w=8, l=5)
SWITCH_W = 8
SWITCH_DUMMY_W = 4
SMALL_N_W = 1
SMALL_P_W = 1
DRIVER_P2_W = 2
INVERTER_N_W = 0.42

# Serpentine segment length
SEGMENT_MAX = 40

# Tank runs on met5, one a side, and the landings that join plates off the run to it
TANK_RUN_W = 22
LANDING_W = 5.6

# Bank bits from the bottom. Bit 2 has the longest switch stripes, so it sits nearest the ports.
BANK_ORDER = (0, 1, 2)

# Layers (GDS number, datatype)
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "via4": (71, 44), "m5": (72, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
    "rpm": (86, 20), "polyres": (66, 13), "capm": (89, 44), "bound": (235, 4),
}
LABEL = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}

# Cuts: size, space, enclosure below, enclosure above
CUT = {
    "mcon": (0.17, 0.19, 0.0, 0.06),
    "via1": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.065),
    "via3": (0.20, 0.20, 0.09, 0.065),
    "via4": (0.80, 0.80, 0.19, 0.31),
}
STACK = ["li", "m1", "m2", "m3", "m4", "m5"]
CUT_BETWEEN = {"li": "mcon", "m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4"}

# Nominal sheet (Ohm/sq) and cut (Ohm) resistances of the kit
SHEET = {"m1": 0.125, "m2": 0.125, "m3": 0.047, "m4": 0.047, "m5": 0.029}
SHEET["m2m3"] = 1 / (1 / SHEET["m2"] + 1 / SHEET["m3"])
SHEET["m2m4"] = 1 / (1 / SHEET["m2"] + 1 / SHEET["m3"] + 1 / SHEET["m4"])
CUT_R = {"mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Mirror:
    """Draws through another canvas with x negated, so one side's code draws both halves."""

    def __init__(self, base):
        self.base = base
        self.cell = base.cell

    def rect(self, layer, x0, y0, x1, y1):
        self.base.rect(layer, -x1, y0, -x0, y1)
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        return (x0, y0, x1, y1)

    def label(self, layer, text, x, y):
        self.base.label(layer, text, -x, y)

    def cuts(self, kind, x0, y0, x1, y1):
        return self.base.cuts(kind, -x1, y0, -x0, y1)

    def via(self, lower, upper, x0, y0, x1, y1):
        return self.base.via(lower, upper, -x1, y0, -x0, y1)


class Canvas:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            number, datatype = LAYER[layer]
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        return (x0, y0, x1, y1)

    def label(self, layer, text, x, y):
        number, texttype = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))

    def cuts(self, kind, x0, y0, x1, y1):
        """Fill a box with cuts, centred, and return how many."""
        size, space, _, _ = CUT[kind]
        pitch = size + space
        counts = []
        for low, high in ((x0, x1), (y0, y1)):
            counts.append(max(0, int((high - low - size) / pitch + 1e-6) + 1) if high - low >= size - 1e-9 else 0)
        nx, ny = counts
        if not nx or not ny:
            return 0
        # Snap the corner once. Snapping each cut on its own can round neighbours apart in opposite
        # directions when the centre falls on a half grid step, which leaves them under the spacing rule.
        start_x = snap((x0 + x1) / 2 - ((nx - 1) * pitch + size) / 2)
        start_y = snap((y0 + y1) / 2 - ((ny - 1) * pitch + size) / 2)
        for i in range(nx):
            for j in range(ny):
                x = snap(start_x + i * pitch)
                y = snap(start_y + j * pitch)
                self.rect(kind, x, y, x + size, y + size)
        return nx * ny

    def via(self, lower, upper, x0, y0, x1, y1):
        """Metal on every layer from lower to upper over the box, with cut arrays between."""
        first, last = STACK.index(lower), STACK.index(upper)
        count = {}
        for index in range(first, last + 1):
            self.rect(STACK[index], x0, y0, x1, y1)
        for index in range(first, last):
            kind = CUT_BETWEEN[STACK[index]]
            _, _, below, above = CUT[kind]
            margin = max(below, above)
            count[kind] = self.cuts(kind, x0 + margin, y0 + margin, x1 - margin, y1 - margin)
        return count


def mos(canvas, x0, y0, w, l, columns, gates, kind, lvt=False, top=(), bottom=(), dummy_bulk=None, sd=0.36):
    """One row of vertical fingers on a continuous diffusion.

    columns holds the net of each source/drain column, gates the net of each
    finger. Gates named in top join a poly bar above the row, those in bottom
    a bar below. A finger whose gate is dummy_bulk is tied to its outer column.
    Returns the geometry that the caller wires to.
    """
    fingers = len(gates)
    pitch = l + sd
    width = fingers * pitch + sd
    x1, y1 = x0 + width, y0 + w
    canvas.rect("diff", x0, y0, x1, y1)
    implant = "nsdm" if kind == "n" else "psdm"
    canvas.rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if lvt:
        canvas.rect("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)

    # Source and drain columns
    centres = [x0 + sd / 2 + i * pitch for i in range(fingers + 1)]
    strips = []
    for xc in centres:
        count = max(1, int((w - 0.12 - 0.17) / 0.34) + 1)
        span = (count - 1) * 0.34 + 0.17
        base = y0 + (w - span) / 2
        for j in range(count):
            canvas.rect("licon", xc - 0.085, base + j * 0.34, xc + 0.085, base + j * 0.34 + 0.17)
        canvas.rect("li", xc - 0.085, min(y0, base - 0.08), xc + 0.085, max(y1, base + span + 0.08))
        m1 = (xc - 0.145, y0, xc + 0.145, y1) if w >= 0.5 else (xc - 0.145, y0 - 0.1, xc + 0.145, y1 + 0.1)
        canvas.cuts("mcon", xc - 0.085, m1[1] + 0.06, xc + 0.085, m1[3] - 0.06)
        canvas.rect("m1", *m1)
        strips.append(m1)

    # Gate fingers and bars
    bar_gap = 0.34
    bars = {}
    for side, nets, sign in (("top", top, 1), ("bottom", bottom, -1)):
        for net in nets:
            members = [i for i, g in enumerate(gates) if g == net]
            if not members:
                continue
            left = x0 + sd + members[0] * pitch
            right = x0 + sd + members[-1] * pitch + l
            if right - left < 0.37:
                left, right = (left + right) / 2 - 0.185, (left + right) / 2 + 0.185
            if sign > 0:
                yb0, yb1 = y1 + bar_gap, y1 + bar_gap + 0.33
            else:
                yb0, yb1 = y0 - bar_gap - 0.33, y0 - bar_gap
            bars[net] = (left, yb0, right, yb1, side)
    for i, net in enumerate(gates):
        gx = x0 + sd + i * pitch
        if net in bars:
            _, yb0, _, yb1, side = bars[net]
            if side == "top":
                canvas.rect("poly", gx, y0 - 0.13, gx + l, yb1)
            else:
                canvas.rect("poly", gx, yb0, gx + l, y1 + 0.13)
        elif net == dummy_bulk:
            outer = 0 if i == 0 else fingers
            xc = centres[outer]
            pad_x = gx + l / 2
            pad0, pad1 = y1 + bar_gap, y1 + bar_gap + 0.33
            canvas.rect("poly", gx, y0 - 0.13, gx + l, pad1)
            canvas.rect("poly", pad_x - 0.165, pad0, pad_x + 0.165, pad1)
            canvas.rect("licon", pad_x - 0.085, pad0 + 0.08, pad_x + 0.085, pad1 - 0.08)
            canvas.rect("npc", x0, pad0 - 0.02, x1, pad1 + 0.02)
            canvas.rect("li", min(pad_x - 0.165, xc - 0.085), pad0 + 0.08, max(pad_x + 0.165, xc + 0.085), pad1 - 0.08)
            canvas.rect("li", xc - 0.085, y1 - 0.1, xc + 0.085, pad1 - 0.08)
        else:
            raise ValueError(f"gate {net} has no bar")
    for net, (left, yb0, right, yb1, side) in bars.items():
        canvas.rect("poly", left, yb0, right, yb1)
        canvas.rect("npc", min(left - 0.02, x0), yb0 - 0.02, max(right + 0.02, x1), yb1 + 0.02)
        count = int((right - left - 0.1 - 0.17) / 0.34) + 1
        span = (count - 1) * 0.34 + 0.17
        base = (left + right) / 2 - span / 2
        for j in range(count):
            canvas.rect("licon", base + j * 0.34, yb0 + 0.08, base + j * 0.34 + 0.17, yb1 - 0.08)
        canvas.rect("li", base - 0.08, yb0 + 0.08, base + span + 0.08, yb1 - 0.08)
        mid = (yb0 + yb1) / 2
        canvas.cuts("mcon", base, mid - 0.085, base + span, mid + 0.085)
        bars[net] = canvas.rect("m1", base - 0.06, mid - 0.145, base + span + 0.06, mid + 0.145)

    return {"box": (x0, y0, x1, y1), "strips": strips, "columns": columns, "bars": bars, "centres": centres}


def stripe(canvas, device, net, y0, y1, extend=(0.0, 0.0)):
    """A met2 stripe across a row, with via1 onto every column of the net."""
    x0, _, x1, _ = device["box"]
    canvas.rect("m2", x0 - extend[0], y0, x1 + extend[1], y1)
    count = 0
    for strip, column in zip(device["strips"], device["columns"]):
        if column == net:
            count += canvas.cuts("via1", strip[0] + 0.07, max(y0, strip[1]) + 0.085,
                                 strip[2] - 0.07, min(y1, strip[3]) - 0.085)
    return count


def tap_ring(canvas, x0, y0, x1, y1, kind, width=0.34):
    """A tap ring whose inner edge is the box, with li and met1 over it."""
    implant = "psdm" if kind == "p" else "nsdm"
    sides = [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
             (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)]
    for index, box in enumerate(sides):
        bx0, by0, bx1, by1 = box
        canvas.rect("tap", *box)
        canvas.rect(implant, bx0 - 0.125, by0 - 0.125, bx1 + 0.125, by1 + 0.125)
        canvas.rect("li", *box)
        canvas.rect("m1", *box)
        inner = (bx0 + 0.12, by0 + 0.12, bx1 - 0.12, by1 - 0.12)
        licon_grid(canvas, *inner)
        # Keep the side cuts clear of the corner cuts of the top and bottom arrays
        end = 0.06 if index < 2 else 0.25
        canvas.cuts("mcon", bx0 + 0.06, by0 + end, bx1 - 0.06, by1 - end)
    return (x0 - width, y0 - width, x1 + width, y1 + width)


def licon_grid(canvas, x0, y0, x1, y1):
    size, pitch = 0.17, 0.34
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    sx = (x0 + x1) / 2 - ((nx - 1) * pitch + size) / 2
    sy = (y0 + y1) / 2 - ((ny - 1) * pitch + size) / 2
    for i in range(nx):
        for j in range(ny):
            canvas.rect("licon", sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)


def segments(l, segment=SEGMENT_MAX, odd=True):
    """How many segments a serpentine of length l takes."""
    count = max(1, math.ceil(l / segment - 1e-9))
    # An odd count puts the two ends at opposite ends of the body
    if odd and count % 2 == 0:
        count += 1
    return count


def resistor_height(l, segment=SEGMENT_MAX):
    return l / segments(l, segment) + 2 * 2.08


def resistor(canvas, x0, y0, w, l, segment=SEGMENT_MAX, odd=True):
    """A res_high_po of width w and total body length l, as vertical segments in series.

    Returns the met1 heads of both ends and the outline.
    """
    count = segments(l, segment, odd)
    body = l / count
    head = 2.08
    pitch = w + 0.5 if w < 1 else w + 0.6
    slots = max(1, int((w - 0.16 - 0.19) / 0.71 + 1e-6) + 1)
    span = (slots - 1) * 0.71 + 0.19
    top = y0 + 2 * head + body
    heads = []
    for i in range(count):
        x = x0 + i * pitch
        canvas.rect("poly", x, y0, x + w, top)
        canvas.rect("polyres", x, y0 + head, x + w, top - head)
        for slot0, slot1 in ((y0 + 0.08, y0 + head), (top - head, top - 0.08)):
            base = x + w / 2 - span / 2
            for k in range(slots):
                canvas.rect("licon", base + k * 0.71, slot0, base + k * 0.71 + 0.19, slot1)
            canvas.rect("li", x, slot0 - 0.08, x + w, slot1 + 0.08)
            canvas.cuts("mcon", x, slot0, x + w, slot1)
            heads.append(canvas.rect("m1", x + min(0.0, w / 2 - 0.145), slot0 - 0.03, x + max(w, w / 2 + 0.145), slot1 + 0.03))
    # Join the segments in series, bottom and top alternately
    for i in range(count - 1):
        lower = heads[2 * i + (1 if i % 2 == 0 else 0)]
        upper = heads[2 * (i + 1) + (1 if i % 2 == 0 else 0)]
        canvas.rect("m1", lower[0], lower[1], upper[2], lower[3])
    right = x0 + (count - 1) * pitch + w
    wide = max(right - x0 + 0.4, 1.27)
    mid = (x0 + right) / 2
    canvas.rect("rpm", mid - wide / 2, y0 - 0.2, mid + wide / 2, top + 0.2)
    canvas.rect("psdm", x0 - 0.11, y0 - 0.11, right + 0.11, top + 0.11)
    canvas.rect("npc", x0 - 0.095, y0 - 0.095, right + 0.095, top + 0.095)
    first = heads[0]
    last = heads[2 * (count - 1) + (1 if count % 2 == 1 else 0)]
    outline = (mid - wide / 2, y0 - 0.2, mid + wide / 2, top + 0.2)
    return {"a": first, "b": last, "box": outline, "segments": count}


def mim(canvas, x0, y0, w, l):
    """A cap_mim_m3_1: met3 bottom plate, capm of w by l, met4 top plate with via3."""
    canvas.rect("capm", x0, y0, x0 + w, y0 + l)
    bottom = canvas.rect("m3", x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)
    top = canvas.rect("m4", x0 + 0.2, y0 + 0.2, x0 + w - 0.2, y0 + l - 0.2)
    canvas.cuts("via3", x0 + 0.35, y0 + 0.35, x0 + w - 0.35, y0 + l - 0.35)
    return {"top": top, "bottom": bottom, "box": (x0, y0, x0 + w, y0 + l)}


def inverter(canvas, x, y, wn, wp, nspan=1.0, pspan=2.0):
    """A single-finger inverter between a vss tap rail below and a vdd tap rail above.

    Cells 1.6 um wide abut and share rails and well. Returns the input and
    output met1 pins and the rails.
    """
    width = 1.6
    yn0 = y + 0.74
    yn1 = yn0 + wn
    yp0 = yn0 + nspan + 1.0
    yp1 = yp0 + wp
    rail = yp0 + pspan + 0.4
    dx0, dx1 = x + 0.3, x + 1.17
    gate0 = dx0 + 0.36

    # Tap rails
    for kind, ty in (("psdm", y), ("nsdm", rail)):
        canvas.rect("tap", x, ty, x + width, ty + 0.34)
        canvas.rect(kind, x - 0.125, ty - 0.125, x + width + 0.125, ty + 0.465)
        canvas.rect("li", x, ty, x + width, ty + 0.34)
        canvas.rect("m1", x, ty - 0.05, x + width, ty + 0.39)
        licon_grid(canvas, x + 0.12, ty + 0.12, x + width - 0.12, ty + 0.22)
        canvas.cuts("mcon", x + 0.06, ty + 0.06, x + width - 0.06, ty + 0.28)
    canvas.rect("nwell", x - 0.2, yp0 - 0.18, x + width + 0.2, rail + 0.34 + 0.18)

    # Devices
    for kind, d0, d1 in (("nsdm", yn0, yn1), ("psdm", yp0, yp1)):
        canvas.rect("diff", dx0, d0, dx1, d1)
        canvas.rect(kind, dx0 - 0.125, d0 - 0.125, dx1 + 0.125, d1 + 0.125)
        for xc in (dx0 + 0.18, dx1 - 0.18):
            count = max(1, int((d1 - d0 - 0.37) / 0.34) + 1)
            span = (count - 1) * 0.34 + 0.17
            base = (d0 + d1) / 2 - span / 2
            for j in range(count):
                canvas.rect("licon", xc - 0.085, base + j * 0.34, xc + 0.085, base + j * 0.34 + 0.17)
    canvas.rect("poly", gate0, yn0 - 0.13, gate0 + 0.15, yp1 + 0.13)

    # Input pad in the gap
    pad0 = yn0 + nspan + 0.335
    canvas.rect("poly", gate0, pad0, gate0 + 0.44, pad0 + 0.33)
    canvas.rect("licon", gate0 + 0.19, pad0 + 0.08, gate0 + 0.36, pad0 + 0.25)
    canvas.rect("npc", gate0 - 0.02, pad0 - 0.1, gate0 + 0.56, pad0 + 0.43)
    canvas.rect("li", gate0 + 0.19, pad0, gate0 + 0.36, pad0 + 0.33)
    canvas.rect("mcon", gate0 + 0.19, pad0 + 0.08, gate0 + 0.36, pad0 + 0.25)
    pin_in = canvas.rect("m1", gate0 + 0.13, pad0 - 0.03, gate0 + 0.42, pad0 + 0.36)

    # Output and rail straps
    left, right = dx0 + 0.18, dx1 - 0.18
    canvas.rect("li", left - 0.085, yn0, left + 0.085, yp1)
    canvas.rect("li", right - 0.085, y + 0.2, right + 0.085, yn1)
    canvas.rect("li", right - 0.085, yp0, right + 0.085, rail + 0.2)
    canvas.rect("mcon", left - 0.085, pad0 + 0.08, left + 0.085, pad0 + 0.25)
    pin_out = canvas.rect("m1", left - 0.145, pad0 - 0.03, left + 0.145, pad0 + 0.36)
    return {"in": pin_in, "out": pin_out, "vss": (x, y - 0.05, x + width, y + 0.39),
            "vdd": (x, rail - 0.05, x + width, rail + 0.39), "top": rail + 0.52, "width": width}


def via2_pad(canvas, x, y):
    """One via2 in a narrow landing, for risers on a tight pitch."""
    canvas.rect("m2", x - 0.18, y - 0.25, x + 0.18, y + 0.25)
    canvas.rect("m3", x - 0.18, y - 0.25, x + 0.18, y + 0.25)
    canvas.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def pad(canvas, lower, upper, x, y, size=1.0):
    """A square via stack centred on a point."""
    half = size / 2
    canvas.via(lower, upper, x - half, y - half, x + half, y + half)
    return (x - half, y - half, x + half, y + half)


def hline(canvas, layer, x0, x1, y, width):
    return canvas.rect(layer, x0, y - width / 2, x1, y + width / 2)


def vline(canvas, layer, x, y0, y1, width):
    return canvas.rect(layer, x - width / 2, y0, x + width / 2, y1)


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


class Tally:
    """Series resistance of the tank branches, from sheet squares and cut counts."""

    def __init__(self):
        self.branches = {}
        self.heights = {}

    def wire(self, branch, layer, length, width):
        self.branches.setdefault(branch, 0.0)
        self.branches[branch] += SHEET[layer] * length / width

    def cuts(self, branch, kind, count):
        self.branches.setdefault(branch, 0.0)
        self.branches[branch] += CUT_R[kind] / max(count, 1)

    def feed(self, branch, y):
        """Where the branch joins the tank run, for the met5 run from the ports."""
        self.heights[branch] = y

    def runs(self, top, width):
        for branch, y in self.heights.items():
            self.wire(branch, "m5", 2 * (top - y), width)


def pair_row(nf, bulk, a_drain, b_drain):
    """Columns and gates of an ABBA row of two-finger units with shorted dummies at both ends."""
    columns, gates = [bulk, bulk], ["dummy"]
    for unit in range(2 * nf // 2):
        side = "ABBA"[unit % 4]
        columns += [a_drain if side == "A" else b_drain, bulk]
        gates += [side, side]
    columns.append(bulk)
    gates.append("dummy")
    return columns, gates


def ring_around(canvas, device, kind, margin_x=0.6, margin_y=0.35):
    x0, y0, x1, y1 = device["box"]
    low, high = y0 - 0.67 - margin_y, y1 + 0.67 + margin_y
    return tap_ring(canvas, x0 - margin_x, low, x1 + margin_x, high, kind)


def tank_cap(canvas, x0, y0, w, l, run):
    """A MIM whose top plate carries a met5 landing and via4 array on its side nearest the run."""
    cap = mim(canvas, x0, y0, w, l)
    tx0, ty0, tx1, ty1 = cap["top"]
    # Land only where the run crosses the plate, or on a strip at the edge nearest it, because met5
    # over the whole plate adds fringe at every edge and saves little resistance.
    lx0 = max(tx0, min(run[0], tx1 - LANDING_W))
    lx1 = min(tx1, max(run[1], tx0 + LANDING_W))
    # Keep the via4 array well inside the plate. Magic reads via4 over a via3 array as via4 alone, and a
    # plate covered edge to edge is left with no capacitor contact.
    inset = 1.4
    cap["via4"] = canvas.cuts("via4", lx0 + inset, ty0 + inset, lx1 - inset, ty1 - inset)
    cap["landing"] = canvas.rect("m5", lx0, ty0, lx1, ty1)
    return cap


def bridge(canvas, landing, run):
    """Extend a landing sideways in met5 until it overlaps the run, and return the length added."""
    x0, y0, x1, y1 = landing
    if x1 < run[0] + 1.0:
        canvas.rect("m5", x1 - 0.5, y0, run[0] + 1.0, y1)
        return run[0] - x1
    if x0 > run[1] - 1.0:
        canvas.rect("m5", run[1] - 1.0, y0, x0 + 0.5, y1)
        return x0 - run[1]
    return 0.0


def settle(canvas, xs, ys, plate, lanes, series_r, bias_r, tap_cap):
    """Series resistor to a tap, the tap capacitor, the fast-settle switch and the bias resistor of one gate.

    plate is the coupling capacitor's bottom plate (the gate). The switch and
    the bias resistor return the tap to vss. Returns the outline.
    """
    bias = resistor(canvas, xs, ys, bias_r["w"], bias_r["l"])
    bias_top = bias["b"][3]
    xr = bias["b"][2] + 2.0
    ry = bias_top + 0.03 - resistor_height(series_r["l"])
    series = resistor(canvas, xr, ry, series_r["w"], series_r["l"])

    # Gate strap from the plate to the series resistor
    head = series["a"]
    canvas.via("m1", "m3", head[0] - 0.3, head[1], head[2] + 0.3, head[3])
    gy = centre(head)[1]
    canvas.rect("m3", plate[2] - 0.5, gy - 0.5, head[2] + 0.3, gy + 0.5)
    # Reach up the plate's edge, since a short series resistor puts its head above the plate
    canvas.rect("m3", plate[2] - 0.5, min(gy, plate[3]) - 1.0, plate[2] + 0.5, gy + 0.5)

    # Switch beside the series resistor, drain level with the tap head
    tx, ty = centre(series["b"])
    xf = xr + series_r["w"] + 3.0
    yf = ty - 0.5
    switch = mos(canvas, xf, yf, SMALL_N_W, 0.15, ["tap", "source"], ["fs"], "n", top=["fs"])
    ring = ring_around(canvas, switch, "p")

    # Tap line from the heads to the drain
    drain, source = switch["strips"]
    canvas.rect("m2", centre(bias["b"])[0] - 0.25, ty - 0.25, drain[2], ty + 0.25)
    for head in (series["b"], bias["b"]):
        hx = centre(head)[0]
        canvas.cuts("via1", hx - 0.075, ty - 0.075, hx + 0.075, ty + 0.075)
    canvas.cuts("via1", drain[0] + 0.07, ty - 0.075, drain[2] - 0.07, ty + 0.075)

    # Tap capacitor above, its top plate fed by a met4 riser
    yc = max(bias_top, ring[3]) + 2.5
    xc = max(xs, tx - tap_cap["w"] / 2)
    cap = mim(canvas, xc, yc, tap_cap["w"], tap_cap["l"])
    canvas.via("m2", "m4", tx - 0.45, ty - 0.5, tx + 0.45, ty + 0.5)
    vline(canvas, "m4", tx, ty - 0.5, cap["top"][1] + 1.0, 0.9)

    # Switch gate to the fs lane
    bar = switch["bars"]["fs"]
    fx = ring[2] + 0.8
    canvas.cuts("via1", bar[0] + 0.07, bar[1] + 0.07, bar[2] - 0.07, bar[3] - 0.07)
    canvas.rect("m1", bar[0] - 0.1, bar[1], bar[2] + 0.1, bar[3])
    canvas.rect("m2", bar[0] - 0.1, bar[1], fx + 0.25, bar[3])
    vline(canvas, "m2", fx, lanes["fs"] - 0.25, bar[3], 0.5)
    pad(canvas, "m2", "m3", fx, lanes["fs"], 0.5)
    canvas.rect("m1", source[0], yf + 0.3, ring[2], yf + 0.7)

    # Ground: the tap capacitor's plate runs down its right edge to the vss lane
    vx = cap["bottom"][2]
    canvas.rect("m3", vx - 0.6, lanes["vss"] - 0.25, vx, cap["bottom"][1] + 1.0)
    rx = (ring[0] + ring[2]) / 2
    canvas.rect("m1", rx - 0.5, ring[3] - 0.34, rx + 0.5, ring[3] + 0.6)
    canvas.via("m1", "m3", rx - 0.5, ring[3] - 0.34, rx + 0.5, ring[3] + 0.6)
    canvas.rect("m3", rx - 0.5, ring[3] - 0.3, vx, ring[3] + 0.5)
    head = bias["a"]
    hy = centre(head)[1]
    canvas.via("m1", "m3", head[0] - 0.3, head[1], head[2] + 0.3, head[3])
    canvas.rect("m3", head[0] - 0.3, hy - 0.5, vx, hy + 0.5)
    return (xs, min(ys, lanes["fs"] - 0.5), cap["bottom"][2], cap["bottom"][3])


def build(tally):
    lib = gdstk.Library("okalo", unit=1e-6, precision=5e-9)
    cell = lib.new_cell("okalo_core")
    c = Canvas(cell)
    sides = ((Mirror(c), "p"), (c, "n"))
    bus = {}
    taps = []

    def track(net, y, x_far):
        """A met3 lane track from the left bus line of a net to x_far."""
        taps.append((net, y))
        hline(c, "m3", bus[net] - 0.4, x_far, y, 0.5)
        pad(c, "m3", "m4", bus[net], y, 0.8)

    def drop(canvas, x, y_track, y_pin, pin_layer="m1"):
        """An m2 riser from a lane track to a pin above or below it."""
        vline(canvas, "m2", x, min(y_track, y_pin) - 0.25, max(y_track, y_pin) + 0.25, 0.5)
        pad(canvas, "m2", "m3", x, y_track, 0.5)
        if pin_layer == "m1":
            canvas.cuts("via1", x - 0.16, y_pin - 0.075, x + 0.16, y_pin + 0.075)

    nets_on_bus = ["fs", "vbp", "n0", "g0", "n1", "g1", "n2", "g2", "vss", "vtune", "top", "vdd"]
    left = -140.0
    for i, net in enumerate(nets_on_bus):
        bus[net] = left + 1.0 + 1.6 * i

    # Logic row: bit drivers and the fast-settle inverter
    x = -14.0
    cells = []
    for bit in range(3):
        cells.append((f"d{bit}a", INVERTER_N_W, SMALL_P_W, f"b{bit}", f"n{bit}"))
        cells.append((f"d{bit}b", SMALL_N_W, DRIVER_P2_W, f"n{bit}", f"g{bit}"))
    cells.append(("fsinv", INVERTER_N_W, SMALL_P_W, "fs", "fs_b"))
    pins = []
    for name, wn, wp, net_in, net_out in cells:
        inv = inverter(c, x, 1.0, wn, wp)
        pins.append((inv, net_in, net_out))
        x += inv["width"]
    logic_top = pins[0][0]["top"]
    lane = logic_top + 1.5
    order = ["n0", "g0", "n1", "g1", "n2", "g2", "fs", "fs_b"]
    rows = {net: lane + 1.0 * i for i, net in enumerate(order)}
    ends = {}
    for inv, net_in, net_out in pins:
        for key, net in (("in", net_in), ("out", net_out)):
            px, py = centre(inv[key])
            if net.startswith("b"):
                vline(c, "m2", px, py - 0.25, lane + 9.5, 0.26)
                c.cuts("via1", px - 0.075, py - 0.16, px + 0.075, py + 0.16)
                c.label("m2", net, px, lane + 9.0)
                continue
            vline(c, "m2", px, py - 0.25, rows[net] + 0.25, 0.26)
            c.cuts("via1", px - 0.075, py - 0.16, px + 0.075, py + 0.16)
            via2_pad(c, px, rows[net])
            ends[net] = max(ends.get(net, px), px)
    vdd_rail, vss_rail = pins[0][0]["vdd"], pins[0][0]["vss"]
    c.rect("m1", vdd_rail[0] - 2.0, vdd_rail[1], x, vdd_rail[3])
    c.rect("m1", vss_rail[0] - 2.0, vss_rail[1], x, vss_rail[3])
    c.label("m1", "vss", vss_rail[0] + 0.3, (vss_rail[1] + vss_rail[3]) / 2)
    c.label("m1", "vdd", vdd_rail[0] + 0.3, (vdd_rail[1] + vdd_rail[3]) / 2)

    # Fast-settle switch and its dummies, NMOS then PMOS
    fx = x + 2.5
    fy = 1.5
    cols = ["gate", "pbias", "gate", "gate"]
    nsw = mos(c, fx, fy, SWITCH_W / 2, 0.15, cols, ["fs", "fs", "fs_b"], "n", top=["fs"], bottom=["fs_b"])
    nring = ring_around(c, nsw, "p")
    px0 = nring[2] + 2.0
    psw = mos(c, px0, fy, SWITCH_W / 2, 0.15, cols, ["fs_b", "fs_b", "fs"], "p", top=["fs_b"], bottom=["fs"])
    pring = ring_around(c, psw, "n")
    c.rect("nwell", pring[0] - 0.2, pring[1] - 0.2, pring[2] + 0.2, pring[3] + 0.2)
    for net, (a, b) in {"pbias": (0.3, 1.7), "gate": (2.3, 3.7)}.items():
        stripe(c, nsw, net, fy + a, fy + b, extend=(0, px0 - nsw["box"][2]))
        stripe(c, psw, net, fy + a, fy + b)
    c.label("m2", "pbias", px0 - 1.0, fy + 1.0)
    for dev, top_net, bottom_net, side in ((nsw, "fs", "fs_b", -1), (psw, "fs_b", "fs", 1)):
        tb, bb = dev["bars"][top_net], dev["bars"][bottom_net]
        tx = (tb[0] + tb[2]) / 2
        c.cuts("via1", tx - 0.16, tb[1] + 0.07, tx + 0.16, tb[3] - 0.07)
        vline(c, "m2", tx, tb[1], rows[top_net] + 0.25, 0.5)
        pad(c, "m2", "m3", tx, rows[top_net], 0.5)
        ends[top_net] = max(ends.get(top_net, tx), tx)
        edge = dev["box"][0] - 1.6 if side < 0 else dev["box"][2] + 1.6
        c.rect("m1", bb[0] - 0.1, bb[1], bb[2] + 0.1, bb[3])
        c.rect("m2", min(bb[0] - 0.1, edge - 0.25), bb[1], max(bb[2] + 0.1, edge + 0.25), bb[3])
        bx = (bb[0] + bb[2]) / 2
        c.cuts("via1", bx - 0.075, bb[1] + 0.07, bx + 0.075, bb[3] - 0.07)
        vline(c, "m2", edge, bb[1], rows[bottom_net] + 0.25, 0.5)
        pad(c, "m2", "m3", edge, rows[bottom_net], 0.5)
        ends[bottom_net] = max(ends.get(bottom_net, edge), edge)
    # Tie the NMOS switch ring to the vss rail, and the PMOS one to the vdd rail over the NMOS ring
    c.rect("m1", x - 0.1, vss_rail[1], nring[0] + 0.34, vss_rail[3])
    vdd_y = (vdd_rail[1] + vdd_rail[3]) / 2
    c.via("m1", "m3", vdd_rail[0] - 2.0, vdd_rail[1], vdd_rail[0] - 1.0, vdd_rail[3])
    c.rect("m1", pring[0] - 0.5, vdd_rail[1], pring[0] + 0.34, vdd_rail[3])
    c.via("m1", "m3", pring[0] - 0.5, vdd_rail[1], pring[0] + 0.34, vdd_rail[3])
    hline(c, "m3", vdd_rail[0] - 2.0, pring[0] + 0.34, vdd_y, vdd_rail[3] - vdd_rail[1])
    c.via("m1", "m3", vss_rail[0] - 2.0, vss_rail[1], vss_rail[0] - 1.0, vss_rail[3])
    track("vss", (vss_rail[1] + vss_rail[3]) / 2, vss_rail[0] - 1.0)
    track("vdd", vdd_y, vdd_rail[0] - 1.0)

    # Tail source below the logic, vdd sources and top drains
    # The gate capacitor's fingers close the row at both ends, sources and drains on vdd
    nf = round(TAIL["w"] / TAIL["finger_w"])
    cap_columns = ["vdd"] * (TAIL_CAP_FINGERS // 2)
    columns = cap_columns + ["vdd" if i % 2 == 0 else "top" for i in range(nf + 1)] + cap_columns
    width = (len(columns) - 1) * (TAIL["l"] + 0.36) + 0.36
    ty0 = -19.0
    tail = mos(c, -width / 2, ty0, TAIL["finger_w"], TAIL["l"], columns, ["gate"] * (len(columns) - 1), "p",
               top=["gate"])
    tring = ring_around(c, tail, "n")
    c.rect("nwell", tring[0] - 0.2, tring[1] - 0.2, tring[2] + 0.2, tring[3] + 0.2)
    half = TAIL["finger_w"] / 2
    stripe(c, tail, "vdd", ty0 + 0.5, ty0 + half - 0.5, extend=(1.0, 1.0))
    for sx in (tring[0], tring[2] - 0.34):
        c.cuts("via1", sx + 0.085, ty0 + 0.6, sx + 0.255, ty0 + half - 0.6)
    stripe(c, tail, "top", ty0 + half + 0.5, ty0 + TAIL["finger_w"] - 0.5)
    top_y = ty0 + half * 1.5
    tail_x0 = tail["box"][0]
    c.via("m2", "m4", tail_x0, top_y - 2.0, tail_x0 + 2.0, top_y + 2.0)
    track("top", top_y, tail_x0 + 1.0)

    # Tail ring to the PMOS switch ring, both vdd
    rx = pring[0] + 0.6
    vline(c, "m2", rx, tring[3] - 0.34, pring[1] + 0.34, 0.5)
    for ry in (tring[3] - 0.17, pring[1] + 0.17):
        c.cuts("via1", rx - 0.16, ry - 0.075, rx + 0.16, ry + 0.075)

    # Common-node and filter capacitors under the tail
    cap_top = tring[1] - 3.0
    ctop = mim(c, min(-TOP_CAP - 1.0, tail_x0), cap_top - TOP_CAP, TOP_CAP, TOP_CAP)
    cfilt = mim(c, 1.0, cap_top - FILTER_CAP, FILTER_CAP, FILTER_CAP)
    vline(c, "m4", tail_x0 + 1.0, ctop["top"][3] - 1.0, top_y, 2.0)
    track("vss", ctop["bottom"][1] + TOP_CAP / 2, ctop["bottom"][0] + 1.0)
    c.rect("m1", 14.0, tring[1] - 0.8, 16.0, tring[1] + 0.34)
    c.via("m1", "m3", 14.0, tring[1] - 0.8, 16.0, tring[1] + 0.34)
    c.rect("m3", 14.0, cfilt["bottom"][3] - 1.0, 16.0, tring[1])

    # Gate: switch stripe, tail bar, filter capacitor and filter resistor
    gx = psw["box"][2] - 0.4
    gy = fy + 3.0
    c.via("m2", "m4", gx - 0.35, gy - 0.5, gx + 0.35, gy + 0.5)
    bar = tail["bars"]["gate"]
    c.rect("m1", gx - 0.5, bar[1] - 0.1, gx + 0.5, bar[3] + 0.2)
    c.via("m1", "m4", gx - 0.5, bar[1] - 0.1, gx + 0.5, bar[3] + 0.2)
    vline(c, "m4", gx, cfilt["top"][3] - 1.0, gy + 0.5, 1.0)
    pb_x, pb_y = psw["box"][0] + 0.4, fy + 1.0
    # Long segments, so that the resistor's far end comes down beside the filter capacitor's plate
    rfilt = resistor(c, max(cfilt["bottom"][2], tring[2]) + 3.0, pb_y + 1.15 - resistor_height(FILTER_R["l"], FILTER_SEGMENT),
                     FILTER_R["w"], FILTER_R["l"], segment=FILTER_SEGMENT)
    hx, hy = centre(rfilt["b"])
    c.via("m2", "m3", pb_x - 0.35, pb_y - 0.5, pb_x + 0.35, pb_y + 0.5)
    c.via("m1", "m3", rfilt["b"][0] - 0.3, rfilt["b"][1], rfilt["b"][2] + 0.3, rfilt["b"][3])
    hline(c, "m3", pb_x - 0.35, hx + 0.3, pb_y, 0.8)
    lx, ly = centre(rfilt["a"])
    c.via("m1", "m4", rfilt["a"][0] - 0.3, rfilt["a"][1], rfilt["a"][2] + 0.3, rfilt["a"][3])
    hline(c, "m4", cfilt["top"][2] - 1.0, lx + 0.3, ly, 1.0)
    for net in order:
        if net in ("fs_b",):
            hline(c, "m3", min(p for p in [ends[net]] ) - 14, ends[net] + 0.25, rows[net], 0.5)
        elif net in ends:
            track(net, rows[net], ends[net] + 0.25)
    y = rows["fs_b"] + 4.0

    # Tank slices, each with its tp half on the left and tn half on the right
    axis_rings = [nring]

    # Tank run over the middle of the bit 2 capacitors
    pitch = BANK_UNIT_CAP + 2.0
    widest = round(BANK_SWITCH_W[-1] / BANK_SWITCH_FINGER_W) * 0.51 + 0.36
    run_x = widest / 2 + 8.0 + (pitch + BANK_UNIT_CAP) / 2
    run = (run_x - TANK_RUN_W / 2, run_x + TANK_RUN_W / 2)
    run_bottom = y + 3.0

    # Bank slices
    for bit in BANK_ORDER:
        units = 2 ** bit
        fingers = round(BANK_SWITCH_W[bit] / BANK_SWITCH_FINGER_W)
        fw = BANK_SWITCH_FINGER_W
        columns = [("s%dp" if i % 2 == 0 else "s%dn") % bit for i in range(fingers + 1)]
        width = fingers * 0.51 + 0.36
        sw = mos(c, -width / 2, y + 3.0, fw, 0.15, columns, [f"g{bit}"] * fingers, "n", lvt=True, bottom=[f"g{bit}"])
        ring = ring_around(c, sw, "p")
        axis_rings.append(ring)
        sy0 = y + 3.0
        half = fw / 2
        for net, (a, b), reach in ((f"s{bit}p", (0.3, half - 0.2), -1), (f"s{bit}n", (half + 0.2, fw - 0.3), 1)):
            ext = 4.0
            stripe(c, sw, net, sy0 + a, sy0 + b, extend=(ext if reach < 0 else 0, ext if reach > 0 else 0))
            x_end = -width / 2 - ext if reach < 0 else width / 2 + ext
            c.via("m2", "m3", min(x_end, -width / 2), sy0 + a, max(x_end, width / 2), sy0 + b)
        bar = sw["bars"][f"g{bit}"]
        bx = (bar[0] + bar[2]) / 2
        c.cuts("via1", bx - 0.16, bar[1] + 0.07, bx + 0.16, bar[3] - 0.07)
        gate_y = y + 0.1
        vline(c, "m2", bx, gate_y - 0.25, bar[3], 0.5)
        pad(c, "m2", "m3", bx, gate_y, 0.5)
        track(f"g{bit}", gate_y, bx + 0.25)
        height = ring[3] - y + 1.0

        # Capacitors beside the switch, with their bottom plates joined to the stripes
        columns_of_caps = min(units, 2)
        rows_of_caps = math.ceil(units / columns_of_caps)
        cap_x = width / 2 + 8.0
        cap_y = y + 3.0
        for canvas, side in sides:
            caps = []
            for k in range(units):
                cx = cap_x + (k % columns_of_caps) * pitch
                cy = cap_y + (k // columns_of_caps) * pitch
                caps.append(tank_cap(canvas, cx, cy, BANK_UNIT_CAP, BANK_UNIT_CAP, run))
            plate_x0 = cap_x - 0.2
            stripe_box = (sy0 + half + 0.2, sy0 + fw - 0.3) if side == "n" else (sy0 + 0.3, sy0 + half - 0.2)
            # Widen the plate strap to the full height of the first row of plates
            strap = canvas.rect("m3", width / 2 + 2.0, cap_y - 0.2, plate_x0 + 0.5, cap_y + BANK_UNIT_CAP + 0.2)
            for k in range(1, units):
                a, b = caps[k - 1]["bottom"], caps[k]["bottom"]
                if k % columns_of_caps:
                    canvas.rect("m3", a[2] - 0.5, a[1] + 2.0, b[0] + 0.5, a[3] - 2.0)
                else:
                    first = caps[k - columns_of_caps]["bottom"]
                    canvas.rect("m3", first[0] + 2.0, first[3] - 0.5, first[2] - 2.0, b[1] + 0.5)
            # Join each row of landings to the run
            reach = 0.0
            for first in range(0, units, columns_of_caps):
                row = [cap["landing"] for cap in caps[first:first + columns_of_caps]]
                joined = (row[0][0], row[0][1], row[-1][2], row[0][3])
                canvas.rect("m5", *joined)
                reach = max(reach, bridge(canvas, joined, run))
            # One side of the loop: run stub, via4 of the units, plate strap, then the stripe spread over the fingers
            tally.wire(f"bank{bit}", "m5", reach + BANK_UNIT_CAP / 2, BANK_UNIT_CAP - 0.4)
            tally.cuts(f"bank{bit}", "via4", sum(cap["via4"] for cap in caps))
            tally.wire(f"bank{bit}", "m3", cap_x - width / 2 - 2.0, strap[3] - strap[1])
            tally.wire(f"bank{bit}", "m2m3", width / 3, stripe_box[1] - stripe_box[0])
            tally.feed(f"bank{bit}", cap_y)
            height = max(height, rows_of_caps * pitch + 4.0)

            # Pull resistor from the bottom plate to the driver's return
            # Fold it in three segments. In one column the return riser would run through the plate head's via stack.
            res = resistor(canvas, cap_x + columns_of_caps * pitch + 1.0, y + 2.8, BANK_PULL_R["w"], BANK_PULL_R["l"], segment=3.0)
            plate_head, return_head = res["a"], res["b"]
            hx, hy = centre(plate_head)
            canvas.via("m1", "m3", plate_head[0] - 0.3, plate_head[1], plate_head[2] + 0.3, plate_head[3])
            last = caps[min(columns_of_caps, units) - 1]["bottom"]
            canvas.rect("m3", last[2] - 0.5, hy - 0.5, plate_head[2] + 0.3, hy + 0.5)
            lx, ly = centre(return_head)
            vline(canvas, "m2", lx, y + 1.05, ly + 0.3, 0.5)
            canvas.cuts("via1", lx - 0.075, ly - 0.16, lx + 0.075, ly + 0.16)
            pad(canvas, "m2", "m3", lx, y + 1.3, 0.5)
            height = max(height, res["box"][3] - y + 1.0)
        track(f"n{bit}", y + 1.3, cap_x + columns_of_caps * pitch + 3.2)
        y += height + 2.0

    # NMOS pair
    nf = round(NMOS_PAIR["w"] / NMOS_PAIR["finger_w"])
    columns, gates = pair_row(nf, "vss", "tp", "tn")
    fw = NMOS_PAIR["finger_w"]
    width = (len(gates)) * 0.51 + 0.36
    gates = [{"A": "tn", "B": "tp", "dummy": "vss"}[g] for g in gates]
    pair = mos(c, -width / 2, y + 2.0, fw, 0.15, columns, gates, "n", lvt=True, top=["tn"], bottom=["tp"], dummy_bulk="vss")
    ring = ring_around(c, pair, "p")
    axis_rings.append(ring)
    py0 = y + 2.0
    # Keep the source stripe between the drain stripes, so tp and tn never run side by side
    stripes = {"tp": (0.3, 2.5), "vss": (2.9, 4.1), "tn": (4.5, 6.7)}
    for net, (a, b) in stripes.items():
        extend = {"vss": (1.0, 1.0), "tp": (4.5, 0), "tn": (0, 4.5)}[net]
        stripe(c, pair, net, py0 + a, py0 + b, extend=extend)
        if net != "vss":
            c.via("m2", "m4", -width / 2, py0 + a, width / 2, py0 + b)
            for layer in ("m3", "m4"):
                c.rect(layer, -width / 2 - extend[0], py0 + a, width / 2 + extend[1], py0 + b)
            tally.wire("nmos pair", "m2m4", width / 3 + 4.5, b - a)
    tally.feed("nmos pair", py0)
    for sx in (ring[0], ring[2] - 0.34):
        c.cuts("via1", sx + 0.085, py0 + 3.0, sx + 0.255, py0 + 4.0)
    stacks = []
    for net, sign, bar in (("tp", -1, pair["bars"]["tp"]), ("tn", 1, pair["bars"]["tn"])):
        c.rect("m2", bar[0], bar[1], bar[2], bar[3])
        c.cuts("via1", bar[0] + 0.085, bar[1] + 0.07, bar[2] - 0.085, bar[3] - 0.07)
        x_stack = sign * (width / 2 + 3.5)
        if sign < 0:
            c.rect("m2", x_stack - 1.0, bar[1], bar[0], bar[3])
        else:
            c.rect("m2", bar[2], bar[1], x_stack + 1.0, bar[3])
        a, b = stripes[net]
        c.rect("m2", x_stack - 1.0, min(bar[1], py0 + a), x_stack + 1.0, max(bar[3], py0 + b))
        low, high = (bar[1] - 1.5, py0 + b) if sign < 0 else (py0 + a, bar[3] + 1.5)
        stack = c.via("m2", "m5", min(x_stack - 1.6, x_stack + sign * 4.0), low, max(x_stack + 1.6, x_stack + sign * 4.0), high)
        tally.cuts("nmos pair", "via4", stack["via4"])
        stacks.append((low, high))

    # Join both stacks to their runs with mirrored met5 stubs
    stub_x = width / 2 + 3.5 + 4.0
    stub_low, stub_high = min(low for low, _ in stacks), max(high for _, high in stacks)
    for canvas, side in sides:
        canvas.rect("m5", stub_x - 1.0, stub_low, run[0] + 1.0, stub_high)
    tally.wire("nmos pair", "m5", 2 * max(run[0] - stub_x, 0.0), stub_high - stub_low)
    y = ring[3] + 2.0

    # Varactor halves in one well on vdd, sources and drains on vsd, with the
    # tuning resistor between them on the axis
    yv = y
    lanes = {"vtune": yv, "fs": yv + 0.95, "vdd": yv + 1.9, "vss": yv + 2.85}
    tune = resistor(c, -TUNING_R["w"] / 2, yv + 3.8, TUNING_R["w"], TUNING_R["l"])
    fingers = round(VARACTOR_CELLS * VARACTOR_FINGERS * VARACTOR_FINGER_W / (VARACTOR_ROWS * VARACTOR_DRAWN_FINGER_W))
    row_w = fingers * 0.51 + 0.36
    vx0 = 3.2
    ring_bottom = tune["box"][3] + 1.8
    rows_y = [ring_bottom + 1.36 + i * (VARACTOR_DRAWN_FINGER_W + 1.5) for i in range(VARACTOR_ROWS)]
    far = {}
    for canvas, side in sides:
        vg = "vg" + side
        varactor_rows = []
        for i, ry in enumerate(rows_y):
            where = {"bottom": [vg]} if i % 2 == 0 else {"top": [vg]}
            row = mos(canvas, vx0, ry, VARACTOR_DRAWN_FINGER_W, 0.15, ["vsd"] * (fingers + 1), [vg] * fingers, "p", **where)
            varactor_rows.append(row)
        box = (vx0, rows_y[0], vx0 + row_w, rows_y[-1] + VARACTOR_DRAWN_FINGER_W)
        vring = ring_around(canvas, {"box": box}, "n")
        for row, ry in zip(varactor_rows, rows_y):
            stripe(canvas, row, "vsd", ry + 1.5, ry + VARACTOR_DRAWN_FINGER_W - 1.5, extend=(vx0, 1.0))
            canvas.via("m2", "m3", 0.0, ry + 1.5, vx0 + row_w + 1.0, ry + VARACTOR_DRAWN_FINGER_W - 1.5)
        # Well ring to the vdd lane
        drop(canvas, vring[0] + 0.5, lanes["vdd"], vring[1] + 0.17)
        xg = vring[2] + 1.2
        bars = [row["bars"][vg] for row in varactor_rows]
        # Widen the gate straps away from the rows, in met2 and met3
        band_w = 2.0
        for i, bar in enumerate(bars):
            canvas.cuts("via1", bar[0] + 0.085, bar[1] + 0.07, bar[2] - 0.085, bar[3] - 0.07)
            low, high = (bar[1] - band_w, bar[3]) if i % 2 == 0 else (bar[1], bar[3] + band_w)
            canvas.via("m2", "m3", bar[0], low, xg - 0.3, high)
        canvas.via("m2", "m3", xg - 0.3, bars[0][1] - band_w, xg + 0.3, bars[-1][3] + band_w)
        gy = (bars[0][3] + bars[-1][1]) / 2
        canvas.label("m2", vg, xg, gy)

        # Coupling capacitor and the gate's settle parts
        cx0 = xg + 3.0
        couple = tank_cap(canvas, cx0, yv + 4.5, VARACTOR_COUPLING_CAP, VARACTOR_COUPLING_CAP, run)
        canvas.rect("m3", xg - 0.3, gy - 1.25, cx0, gy + 1.25)
        landing = couple["landing"]
        reach = bridge(canvas, landing, run)
        tally.wire("varactors", "m5", reach + (landing[2] - landing[0]) / 3, landing[3] - landing[1])
        tally.cuts("varactors", "via4", couple["via4"])
        tally.wire("varactors", "m3", cx0 - xg, 2.5)
        tally.wire("varactors", "m2m3", row_w / 3, (bars[0][3] - bars[0][1] + band_w) * VARACTOR_ROWS)
        tally.wire("varactors", "m2m3", row_w / 3 + vx0, (VARACTOR_DRAWN_FINGER_W - 3.0) * VARACTOR_ROWS)
        tally.feed("varactors", yv + 4.5)
        outline = settle(canvas, cx0 + VARACTOR_COUPLING_CAP + 2.5, yv + 5.0, couple["bottom"], lanes,
                         VARACTOR_GATE_R, VARACTOR_BIAS_R, TAP_CAP)
        far[side] = outline[2]
        top_v = max(vring[3], couple["bottom"][3], outline[3])
    c.rect("nwell", -vring[2] - 0.2, vring[1] - 0.2, vring[2] + 0.2, vring[3] + 0.2)

    # Tuning resistor: vsd up the axis through every row's stripe, vtune to its lane
    head = tune["b"]
    c.rect("m1", -0.5, head[1], 0.5, rows_y[-1] + VARACTOR_DRAWN_FINGER_W - 1.5)
    for ry in rows_y:
        c.cuts("via1", -0.4, ry + 1.6, 0.4, ry + VARACTOR_DRAWN_FINGER_W - 1.6)
    hx, hy = centre(tune["a"])
    vline(c, "m2", hx, lanes["vtune"] - 0.25, hy + 0.3, 1.0)
    c.cuts("via1", hx - 0.3, hy - 0.16, hx + 0.3, hy + 0.16)
    pad(c, "m2", "m3", hx, lanes["vtune"], 0.5)
    track("vtune", lanes["vtune"], hx + 0.25)
    for net in ("fs", "vss"):
        track(net, lanes[net], far["n"])
    track("vdd", lanes["vdd"], vring[0] + 0.75)
    y = top_v + 3.0

    # PMOS pair in its own well on top, gates on the coupling capacitors
    yp = y
    lanes = {"vbp": yp + 1.3, "top": yp + 2.5}
    nf = round(PMOS_PAIR["w"] / PMOS_PAIR["finger_w"])
    columns, gates = pair_row(nf, "top", "tp", "tn")
    fw = PMOS_PAIR["finger_w"]
    width = len(gates) * 0.51 + 0.36
    gates = [{"A": "gp1", "B": "gp2", "dummy": "top"}[g] for g in gates]
    py0 = yp + 7.0
    ppair = mos(c, -width / 2, py0, fw, 0.15, columns, gates, "p", top=["gp1"], bottom=["gp2"], dummy_bulk="top")
    ring = ring_around(c, ppair, "n")
    c.rect("nwell", ring[0] - 0.2, ring[1] - 0.2, ring[2] + 0.2, ring[3] + 0.2)
    stripes = {"tp": (0.3, 1.7), "top": (2.1, 2.9), "tn": (3.3, 4.7)}
    for net, (a, b) in stripes.items():
        extend = {"top": (1.0, 1.0), "tp": (4.5, 0), "tn": (0, 4.5)}[net]
        stripe(c, ppair, net, py0 + a, py0 + b, extend=extend)
        # The 5 um fingers leave narrow drain stripes, so they are strapped up to met4
        if net != "top":
            c.via("m2", "m4", -width / 2, py0 + a, width / 2, py0 + b)
            c.rect("m3", -width / 2 - extend[0], py0 + a, width / 2 + extend[1], py0 + b)
            c.rect("m4", -width / 2 - extend[0], py0 + a, width / 2 + extend[1], py0 + b)
            tally.wire("pmos pair", "m2m4", width / 3 + 4.5, b - a)
    tally.feed("pmos pair", py0)
    for sx in (ring[0], ring[2] - 0.34):
        c.cuts("via1", sx + 0.085, py0 + 2.2, sx + 0.255, py0 + 2.8)
    for net, sign in (("tp", -1), ("tn", 1)):
        a, b = stripes[net]
        x_stack = sign * (width / 2 + 4.0)
        low, high = (py0, py0 + 6.6) if sign < 0 else (py0 - 1.6, py0 + 5.0)
        stack = c.via("m2", "m5", x_stack - 1.6, low, x_stack + 1.6, high)
        tally.cuts("pmos pair", "via4", stack["via4"])
        reach = bridge(c if sign > 0 else Mirror(c), (abs(x_stack) - 1.6, low, abs(x_stack) + 1.6, high), run)
        tally.wire("pmos pair", "m5", reach, high - low)

    # Common node to its lane
    tx = -width / 2 + 2.0
    vline(c, "m2", tx, lanes["top"] - 0.25, ring[1] + 0.34, 0.5)
    c.cuts("via1", tx - 0.16, ring[1] + 0.095, tx + 0.16, ring[1] + 0.245)
    pad(c, "m2", "m3", tx, lanes["top"], 0.5)
    track("top", lanes["top"], tx + 0.25)
    c.label("m2", "top", tx, lanes["top"] + 1.5)

    # Gate coupling and bias, gp1 on the tn side and gp2 on the tp side
    xg = width / 2 + 6.5
    for canvas, side in sides:
        gate = "gp1" if side == "n" else "gp2"
        bar = ppair["bars"][gate]
        c.cuts("via1", bar[0] + 0.085, bar[1] + 0.07, bar[2] - 0.085, bar[3] - 0.07)
        if side == "n":
            c.rect("m2", bar[0], bar[1], xg + 0.3, bar[3])
        else:
            c.rect("m2", -xg - 0.3, bar[1], bar[2], bar[3])
        gy = (bar[1] + bar[3]) / 2
        canvas.via("m2", "m3", xg - 0.3, gy - 0.4, xg + 0.3, gy + 0.4)
        canvas.label("m2", gate, xg, gy)
        cx0 = xg + 3.0
        couple = tank_cap(canvas, cx0, yp + 5.6, COUPLING_CAP, COUPLING_CAP, run)
        bridge(canvas, couple["landing"], run)
        canvas.rect("m3", xg - 0.3, gy - 0.4, cx0, gy + 0.4)

        # Bias resistor beside the plate, gate at its top head and vbp at the bottom
        bias = resistor(canvas, cx0 + COUPLING_CAP + 2.5, yp + 6.0, GATE_BIAS_R["w"], GATE_BIAS_R["l"])
        head = bias["b"]
        hy = centre(head)[1]
        canvas.via("m1", "m3", head[0] - 0.3, head[1], head[2] + 0.3, head[3])
        plate = couple["bottom"]
        canvas.rect("m3", plate[2] - 0.5, hy - 0.5, head[2] + 0.3, hy + 0.5)
        bx, by = centre(bias["a"])
        vline(canvas, "m2", bx, lanes["vbp"] - 0.25, by + 0.3, 0.5)
        canvas.cuts("via1", bx - 0.075, by - 0.16, bx + 0.075, by + 0.16)
        pad(canvas, "m2", "m3", bx, lanes["vbp"], 0.5)
        far[side] = bx + 0.25
        top_p = max(ring[3], plate[3], bias["box"][3])
    track("vbp", lanes["vbp"], far["n"])
    y = top_p + 2.0

    # Tie the vss rings on the axis in met1
    for lower, upper in zip(axis_rings, axis_rings[1:]):
        c.rect("m1", -1.2, lower[3] - 0.34, -0.2, upper[1] + 0.34)

    # Bus lines on the left edge
    for net in nets_on_bus:
        ys = [ty for name, ty in taps if name == net]
        if ys:
            vline(c, "m4", bus[net], min(ys) - 0.4, max(ys) + 0.4, 0.8)
    for net in ("fs", "vbp", "vtune"):
        ys = [ty for name, ty in taps if name == net]
        c.label("m4", net, bus[net], max(ys))

    # Tank runs up to the ports on the top edge
    tally.runs(y + 3.0, run[1] - run[0])
    for canvas, side in sides:
        canvas.rect("m5", run[0], run_bottom, run[1], y + 3.0)
        canvas.label("m5", "t" + side, (run[0] + run[1]) / 2, y + 2.0)
    return lib, cell


def main():
    parser = argparse.ArgumentParser(description="Draw okalo_core")
    parser.add_argument("--plot", action="store_true", help="also write the PNG plot")
    args = parser.parse_args()
    tally = Tally()
    lib, cell = build(tally)
    out = ROOT / "build" / "layout"
    out.mkdir(parents=True, exist_ok=True)
    lib.write_gds(out / "okalo_core.gds")
    x0, y0 = cell.bounding_box()[0]
    x1, y1 = cell.bounding_box()[1]
    print(f"okalo_core: {x1 - x0:.1f} x {y1 - y0:.1f} um, area {(x1 - x0) * (y1 - y0) / 1e6:.4f} mm2 (budget 0.15)")

    # Report the tank branches' series resistance against the budget
    worst = max(tally.branches.values()) if tally.branches else 0.0
    for branch, ohms in sorted(tally.branches.items()):
        print(f"tank loop via {branch}: {ohms:.3f} Ohm")
    print(f"tank loop series resistance: {worst:.3f} Ohm (budget 1.0)")

    if args.plot:
        plot(out / "okalo_core.gds", ROOT / "doc" / "okalo_core_layout.png")


def plot(gds, png):
    """Render the cell with KLayout's own layer colours."""
    import subprocess
    import os
    script = f"""
import klayout.lay as lay
view = lay.LayoutView()
view.load_layout({str(gds)!r}, 0)
view.load_layer_props({str(pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp")!r})
view.max_hier()
view.zoom_fit()
view.save_image({str(png)!r}, 900, 600)
"""
    subprocess.run([os.environ.get("PYTHON_EXE", "python3"), "-c", script], check=True)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
