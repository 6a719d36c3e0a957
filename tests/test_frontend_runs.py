"""Front-end run tests on records with known figures."""

import math

import numpy as np
import pytest

from sutel.frontend_runs import (
    FigureError,
    LSB_V,
    SIGNAL_HZ,
    SLEW_WINDOW_S,
    TAPS,
    amplitude_db,
    check_figures,
    check_log,
    crossing_time,
    figure_lines,
    ladder_resistance,
    line_fit,
    minus_3db_frequency,
    phase_delay,
    read_plots,
    reference_figures,
    response_figures,
    steepest_slope,
    stimulus,
    transfer_figures,
    value_at_frequency,
)
from sutel.rawfile import RawPlot
from sutel.spice import SimulationError

# DC solution at tt, and the tap resistances that +-1 uA injected into each tap gave there
TT_VREF_V = 0.90033500634
TT_VREFH_V = 1.2995006536
TT_TAPS_V = [0.9252828593, 0.95023071226, 0.97517856521, 1.0001264182, 1.0250742711,
             1.0500221241, 1.074969977, 1.09991783, 1.1248656829, 1.1498135359,
             1.1747613889, 1.1997092418, 1.2246570948, 1.2496049477, 1.2745528007]
TT_INJECTED_OHM = [2386.007, 4410.609, 6123.734, 7525.382, 8615.552, 9394.246, 9861.462,
                   10017.201, 9861.463, 9394.248, 8615.556, 7525.387, 6123.74, 4410.616,
                   2386.016]


def plot(variables, columns, path="test.raw"):
    data = {name: np.asarray(column) for name, column in zip(variables, columns)}
    return RawPlot(path, "test", "test", "real", variables, {}, data)


def ideal_ladder(unit_ohm=2500.0, source_ohm=50.0, low_v=0.9, high_v=1.3):
    total = 2 * source_ohm + 16 * unit_ohm
    current = (high_v - low_v) / total
    vref = low_v + source_ohm * current
    taps = vref + unit_ohm * current * np.arange(1, TAPS + 1)
    vrefh = high_v - source_ohm * current
    return vref, vrefh, taps


def full_figures():
    return {"gain": 4.0, "output_at_zero_v": 0.9, "linearity_v": 1e-6, "vref_v": 0.9,
            "bandwidth_hz": 4e6, "amplitude_db": -0.1, "delay_s": 4e-8, "lag_s": 4e-8,
            "slew_rise_v_per_s": 3e6, "slew_fall_v_per_s": 5e6, "zout_ohm": 700.0, "zout_dc_ohm": 50.0,
            "taps_v": list(0.9 + 0.025 * np.arange(1, 16)), "tap_ohm": [1000.0] * TAPS}


# Line fit

def test_line_fit_gives_gain_offset_and_bow():
    input_v = np.linspace(0, 0.1, 5)
    bow = 1e-4 * np.array([0, 1, 0, -1, 0])
    gain, offset, deviation = line_fit(input_v, 0.9 + 4 * input_v + bow)
    # the bow tilts the line by -8e-4 and leaves 80 uV at the quarter points
    assert gain == pytest.approx(4.0 - 8e-4, rel=1e-9)
    assert offset == pytest.approx(0.9 + 0.05 * 8e-4, rel=1e-9)
    assert deviation == pytest.approx(8e-5, rel=1e-6)


def test_line_fit_keeps_the_sign():
    input_v = np.linspace(0, 0.1, 5)
    gain, offset, deviation = line_fit(input_v, 1.3 - 4 * input_v)
    assert gain == pytest.approx(-4.0)
    assert offset == pytest.approx(1.3)
    assert deviation < 1e-12


@pytest.mark.parametrize("input_v, output_v", [
    ([0, 0.05, 0.1], [0.9, 1.1]),
    ([0, 0.05], [0.9, 1.1]),
    ([0, 0.05, float("nan")], [0.9, 1.1, 1.3]),
    ([0.05, 0.05, 0.05], [0.9, 1.1, 1.3]),
    ([], []),
])
def test_line_fit_refuses_bad_points(input_v, output_v):
    with pytest.raises(FigureError):
        line_fit(input_v, output_v)


# Slope window

def test_slope_window_ignores_a_short_glitch():
    time = np.arange(0, 400e-9, 0.5e-9)
    value = 0.9 + np.clip((time - 100e-9) * 2e6, 0, 0.4)
    glitch = (time > 50e-9) & (time < 51e-9)
    value = value + np.where(glitch, 5e-3, 0)
    slope = steepest_slope(time, value, SLEW_WINDOW_S, 0, time[-1])
    assert slope == pytest.approx(2e6, rel=0.01)


def test_slope_window_reads_a_fall_through_the_negated_record():
    time = np.linspace(0, 1e-6, 101)
    value = 1.3 - np.clip((time - 0.2e-6) * 2e6, 0, 0.4)
    assert steepest_slope(time, -value, SLEW_WINDOW_S, 0, 1e-6) == pytest.approx(2e6, rel=1e-6)
    assert steepest_slope(time, value, SLEW_WINDOW_S, 0, 1e-6) == pytest.approx(0, abs=1e-3)


def test_slope_window_finds_the_peak_between_samples():
    time = np.array([0, 10e-9, 20e-9, 30e-9, 40e-9])
    value = np.array([0, 0, 1, 1, 1])
    # any 20 ns window that covers the 10 ns ramp rises by exactly 1 V
    assert steepest_slope(time, value, 20e-9, 0, 40e-9) == pytest.approx(1 / 20e-9)


@pytest.mark.parametrize("start, stop, window", [
    (0, 10e-9, 20e-9),
    (-1e-9, 100e-9, 20e-9),
    (0, 2e-6, 20e-9),
    (0, 100e-9, 0),
])
def test_slope_window_refuses_a_window_that_does_not_fit(start, stop, window):
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(FigureError):
        steepest_slope(time, time * 1e6, window, start, stop)


# Lag

def test_half_change_of_a_first_order_step():
    tau = 40e-9
    time = np.linspace(0, 1e-6, 2001)
    value = 1.1 + 6.25e-3 * (1 - np.exp(-np.clip(time - 0.1e-6, 0, None) / tau))
    half = crossing_time(time, value, 1.1 + 6.25e-3 / 2, 0.1e-6, 1e-6)
    assert half - 0.1e-6 == pytest.approx(tau * math.log(2), rel=1e-3)


def test_half_change_of_a_falling_step():
    time = np.linspace(0, 1e-6, 1001)
    value = 1.3 - 0.4 * np.clip((time - 0.2e-6) / 0.1e-6, 0, 1)
    assert crossing_time(time, value, 1.1, 0, 1e-6) == pytest.approx(0.25e-6, rel=1e-6)


def test_crossing_that_never_happens_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(FigureError):
        crossing_time(time, np.full(101, 1.1), 1.2, 0, 1e-6)
    with pytest.raises(FigureError):
        crossing_time(time, time, 0.5e-6, 2e-6, 3e-6)


# Bandwidth and impedance

def test_bandwidth_of_a_single_pole():
    frequency = np.logspace(4, 8, 81)
    response = 4 / (1 + 1j * frequency / 4e6)
    assert minus_3db_frequency(frequency, response) == pytest.approx(4e6, rel=0.01)


def test_bandwidth_of_a_peaking_second_order_response():
    frequency = np.logspace(4, 8, 81)
    ratio = frequency / 3e6
    response = 4 / (1 - ratio ** 2 + 1j * ratio)
    # with Q = 1 the response is 3 dB down at 1.272 times the natural frequency
    expected = 3e6 * math.sqrt((1 + math.sqrt(5)) / 2)
    assert minus_3db_frequency(frequency, response) == pytest.approx(expected, rel=0.01)


def test_bandwidth_beyond_the_sweep_fails():
    frequency = np.logspace(4, 6, 41)
    with pytest.raises(FigureError):
        minus_3db_frequency(frequency, 4 / (1 + 1j * frequency / 4e6))
    with pytest.raises(FigureError):
        minus_3db_frequency(frequency[::-1], 4 / (1 + 1j * frequency / 4e3))


def test_value_at_frequency_needs_that_point():
    frequency = np.array([100, 1e3, 1e4, 1e5, 1e6 * (1 + 1e-9)])
    values = np.arange(5.0)
    assert value_at_frequency(frequency, values, 1e6) == 4.0
    assert value_at_frequency(frequency, values, 100) == 0.0
    with pytest.raises(FigureError):
        value_at_frequency(frequency, values, 2e6)


def test_response_figures_take_the_quantizer_current_out():
    frequency = np.logspace(4, 8, 81)
    vin = np.full(frequency.size, 10.0 + 0j)
    response = plot(["frequency", "v(out)", "v(inp)", "v(inn)"],
                    [frequency, 4 * vin / (1 + 1j * frequency / 4e6), vin, np.zeros(81)])

    # 1 A into OUT, shared between the amplifier and a quantizer of 3 kOhm and 15 pF
    frequency = np.array([100, 1e3, 1e4, 1e5, 1e6])
    amplifier = 50 + 1j * 2 * np.pi * frequency * 1e-4
    quantizer = 3e3 + 1 / (1j * 2 * np.pi * frequency * 15e-12)
    out = 1 / (1 / amplifier + 1 / quantizer)
    impedance = plot(["frequency", "v(out)", "i(vsense)"], [frequency, out, out / quantizer])

    figures = response_figures(response, impedance)
    assert figures["bandwidth_hz"] == pytest.approx(4e6, rel=0.01)
    assert figures["amplitude_db"] == pytest.approx(-10 * math.log10(1 + (450e3 / 4e6) ** 2), abs=1e-3)
    assert figures["delay_s"] == pytest.approx(math.atan(450e3 / 4e6) / (2 * math.pi * 450e3), rel=1e-3)
    assert figures["zout_dc_ohm"] == pytest.approx(abs(amplifier[0]), rel=1e-9)
    assert figures["zout_ohm"] == pytest.approx(abs(amplifier[-1]), rel=1e-9)


# Ladder resistance

def test_ladder_resistance_of_an_ideal_ladder():
    vref, vrefh, taps = ideal_ladder()
    resistance = ladder_resistance(vref, vrefh, taps)
    below = 50 + 2500 * np.arange(1, TAPS + 1)
    above = 50 + 2500 * (16 - np.arange(1, TAPS + 1))
    assert resistance == pytest.approx(below * above / (below + above), rel=1e-9)
    assert resistance[7] == pytest.approx(10025.0, rel=1e-9)


def test_ladder_resistance_matches_injection_at_tt():
    resistance = ladder_resistance(TT_VREF_V, TT_VREFH_V, np.array(TT_TAPS_V))
    assert resistance == pytest.approx(TT_INJECTED_OHM, rel=1e-4)


def test_ladder_resistance_refuses_a_broken_ladder():
    vref, vrefh, taps = ideal_ladder()
    with pytest.raises(FigureError):
        ladder_resistance(vref, vrefh, taps[::-1])
    with pytest.raises(FigureError):
        ladder_resistance(vref, 1.3, taps)
    with pytest.raises(FigureError):
        ladder_resistance(vref, vrefh, taps[:14])


# Stimulus

def test_stimulus_levels():
    currents = sorted({current for _, current in stimulus()})
    assert currents == pytest.approx([0, 5e-3, 5e-3 + LSB_V / 4 / 10, 10e-3])
    assert LSB_V / 4 == pytest.approx(1.5625e-3)
    times = [time for time, _ in stimulus()]
    assert times == sorted(times)


# Output parsing

def test_check_log_stops_on_a_failed_operating_point():
    check_log("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    with pytest.raises(SimulationError):
        check_log("Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(SimulationError):
        check_log("doAnalyses: TRAN:  Timestep too small; trouble with node xfe.x\n")


def test_transfer_figures_from_a_dc_plot():
    current = np.linspace(0, 10e-3, 5)
    inn = 25e-3 + current * 1
    inp = inn + current * 10
    out = 0.9 + 4 * (inp - inn)
    figures = transfer_figures(plot(["i-sweep", "v(out)", "v(inp)", "v(inn)"],
                                    [current, out, inp, inn]))
    assert figures["gain"] == pytest.approx(4.0)
    assert figures["output_at_zero_v"] == pytest.approx(0.9)
    assert figures["linearity_v"] < 1e-12


def test_transfer_figures_refuse_a_short_or_incomplete_plot():
    current = np.linspace(0, 10e-3, 5)
    with pytest.raises(FigureError):
        transfer_figures(plot(["i-sweep", "v(out)", "v(inp)"], [current, current, current]))
    with pytest.raises(FigureError):
        transfer_figures(plot(["i-sweep", "v(out)", "v(inp)", "v(inn)"],
                              [current[:3], current[:3], current[:3], current[:3]]))


def test_reference_figures_from_the_first_transient_point():
    vref, vrefh, taps = ideal_ladder()
    names = ["time", "v(vref)", "v(vrefh)"] + [f"v(tap{index})" for index in range(1, 16)]
    columns = [np.array([0, 1e-9]), np.array([vref, 0]), np.array([vrefh, 0])]
    columns += [np.array([tap, 0]) for tap in taps]
    figures = reference_figures(plot(names, columns))
    assert figures["vref_v"] == pytest.approx(vref)
    assert figures["taps_v"] == pytest.approx(list(taps))
    assert figures["tap_ohm"][0] == pytest.approx(2550 * 37550 / 40100)

    columns[0] = np.array([1e-9, 2e-9])
    with pytest.raises(FigureError):
        reference_figures(plot(names, columns))
    with pytest.raises(FigureError):
        reference_figures(plot(names[:-1], columns[:-1]))


def test_read_plots_needs_every_raw_file(tmp_path):
    with pytest.raises(SimulationError):
        read_plots(tmp_path)
    (tmp_path / "dc.raw").write_text("Title: x\nNo. Variables: 2\nNo. Points: 1\n")
    with pytest.raises(SimulationError):
        read_plots(tmp_path)


def test_figure_lines_name_every_tap():
    names = [name for name, _ in figure_lines(full_figures())]
    assert names[:3] == ["gain", "output_at_zero_v", "linearity_v"]
    assert "tap1_v" in names and "tap15_v" in names
    assert "tap1_ohm" in names and "tap15_ohm" in names
    assert "amplitude_db" in names
    assert len(names) == 12 + 2 * TAPS


def test_check_figures_refuses_missing_or_not_finite_figures():
    check_figures(full_figures())
    for name in ("lag_s", "amplitude_db"):
        figures = full_figures()
        del figures[name]
        with pytest.raises(FigureError, match=name):
            check_figures(figures)
    figures = full_figures()
    figures["zout_ohm"] = float("nan")
    with pytest.raises(FigureError):
        check_figures(figures)
    figures = full_figures()
    figures["tap_ohm"] = figures["tap_ohm"][:14]
    with pytest.raises(FigureError):
        check_figures(figures)


# Phase delay

def test_phase_delay_of_a_single_pole():
    frequency = np.logspace(4, 8, 81)
    response = 4 / (1 + 1j * frequency / 4e6)
    expected = math.atan(450e3 / 4e6) / (2 * math.pi * 450e3)
    assert phase_delay(frequency, response, 450e3) == pytest.approx(expected, rel=1e-3)


def test_phase_delay_of_a_pure_delay_past_a_wrap():
    frequency = np.logspace(4, 8, 401)
    response = np.exp(-2j * math.pi * frequency * 50e-9)
    assert phase_delay(frequency, response, 450e3) == pytest.approx(50e-9, rel=1e-3)


@pytest.mark.parametrize("target", [1e3, 1e9])
def test_phase_delay_outside_the_sweep_fails(target):
    frequency = np.logspace(4, 8, 81)
    with pytest.raises(FigureError):
        phase_delay(frequency, 4 / (1 + 1j * frequency / 4e6), target)


def test_phase_lead_fails():
    frequency = np.logspace(4, 8, 81)
    with pytest.raises(FigureError, match="leads"):
        phase_delay(frequency, 4 * (1 + 1j * frequency / 4e6), 450e3)


# Amplitude at the signal frequency

def test_amplitude_of_a_single_pole():
    frequency = np.logspace(4, 8, 81)
    response = 4 / (1 + 1j * frequency / 1.8e6)
    expected = -10 * math.log10(1 + (450e3 / 1.8e6) ** 2)
    assert expected == pytest.approx(-0.2633, abs=1e-4)
    assert amplitude_db(frequency, response, SIGNAL_HZ) == pytest.approx(expected, abs=1e-3)


def test_amplitude_of_a_two_pole_loop_between_sweep_points():
    # the tt loop, read at 450 kHz between the points at 447 and 501 kHz
    frequency = np.logspace(4, 8, 81)
    ratio = frequency / 1.8645e6
    response = -4 / (1 - ratio ** 2 + 1j * ratio / 0.652)
    assert amplitude_db(frequency, response, SIGNAL_HZ) == pytest.approx(-0.1026, abs=2e-3)
    assert amplitude_db(frequency, 10 * response, SIGNAL_HZ) == pytest.approx(-0.1026, abs=2e-3)


def test_amplitude_of_a_rising_response_is_positive():
    frequency = np.logspace(4, 8, 81)
    response = 4 * (1 + 1j * frequency / 1e6)
    assert amplitude_db(frequency, response, SIGNAL_HZ) == pytest.approx(
        10 * math.log10(1 + 0.45 ** 2), abs=1e-2)


@pytest.mark.parametrize("change", ["short", "nan", "zero", "outside", "falling"])
def test_amplitude_refuses_a_missing_or_garbled_sweep(change):
    frequency = np.logspace(4, 8, 81)
    response = 4 / (1 + 1j * frequency / 1.8e6)
    target = SIGNAL_HZ
    if change == "short":
        response = response[:-1]
    elif change == "nan":
        response[40] = np.nan
    elif change == "zero":
        response[0] = 0
    elif change == "outside":
        target = 2e8
    else:
        frequency = frequency[::-1]
    with pytest.raises(FigureError):
        amplitude_db(frequency, response, target)


def test_response_figures_need_the_response_vectors():
    frequency = np.logspace(4, 8, 81)
    vin = np.full(frequency.size, 10.0 + 0j)
    response = plot(["frequency", "v(out)", "v(inp)"], [frequency, 4 * vin, vin])
    impedance = plot(["frequency", "v(out)", "i(vsense)"], [frequency, vin, vin / 2])
    with pytest.raises(FigureError, match="inn"):
        response_figures(response, impedance)
