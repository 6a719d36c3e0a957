#!/usr/bin/env python3
"""Encoder figures from the quantizer bubble bench's raw file."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from sutel.conversions import (  # noqa: E402
    conversion_edges, evaluation_ends, hold_mismatches, selected_lines, strobed_codes)
from sutel.patterns import encoder_cases  # noqa: E402
from sutel.rawfile import read_raw  # noqa: E402

FIRST_EDGE = 0.2e-6
PERIOD = 1e-6


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    raw = read_raw(os.path.join(run_dir, "bubble.raw"))
    cases = encoder_cases()

    edges = conversion_edges(raw["time"], FIRST_EDGE, PERIOD)
    if len(edges) - 1 != len(cases):
        raise SystemExit(f"expected {len(cases)} conversions, the record holds {len(edges) - 1}")

    # read codes and selected lines
    early, late, held = strobed_codes(raw, edges, vdd)
    lines = selected_lines(raw, evaluation_ends(raw, edges, vdd), vdd)

    # compare with the count of comparators that read one
    for index, case in enumerate(cases):
        ones = sum(case)
        code, count = late[index], lines[index]
        readings = (early[index], code, held[index])
        worst_code = max(readings, key=lambda value: abs(value - ones))
        pattern = "".join(str(bit) for bit in case)
        print(f"{pattern} ones {ones:2d} code {code:2d} lines {count}", file=sys.stderr)
        print(f"lines = {count}")
        print(f"code_error_lsb = {abs(worst_code - ones)}")
    print(f"hold_mismatches = {hold_mismatches(early, late, held)}")


if __name__ == "__main__":
    main()
