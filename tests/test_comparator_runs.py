"""Comparator run reductions on known answers."""

import math
import os

import numpy as np
import pytest

from sutel.comparator_runs import OVERDRIVES_V as DECK_OVERDRIVES_V
from sutel.comparator_runs import (
    LEVELS,
    ComparatorRunError,
    bracket,
    decision_curve,
    falling_curve,
    fixture,
    band_noise,
    midpoint,
    noise_bandwidth,
    pacer_points,
    series,
    tap_level,
    timing_deck,
    trials,
)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OVERDRIVES_V = [1e-3, 1e-4, 1e-5]
T0_S = 0.2e-9
TAU_S = 85e-12


def delays_for(overdrives, t0=T0_S, tau=TAU_S):
    return [t0 + tau * math.log(1 / overdrive) for overdrive in overdrives]


def spectrum(floor=12e-9, corner_hz=20e6, rise_hz=3e9):
    frequencies = np.logspace(3, 10, 71)
    flicker = floor * np.sqrt(corner_hz / frequencies)
    rise = floor * frequencies / rise_hz
    return frequencies, np.sqrt(floor ** 2 + flicker ** 2 + rise ** 2)


# Decision-time curve

def test_curve_gives_small_signal_tau():
    overdrives, delays, tau = decision_curve(OVERDRIVES_V, delays_for(OVERDRIVES_V))
    assert tau == pytest.approx(TAU_S, rel=1e-9)
    assert list(overdrives) == OVERDRIVES_V
    assert delays[0] == pytest.approx(T0_S + TAU_S * math.log(1e3))


def test_curve_tau_comes_from_the_smallest_overdrives():
    # 150 ps per e-fold at 1 mV, 460 ps below 30 uV, as at sf_cold
    overdrives = [1e-3, 1e-4, 1e-5]
    delays = [0.92e-9, 1.65e-9, 2.70e-9]
    _, _, tau = decision_curve(overdrives, delays)
    assert tau == pytest.approx(1.05e-9 / math.log(10), rel=1e-9)


def test_curve_order_does_not_matter():
    forward = decision_curve(OVERDRIVES_V, delays_for(OVERDRIVES_V))
    backward = decision_curve(OVERDRIVES_V[::-1], delays_for(OVERDRIVES_V)[::-1])
    assert list(backward[0]) == list(forward[0])
    assert list(backward[1]) == list(forward[1])
    assert backward[2] == forward[2]


def test_curve_rejects_a_falling_delay():
    with pytest.raises(ComparatorRunError, match="does not grow"):
        decision_curve(OVERDRIVES_V, delays_for(OVERDRIVES_V)[::-1])


@pytest.mark.parametrize("overdrives, delays", [
    ([1e-3, 1e-4], [0.5e-9, 0.7e-9]),
    ([1e-3, 0.0, 1e-5], [0.5e-9, 0.7e-9, 0.9e-9]),
    ([1e-3, -1e-4, 1e-5], [0.5e-9, 0.7e-9, 0.9e-9]),
    ([1e-3, 1e-4, 1e-5], [0.5e-9, float("nan"), 0.9e-9]),
    ([1e-3, 1e-3, 1e-4], [0.5e-9, 0.5e-9, 0.7e-9]),
    ([1e-3, 1e-4, 1e-5], [0.5e-9, 0.7e-9]),
])
def test_curve_rejects_bad_input(overdrives, delays):
    with pytest.raises(ComparatorRunError):
        decision_curve(overdrives, delays)


# TB fall beside T rise

def falls_for(overdrives, lags=(0.30e-9, 0.32e-9, 0.36e-9)):
    return [rise - lag for rise, lag in zip(delays_for(overdrives), lags)]


def test_tb_curve_gives_the_lag_at_1mv():
    falls, lag = falling_curve(OVERDRIVES_V, delays_for(OVERDRIVES_V), falls_for(OVERDRIVES_V))
    assert lag == pytest.approx(0.30e-9, rel=1e-9)
    assert falls[1] == pytest.approx(delays_for([1e-4])[0] - 0.32e-9)


def test_tb_curve_follows_the_decision_curve_in_either_order():
    forward, lag = falling_curve(OVERDRIVES_V, delays_for(OVERDRIVES_V), falls_for(OVERDRIVES_V))
    backward, same = falling_curve(OVERDRIVES_V[::-1], delays_for(OVERDRIVES_V)[::-1],
                                   falls_for(OVERDRIVES_V)[::-1])
    assert list(backward) == list(forward)
    assert same == lag


def test_tb_lag_between_measured_overdrives():
    overdrives = [3e-3, 1e-4, 1e-5]
    lags = (0.20e-9, 0.40e-9, 0.50e-9)
    _, lag = falling_curve(overdrives, delays_for(overdrives), falls_for(overdrives, lags))
    share = math.log(3e-3 / 1e-3) / math.log(3e-3 / 1e-4)
    assert lag == pytest.approx(0.20e-9 + share * 0.20e-9, rel=1e-9)


@pytest.mark.parametrize("falls, message", [
    ([0.3e-9, float("nan"), 0.6e-9], "not a number"),
    ([0.3e-9, 0.4e-9], "both"),
    ([-0.1e-9, 0.4e-9, 0.6e-9], "before CLK"),
    ([0.3e-9, 0.4e-9, 2.0e-9], "T rose before TB"),
    ([0.3e-9, 0.25e-9, 0.6e-9], "does not grow"),
])
def test_tb_curve_rejects_garbled_falls(falls, message):
    with pytest.raises(ComparatorRunError, match=message):
        falling_curve(OVERDRIVES_V, delays_for(OVERDRIVES_V), falls)


def test_timing_deck_prints_a_tb_fall_for_every_overdrive():
    deck = timing_deck()
    assert "v(tb)" in next(line for line in deck.splitlines() if line.startswith(".save"))
    assert deck.count("meas tran falling when v(tb)=$&half fall=1") == len(DECK_OVERDRIVES_V)
    for index in range(len(DECK_OVERDRIVES_V)):
        assert f"print decide_tb_delay_{index}" in deck


# Bisection

def test_bracket_of_a_trip_bisection():
    pairs = [(-5e-3, 0), (5e-3, 1), (0.0, 1), (-2.5e-3, 0), (-1.25e-3, 1), (-1.875e-3, 0)]
    assert bracket(pairs) == (-1.875e-3, -1.25e-3)
    assert bracket(pairs[::-1]) == (-1.875e-3, -1.25e-3)
    assert midpoint(pairs, 1e-3) == pytest.approx(-1.5625e-3)


def test_flip_time_of_a_step_bisection():
    # steps later than the flip leave IN high at the edge, so T reads 1
    flip = -35.76e-9
    times = [-36.7e-9, -34.7e-9]
    early, late = times
    for _ in range(7):
        moment = (early + late) / 2
        times.append(moment)
        if moment > flip:
            late = moment
        else:
            early = moment
    pairs = [(time, int(time > flip)) for time in times]
    found = midpoint(pairs, 32e-12)
    assert abs(found - flip) <= 16e-12
    assert midpoint(pairs[::-1], 32e-12) == found


@pytest.mark.parametrize("pairs", [
    [(0.0, 0), (1.0, 0)],
    [(0.0, 1), (1.0, 1)],
    [(0.0, 1), (1.0, 0)],
    [(0.0, 0), (0.5, 1), (0.75, 0), (1.0, 1)],
    [],
])
def test_bracket_rejects_bad_trials(pairs):
    with pytest.raises(ComparatorRunError):
        bracket(pairs)


def test_midpoint_rejects_a_wide_bracket():
    with pytest.raises(ComparatorRunError, match="wider"):
        midpoint([(0.0, 0), (1e-6, 1)], 0.5e-6)


# Parsing

def test_series_orders_by_index():
    figures = {"trip_offset_2": 3.0, "trip_offset_0": 1.0, "trip_offset_1": 2.0,
               "trip_offset_other": 9.0, "trip_decision_0": 0.0, "trip_bracketed": 1.0}
    assert series(figures, "trip_offset") == [1.0, 2.0, 3.0]


def test_series_does_not_mix_prefixes():
    figures = {"step_time_0": 1.0, "sample_step_time_0": 5.0}
    assert series(figures, "step_time") == [1.0]


@pytest.mark.parametrize("figures", [
    {},
    {"trip_offset_0": 1.0, "trip_offset_2": 3.0},
    {"trip_offset_1": 1.0},
    {"trip_offset_0": float("nan")},
])
def test_series_rejects_gaps_and_missing_values(figures):
    with pytest.raises(ComparatorRunError):
        series(figures, "trip_offset")


def test_trials_pairs_values_with_decisions():
    figures = {"step_time_0": -36e-9, "step_decision_0": 0.0,
               "step_time_1": -35e-9, "step_decision_1": 1.0}
    assert trials(figures, "step_time", "step_decision") == [(-36e-9, 0), (-35e-9, 1)]


@pytest.mark.parametrize("figures", [
    {"step_time_0": -36e-9, "step_decision_0": 0.5},
    {"step_time_0": -36e-9, "step_time_1": -35e-9, "step_decision_0": 0.0},
    {"step_time_0": -36e-9},
])
def test_trials_reject_garbled_decisions(figures):
    with pytest.raises(ComparatorRunError):
        trials(figures, "step_time", "step_decision")


# Noise integration

def test_noise_bandwidth_of_the_window():
    assert noise_bandwidth(250e-12) == pytest.approx(2e9)


@pytest.mark.parametrize("window", [0.0, -1e-10, float("nan"), float("inf")])
def test_noise_bandwidth_rejects_bad_window(window):
    with pytest.raises(ComparatorRunError):
        noise_bandwidth(window)


def test_band_noise_of_a_flat_density():
    frequencies = np.logspace(3, 10, 71)
    densities = np.full(frequencies.shape, 10e-9)
    rms = band_noise(frequencies, densities, noise_bandwidth(250e-12))
    assert rms == pytest.approx(10e-9 * math.sqrt(2e9 - 1e3), rel=1e-3)


def test_band_noise_doubles_with_the_density():
    frequencies, low = spectrum(floor=10e-9)
    _, high = spectrum(floor=20e-9)
    assert band_noise(frequencies, high, 2e9) == pytest.approx(
        2 * band_noise(frequencies, low, 2e9), rel=1e-6)


def test_band_noise_counts_flicker_under_the_band():
    frequencies, densities = spectrum(floor=12e-9, corner_hz=20e6, rise_hz=1e15)
    flicker = (12e-9) ** 2 * 20e6 * math.log(2e9 / 1e3)
    white = (12e-9) ** 2 * 2e9
    assert band_noise(frequencies, densities, 2e9) == pytest.approx(
        math.sqrt(flicker + white), rel=0.02)


def test_band_noise_ignores_the_spectrum_above_the_band():
    frequencies, densities = spectrum()
    raised = np.where(frequencies > 3e9, 1e-6, densities)
    assert band_noise(frequencies, raised, 2e9) == pytest.approx(
        band_noise(frequencies, densities, 2e9), rel=1e-9)


@pytest.mark.parametrize("top", [2e10, 500.0, float("nan")])
def test_band_noise_rejects_a_band_outside_the_sweep(top):
    frequencies, densities = spectrum()
    with pytest.raises(ComparatorRunError, match="outside the sweep"):
        band_noise(frequencies, densities, top)


@pytest.mark.parametrize("change", ["zero", "nan", "short", "falling"])
def test_band_noise_rejects_a_garbled_spectrum(change):
    frequencies, densities = spectrum()
    if change == "zero":
        densities[5] = 0.0
    elif change == "nan":
        densities[5] = float("nan")
    elif change == "short":
        frequencies, densities = frequencies[:2], densities[:2]
    else:
        frequencies = frequencies[::-1]
    with pytest.raises(ComparatorRunError):
        band_noise(frequencies, densities, 2e9)



# Decks

def test_tap_levels_follow_the_ladder():
    assert tap_level(1) == pytest.approx(0.925)
    assert tap_level(8) == pytest.approx(1.1)
    assert tap_level(15) == pytest.approx(1.275)


def test_fixture_puts_ref_on_its_tap():
    deck = fixture(15, "DC 0", "DC 0")
    ladder = next(line for line in deck.splitlines() if line.startswith("XLADDER"))
    nodes = ladder.split()[3:18]
    assert nodes.index("ref") == 14
    assert "tap15" not in nodes
    assert deck.count("sutel_quantizer_isolation") == 2


def spice_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            elif line and not line.startswith("*"):
                lines.append(line)
    return lines


def subcircuit(lines, name):
    start = next(index for index, line in enumerate(lines)
                 if line.lower().startswith(".subckt") and line.split()[1] == name)
    stop = next(index for index in range(start, len(lines))
                if lines[index].lower().startswith(".ends"))
    return lines[start].split()[2:], lines[start + 1:stop]


def size(line):
    return tuple(word for word in line.split() if word.startswith(("w=", "l=")))


def rom_gates(rail):
    """Sizes of the ROM gates that one rail drives, from the ROM's own netlist."""
    lines = spice_lines(os.path.join(ROOT, "spice", "sutel_rom.spice"))
    ports, body = subcircuit(lines, "sutel_rom_line")
    devices = {line.split()[2]: size(line) for line in body if "nfet" in line}
    _, rom = subcircuit(lines, "sutel_rom")
    gates = []
    for line in rom:
        words = line.split()
        if words[-1] != "sutel_rom_line":
            continue
        for port, node in zip(ports, words[1:-1]):
            if node == rail and port in devices:
                gates.append(devices[port])
    return sorted(gates)


def load_gates(port):
    lines = spice_lines(os.path.join(ROOT, "spice", "sutel_rail_load.spice"))
    _, body = subcircuit(lines, "sutel_rail_load")
    return sorted(size(line) for line in body
                  if line.upper().startswith("X") and "nfet" in line and line.split()[2] == port)


def test_fixture_loads_both_rails_from_one_file():
    deck = fixture(8, "DC 0", "DC 0")
    loads = [line for line in deck.splitlines() if line.endswith("sutel_rail_load")]
    assert loads == ["XLOAD t tb 0 sutel_rail_load"]
    assert "sutel_rail_load.spice" in LEVELS
    assert "nfet" not in deck and "sutel_wire_rail" not in deck


def test_offset_bench_uses_the_same_rail_loads():
    lines = spice_lines(os.path.join(ROOT, "benches", "offset.sp"))
    assert ".include ../spice/sutel_rail_load.spice" in lines
    assert [line for line in lines if line.endswith("sutel_rail_load")] == \
        ["XLOAD t tb 0 sutel_rail_load"]
    assert not any("nfet" in line or "sutel_wire_rail" in line for line in lines)


def test_rail_loads_carry_the_roms_gates_of_comparator_8():
    assert len(rom_gates("T8")) == 3
    assert len(rom_gates("TB8")) == 2
    assert load_gates("T") == rom_gates("T8")
    assert load_gates("TB") == rom_gates("TB8")


def test_rail_loads_carry_the_extracted_rail_and_the_wire_estimate():
    _, body = subcircuit(spice_lines(os.path.join(ROOT, "spice", "sutel_rail_load.spice")),
                         "sutel_rail_load")
    capacitors = {line.split()[0]: line.split()[1:] for line in body if line.startswith("C")}
    farads = {name: float(words[2].rstrip("f")) for name, words in capacitors.items()}
    on_t = sum(value for name, value in farads.items() if "T" in capacitors[name][:2])
    on_tb = sum(value for name, value in farads.items() if "TB" in capacitors[name][:2])
    assert on_t == pytest.approx(54.6, abs=0.2)
    assert on_tb == pytest.approx(48.2, abs=0.2)
    wires = sorted(line.split()[1] for line in body if line.endswith("sutel_wire_rail"))
    assert wires == ["T", "TB"]


def test_pacer_alternates_every_step():
    points = pacer_points(60.2e-9, 61.2e-9, 20e-12)
    assert len(points) == 51
    assert points[0] == (60.2e-9, 0)
    assert points[1][1] == 1
    assert points[-1][0] == pytest.approx(61.2e-9)
    assert np.diff([time for time, _ in points]) == pytest.approx(20e-12)


def test_pacer_rejects_an_empty_window():
    with pytest.raises(ComparatorRunError):
        pacer_points(61e-9, 61e-9, 20e-12)


# input device of the noise run

def test_input_device_in_the_schematic():
    from sutel.comparator_runs import input_device
    assert input_device(os.path.join(ROOT, "spice", "sutel_comparator.spice")) == "xm1"


def test_input_device_in_an_extraction(tmp_path):
    from sutel.comparator_runs import input_device
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        "* sutel_comparator, extracted by Magic\n"
        ".subckt sutel_comparator VDD VSS CLK IN REF T TB\n"
        "X3 dn REF tail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5\n"
        "X7 tail IN dp VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5\n"
        ".ends\n")
    assert input_device(netlist) == "x7"


def test_input_device_missing_fails(tmp_path):
    from sutel.comparator_runs import ComparatorRunError, input_device
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sutel_comparator VDD VSS CLK IN REF T TB\n.ends\n")
    with pytest.raises(ComparatorRunError):
        input_device(netlist)
