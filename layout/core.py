import pathlib

import gdstk

GRID = 0.005

# LAYERS
NWELL = (64, 20)
DNWELL = (64, 18)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
HVI = (75, 20)
HVNTM = (125, 20)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# DEVICE RULES
CONTACT = 0.17                  # licon and mcon
CONTACT_PITCH = 0.36
SOURCE_DRAIN = 0.36             # diffusion between gates, one contact column
ISLAND_GAP = 0.40
BAR_GAP = 0.40                  # diffusion edge to gate bar
BAR = 0.33
ENDCAP = 0.13
STRIPE = 0.26                   # met1 width that takes a via1
TRACK = 0.32                    # met2 track width
TRACK_PITCH = 0.60
FIRST_TRACK = 0.50              # gate bar to first track centre
TAP_WIDTH = 0.41
TAP_GAP = 0.40
SPINE = 0.40                    # met3 spine width
LANE_PITCH = 0.80
ROW_GAP = 0.60
TAP_COLUMN = "|"
HVI_MARGIN = 0.30               # hvi beyond the taps, diffusion and gate bars
HVNTM_MARGIN = 0.185

core = gdstk.Cell("core")
connections = []                # (net, y, low x, high x, layer) of each wire that a spine must reach


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    core.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, x, y, text):
    core.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def contacts(x, y0, y1):
    """Centres of one contact column that fits between y0 and y1."""
    count = max(1, int((y1 - y0 - CONTACT - 0.08) / CONTACT_PITCH + 1e-6) + 1)
    first = (y0 + y1) / 2 - (count - 1) * CONTACT_PITCH / 2
    return [snap(first + n * CONTACT_PITCH) for n in range(count)]


def via1(x, y):
    square(VIA1, x, y, 0.15)


def via2(x, y):
    square(VIA2, x, y, 0.20)


def via3(x, y):
    square(VIA3, x, y, 0.20)


def met1_to_track(x, y_from, y_track):
    """A met1 stripe from y_from to a met2 track, with its via1."""
    end = y_track + (0.16 if y_track > y_from else -0.16)
    rect(MET1, x - STRIPE / 2, y_from, x + STRIPE / 2, end)
    via1(x, y_track)


# TAPS AND RINGS
def tap_strip(x, y0, y1, kind):
    """A tap column with licons, li and mcons; kind 'p' ties the substrate, 'n' a well."""
    rect(TAP, x - TAP_WIDTH / 2, y0, x + TAP_WIDTH / 2, y1)
    rect(PSDM if kind == "p" else NSDM, x - TAP_WIDTH / 2 - 0.125, y0 - 0.125, x + TAP_WIDTH / 2 + 0.125, y1 + 0.125)
    centres = contacts(x, y0, y1)
    for y in centres:
        square(LICON, x, y, CONTACT)
        square(MCON, x, y, CONTACT)
    rect(LI, x - 0.085, centres[0] - 0.165, x + 0.085, centres[-1] + 0.165)
    return centres


def tap_ring(x0, y0, x1, y1, kind):
    """A tap ring on li, of width TAP_WIDTH, centred on the box edges."""
    half = TAP_WIDTH / 2
    implant = PSDM if kind == "p" else NSDM
    for a, b, c, d in ((x0 - half, y0 - half, x1 + half, y0 + half), (x0 - half, y1 - half, x1 + half, y1 + half),
                       (x0 - half, y0 - half, x0 + half, y1 + half), (x1 - half, y0 - half, x1 + half, y1 + half)):
        rect(TAP, a, b, c, d)
        rect(LI, a + 0.035, b + 0.035, c - 0.035, d - 0.035)
        rect(implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
    count = int((x1 - x0 - 0.6) / 0.5)
    for n in range(count + 1):
        x = snap(x0 + 0.3 + n * (x1 - x0 - 0.6) / count)
        square(LICON, x, y0, CONTACT)
        square(LICON, x, y1, CONTACT)
    count = int((y1 - y0 - 0.6) / 0.5)
    for n in range(count + 1):
        y = snap(y0 + 0.3 + n * (y1 - y0 - 0.6) / count)
        square(LICON, x0, y, CONTACT)
        square(LICON, x1, y, CONTACT)


def ring_tie(net, x, y):
    """An mcon and via1 on a ring side, picked up by a met2 track to the spine."""
    square(MCON, x, y, CONTACT)
    square(MET1, x, y, 0.32)
    via1(x, y)
    connections.append((net, y, x - 0.2, x + 0.2, MET2))


# MOS ROWS
class Row:
    """One diffusion row of fingers, drawn from its left end at (x, y), with met2 tracks above and below.

    items run left to right: a net name is a source/drain column, (net, L) is a gate, None breaks the diffusion
    and TAP_COLUMN breaks it around a tap column.
    bars are (zone, net, contact column or tuple of columns, mode, gate indices or None); mode "m1" runs a met1
    stub to the net's track and "li" ties a dummy gate to the column's li.
    A thick row lies wholly inside the hvi marker, taps and gate bars included, so its devices are g5v0d10v5.
    """

    def __init__(self, items, width, kind, top, bottom, bars, lvt=False, tap=None, thick=False):
        self.items, self.width, self.kind, self.lvt, self.tap, self.thick = items, width, kind, lvt, tap, thick
        self.top, self.bottom, self.bars = top, bottom, bars
        self.columns, self.gates, self.islands, self.taps = [], [], [[0.0, 0.0]], []
        x = 0.0
        for item in items:
            if item is None or item == TAP_COLUMN:
                self.islands[-1][1] = x
                if item is None:
                    x += ISLAND_GAP
                else:
                    self.taps.append(x + TAP_GAP + TAP_WIDTH / 2)
                    x += 2 * TAP_GAP + TAP_WIDTH
                self.islands.append([x, x])
            elif isinstance(item, str):
                self.columns.append((x + SOURCE_DRAIN / 2, item))
                x += SOURCE_DRAIN
            else:
                self.gates.append((x, x + item[1], item[0]))
                x += item[1]
        self.length = self.islands[-1][1] = x
        self.left = -(TAP_GAP + TAP_WIDTH + 0.4) if tap else -0.4
        self.right = x - self.left
        self.below = FIRST_TRACK + BAR_GAP + BAR + TRACK_PITCH * (len(bottom) - 1) + 0.3
        self.above = FIRST_TRACK + BAR_GAP + BAR + TRACK_PITCH * (len(top) - 1) + 0.3

    def track_y(self, y, net):
        if net in self.top:
            return y + self.width + BAR_GAP + BAR + FIRST_TRACK + TRACK_PITCH * self.top.index(net)
        return y - BAR_GAP - BAR - FIRST_TRACK - TRACK_PITCH * self.bottom.index(net)

    def draw(self, x, y):
        width = self.width
        top_zone = (y + width + BAR_GAP, y + width + BAR_GAP + BAR)
        bottom_zone = (y - BAR_GAP - BAR, y - BAR_GAP)
        reach = {}

        def reach_track(net, at):
            reach.setdefault(net, []).append(at)

        # diffusion, one rectangle for each island
        for start, end in self.islands:
            rect(DIFF, x + start, y, x + end, y + width)
        edges = [0.0] + [edge for tap in self.taps for edge in (tap - TAP_WIDTH / 2 - TAP_GAP,
                                                                tap + TAP_WIDTH / 2 + TAP_GAP)]
        for start, end in zip(edges[::2], edges[1::2] + [self.length]):
            rect(NSDM if self.kind == "n" else PSDM, x + start - 0.125, y - 0.125, x + end + 0.125, y + width + 0.125)
        if self.lvt:
            rect(LVTN, x - 0.18, y - 0.18, x + self.length + 0.18, y + width + 0.18)
        if self.thick:
            rect(HVI, x + self.left + 0.4 - HVI_MARGIN, y - BAR_GAP - BAR - HVI_MARGIN,
                 x + self.right - 0.4 + HVI_MARGIN, y + width + BAR_GAP + BAR + HVI_MARGIN)
            if self.kind == "n":
                for start, end in self.islands:
                    rect(HVNTM, x + start - HVNTM_MARGIN, y - HVNTM_MARGIN, x + end + HVNTM_MARGIN,
                         y + width + HVNTM_MARGIN)

        # source and drain columns
        for column, net in self.columns:
            cx = x + column
            centres = contacts(cx, y, y + width)
            for cy in centres:
                square(LICON, cx, cy, CONTACT)
                square(MCON, cx, cy, CONTACT)
            rect(LI, cx - 0.085, centres[0] - 0.165, cx + 0.085, centres[-1] + 0.165)
            if net in self.top or net in self.bottom:
                track = self.track_y(y, net)
                start_y = centres[0] - 0.145 if net in self.top else centres[-1] + 0.145
                met1_to_track(cx, start_y, track)
                reach_track(net, cx)
            else:
                rect(MET1, cx - 0.115, centres[0] - 0.145, cx + 0.115, centres[-1] + 0.145)

        # gates and their bars
        barred = set()
        for zone, net, columns, mode, chosen in self.bars:
            indices = chosen if chosen is not None else [n for n, gate in enumerate(self.gates) if gate[2] == net]
            spots = [x + self.columns[column][0] for column in (columns if isinstance(columns, tuple) else (columns,))]
            low, high = top_zone if zone == "t" else bottom_zone
            left = min([x + self.gates[n][0] for n in indices] + [spot - 0.135 for spot in spots])
            right = max([x + self.gates[n][1] for n in indices] + [spot + 0.135 for spot in spots])
            rect(POLY, left, low, right, high)
            for n in indices:
                barred.add(n)
                g0, g1, _ = self.gates[n]
                if zone == "t":
                    rect(POLY, x + g0, y - ENDCAP, x + g1, high)
                else:
                    rect(POLY, x + g0, low, x + g1, y + width + ENDCAP)
            cy = (low + high) / 2
            for cx in spots:
                square(LICON, cx, cy, CONTACT)
                square(NPC, cx, cy, CONTACT + 0.2)
                square(LI, cx, cy, 0.33)
                if mode == "li":
                    rect(LI, cx - 0.085, y + width / 2, cx + 0.085, cy)
                else:
                    square(MCON, cx, cy, CONTACT)
                    met1_to_track(cx, cy - 0.145 if zone == "t" else cy + 0.145, self.track_y(y, net))
                    reach_track(net, cx)
        assert barred == set(range(len(self.gates))), f"gates without a bar: {set(range(len(self.gates))) - barred}"

        # taps at both ends and between islands
        if self.tap:
            ends = [-TAP_GAP - TAP_WIDTH / 2, self.length + TAP_GAP + TAP_WIDTH / 2]
            for tx in (x + offset for offset in ends + self.taps):
                centres = tap_strip(tx, y, y + width, "p" if self.kind == "n" else "n")
                top = self.tap in self.top
                met1_to_track(tx, centres[0] - 0.145 if top else centres[-1] + 0.145, self.track_y(y, self.tap))
                reach_track(self.tap, tx)
        if self.kind == "p":
            rect(NWELL, x + self.left - 0.2, y - self.below - 0.35, x + self.right + 0.2, y + width + self.above + 0.35)

        # tracks, extended to the channel once the lanes are known
        for net, xs in reach.items():
            track = self.track_y(y, net)
            connections.append((net, track, min(xs) - 0.2, max(xs) + 0.2, MET2))

    @property
    def bottom_edge(self):
        return -self.below

    @property
    def top_edge(self):
        return self.width + self.above


# POLY RESISTORS
class ResistorPair:
    """Two res_high_po_0p35 side by side, mirror images, with their upper heads on one net."""

    SPACING = 3.0
    HEAD = 2.08

    def __init__(self, length, upper, lower, tap):
        self.body, self.upper, self.lower, self.tap = length, upper, lower, tap
        self.top = [upper, tap]
        self.bottom = list(lower)
        self.width = length + 2 * self.HEAD
        self.length = self.SPACING + 2 * 0.95
        self.left = -(TAP_GAP + TAP_WIDTH + 0.4)
        self.right = self.length - self.left
        self.below = 0.8 + TRACK_PITCH * (len(self.bottom) - 1) + 0.3
        self.above = 0.8 + TRACK_PITCH * (len(self.top) - 1) + 0.3
        self.bottom_edge, self.top_edge = -self.below, self.width + self.above

    def track_y(self, y, net):
        if net in self.top:
            return y + self.width + 0.8 + TRACK_PITCH * self.top.index(net)
        return y - 0.8 - TRACK_PITCH * self.bottom.index(net)

    def draw(self, x, y):
        half = self.body / 2
        middle = y + self.width / 2
        reach = {}
        for cx, lower in ((x + 0.95, self.lower[0]), (x + 0.95 + self.SPACING, self.lower[1])):
            rect(POLY, cx - 0.175, middle - half - self.HEAD, cx + 0.175, middle + half + self.HEAD)
            rect(POLYRES, cx - 0.175, middle - half, cx + 0.175, middle + half)
            rect(RPM, cx - 0.635, middle - half - 2.28, cx + 0.635, middle + half + 2.28)
            rect(PSDM, cx - 0.95, middle - half - 2.855, cx + 0.95, middle + half + 2.855)
            rect(NPC, cx - 0.27, middle - half - 2.175, cx + 0.27, middle + half + 2.175)
            for sign, net in ((1, self.upper), (-1, lower)):
                near, far = middle + sign * half, middle + sign * (half + 2.0)
                rect(LICON, cx - 0.095, near, cx + 0.095, far)
                rect(LI, cx - 0.175, near - sign * 0.08, cx + 0.175, middle + sign * (half + self.HEAD))
                first = near + sign * 0.185
                for n in range(6):
                    square(MCON, cx, first + sign * n * CONTACT_PITCH, CONTACT)
                met1_to_track(cx, near - sign * 0.055, self.track_y(y, net))
                reach.setdefault(net, []).append(cx)
        for tx in (x - TAP_GAP - TAP_WIDTH / 2 - 0.6, x + self.length + TAP_GAP + TAP_WIDTH / 2 + 0.6):
            centres = tap_strip(tx, y, y + self.width, "p")
            met1_to_track(tx, centres[0] - 0.145, self.track_y(y, self.tap))
            reach.setdefault(self.tap, []).append(tx)
        for net, xs in reach.items():
            connections.append((net, self.track_y(y, net), min(xs) - 0.2, max(xs) + 0.2, MET2))


# MIM CAPACITORS
def mim(x0, y0, side, top_net, bottom_net, toward):
    """cap_mim_m3_1 with its met3 plate on a tongue below, where via3 lifts it to a met4 link.

    The met4 links leave on the side that toward names, "left" or "right".
    """
    rect(CAPM, x0, y0, x0 + side, y0 + side)
    rect(MET3, x0 - 0.2, y0 - 1.6, x0 + side + 0.2, y0 + side + 0.2)
    rect(MET4, x0 + 0.195, y0 + 0.195, x0 + side - 0.195, y0 + side - 0.195)
    count = int((side - 0.68) / 0.4) + 1
    start = x0 + side / 2 - (count - 1) * 0.2
    for i in range(count):
        for j in range(count):
            via3(start + 0.4 * i, y0 + side / 2 - (count - 1) * 0.2 + 0.4 * j)
    rect(MET4, x0, y0 - 1.2, x0 + side, y0 - 0.8)
    for i in range(int((side - 0.4) / 0.4) + 1):
        via3(x0 + 0.3 + 0.4 * i, y0 - 1.0)
    anchor = x0 + 0.4 if toward == "left" else x0 + side - 0.4
    connections.append((top_net, y0 + side / 2, anchor, anchor, MET4))
    connections.append((bottom_net, y0 - 1.0, anchor, anchor, MET4))


# INPUT PAIR IN DEEP N-WELL
class Isolated:
    """Rows stacked in one p-well on their own bulk net, ringed by a p tap, in deep n-well with an n-tap ring."""

    MARGIN = 0.7

    def __init__(self, rows, bulk, well, side):
        self.rows, self.bulk, self.well, self.side = rows, bulk, well, side
        self.length = max(row.length for row in rows)
        inner = self.MARGIN + 3.2 + 0.6
        self.left = min(row.left for row in rows) - inner
        self.right = max(row.length - row.left for row in rows) + inner
        self.stack = []
        y = 0.0
        for row in rows:
            y += -row.bottom_edge
            self.stack.append(y)
            y += row.top_edge + ROW_GAP
        self.bottom_edge = -inner
        self.top_edge = y - ROW_GAP + inner

    def draw(self, x, y):
        for row, offset in zip(self.rows, self.stack):
            row.draw(x + (self.length - row.length) / 2, y + offset)
        lows = [y + offset + row.bottom_edge for row, offset in zip(self.rows, self.stack)]
        highs = [y + offset + row.top_edge for row, offset in zip(self.rows, self.stack)]
        x0 = x + min((self.length - row.length) / 2 + row.left for row in self.rows) - self.MARGIN
        x1 = x + max((self.length - row.length) / 2 + row.length - row.left for row in self.rows) + self.MARGIN
        y0, y1 = min(lows) - self.MARGIN, max(highs) + self.MARGIN
        tap_ring(x0, y0, x1, y1, "p")
        edge = x1 if self.side == "right" else x0
        for row, offset in zip(self.rows, self.stack):
            if self.bulk in row.top or self.bulk in row.bottom:
                ring_tie(self.bulk, edge, row.track_y(y + offset, self.bulk))
        rect(NWELL, x0 - 3.2, y0 - 3.2, x1 + 3.2, y0 - 1.2)
        rect(NWELL, x0 - 3.2, y1 + 1.2, x1 + 3.2, y1 + 3.2)
        rect(NWELL, x0 - 3.2, y0 - 3.2, x0 - 1.2, y1 + 3.2)
        rect(NWELL, x1 + 1.2, y0 - 3.2, x1 + 3.2, y1 + 3.2)
        rect(DNWELL, x0 - 2.7, y0 - 2.7, x1 + 2.7, y1 + 2.7)
        tap_ring(x0 - 1.8, y0 - 1.8, x1 + 1.8, y1 + 1.8, "n")
        ring_tie(self.well, edge + (1.8 if self.side == "right" else -1.8), y0 - 0.9)


def paired(order, devices, source, length, dummy=None):
    """Fingers in pairs around their drains, sources shared, with an optional dummy at each end."""
    items = [source]
    if dummy:
        items += [(dummy, length), source]
    for letter in order:
        gate, drain = devices[letter]
        items += [(gate, length), drain, (gate, length), source]
    if dummy:
        items += [(dummy, length), source]
    return items


def stage_rows(n):
    """One gain stage of the detector: pair, diode loads, triode loads."""
    inp, out, mid, tail = f"o{n - 1}", f"o{n}", f"n{n}", f"t{n}"
    pair = Row([out + "p", (inp + "m", 0.5), tail, (inp + "p", 0.5), out + "m", (inp + "p", 0.5), tail,
                (inp + "m", 0.5), out + "p"], 5, "n", top=[out + "p", out + "m", inp + "p"],
               bottom=[tail, inp + "m", "VSS"],
               bars=[("b", inp + "m", 2, "m1", None), ("t", inp + "p", (1, 3), "m1", None)], lvt=True, tap="VSS")
    if n == 4:
        loads = Row([out + "p", ("VSS", 0.5), "VDD", ("VSS", 0.5), out + "m"], 0.7, "p", top=[out + "p", out + "m"],
                    bottom=["VDD", "VSS"], bars=[("b", "VSS", (0, 2), "m1", None)], lvt=True, tap="VDD")
        return [loads, pair]
    diodes = Row([out + "p", (out + "p", 0.35), mid + "p", (out + "p", 0.35), out + "p", None,
                  out + "m", (out + "m", 0.35), mid + "m", (out + "m", 0.35), out + "m"], 8, "p",
                 top=[out + "p", out + "m"], bottom=[mid + "p", mid + "m", "VDD"],
                 bars=[("t", out + "p", 1, "m1", [0, 1]), ("t", out + "m", 4, "m1", [2, 3])], lvt=True, tap="VDD")
    loads = Row([mid + "p", ("VSS", 0.5), "VDD", ("VSS", 0.5), mid + "m"], 0.7, "p", top=[mid + "p", mid + "m"],
                bottom=["VDD", "VSS"], bars=[("b", "VSS", (0, 2), "m1", None)], lvt=True, tap="VDD")
    return [loads, diodes, pair]


# ZERO-CROSSING DETECTOR
input_pair = Row(paired("ABBAABBA", {"A": ("X", "o1m"), "B": ("VCM", "o1p")}, "t1", 0.5, dummy="t1"), 14.5, "n",
                 top=["o1m", "o1p", "X"], bottom=["t1", "VCM"],
                 bars=[("t", "X", 9, "m1", None), ("b", "VCM", (8, 10), "m1", None),
                       ("b", "t1", 0, "li", [0]), ("b", "t1", 18, "li", [17])], lvt=True)
# Two fingers of 20 for each device put 3.6 um2 more drain on o1m and slowed the detector by 0.07 ns.
miller = Row(["t1", ("t1", 0.35), "t1", None, "o1p", ("X", 0.35), "o1p", ("X", 0.35), "o1p", None,
              "o1m", ("VCM", 0.35), "o1m", ("VCM", 0.35), "o1m", ("VCM", 0.35), "o1m", ("VCM", 0.35), "o1m", None,
              "o1p", ("X", 0.35), "o1p", ("X", 0.35), "o1p", None, "t1", ("t1", 0.35), "t1"], 14.5, "n",
             top=["o1p", "X"], bottom=["o1m", "VCM", "t1"],
             bars=[("t", "X", 7, "m1", None), ("b", "VCM", (4, 10), "m1", None),
                   ("t", "t1", 0, "li", [0]), ("t", "t1", 14, "li", [9])], lvt=True)
clamps = Row(["o1m", ("o1p", 0.35), "o1p", ("o1m", 0.35), "o1m"], 2, "n", top=["o1p"], bottom=["o1m", "VSS"],
             bars=[("t", "o1p", 0, "m1", None), ("b", "o1m", 1, "m1", None)], lvt=True, tap="VSS")
resistors = ResistorPair(8.33, "VDD", ("o1m", "o1p"), "VSS")
converter = Row(["l1", ("o4m", 0.5), "t5", ("o4p", 0.5), "l0"], 2, "n", top=["l1", "l0"],
                bottom=["t5", "o4m", "o4p", "VSS"], bars=[("b", "o4m", 0, "m1", None), ("b", "o4p", 2, "m1", None)],
                tap="VSS")
mirror = Row(["l0", ("l0", 0.5), "VDD", ("l0", 0.5), "l1"], 4, "p", top=["l0", "l1"], bottom=["VDD"],
             bars=[("t", "l0", 1, "m1", None)], lvt=True, tap="VDD")
copy = Row(["VDD", ("l1", 0.5), "l2"], 4, "p", top=["l2", "l1"], bottom=["VDD"],
           bars=[("t", "l1", 0, "m1", None)], lvt=True, tap="VDD")
pull_down = Row(["VSS", ("l1", 4), "l2"], 0.42, "n", top=["l2", "l1"], bottom=["VSS"],
                bars=[("t", "l1", 0, "m1", None)], tap="VSS")
driver_n = Row(["VSS", ("l2", 0.15), "DET"], 0.65, "n", top=["DET", "l2"], bottom=["VSS"],
               bars=[("t", "l2", 0, "m1", None)], tap="VSS")
driver_p = Row(["VDD", ("l2", 0.15), "DET"], 1.3, "p", top=["DET", "l2"], bottom=["VDD"],
               bars=[("t", "l2", 0, "m1", None)], tap="VDD")


# Each tail row has its fingers in pairs around their drains, half on each side of a tap column that keeps every
# n-diffusion within 15 um of a substrate tap (LU.2).
def tail_row(order):
    devices = {net: ("VBZ", net) for net in order}
    half = len(order) // 2
    items = paired(order[:half], devices, "VSS", 2, dummy="VSS")[:-2] + [TAP_COLUMN]
    items += paired(order[half:], devices, "VSS", 2, dummy="VSS")[2:]
    middle = 2 * half + 1
    return Row(items, 2, "n", top=[net for net in ("t1", "t2", "t3", "t4", "t5") if net in order],
               bottom=["VSS", "VBZ"], tap="VSS",
               bars=[("b", "VBZ", (middle - 1, middle + 2), "m1", None), ("t", "VSS", 0, "li", [0]),
                     ("t", "VSS", 2 * len(order) + 3, "li", [2 * len(order) + 1])])


# The tails are w=2 fingers like the bias diode, because wider fingers copy it long. At 0.3 V of drain a w=4 finger
# carries 8, 14 and 4 % more than two w=2 units at tt, slow and fast, too uneven to size away. The lower four rows are
# mirrored through the centre into the upper four, so every tail has its centroid in the middle of the array.
TAIL_ROWS = [["t2", "t1", "t1", "t1", "t3"], ["t1", "t4", "t1", "t1", "t1"], ["t4", "t1", "t5", "t1", "t1"],
             ["t3", "t1", "t2", "t1", "t1"]]
tails = [tail_row(order) for order in TAIL_ROWS + [order[::-1] for order in TAIL_ROWS[::-1]]]

# RAMP CURRENT SOURCES
coarse = Row(paired("AAAA", {"A": ("VBP", "i1c")}, "VDD", 1, dummy="VDD"), 6, "p", top=["i1c"],
             bottom=["VDD", "VBP"], tap="VDD",
             bars=[("b", "VBP", 4, "m1", None), ("t", "VDD", 0, "li", [0]), ("t", "VDD", 10, "li", [9])])
# Fingers of 12 in the cascode lowered I1 by 0.7 %. The wider fingers need more Vsg, which leaves the source less Vds.
coarse_cascode = Row(["i1c", ("VBPC", 0.5), "i1d", ("VBPC", 0.5), "i1c", ("VBPC", 0.5), "i1d", ("VBPC", 0.5), "i1c",
                      ("VBPC", 0.5), "i1d", ("VBPC", 0.5), "i1c"], 6, "p", top=["i1d"], bottom=["i1c", "VBPC", "VDD"],
                     bars=[("b", "VBPC", 3, "m1", None)], tap="VDD")
coarse_steer = Row(["VSS", ("E1", 0.15), "i1d", ("E1B", 0.15), "VO", ("E1B", 0.15), "i1d", ("E1", 0.15), "VSS"], 4,
                   "p", top=["i1d", "VO", "E1B"], bottom=["VSS", "E1", "VDD"],
                   bars=[("t", "E1B", 0, "m1", None), ("b", "E1", 2, "m1", None)], tap="VDD")
# The dummy on the drain side is tied to i2c, to avoid a second device from i2c to VSS.
fine = Row(["VSS", ("VSS", 2), "VSS", ("VBN", 2), "i2c", ("i2c", 2), "i2c"], 2.6, "n", top=["i2c"],
           bottom=["VSS", "VBN"], bars=[("b", "VBN", 2, "m1", [1]), ("t", "VSS", 0, "li", [0]),
                                       ("t", "i2c", 3, "li", [2])], tap="VSS")
fine_cascode = Row(["i2c", ("VBNC", 1), "i2d"], 2.4, "n", top=["i2d"], bottom=["i2c", "VBNC", "VSS"],
                   bars=[("b", "VBNC", 1, "m1", None)], tap="VSS")
fine_steer = Row(["VO", ("E2", 0.15), "i2d", ("E2B", 0.15), "VDD"], 1, "n", top=["VO", "VDD", "E2B"],
                 bottom=["i2d", "E2", "VSS"], bars=[("b", "E2", 0, "m1", [0]), ("t", "E2B", 1, "m1", [1])], tap="VSS")
preset = Row(["VSS", ("P", 0.15), "VO"], 4, "n", top=["VO", "P"], bottom=["VSS"],
             bars=[("t", "P", 0, "m1", None)], tap="VSS")

# SAMPLING SWITCH
switch_off = Row(["mid", ("SB", 0.15), "VSS", ("SB", 0.15), "bottom", ("S", 0.15), "control", None,
                  "VO", ("gate", 0.15), "bottom", ("S", 0.15), "VO"], 1, "n", top=["mid", "bottom", "S", "gate"],
                 bottom=["VSS", "control", "SB", "VO"],
                 bars=[("b", "SB", 2, "m1", [0, 1]), ("t", "S", 3, "m1", [2]), ("t", "gate", 4, "m1", [3]),
                       ("t", "S", 6, "m1", [4])], tap="VSS")
# The boosted node reaches VO + VDD, so the cascode over the pull-down is a thick-oxide device in its own row.
switch_cascode = Row(["gate", ("VDD", 0.5), "mid"], 1, "n", top=["gate", "VDD"], bottom=["mid", "VSS"],
                     bars=[("t", "VDD", 1, "m1", None)], tap="VSS", thick=True)
switch_main = Row(["VO", ("gate", 0.15), "VH"], 2, "n", top=["VO"], bottom=["VH", "gate", "VSS"],
                  bars=[("b", "gate", 0, "m1", None)], tap="VSS")
switch_top = Row(["VDD", ("gate", 0.15), "top"], 1, "p", top=["top", "gate"], bottom=["VDD"],
                 bars=[("t", "gate", 0, "m1", None)], tap="top")
switch_lift = Row(["top", ("control", 0.15), "gate"], 2, "p", top=["top", "control"], bottom=["gate"],
                  bars=[("t", "control", 1, "m1", None)], tap="top")
switch_control = Row(["VDD", ("S", 0.15), "control"], 1, "p", top=["control", "S"], bottom=["VDD"],
                     bars=[("t", "S", 0, "m1", None)], tap="VDD")

# FLOORPLAN
# Two columns face a routing channel. From the bottom up, the left one holds the tails and the detector's first three
# stages, and the right one the switch, the current sources and the rest of the detector. Every net leaves its rows
# on met2 tracks to a met3 spine in the channel, and a net with spines on both sides is joined across it on met4.
left_column = tails + [stage for n in (3, 2) for stage in stage_rows(n)]
input_stage = Isolated([miller, input_pair], "t1", "VDD", "right")
left_column += [clamps, input_stage]
right_column = [switch_control, switch_top, switch_lift, switch_main, switch_off, switch_cascode, preset, fine_steer,
                fine_cascode, fine, coarse_steer, coarse_cascode, coarse, driver_n, driver_p, pull_down, copy, mirror,
                converter]
right_column += stage_rows(4) + [resistors]
extra_gap = {id(switch_top): 1.4}     # nwells of VDD and of the boosted node 1.27 um apart
SUPPLIES = ("VDD", "VSS")
C1_SIDE = 10.35                 # band-limiting MIM of the first stage


def stack(column, edge, side):
    """Draws a column of blocks flush with the channel edge and returns their origins."""
    origins, y = {}, 0.0
    for block in column:
        y += extra_gap.get(id(block), 0.0)
        x = edge - block.right if side == "left" else edge - block.left
        origins[id(block)] = (snap(x), snap(y - block.bottom_edge))
        block.draw(*origins[id(block)])
        y = origins[id(block)][1] + block.top_edge + ROW_GAP
    return origins


def place(channel):
    """Draws everything with the channel between x = 0 and x = channel."""
    global core
    core = gdstk.Cell("core")
    connections.clear()
    origins = stack(left_column, -1.5, "left") | stack(right_column, channel + 1.5, "right")

    # MIMs beside narrow rows, c1 just under the input stage
    def beside(column, low, high):
        return [block for block in column if origins[id(block)][1] + block.bottom_edge < high + 3
                and origins[id(block)][1] + block.top_edge > low - 3]

    y0 = origins[id(input_stage)][1] + input_stage.bottom_edge - 3.2 - C1_SIDE
    edge = min(origins[id(block)][0] + block.left for block in beside(left_column, y0 - 1.6, y0 + C1_SIDE))
    mim(snap(edge - 3.0 - C1_SIDE), y0, C1_SIDE, "o1p", "o1m", "right")
    y0 = origins[id(switch_control)][1] + 2.0
    edge = max(origins[id(block)][0] + block.right for block in beside(right_column, y0 - 1.6, y0 + 9.0))
    mim(snap(edge + 3.0), y0, 9.0, "top", "bottom", "left")


# ROUTING CHANNEL
# A first placement gives the heights of every track, which decide the lanes and so the channel's width.
channel = 0.0
place(channel)


def key(net, x):
    return (net, "left" if x < channel / 2 else "right")


levels = {}
for net, y, low, high, layer in connections:
    levels.setdefault(key(net, high), []).append(y)

# BRIDGES
# A bridge sits where both spines of its net run, or else between their ends, and keeps 1.2 um from every other met4
# wire. The supplies take three bridges each.
links = [y for _, y, _, _, layer in connections if layer == MET4]
bridges = {}
for net in sorted({net for net, side in levels if side == "left" and (net, "right") in levels}):
    left, right = levels[(net, "left")], levels[(net, "right")]
    low, high = max(min(left), min(right)), min(max(left), max(right))
    for fraction in (0.15, 0.5, 0.85) if net in SUPPLIES else (0.5,):
        centre = low + fraction * (high - low)
        offsets = (1.2 * ((n + 1) // 2) * (-1) ** n for n in range(100))
        y = next(snap(centre + step) for step in offsets if all(abs(centre + step - link) >= 1.2 for link in links))
        links.append(y)
        bridges.setdefault(net, []).append(y)
        levels[(net, "left")].append(y)
        levels[(net, "right")].append(y)

# The level converter's spines take the lanes between the right VDD and VSS spines, so VSS screens them from every
# gain stage. At the trip point the converter's gain is high enough that 0.3 fF from l2 back to o2m and o3m made
# the extracted detector peak near 10 MHz and nearly doubled its input noise at tt.
CONVERTER_NETS = ("DET", "l0", "l1", "l2")


def lane_order(item):
    net, side = item
    rank = 3
    if side == "right":
        rank = 0 if net == "VDD" else 1 if net in CONVERTER_NETS else 2 if net == "VSS" else 3
    return (side, rank, min(levels[item]), net)


lanes, busy = {}, {"left": [], "right": []}
for item in sorted(levels, key=lane_order):
    low, high = min(levels[item]) - 0.6, max(levels[item]) + 0.6
    spans = busy[item[1]]
    lane = next((n for n, taken in enumerate(spans) if all(high < a or low > b for a, b in taken)), len(spans))
    if lane == len(spans):
        spans.append([])
    spans[lane].append((low, high))
    lanes[item] = lane
channel = snap(1.0 + (len(busy["left"]) + len(busy["right"])) * LANE_PITCH)
place(channel)


def lane_x(item):
    if item[1] == "left":
        return snap(0.6 + lanes[item] * LANE_PITCH)
    return snap(channel - 0.6 - lanes[item] * LANE_PITCH)


for item, ys in levels.items():
    rect(MET3, lane_x(item) - SPINE / 2, min(ys) - 0.3, lane_x(item) + SPINE / 2, max(ys) + 0.3)
for net, y, low, high, layer in connections:
    spine = lane_x(key(net, high))
    if layer == MET2:
        rect(MET2, min(low, spine - 0.2), y - TRACK / 2, max(high, spine + 0.2), y + TRACK / 2)
        via2(spine, y)
    else:
        rect(MET4, min(low, spine) - 0.2, y - 0.2, max(high, spine) + 0.2, y + 0.2)
        via3(spine, y)

for net, ys in bridges.items():
    for y in ys:
        rect(MET4, lane_x((net, "left")) - 0.2, y - 0.2, lane_x((net, "right")) + 0.2, y + 0.2)
        via3(lane_x((net, "left")), y)
        via3(lane_x((net, "right")), y)

# PORTS
for net in "X VCM VO VH DET P E1 E1B E2 E2B S SB VBN VBNC VBP VBPC VBZ VDD VSS".split():
    item = (net, "left") if (net, "left") in levels else (net, "right")
    ys = levels[item]
    label(MET3, lane_x(item), (min(ys) + max(ys)) / 2, net)

library = gdstk.Library("gonda", unit=1e-6, precision=1e-9)
library.add(core)
target = pathlib.Path(__file__).resolve().parent.parent / "build" / "layout" / "core.gds"
target.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(target)
(x0, y0), (x1, y1) = core.bounding_box()
print(f"{target}: {x1 - x0:.1f} x {y1 - y0:.1f} um")
