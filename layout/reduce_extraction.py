#!/usr/bin/env python3
"""Reduced copy of an extraction for the channel's transients."""
import argparse
from pathlib import Path

SUPPLIES = {"VDD", "VSS"}

# A coupling under 1 fF between two signal nets becomes a capacitor of the same value from
# each net to VSS, so every net keeps its total capacitance. Each coupling fills two
# off-diagonal places in the matrix, and the ROM holds 1,532 of them.
LIMIT_F = 1e-15


def value(text):
    """A number as Magic writes it (4.28668e-15), or with a SPICE scale letter."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    if text[-1].lower() in scale:
        return float(text[:-1]) * scale[text[-1].lower()]
    return float(text)


def ground_couplings(lines):
    kept, grounded, moved = [], {}, 0
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Cc" and len(words) == 4:
            first, second, farads = words[1], words[2], value(words[3])
            if farads < LIMIT_F and first not in SUPPLIES and second not in SUPPLIES:
                grounded[first] = grounded.get(first, 0.0) + farads
                grounded[second] = grounded.get(second, 0.0) + farads
                moved += 1
                continue
        if words and words[0].lower() == ".ends":
            for index, (net, farads) in enumerate(sorted(grounded.items())):
                kept.append(f"Cg{index} {net} VSS {farads:.6g}\n")
        kept.append(line)
    return kept, f"{moved} couplings moved to ground on {len(grounded)} nets"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--couplings", action="store_true", help="move couplings under 1 fF to ground")
    arguments = parser.parse_args()
    source, target = Path(arguments.source), Path(arguments.target)
    lines = source.read_text().splitlines(keepends=True)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"{source} holds no subcircuit")
    if not arguments.couplings:
        raise SystemExit("name a reduction")

    # one subcircuit a file, as signoff extract writes it
    notes = []
    lines, note = ground_couplings(lines)
    notes.append(note)
    target.parent.mkdir(parents=True, exist_ok=True)
    header = f"* {source.name} reduced by layout/reduce_extraction.py: {', '.join(notes)}\n"
    target.write_text(header + "".join(lines))
    print(f"wrote {target}: {', '.join(notes)}")


if __name__ == "__main__":
    main()
