#!/usr/bin/env python3
"""Ramp figures from the channel ramp bench's raw file."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from sutel.measure import code_histogram, codes_at, reversals, transition_levels, worst  # noqa: E402
from sutel.rawfile import read_raw  # noqa: E402

FIRST_EDGE = 0.2e-6
PERIOD = 1e-6
START_LSB = -0.8
STEP_LSB = 0.125
LADDER_LSB = 0.025
KICK_WINDOW = 0.8e-9
NEAR_LSB = 1.0


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    raw = read_raw(os.path.join(run_dir, "ramp.raw"))
    time = raw["time"]
    bits = [raw[f"v(d{bit})"] for bit in range(4)]

    # count the conversions that have a next edge for the hold reading
    edges = FIRST_EDGE + PERIOD * np.arange(int((time[-1] - FIRST_EDGE) / PERIOD) + 1)
    edges = edges[edges + 5e-9 <= time[-1]]
    conversions = len(edges) - 1
    if conversions < 2:
        raise SystemExit("ramp.raw holds fewer than two whole conversions")
    print(f"reading {conversions} conversions from {raw.path}", file=sys.stderr)

    # read D after LE, before CLK falls, and at the next edge
    early = codes_at(time, bits, edges[:-1] + 30e-9, vdd / 2)
    late = codes_at(time, bits, edges[:-1] + 499e-9, vdd / 2)
    held = codes_at(time, bits, edges[1:] + 5e-9, vdd / 2)
    mismatches = int(np.sum((early != late) | (late != held)))

    inputs = START_LSB + STEP_LSB * np.arange(conversions)
    histogram = code_histogram(late)
    levels = transition_levels(inputs, late)

    # differential kick over the integration window
    # Only comparators within 1 LSB of their threshold count, because a kick can change no
    # other decision. The window ends 0.3 ns after CLK crosses mid-rail, when a 1/8 LSB
    # decision has split the outputs.
    kicks = []
    for index in range(1, 16):
        difference = raw[f"v(xch.xq.in{index})"] - raw[f"v(xch.xq.ref{index})"]
        for edge in edges[:-1]:
            before = np.interp(edge - 0.05e-9, time, difference)
            if abs(before) > NEAR_LSB * LADDER_LSB:
                continue
            window = (time >= edge) & (time <= edge + KICK_WINDOW)
            if not window.any():
                raise SystemExit(f"no time point within the kick window at {edge:.4g} s")
            kicks.append(np.max(np.abs(difference[window] - before)) / LADDER_LSB)

    print(f"conversions = {conversions}")
    print(f"codes_seen = {int(np.count_nonzero(histogram))}")
    print(f"reversals = {reversals(late)}")
    print(f"hold_mismatches = {mismatches}")
    for index, level in enumerate(levels, start=1):
        if np.isfinite(level):
            print(f"t{index} = {level:.4f}")
    print(f"transitions_missing = {int(np.count_nonzero(~np.isfinite(levels)))}")
    if kicks:
        print(f"kick_lsb = {worst(kicks):.4f}")
    else:
        print("no comparator came within 1 LSB of its threshold", file=sys.stderr)
    print("codes " + " ".join(str(code) for code in late), file=sys.stderr)


if __name__ == "__main__":
    main()
