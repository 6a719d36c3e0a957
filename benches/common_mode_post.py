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
VREF_SOURCE = 0.9
VREFH_SOURCE = 1.3
TAPS = (1, 8, 15)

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


def tap_thresholds(time, tap, vref, edges, index):
    """A tap above VREF in input LSB, averaged over the strobes before each sampling edge.

    VOUT follows VREF one for one at DC, so this is the input at which the tap's comparator
    trips, and a source impedance that shrinks the span shows as a shift from the tap's index.
    """
    time = np.asarray(time, dtype=float)
    strobes = np.asarray(edges, dtype=float) - VOUT_STROBE
    if len(strobes) == 0:
        raise ValueError("no sampling edge to strobe the taps at")
    if np.any(strobes < time[0]) or np.any(strobes > time[-1]):
        raise ValueError("a tap strobe lies outside the record")
    level = np.interp(strobes, time, np.asarray(tap, dtype=float) - np.asarray(vref, dtype=float))
    if np.isnan(level).any():
        raise ValueError(f"tap {index} or VREF is NaN at a strobe")
    return float(np.mean(level)) / VOUT_LSB


def reference_figures(raw, edges):
    """Reference pins against their sources, and each probed tap's shift from its index."""
    strobes = np.asarray(edges, dtype=float) - VOUT_STROBE
    vref = float(np.mean(np.interp(strobes, raw["time"], raw["v(vref)"])))
    vrefh = float(np.mean(np.interp(strobes, raw["time"], raw["v(vrefh)"])))
    figures = {"vref_rise_mv": (vref - VREF_SOURCE) * 1e3,
               "vrefh_fall_mv": (VREFH_SOURCE - vrefh) * 1e3,
               "span_mv": (vrefh - vref) * 1e3}
    for index in TAPS:
        level = tap_thresholds(raw["time"], raw[f"v(xch.tap{index})"], raw["v(vref)"], edges, index)
        figures[f"tap{index}_shift_lsb"] = level - index
    return figures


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

    # reference pins and tap thresholds
    for name, value in reference_figures(raw, edges[:-1]).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
