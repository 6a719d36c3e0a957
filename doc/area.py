#!/usr/bin/env python3
"""Channel area table."""
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"

# drawn cells and their copies in the channel
DRAWN = [("sutel_comparator", 15), ("sutel_rom", 1), ("sutel_latch", 4), ("sutel_ladder", 1)]

# undrawn blocks, by subcircuit and copies
UNDRAWN = [
    ("front end (difference amplifier, OTA and bias)", "sutel_frontend", 1),
    ("input and reference isolation RCs", "sutel_quantizer_isolation", 30),
]

# estimate rules, um
# A MIM plate is placed with 1 um to its neighbours on each side, a res_high_po body with its
# two contact heads (about 2.2 um each) and 0.4 um of spacing, and a MOS with its contacted
# source and drain and the gap to the next column. Transistor wiring is added at the drawn
# comparator's ratio of cell area to device area.
MIM_MARGIN = 1.0
RES_HEAD = 2.2
RES_SPACE = 0.4
MOS_SD = 0.29
MOS_GAP = 0.42


def subcircuits():
    """Every subcircuit in spice/, as lists of device and instance lines."""
    cells = {}
    for path in sorted(SPICE.glob("*.spice")):
        name = None
        joined = []
        for raw in path.read_text().splitlines():
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        for line in joined:
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1]
                cells[name] = []
            elif words[0].lower() == ".ends":
                name = None
            elif name and line[0] in "Xx":
                cells[name].append(words)
    return cells


def parameter(words, key, default=None):
    for word in words:
        if word.lower().startswith(key + "="):
            return float(word.split("=", 1)[1])
    if default is None:
        raise ValueError(f"{words[0]} has no {key}")
    return default


def device_area(words):
    """Area of one device line, MIM plates apart from the rest."""
    model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
    if model is None:
        return None
    width, length = parameter(words, "w"), parameter(words, "l")
    copies = parameter(words, "mult", 1.0)
    if "cap_mim" in model:
        return {"mim": copies * (width + 2 * MIM_MARGIN) * (length + 2 * MIM_MARGIN)}
    if "res_" in model:
        return {"res": copies * (width + RES_SPACE) * (length + 2 * RES_HEAD + RES_SPACE)}
    return {"mos": copies * (width + MOS_GAP) * (length + 2 * MOS_SD + MOS_GAP)}


def flatten(cells, name, areas=None):
    areas = areas if areas is not None else {"mim": 0.0, "res": 0.0, "mos": 0.0}
    for words in cells[name]:
        area = device_area(words)
        if area is not None:
            for key, value in area.items():
                areas[key] += value
            continue
        child = next((word for word in reversed(words) if word in cells), None)
        if child is None:
            raise ValueError(f"{name}: {words[0]} names no known subcircuit or kit device")
        flatten(cells, child, areas)
    return areas


def main():
    report_path = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/sutel_drawn/report.json")
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else None

    # drawn areas from the sign-off report
    print(f"reading {report_path}")
    figures = json.loads(report_path.read_text())["figures"]
    cells = subcircuits()
    rows = []
    for name, copies in DRAWN:
        key = f"{name}.area_um2"
        if key not in figures:
            raise SystemExit(f"{report_path} has no {key}")
        devices = flatten(cells, name)
        rows.append((name, copies, figures[key], devices, "drawn"))

    # wiring ratio of the drawn comparator
    comparator = next(row for row in rows if row[0] == "sutel_comparator")
    ratio = comparator[2] / comparator[3]["mos"]

    # undrawn blocks from their devices
    for label, name, copies in UNDRAWN:
        devices = flatten(cells, name)
        area = devices["mim"] + devices["res"] + ratio * devices["mos"]
        rows.append((label, copies, area, devices, "estimated"))

    lines = [
        "| Block | Copies | Area each (um2) | Area (um2) | of it MIM (um2) | Source |",
        "|---|---|---|---|---|---|",
    ]
    total = total_mim = 0.0
    for label, copies, area, devices, source in rows:
        mim = min(devices["mim"], area)
        total += copies * area
        total_mim += copies * mim
        lines.append(f"| {label} | {copies} | {area:,.0f} | {copies * area:,.0f} | "
                     f"{copies * mim:,.0f} | {source} |")
    lines.append(f"| channel | | | {total:,.0f} | {total_mim:,.0f} | |")
    lines.append("")
    lines.append(f"Undrawn blocks are estimated from their devices. Their transistors take the "
                 f"drawn comparator's ratio of cell area to device area ({ratio:.2f}), resistors "
                 f"their body with contact heads and spacing, and MIM plates {MIM_MARGIN:g} um "
                 f"to each neighbour.")
    text = "\n".join(lines) + "\n"
    print(text)
    if out:
        out.write_text("<!-- generated by doc/area.py; do not edit -->\n" + text)
        print(f"wrote {out}")


if __name__ == "__main__":
    main()
