"""Threshold bisection, decisions and deck parsing."""

import math
import re

import numpy as np
import pytest

from sutel.spice import SimulationError
from sutel.threshold_runs import (
    COMPARATORS,
    COPY,
    HALF_WIDTH_V,
    HALVINGS,
    MAX_CONVERSIONS,
    QUANTIZER_FILE,
    Bisection,
    check_inputs,
    check_reset,
    control,
    conversion_figures,
    fixture,
    latest_decision,
    quantizer_copy,
    read_decisions,
    replay,
)

VDD = 1.8
TAPS_V = [0.925 + 0.025 * k for k in range(COMPARATORS)]
OFFSETS_V = np.array([-5.47, -1.72, 2.03, -1.41, 0.16, -2.03, 4.84, 2.34,
                      -5.47, 1.72, -0.78, 2.34, 1.41, -3.91, 0.16]) * 1e-3
FINE_WIDTH_V = 2 * HALF_WIDTH_V / 2 ** HALVINGS


def bisect(offsets, shift=None, undecided_at=None):
    """Run the bisection against ideal comparators; return the state."""
    state = Bisection(len(offsets))
    shift = np.zeros(len(offsets)) if shift is None else shift
    while not state.done():
        actual = state.trials() + shift
        undecided = np.zeros(len(offsets), dtype=bool)
        if undecided_at is not None and state.final():
            undecided[undecided_at] = True
        state.advance(actual > offsets, actual, undecided)
    return state


def fake_figures(offsets, shift_v=0.0, vdd=VDD):
    """Figures as the deck echoes them, for ideal comparators."""
    figures = {"supply_v": vdd, "read_at_s": 11.1e-9, "failed": 0, "wordline_trip_v": 0.84,
               "c2_select_fall": 2.5e-9}
    state = Bisection(len(offsets))
    number = 0
    while not state.done():
        number += 1
        trials = state.trials()
        actual = trials + shift_v
        decisions = actual > offsets
        figures.update({f"c{number}_clk": 0.6e-9, f"c{number}_eval_rise": 1.7e-9,
                        f"c{number}_eval_fall": 10.6e-9})
        for k in range(len(offsets)):
            name = f"c{number}_"
            figures[f"{name}trial{k + 1}"] = trials[k]
            figures[f"{name}shift{k + 1}"] = shift_v * 1e6
            figures[f"{name}t{k + 1}"] = vdd if decisions[k] else 1e-6
            figures[f"{name}tb{k + 1}"] = 1e-6 if decisions[k] else vdd
            figures[f"{name}tstart{k + 1}"] = 1e-6
            figures[f"{name}tbstart{k + 1}"] = vdd
            if number == 1 and decisions[k]:
                figures[f"{name}rise{k + 1}"] = 1.5e-9 + 1e-12 * k
        state.advance(decisions, actual)
    figures["conversions"] = number
    return figures


# bisection of many comparators at once

def test_bisection_finds_each_offset_in_nine_conversions():
    state = bisect(OFFSETS_V)
    offsets, widths = state.offsets()
    assert state.conversions == 2 + HALVINGS
    assert np.allclose(widths, FINE_WIDTH_V)
    assert np.all(np.abs(offsets - OFFSETS_V) <= FINE_WIDTH_V / 2)
    assert np.all(np.sign(offsets) == np.sign(OFFSETS_V))


def test_first_trials_are_the_high_then_the_low_ends():
    state = Bisection(3)
    assert np.allclose(state.trials(), [HALF_WIDTH_V] * 3)
    state.advance(np.array([True, True, True]), state.trials())
    assert np.allclose(state.trials(), [-HALF_WIDTH_V] * 3)
    state.advance(np.array([False, False, False]), state.trials())
    assert np.allclose(state.trials(), [0, 0, 0])


def test_halving_moves_each_bracket_its_own_way():
    state = Bisection(2)
    state.advance(np.array([True, True]), state.trials())
    state.advance(np.array([False, False]), state.trials())
    state.advance(np.array([True, False]), state.trials())
    assert np.allclose(state.low, [-20e-3, 0])
    assert np.allclose(state.high, [0, 20e-3])
    assert np.allclose(state.trials(), [-10e-3, 10e-3])


def test_offset_uses_the_measured_difference_at_the_comparator():
    shift = np.full(COMPARATORS, 30e-6)
    offsets, _ = bisect(OFFSETS_V, shift).offsets()
    assert np.all(np.abs(offsets - OFFSETS_V) <= FINE_WIDTH_V / 2)
    nominal, _ = bisect(OFFSETS_V).offsets()
    assert not np.allclose(offsets, nominal)


# bracket widening

def test_widening_above_and_below_on_the_failing_side():
    offsets = np.array([31e-3, -53e-3, -107e-3, 1.1e-3])
    state = bisect(offsets)
    found, widths = state.offsets()
    assert list(state.widened) == [1, 1, 2, 0]
    assert state.conversions == 2 + 2 + HALVINGS
    assert np.all(np.abs(found - offsets) <= widths / 2)

    # the others halve while the widest is still being widened
    assert list(state.halvings) == [HALVINGS + 1, HALVINGS + 1, HALVINGS, HALVINGS + 2]
    assert np.allclose(widths, [60e-3 / 2 ** 8, 60e-3 / 2 ** 8, 240e-3 / 2 ** 7, 40e-3 / 2 ** 9])


def test_widened_end_keeps_its_measured_level():
    shift = np.array([20e-6, -20e-6])
    state = bisect(np.array([-80.5e-3, 20.2e-3]), shift)
    offsets, widths = state.offsets()
    assert list(state.widened) == [2, 1]
    assert state.high_actual[0] == pytest.approx(-80e-3 + 20e-6)
    assert state.low_actual[1] == pytest.approx(20e-3 - 20e-6)
    assert np.all(np.abs(offsets - [-80.5e-3, 20.2e-3]) <= widths / 2)


def test_offset_beyond_two_widenings_fails():
    with pytest.raises(SimulationError, match="not bracketed"):
        bisect(np.array([0.0, 400e-3]))
    with pytest.raises(SimulationError, match="not bracketed"):
        bisect(np.array([-400e-3, 0.0]))


def test_reversed_ends_fail():
    state = Bisection(2)
    state.advance(np.array([False, True]), state.trials())
    with pytest.raises(SimulationError, match="comparator 1 reads 1 at the low end"):
        state.advance(np.array([True, False]), state.trials())


# undecided comparators

def test_undecided_in_the_last_halving_takes_the_trial():
    state = bisect(OFFSETS_V, undecided_at=[3, 7])
    offsets, widths = state.offsets()
    assert np.count_nonzero(state.balanced) == 2
    assert np.allclose(widths[[3, 7]], 2 * FINE_WIDTH_V)
    assert np.all(np.abs(offsets - OFFSETS_V) <= FINE_WIDTH_V)


def test_undecided_before_the_last_halving_fails():
    state = Bisection(2)
    undecided = np.array([False, True])
    with pytest.raises(SimulationError, match="comparator 2 undecided"):
        state.advance(np.array([True, True]), state.trials(), undecided)


def test_conversion_after_the_end_fails():
    state = bisect(OFFSETS_V[:2])
    with pytest.raises(ValueError, match="complete"):
        state.advance(np.array([True, True]), state.trials())


def test_incomplete_bisection_gives_no_offsets():
    state = Bisection(2)
    state.advance(np.array([True, True]), state.trials())
    with pytest.raises(SimulationError, match="incomplete"):
        state.offsets()


# decisions from rail levels

def test_decisions_read_against_half_supply():
    decisions, undecided = read_decisions([1.79, 0.01, 1.5], [0.02, 1.8, 0.3], VDD)
    assert list(decisions) == [True, False, True]
    assert not undecided.any()


def test_rail_between_the_bands_is_undecided():
    with pytest.raises(SimulationError, match="comparator 2 undecided"):
        read_decisions([1.8, 0.9, 0.0], [0.0, 0.9, 1.8], VDD)
    decisions, undecided = read_decisions([1.8, 0.9, 0.0], [0.0, 0.9, 1.8], VDD, allow_undecided=True)
    assert list(undecided) == [False, True, False]
    with pytest.raises(SimulationError, match="comparator 1 undecided"):
        read_decisions([1.8, 0.0], [0.5, 1.8], VDD)


def test_tb_must_complement_t():
    with pytest.raises(SimulationError, match="comparator 2: TB"):
        read_decisions([0.0, 1.8], [1.8, 1.8], VDD)
    with pytest.raises(SimulationError, match="comparator 1: TB"):
        read_decisions([0.0, 1.8], [0.0, 0.0], VDD)


def test_garbled_levels_fail():
    with pytest.raises(ValueError):
        read_decisions([1.8, math.nan], [0.0, 1.8], VDD)
    with pytest.raises(ValueError):
        read_decisions([1.8, 0.0], [0.0], VDD)
    with pytest.raises(ValueError):
        read_decisions([1.8, "high"], [0.0, 1.8], VDD)
    with pytest.raises(ValueError):
        read_decisions([1.8], [0.0], math.nan)


def test_reset_check_catches_a_failed_operating_point():
    check_reset([0.0, 1e-3], [1.8, 1.79], VDD)
    with pytest.raises(SimulationError, match="comparator 2 not reset"):
        check_reset([0.0, 0.9], [1.8, 0.9], VDD)


def test_latest_decision_picks_the_later_crossing_in_both_orders():
    for rises in ({0: 1.5e-9, 1: 1.9e-9}, {0: 1.9e-9, 1: 1.5e-9}):
        data = {"t": np.array([1.8, 1.8, 0.0]), "clk": 0.6e-9, "rises": rises}
        assert latest_decision(data, VDD) == pytest.approx(1.3e-9)


def test_latest_decision_needs_every_crossing():
    data = {"t": np.array([1.8, 1.8]), "clk": 0.6e-9, "rises": {0: 1.5e-9}}
    with pytest.raises(SimulationError, match="comparator 2"):
        latest_decision(data, VDD)
    data = {"t": np.array([0.0, 0.0]), "clk": 0.6e-9, "rises": {}}
    with pytest.raises(SimulationError, match="no comparator"):
        latest_decision(data, VDD)
    data = {"t": np.array([1.8]), "clk": 0.6e-9, "rises": {0: 0.5e-9}}
    with pytest.raises(SimulationError, match="crossed"):
        latest_decision(data, VDD)


# parsing of the deck's figures

def test_replay_returns_the_offsets_and_timing():
    result = replay(fake_figures(OFFSETS_V), VDD)
    assert result["conversions"] == 2 + HALVINGS
    assert result["resolution_v"] == pytest.approx(FINE_WIDTH_V)
    assert np.all(np.abs(np.array(result["offsets_v"]) - OFFSETS_V) <= FINE_WIDTH_V / 2)
    assert result["eval_start_s"] == pytest.approx(1.1e-9)
    assert result["eval_end_s"] == pytest.approx(10.0e-9)
    assert result["decide_s"] == pytest.approx(0.9e-9 + 14e-12)
    assert result["wordline_trip_v"] == pytest.approx(0.84)
    assert result["select_fall_s"] == pytest.approx(0.8e-9)
    assert result["undecided"] == 0


@pytest.mark.parametrize("name, value, message", [
    ("wordline_trip_v", None, "no word-line trip"),
    ("wordline_trip_v", math.nan, "no word-line trip"),
    ("wordline_trip_v", 1.7, "outside"),
    ("wordline_trip_v", 0.1, "outside"),
    ("c2_select_fall", None, "c2_select_fall"),
    ("c2_select_fall", math.nan, "c2_select_fall"),
    ("c2_select_fall", -1.0, "did not fall"),
    ("c2_select_fall", 1.6e-9, "did not fall"),
    ("c2_select_fall", 11.0e-9, "did not fall"),
])
def test_replay_rejects_a_missing_or_garbled_select_fall(name, value, message):
    figures = fake_figures(OFFSETS_V)
    if value is None:
        del figures[name]
    else:
        figures[name] = value
    with pytest.raises(SimulationError, match=message):
        replay(figures, VDD)


def test_select_fall_needs_line_0_selected():
    offsets = OFFSETS_V.copy()
    offsets[4] = -30e-3
    figures = fake_figures(offsets)
    with pytest.raises(SimulationError, match="comparator 5 read 1 at its low end"):
        replay(figures, VDD)


def test_replay_adds_the_shift_at_the_comparator():
    result = replay(fake_figures(OFFSETS_V, shift_v=50e-6), VDD)
    assert np.all(np.abs(np.array(result["offsets_v"]) - OFFSETS_V) <= FINE_WIDTH_V / 2)


def test_replay_rejects_a_trial_the_bisection_did_not_ask_for():
    figures = fake_figures(OFFSETS_V)
    figures["c4_trial3"] += 1e-3
    with pytest.raises(SimulationError, match="conversion 4, comparator 3"):
        replay(figures, VDD)


def test_replay_rejects_eval_after_the_read():
    figures = fake_figures(OFFSETS_V)
    figures["c5_eval_fall"] = 11.5e-9
    with pytest.raises(SimulationError, match="conversion 5: EVAL"):
        replay(figures, VDD)


def test_replay_rejects_missing_and_garbled_figures():
    figures = fake_figures(OFFSETS_V)
    del figures["c3_tb7"]
    with pytest.raises(SimulationError, match="c3_tb7"):
        replay(figures, VDD)

    figures = fake_figures(OFFSETS_V)
    figures["c2_t1"] = math.nan
    with pytest.raises(SimulationError, match="c2_t1"):
        replay(figures, VDD)

    figures = fake_figures(OFFSETS_V)
    figures["conversions"] = 2
    with pytest.raises(SimulationError, match="incomplete"):
        replay(figures, VDD)

    figures = fake_figures(OFFSETS_V)
    figures["conversions"] = 8.5
    with pytest.raises(SimulationError, match="whole conversion count"):
        replay(figures, VDD)

    figures = fake_figures(OFFSETS_V)
    figures["failed"] = 1
    with pytest.raises(SimulationError, match="does not hold"):
        replay(figures, VDD)

    figures = fake_figures(OFFSETS_V)
    figures["c6_shift2"] = 2e3
    with pytest.raises(SimulationError, match="REF2"):
        replay(figures, VDD)


def test_deck_echoes_the_names_that_the_parser_reads():
    lines = control(TAPS_V)
    echoed = set(re.findall(r'echo "(\w+) = ', "\n".join(lines)))
    figures = {name: 0.0 for name in echoed}
    for number in (1, 2, MAX_CONVERSIONS):
        data = conversion_figures(figures, number)
        assert data["t"].shape == (COMPARATORS,)
    assert len(data["rises"]) == 0
    assert len(conversion_figures(figures, 1)["rises"]) == COMPARATORS
    assert sum(line.startswith("tran ") for line in lines) == MAX_CONVERSIONS
    assert "wordline_trip_v" in echoed and "c2_select_fall" in echoed
    assert sum("xq.xrom.x0" in line for line in lines) == 1


def test_trip_is_found_after_the_read_time_is_set():
    lines = control(TAPS_V)
    read_at = lines.index("let read_at = cross + 5e-10")
    trip = lines.index("let trip = cross")
    fall = next(index for index, line in enumerate(lines) if "xq.xrom.x0" in line)
    assert read_at < trip < fall
    assert sum(line.startswith("alter vfeed") for line in lines) == MAX_CONVERSIONS * COMPARATORS
    assert not any(line.startswith("alter vtap") for line in lines)


# each comparator at its own tap

def test_each_feed_is_tried_at_its_own_tap_plus_the_trial():
    lines = control(TAPS_V)
    first = lines.index("* conversion 1")
    for k in (1, 8, 15):
        at = lines.index(f"alter vfeed{k} dc = source", first)
        assert lines[at - 1] == f"let source = {TAPS_V[k - 1]:.9g} + trial{k}"
    assert "let level = (v(xq.in8)[0] - v(xq.ref8)[0] - trial8) * 1e6" in lines


def test_fixture_holds_taps_and_feeds_at_the_tap_levels():
    _, ports = quantizer_copy(open(QUANTIZER_FILE).read())
    lines = fixture(1200.0, TAPS_V, [1000.0 + k for k in range(COMPARATORS)], ports)
    assert "VFEED1 feed1_source 0 0.925" in lines and "VTAP1 tap1_source 0 0.925" in lines
    assert "VFEED15 feed15_source 0 1.275" in lines and "VTAP15 tap15_source 0 1.275" in lines
    assert "RFEED8 feed8_source feed8 1200" in lines and "RTAP8 tap8_source tap8 1007" in lines
    quantizer = next(line for line in lines if line.startswith("XQ "))
    words = quantizer.split()
    assert words[-1] == COPY
    assert words[1:-1] == ["vdd", "0", "clk", "idle_in"] + [f"tap{k}" for k in range(1, 16)] \
        + [f"d{bit}" for bit in range(4)] + [f"feed{k}" for k in range(1, 16)]


def test_fixture_keeps_the_channel_order_of_blocks():
    _, ports = quantizer_copy(open(QUANTIZER_FILE).read())
    lines = fixture(1200.0, TAPS_V, [1000.0] * COMPARATORS, ports)
    order = [line.split()[0] for line in lines if line.startswith("X")]
    assert order[:3] == ["XSPARE_FE", "XSPARE_LADDER", "XQ"]
    assert order[3:18] == [f"XCTAP{k}" for k in range(1, 16)]


# quantizer copy

def instances(lines):
    """Instance names in order, continuation lines joined."""
    return [line.split()[0].upper() for line in lines if line.startswith(("X", "x"))]


def product_body():
    """The product quantizer's lines from its header on, continuations joined."""
    text = open(QUANTIZER_FILE).read()
    start = text.index(".subckt sutel_quantizer ")
    text = text[start:text.index(".ends sutel_quantizer", start)]
    return re.sub(r"\n\+\s*", " ", text).splitlines()


def test_copy_keeps_every_instance_in_its_order():
    copy, ports = quantizer_copy(open(QUANTIZER_FILE).read())
    assert copy[0].split()[:2] == [".subckt", COPY] and copy[-1] == f".ends {COPY}"
    assert instances(copy) == instances(product_body())
    assert len(instances(copy)) > 60
    assert ports[-COMPARATORS:] == [f"FEED{k}" for k in range(1, 16)]


def test_copy_feeds_each_isolation_branch_from_its_own_input():
    copy, _ = quantizer_copy(open(QUANTIZER_FILE).read())
    for k in range(1, COMPARATORS + 1):
        assert f"XI{k} FEED{k} IN{k} VSS sutel_quantizer_isolation" in copy
        assert f"XR{k} TAP{k} REF{k} VSS sutel_quantizer_isolation" in copy
    on_in = [line for line in copy[2:] if "IN" in line.upper().split()[1:-1]]
    assert on_in == ["XWIN IN VSS sutel_wire_input"]


def test_copy_changes_nothing_but_the_isolation_inputs():
    copy, _ = quantizer_copy(open(QUANTIZER_FILE).read())
    product = product_body()[1:]
    body = copy[2:-1]
    changed = [(old, new) for old, new in zip(product, body) if old != new]
    assert len(body) == len(product)
    assert len(changed) == COMPARATORS
    for k, (old, new) in enumerate(changed, start=1):
        assert old.split()[:2] == [f"XI{k}", "IN"] and new.split()[:2] == [f"XI{k}", f"FEED{k}"]


@pytest.mark.parametrize("change, message", [
    (("XI7 IN IN7 VSS sutel_quantizer_isolation\n", ""), "in order"),
    (("XI3 IN IN3 VSS", "XI3 IN IN4 VSS"), "does not drive IN3"),
    (("XI4 IN IN4 VSS sutel_quantizer_isolation\nXI5 IN IN5 VSS sutel_quantizer_isolation",
      "XI5 IN IN5 VSS sutel_quantizer_isolation\nXI4 IN IN4 VSS sutel_quantizer_isolation"), "in order"),
    (("XWIN IN VSS sutel_wire_input", "XWIN IN VSS sutel_wire_input\nXEXTRA IN VSS sutel_wire_tap"),
     "XEXTRA is on IN"),
    (("XWIN IN VSS sutel_wire_input", "XWIN IN2 VSS sutel_wire_input"), "wire loads"),
    ((".subckt sutel_quantizer VDD", ".subckt sutel_quantizer_other VDD"), "0 times"),
    ((" IN TAP1 TAP2", " INPUT TAP1 TAP2"), "ports"),
])
def test_garbled_quantizer_fails(change, message):
    text = open(QUANTIZER_FILE).read()
    old, new = change
    assert old in text
    with pytest.raises(SimulationError, match=message):
        quantizer_copy(text.replace(old, new, 1))


# inputs

def test_inputs_are_checked():
    taps = TAPS_V
    check_inputs(10, taps, [1000] * COMPARATORS)
    with pytest.raises(ValueError, match="taps_v"):
        check_inputs(10, taps[:14], [1000] * COMPARATORS)
    with pytest.raises(ValueError, match="rise"):
        check_inputs(10, taps[::-1], [1000] * COMPARATORS)
    with pytest.raises(ValueError, match="tap_ohm"):
        check_inputs(10, taps, [1000] * 14 + [0])
    with pytest.raises(ValueError, match="source_ohm"):
        check_inputs(-10, taps, [1000] * COMPARATORS)
    with pytest.raises(ValueError, match="taps_v"):
        check_inputs(10, taps[:14] + [math.nan], [1000] * COMPARATORS)
    with pytest.raises(ValueError):
        check_inputs("high", taps, [1000] * COMPARATORS)
