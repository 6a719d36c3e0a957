# SUTEL comparator layout

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sutel_layout import GAP, IMPLANT, SD, Block, Canvas, snap  # noqa: E402

# Both halves come from the same code, drawn in um from the centre line and mirrored onto the
# left with the nets of the two sides exchanged (OUTA and OUTB, DP and DN, IN and REF, SD and
# S). Only the crossings on the centre line and the T driver have no mirror image.

# vertical plan, um from the VSS rail
CLK_LOW = 0.65
TAIL_Y = 1.05
TAIL_W = 1.0
TAIL_TRACK = 2.55
INPUT_LOW = 3.11
INPUT_HIGH = 3.67
PAD_Y = 4.17
STRIP_Y = 4.52
TRACK_PITCH = 0.5

# DP and DN, and OUTA and OUTB, each on four tracks
# The outer two run out to the devices and the inner two only close a second crossing, so
# the long tracks of a pair lie three pitches apart.
DRAIN = [7.6 + index * TRACK_PITCH for index in range(4)]
MID_VSS = DRAIN[3] + 0.8
LATCH_N = MID_VSS + 0.45
OUT = [LATCH_N + 2.4 + index * TRACK_PITCH for index in range(4)]
LATCH_P = OUT[3] + 0.47
HEIGHT = LATCH_P + 2.0
CLK_HIGH = HEIGHT - 0.65

# grounded plates on met2 midway between each pair of crossings and its neighbours
SHIELDS = [DRAIN[0] - 0.8, MID_VSS, OUT[0] - 0.8, OUT[3] + 0.8]
SHIELD_X = 3.3

# input pair, two strips of four fingers W 2.5 with a dummy at each end
# Seen from the centre line, each half runs dummy, own, other, other, own, dummy, so the left
# strip reads A B B A and the right B A A B. Both devices have their centroid on the centre
# line and two fingers with the source on either side, and the left half is the mirror image
# of the right with A and B exchanged. The fingers are W 2.5 because the kit's mismatch grows
# as a finger narrows. Its model gives eight W 1.25 fingers 26 % more threshold spread than
# one W 10 device, and four W 2.5 fingers 11 % more.
FINGER_W = 2.5
FINGER_L = 0.5
REGION = 0.29
FINGER_PITCH = FINGER_L + REGION
FINGERS = 4
STRIP_IN = 0.255
GATES = [STRIP_IN + REGION + index * FINGER_PITCH for index in range(FINGERS + 2)]
STRIP_END = GATES[-1] + FINGER_L + REGION
OWN_GATES = [GATES[1], GATES[4]]
OTHER_DRAIN = GATES[2] + FINGER_L + REGION / 2

# the DP loop's column between the strip's drain contacts, and where the grounded track
# between the outer tracks of a group begins
LOOP_X = 0.8
PAIR_SHIELD_X = 1.35

# the DP reset drain's step between the strip's drain contacts
STEP_X = 2.35
STEP_Y = DRAIN[3] + 0.4

# tail in four fingers W 1, TAIL on the centre line and at both ends
TAIL_GATES = [(0.145, 0.295), (0.585, 0.735)]

# latch columns, from the centre line outwards
LATCH_IN = 0.6
SHORT = 0.15
LONG = 0.3

# vias of a crossing's upper net sit this far either side of the centre line
CROSS = 0.4

# side stages
COLUMN = SD + SHORT + SD + GAP
SIDE_X = 3.7
STRAP_X = 9.4
LEVELS = {"other": OUT[0], "own": OUT[3], "sense": OUT[2], "T": OUT[1]}


class Half(Canvas):
    """Draws in um from the centre line at axis, mirrored onto the left half when left is set."""

    def __init__(self, cell, axis, left=False, dy=0.0):
        super().__init__(cell, dy)
        self.axis = axis
        self.left = left

    def x(self, value):
        value = snap(value)
        return self.axis - value if self.left else self.axis + value

    def box(self, layer, x0, y0, x1, y1):
        super().box(layer, self.x(x0), y0, self.x(x1), y1)

    def label(self, layer, text, x, y):
        super().label(layer, text, self.x(x), y)


def track(canvas, x0, x1, y):
    canvas.box("met1", x0 - 0.145, y - 0.115, x1 + 0.145, y + 0.115)


def side_names(left):
    """Nets of one half, its own output, drain and sense node, and the other half's output."""
    if left:
        return {"out": "OUTA", "other_out": "OUTB", "drain": "DP", "sense": "SD"}
    return {"out": "OUTB", "other_out": "OUTA", "drain": "DN", "sense": "S"}


def draw_tail_half(canvas):
    # join the gates under the tail
    for x0, x1 in TAIL_GATES:
        canvas.box("poly", x0, CLK_LOW, x1, TAIL_Y + TAIL_W + 0.13)
    canvas.box("poly", 0, CLK_LOW - 0.175, TAIL_GATES[-1][1], CLK_LOW + 0.175)

    # run the source to the rail and the drain up to the tail track
    bottom, top = canvas.sd_contact(0.44, TAIL_Y, TAIL_Y + TAIL_W)
    canvas.li_column(0.44, 0, top)
    bottom, top = canvas.sd_contact(0.88, TAIL_Y, TAIL_Y + TAIL_W)
    canvas.li_column(0.88, bottom, TAIL_TRACK + 0.085)
    canvas.mcon(0.88, TAIL_TRACK)


def draw_strip_half(canvas):
    top = STRIP_Y + FINGER_W
    canvas.box("diff", STRIP_IN, STRIP_Y, STRIP_END, top)

    # place the gates, the other device's two joined by a bar under their drain
    for x0 in GATES:
        canvas.box("poly", x0, PAD_Y, x0 + FINGER_L, top + 0.13)
    canvas.box("poly", GATES[2], PAD_Y - 0.175, GATES[3] + FINGER_L, PAD_Y + 0.175)

    # take the drains up to their tracks, the dummies' outer ends included
    own = [STRIP_IN + REGION / 2, GATES[1] - REGION / 2, GATES[4] + FINGER_L + REGION / 2,
           STRIP_END - REGION / 2]
    for x, drain_y in [(x, DRAIN[0]) for x in own] + [(OTHER_DRAIN, DRAIN[3])]:
        bottom, high = canvas.sd_contact(x, STRIP_Y, top)
        canvas.li_column(x, bottom, drain_y)
        canvas.mcon(x, drain_y)

    # take the gates down to the input tracks
    for x, input_y in [(x0 + FINGER_L / 2, INPUT_HIGH) for x0 in OWN_GATES] + [(OTHER_DRAIN, INPUT_LOW)]:
        canvas.pad(x, PAD_Y)
        canvas.li_column(x, PAD_Y, input_y)
        canvas.mcon(x, input_y)

    # contact the tail between the fingers
    for x0 in (GATES[2], GATES[4]):
        x = x0 - REGION / 2
        low, high = canvas.sd_contact(x, STRIP_Y, top)
        canvas.li_column(x, TAIL_TRACK, high)
        canvas.mcon(x, TAIL_TRACK)

    # tie the dummy gates to the VSS line along the pads
    for x0 in (GATES[0], GATES[-1]):
        canvas.pad(x0 + FINGER_L / 2, PAD_Y)
        canvas.mcon(x0 + FINGER_L / 2, PAD_Y)


def draw_latch_half(canvas):
    n_top = LATCH_N + 2.0
    p_top = LATCH_P + 1.0
    regions = [LATCH_IN]
    for length in (LONG, LONG, SHORT, SHORT):
        regions.append(regions[-1] + REGION + length)
    centres = [x + REGION / 2 for x in regions]

    # place XM3 in one finger under two of XM5, then the reset devices XM7 and XM9
    # XM3's threshold reaches the input through the first phase's gain, so it keeps its
    # W 2 in one finger. XM5's hardly reaches it, so XM5 takes two fingers in the PMOS row.
    canvas.box("diff", regions[0], LATCH_N, regions[1] + REGION, n_top)
    canvas.box("diff", regions[0], LATCH_P, regions[4] + REGION, p_top)
    x0 = regions[0] + REGION
    canvas.box("poly", x0, LATCH_N - 0.13, x0 + LONG, p_top + 0.13)
    x0 = regions[1] + REGION
    canvas.box("poly", x0, OUT[0], x0 + LONG, p_top + 0.13)
    for index in (2, 3):
        x0 = regions[index] + REGION
        canvas.box("poly", x0, LATCH_P - 0.13, x0 + SHORT, CLK_HIGH)

    # contact the cross-coupled gates
    canvas.box("poly", regions[0] + REGION, OUT[0] - 0.175, regions[2], OUT[0] + 0.175)
    canvas.pad(centres[1], OUT[0])
    canvas.mcon(centres[1], OUT[0])

    # contact the clock over the DP reset device's drain
    canvas.box("poly", regions[3] - SHORT, CLK_HIGH - 0.175, centres[4] + 0.135, CLK_HIGH + 0.175)
    canvas.pad(centres[4], CLK_HIGH)
    canvas.mcon(centres[4], CLK_HIGH)

    # join the output drains, the inner column on to the second crossing
    low, high = canvas.sd_contact(centres[0], LATCH_N, n_top)
    canvas.li_column(centres[0], low, OUT[3])
    canvas.mcon(centres[0], OUT[1])
    for index in (0, 2):
        x = centres[index]
        low, high = canvas.sd_contact(x, LATCH_P, p_top)
        canvas.li_column(x, OUT[3], high)
        canvas.mcon(x, OUT[3])

    # take the latch source and the reset drain down to the drain tracks
    # The source lands on the strip's drain contact beside it. The reset drain steps inwards
    # above the drain tracks, clear of the other side's drain coming up from the strip.
    low, high = canvas.sd_contact(centres[1], LATCH_N, n_top)
    canvas.li_column(centres[1], DRAIN[0] - 0.085, high)
    canvas.box("li", GATES[1] - REGION / 2, DRAIN[0] - 0.085, centres[1] + 0.085, DRAIN[0] + 0.085)
    low, high = canvas.sd_contact(centres[4], LATCH_P, p_top)
    canvas.li_column(centres[4], STEP_Y - 0.085, high)
    canvas.box("li", STEP_X - 0.085, STEP_Y - 0.085, centres[4] + 0.085, STEP_Y + 0.085)
    canvas.li_column(STEP_X, DRAIN[0], STEP_Y + 0.085)
    canvas.mcon(STEP_X, DRAIN[0])

    # tie the PMOS sources to VDD
    for index in (1, 3):
        low, high = canvas.sd_contact(centres[index], LATCH_P, p_top)
        canvas.li_column(centres[index], low, HEIGHT)

    # add implants and pad cuts
    canvas.box("nsdm", LATCH_IN - 0.125, MID_VSS + 0.255, SIDE_X - 0.5, n_top + 0.3)
    canvas.box("psdm", LATCH_IN - 0.125, LATCH_P - 0.125, SIDE_X - 0.5, p_top + 0.125)
    canvas.box("npc", 0, n_top + 0.2, SIDE_X - 0.5, LATCH_P - 0.2)
    canvas.box("npc", regions[3] - 0.3, CLK_HIGH - 0.2, SIDE_X - 0.5, CLK_HIGH + 0.2)
    return centres


def draw_tracks_half(canvas, centres):
    """Drain tracks out to the strip, and the short feeds of the second crossings.

    The inner tracks of each group reach only the nearest free column, and a grounded track
    runs between the outer two beyond that, because coupling between the two nets of a pair
    raises the latch's share of the offset at the input.
    """
    track(canvas, CROSS, STRIP_END - REGION / 2, DRAIN[0])
    track(canvas, CROSS, OTHER_DRAIN, DRAIN[3])

    # close the second crossings through short columns
    canvas.li_column(CROSS, DRAIN[1], DRAIN[3])
    canvas.li_column(LOOP_X, DRAIN[0], DRAIN[2])
    canvas.li_column(CROSS, OUT[0], OUT[2])
    for x, y in ((CROSS, DRAIN[1]), (CROSS, DRAIN[3]), (LOOP_X, DRAIN[0]), (LOOP_X, DRAIN[2]),
                 (CROSS, OUT[0]), (CROSS, OUT[2])):
        canvas.mcon(x, y)
    track(canvas, CROSS, LOOP_X, DRAIN[2])
    track(canvas, CROSS, centres[0], OUT[1])

    # ground a track between the outer two of each group
    for tracks, end in ((DRAIN, STRIP_END - REGION / 2), (OUT, SHIELD_X)):
        y = (tracks[0] + tracks[3]) / 2
        track(canvas, PAIR_SHIELD_X, end, y)
        canvas.via(SHIELD_X, y)


def draw_side(canvas, left, edge):
    """Split-sense stage, isolation buffer and the rail drivers or their dummy copy."""
    names = side_names(left)
    out, other, sense = names["out"], names["other_out"], names["sense"]
    level = {name: y - MID_VSS for name, y in LEVELS.items()}
    block = Block(canvas, SIDE_X, n_width=1.0, p_width=1.0, height=HEIGHT - MID_VSS,
                  tracks={other: level["other"], out: level["own"], sense: level["sense"],
                          sense + "N": level["other"], sense + "I": level["sense"],
                          "TB": level["other"], "T": level["T"]})
    block.column(n=(0.42, SHORT, "VSS", other, sense), p=(1, SHORT, out, other, sense))
    block.column(n=(0.5, SHORT, "VSS", sense, sense + "N"), p=(1, SHORT, "VDD", sense, sense + "N"))
    block.column(n=(0.5, SHORT, "VSS", sense + "N", sense + "I"),
                 p=(1, SHORT, "VDD", sense + "N", sense + "I"))
    if left:
        # stand MOS capacitors in for the rail drivers' gates
        block.column(n=(1, SHORT, "VSS", "SDI", "VSS"), p=(1, SHORT, "VDD", "SDI", "VDD"))
        block.column(p=(1, SHORT, "VDD", "SDI", "VDD"))
    else:
        # drive TB from SI, then T from TB
        # Each W 2 PMOS is two fingers of W 1, the height of the side stages' PMOS row.
        block.column(n=(1, SHORT, "VSS", "SI", "TB"), p=(1, SHORT, "VDD", "SI", "TB"))
        block.column(p=(1, SHORT, "TB", "SI", "VDD"))
        block.column(n=(1, SHORT, "VSS", "TB", "T"), p=(1, SHORT, "VDD", "TB", "T"))
        block.column(p=(1, SHORT, "T", "TB", "VDD"))
        block.extend("T", edge - 0.35)
        block.extend("TB", edge - 0.35)
    block.extend(out, CROSS)
    block.extend(other, CROSS)
    return block


def crossing(canvas, over_left, under_left):
    """Two tracks that change places on the centre line, over_left's net bridging on met2."""
    low, high = min(over_left, under_left), max(over_left, under_left)
    canvas.box("met1", -CROSS, under_left - 0.115, 0.07, under_left + 0.115)
    canvas.box("met1", -0.07, low - 0.115, 0.07, high + 0.115)
    canvas.box("met1", -0.07, over_left - 0.115, CROSS, over_left + 0.115)
    canvas.via(-CROSS, over_left)
    canvas.via(CROSS, under_left)
    canvas.box("met2", -CROSS, over_left - 0.07, 0.07, over_left + 0.07)
    canvas.box("met2", -0.07, low - 0.07, 0.07, high + 0.07)
    canvas.box("met2", -0.07, under_left - 0.07, CROSS, under_left + 0.07)


def crossing_pair(canvas, tracks, own_first):
    """Two crossings of a net pair, the second the mirror image of the first a track pair up.

    Whichever net bridges in one crossing passes under in the other, and each pair sits midway
    between two grounded met2 plates, so both nets see the same bridge and the same plates.
    """
    if own_first:
        crossing(canvas, tracks[0], tracks[1])
        crossing(canvas, tracks[3], tracks[2])
    else:
        crossing(canvas, tracks[1], tracks[0])
        crossing(canvas, tracks[2], tracks[3])


def rail(canvas, x0, x1, y, implant):
    """Supply rail with its tap, contacts placed symmetrically about the centre line.

    The implant runs 0.125 um past the tap on every side, past the metal's ends too.
    """
    canvas.box("met1", x0, y - 0.24, x1, y + 0.24)
    canvas.box("tap", x0 + 0.05, y - 0.13, x1 - 0.05, y + 0.13)
    canvas.box(implant, x0 + 0.05 - IMPLANT, y - 0.13 - IMPLANT, x1 - 0.05 + IMPLANT,
               y + 0.13 + IMPLANT)
    canvas.box("li", x0 + 0.05, y - 0.085, x1 - 0.05, y + 0.085)
    x = 0.25
    while x < max(abs(x0), abs(x1)) - 0.3:
        for position in (x, -x):
            if min(x0, x1) + 0.3 < position < max(x0, x1) - 0.3:
                canvas.box("licon", position - 0.085, y - 0.085, position + 0.085, y + 0.085)
                canvas.box("mcon", position - 0.085, y - 0.085, position + 0.085, y + 0.085)
        x += 0.5


def draw_comparator():
    cell = gdstk.Cell("sutel_comparator")
    left_width = snap(SIDE_X + 5 * COLUMN - GAP + 0.8)
    right_width = snap(SIDE_X + 7 * COLUMN - GAP + 0.8)
    axis = left_width
    centre = Half(cell, axis)
    clock_x = right_width - 0.5

    # run the supplies across the cell
    rail(centre, -left_width, right_width, 0, "psdm")
    rail(centre, -left_width, right_width, HEIGHT, "nsdm")
    centre.box("nwell", -left_width - 0.2, LATCH_P - 0.22, right_width + 0.2, HEIGHT + 0.6)

    # run the clock along the bottom and the top, joined at the right edge
    for y in (CLK_LOW, CLK_HIGH):
        centre.box("met1", -left_width, y - 0.13, right_width, y + 0.13)
        centre.via(clock_x, y)
    centre.box("met2", clock_x - 0.13, CLK_LOW, clock_x + 0.13, CLK_HIGH)

    # draw the tail and the strip's implants and pad cut across the centre line
    centre.box("diff", -1.025, TAIL_Y, 1.025, TAIL_Y + TAIL_W)
    centre.box("nsdm", -1.15, TAIL_Y - 0.125, 1.15, TAIL_Y + TAIL_W + 0.125)
    centre.box("npc", -0.3, CLK_LOW - 0.2, 0.3, CLK_LOW + 0.2)
    centre.pad(0, CLK_LOW)
    centre.mcon(0, CLK_LOW)
    centre.box("nsdm", -STRIP_END - 0.125, STRIP_Y - 0.125, STRIP_END + 0.125,
               STRIP_Y + FINGER_W + 0.125)
    centre.box("npc", -STRIP_END, PAD_Y - 0.2, STRIP_END, PAD_Y + 0.2)
    bottom, top = centre.sd_contact(0, TAIL_Y, TAIL_Y + TAIL_W)
    centre.li_column(0, bottom, TAIL_TRACK)
    centre.mcon(0, TAIL_TRACK)
    tail_end = GATES[4] - REGION / 2
    track(centre, -tail_end, tail_end, TAIL_TRACK)

    # cross the paired nets on the centre line
    crossing(centre, INPUT_HIGH, INPUT_LOW)
    crossing_pair(centre, DRAIN, True)
    crossing_pair(centre, OUT, False)

    # draw each half
    sides = {}
    for left in (False, True):
        half = Half(cell, axis, left)
        outer = left_width if left else right_width
        draw_tail_half(half)
        draw_strip_half(half)
        centres = draw_latch_half(half)
        draw_tracks_half(half, centres)
        track(half, CROSS, left_width - 0.35, INPUT_HIGH)
        track(half, CROSS, left_width - 0.35, INPUT_LOW)

        # ground the plates about the crossings at their outer ends, the top one to VDD
        for y in SHIELDS:
            half.box("met2", 0, y - 0.15, SHIELD_X + 0.13, y + 0.15)
        half.box("met2", SHIELD_X - 0.13, SHIELDS[0], SHIELD_X + 0.13, (OUT[0] + OUT[3]) / 2)
        half.box("met2", SHIELD_X - 0.13, SHIELDS[3], SHIELD_X + 0.13, HEIGHT)
        half.via(SHIELD_X, MID_VSS)
        half.via(SHIELD_X, HEIGHT)

        # run the dummy gates' VSS line along the pads out to the strap
        track(half, 0, STRAP_X, PAD_Y)

        # lay the side stages' VSS rail and strap it to the bottom rail
        half.box("met1", SIDE_X - 0.6, MID_VSS - 0.24, outer, MID_VSS + 0.24)
        half.box("tap", SIDE_X - 0.5, MID_VSS - 0.13, outer - 0.05, MID_VSS + 0.13)
        half.box("psdm", SIDE_X - 0.5 - IMPLANT, MID_VSS - 0.255, outer - 0.05 + IMPLANT,
                 MID_VSS + 0.255)
        half.box("li", SIDE_X - 0.5, MID_VSS - 0.085, outer - 0.05, MID_VSS + 0.085)
        x = SIDE_X - 0.25
        while x < outer - 0.3:
            half.box("licon", x - 0.085, MID_VSS - 0.085, x + 0.085, MID_VSS + 0.085)
            half.box("mcon", x - 0.085, MID_VSS - 0.085, x + 0.085, MID_VSS + 0.085)
            x += 0.5
        track(half, tail_end + 0.45, left_width - 0.35, TAIL_TRACK)
        for y in (0, TAIL_TRACK, PAD_Y, MID_VSS):
            half.via(STRAP_X, y)
        half.box("met2", STRAP_X - 0.13, 0, STRAP_X + 0.13, MID_VSS)

        side = Half(cell, axis, left, MID_VSS)
        block = draw_side(side, left, right_width)
        block.draw(rails=False)
        sides[left] = block

        # label the probed nets
        names = side_names(left)
        half.label("met1", names["drain"], 3.0, DRAIN[0])
        half.label("met1", names["out"], 2.5, OUT[3])
        block.label(names["sense"])

    # label the ports
    for net in ("T", "TB"):
        centre.label("met1", net, right_width - 0.4, MID_VSS + sides[False].track_y[net])
    centre.label("met1", "VSS", -left_width + 0.3, 0)
    centre.label("met1", "VDD", -left_width + 0.3, HEIGHT)
    centre.label("met1", "CLK", -left_width + 0.3, CLK_LOW)
    centre.label("met1", "IN", -left_width + 0.3, INPUT_HIGH)
    centre.label("met1", "REF", -left_width + 0.3, INPUT_LOW)
    return cell, (left_width + right_width, HEIGHT)


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    out.mkdir(parents=True, exist_ok=True)
    print("drawing sutel_comparator")
    comparator, size = draw_comparator()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(comparator)
    library.write_gds(out / "sutel_comparator.gds")
    print(f"  {size[0]:.2f} x {size[1]:.2f} um, {size[0] * size[1]:.0f} um2")
