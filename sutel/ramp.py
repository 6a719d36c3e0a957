"""Channel ramp figures."""

import numpy as np

from .conversions import conversion_edges, hold_mismatches, strobed_codes
from .measure import code_histogram, reversals, transition_levels, worst
from .model import COMPARATORS, FIRST_EDGE, LADDER_LSB, PERIOD

KICK_WINDOW = 0.8e-9
KICK_BEFORE = 0.05e-9
NEAR_LSB = 1.0


def _trace(raw, name):
    try:
        return np.asarray(raw[name], dtype=float)
    except KeyError:
        raise ValueError(f"the record holds no {name}") from None


def kick_lsb(time, differences, edges, window=KICK_WINDOW, near=NEAR_LSB):
    """Largest differential kick over the integration window, in LSB, or None.

    Only a comparator within `near` LSB of its threshold counts, because a kick can change
    no other decision. The window starts at the CLK edge and ends 0.3 ns after CLK crosses
    mid-rail, when a 1/8 LSB decision has split the outputs.
    """
    time = np.asarray(time, dtype=float)
    kicks = []
    for index, difference in enumerate(differences, start=1):
        difference = np.asarray(difference, dtype=float)
        if difference.shape != time.shape:
            raise ValueError(f"IN - REF of comparator {index} has {difference.size} points, "
                             f"time has {time.size}")
        if not np.all(np.isfinite(difference)):
            raise ValueError(f"IN - REF of comparator {index} holds a value that is not finite")
        for edge in edges:
            before = np.interp(edge - KICK_BEFORE, time, difference)
            if abs(before) > near * LADDER_LSB:
                continue
            inside = (time >= edge) & (time <= edge + window)
            if not inside.any():
                raise ValueError(f"no time point within the kick window at {edge:.6g} s")
            kicks.append(np.max(np.abs(difference[inside] - before)) / LADDER_LSB)
    return worst(kicks) if kicks else None


def ramp_figures(raw, vdd, inputs_lsb, prefix="xch.xq."):
    """Codes, transition levels, hold readings and kick of one channel ramp record."""
    time = _trace(raw, "time")
    for bit in range(4):
        _trace(raw, f"v(d{bit})")
    edges = conversion_edges(time, FIRST_EDGE, PERIOD)
    early, late, held = strobed_codes(raw, edges, vdd)
    conversions = len(late)
    inputs_lsb = np.asarray(inputs_lsb, dtype=float)
    if inputs_lsb.shape != (conversions,):
        raise ValueError(f"the record holds {conversions} whole conversions, "
                         f"the stimulus {inputs_lsb.size}")

    # codes read just before CLK falls
    levels = transition_levels(inputs_lsb, late)
    histogram = code_histogram(late)

    # kick at the comparators' own inputs
    differences = [_trace(raw, f"v({prefix}in{k})") - _trace(raw, f"v({prefix}ref{k})")
                   for k in range(1, COMPARATORS + 1)]
    kick = kick_lsb(time, differences, edges[:-1])

    return {
        "conversions": conversions,
        "codes": late,
        "codes_seen": int(np.count_nonzero(histogram)),
        "reversals": reversals(late),
        "hold_mismatches": hold_mismatches(early, late, held),
        "levels": levels,
        "transitions_missing": int(np.count_nonzero(~np.isfinite(levels))),
        "kick_lsb": kick,
    }
