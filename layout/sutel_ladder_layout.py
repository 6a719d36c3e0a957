# SUTEL reference ladder layout

import importlib.util
import math
import sys
from pathlib import Path

import gdstk

# load the ROM layout's helpers by path
_spec = importlib.util.spec_from_file_location(
    "sutel_layout", Path(__file__).resolve().parent / "sutel_layout.py")
_rom = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_rom)
Canvas, LAYERS, snap = _rom.Canvas, _rom.LAYERS, _rom.snap

LADDER_LAYERS = dict(LAYERS, polyres=(66, 13), rpm=(86, 20), via3=(70, 44),
                     met4=(71, 20), capm=(89, 44))

# resistor unit, sky130_fd_pr__res_high_po w 1.41 l 9.64 as the kit's generator draws it
UNIT_W = 1.41
UNIT_L = 9.64
HEAD = 2.08      # poly past the body at each end, holds the 2 um contact slots
PITCH = 2.2      # unit pitch, room for one second-metal riser between units
RING_GAP = 0.6   # poly to the substrate ring, over the 0.48 um of poly.9
RING = 0.3       # ring width

# tap capacitor, sky130_fd_pr__cap_mim_m3_1 22.2 x 22.2
CAP = 22.2
CAP_ROW_GAP = 1.0
PLATE_INSET = 0.195   # fourth-metal top plate inside the cap, as the kit's generator
PLATE_CLEAR = 0.45    # channel wire to a top plate, over the 0.4 um that wide metal asks
VIA3_INSET = 0.4
VIA3_PITCH = 0.8      # twice the kit's pitch, since the plate carries no current at DC
WIRE = 0.4            # fourth-metal wire and third-metal track, wide enough for via3
WIRE_PITCH = 0.8
TRACK_PITCH = 0.7
PLANE_TOP = 1.2       # plate past the top caps, so the tracks lie 1.6 um from capm
RISER = 0.3


class Sheet(Canvas):
    """Canvas with the resistor and MIM layers and the upper vias."""

    def box(self, layer, x0, y0, x1, y1):
        ya, yb = self.y(y0), self.y(y1)
        layer_number, datatype = LADDER_LAYERS[layer]
        self.cell.add(gdstk.rectangle(
            (snap(min(x0, x1)), snap(min(ya, yb))), (snap(max(x0, x1)), snap(max(ya, yb))),
            layer=layer_number, datatype=datatype))

    def via2(self, x, y):
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met2", x - 0.15, y - 0.185, x + 0.15, y + 0.185)
        self.box("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def via3(self, x, y):
        self.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met3", x - 0.19, y - 0.16, x + 0.19, y + 0.16)
        self.box("met4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def draw_unit(sheet, x, y):
    """One resistor unit, its body centred on (x, y)."""
    half = UNIT_W / 2
    end = UNIT_L / 2 + HEAD
    sheet.box("poly", x - half, y - end, x + half, y + end)
    sheet.box("polyres", x - half, y - UNIT_L / 2, x + half, y + UNIT_L / 2)
    sheet.box("npc", x - half - 0.095, y - end - 0.095, x + half + 0.095, y + end + 0.095)

    # contact both heads
    for side in (1, -1):
        inner = y + side * UNIT_L / 2
        for slot in (-0.355, 0.355):
            sheet.box("licon", x + slot - 0.095, inner, x + slot + 0.095, inner + side * 2.0)
        sheet.box("li", x - half, inner - side * 0.08, x + half, y + side * end)
        sheet.box("met1", x - half + 0.05, inner - side * 0.055, x + half - 0.05,
                  y + side * (end - 0.03))
        for row in range(6):
            middle = inner + side * (0.095 + row * 0.36)
            for column in (-0.54, -0.18, 0.18, 0.54):
                sheet.box("mcon", x + column - 0.085, middle - 0.085, x + column + 0.085,
                          middle + 0.085)


def head_y(y, side):
    return y + side * (UNIT_L / 2 + HEAD / 2)


def draw_cap(sheet, x0, y0):
    """One MIM capacitor, its lower left corner on (x0, y0)."""
    sheet.box("capm", x0, y0, x0 + CAP, y0 + CAP)
    sheet.box("met4", x0 + PLATE_INSET, y0 + PLATE_INSET, x0 + CAP - PLATE_INSET,
              y0 + CAP - PLATE_INSET)
    count = int((CAP - 2 * VIA3_INSET - 0.2) / VIA3_PITCH + 1e-6) + 1
    start = (CAP - (count - 1) * VIA3_PITCH) / 2
    for column in range(count):
        for row in range(count):
            x = x0 + start + column * VIA3_PITCH
            y = y0 + start + row * VIA3_PITCH
            sheet.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def draw_ring(sheet, x0, y0, x1, y1):
    """Substrate tap ring on VSS, its outer edge on (x0, y0) to (x1, y1)."""
    half = RING / 2
    sheet.box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    for a, b, c, d in ((x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
                       (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)):
        sheet.box("tap", a, b, c, d)
        sheet.box("met1", a, b, c, d)
    for y in (y0 + half, y1 - half):
        sheet.box("li", x0 + half - 0.085, y - 0.085, x1 - half + 0.085, y + 0.085)
    for x in (x0 + half, x1 - half):
        sheet.box("li", x - 0.085, y0 + half - 0.085, x + 0.085, y1 - half + 0.085)

    # place contacts every 0.5 um, clear of the corners
    points = []
    for y in (y0 + half, y1 - half):
        points += [(x0 + 0.6 + 0.5 * step, y) for step in range(int((x1 - x0 - 1.2) / 0.5) + 1)]
    for x in (x0 + half, x1 - half):
        points += [(x, y0 + 0.6 + 0.5 * step) for step in range(int((y1 - y0 - 1.2) / 0.5) + 1)]
    for x, y in points:
        for layer in ("licon", "mcon"):
            sheet.box(layer, x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def assign_tracks(spans, clearance=0.6):
    """Track index for each (low, high) span, first fit in order of low, and the count."""
    tracks = []
    level = {}
    for name in sorted(spans, key=lambda name: spans[name][0]):
        low, high = spans[name]
        for index, used in enumerate(tracks):
            if all(high + clearance < other_low or other_high + clearance < low
                   for other_low, other_high in used):
                break
        else:
            index = len(tracks)
            tracks.append([])
        tracks[index].append((low, high))
        level[name] = index
    return level, len(tracks)


def cap_grid(caps):
    """Columns and rows of the capacitor array, about 1.6 times as many rows as columns."""
    columns = max(1, round(math.sqrt(caps / 1.6)))
    return columns, math.ceil(caps / columns)


def draw_ladder(units=16, name=None):
    taps = units - 1
    cell = gdstk.Cell(name or ("sutel_ladder" if units == 16 else f"sutel_ladder{units}"))
    sheet = Sheet(cell)
    columns, rows = cap_grid(taps)

    # place the capacitors on one third-metal VSS plate
    # Tap k's capacitor sits in column (k - 1) // rows, row (k - 1) % rows from the top, so
    # each part of the resistor row feeds the column under it. A column's wires run in a
    # channel on its left, the top row's wire nearest the column.
    channel = 2 * (PLATE_CLEAR - PLATE_INSET) + WIRE + (rows - 1) * WIRE_PITCH
    cap_left = [0.3 + channel + column * (CAP + channel) for column in range(columns)]
    array_top = 0.5 + CAP + (rows - 1) * (CAP + CAP_ROW_GAP)
    plane_top = array_top + PLANE_TOP
    width = cap_left[-1] + CAP + 0.5
    sheet.box("met3", 0, 0, width, plane_top)
    wire_x, jog_y, cap_x = {}, {}, {}
    for k in range(1, taps + 1):
        column, row = divmod(k - 1, rows)
        cap_x[k] = cap_left[column]
        y0 = array_top - CAP - row * (CAP + CAP_ROW_GAP)
        draw_cap(sheet, cap_x[k], y0)
        wire_x[k] = cap_x[k] + PLATE_INSET - PLATE_CLEAR - WIRE / 2 - row * WIRE_PITCH
        jog_y[k] = y0 + CAP - 1.0

    # place the resistor row with a dummy unit at each end
    # Gap g lies between units g and g + 1 and carries one riser (VREF in gap 0, TAPk in
    # gap k, VREFH in the last), so every unit has the same metal on both sides.
    unit_x = [width / 2 + (index - (units + 1) / 2) * PITCH for index in range(units + 2)]
    gap_x = [x + PITCH / 2 for x in unit_x[:-1]]

    # assign the third-metal tracks from the risers to the channels
    spans = {k: (min(gap_x[k], wire_x[k]) - 0.3, max(gap_x[k], wire_x[k]) + 0.3)
             for k in range(1, taps + 1)}
    level, count = assign_tracks(spans)
    track_y = {k: plane_top + 0.6 + level[k] * TRACK_PITCH for k in level}
    band_top = plane_top + 0.6 + (count - 1) * TRACK_PITCH + WIRE / 2

    # draw the units inside a substrate ring
    end = UNIT_L / 2 + HEAD
    ring_bottom = band_top + 0.8
    unit_y = ring_bottom + RING + RING_GAP + end
    left = unit_x[0] - UNIT_W / 2 - RING_GAP - RING
    right = unit_x[-1] + UNIT_W / 2 + RING_GAP + RING
    top = unit_y + end + RING_GAP + RING
    draw_ring(sheet, left, ring_bottom, right, top)
    sheet.box("rpm", unit_x[0] - UNIT_W / 2 - 0.2, unit_y - end - 0.2,
              unit_x[-1] + UNIT_W / 2 + 0.2, unit_y + end + 0.2)
    for x in unit_x:
        draw_unit(sheet, x, unit_y)

    # short the dummies to the ring
    for x, edge in ((unit_x[0], left), (unit_x[-1], right)):
        for side in (1, -1):
            middle_y = head_y(unit_y, side)
            sheet.box("met1", edge + RING / 2, middle_y - 0.3, x, middle_y + 0.3)

    # join the units in a serpentine, odd taps on top and even taps below
    for k in range(1, taps + 1):
        middle_y = head_y(unit_y, 1 if k % 2 else -1)
        sheet.box("met1", unit_x[k], middle_y - HEAD / 2 + 0.03, unit_x[k + 1],
                  middle_y + HEAD / 2 - 0.03)
        sheet.via(gap_x[k], middle_y)

    # bring VREF and VREFH from the outer units to their gaps
    ends = {0: (1, -1), units: (units, -1 if units % 2 == 0 else 1)}
    for gap, (unit, side) in ends.items():
        middle_y = head_y(unit_y, side)
        sheet.box("met1", gap_x[gap], middle_y - 0.3, unit_x[unit], middle_y + 0.3)
        sheet.via(gap_x[gap], middle_y)

    # run the risers to the top edge and label the ports there
    cell_top = top + 1.0
    for gap, x in enumerate(gap_x):
        if gap in ends:
            low = head_y(unit_y, -1) - 0.16
        else:
            low = track_y[gap] - 0.185
        sheet.box("met2", x - RISER / 2, low, x + RISER / 2, cell_top)
        text = "VREF" if gap == 0 else "VREFH" if gap == units else f"TAP{gap}"
        sheet.label("met2", text, x, cell_top - 0.2)

    # draw the tracks and the channel wires down to each top plate
    for k in range(1, taps + 1):
        y = track_y[k]
        low, high = spans[k]
        sheet.box("met3", low + 0.05, y - WIRE / 2, high - 0.05, y + WIRE / 2)
        sheet.via2(gap_x[k], y)
        sheet.via3(wire_x[k], y)
        x = wire_x[k]
        sheet.box("met4", x - WIRE / 2, jog_y[k] - WIRE / 2, x + WIRE / 2, y + 0.2)
        sheet.box("met4", x - WIRE / 2, jog_y[k] - WIRE / 2, cap_x[k] + 0.6, jog_y[k] + WIRE / 2)

    # tie the plate to the ring's lower corners
    for x in (left + RING / 2, right - RING / 2):
        sheet.via(x, ring_bottom + RING / 2)
        sheet.box("met2", x - RISER / 2, plane_top - 0.985, x + RISER / 2,
                  ring_bottom + RING / 2 + 0.16)
        for y in (plane_top - 0.8, plane_top - 0.35):
            sheet.via2(x, y)
    sheet.label("met1", "VSS", left + RING / 2, unit_y)

    (x0, y0), (x1, y1) = cell.bounding_box()
    return cell, (x1 - x0, y1 - y0)


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    out.mkdir(parents=True, exist_ok=True)

    print("drawing sutel_ladder")
    ladder, size = draw_ladder()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(ladder)
    library.write_gds(out / "sutel_ladder.gds")
    print(f"  {size[0]:.2f} x {size[1]:.2f} um")
