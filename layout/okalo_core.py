"""OKALO oscillator core layout"""

import argparse
import math
import pathlib

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Device sizes from netlist/okalo_core.spice
NMOS_PAIR = dict(w=168, l=0.15, finger_w=7)
PMOS_PAIR = dict(w=240, l=0.15, finger_w=5)
TAIL = dict(w=864, l=0.5, finger_w=8)
BANK_SWITCH_W = [120, 240, 480]
BANK_SWITCH_FINGER_W = 4
BANK_UNIT_CAP = 9.9
BANK_PULL_R = dict(w=0.35, l=26)
VARACTOR_CELLS = 18
VARACTOR_FINGERS = 40
VARACTOR_FINGER_W = 1
COUPLING_CAP = 37
VARACTOR_COUPLING_CAP = 35.2
FIXED_CAP = 7
TOP_CAP = 44
FILTER_CAP = 55
SETTLE_CAP = 16
TAP_CAP = 22
GATE_BIAS_R = dict(w=0.69, l=82)
SETTLE_R = dict(w=0.35, l=15)
VARACTOR_GATE_R = dict(w=0.35, l=10)
VARACTOR_BIAS_R = dict(w=0.35, l=1200)
FILTER_R = dict(w=0.35, l=228)
TUNING_R = dict(w=2.85, l=5)
SWITCH_W = 8
SWITCH_DUMMY_W = 4
SMALL_N_W = 1
SMALL_P_W = 1
DRIVER_P2_W = 2
INVERTER_N_W = 0.42

# Serpentine segment length and the widest MIM side the deck accepts
SEGMENT_MAX = 40
MIM_SIDE_MAX = 40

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
CUT_R = {"mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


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
        start_x = (x0 + x1) / 2 - ((nx - 1) * pitch + size) / 2
        start_y = (y0 + y1) / 2 - ((ny - 1) * pitch + size) / 2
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
    for box in sides:
        bx0, by0, bx1, by1 = box
        canvas.rect("tap", *box)
        canvas.rect(implant, bx0 - 0.125, by0 - 0.125, bx1 + 0.125, by1 + 0.125)
        canvas.rect("li", *box)
        canvas.rect("m1", *box)
        inner = (bx0 + 0.12, by0 + 0.12, bx1 - 0.12, by1 - 0.12)
        licon_grid(canvas, *inner)
        canvas.cuts("mcon", bx0 + 0.06, by0 + 0.06, bx1 - 0.06, by1 - 0.06)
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


def resistor(canvas, x0, y0, w, l, segment=SEGMENT_MAX):
    """A res_high_po of width w and total body length l, as vertical segments in series.

    Returns the met1 heads of both ends and the outline.
    """
    count = max(1, math.ceil(l / segment - 1e-9))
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
