# Drawn ROM and latch picture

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
]


def layers(cell, dx=0.0, dy=0.0):
    shapes = {}
    for polygon in cell.get_polygons():
        key = (polygon.layer, polygon.datatype)
        shapes.setdefault(key, []).append(polygon.points + (dx, dy))
    return shapes


def main():
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    out = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/layout.png")

    print(f"reading {gds}/sutel_rom.gds and sutel_latch.gds")
    rom = gdstk.read_gds(gds / "sutel_rom.gds").top_level()[0]
    latch = gdstk.read_gds(gds / "sutel_latch.gds").top_level()[0]
    (rom_x0, rom_y0), (rom_x1, rom_y1) = rom.bounding_box()
    (latch_x0, latch_y0), (latch_x1, latch_y1) = latch.bounding_box()

    # four latches in two pairs at the bit lines' end
    shapes = layers(rom)
    width, height = latch_x1 - latch_x0, latch_y1 - latch_y0
    left = rom_x1 - 2 * width - 0.5
    for index in range(4):
        dx = left + (index % 2) * (width + 0.5) - latch_x0
        dy = rom_y1 + 1.0 + (index // 2) * (height + 0.5) - latch_y0
        for key, points in layers(latch, dx, dy).items():
            shapes.setdefault(key, []).extend(points)
    top = rom_y1 + 1.0 + 2 * height + 0.5

    span_x, span_y = rom_x1 - rom_x0, top - rom_y0
    figure, axes = plt.subplots(figsize=(2.4 * span_x / span_y * 4.4, 10.5), dpi=110)
    for key, colour, alpha in STYLE:
        if key in shapes:
            axes.add_collection(PolyCollection(shapes[key], facecolors=colour, edgecolors="none",
                                               alpha=alpha))

    # scale bar
    bar_y = rom_y0 - 3.0
    axes.plot([rom_x0, rom_x0 + 10], [bar_y, bar_y], color="black", linewidth=2)
    axes.text(rom_x0 + 5, bar_y - 1.0, "10 um", ha="center", va="top", fontsize=7)

    axes.set_xlim(rom_x0 - 1, rom_x1 + 1)
    axes.set_ylim(bar_y - 5, top + 1)
    axes.set_aspect("equal")
    axes.axis("off")
    figure.tight_layout(pad=0.2)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=110)
    print(f"wrote {out} ({out.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
