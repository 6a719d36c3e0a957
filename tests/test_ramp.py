"""Ramp bench figures on records with known codes and kicks."""

import numpy as np
import pytest

from sutel.ramp import kick_lsb, ramp_figures

FIRST_EDGE = 0.2e-6
PERIOD = 1e-6
VDD = 1.8
LADDER_LSB = 25e-3
CONVERSIONS = 18
INPUTS_LSB = -0.5 + np.arange(CONVERSIONS, dtype=float)


def time_axis(conversions=CONVERSIONS):
    stop = FIRST_EDGE + conversions * PERIOD + 50e-9
    coarse = np.arange(0.0, stop, 10e-9)
    edges = FIRST_EDGE + PERIOD * np.arange(conversions + 1)
    fine = np.concatenate([edge + np.arange(-1e-9, 2e-9, 0.05e-9) for edge in edges])
    return np.unique(np.concatenate([coarse, fine[fine <= stop], [stop]]))


def record(codes, change_after=20e-9, late_changes=None, kicks=None):
    """Channel record whose D shows each code from its edge plus change_after."""
    time = time_axis(len(codes))
    edges = FIRST_EDGE + PERIOD * np.arange(len(codes))
    shown = np.zeros_like(time, dtype=int)
    for index, (edge, code) in enumerate(zip(edges, codes)):
        delay = (late_changes or {}).get(index, change_after)
        shown[time >= edge + delay] = code
    raw = {"time": time}
    for bit in range(4):
        raw[f"v(d{bit})"] = VDD * ((shown >> bit) & 1)

    # IN - REF of comparator k is the input's distance from k, in ladder volts
    # The input steps 0.6 us after each edge, as in the ramp stimulus.
    conversion = np.clip(np.searchsorted(edges + 0.6e-6, time, side="right"), 0, len(codes) - 1)
    for k in range(1, 16):
        difference = (INPUTS_LSB[:len(codes)][conversion] - k) * LADDER_LSB
        for (comparator, number, amplitude) in (kicks or []):
            if comparator == k:
                edge = edges[number]
                pulse = np.interp(time, [edge + 0.1e-9, edge + 0.3e-9, edge + 0.6e-9], [0, amplitude, 0],
                                  left=0, right=0)
                difference = difference + pulse
        raw[f"v(xch.xq.in{k})"] = 0.9 + difference
        raw[f"v(xch.xq.ref{k})"] = np.full_like(time, 0.9)
    return raw


def ideal_codes():
    return np.clip(np.floor(INPUTS_LSB), 0, 15).astype(int)


def test_ideal_ramp_figures():
    print("ideal ramp: every transition at its own input, no kick, no hold mismatch")
    figures = ramp_figures(record(ideal_codes()), VDD, INPUTS_LSB)
    assert figures["conversions"] == CONVERSIONS
    assert figures["codes_seen"] == 16
    assert figures["reversals"] == 0
    assert figures["hold_mismatches"] == 0
    assert figures["transitions_missing"] == 0
    assert np.allclose(figures["levels"], np.arange(1, 16))
    assert figures["kick_lsb"] == pytest.approx(0.0)


def test_shifted_codes_move_the_levels():
    print("codes one conversion late: every level moves up by 1 LSB")
    codes = np.clip(np.floor(INPUTS_LSB - 1), 0, 15).astype(int)
    figures = ramp_figures(record(codes), VDD, INPUTS_LSB)
    assert np.allclose(figures["levels"], np.arange(2, 17))
    assert figures["transitions_missing"] == 0

    print("codes two conversions late: transition 15 is never reached")
    codes = np.clip(np.floor(INPUTS_LSB - 2), 0, 15).astype(int)
    figures = ramp_figures(record(codes), VDD, INPUTS_LSB)
    assert np.allclose(figures["levels"][:14], np.arange(3, 17))
    assert figures["transitions_missing"] == 1
    assert figures["codes_seen"] == 15


def test_reversal_and_late_change_are_counted():
    print("code 8 pulled down to 6, and D of conversion 4 changing after the early strobe")
    codes = ideal_codes()
    codes[9] = 6
    figures = ramp_figures(record(codes, late_changes={4: 40e-9}), VDD, INPUTS_LSB)
    assert figures["reversals"] == 1
    assert figures["hold_mismatches"] == 1
    assert figures["levels"][6] == pytest.approx(8.0)
    assert figures["levels"][7] == pytest.approx(9.0)


def test_kick_near_threshold_counts_and_far_one_does_not():
    print("3 mV kick at a comparator 0.5 LSB from its threshold, 10 mV at one 5.5 LSB away")
    kicks = [(4, 4, 3e-3), (9, 4, 10e-3)]
    figures = ramp_figures(record(ideal_codes(), kicks=kicks), VDD, INPUTS_LSB)
    assert figures["kick_lsb"] == pytest.approx(3e-3 / LADDER_LSB, rel=0.02)


@pytest.mark.parametrize("first, second", [(3e-3, -2e-3), (-2e-3, 3e-3)])
def test_kick_picks_the_worst_in_either_order(first, second):
    print(f"kicks of {first * 1e3:g} and {second * 1e3:g} mV near threshold")
    kicks = [(4, 4, first), (6, 6, second)]
    figures = ramp_figures(record(ideal_codes(), kicks=kicks), VDD, INPUTS_LSB)
    assert figures["kick_lsb"] == pytest.approx(0.12, rel=0.02)


def test_no_comparator_near_threshold_gives_no_kick():
    time = np.linspace(0, 2e-6, 4001)
    far = [np.full_like(time, 0.1)]
    assert kick_lsb(time, far, [0.2e-6, 1.2e-6]) is None


def test_truncated_record_fails():
    print("record cut three conversions short of the stimulus")
    raw = record(ideal_codes()[:-3])
    with pytest.raises(ValueError, match="conversions"):
        ramp_figures(raw, VDD, INPUTS_LSB)


def test_missing_node_fails():
    raw = record(ideal_codes())
    del raw["v(xch.xq.ref7)"]
    with pytest.raises(ValueError, match="ref7"):
        ramp_figures(raw, VDD, INPUTS_LSB)


def test_missing_bit_fails():
    raw = record(ideal_codes())
    del raw["v(d2)"]
    with pytest.raises(ValueError, match="d2"):
        ramp_figures(raw, VDD, INPUTS_LSB)


def test_garbled_input_fails():
    raw = record(ideal_codes())
    raw["v(xch.xq.in3)"][100] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        ramp_figures(raw, VDD, INPUTS_LSB)
