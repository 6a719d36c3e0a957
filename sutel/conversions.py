"""Per-conversion readings from channel and quantizer records."""

import numpy as np

from .measure import codes_at

LATE_STROBE = 499e-9    # just before CLK falls
EARLY_STROBE = 30e-9    # start of the output window
HOLD_STROBE = 5e-9      # after the next CLK rise


def conversion_edges(time, first_edge, period):
    """Rising CLK edges whose next edge and hold strobe lie inside the record."""
    count = int((time[-1] - first_edge) / period) + 1
    edges = first_edge + period * np.arange(count)
    edges = edges[edges + HOLD_STROBE <= time[-1]]
    if len(edges) < 2:
        raise ValueError("the record holds fewer than one whole conversion")
    return edges


def strobed_codes(raw, edges, vdd, prefix=""):
    """Codes read after LE, just before CLK falls, and at the next edge."""
    time = raw["time"]
    bits = [raw[f"v({prefix}d{bit})"] for bit in range(4)]
    early = codes_at(time, bits, edges[:-1] + EARLY_STROBE, vdd / 2)
    late = codes_at(time, bits, edges[:-1] + LATE_STROBE, vdd / 2)
    held = codes_at(time, bits, edges[1:] + HOLD_STROBE, vdd / 2)
    return early, late, held


def hold_mismatches(early, late, held):
    return int(np.sum((early != late) | (late != held)))


def evaluation_ends(raw, edges, vdd, name="v(xq.xrom.eval)"):
    """Time at which EVAL falls after each conversion's edge."""
    time = raw["time"]
    evaluate = raw[name]
    ends = []
    for edge, following in zip(edges[:-1], edges[1:]):
        window = np.nonzero((time >= edge) & (time < following))[0]
        high = window[evaluate[window] > vdd / 2]
        if len(high) == 0:
            raise ValueError(f"EVAL never rose after the edge at {edge:.6g} s")
        after = window[window > high[0]]
        low = after[evaluate[after] < vdd / 2]
        if len(low) == 0:
            raise ValueError(f"EVAL never fell after the edge at {edge:.6g} s")
        ends.append(time[low[0]])
    return np.array(ends)


def selected_lines(raw, ends, vdd, prefix="v(xq.xrom.x", lines=16, before=50e-12):
    """Number of select nodes below mid-rail just before each EVAL end."""
    time = raw["time"]
    counts = np.zeros(len(ends), dtype=int)
    for line in range(lines):
        level = np.interp(ends - before, time, raw[f"{prefix}{line})"])
        counts += (level < vdd / 2).astype(int)
    return counts
