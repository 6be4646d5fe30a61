import itertools
import os
import sys

import klayout.db as db

LAYERS = {
    "tap": (65, 44), "psdm": (94, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "boundary": (235, 4),
    "diff": (65, 20), "nwell": (64, 20), "poly": (66, 20), "nsdm": (93, 44), "lvtn": (125, 44), "npc": (95, 20),
    "hvtp": (78, 44),
}
PIN_LAYERS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}

# cut size, cut space, enclosure below, enclosure above
CUTS = {
    "mcon": (0.17, 0.19, 0.0, 0.06),
    "via1": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.2, 0.2, 0.085, 0.085),
    "via3": (0.2, 0.2, 0.09, 0.065),
    "via4": (0.8, 0.8, 0.19, 0.31),
}
STACK = ["li", "met1", "met2", "met3", "met4", "met5"]
CUT_ABOVE = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3", "met4": "via4"}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def dbu(value):
    return int(round(value * 1000))


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(
        db.Box(dbu(min(x0, x1)), dbu(min(y0, y1)), dbu(max(x0, x1)), dbu(max(y0, y1))))


def cut_array(cell, cut, x0, y0, x1, y1, enclosure=None, space=None):
    size, least_space, below, above = CUTS[cut]
    margin = max(below, above) if enclosure is None else enclosure
    space = least_space if space is None else space
    pitch = size + space
    count_x = max(1, int((x1 - x0 - 2 * margin + space) / pitch + 1e-6))
    count_y = max(1, int((y1 - y0 - 2 * margin + space) / pitch + 1e-6))
    start_x = snap((x0 + x1 - count_x * pitch + space) / 2)
    start_y = snap((y0 + y1 - count_y * pitch + space) / 2)
    for i in range(count_x):
        for j in range(count_y):
            x = start_x + i * pitch
            y = start_y + j * pitch
            box(cell, cut, x, y, x + size, y + size)


def via_stack(cell, bottom, top, x0, y0, x1, y1):
    levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
    for metal in levels:
        box(cell, metal, x0, y0, x1, y1)
    for metal in levels[:-1]:
        cut_array(cell, CUT_ABOVE[metal], x0, y0, x1, y1)


def pin(cell, metal, name, x0, y0, x1, y1):
    layer = cell.layout().layer(*PIN_LAYERS[metal])
    cell.shapes(layer).insert(db.Box(dbu(x0), dbu(y0), dbu(x1), dbu(y1)))
    cell.shapes(layer).insert(db.Text(name, db.Trans(dbu((x0 + x1) / 2), dbu((y0 + y1) / 2))))


def substrate_tap(cell, x0, y0, length):
    # one row of licons on a p tap, brought up to met1
    box(cell, "tap", x0, y0, x0 + length, y0 + 0.41)
    box(cell, "psdm", x0 - 0.125, y0 - 0.125, x0 + length + 0.125, y0 + 0.535)
    box(cell, "li", x0 + 0.12, y0 + 0.05, x0 + length - 0.12, y0 + 0.36)
    count = int((length - 0.4) / 0.48) + 1
    for k in range(count):
        x = x0 + 0.2 + k * 0.48
        box(cell, "licon", x, y0 + 0.12, x + 0.17, y0 + 0.29)
        box(cell, "mcon", x, y0 + 0.12, x + 0.17, y0 + 0.29)
    box(cell, "met1", x0 + 0.14, y0 + 0.06, x0 + length - 0.14, y0 + 0.35)


def mim_unit(cell, x, y, side, margin, bar=None, cuts=None):
    # capm corner at (x, y), top plate up to a met4 patch over the unit, or to a met4 bar (a box from
    # the corner) with its via3 in the band cuts. Magic counts met4 over the bottom plate as wiring
    # capacitance beside the device, so a bar keeps that small. It also refuses via3 on capm under a
    # via4, so the band keeps clear of them.
    box(cell, "capm", x, y, x + side, y + side)
    box(cell, "met3", x - margin, y - margin, x + side + margin, y + side + margin)
    if bar is None:
        box(cell, "met4", x - margin, y - margin, x + side + margin, y + side + margin)
        cut_array(cell, "via3", x, y, x + side, y + side, enclosure=0.3, space=1.2)
    else:
        x0, y0, x1, y1 = x + bar[0], y + bar[1], x + bar[2], y + bar[3]
        box(cell, "met4", x0, y0, x1, y1)
        cut_array(cell, "via3", x0, y + cuts[0], x1, y + cuts[1], enclosure=0.1, space=0.355)


# capacitor pairs

UNIT = 7.755          # 2 fF/um2 at (w + 0.15)^2 gives 125 fF, four units a capacitor
MARGIN = 0.45         # bottom plate beyond capm, room for via2 or via3 on the plate
GAP = 2.0             # plate to plate, room for a met4 line on VSS
PITCH = UNIT + 2 * MARGIN + GAP
COLUMNS, ROWS = 8, 4

# lower half of the array with row 0 at the bottom. the upper half is its mirror with cs and cf exchanged,
# and the right half mirrors the left with p and n exchanged. pair a holds columns 0, 3, 4 and 7 and pair b
# the others, so every summing node has as many p as n neighbours of the other pair
LOWER_ROWS = [
    ["CsAp", "CsBp", "CfBn", "CfAp", "CfAn", "CfBp", "CsBn", "CsAn"],
    ["CsAn", "CsBn", "CfBp", "CfAn", "CfAp", "CfBn", "CsBp", "CsAp"],
]
TOP_NET = {"Ap": "TAP", "An": "TAN", "Bp": "TBP", "Bn": "TBN"}
TOP_BUS = {"TAP": ("above", 0), "TBP": ("above", 1), "TAN": ("below", 0), "TBN": ("below", 1)}
BOTTOM_TRUNK_ORDER = {"p": ["BSAP", "BFAP", "BSBP", "BFBP"], "n": ["BSAN", "BFAN", "BSBN", "BFBN"]}


def swap_kind(name):
    return ("Cf" if name.startswith("Cs") else "Cs") + name[2:]


def placement():
    rows = [list(row) for row in LOWER_ROWS]
    rows += [[swap_kind(name) for name in row] for row in reversed(LOWER_ROWS)]
    return rows


def bottom_net(name):
    return "B" + name[1].upper() + name[2:].upper()


def top_net(name):
    return TOP_NET[name[2:]]


def draw_cap_pairs(layout):
    cell = layout.create_cell("cap_pairs")
    rows = placement()
    width = (COLUMNS + 1) * PITCH + UNIT
    height = (ROWS + 1) * PITCH + UNIT

    def origin(column, row):
        return (column + 1) * PITCH, (row + 1) * PITCH

    # dummy ring, both plates on VSS through via3 on the plate margin
    for i in range(COLUMNS + 2):
        for j in range(ROWS + 2):
            if 0 < i < COLUMNS + 1 and 0 < j < ROWS + 1:
                continue
            x, y = i * PITCH, j * PITCH
            if i in (0, COLUMNS + 1):
                mim_unit(cell, x, y, UNIT, MARGIN)
                for k in range(int(UNIT / 0.8)):
                    x0 = x + 0.3 + k * 0.8
                    box(cell, "via3", x0, y - 0.365, x0 + 0.2, y - 0.165)
                    box(cell, "via3", x0, y + UNIT + 0.165, x0 + 0.2, y + UNIT + 0.365)
                continue

            # the summing-node strips cross the top and bottom dummies, so these keep met4 to one edge,
            # tied to the shield line beside it, and no met4 on VSS lies under a strip. the edge is the
            # left one below the array and the right one above, which keeps the mirror through the centre
            if j == 0:
                mim_unit(cell, x, y, UNIT, MARGIN, bar=(0.08, 0.3, 0.42, UNIT - 0.3), cuts=(0.3, UNIT - 0.3))
                box(cell, "met4", x - 1.0, y + 0.3, x + 0.42, y + UNIT - 0.3)
                via_x = x - 0.365
            else:
                mim_unit(cell, x, y, UNIT, MARGIN, bar=(UNIT - 0.42, 0.3, UNIT - 0.08, UNIT - 0.3),
                         cuts=(0.3, UNIT - 0.3))
                box(cell, "met4", x + UNIT - 0.42, y + 0.3, x + UNIT + 1.0, y + UNIT - 0.3)
                via_x = x + UNIT + 0.165
            for k in range(int((UNIT - 0.6) / 0.8)):
                y0 = y + 0.5 + k * 0.8
                box(cell, "via3", via_x, y0, via_x + 0.2, y0 + 0.2)

    # met4 on VSS: the dummy columns, a narrow frame along the outer edge, and a line in every column gap
    # of the top and bottom rows. the lines stop there, because along the array they only added load
    # to the summing-node strips
    low, high = -MARGIN, UNIT + MARGIN
    for y0 in (low, height + MARGIN - 0.4):
        box(cell, "met4", low, y0, width + MARGIN, y0 + 0.4)
    for i in (0, COLUMNS + 1):
        box(cell, "met4", i * PITCH + low, low, i * PITCH + high, height + MARGIN)
    for i in range(COLUMNS + 1):
        x = i * PITCH + UNIT + MARGIN + 0.5
        box(cell, "met4", x, low, x + GAP - 1.0, high)
        box(cell, "met4", x, height - high, x + GAP - 1.0, height + MARGIN)

    # bottom plates: a met2 track a unit under its own row, to a met1 trunk at the side
    slot_pitch, slot_width = 0.95, 0.4
    trunk_x = {}
    for side, sign in (("p", 1), ("n", -1)):
        for k, net in enumerate(BOTTOM_TRUNK_ORDER[side]):
            if sign > 0:
                trunk_x[net] = width + MARGIN + 2.0 + k * 1.2
            else:
                trunk_x[net] = -MARGIN - 2.0 - k * 1.2 - 0.5
    trunk_span = {}
    for row in range(ROWS):
        for column, name in enumerate(rows[row]):
            net = bottom_net(name)
            x, y = origin(column, row)
            lower = row < ROWS // 2
            track_y = y + 0.1 + column * slot_pitch
            if not lower:
                track_y = y + UNIT - 0.1 - column * slot_pitch - slot_width
            if name[3] == "p":
                via_x = x + UNIT + 0.15
                end = trunk_x[net] + 0.5
                box(cell, "met2", via_x - 0.085, track_y, end, track_y + slot_width)
            else:
                via_x = x - 0.35
                end = trunk_x[net]
                box(cell, "met2", end, track_y, via_x + 0.285, track_y + slot_width)
            box(cell, "via2", via_x, track_y + 0.1, via_x + 0.2, track_y + 0.3)
            box(cell, "via1", trunk_x[net] + 0.175, track_y + 0.125, trunk_x[net] + 0.325, track_y + 0.275)
            span = trunk_span.setdefault(net, [track_y, track_y])
            span[0] = min(span[0], track_y)
            span[1] = max(span[1], track_y)
    for net, (y0, y1) in trunk_span.items():
        box(cell, "met1", trunk_x[net], y0 - 0.1, trunk_x[net] + 0.5, y1 + slot_width + 0.1)
        pin(cell, "met1", net, trunk_x[net], y0 - 0.1, trunk_x[net] + 0.5, y0 + 1.0)

    # top plates: two met5 strips over every column, one for each summing node there. the p nodes run up
    # to buses above the array and the n nodes are their mirror through the centre, down to buses below,
    # so TAP and TAN see the same wiring
    strip_offsets = [(0.6, 2.2), (5.555, 7.155)]
    strip_start = PITCH - MARGIN - 2.0
    strip_end = height + MARGIN + 3.0
    bus_y = [strip_end + 1.6 + 6.0 * k for k in range(2)]

    def vertical(net, y0, y1):
        if TOP_BUS[net][0] == "above":
            return y0, y1
        return height - y1, height - y0

    bus_span = {}
    for column in range(COLUMNS):
        x, _ = origin(column, 0)
        first = top_net(rows[0][column])
        second = top_net(rows[1][column])
        left_first = column < COLUMNS // 2
        nets = [first, second] if left_first else [second, first]
        for (x0, x1), net in zip(strip_offsets, nets):
            x0, x1 = x + x0, x + x1
            level = TOP_BUS[net][1]
            if level == 0:
                y0, y1 = vertical(net, strip_start, bus_y[0] + 2.0)
                box(cell, "met5", x0, y0, x1, y1)
            else:
                y0, y1 = vertical(net, strip_start, strip_end)
                box(cell, "met5", x0, y0, x1, y1)
                y0, y1 = vertical(net, strip_end - 2.0, bus_y[level] + 2.0)
                box(cell, "met4", x0, y0, x1, y1)
                for y0, y1 in (vertical(net, strip_end - 2.0, strip_end),
                               vertical(net, bus_y[level], bus_y[level] + 2.0)):
                    cut_array(cell, "via4", x0, y0, x1, y1)
            span = bus_span.setdefault(net, [x0, x1])
            span[0] = min(span[0], x0)
            span[1] = max(span[1], x1)
            for row in range(ROWS):
                if top_net(rows[row][column]) == net:
                    _, y = origin(column, row)
                    mim_unit(cell, x, y, UNIT, MARGIN, bar=(x0 - x, 1.885, x1 - x, 5.87), cuts=(3.3, 4.455))
                    for y0 in (y + 2.075, y + 4.88):
                        box(cell, "via4", (x0 + x1) / 2 - 0.4, y0, (x0 + x1) / 2 + 0.4, y0 + 0.8)
    for net, (x0, x1) in bus_span.items():
        y0, y1 = vertical(net, bus_y[TOP_BUS[net][1]], bus_y[TOP_BUS[net][1]] + 2.0)
        box(cell, "met5", x0, y0, x1, y1)
        pin(cell, "met5", net, x0, y0, x0 + 2.0, y1)

    # ground: the met4 frame down to a substrate tap at two opposite corners
    for flip in (False, True):
        x0, y0, x1, y1 = 1.0, -8.0, 7.0, -MARGIN
        if flip:
            x0, y0, x1, y1 = width - x1, height - y1, width - x0, height - y0
        box(cell, "met4", x0, y0, x1, y1)
        stack = (y0, y0 + 3.0) if not flip else (y1 - 3.0, y1)
        via_stack(cell, "met1", "met4", x0, stack[0], x1, stack[1])
        tap_y = y0 - 0.9 if not flip else y1 + 0.49
        substrate_tap(cell, x0, tap_y, x1 - x0)
        box(cell, "met1", x0 + 0.14, min(tap_y, stack[0]), x1 - 0.14, max(tap_y + 0.41, stack[1]))
    pin(cell, "met4", "VSS", 1.0, -4.0, 7.0, -2.0)
    return cell


# residue amplifier

# all sizes in nm
SD = 300            # contacted diffusion between gates
SD_END = 290        # diffusion beyond the outer gate
ENDCAP = 150
BAR_H = 350
STRAP_H = 300
STRAP_PITCH = 440
DROP_W = 340
TRACK_W = 400
TAP = "tap"
TAP_W = 410
TAP_GAP = 400


def nm(value, grid=5):
    return int(round(value / grid)) * grid


class Canvas:
    """integer nm drawing on top of box(); net names are kept for reading the code only"""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((nm(x0), nm(x1)))
        y0, y1 = sorted((nm(y0), nm(y1)))
        box(self.cell, layer, x0 / 1000, y0 / 1000, x1 / 1000, y1 / 1000)
        return db.Box(x0, y0, x1, y1)

    def pin(self, layer, area, text):
        pin(self.cell, layer, text, area.left / 1000, area.bottom / 1000, area.right / 1000, area.top / 1000)


def cuts(x0, x1, size, space, margin):
    """centres of a row of cuts inside [x0, x1] keeping margin at both ends"""
    span = x1 - x0 - 2 * margin
    if span < size:
        return []
    count = int((span - size) // (size + space)) + 1
    used = count * size + (count - 1) * space
    start = x0 + margin + (span - used) / 2 + size / 2
    return [nm(start + i * (size + space)) for i in range(count)]


def via1(canvas, x, y, net=None):
    canvas.rect("via1", x - 75, y - 75, x + 75, y + 75)


def via2(canvas, x, y, net):
    canvas.rect("via2", x - 100, y - 100, x + 100, y + 100)


def via3(canvas, x, y, net):
    canvas.rect("via3", x - 100, y - 100, x + 100, y + 100)


class Pin:
    def __init__(self, net, layer, box, owner):
        self.net = net
        self.layer = layer
        self.box = box
        self.owner = owner

    def __repr__(self):
        return f"Pin({self.net}, {self.layer}, {self.box}, {self.owner})"


class Mos:
    """a row of gate fingers on one or more diffusion islands

    islands: list of (gap_before, columns, gates) with an optional gate length, for the island or a list
    for its fingers;
    columns are the source/drain nets left to right, gates one net per finger, or None for a dummy
    whose gate is tied to its own diffusion. an island whose gates are TAP is a well or substrate tap
    with the one net of its columns
    bars: gate net -> 'top' or 'bottom'; pads: gate net -> 'left' or 'right'
    straps: source/drain net -> (side, level), or ('inner', height) for a strap across the fingers at that
    height above the diffusion's bottom edge, which joins the net's own columns only
    ties: gate nets whose bar is also tied to the strap of the same net beside it, at every column that
    leaves the bar's side free
    """

    def __init__(self, name, kind, w, l, islands, bars, straps, pads=None, overhang=0, ties=()):
        self.overhang = overhang
        self.ties = ties
        self.name = name
        self.kind = kind
        self.w = w
        self.l = l
        self.islands = islands
        self.bars = bars
        self.straps = straps
        self.pads = pads or {}
        self.layout_x()

    def layout_x(self):
        x = 0
        self.diffs = []
        self.fingers = []
        self.columns = []
        for island in self.islands:
            gap, columns, gates = island[:3]
            length = island[3] if len(island) > 3 else self.l
            x += gap
            left = x
            if gates == TAP:
                self.columns.append((left + TAP_W // 2, columns[0], len(self.diffs)))
                self.diffs.append((left, left + TAP_W, True))
                x = left + TAP_W
                continue
            assert len(columns) == len(gates) + 1, self.name
            lengths = length if isinstance(length, list) else [length] * len(gates)
            self.columns.append((left + SD_END // 2, columns[0], len(self.diffs)))
            poly = left + SD_END
            for i, gate in enumerate(gates):
                self.fingers.append((poly, gate, len(self.diffs), lengths[i]))
                poly += lengths[i]
                last = i == len(gates) - 1
                self.columns.append((poly + (SD_END if last else SD) // 2, columns[i + 1], len(self.diffs)))
                poly += SD_END if last else SD
            self.diffs.append((left, poly, False))
            x = poly
        self.diff_x0 = self.diffs[0][0]
        self.diff_x1 = self.diffs[-1][1]
        self.pad_margin = {"left": 0, "right": 0}
        for side in self.pads.values():
            self.pad_margin[side] = 740

    def bar_span(self, gate):
        spans = [(poly, poly + length) for poly, net, _, length in self.fingers if net == gate]
        x0, x1 = min(x for x, _ in spans), max(x for _, x in spans)
        if self.pads.get(gate) == "right":
            x1 = self.diff_x1 + 820
        elif self.pads.get(gate) == "left":
            x0 = self.diff_x0 - 820
        return x0, x1

    def head_side(self, poly):
        for side in ("bottom", "top"):
            clear = True
            for gate, bar in self.bars.items():
                x0, x1 = self.bar_span(gate)
                if bar == side and x0 - 400 < poly < x1 + 400:
                    clear = False
            if clear:
                return side
        raise ValueError(f"{self.name}: no room for a dummy head at {poly}")

    def bar_offset(self, side):
        nets = [net for net, bar in self.bars.items() if bar == side]
        other = [net for net, bar in self.bars.items() if bar != side]
        has_dummy = any(gate is None for _, gate, _, _ in self.fingers)
        if not nets:
            return None
        if other or has_dummy:
            return 360
        return 150

    def zone(self, side):
        heads = [self.head_side(poly) for poly, gate, _, _ in self.fingers if gate is None]
        used = self.bar_offset(side) is not None or side in heads
        return 960 if used else 300

    def extent(self):
        """bounding box relative to the diffusion origin, before placement"""
        x0 = self.diff_x0 - 200 - max(self.pad_margin["left"], self.overhang)
        x1 = self.diff_x1 + 200 + max(self.pad_margin["right"], self.overhang)
        levels = {"top": -1, "bottom": -1, "inner": -1}
        for side, level in self.straps.values():
            levels[side] = max(levels[side], level)
        top = self.w + self.zone("top") + (levels["top"] + 1) * STRAP_PITCH
        bottom = -self.zone("bottom") - (levels["bottom"] + 1) * STRAP_PITCH
        return x0, bottom, x1, top

    def width(self):
        x0, _, x1, _ = self.extent()
        return x1 - x0

    def draw(self, canvas, ox, oy):
        """ox, oy: lower left of the extent"""
        ex0, ey0, _, _ = self.extent()
        dx, dy = ox - ex0, oy - ey0
        self.dx, self.dy = dx, dy
        w = self.w
        pins = []
        n_type = self.kind in ("n", "nlvt")
        threshold = {"nlvt": "lvtn", "plvt": "lvtn", "phvt": "hvtp"}.get(self.kind)
        implant, tap_implant = ("nsdm", "psdm") if n_type else ("psdm", "nsdm")

        # diffusion, taps, and implants over each run of diffusion between taps
        runs = []
        for left, right, tap in self.diffs:
            if tap:
                canvas.rect("tap", dx + left, dy, dx + right, dy + w)
                canvas.rect(tap_implant, dx + left - 125, dy - 125, dx + right + 125, dy + w + 125)
                runs.append(None)
                continue
            canvas.rect("diff", dx + left, dy, dx + right, dy + w)
            if runs and runs[-1] is not None:
                runs[-1][1] = right
            else:
                runs.append([left, right])
        for run in runs:
            if run is None:
                continue
            left, right = run
            canvas.rect(implant, dx + left - 125, dy - 125, dx + right + 125, dy + w + 125)
            if threshold:
                canvas.rect(threshold, dx + left - 180, dy - 180, dx + right + 180, dy + w + 180)

        # bars
        bar_y = {}
        for side in ("top", "bottom"):
            offset = self.bar_offset(side)
            if offset is None:
                continue
            if side == "top":
                bar_y[side] = (dy + w + offset, dy + w + offset + BAR_H)
            else:
                bar_y[side] = (dy - offset - BAR_H, dy - offset)

        # gate fingers
        bar_spans = {}
        for poly, gate, _, l in self.fingers:
            x0 = dx + poly
            x1 = x0 + l
            if gate is None:
                side = self.head_side(poly)
                y0, y1 = dy - ENDCAP, dy + w + ENDCAP
                self.draw_head(canvas, x0, x1, side)
            else:
                side = self.bars[gate]
                if side == "top":
                    y0, y1 = dy - ENDCAP, bar_y["top"][1]
                else:
                    y0, y1 = bar_y["bottom"][0], dy + w + ENDCAP
                span = bar_spans.setdefault(gate, [x0, x1])
                span[0] = min(span[0], x0)
                span[1] = max(span[1], x1)
            canvas.rect("poly", x0, y0, x1, y1)

        for gate, (x0, x1) in bar_spans.items():
            side = self.bars[gate]
            y0, y1 = bar_y[side]
            pad_side = self.pads.get(gate)
            if pad_side == "right":
                pad_x = dx + self.diff_x1 + 200 + 370
                x1 = pad_x + 250
            elif pad_side == "left":
                pad_x = dx + self.diff_x0 - 200 - 370
                x0 = pad_x - 250
            else:
                pad_x = None
            canvas.rect("poly", x0, y0, x1, y1)
            yc = (y0 + y1) // 2
            centres = cuts(x0, x1, 170, 170, 90)
            for xc in centres:
                canvas.rect("licon", xc - 85, yc - 85, xc + 85, yc + 85)
            canvas.rect("npc", centres[0] - 185, yc - 185, centres[-1] + 185, yc + 185)
            canvas.rect("li", x0, yc - 115, x1, yc + 115, gate)
            if pad_x is not None:
                canvas.rect("mcon", pad_x - 85, yc - 85, pad_x + 85, yc + 85)
                canvas.rect("met1", pad_x - 170, yc - 170, pad_x + 170, yc + 170, gate)
                via1(canvas, pad_x, yc, gate)
                box = canvas.rect("met2", pad_x - 200, yc - 200, pad_x + 200, yc + 200, gate)
                pins.append(Pin(gate, "met2", box, self.name))

        # straps
        strap_span = {}
        for centre, net, _ in self.columns:
            span = strap_span.setdefault(net, [centre, centre])
            span[0] = min(span[0], centre)
            span[1] = max(span[1], centre)
        strap_y = {}
        crowd = {}
        for net, key in self.straps.items():
            crowd[key] = crowd.get(key, 0) + 1
        for net, (side, level) in self.straps.items():
            if crowd[(side, level)] == 1 and side != "inner":
                strap_span[net] = [self.columns[0][0] - self.overhang, self.columns[-1][0] + self.overhang]
            if side == "top":
                y0 = dy + w + self.zone("top") + level * STRAP_PITCH
            elif side == "inner":
                y0 = dy + level - STRAP_H // 2
            else:
                y0 = dy - self.zone("bottom") - level * STRAP_PITCH - STRAP_H
            strap_y[net] = (y0, y0 + STRAP_H)
            x0, x1 = strap_span[net]
            box = canvas.rect("met2", dx + x0 - 200, y0, dx + x1 + 200, y0 + STRAP_H, net)
            pins.append(Pin(net, "met2", box, self.name))

        # source and drain columns, and the contacts of the taps
        for centre, net, island in self.columns:
            xc = dx + centre
            margin = 120 if self.diffs[island][2] else 60
            licons = cuts(dy, dy + w, 170, 170, margin)
            for yc in licons:
                canvas.rect("licon", xc - 85, yc - 85, xc + 85, yc + 85)
            canvas.rect("li", xc - 85, licons[0] - 165, xc + 85, licons[-1] + 165, net)
            for yc in cuts(licons[0] - 85, licons[-1] + 85, 170, 190, 0):
                canvas.rect("mcon", xc - 85, yc - 85, xc + 85, yc + 85)
            y0, y1 = strap_y[net]
            via_y = (y0 + y1) // 2
            via1(canvas, xc, via_y, net)
            canvas.rect("met1", xc - 130, min(licons[0] - 145, via_y - 165), xc + 130,
                        max(licons[-1] + 145, via_y + 165), net)

        # long gate bars tied to their strap through the gaps between the columns that cross them
        for gate in self.ties:
            side = self.bars[gate]
            yc = sum(bar_y[side]) // 2
            y0, y1 = strap_y[gate]
            assert self.straps[gate][0] == side, (self.name, gate)
            x0, x1 = bar_spans[gate]
            for centre, net, _ in self.columns:
                xc = dx + centre
                if self.straps[net][0] == side or not x0 < xc < x1:
                    continue
                canvas.rect("mcon", xc - 85, yc - 85, xc + 85, yc + 85)
                via_y = (y0 + y1) // 2
                canvas.rect("met1", xc - 130, min(yc, via_y) - 165, xc + 130, max(yc, via_y) + 165, gate)
                via1(canvas, xc, via_y, gate)
        self.pins = pins
        return pins

    def draw_head(self, canvas, x0, x1, side):
        """ties a dummy gate to the diffusion column on its left"""
        dy, w = self.dy, self.w
        xc = (x0 + x1) // 2
        if side == "bottom":
            py0, py1 = dy - 200 - BAR_H, dy - 200
        else:
            py0, py1 = dy + w + 200, dy + w + 200 + BAR_H
        canvas.rect("poly", min(x0, xc - 175), py0, max(x1, xc + 175), py1)
        if side == "bottom":
            canvas.rect("poly", x0, py1 - 10, x1, dy)
        else:
            canvas.rect("poly", x0, dy + w, x1, py0 + 10)
        yc = (py0 + py1) // 2
        canvas.rect("licon", xc - 85, yc - 85, xc + 85, yc + 85)
        canvas.rect("npc", xc - 185, yc - 185, xc + 185, yc + 185)
        column = x0 - 145
        canvas.rect("li", column - 85, yc - 115, xc + 165, yc + 115)
        if side == "bottom":
            canvas.rect("li", column - 85, yc - 115, column + 85, dy + w // 2)
        else:
            canvas.rect("li", column - 85, dy + w // 2, column + 85, yc + 115)


class Tap:
    def __init__(self, name, kind, length, net):
        self.name = name
        self.kind = kind
        self.length = length
        self.net = net

    def extent(self):
        return 0, 0, self.length, 420

    def width(self):
        return self.length

    def draw(self, canvas, ox, oy):
        x0, x1 = ox + 250, ox + self.length - 250
        yc = oy + 210
        canvas.rect("tap", x0, yc - 205, x1, yc + 205)
        canvas.rect("psdm" if self.kind == "p" else "nsdm", x0 - 125, yc - 330, x1 + 125, yc + 330)
        centres = cuts(x0, x1, 170, 170, 120)
        for xc in centres:
            canvas.rect("licon", xc - 85, yc - 85, xc + 85, yc + 85)
        canvas.rect("li", x0, yc - 85, x1, yc + 85, self.net)
        mcons = cuts(x0, x1, 170, 190, 40)
        for xc in mcons:
            canvas.rect("mcon", xc - 85, yc - 85, xc + 85, yc + 85)
        canvas.rect("met1", x0, yc - 145, x1, yc + 145, self.net)
        for xc in cuts(x0, x1, 150, 450, 100):
            via1(canvas, xc, yc, self.net)
        box = canvas.rect("met2", x0, yc - 150, x1, yc + 150, self.net)
        self.pins = [Pin(self.net, "met2", box, self.name)]
        return self.pins


class Mim:
    """cap_mim_m3_1: met3 bottom plate, capm, via3 to a met4 top plate"""

    STUB = 2300

    def __init__(self, name, w, l, top, bottom, stub="left"):
        self.name = name
        self.w = w
        self.l = l
        self.top = top
        self.bottom = bottom
        self.stub = stub

    def extent(self):
        left = self.STUB if self.stub == "left" else 0
        right = self.STUB if self.stub == "right" else 0
        return -left, 0, self.w + 400 + right, self.l + 400

    def width(self):
        x0, _, x1, _ = self.extent()
        return x1 - x0

    def draw(self, canvas, ox, oy):
        ex0 = self.extent()[0]
        x0, y0 = ox - ex0 + 200, oy + 200
        x1, y1 = x0 + self.w, y0 + self.l
        assert self.w == self.l
        mim_unit(canvas.cell, x0 / 1000, y0 / 1000, self.w / 1000, 0.2)
        plate = db.Box(x0 - 200, y0 - 200, x1 + 200, y1 + 200)
        # the top plate leaves through a met4 stub, so its via3 keeps 1.2 um from the bottom plate
        ym = min(y0 + 800, (y0 + y1) // 2)
        if self.stub == "left":
            canvas.rect("met4", x0 - self.STUB, ym - 300, x0, ym + 300, self.top)
            end = db.Box(x0 - self.STUB, ym - 300, x0 - self.STUB + 600, ym + 300)
        else:
            canvas.rect("met4", x1, ym - 300, x1 + self.STUB, ym + 300, self.top)
            end = db.Box(x1 + self.STUB - 600, ym - 300, x1 + self.STUB, ym + 300)
        self.pins = [Pin(self.top, "met4", end, self.name), Pin(self.bottom, "met3", plate, self.name)]
        return self.pins


class Router:
    """met3 drops from pins to named met4 tracks"""

    def __init__(self, canvas):
        self.canvas = canvas
        self.tracks = {}
        self.reach = {}
        self.vias = {}

    def track(self, net, y, width=TRACK_W):
        self.tracks[net] = (nm(y), width)

    def drop(self, pin, x=None, net=None, at=None):
        canvas = self.canvas
        net = net or pin.net
        y_track, width = self.tracks[net]
        box = pin.box
        if at is not None:
            x = box.left + 185 + at * (box.width() - 370)
        elif x is None:
            x = box.center().x
        x = nm(x)
        assert box.left + 185 <= x <= box.right - 185 or pin.layer != "met2", (pin, x)
        y_pin = box.center().y
        if pin.layer == "met2":
            via2(canvas, x, y_pin, net)
            start = y_pin
        elif pin.layer == "met4":
            start = y_pin
            via3(canvas, x, y_pin, net)
        else:
            start = y_pin
        canvas.rect("met3", x - DROP_W // 2, min(start, y_track) - 190, x + DROP_W // 2,
                    max(start, y_track) + 190, net)
        # drops of one net that land close together share a via3 and a met3 bridge
        near = [other for other in self.vias.setdefault(net, []) if abs(other - x) < 700]
        if near:
            other = near[0]
            canvas.rect("met3", min(x, other) - DROP_W // 2, y_track - 190, max(x, other) + DROP_W // 2,
                        y_track + 190, net)
            if abs(other - x) >= 400:
                via3(canvas, x, y_track, net)
        else:
            via3(canvas, x, y_track, net)
        self.vias[net].append(x)
        span = self.reach.setdefault(net, [x, x])
        span[0] = min(span[0], x)
        span[1] = max(span[1], x)

    def finish(self):
        drawn = {}
        for net, (x0, x1) in self.reach.items():
            y, width = self.tracks[net]
            if x1 - x0 < 300:
                x0, x1 = (x0 + x1) // 2 - 150, (x0 + x1) // 2 + 150
            for other, (a, b) in drawn.get(y, {}).items():
                assert x1 + 550 <= a or b + 550 <= x0, (net, other)
            drawn.setdefault(y, {})[net] = (x0, x1)
            self.canvas.rect("met4", x0 - 250, y - width // 2, x1 + 250, y + width // 2, net)

    def track_box(self, net):
        x0, x1 = self.reach[net]
        y, width = self.tracks[net]
        return db.Box(x0 - 250, y - width // 2, x1 + 250, y + width // 2)


# device sizes from cells/opamp.sp: kind, total w, l, fingers as drawn (um). a device drawn with other
# fingers than its schematic keeps the total width, which is what LVS compares
SIZES = {
    "opamp.xmb1": ("plvt", 36, 1, 1),
    "opamp.xmb2": ("plvt", 36, 1, 1),
    "opamp.xmb3": ("n", 8, 1, 1),
    "opamp.xmb4": ("plvt", 108, 1, 3),
    "opamp.xmb5": ("n", 10, 3.5, 1),
    "opamp.xmb6": ("n", 10, 3.5, 1),
    "opamp.xmb7": ("p", 72, 1.2, 6),
    "opamp.xmb8": ("plvt", 144, 1, 4),
    "opamp.xmb9": ("p", 70, 0.2, 7),
    "opamp.xmb10": ("n", 52, 0.15, 4),
    "opamp.xmb11": ("n", 32, 0.5, 8),
    "opamp.xmb12": ("plvt", 72, 1, 2),
    "opamp.xmb13": ("n", 8, 1, 2),
    "opamp.xmb14": ("n", 64, 1, 8),
    "opamp.xmb15": ("plvt", 288, 1, 8),
    "opamp.xms1": ("p", 4, 0.35, 1),
    "opamp.xms2": ("p", 12, 0.35, 3),
    "opamp.xms3": ("p", 4, 0.35, 1),
    "opamp.xmk1": ("n", 0.5, 0.15, 1),
    "opamp.xmk2": ("phvt", 1, 0.15, 1),
    "opamp.xmk3": ("p", 1, 0.35, 1),
    "opamp.xmk4": ("p", 4, 0.35, 1),
    "opamp.xmk5": ("n", 1, 0.15, 1),
    "opamp.xmk6": ("n", 1, 0.15, 1),
    "opamp.xmk7": ("p", 1, 0.35, 1),
    "opamp.xmk8": ("n", 1, 0.15, 1),
    "opamp.xm1": ("nlvt", 120, 0.3, 12),
    "opamp.xm2": ("nlvt", 120, 0.3, 12),
    "opamp.xm3": ("n", 192, 0.5, 48),
    "opamp.xm4": ("n", 60, 0.15, 6),
    "opamp.xm5": ("plvt", 864, 1, 24),
    "opamp.xm6": ("plvt", 864, 1, 24),
    "opamp.xm7": ("p", 210, 0.2, 21),
    "opamp.xm8": ("p", 210, 0.2, 21),
    "opamp.xm9": ("n", 48, 0.15, 12),
    "opamp.xm10": ("n", 48, 0.15, 12),
    "opamp.xm11": ("n", 48, 1, 12),
    "opamp.xm12": ("n", 48, 1, 12),
    "opamp.xm15": ("p", 180, 0.15, 18),
    "opamp.xm16": ("p", 180, 0.15, 18),
    "opamp.xm17": ("n", 60, 0.15, 6),
    "opamp.xm18": ("n", 60, 0.15, 6),
    "opamp.switch_n": ("nlvt", 1, 0.15, 1),
    "opamp.switch_p": ("plvt", 2, 0.35, 1),
    "opamp.xmc1": ("nlvt", 1, 0.15, 1),
    "opamp.clamp_n": ("nlvt", 2, 0.15, 1),
    "opamp.clamp_p": ("plvt", 4, 0.35, 1),
    "boost_p.xm1": ("nlvt", 5, 0.3, 2),
    "boost_p.xm3": ("n", 16, 0.5, 4),
    "boost_p.xm4": ("n", 4, 0.15, 1),
    "boost_p.xm5": ("plvt", 72, 1, 2),
    "boost_p.xm7": ("p", 8, 0.35, 1),
    "boost_p.xm8": ("p", 37.5, 0.3, 3),
    "boost_p.xm10": ("nlvt", 12, 3, 1),
    "boost_p.xm12": ("nlvt", 1, 0.15, 1),
    "boost_p.xm14": ("plvt", 1, 0.35, 1),
    "boost_p.xm15": ("n", 1, 0.15, 1),
    "boost_n.xm1": ("plvt", 16, 0.5, 2),
    "boost_n.xm3": ("plvt", 72, 1, 2),
    "boost_n.xm4": ("p", 8, 0.35, 1),
    "boost_n.xm5": ("n", 16, 0.5, 4),
    "boost_n.xm7": ("n", 4, 0.15, 1),
    "boost_n.xm8": ("n", 4, 0.15, 1),
    "boost_n.xm10": ("plvt", 48, 3, 2),
    "boost_n.xm12": ("nlvt", 1, 0.15, 1),
    "boost_n.xm14": ("plvt", 1, 0.35, 1),
    "boost_n.xm15": ("p", 1, 0.35, 1),
}
CAPS = {
    "xcb1": (25, 25), "xcb2": (25, 25), "xcb3": (10, 10), "xcb4": (10, 10), "xcb5": (25, 25),
    "xcb6": (25, 25), "xcb7": (10, 10), "xcc1": (20, 20), "xcc2": (20, 20), "xcc3": (2.8, 2.8),
    "refresh": (8, 8), "xcs1": (3, 3), "xcs2": (3, 3), "boost_p.xc1": (14, 14), "xcx": (16, 16),
}


# finger pairs of the input pair from left to right, A on VINP and B on VINN. the order is its own mirror
# with A and B exchanged, and both inputs have their centroid in the middle
PAIR_ORDER = "ABABBBAAABAB"


def finger(key):
    kind, w, l, nf = SIZES[key]
    return kind, nm(w * 1000 / nf), nm(l * 1000), nf


def same(*keys):
    first = finger(keys[0])
    for key in keys[1:]:
        assert finger(key)[:3] == first[:3], (keys[0], key)
    return first


def chain(first, second, fingers):
    """columns of fingers that alternate between two nets, starting with the first"""
    return [(first, second)[i % 2] for i in range(fingers + 1)]


def alternate(source, drains, gate):
    """columns and gates of fingers that share every source, drains listed per drain column"""
    columns = [source]
    for drain in drains:
        columns += [drain, source]
    return columns, [gate] * (len(columns) - 1)


def dummy(rail):
    return (500, [rail, rail], [None])


def tap_island(net):
    return (TAP_GAP, [net], TAP)


SWAPS = {"VOUTP": "VOUTN", "VINP": "VINN", "fold_p": "fold_n", "sink_p": "sink_n", "source_p": "source_n",
         "sinkd_p": "sinkd_n", "gate_pcas_p": "gate_pcas_n", "gate_ncas_p": "gate_ncas_n",
         "xcs1": "xcs2", "xbp_p.xc1": "xbp_n.xc1"}
SWAPS.update({b: a for a, b in SWAPS.items()})


def mirror_net(net):
    if net in SWAPS:
        return SWAPS[net]
    for a, b in (("bpp_", "bpn_"), ("bnp_", "bnn_"), ("rap_", "ran_"), ("rbp_", "rbn_")):
        if net.startswith(a):
            return b + net[len(a):]
        if net.startswith(b):
            return a + net[len(b):]
    return net


def mirrored(mos, name):
    if isinstance(mos, Slot):
        return Slot(mirror_net(mos.name), mos.w)
    gaps = [island[0] for island in mos.islands]
    islands = []
    for k in reversed(range(len(mos.islands))):
        _, columns, gates, *length = mos.islands[k]
        gap = gaps[k + 1] if k + 1 < len(gaps) else 0
        if gates != TAP:
            gates = [None if g is None else mirror_net(g) for g in reversed(gates)]
        if length and isinstance(length[0], list):
            length = [list(reversed(length[0]))]
        islands.append((gap, [mirror_net(n) for n in reversed(columns)], gates, *length))
    flip = {"left": "right", "right": "left"}
    return Mos(name, mos.kind, mos.w, mos.l, islands,
               {mirror_net(g): s for g, s in mos.bars.items()},
               {mirror_net(n): s for n, s in mos.straps.items()},
               {mirror_net(g): flip[s] for g, s in mos.pads.items()}, overhang=mos.overhang,
               ties=[mirror_net(g) for g in mos.ties])


class Row:
    def __init__(self, name, left, centre, gap=600, right=None):
        """left: arrays from the centre outwards; the right side mirrors them unless given"""
        self.name = name
        self.left = left
        self.centre = centre
        self.right = right if right is not None else [mirrored(m, m.name + "_mirror") for m in left]
        self.gap = gap

    def place(self, canvas, y):
        """y: bottom of the row's extent"""
        items = []
        centre_width = sum(m.width() for m in self.centre) + self.gap * max(0, len(self.centre) - 1)
        x = -centre_width // 2
        for m in self.centre:
            items.append((m, x))
            x += m.width() + self.gap
        edge = centre_width // 2 + self.gap
        for ml, mr in zip(self.left, self.right):
            width = ml.width()
            assert width == mr.width(), (ml.name, width, mr.width())
            items.append((ml, -edge - width))
            items.append((mr, edge))
            edge += width + self.gap
        # align diffusion bottoms
        base = max(-m.extent()[1] for m, _ in items if not isinstance(m, Slot))
        self.pins = []
        self.arrays = {}
        for m, x in items:
            ex0, ey0, ex1, ey1 = m.extent()
            oy = y + base + ey0
            self.pins += m.draw(canvas, x, oy)
            self.arrays[m.name] = m
        self.diff_y = y + base
        self.top = y + base + max(m.extent()[3] for m, _ in items)
        self.bottom = y
        self.x0 = -edge + self.gap
        self.x1 = edge - self.gap
        return self.top


class Slot:
    """room in a row for a part drawn later"""

    def __init__(self, name, width):
        self.name = name
        self.w = width

    def extent(self):
        return 0, 0, self.w, 0

    def width(self):
        return self.w

    def draw(self, canvas, ox, oy):
        self.x = ox
        return []


def rows():
    # p switches of the common-mode refresh, the output clamps and the replica legs
    kind, w, l, nf = finger("opamp.switch_p")
    out_p = Mos("swp_out", kind, w, l, [(0, ["VCM", "rap_out", "VOUTP", "rbp_out", "VCM"],
                                        ["P2B", "P1B", "P2B", "P1B"])],
                bars={"P2B": "top", "P1B": "bottom"}, pads={"P2B": "right", "P1B": "right"},
                straps={"VCM": ("top", 2), "rap_out": ("top", 0), "VOUTP": ("top", 3), "rbp_out": ("top", 1)},
                overhang=400)
    kind, w, l, nf = finger("opamp.clamp_p")
    clamp_p = Mos("clamp_p", kind, w, l, [(0, ["VCM", "VOUTP"], ["AMP_EN"])],
                  bars={"AMP_EN": "top"}, pads={"AMP_EN": "right"},
                  straps={"VCM": ("top", 0), "VOUTP": ("top", 1)}, overhang=400)
    kind, w, l, nf = finger("opamp.xmb9")
    columns = ["vref_fold", "vbn"] * ((nf + 1) // 2)
    pleg = Mos("xmb9", kind, w, l, [(0, columns[:nf + 1], ["vcasp"] * nf)], bars={"vcasp": "top"},
               pads={"vcasp": "right"}, straps={"vref_fold": ("top", 0), "vbn": ("top", 1)})
    kind, w, l, nf = finger("opamp.xmb7")
    leg_p = Mos("xmb7", kind, w, l, [(0, chain("vcasp", "VDDA", nf), ["vcasp"] * nf)], bars={"vcasp": "top"},
                pads={"vcasp": "left"}, straps={"vcasp": ("top", 0), "VDDA": ("bottom", 0)})
    row_p3 = Row("p3", [clamp_p, out_p], [pleg, leg_p])

    # n switches of the common-mode refresh, clamps, bias legs, the bias input copy and the bias-off pulls
    kind, w, l, nf = finger("opamp.switch_n")
    ctl = Mos("sw_ctl", kind, w, l, [(0, ["vbs", "rap_ctl", "cmfb", "rbp_ctl", "vbs"], ["P2", "P1", "P2", "P1"])],
              bars={"P2": "top", "P1": "bottom"}, pads={"P2": "right", "P1": "right"},
              straps={"vbs": ("bottom", 0), "rap_ctl": ("top", 0), "cmfb": ("top", 2), "rbp_ctl": ("top", 1)})
    out = Mos("sw_out", kind, w, l, [(0, ["VCM", "rap_out", "VOUTP", "rbp_out", "VCM"], ["P2", "P1", "P2", "P1"])],
              bars={"P2": "top", "P1": "bottom"}, pads={"P2": "right", "P1": "right"},
              straps={"VCM": ("bottom", 0), "rap_out": ("bottom", 2), "VOUTP": ("bottom", 1), "rbp_out": ("bottom", 3)},
              overhang=600)
    kind, w, l, nf = finger("opamp.clamp_n")
    clamp = Mos("clamp_n", kind, w, l, [(0, ["VCM", "VOUTP"], ["AMP_ENB"])],
                bars={"AMP_ENB": "top"}, pads={"AMP_ENB": "right"},
                straps={"VCM": ("bottom", 0), "VOUTP": ("bottom", 1)}, overhang=400)
    kind, w, l, nf = finger("opamp.xmc1")
    reset = Mos("xmc1", kind, w, l, [(0, ["cmfb", "vbs"], ["AMP_ENB"])], bars={"AMP_ENB": "top"},
                pads={"AMP_ENB": "left"}, straps={"cmfb": ("top", 0), "vbs": ("bottom", 0)})
    kind, w, l, nf = same("opamp.xmb5", "opamp.xmb6")
    legs = Mos("xmb5", kind, w, l, [(0, ["vcasn", "VSS", "vcasp"], ["vcasn", "vcasn"])], bars={"vcasn": "top"},
               pads={"vcasn": "left"}, straps={"vcasn": ("top", 0), "vcasp": ("top", 1), "VSS": ("bottom", 0)})
    kind, w, l, nf = finger("opamp.xmb10")
    columns, gates = alternate("vbn", ["vref_sink"] * (nf // 2), "vcasn")
    replica = Mos("xmb10", kind, w, l, [(0, columns, gates)], bars={"vcasn": "top"},
                  pads={"vcasn": "right"}, straps={"vbn": ("top", 0), "vref_sink": ("bottom", 0)})
    kind, w, l, nf = same("opamp.xmb14", "opamp.xmb3")
    columns = ["bias_copy"] + alternate("VSS", ["vbp"] * (nf // 2), "bias_copy")[0]
    copy = Mos("xmb14", kind, w, l, [dummy("VSS"), (500, columns, ["bias_copy"] * (nf + 1)), dummy("VSS")],
               bars={"bias_copy": "top"}, pads={"bias_copy": "left"},
               straps={"bias_copy": ("top", 0), "vbp": ("top", 1), "VSS": ("bottom", 0)})
    kind, w, l, nf = same("opamp.xmk5", "opamp.xmk6", "opamp.xmk8")
    pull_n = Mos("xmk5", kind, w, l, [(0, ["bias_copy", "VSS", "vbn"], ["bias_off"] * 2),
                                     (500, ["VSS", "vcasn"], ["bias_off"])],
                 bars={"bias_off": "top"}, pads={"bias_off": "left"},
                 straps={"bias_copy": ("top", 0), "vbn": ("top", 1), "vcasn": ("top", 2), "VSS": ("bottom", 0)},
                 overhang=400)
    kind, w, l, nf = finger("opamp.xmk1")
    inverter_n = Mos("xmk1", kind, w, l, [(0, ["VSS", "bias_off"], ["BIAS_EN"])], bars={"BIAS_EN": "bottom"},
                     pads={"BIAS_EN": "left"}, straps={"VSS": ("bottom", 0), "bias_off": ("top", 0)}, overhang=400)
    row_n3 = Row("n3", [clamp, out, ctl], [inverter_n, pull_n, reset, legs, replica, copy])

    # n tails and booster sinks under vbn, and the common-mode sinks with the refresh reference
    kind, w, l, _ = same("opamp.xm3", "opamp.xmb11", "boost_p.xm3", "boost_n.xm5")
    tail_fingers = finger("opamp.xm3")[3] // 2
    booster_n = finger("boost_n.xm5")[3]
    booster_p = finger("boost_p.xm3")[3]
    replica_fingers = finger("opamp.xmb11")[3]
    columns = ["VSS"]
    for k in range(booster_n // 2):
        columns += ["bnp_sink_ref", "VSS", "bnp_sink_out", "VSS"]
    for k in range(booster_p // 2):
        columns += ["bpp_tail_drain", "VSS"]
    for k in range(tail_fingers // 2):
        columns += ["tail_drain", "VSS"]
    centre = ["vref_sink", "VSS"] * (replica_fingers // 2 - 1) + ["vref_sink"]
    right_columns = [mirror_net(n) for n in reversed(columns)]
    island = columns + centre + right_columns
    n1 = Mos("n1", kind, w, l, [dummy("VSS"), (500, island, ["vbn"] * (len(island) - 1)), dummy("VSS")],
             bars={"vbn": "bottom"}, pads={"vbn": "left"},
             straps={"VSS": ("bottom", 0), "bnp_sink_ref": ("top", 0), "bnp_sink_out": ("top", 1),
                     "bpp_tail_drain": ("top", 0), "tail_drain": ("top", 0), "vref_sink": ("top", 1),
                     "bpn_tail_drain": ("top", 0), "bnn_sink_ref": ("top", 0), "bnn_sink_out": ("top", 1)})
    kind, w, l, nf = same("opamp.xm11", "opamp.xm12")
    assert finger("opamp.xmb13")[1:] == (w, l, 2)
    columns, gates = alternate("VSS", ["sinkd_p"] * (nf // 2), "cmfb")
    sinks = Mos("xm11", kind, w, l, [dummy("VSS"), (500, columns + ["vbs"], gates + ["vbs"]), dummy("VSS")],
                bars={"cmfb": "bottom", "vbs": "top"}, pads={"cmfb": "left", "vbs": "right"},
                straps={"VSS": ("bottom", 0), "sinkd_p": ("top", 0), "vbs": ("top", 1)})
    row_n1 = Row("n1", [sinks], [n1])

    # input pair, n cascodes and sink switches, tail switch, n devices of the boosters
    kind, w, l, nf = same("opamp.xm1", "opamp.xm2")
    assert len(PAIR_ORDER) == nf and PAIR_ORDER.count("A") == nf // 2
    assert PAIR_ORDER[::-1].translate(str.maketrans("AB", "BA")) == PAIR_ORDER
    assert sum(i for i, letter in enumerate(PAIR_ORDER) if letter == "A") * 4 == nf * (nf - 1)
    pair_columns = ["tail"]
    pair_gates = []
    for letter in PAIR_ORDER:
        a = letter == "A"
        pair_columns += ["fold_n" if a else "fold_p", "tail"]
        pair_gates += ["VINP" if a else "VINN"] * 2
    # the drains and the tail leave on straps across the fingers, so no column crosses a gate bar and
    # each input sees its own drain strap as the other does: fold_p near the VINP bar, fold_n near the
    # VINN bar, and the tail halfway
    pair = Mos("pair", kind, w, l, [dummy("VSS"), (500, pair_columns, pair_gates), dummy("VSS")],
               bars={"VINP": "top", "VINN": "bottom"}, pads={"VINP": "left", "VINN": "right"},
               straps={"fold_n": ("inner", 1000), "fold_p": ("inner", w - 1000), "tail": ("inner", w // 2),
                       "VSS": ("bottom", 0)})
    kind, w, l, nf = finger("opamp.clamp_n")
    vin_clamp = Mos("vin_clamp_n", kind, w, l, [(0, ["VCM", "VINP"], ["AMP_ENB"])],
                    bars={"AMP_ENB": "bottom"}, pads={"AMP_ENB": "right"},
                    straps={"VCM": ("top", 1), "VINP": ("top", 0)}, overhang=400)
    kind, w, l, nf = finger("opamp.xm4")
    switch = Mos("xm4", kind, w, l, [(0, chain("tail_drain", "tail", nf // 2), ["AMP_EN"] * (nf // 2))],
                 bars={"AMP_EN": "bottom"}, pads={"AMP_EN": "left"},
                 straps={"tail_drain": ("bottom", 0), "tail": ("bottom", 1)}, overhang=400)
    kind, w, l, nf = finger("boost_p.xm1")
    bp_pair = Mos("bp_pair", kind, w, l,
                  [dummy("VSS"), (500, ["bpp_fold_ref", "bpp_tail", "bpp_fold_out", "bpp_tail", "bpp_fold_ref"],
                                  ["vref_fold", "fold_p", "fold_p", "vref_fold"]), dummy("VSS")],
                  bars={"vref_fold": "bottom", "fold_p": "top"}, pads={"vref_fold": "left", "fold_p": "right"},
                  straps={"bpp_fold_ref": ("top", 0), "bpp_fold_out": ("top", 1), "bpp_tail": ("bottom", 0),
                          "VSS": ("bottom", 1)})
    kind, w, l, nf = same("opamp.xm9", "opamp.xm10")
    columns, gates = alternate("sink_p", ["VOUTP"] * (nf // 2), "gate_ncas_p")
    cascode = Mos("xm9", kind, w, l, [(0, columns, gates)], bars={"gate_ncas_p": "top"},
                  pads={"gate_ncas_p": "left"}, straps={"sink_p": ("top", 0), "VOUTP": ("top", 1)})
    kind, w, l, nf = same("opamp.xm17", "opamp.xm18")
    columns, gates = alternate("sinkd_p", ["sink_p"] * (nf // 2), "AMP_EN")
    sink_switch = Mos("xm17", kind, w, l, [(0, columns, gates)], bars={"AMP_EN": "bottom"},
                      pads={"AMP_EN": "right"}, straps={"sinkd_p": ("bottom", 0), "sink_p": ("top", 0)})
    kind, w, l, nf = finger("boost_p.xm4")
    bp_switch = Mos("bp_m4", kind, w, l, [(0, ["bpp_tail", "bpp_tail_drain"], ["AMP_EN"])],
                    bars={"AMP_EN": "bottom"}, pads={"AMP_EN": "right"},
                    straps={"bpp_tail": ("bottom", 1), "bpp_tail_drain": ("bottom", 0)}, overhang=400)
    kind, w, l, nf = finger("boost_p.xm10")
    bp_mirror = Mos("bp_m10", kind, w, l, [(0, ["bpp_mirror", "VSS", "gate_pcas_p"], ["bpp_mirror"] * 2)],
                    bars={"bpp_mirror": "top"}, pads={"bpp_mirror": "right"},
                    straps={"bpp_mirror": ("top", 0), "gate_pcas_p": ("top", 1), "VSS": ("bottom", 0)})
    kind, w, l, nf = same("boost_p.xm12", "boost_n.xm12")
    presets = Mos("bx_m12", kind, w, l, [(0, ["gate_pcas_p", "vcasp"], ["AMP_ENB"]),
                                        (500, ["vcasn", "gate_ncas_p"], ["AMP_ENB"])],
                  bars={"AMP_ENB": "bottom"}, pads={"AMP_ENB": "left"},
                  straps={"gate_pcas_p": ("top", 0), "vcasp": ("top", 1), "vcasn": ("top", 2),
                          "gate_ncas_p": ("top", 3)}, overhang=400)
    kind, w, l, nf = finger("boost_p.xm15")
    bp_preset = Mos("bp_m15", kind, w, l, [(0, ["bpp_mirror", "vbn"], ["AMP_ENB"])],
                    bars={"AMP_ENB": "bottom"}, pads={"AMP_ENB": "right"},
                    straps={"bpp_mirror": ("top", 0), "vbn": ("top", 1)}, overhang=400)
    kind, w, l, nf = same("boost_n.xm7", "boost_n.xm8")
    bn_cascode = Mos("bn_m7", kind, w, l,
                     [(0, ["bnp_sink_ref", "bnp_fold_ref", "bnp_mirror"], ["AMP_EN", "vcasn"]),
                      (500, ["gate_ncas_p", "bnp_fold_out", "bnp_sink_out"], ["vcasn", "AMP_EN"])],
                     bars={"AMP_EN": "bottom", "vcasn": "top"}, pads={"AMP_EN": "right", "vcasn": "left"},
                     straps={"bnp_sink_ref": ("bottom", 0), "bnp_fold_ref": ("top", 0), "bnp_mirror": ("top", 2),
                             "gate_ncas_p": ("top", 3), "bnp_fold_out": ("top", 1), "bnp_sink_out": ("bottom", 0)})
    row_n2 = Row("n2", [Slot("xcs1", 8000), switch, bp_pair, vin_clamp, cascode, sink_switch, bp_switch, bp_mirror,
                        presets, bp_preset, bn_cascode], [pair])

    # p cascodes and their source switches on the fold nodes, p devices of the boosters
    kind, w, l, nf = finger("opamp.clamp_p")
    vin_clamp_p = Mos("vin_clamp_p", kind, w, l, [(0, ["VCM", "VINP"], ["AMP_EN"])],
                      bars={"AMP_EN": "top"}, pads={"AMP_EN": "right"},
                      straps={"VCM": ("bottom", 1), "VINP": ("bottom", 0)}, overhang=400)
    # switch and cascode fingers alternate in pairs and share the fold columns, so the switch current
    # passes straight into the cascodes and the fold strap carries only the input pair's current
    kind, w, l_switch, nf_switch = same("opamp.xm15", "opamp.xm16")
    _, w_cascode, l_cascode, nf_cascode = same("opamp.xm7", "opamp.xm8")
    assert w_cascode == w and nf_switch % 2 == 0 and nf_cascode >= nf_switch + 2
    columns = ["fold_p", "VOUTP", "fold_p"]
    lengths = [l_cascode, l_cascode]
    gates = ["gate_pcas_p", "gate_pcas_p"]
    for k in range(nf_switch // 2):
        columns += ["source_p", "fold_p", "VOUTP", "fold_p"]
        lengths += [l_switch, l_switch, l_cascode, l_cascode]
        gates += ["AMP_ENB", "AMP_ENB", "gate_pcas_p", "gate_pcas_p"]
    rest = nf_cascode - nf_switch - 2
    columns += chain("VOUTP", "fold_p", rest - 1)
    lengths += [l_cascode] * rest
    gates += ["gate_pcas_p"] * rest
    fold = Mos("xm7", kind, w, l_cascode, [(0, columns, gates, lengths)],
               bars={"AMP_ENB": "top", "gate_pcas_p": "bottom"}, pads={"AMP_ENB": "left", "gate_pcas_p": "right"},
               straps={"source_p": ("top", 0), "fold_p": ("bottom", 0), "VOUTP": ("bottom", 1)})
    kind, w, l, nf = finger("boost_p.xm8")
    ref = ["bpp_fold_ref", "bpp_mirror"] * ((nf + 1) // 2)
    out = ["gate_pcas_p", "bpp_fold_out"] * ((nf + 1) // 2)
    bp_cascode = Mos("bp_m8", kind, w, l, [(0, ref[:nf + 1], ["vcasp"] * nf),
                                           (500, out[:nf + 1], ["vcasp"] * nf)],
                     bars={"vcasp": "bottom"}, pads={"vcasp": "left"},
                     straps={"bpp_fold_ref": ("bottom", 0), "bpp_mirror": ("bottom", 1),
                             "gate_pcas_p": ("bottom", 1), "bpp_fold_out": ("bottom", 0)})
    kind, w, l, nf = same("boost_p.xm7", "boost_n.xm4")
    bp_sw = Mos("bp_m7", kind, w, l, [(0, ["bpp_fold_out", "bpp_source_out"], ["AMP_ENB"]),
                                      (500, ["bpp_source_ref", "bpp_fold_ref"], ["AMP_ENB"]),
                                      (500, ["bnp_tail", "bnp_tail_drain"], ["AMP_ENB"])],
                bars={"AMP_ENB": "top"}, pads={"AMP_ENB": "left"},
                straps={"bpp_fold_out": ("bottom", 0), "bpp_source_out": ("top", 0), "bpp_source_ref": ("top", 0),
                        "bpp_fold_ref": ("bottom", 0), "bnp_tail": ("top", 0), "bnp_tail_drain": ("top", 0)})
    kind, w, l, nf = same("boost_p.xm14", "boost_n.xm14")
    holds = Mos("bx_m14", kind, w, l, [(0, ["gate_pcas_p", "vcasp"], ["AMP_EN"]),
                                      (500, ["vcasn", "gate_ncas_p"], ["AMP_EN"])],
                bars={"AMP_EN": "top"}, pads={"AMP_EN": "right"},
                straps={"gate_pcas_p": ("bottom", 0), "vcasp": ("bottom", 1), "vcasn": ("bottom", 1),
                        "gate_ncas_p": ("bottom", 0)})
    kind, w, l, nf = finger("boost_n.xm15")
    bn_preset = Mos("bn_m15", kind, w, l, [(0, ["bnp_mirror", "vbp"], ["AMP_EN"])],
                    bars={"AMP_EN": "top"}, pads={"AMP_EN": "right"},
                    straps={"bnp_mirror": ("bottom", 0), "vbp": ("top", 0)}, overhang=400)
    kind, w, l, nf = finger("boost_n.xm1")
    bn_pair = Mos("bn_pair", kind, w, l,
                  [dummy("VDDA"), (500, ["bnp_fold_ref", "bnp_tail", "bnp_fold_out", "bnp_tail", "bnp_fold_ref"],
                                   ["vref_sink", "sink_p", "sink_p", "vref_sink"]), dummy("VDDA")],
                  bars={"vref_sink": "top", "sink_p": "bottom"}, pads={"vref_sink": "left", "sink_p": "right"},
                  straps={"bnp_fold_ref": ("bottom", 0), "bnp_fold_out": ("bottom", 1), "bnp_tail": ("top", 0),
                          "VDDA": ("top", 1)})
    kind, w, l, nf = finger("boost_n.xm10")
    assert nf == 2
    bn_mirror = Mos("bn_m10", kind, w, l, [(0, ["VDDA", "bnp_mirror", "VDDA", "gate_ncas_p", "VDDA"],
                                            ["bnp_mirror"] * 4)],
                    bars={"bnp_mirror": "bottom"}, pads={"bnp_mirror": "right"},
                    straps={"bnp_mirror": ("bottom", 0), "gate_ncas_p": ("bottom", 1), "VDDA": ("top", 0)})
    row_p2 = Row("p2", [vin_clamp_p, fold, bp_cascode, bp_sw, holds, bn_preset, bn_pair, bn_mirror,
                        Slot("xbp_p.xc1", 19000)], [])

    # p current sources, all 36/1 under vbp
    # the 36 um fingers are too long for the taps above and below the row, so n taps also sit between the
    # arrays and in the middle of each main source
    kind, w, l, _ = same("opamp.xm5", "opamp.xmb15", "opamp.xmb8", "opamp.xmb12", "opamp.xmb4", "opamp.xmb1",
                         "opamp.xmb2", "boost_p.xm5", "boost_n.xm3")
    source = finger("opamp.xm5")[3]
    booster = ["VDDA", "bnp_tail_drain", "VDDA", "bpp_source_ref", "VDDA", "bpp_source_out", "VDDA"]
    sources = alternate("VDDA", ["source_p"] * (source // 4), "vbp")[0]
    units = {"opamp.xmb15": "vbp", "opamp.xmb8": "vref_fold", "opamp.xmb12": "vbs_drain", "opamp.xmb4": "aux_drain"}
    assert [finger(key)[3] for key in units] == [8, 4, 2, 3]
    centre = ["VDDA", "vbp", "VDDA", "vref_fold", "VDDA", "vbp", "VDDA", "vbs_drain", "VDDA", "vbp", "VDDA",
              "vref_fold", "VDDA", "vbp", "VDDA"]
    auxiliary = ["aux_drain", "VDDA", "aux_drain"]
    half = (TAP_GAP, sources, ["vbp"] * (len(sources) - 1))
    mirror = (TAP_GAP, [mirror_net(n) for n in reversed(sources)], ["vbp"] * (len(sources) - 1))
    left = [dummy("VDDA"), (500, auxiliary + booster, ["vbp"] * (len(booster) + 2)), tap_island("VDDA"), half,
            tap_island("VDDA"), half, tap_island("VDDA")]
    right = [tap_island("VDDA"), mirror, tap_island("VDDA"), mirror, tap_island("VDDA"),
             (TAP_GAP, [mirror_net(n) for n in reversed(booster)], ["vbp"] * (len(booster) - 1)),
             (500, ["IBIAS", "VDDA", "copy_drain"], ["IBIAS", "IBIAS"]), dummy("VDDA")]
    p1 = Mos("p1", kind, w, l, left + [(TAP_GAP, centre, ["vbp"] * (len(centre) - 1))] + right,
             bars={"vbp": "top", "IBIAS": "bottom"}, pads={"vbp": "left", "IBIAS": "right"},
             straps={"VDDA": ("top", 0), "vbp": ("top", 1), "aux_drain": ("bottom", 0),
                     "bnp_tail_drain": ("bottom", 0), "bpp_source_ref": ("bottom", 0),
                     "bpp_source_out": ("bottom", 0), "source_p": ("bottom", 0), "vref_fold": ("bottom", 0),
                     "vbs_drain": ("bottom", 1), "source_n": ("bottom", 0), "bpn_source_ref": ("bottom", 0),
                     "bpn_source_out": ("bottom", 0), "bnn_tail_drain": ("bottom", 0), "IBIAS": ("bottom", 0),
                     "copy_drain": ("bottom", 0)}, ties=["vbp"])

    # bias-off switches and pulls, and the inverter's pmos
    kind, w, l, nf = same("opamp.xms1", "opamp.xms3", "opamp.xmk4")
    assert finger("opamp.xms2")[1:3] == (w, l)
    nf = finger("opamp.xms2")[3]
    switches = Mos("xms1", kind, w, l, [(0, chain("aux_drain", "vcasn", nf), ["bias_off"] * nf),
                                       (500, ["vbs_drain", "vbs"], ["bias_off"]),
                                       (500, ["copy_drain", "bias_copy"], ["bias_off"]),
                                       (500, ["VDDA", "vbp"], ["BIAS_EN"])],
                   bars={"bias_off": "bottom", "BIAS_EN": "top"}, pads={"bias_off": "left", "BIAS_EN": "right"},
                   straps={"aux_drain": ("bottom", 0), "vcasn": ("bottom", 1), "vbs_drain": ("bottom", 0),
                           "vbs": ("bottom", 1), "copy_drain": ("bottom", 0), "bias_copy": ("bottom", 1),
                           "VDDA": ("top", 0), "vbp": ("top", 1)})
    kind, w, l, nf = same("opamp.xmk3", "opamp.xmk7")
    pull_p = Mos("xmk3", kind, w, l, [(0, ["IBIAS", "VDDA", "vcasp"], ["BIAS_EN"] * 2)], bars={"BIAS_EN": "top"},
                 pads={"BIAS_EN": "left"}, overhang=400,
                 straps={"IBIAS": ("bottom", 0), "vcasp": ("bottom", 1), "VDDA": ("top", 0)})
    kind, w, l, nf = finger("opamp.xmk2")
    inverter_p = Mos("xmk2", kind, w, l, [(0, ["VDDA", "bias_off"], ["BIAS_EN"])], bars={"BIAS_EN": "top"},
                     pads={"BIAS_EN": "right"}, straps={"VDDA": ("top", 0), "bias_off": ("bottom", 0)}, overhang=400)
    row_p1 = Row("p1", [], [inverter_p, pull_p, p1, switches])
    return row_p3, row_n3, row_n1, row_n2, row_p2, row_p1


ROW_GAP = 700
POWER = ("VDDA", "VSS")
TRACK_PITCH = 800
LANE_GAP = 360
LANE_W = {"vbp": 800}
RAIL_W = 3200
RAIL_GAP = 1600

# nets that leave a row on the other side from their pin, or on both sides at the places given. the
# tail goes down to its switches, and two more drops go up to a short track of their own, so that the
# VINP bar is crossed by tail drops as often as the VINN bar
UPWARD = {("pair", "VINN")}
SPLIT = {("pair", "tail"): {"up": [0.2503, 0.7497], "down": [0.0839, 0.9161]}}

# nets that a row joins on its own, in two channels without a lane
JOINED = {"tail"}

# multi-channel nets and the side of their riser lane, outermost last
LANES_LEFT = ["VOUTP", "vref_fold", "vcasp", "vbp", "bias_copy", "AMP_EN", "VCM", "BIAS_EN"]
LANES_RIGHT = ["VOUTN", "vref_sink", "vcasn", "vbs", "vbn", "cmfb", "AMP_ENB", "bias_off"]

# met4 tracks of each channel, bottom up; channel k lies under row k. a net named on several
# neighbouring places takes one track as wide as all of them, an empty name leaves a place free, and
# a p net and its n mirror share a place, each in its own half
TRACKS = {
    0: ['VOUTP|VOUTN', 'P1B', 'VDDA', 'VDDA'],
    1: ['AMP_EN', 'P2B', 'VDDA', 'VDDA', 'vbn', 'vcasp', 'vref_fold', 'rap_out|ran_out', 'rbp_out|rbn_out',
        'VOUTP|VOUTN', 'VCM', 'BIAS_EN', 'P1', 'VSS', 'VSS', 'vbs', 'vref_sink'],
    2: ['AMP_ENB', 'P2', 'bias_copy', 'bias_off', 'rap_ctl|ran_ctl', 'rbp_ctl|rbn_ctl', 'vbp', 'vbp', 'vcasn',
        'vcasp', 'cmfb', 'vbn', 'VSS', 'VSS', 'VSS'],
    3: ['vbs', 'vref_sink', 'bnp_sink_out|bnn_sink_out', 'bnp_sink_ref|bnn_sink_ref',
        'bpp_tail_drain|bpn_tail_drain', 'sinkd_p|sinkd_n', 'tail_drain', 'VSS', 'VSS', 'VSS', 'AMP_EN', 'AMP_ENB',
        'bpp_tail|bpn_tail', 'tail', 'vref_fold'],
    4: ['VSS', 'VSS', 'tail', '', 'VINP|VINN', '', 'vbn', 'vcasn', 'VCM', 'sink_p|sink_n', 'bpp_mirror|bpn_mirror',
        'bpp_fold_ref|bpn_fold_ref', '', 'fold_p|fold_n', '', 'VOUTP|VOUTN', 'bpp_fold_out|bpn_fold_out',
        'gate_ncas_p|gate_ncas_n', 'gate_pcas_p|gate_pcas_n', 'bnp_fold_ref|bnn_fold_ref',
        'bnp_fold_out|bnn_fold_out', 'bnp_mirror|bnn_mirror', 'vcasp', 'VDDA', 'VDDA'],
    5: ['AMP_EN', 'AMP_ENB', 'bnp_tail|bnn_tail', 'vbp', 'vbp', 'vref_sink', 'VDDA', 'VDDA', '',
        'source_p|source_n', '', 'bnp_tail_drain|bnn_tail_drain', 'bpp_source_out|bpn_source_out',
        'bpp_source_ref|bpn_source_ref', 'IBIAS', 'aux_drain', 'bias_copy', 'bias_off', 'copy_drain', 'vbs',
        'vbs_drain', 'vcasn', 'vcasp', 'vref_fold'],
    6: ['BIAS_EN', 'VDDA', 'VDDA', 'VDDA', 'vbp', 'vbp', 'VSS', 'VSS', 'vref_fold', 'vref_sink'],
    7: ['AMP_ENB', 'VDDA', 'VDDA', 'VSS', 'VSS', 'cmfb', 'vbn', 'vbs', 'vcasn', 'vcasp'],
}

# drop positions where the centre of a strap collides, and several along the straps that carry a supply
# or more than 150 uA: (array, net) -> fractions of the strap
DROPS = {
    ('bn_m10', 'bnp_mirror'): [0.4], ('bn_m7', 'bnp_fold_out'): [0.75], ('bn_m7', 'bnp_fold_ref'): [0.2],
    ('bn_m7', 'bnp_mirror'): [1.0], ('bn_pair', 'VDDA'): [0.4], ('bn_pair', 'bnp_fold_out'): [0.4],
    ('bp_m10', 'gate_pcas_p'): [0.4], ('bp_m15', 'bpp_mirror'): [0.4], ('bp_m15', 'vbn'): [1.0],
    ('bp_m4', 'bpp_tail'): [0.6], ('bp_m4', 'bpp_tail_drain'): [0.0], ('bp_m8', 'bpp_fold_out'): [0.6],
    ('bp_m8', 'bpp_mirror'): [0.6], ('bp_pair', 'bpp_fold_out'): [0.3], ('bp_pair', 'bpp_tail'): [0.3],
    ('bx_m12', 'gate_ncas_p'): [0.4], ('bx_m12', 'gate_pcas_p'): [0.7], ('bx_m12', 'vcasn'): [1.0],
    ('bx_m12', 'vcasp'): [0.1], ('clamp_n', 'VCM'): [0.4], ('clamp_n', 'VOUTP'): [1.0], ('clamp_p', 'VOUTP'): [0.0],
    ('n1', 'VSS'): [0.0, 0.083, 0.167, 0.25, 0.333, 0.417, 0.5, 0.583, 0.667, 0.75, 0.833, 0.917, 1.0],
    ('n1', 'tail_drain'): [0.3, 0.7],
    ('p1', 'VDDA'): [0.0075, 0.0575, 0.1075, 0.1575, 0.2075, 0.2575, 0.3075, 0.3575, 0.4075, 0.4575, 0.5075,
        0.5575, 0.6075, 0.6575, 0.7075, 0.7575, 0.8075, 0.8575, 0.9075, 0.9575, 1.0],
    ('p1', 'source_p'): [0.2525, 0.7525], ('p1', 'vbp'): [0.4775, 0.5275], ('p1', 'vref_fold'): [0.4],
    ('pair', 'fold_n'): [0.9489], ('pair', 'fold_p'): [0.0511], ('sw_ctl', 'rap_ctl'): [0.1],
    ('sw_ctl', 'rbp_ctl'): [0.9], ('sw_out', 'VOUTP'): [0.8], ('sw_out', 'rap_out'): [0.0],
    ('sw_out', 'rbp_out'): [0.25], ('swp_out', 'VOUTP'): [0.3], ('swp_out', 'rap_out'): [0.7],
    ('swp_out', 'rbp_out'): [0.1], ('vin_clamp_n', 'VCM'): [1.0], ('vin_clamp_n', 'VINP'): [0.4],
    ('vin_clamp_p', 'VINP'): [0.0], ('xm11', 'VSS'): [0.0, 0.5, 1.0], ('xm11', 'sinkd_p'): [0.3, 0.7],
    ('xm17', 'sink_p'): [0.0, 1.0], ('xm17', 'sinkd_p'): [0.0, 1.0], ('xm4', 'tail_drain'): [0.2],
    ('xm7', 'VOUTP'): [0.3, 0.7], ('xm7', 'source_p'): [0.25, 0.75], ('xm9', 'VOUTP'): [0.3],
    ('xmb14', 'VSS'): [0.04, 0.54, 1.0], ('xmb14', 'vbp'): [0.25, 0.75], ('xmb5', 'vcasp'): [0.4],
    ('xmb9', 'vbn'): [0.3], ('xmk3', 'vcasp'): [0.1], ('xmk5', 'vbn'): [0.2], ('xmk5', 'vcasn'): [0.8],
    ('xms1', 'vbp'): [0.3],
}


def drop_places(pin, way):
    """fractions along a strap where its drops go, mirrored for the right half"""
    if (pin.owner, pin.net) in SPLIT:
        return SPLIT[(pin.owner, pin.net)][way]
    if pin.owner.endswith("_mirror"):
        places = DROPS.get((pin.owner[:-len("_mirror")], mirror_net(pin.net)), [None])
        return [None if at is None else 1 - at for at in places]
    return DROPS.get((pin.owner, pin.net), [None])


def channel_nets(below, above):
    """pins that drop into the channel between two rows, from below and from above"""
    up, down = {}, {}
    if below is not None:
        for pin in below.pins:
            key = (pin.owner, pin.net)
            if pin.box.center().y > below.diff_y or key in UPWARD or key in SPLIT:
                up.setdefault(pin.net, []).append(pin)
    if above is not None:
        for pin in above.pins:
            key = (pin.owner, pin.net)
            if pin.box.center().y < above.diff_y and key not in UPWARD or key in SPLIT:
                down.setdefault(pin.net, []).append(pin)
    return up, down


# taps beside every row, so no diffusion lies more than 15 um from its tap
TAPS = {0: [("n", "top")], 1: [("n", "bottom"), ("p", "top")], 2: [("p", "bottom"), ("p", "top")],
        3: [("p", "bottom"), ("p", "top")], 4: [("p", "bottom"), ("n", "top")], 5: [("n", "bottom"), ("n", "top")],
        6: [("n", "bottom")]}
TAP_NET = {"n": "VDDA", "p": "VSS"}

# decoupling, compensation and load capacitors: name, top plate, bottom plate, size key, stub side.
# the output load sits under the middle of the bottom row, and the others of the bottom band beside the
# two lower rows, with their top plates in the first channel above and their bottom plates in the second
BAND_BOTTOM = [("xcrap", "rap_out", "rap_ctl", "refresh", "left"),
               ("xcrbp", "rbp_out", "rbp_ctl", "refresh", "left"),
               ("xcc1", "VOUTP", "cmfb", "xcc1", "left")]
BAND_LOAD = [("xcx", "VOUTP", "VOUTN", "xcx", "left")]
BAND_MIDDLE = [("xcb1", "vbp", "VDDA", "xcb1", "left"), ("xcb5", "vref_fold", "VDDA", "xcb5", "left"),
               ("xcb6", "vref_sink", "VSS", "xcb6", "right")]
BAND_TOP = [("xcb2", "vbn", "VSS", "xcb2", "left"), ("xcb3", "vcasp", "VDDA", "xcb3", "left"),
            ("xcc3", "AMP_ENB", "cmfb", "xcc3", "left"), ("xcb4", "vcasn", "VSS", "xcb4", "right"),
            ("xcb7", "vbs", "VSS", "xcb7", "right")]

# capacitors in the slots of a row: slot, row, top plate, bottom plate, size key, stub side, and the
# channels of the top and bottom plates
SLOTS = [("xcs1", 3, "AMP_EN", "VINP", "xcs1", "left", 3, 4), ("xcs2", 3, "AMP_EN", "VINN", "xcs2", "right", 3, 4),
         ("xbp_p.xc1", 4, "gate_pcas_p", "VDDA", "boost_p.xc1", "right", 4, 5),
         ("xbp_n.xc1", 4, "gate_pcas_n", "VDDA", "boost_p.xc1", "left", 4, 5)]
CAP_GAP = 1500
BOTTOM_X = 34000
PORTS = ["VINP", "VINN", "VOUTP", "VOUTN", "VCM", "IBIAS", "BIAS_EN", "AMP_EN", "AMP_ENB", "P1", "P1B", "P2",
         "P2B", "VDDA", "VSS"]


def mim(name, top, bottom, key, stub):
    w, l = CAPS[key]
    return Mim(name, nm(w * 1000), nm(l * 1000), top, bottom, stub)


def place_band(canvas, caps, y, x_left=None):
    """a row of capacitors centred on the middle line, or from x_left outwards to the left"""
    parts = [mim(*cap) for cap in caps]
    total = sum(p.width() for p in parts) + CAP_GAP * (len(parts) - 1)
    x = -total // 2 if x_left is None else x_left - total
    pins = []
    for part in parts:
        pins += part.draw(canvas, x, y)
        x += part.width() + CAP_GAP
    return pins, max(p.extent()[3] for p in parts)


def draw_opamp(layout):
    cell = layout.create_cell("opamp")
    canvas = Canvas(layout, cell)
    router = Router(canvas)
    placed = rows()

    # bottom band: the output load in the middle, common-mode and refresh capacitors at the sides
    load_pins, height = place_band(canvas, BAND_LOAD, 0)
    side_pins, side_height = place_band(canvas, list(reversed(BAND_BOTTOM)), 0, x_left=-BOTTOM_X)
    parts = [mim(name, mirror_net(top), mirror_net(bottom), key, "right")
             for name, top, bottom, key, _ in BAND_BOTTOM]
    x = BOTTOM_X
    for part in parts:
        side_pins += part.draw(canvas, x, 0)
        x += part.width() + CAP_GAP
    edge = x

    # rows and channels, bottom up
    y = max(height, side_height) + 1500
    channel_y = []
    tap_y = {}
    for k in range(len(placed) + 1):
        sides = [side for _, side in TAPS.get(k, [])]
        if "bottom" in sides:
            tap_y[(k, "bottom")] = y + 400
            y += 1200
        channel_y.append(y + ROW_GAP)
        y += ROW_GAP + len(TRACKS[k]) * TRACK_PITCH + 300
        if "top" in sides:
            tap_y[(k, "top")] = y + 200
            y += 1100
        y += ROW_GAP
        if k < len(placed):
            y = placed[k].place(canvas, y)
    band_middle = y + 1500
    edge = max(edge, max(r.x1 for r in placed))

    # capacitor bands above the rows
    cap_pins = {}
    pins, height = place_band(canvas, BAND_MIDDLE, band_middle)
    cap_pins[6] = pins
    channel_y.append(band_middle + height + 1000)
    band_top = channel_y[7] + len(TRACKS[7]) * TRACK_PITCH + 1000
    pins, _ = place_band(canvas, BAND_TOP, band_top)
    cap_pins[7] = pins

    # tracks and drops from the rows
    for k in range(len(placed) + 2):
        i = 0
        for names, group in itertools.groupby(TRACKS[k]):
            n = len(list(group))
            for net in filter(None, names.split("|")):
                width = TRACK_PITCH * n - 300 if n > 1 or net in POWER else TRACK_W
                router.track(f"{net}@{k}", channel_y[k] + i * TRACK_PITCH + n * TRACK_PITCH // 2, width)
            i += n
    for k in range(len(placed) + 1):
        below = placed[k - 1] if k > 0 else None
        above = placed[k] if k < len(placed) else None
        up, down = channel_nets(below, above)
        names = {net for names in TRACKS[k] for net in names.split("|")}
        assert set(up) | set(down) <= names, (k, sorted(set(up) | set(down) - names))
        for way, nets in (("up", up), ("down", down)):
            for net, pins in nets.items():
                for pin in pins:
                    for at in drop_places(pin, way):
                        router.drop(pin, net=f"{net}@{k}", at=at)

    # substrate and well taps
    wells = {}
    for (k, side), ty in tap_y.items():
        kind = [t for t, s in TAPS[k] if s == side][0]
        near = placed[k - 1] if side == "bottom" else placed[k]
        reach = near.x1 + 1500
        tap = Tap(f"tap{k}{side}", kind, 2 * reach, TAP_NET[kind])
        pin = tap.draw(canvas, -reach, ty)[0]
        for at in (0.0, 1.0):
            router.drop(pin, net=f"{TAP_NET[kind]}@{k}", at=at)
        wells[(k, side)] = (reach, ty)

    # n wells: under the bottom p row, and under the two upper p rows
    reach = max(wells[(0, "top")][0], wells[(1, "bottom")][0]) + 500
    canvas.rect("nwell", -reach, wells[(0, "top")][1] - 500, reach, wells[(1, "bottom")][1] + 920)
    reach = max(placed[4].x1, placed[5].x1) + 2500
    canvas.rect("nwell", -reach, wells[(4, "top")][1] - 500, reach, wells[(6, "bottom")][1] + 920)

    # capacitor drops
    for k, pins in cap_pins.items():
        for pin in pins:
            router.drop(pin, net=f"{pin.net}@{k}")
    for pin in load_pins:
        router.drop(pin, net=f"{pin.net}@0")
    for pin in side_pins:
        router.drop(pin, net=f"{pin.net}@{1 if pin.layer == 'met4' else 2}")

    # capacitors in their slots, centred on the tallest array of the row. the summing-node ones sit
    # halfway up the input pair, 2.8 um from the drop of its pad beside them, so that the VINN drop, which
    # passes them on its way up, couples as little to AMP_EN as the VINP drop
    for name, k, top, bottom, key, stub, top_channel, bottom_channel in SLOTS:
        row = placed[k]
        slot = row.arrays[name]
        part = mim(name, top, bottom, key, stub)
        tall = max(m.w for m in row.arrays.values() if isinstance(m, Mos))
        y0 = row.diff_y + (tall - part.extent()[3]) // 2
        if name in ("xcs1", "xcs2"):
            pair = row.arrays["pair"]
            x0 = slot.x + (slot.w - 2000 - 200 - part.w - Mim.STUB if stub == "left" else 2000)
            y0 = row.diff_y + (pair.w - part.extent()[3]) // 2
        else:
            x0 = slot.x + (slot.w - part.width()) // 2
        top_pin, plate = part.draw(canvas, x0, y0)
        router.drop(top_pin, net=f"{top}@{top_channel}")
        router.drop(plate, net=f"{bottom}@{bottom_channel}")

    # riser lanes
    seen = {}
    for k in range(len(TRACKS)):
        for names in dict.fromkeys(TRACKS[k]):
            for net in filter(None, names.split("|")):
                seen.setdefault(net, []).append(k)
    lanes = {}
    outer = edge + 2500
    for side, names in ((-1, LANES_LEFT), (1, LANES_RIGHT)):
        x = edge + 2500
        for net in names:
            width = LANE_W.get(net, DROP_W)
            lanes[net] = (side * (x + width // 2), width)
            x += width + LANE_GAP
        outer = max(outer, x)
    for net, ks in seen.items():
        if len(ks) < 2 or net in POWER or net in JOINED:
            continue
        assert net in lanes, f"no lane for {net} {ks}"
        x, width = lanes[net]
        ends = [router.tracks[f"{net}@{k}"] for k in ks]
        canvas.rect("met3", x - width // 2, min(y - w // 2 for y, w in ends) - 100, x + width // 2,
                    max(y + w // 2 for y, w in ends) + 100, net)
        for k in ks:
            name = f"{net}@{k}"
            y, track_width = router.tracks[name]
            cut_array(cell, "via3", (x - width // 2) / 1000, (y - track_width // 2) / 1000,
                      (x + width // 2) / 1000, (y + track_width // 2) / 1000)
            span = router.reach.setdefault(name, [x, x])
            span[0] = min(span[0], x - width // 2 + 250)
            span[1] = max(span[1], x + width // 2 - 250)

    # supply rails on met5 at both sides, over every supply track
    rails = {}
    ys = [y for name, (y, _) in router.tracks.items() if name.split("@")[0] in POWER]
    low = min(ys) - TRACK_PITCH
    high = max(ys) + TRACK_PITCH
    for i, net in enumerate(POWER):
        x0 = outer + 1500 + i * (RAIL_W + RAIL_GAP)
        for side in (-1, 1):
            box = canvas.rect("met5", side * x0, low, side * (x0 + RAIL_W), high, net)
            rails.setdefault(net, []).append(box)
    for name, (y, width) in router.tracks.items():
        net = name.split("@")[0]
        if net not in POWER:
            continue
        for box in rails[net]:
            cut_array(cell, "via4", box.left / 1000, (y - width // 2) / 1000, box.right / 1000,
                      (y + width // 2) / 1000)
            span = router.reach.setdefault(name, [box.left, box.right])
            span[0] = min(span[0], box.left + 250)
            span[1] = max(span[1], box.right - 250)
    router.finish()

    # ports on their met4 tracks, and the supplies on their rails
    for net in PORTS:
        if net in POWER:
            box = rails[net][0]
            canvas.pin("met5", db.Box(box.left, box.bottom, box.right, box.bottom + RAIL_W), net)
            continue
        name = [f"{net}@{k}" for k in range(len(TRACKS)) if f"{net}@{k}" in router.tracks][0]
        box = router.track_box(name)
        y = router.tracks[name][0]
        canvas.pin("met4", db.Box(box.left, y - 150, box.left + 600, y + 150), net)

    return cell


CELLS = {"cap_pairs": draw_cap_pairs, "opamp": draw_opamp}


def main(argv):
    out_dir = argv[1] if len(argv) > 1 else "build/gds"
    names = argv[2:] or list(CELLS)
    os.makedirs(out_dir, exist_ok=True)
    for name in names:
        layout = db.Layout()
        layout.dbu = 0.001
        CELLS[name](layout)
        layout.write(os.path.join(out_dir, name + ".gds"))


if __name__ == "__main__":
    main(sys.argv)
