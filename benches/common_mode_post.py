#!/usr/bin/env python3
"""Common-mode figures from the channel common-mode bench's raw file."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from sutel.conversions import conversion_edges, strobed_codes  # noqa: E402
from sutel.measure import worst  # noqa: E402
from sutel.rawfile import read_raw  # noqa: E402

FIRST_EDGE = 0.2e-6
PERIOD = 1e-6
LSB_MV = 6.25
VOUT_LSB = 0.025
VOUT_STROBE = 2e-9      # before each rising CLK edge, ahead of the sampling kick
CODES = 16

# codes run up at 0 mV, then down at 50 mV, as in the deck's sources
HALVES = (("cm0", 0.0, list(range(CODES))), ("cm50", 50.0, list(reversed(range(CODES)))))


def centre_errors(time, vout, vref, edges, codes):
    """VOUT above VREF against each code's centre, in LSB, just before each sampling edge."""
    time = np.asarray(time, dtype=float)
    strobes = np.asarray(edges, dtype=float) - VOUT_STROBE
    if len(strobes) != len(codes):
        raise ValueError(f"{len(strobes)} edges for {len(codes)} codes")
    if np.any(strobes < time[0]) or np.any(strobes > time[-1]):
        raise ValueError("a VOUT strobe lies outside the record")
    level = np.interp(strobes, time, np.asarray(vout, dtype=float) - np.asarray(vref, dtype=float))
    if np.isnan(level).any():
        raise ValueError("VOUT or VREF is NaN at a strobe")
    return level / VOUT_LSB - (np.asarray(codes) + 0.5)


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    raw = read_raw(os.path.join(run_dir, "common_mode.raw"))

    edges = conversion_edges(raw["time"], FIRST_EDGE, PERIOD)
    expected = sum(len(codes) for _, _, codes in HALVES)
    if len(edges) - 1 != expected:
        raise SystemExit(f"expected {expected} conversions, the record holds {len(edges) - 1}")
    early, late, held = strobed_codes(raw, edges, vdd)
    print(f"reading {expected} conversions from {raw.path}", file=sys.stderr)

    # count conversions where any reading differs from the code
    first = 0
    for name, common_mode, codes in HALVES:
        span = slice(first, first + len(codes))
        errors = centre_errors(raw["time"], raw["v(xch.vout)"], raw["v(vref)"], edges[span], codes)
        wrong = 0
        for index, code in enumerate(codes, start=first):
            readings = (int(early[index]), int(late[index]), int(held[index]))
            missed = any(reading != code for reading in readings)
            wrong += missed
            print(f"cm {common_mode:4.0f} mV  input {(code + 0.5) * LSB_MV:7.3f} mV  code {code:2d}  "
                  f"VOUT {errors[index - first]:+.3f} LSB  read {readings[0]:2d} {readings[1]:2d} {readings[2]:2d}  "
                  f"{'wrong' if missed else 'ok'}", file=sys.stderr)
        print(f"{name}_code_errors = {wrong}")
        print(f"{name}_vout_error_lsb = {worst(errors):.4f}")
        first += len(codes)


if __name__ == "__main__":
    main()
