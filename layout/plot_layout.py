# Drawn cells picture

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# layer, fill colour, opacity, in drawing order
STYLE = [
    ((64, 20), "#f4e26b", 0.35),  # nwell
    ((65, 20), "#2e9e3a", 0.8),   # diff
    ((65, 44), "#1b6e3f", 0.8),   # tap
    ((66, 20), "#d8262c", 0.75),  # poly
    ((67, 20), "#7b4fc9", 0.45),  # li1
    ((68, 20), "#3c8fe0", 0.4),   # met1
    ((69, 20), "#e04ca8", 0.4),   # met2
    ((70, 20), "#f29b38", 0.3),   # met3
    ((89, 44), "#8a6d3b", 0.35),  # capm
    ((71, 20), "#6bc4c0", 0.3),   # met4
]


def layers(cell, dx=0.0, dy=0.0):
    shapes = {}
    for polygon in cell.get_polygons():
        key = (polygon.layer, polygon.datatype)
        shapes.setdefault(key, []).append(polygon.points + (dx, dy))
    return shapes


def cell_shapes(path):
    return layers(gdstk.read_gds(path).top_level()[0])


def rom_with_latches(gds):
    """The ROM with its four latches in two pairs at the bit lines' end."""
    rom = gdstk.read_gds(gds / "sutel_rom.gds").top_level()[0]
    latch = gdstk.read_gds(gds / "sutel_latch.gds").top_level()[0]
    (rom_x0, rom_y0), (rom_x1, rom_y1) = rom.bounding_box()
    (latch_x0, latch_y0), (latch_x1, latch_y1) = latch.bounding_box()
    shapes = layers(rom)
    width, height = latch_x1 - latch_x0, latch_y1 - latch_y0
    left = rom_x1 - 2 * width - 0.5
    for index in range(4):
        dx = left + (index % 2) * (width + 0.5) - latch_x0
        dy = rom_y1 + 1.0 + (index // 2) * (height + 0.5) - latch_y0
        for key, points in layers(latch, dx, dy).items():
            shapes.setdefault(key, []).extend(points)
    return shapes


def bounds(shapes):
    points = [point for polygons in shapes.values() for polygon in polygons for point in polygon]
    xs = [point[0] for point in points]
    ys = [point[1] for point in points]
    return min(xs), min(ys), max(xs), max(ys)


def panel(axes, shapes, title, bar):
    x0, y0, x1, y1 = bounds(shapes)
    for key, colour, alpha in STYLE:
        if key in shapes:
            axes.add_collection(PolyCollection(shapes[key], facecolors=colour, edgecolors="none",
                                               alpha=alpha))

    # scale bar
    margin = 0.03 * (y1 - y0)
    bar_y = y0 - 2 * margin
    axes.plot([x0, x0 + bar], [bar_y, bar_y], color="black", linewidth=2)
    axes.text(x0 + bar / 2, bar_y - margin, f"{bar:g} um", ha="center", va="top", fontsize=7)
    axes.set_title(title, fontsize=8)
    axes.set_xlim(x0 - margin, x1 + margin)
    axes.set_ylim(bar_y - 4 * margin, y1 + margin)
    axes.set_aspect("equal")
    axes.axis("off")


def main():
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    out = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/layout.png")

    # each drawn cell on a panel of its own scale
    print(f"reading the drawn cells in {gds}")
    panels = [
        (rom_with_latches(gds), "ROM with four output latches", 10),
        (cell_shapes(gds / "sutel_comparator.gds"), "comparator", 5),
        (cell_shapes(gds / "sutel_ladder.gds"), "ladder", 20),
    ]
    # the ROM at full height, the comparator and the ladder stacked beside it
    figure = plt.figure(figsize=(8.0, 7.0), dpi=110)
    grid = figure.add_gridspec(2, 2, width_ratios=[1.0, 1.4], height_ratios=[1.0, 1.6])
    places = [grid[:, 0], grid[0, 1], grid[1, 1]]
    for place, (shapes, title, bar) in zip(places, panels):
        panel(figure.add_subplot(place), shapes, title, bar)
    figure.tight_layout(pad=0.3)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=110)
    print(f"wrote {out} ({out.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
