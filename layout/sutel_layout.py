# SUTEL ROM and output latch layout

import sys
from pathlib import Path

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# device and wiring rules, um
SD = 0.29        # contacted source or drain length
INNER = 0.21     # uncontacted diffusion between stacked gates
GAP = 0.42       # diffusion gap between columns, holds the gate pads
PITCH = 0.56     # track pitch in a block's middle
RAIL = 0.24      # half width of a supply rail
IMPLANT = 0.125  # implant past every edge of diffusion or tap, a rail's ends too (nsd.5a, psd.5a)

# crossbar and array
ROW = 8.4        # line row pitch
RAIL_PITCH = 0.42
STRIP_Y = 2.9
UP_TRACKS = [6.1 + 0.42 * i for i in range(5)]
DOWN_TRACKS = [0.52 + 0.42 * i for i in range(4)]
X_TRACK = 2.2
WL_TRACK = 3.0
PRE_TRACK = 3.8
BIT_X = 9.01     # left diffusion edge of bit column 0
BIT_PITCH = 1.6
ROW_END = 15.0


def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    """Draws into a cell, shifted up by dy and mirrored about y = 0 when flip is set."""

    def __init__(self, cell, dy=0.0, flip=False):
        self.cell = cell
        self.dy = dy
        self.flip = flip

    def y(self, value):
        return self.dy - value if self.flip else self.dy + value

    def box(self, layer, x0, y0, x1, y1):
        ya, yb = self.y(y0), self.y(y1)
        layer_number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle(
            (snap(min(x0, x1)), snap(min(ya, yb))), (snap(max(x0, x1)), snap(max(ya, yb))),
            layer=layer_number, datatype=datatype))

    def label(self, layer, text, x, y):
        layer_number, texttype = LABELS[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(self.y(y))), layer=layer_number,
                                  texttype=texttype))

    # contacts
    def licons(self, xc, y0, y1):
        count = max(1, int((y1 - y0 - 0.17) / 0.34 + 1e-6) + 1)
        start = (y0 + y1) / 2 - (0.17 + (count - 1) * 0.34) / 2
        for index in range(count):
            bottom = start + index * 0.34
            self.box("licon", xc - 0.085, bottom, xc + 0.085, bottom + 0.17)
        return start - 0.08, start + (count - 1) * 0.34 + 0.17 + 0.08

    def mcon(self, x, y):
        self.box("li", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("met1", x - 0.145, y - 0.115, x + 0.145, y + 0.115)

    def via(self, x, y):
        self.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("met1", x - 0.17, y - 0.13, x + 0.17, y + 0.13)
        self.box("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def pad(self, x, y):
        self.box("poly", x - 0.135, y - 0.175, x + 0.135, y + 0.175)
        self.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("li", x - 0.085, y - 0.175, x + 0.085, y + 0.175)

    def sd_contact(self, xc, y0, y1):
        """Licons over a source or drain between y0 and y1, with li over them."""
        bottom, top = self.licons(xc, y0 + 0.04, y1 - 0.04)
        if top - bottom < 0.36:
            middle = (top + bottom) / 2
            bottom, top = middle - 0.18, middle + 0.18
        self.box("li", xc - 0.085, bottom, xc + 0.085, top)
        return bottom, top

    def li_column(self, x, y0, y1):
        self.box("li", x - 0.085, min(y0, y1), x + 0.085, max(y0, y1))

    def supply_rails(self, x0, x1, height):
        """VSS rail and ptap at y = 0, VDD rail and ntap at y = height."""
        for y, implant in ((0.0, "psdm"), (height, "nsdm")):
            self.box("met1", x0, y - RAIL, x1, y + RAIL)
            self.box("tap", x0 + 0.05, y - 0.13, x1 - 0.05, y + 0.13)
            if implant == "nsdm":
                self.box("nwell", x0 - 0.2, y - 0.5, x1 + 0.2, y + 0.5)
            self.box(implant, x0 + 0.05 - IMPLANT, y - 0.13 - IMPLANT, x1 - 0.05 + IMPLANT,
                     y + 0.13 + IMPLANT)
            self.box("li", x0 + 0.05, y - 0.085, x1 - 0.05, y + 0.085)
            # contacts on a fixed 0.5 um grid, so that rails drawn twice coincide
            x = (int((x0 + 0.3) / 0.5) + 1) * 0.5
            while x < x1 - 0.3:
                self.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
                self.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
                x += 0.5


class Block:
    """A row of transistor columns, NMOS over the VSS rail and PMOS under the VDD rail.

    Every net other than the supplies runs on a met1 track in the middle. Sources and
    drains reach their track on li, gates on poly with a pad in the gap beside the column.
    """

    def __init__(self, canvas, x0, n_width, p_width, tracks=None, n_bottom=0.45,
                 height=None):
        self.canvas = canvas
        self.x0 = x0
        self.n_bottom = n_bottom
        self.n_top = n_bottom + n_width
        self.p_width = p_width
        self.fixed = dict(tracks or {})
        self.height = height
        self.columns = []
        self.extra = {}
        self.ties = []
        self.below = set()

    def column(self, n=None, p=None, jog=-1):
        """n and p are (w, l, left, gate, right); jog -1 puts the gate pad left of the column."""
        self.columns.append((n, p, jog))

    def extend(self, net, x):
        self.extra.setdefault(net, []).append(x)

    def tie(self, net, x):
        self.ties.append((net, x))
        self.extend(net, x)

    def place(self):
        """Column positions and every net's terminals, before anything is drawn."""
        x = self.x0
        self.placed = []
        terms = {}
        for n, p, jog in self.columns:
            length = max(dev[1] for dev in (n, p) if dev)
            gate_x = x + SD
            right_edge = gate_x + length + SD
            pad_x = x - GAP / 2 if jog < 0 else right_edge + GAP / 2
            entry = {"n": n, "p": p, "gate_x": gate_x, "pad_x": pad_x}
            for band, dev in (("n", n), ("p", p)):
                if not dev:
                    continue
                w, l, left, gate, right = dev
                for net, sd_x in ((left, gate_x - 0.14), (right, gate_x + l + 0.14)):
                    if net not in ("VDD", "VSS"):
                        terms.setdefault(net, []).append(sd_x)
                terms.setdefault(gate, []).append(pad_x)
            if n and p:
                if n[3] != p[3]:
                    self.below.add((n[3], p[3]))
                pairs = [(n[2], p[2])] + ([(n[4], p[4])] if n[1] == p[1] else [])
                for lower, upper in pairs:
                    if lower != upper and lower != "VSS" and upper != "VDD":
                        self.below.add((lower, upper))
            self.placed.append(entry)
            x = right_edge + GAP
        self.x1 = x - GAP
        for net, xs in self.extra.items():
            terms.setdefault(net, []).extend(xs)
        self.terms = terms

    def assign(self):
        """Track heights: disjoint nets share a level, and a column's NMOS net sits under its PMOS net."""
        self.level = {}
        spans = {net: (min(xs), max(xs)) for net, xs in self.terms.items() if net not in self.fixed}
        order = sorted(spans, key=lambda net: spans[net][0])
        levels = []
        pending = list(order)
        while pending:
            for net in pending:
                if all(lower in self.level or lower not in spans
                       for lower, upper in self.below if upper == net):
                    break
            pending.remove(net)
            floor = max([self.level[lower] + 1 for lower, upper in self.below
                         if upper == net and lower in self.level] or [0])
            low, high = spans[net]
            index = floor
            while index < len(levels) and any(
                    low < other_high + 0.9 and other_low < high + 0.9
                    for other_low, other_high in levels[index]):
                index += 1
            while len(levels) <= index:
                levels.append([])
            levels[index].append((low, high))
            self.level[net] = index
        self.levels = len(levels)
        base = self.n_top + 0.6
        self.track_y = {net: base + index * PITCH for net, index in self.level.items()}
        self.track_y.update(self.fixed)
        if self.height is None:
            top = base + max(self.levels - 1, 0) * PITCH + 0.6
            self.p_top = top + self.p_width
            self.height = self.p_top + 0.45
        else:
            self.p_top = self.height - 0.45

    def draw(self, rails=True, rail_left=None):
        self.place()
        self.assign()
        self.contacts = []
        canvas = self.canvas
        n_bottom, p_top = self.n_bottom, self.p_top
        for entry in self.placed:
            n, p, gate_x, pad_x = entry["n"], entry["p"], entry["gate_x"], entry["pad_x"]
            shared = n and p and n[3] == p[3]

            # devices and their contacts
            for band, dev in (("n", n), ("p", p)):
                if not dev:
                    continue
                w, l, left, gate, right = dev
                y0, y1 = (n_bottom, n_bottom + w) if band == "n" else (p_top - w, p_top)
                canvas.box("diff", gate_x - SD, y0, gate_x + l + SD, y1)
                canvas.box("poly", gate_x, y0 - 0.13, gate_x + l, y1 + 0.13)
                for net, sd_x in ((left, gate_x - 0.14), (right, gate_x + l + 0.14)):
                    bottom, top = canvas.sd_contact(sd_x, y0, y1)
                    if net == "VSS" and band == "n":
                        canvas.li_column(sd_x, 0, top)
                    elif net == "VDD" and band == "p":
                        canvas.li_column(sd_x, bottom, self.height)
                    else:
                        track = self.track_y[net]
                        end = track + 0.085 if band == "n" else track - 0.085
                        canvas.li_column(sd_x, bottom if band == "n" else top, end)
                        self.contacts.append((net, sd_x))

            # gates up or down to their pads
            if shared:
                length = min(n[1], p[1])
                canvas.box("poly", gate_x, n_bottom + n[0], gate_x + length, p_top - p[0])
                self.gate_pad(n[3], gate_x, length, pad_x)
            else:
                if n:
                    track = self.track_y[n[3]]
                    canvas.box("poly", gate_x, n_bottom + n[0], gate_x + n[1], track + 0.075)
                    self.gate_pad(n[3], gate_x, n[1], pad_x)
                if p:
                    track = self.track_y[p[3]]
                    canvas.box("poly", gate_x, track - 0.075, gate_x + p[1], p_top - p[0])
                    self.gate_pad(p[3], gate_x, p[1], pad_x)

        # tracks, with one mcon where two li contacts lie closer than the mcon pitch
        for net, xs in self.terms.items():
            if net in self.track_y:
                y = self.track_y[net]
                low, high = min(xs), max(xs)
                if high - low < 0.3:
                    low, high = (low + high) / 2 - 0.15, (low + high) / 2 + 0.15
                canvas.box("met1", low - 0.145, y - 0.115, high + 0.145, y + 0.115)
        last = {}
        for net, x in sorted(self.contacts, key=lambda item: item[1]):
            y = self.track_y[net]
            if net in last and x - last[net] < 0.36:
                canvas.box("li", last[net], y - 0.085, x, y + 0.085)
            else:
                canvas.mcon(x, y)
                last[net] = x
        for net, x in self.ties:
            y = self.track_y[net]
            rail = 0.0 if net == "VSS" else self.height
            canvas.via(x, y)
            canvas.via(x, rail)
            canvas.box("met2", x - 0.1, y, x + 0.1, rail)

        # wells, implants, pad cut
        left, right = self.x0 - 0.6, self.x1 + 0.6
        canvas.box("nsdm", left, 0.255, right, self.n_top + 0.3)
        canvas.box("psdm", left, p_top - self.p_width - 0.3, right, self.height - 0.255)
        canvas.box("nwell", left - 0.2, p_top - self.p_width - 0.6, right + 0.2, self.height + 0.6)
        canvas.box("npc", left, self.n_top + 0.2, right, p_top - self.p_width - 0.2)
        if rails:
            canvas.supply_rails(min(left - 0.2, rail_left or left), right + 0.2, self.height)

    def gate_pad(self, net, gate_x, length, pad_x):
        canvas = self.canvas
        y = self.track_y[net]
        low, high = sorted((pad_x, gate_x + length / 2))
        canvas.box("poly", low, y - 0.075, high, y + 0.075)
        canvas.pad(pad_x, y)
        self.contacts.append((net, pad_x))

    def label(self, net, text=None, layer="met1"):
        xs = self.terms[net]
        self.canvas.label(layer, text or net, (min(xs) + max(xs)) / 2, self.track_y[net])


# output latch

def draw_latch():
    cell = gdstk.Cell("sutel_latch")
    block = Block(Canvas(cell), 0.6, n_width=1.0, p_width=2.0)
    block.column(n=(1, 0.15, "VSS", "BL", "BIT"), p=(0.42, 0.5, "VDD", "BL", "BIT"))
    block.column(n=(0.5, 0.15, "VSS", "LE", "LEB"), p=(1, 0.15, "VDD", "LE", "LEB"))
    block.column(n=(0.5, 0.15, "BIT", "LE", "S"))
    block.column(p=(1, 0.15, "BIT", "LEB", "S"))
    block.column(n=(0.5, 0.15, "VSS", "S", "SB"), p=(1, 0.15, "VDD", "S", "SB"))
    block.column(n=(0.42, 0.15, "VSS", "SB", "F1"), p=(0.84, 0.15, "VDD", "SB", "F2"))
    block.column(n=(0.42, 0.15, "F1", "LEB", "S"), p=(0.84, 0.15, "F2", "LE", "S"))
    block.column(n=(1, 0.15, "VSS", "SB", "D"), p=(2, 0.15, "VDD", "SB", "D"))
    block.draw()

    # ports and probed nets
    canvas = block.canvas
    canvas.label("met1", "VDD", block.x0, block.height)
    canvas.label("met1", "VSS", block.x0, 0)
    for net in ("BL", "LE", "D", "S", "SB"):
        block.label(net)
    return cell, block


# ROM line row, drawn once and placed sixteen times

# Each comparator's T and TB run between VSS shields. Unshielded, a neighbour's rail coupled
# 15 fF into them and its swing pushed a tied comparator off balance before EVAL.
SHIELDS = [f"SHIELD{k}" for k in range(16)]
RAILS = (["VSS", "VDD", "EVAL", "SHIELD0"]
         + [name for k in range(1, 16) for name in (f"T{k}", f"TB{k}", f"SHIELD{k}")]
         + [f"X{k}" for k in range(15)])
LEFT = -(0.6 + len(RAILS) * RAIL_PITCH)
RAIL_X = {name: LEFT + 0.4 + index * RAIL_PITCH for index, name in enumerate(RAILS)}
PRE_X = 4.5

# gating stack from VSS to X, +1 for a gate contacted above the strip
STACK = [
    ("EVAL", 1),
    ("XD3", -1),
    ("XD2", 1),
    ("XD1", -1),
    ("pair", 0),
    ("TBU2", 1),
    ("TBU1", -1),
    ("TL", 1),
]


def draw_row():
    cell = gdstk.Cell("sutel_rom_row")
    canvas = Canvas(cell)
    tracks = {}
    up, down = iter(UP_TRACKS), iter(DOWN_TRACKS)
    pads = {1: [], -1: []}
    bottom = STRIP_Y

    def gate(name, x, side, diff_bottom):
        center = x + 0.075
        track = next(up if side > 0 else down)
        if side > 0:
            pad_y = bottom + 2.755
            canvas.box("poly", x, diff_bottom - 0.13, x + 0.15, pad_y)
        else:
            pad_y = bottom - 0.56
            canvas.box("poly", x, pad_y, x + 0.15, diff_bottom + 1.13)
        canvas.pad(center, pad_y)
        canvas.li_column(center, pad_y, track + 0.085 * side)
        canvas.mcon(center, track)
        canvas.box("met1", LEFT + 0.1, track - 0.07, center, track + 0.07)
        tracks[name] = track
        pads[side].append(center)

    def pair(x):
        gate_x = x + 0.41
        gate("TD2", gate_x, -1, bottom)

        # upper leg around a hole
        canvas.box("diff", x, bottom + 1, x + 0.2, bottom + 2.47)
        canvas.box("diff", x + 0.77, bottom + 1, x + 0.97, bottom + 2.47)
        canvas.box("diff", x, bottom + 1.47, x + 0.97, bottom + 2.47)
        gate("TD1", gate_x, 1, bottom + 1.47)
        return x + 0.97 + INNER

    # stack on one strip, contacted at its ends only
    x = SD
    for name, side in STACK:
        if name == "pair":
            x = pair(x)
        else:
            gate(name, x, side, bottom)
            x += 0.15 + INNER
    end = x - INNER + SD
    canvas.box("diff", 0, bottom, end, bottom + 1)
    low, high = canvas.sd_contact(SD - 0.14, bottom, bottom + 1)
    canvas.li_column(SD - 0.14, 0, high)
    x_contact = end - SD + 0.14
    low, high = canvas.sd_contact(x_contact, bottom, bottom + 1)
    canvas.li_column(x_contact, X_TRACK - 0.085, high)
    canvas.mcon(x_contact, X_TRACK)
    canvas.box("npc", min(pads[1]) - 0.185, bottom + 2.57, 4.2, bottom + 2.94)
    canvas.box("npc", min(pads[-1]) - 0.185, bottom - 0.745, max(pads[-1]) + 0.185, bottom - 0.375)

    # precharge, keeper and word-line inverter
    block = Block(canvas, 4.71, n_width=1.0, p_width=1.0, height=ROW,
                  tracks={"X": X_TRACK, "WL": WL_TRACK, "PRE": PRE_TRACK})
    block.column(p=(0.84, 0.15, "VDD", "PRE", "X"))
    block.column(n=(0.42, 1, "VSS", "WL", "X"), p=(0.42, 1, "VDD", "WL", "X"))
    block.column(n=(1, 0.15, "VSS", "X", "WL"), p=(1, 0.15, "VDD", "X", "WL"))
    block.extend("X", LEFT + 0.1)
    block.extend("X", x_contact)
    block.extend("WL", ROW_END - 0.3)
    block.draw(rails=False)
    canvas.via(PRE_X, PRE_TRACK)
    canvas.box("met2", PRE_X - 0.1, 0, PRE_X + 0.1, ROW)

    # supplies, wells and implants across the row
    canvas.supply_rails(LEFT, ROW_END, ROW)
    canvas.box("nsdm", LEFT, 0.255, ROW_END, bottom + 2.595)
    canvas.box("npc", BIT_X - 0.5, block.n_top + 0.2, ROW_END, 6.75)
    return cell, tracks


def line_inputs(line):
    """Rail of each stack gate of a line, VDD where the line has no neighbour."""
    def t(k):
        return f"T{k}" if k >= 1 else "VDD"

    def tb(k):
        return f"TB{k}" if k <= 15 else "VDD"

    def x(k):
        return f"X{k}" if k >= 0 else "VDD"

    return {"EVAL": "EVAL", "TL": t(line), "TBU1": tb(line + 1), "TBU2": tb(line + 2),
            "TD1": t(line - 1), "TD2": t(line - 2),
            "XD1": x(line - 1), "XD2": x(line - 2), "XD3": x(line - 3)}


def bit_x(bit):
    return BIT_X + bit * BIT_PITCH


def draw_bit(canvas, bit):
    left = bit_x(bit)
    gate_x = left + SD
    canvas.box("diff", left, 0.45, left + 0.73, 1.45)
    canvas.box("poly", gate_x, 0.32, gate_x + 0.15, WL_TRACK + 0.075)
    canvas.box("poly", left - 0.21, WL_TRACK - 0.075, gate_x + 0.075, WL_TRACK + 0.075)
    canvas.pad(left - 0.21, WL_TRACK)
    canvas.mcon(left - 0.21, WL_TRACK)
    low, high = canvas.sd_contact(left + 0.15, 0.45, 1.45)
    canvas.li_column(left + 0.15, 0, high)
    canvas.sd_contact(left + 0.58, 0.45, 1.45)

    # drain to its bit line
    canvas.mcon(left + 0.58, 0.95)
    canvas.via(left + 0.58, 0.95)


def draw_rom():
    top = gdstk.Cell("sutel_rom")
    row, tracks = draw_row()
    whole = Canvas(top)

    # sixteen lines, odd ones mirrored to share rails and wells
    for line in range(16):
        flip = line % 2 == 1
        dy = (line + 1) * ROW if flip else line * ROW
        top.add(gdstk.Reference(row, (0, dy), x_reflection=flip))
        canvas = Canvas(top, dy, flip)
        for name, rail in line_inputs(line).items():
            if name in tracks:
                canvas.via(RAIL_X[rail], tracks[name])
        if line < 15:
            canvas.via(RAIL_X[f"X{line}"], X_TRACK)
        for bit in range(4):
            if line >> bit & 1:
                draw_bit(canvas, bit)
        canvas.label("met1", f"X{line}", 6.0, X_TRACK)
        canvas.label("met1", f"WL{line}", ROW_END - 0.5, WL_TRACK)
    height = 16 * ROW
    for k in range(8):
        whole.via(RAIL_X["VDD"], (2 * k + 1) * ROW)
    for k in range(9):
        whole.via(RAIL_X["VSS"], 2 * k * ROW)
    for shield in SHIELDS:
        for k in range(1, 8):
            whole.via(RAIL_X[shield], 2 * k * ROW)

    # bit-line precharge and keepers above the array
    bitlines = Block(Canvas(top, height), LEFT + 0.6, n_width=0.42, p_width=1.0)
    for bit in range(4):
        bl, bln = f"BL{bit}", f"BLN{bit}"
        bitlines.column(n=(0.42, 0.15, "VSS", bl, bln), p=(0.42, 0.15, "VDD", bl, bln))
        bitlines.column(p=(0.42, 1, "VDD", bln, bl))
        bitlines.column(p=(1, 0.15, "VDD", "PRE", bl))
        bitlines.extend(bl, bit_x(bit) + 0.58)
    bitlines.extend("PRE", PRE_X)
    bitlines.draw()
    for bit in range(4):
        x = bit_x(bit) + 0.58
        y = height + bitlines.track_y[f"BL{bit}"]
        bitlines.canvas.via(x, bitlines.track_y[f"BL{bit}"])
        whole.box("met2", x - 0.1, 0.8, x + 0.1, y)
        whole.label("met2", f"BL{bit}", x, ROW / 2)

    # clock buffer, replica, phase logic under the array
    def inv(a, y, wn=0.5, wp=1.0, length=0.15):
        return {"n": (wn, length, "VSS", a, y), "p": (wp, length, "VDD", a, y)}

    logic = Block(Canvas(top, 0, True), LEFT + 0.6, n_width=2.5, p_width=2.0)
    columns = [
        inv("CLK", "CLKB"), inv("CLKB", "CLKI"),
        {"n": (2, 0.15, "VSS", "CLKI", "TAIL"), "p": (1, 0.15, "VDD", "CLKI", "OUTA")},
        {"n": (2, 0.15, "VSS", "CLKI", "TAIL"), "p": (1, 0.15, "VDD", "CLKI", "OUTB")},
        {"n": (2.5, 0.5, "TAIL", "VDD", "DP"), "p": (1, 0.15, "VDD", "CLKI", "DP")},
        {"n": (2.5, 0.5, "TAIL", "VDD", "DP")},
        {"n": (2.5, 0.5, "TAIL", "VDD", "DP")},
        {"n": (2.5, 0.5, "TAIL", "VDD", "DP")},
        {"n": (2.5, 0.5, "TAIL", "VSS", "DN"), "p": (1, 0.15, "VDD", "CLKI", "DN")},
        {"n": (2.5, 0.5, "TAIL", "VSS", "DN")},
        {"n": (2.5, 0.5, "TAIL", "VSS", "DN")},
        {"n": (2.5, 0.5, "TAIL", "VSS", "DN")},
        {"n": (2, 0.3, "DP", "OUTB", "OUTA"), "p": (2, 0.3, "VDD", "OUTB", "OUTA")},
        {"n": (2, 0.3, "DN", "OUTA", "OUTB"), "p": (2, 0.3, "VDD", "OUTA", "OUTB")},
        {"n": (0.42, 0.5, "VSS", "OUTA", "DONE"), "p": (2, 0.15, "VDD", "OUTA", "DONE")},
        {"n": (0.42, 0.5, "VSS", "OUTB", "OBD"), "p": (2, 0.15, "VDD", "OUTB", "OBD")},
        inv("DONE", "S1"), inv("S1", "EVS"), inv("EVD", "EVDB"),
        {"n": (1, 0.15, "EVALB", "EVS", "EVM"), "p": (1, 0.15, "VDD", "EVS", "EVALB")},
        {"n": (1, 0.15, "EVM", "EVDB", "VSS"), "p": (1, 0.15, "VDD", "EVDB", "EVALB")},
        {"n": (1, 0.15, "VSS", "EVALB", "EVAL"), "p": (2, 0.15, "VDD", "EVALB", "EVAL")},
        {"n": (1, 0.15, "VSS", "EVALB", "EVAL"), "p": (2, 0.15, "VDD", "EVALB", "EVAL")},
        {"n": (1, 0.15, "LEB", "CLKI", "LEM"), "p": (1, 0.15, "VDD", "CLKI", "LEB")},
        {"n": (1, 0.15, "LEM", "EVD", "VSS"), "p": (1, 0.15, "VDD", "EVD", "LEB")},
        inv("LEB", "LE"),
        {"n": (0.5, 0.15, "VSS", "CLKI", "PREB"), "p": (2, 0.15, "VDD", "CLKI", "PRM")},
        {"n": (0.5, 0.15, "VSS", "EVD", "PREB"), "p": (2, 0.15, "PRM", "EVD", "PREB")},
        inv("PREB", "PRE"),
    ]
    for column in columns:
        logic.column(**column)
    logic.place()
    first_vdd = min(logic.terms["VDD"])
    first_vss = min(logic.terms["VSS"])
    logic.tie("VDD", first_vdd)
    logic.tie("VSS", first_vss)
    logic.extend("EVAL", RAIL_X["EVAL"])
    logic.extend("PRE", PRE_X)

    # slow inverter chain for the evaluation window, under the logic row
    chain = Block(Canvas(top), LEFT + 2.0, n_width=0.42, p_width=0.84)
    nets = ["EVS"] + [f"E{k}" for k in range(1, 14)] + ["EVD"]
    for k in range(14):
        chain.column(**inv(nets[k], nets[k + 1], 0.42, 0.84, 1.0))
    chain.place()
    evs_x = min(chain.terms["EVS"])
    evd_x = max(chain.terms["EVD"])
    logic.extend("EVS", evs_x)
    logic.extend("EVD", evd_x)
    logic.draw()
    chain.place()
    chain.assign()
    chain.canvas.dy = -logic.height - chain.height
    chain.draw(rail_left=LEFT)
    for net, x in (("EVS", evs_x), ("EVD", evd_x)):
        upper = logic.canvas.y(logic.track_y[net])
        lower = chain.canvas.y(chain.track_y[net])
        logic.canvas.via(x, logic.track_y[net])
        chain.canvas.via(x, chain.track_y[net])
        whole.box("met2", x - 0.1, lower, x + 0.1, upper)
    logic.canvas.via(RAIL_X["EVAL"], logic.track_y["EVAL"])
    logic.canvas.via(PRE_X, logic.track_y["PRE"])
    bitlines.canvas.via(PRE_X, bitlines.track_y["PRE"])
    whole.box("met2", PRE_X - 0.1, logic.canvas.y(logic.track_y["PRE"]), PRE_X + 0.1, 0)
    whole.box("met2", PRE_X - 0.1, height, PRE_X + 0.1, height + bitlines.track_y["PRE"])

    # crossbar rails, the supplies on to the rails of the outer rows and each select
    # node only over the three lines that it holds off
    ends = {"EVAL": (logic.canvas.y(logic.track_y["EVAL"]), height - 0.3),
            "VDD": (-logic.height, height + bitlines.height),
            "VSS": (chain.canvas.y(0), height)}
    for k in range(15):
        ends[f"X{k}"] = (k * ROW + 0.3, (min(k + 3, 15) + 1) * ROW - 0.3)
    for name, x in RAIL_X.items():
        bottom, top_end = ends.get(name, (0.3, height - 0.3))
        whole.box("met2", x - 0.13, bottom, x + 0.13, top_end)
    whole.via(RAIL_X["VDD"], -logic.height)
    whole.via(RAIL_X["VDD"], height + bitlines.height)
    whole.via(RAIL_X["VSS"], chain.canvas.y(0))

    # ports and probed nets
    for name in RAILS:
        if name.startswith("T"):
            whole.label("met2", name, RAIL_X[name], 0.5)
    whole.label("met2", "EVAL", RAIL_X["EVAL"], 0.5)
    whole.label("met2", "PRE", PRE_X, 0.5)
    whole.label("met1", "VDD", 0, ROW)
    whole.label("met1", "VSS", 0, 0)
    for net in ("CLK", "LE", "CLKI", "EVD"):
        logic.label(net)
    size = (ROW_END - LEFT, height + bitlines.height + logic.height + chain.height)
    return top, row, size



if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    out.mkdir(parents=True, exist_ok=True)

    print("drawing sutel_latch")
    latch, block = draw_latch()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(latch)
    library.write_gds(out / "sutel_latch.gds")
    print(f"  {block.x1 - block.x0 + 1.2:.2f} x {block.height:.2f} um")

    print("drawing sutel_rom")
    rom, row, size = draw_rom()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(rom, row)
    library.write_gds(out / "sutel_rom.gds")
    print(f"  {size[0]:.2f} x {size[1]:.2f} um")
