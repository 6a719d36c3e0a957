"""Channel model: quantizer, amplifier, encoders and block results."""

import math

import numpy as np
import pytest

from sutel.measure import ideal_sndr_db
from sutel.model import (
    FULL_SCALE,
    INPUT_LSB,
    SINE_CYCLES,
    SINE_SAMPLES,
    Channel,
    FrontEnd,
    ModelError,
    encode,
    ideal_channel,
    loop_results,
    model_transitions,
    nand_code,
    nand_lines,
    ramp,
    read_pwl,
    sine,
    sndr,
    sutel_code,
    sutel_lines,
    transition_error,
)
from sutel.patterns import COMPARATORS, allowed_patterns, late_changes, lines_after_late_change, thermometer


def block_results():
    taps = list(0.9 + 0.025 * np.arange(1, 16))
    front_end = {"gain": 4.0, "output_at_zero_v": 0.9, **loop_results(5e6, 0.6),
                 "slew_rise_v_per_s": 2e6, "slew_fall_v_per_s": 2e6, "taps_v": taps}
    thresholds = {"offsets_v": [0.0] * 15, "eval_start_s": 1e-9, "eval_end_s": 6e-9,
                  "select_fall_s": 0.8e-9}
    timing = {"sample_low_s": 0.1e-9, "sample_high_s": 0.15e-9, "isolation_delay_s": 36e-9,
              "decide_overdrives_v": [3e-3, 1e-3, 1e-4, 1e-5],
              "decide_times_s": [0.6e-9, 0.75e-9, 0.95e-9, 1.15e-9],
              "decide_tb_times_s": [0.3e-9, 0.45e-9, 0.65e-9, 0.85e-9]}
    noise = {"noise_rms_v": 0.5e-3}
    return front_end, thresholds, timing, noise


# quantizer and SNDR
def test_sine_is_coherent_near_450_khz():
    _, frequency = sine()
    assert math.gcd(SINE_CYCLES, SINE_SAMPLES) == 1
    assert frequency == pytest.approx(450e3, rel=0.01)


def test_ideal_quantizer_gives_ideal_sndr():
    value, record = sndr(ideal_channel())
    assert value == pytest.approx(ideal_sndr_db(4), abs=0.3)
    assert set(np.unique(record.sutel)) == set(range(16))


def test_gain_of_five_clips():
    ideal, _ = sndr(ideal_channel())
    clipped, record = sndr(ideal_channel(gain=5.0))
    assert clipped < ideal - 6
    assert np.count_nonzero(record.sutel == 15) > 2 * np.count_nonzero(record.sutel == 0)


def test_half_scale_sine_loses_six_db():
    channel = ideal_channel()
    full, _ = sndr(channel)
    signal, _ = sine(amplitude=FULL_SCALE / 4)
    codes = channel.convert(signal, SINE_SAMPLES).sutel
    from sutel.measure import sndr_db
    assert full - sndr_db(codes, SINE_CYCLES) == pytest.approx(6.0, abs=1.5)


def test_noise_lowers_sndr():
    quiet, _ = sndr(ideal_channel())
    noisy, _ = sndr(ideal_channel(noise_rms=6e-3), rng=np.random.default_rng(3))
    assert noisy < quiet - 1


def test_slew_limit_distorts():
    fast, _ = sndr(ideal_channel())
    slow, _ = sndr(ideal_channel(slew=0.2e6))
    assert slow < fast - 3


# amplifier
# measured at tt and ss_hot: amplitude and phase delay at 450 kHz, and the loop they give
TT_RESPONSE = {"amplitude_db": -0.1026, "delay_s": 132.45e-9}
SS_HOT_RESPONSE = {"amplitude_db": -0.2839, "delay_s": 173.13e-9}


def front_end_from(response, gain=4.0, slew=1e9):
    return FrontEnd.from_results({"gain": gain, "output_at_zero_v": 0.9, **response,
                                  "slew_rise_v_per_s": slew, "slew_fall_v_per_s": slew})


def sine_response(front_end, frequency=450e3):
    """Amplitude in dB and phase delay of V(OUT) for a small sine, fitted after it settles."""
    times, levels = front_end.output(lambda t: 0.05 + 0.01 * np.sin(2 * math.pi * frequency * t),
                                     -20e-6, 20e-6)
    settled = times > 0
    angle = 2 * math.pi * frequency * times[settled]
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones(angle.size)])
    sine_part, cosine_part, _ = np.linalg.lstsq(basis, levels[settled], rcond=None)[0]
    amplitude = math.hypot(sine_part, cosine_part) / (front_end.gain * 0.01)
    return 20 * math.log10(amplitude), -math.atan2(cosine_part, sine_part) / (2 * math.pi * frequency)


def test_loop_is_solved_from_the_measured_response_at_tt():
    front_end = front_end_from(TT_RESPONSE)
    assert front_end.natural == pytest.approx(1.8645e6, rel=1e-3)
    assert front_end.quality == pytest.approx(0.6520, rel=1e-3)
    response = complex(front_end.response(450e3))
    assert 20 * math.log10(abs(response)) == pytest.approx(-0.1026, abs=1e-6)
    assert -np.angle(response) / (2 * math.pi * 450e3) == pytest.approx(132.45e-9, rel=1e-6)


def test_loop_results_read_back():
    for natural, quality in ((1.8e6, 0.65), (5e6, 0.5), (1.2e6, 0.9)):
        front_end = front_end_from(loop_results(natural, quality))
        assert front_end.natural == pytest.approx(natural, rel=1e-9)
        assert front_end.quality == pytest.approx(quality, rel=1e-9)


@pytest.mark.parametrize("response", [TT_RESPONSE, SS_HOT_RESPONSE])
def test_sine_at_450_khz_keeps_the_measured_amplitude_and_phase(response):
    amplitude, delay = sine_response(front_end_from(response))
    assert amplitude == pytest.approx(response["amplitude_db"], abs=2e-3)
    assert delay == pytest.approx(response["delay_s"], abs=0.2e-9)


def test_critically_damped_loop_settles_a_step():
    front_end = FrontEnd(4.0, 0.9, 1e6, 0.5, 1e9, 1e9)
    times, levels = front_end.output(lambda t: np.where(t >= 0, 10e-3, 0.0), -1e-6, 5e-6)
    tau = 1 / (2 * math.pi * 1e6)
    at_tau = np.interp(tau, times, levels)
    assert at_tau == pytest.approx(0.9 + 0.04 * (1 - 2 / math.e), abs=1e-3)
    assert levels.max() <= 0.94 + 1e-9
    assert levels[-1] == pytest.approx(0.94, abs=1e-6)


def test_underdamped_loop_overshoots_as_its_quality_gives():
    front_end = FrontEnd(4.0, 0.9, 1e6, 1.0, 1e9, 1e9)
    times, levels = front_end.output(lambda t: np.where(t >= 0, 10e-3, 0.0), -1e-6, 5e-6)
    overshoot = math.exp(-math.pi / math.sqrt(4 * 1.0 ** 2 - 1))
    assert (levels.max() - 0.94) / 0.04 == pytest.approx(overshoot, abs=2e-3)


def test_slew_rate_limits_both_ways():
    front_end = FrontEnd(4.0, 0.9, 100e6, 0.5, 1e6, 0.5e6)
    times, levels = front_end.output(lambda t: np.where(t >= 0, 0.1, 0.0), -1e-6, 1e-6)
    slope = np.max(np.diff(levels) / np.diff(times))
    assert slope == pytest.approx(1e6, rel=0.01)
    times, levels = front_end.output(lambda t: np.where(t >= 0, 0.0, 0.1), -1e-6, 1e-6)
    slope = np.min(np.diff(levels) / np.diff(times))
    assert slope == pytest.approx(-0.5e6, rel=0.01)


@pytest.mark.parametrize("key, value", [
    ("amplitude_db", "flat"), ("amplitude_db", float("nan")), ("delay_s", 0.0),
    ("delay_s", -132.45e-9), ("delay_s", "late")])
def test_garbled_front_end_response_fails(key, value):
    response = dict(TT_RESPONSE)
    response[key] = value
    with pytest.raises(ModelError, match=key):
        front_end_from(response)


@pytest.mark.parametrize("key", ["amplitude_db", "delay_s"])
def test_missing_front_end_response_fails(key):
    response = dict(TT_RESPONSE)
    del response[key]
    with pytest.raises(ModelError, match=key):
        front_end_from(response)


@pytest.mark.parametrize("amplitude, delay", [(-1.0, 10e-9), (-0.1026, 20e-9)])
def test_response_that_no_two_pole_loop_gives_fails(amplitude, delay):
    # more loss than one pole with that phase
    with pytest.raises(ModelError, match="two-pole"):
        front_end_from({"amplitude_db": amplitude, "delay_s": delay})


# encoders
def test_nand_reads_lines_ten_and_thirteen_as_eight():
    pattern = thermometer(10)[:10] + (0, 0, 1, 0, 0)
    assert nand_lines(pattern) == [10, 13]
    assert nand_code(nand_lines(pattern)) == 8
    assert sutel_lines(pattern) == [10]
    assert sutel_code(sutel_lines(pattern)) == 10


@pytest.mark.parametrize("pattern", allowed_patterns())
def test_sutel_reads_every_allowed_pattern_as_one_line(pattern):
    lines = sutel_lines(pattern)
    assert len(lines) == 1
    assert abs(sutel_code(lines) - sum(pattern)) <= 1


def test_sutel_late_changes_match_interlocks():
    for change in late_changes():
        assert sutel_lines(change.pattern, [change.comparator]) == lines_after_late_change(change)
        assert len(sutel_lines(change.pattern, [change.comparator])) == 1


def test_nand_reads_thermometer_codes():
    for ones in range(COMPARATORS + 1):
        assert nand_code(nand_lines(thermometer(ones))) == ones


def test_nand_metastable_comparator_fires_two_lines():
    pattern = thermometer(7)
    assert nand_lines(pattern, undecided={8}) == [7, 8]
    assert nand_code([7, 8]) == 0


def test_encode_counts_lines_and_errors():
    early = np.array([thermometer(5), thermometer(10)[:10] + (0, 0, 1, 0, 0)], dtype=bool)
    late = np.full(early.shape, np.nan)
    record = encode(early, late, np.zeros(early.shape, dtype=bool))
    assert list(record.sutel) == [5, 10]
    assert list(record.nand) == [5, 8]
    assert record.summary() == {"sutel_not_one_line": 0, "sutel_error_lsb": 1,
                                "nand_not_one_line": 1, "nand_error_lsb": 3}


# ramp
def test_ramp_stimulus_reads_back():
    signal, conversions = ramp("benches/ramp_stimulus.inc")
    assert conversions == 142
    assert signal(0.2e-6) == pytest.approx(-0.05 * FULL_SCALE)
    assert signal(0.2e-6 + 141e-6) == pytest.approx((-0.8 + 141 * 0.125) * INPUT_LSB)
    assert signal(0.2e-6 + 141e-6) > 1.05 * FULL_SCALE


def test_ideal_model_ramp_transitions():
    signal, conversions = ramp("benches/ramp_stimulus.inc")
    levels, _ = model_transitions(ideal_channel(), signal, conversions)
    assert np.allclose(levels, np.arange(1, 16) + 0.0125)


def test_offset_moves_one_transition():
    front_end, thresholds, timing, noise = block_results()
    thresholds["offsets_v"] = [0.0] * 7 + [10e-3] + [0.0] * 7
    channel = Channel.from_results(front_end, thresholds, timing, noise)
    signal, conversions = ramp("benches/ramp_stimulus.inc")
    levels, _ = model_transitions(channel, signal, conversions)
    assert levels[7] - levels[6] == pytest.approx(1.0 + 0.4, abs=0.13)


def test_transition_error_in_both_orders():
    model = np.arange(1, 16) + 0.0
    transistor = model.copy()
    transistor[3] += 0.25
    transistor[11] -= 0.125
    assert transition_error(model, transistor) == (0.25, 4)
    assert transition_error(transistor, model) == (0.25, 4)
    assert transition_error(model[::-1], transistor[::-1]) == (0.25, 12)


def test_transition_error_needs_every_level():
    model = np.arange(1, 16) + 0.0
    transistor = model.copy()
    transistor[14] = np.nan
    with pytest.raises(ModelError, match="transition 15"):
        transition_error(model, transistor)
    with pytest.raises(ModelError):
        transition_error(model[:14], model[:14])


def test_pwl_garbled(tmp_path):
    path = tmp_path / "stimulus.inc"
    path.write_text("ISHUNT 0 inp pwl(0 1m 1u)\n")
    with pytest.raises(ModelError, match="pairs"):
        read_pwl(str(path))
    path.write_text("ISHUNT 0 inp pwl(0 1m 1u 2x)\n")
    with pytest.raises(ModelError, match="SPICE number"):
        read_pwl(str(path))
    path.write_text("* nothing\n")
    with pytest.raises(ModelError, match="no PWL"):
        read_pwl(str(path))


# block results
@pytest.mark.parametrize("block, key", [(0, "gain"), (0, "amplitude_db"), (0, "delay_s"),
                                        (0, "taps_v"), (1, "offsets_v"),
                                        (1, "eval_start_s"), (1, "select_fall_s"),
                                        (2, "decide_times_s"), (2, "decide_tb_times_s"),
                                        (2, "isolation_delay_s"), (3, "noise_rms_v")])
def test_missing_block_result_fails(block, key):
    results = block_results()
    del results[block][key]
    with pytest.raises(ModelError, match=key):
        Channel.from_results(*results)


@pytest.mark.parametrize("block, key, value", [
    (0, "gain", "four"), (0, "gain", float("nan")), (0, "amplitude_db", "flat"),
    (0, "taps_v", [0.9] * 14), (1, "offsets_v", [0.0] * 14 + ["x"]),
    (2, "isolation_delay_s", 0.0), (2, "decide_times_s", [1e-9, 0.9e-9, 0.8e-9, 0.7e-9]),
    (1, "select_fall_s", "soon"), (1, "select_fall_s", -0.1e-9), (1, "select_fall_s", 5.5e-9),
    (2, "decide_tb_times_s", [0.3e-9, 0.45e-9, 0.65e-9]),
    (2, "decide_tb_times_s", [0.3e-9, 0.45e-9, float("nan"), 0.85e-9]),
    (2, "decide_tb_times_s", [0.3e-9, 0.25e-9, 0.65e-9, 0.85e-9]),
    (2, "decide_tb_times_s", [0.3e-9, 0.45e-9, 0.65e-9, 1.15e-9]),
    (3, "noise_rms_v", -1e-3)])
def test_garbled_block_result_fails(block, key, value):
    results = block_results()
    results[block][key] = value
    with pytest.raises(ModelError, match=key):
        Channel.from_results(*results)


def test_evaluation_window_must_be_ordered():
    results = block_results()
    results[1]["eval_end_s"] = 0.5e-9
    with pytest.raises(ModelError, match="EVAL"):
        Channel.from_results(*results)


# comparator timing
def test_decision_time_follows_the_measured_curve():
    channel = Channel.from_results(*block_results())
    comparators = channel.comparators
    assert comparators.decision_time(1e-4) == pytest.approx(0.95e-9)
    assert comparators.decision_time(np.sqrt(1e-3 * 1e-4)) == pytest.approx(0.85e-9)
    assert comparators.decision_time(1e-6) == pytest.approx(1.35e-9)
    assert comparators.decision_time(-1e-4) == comparators.decision_time(1e-4)
    assert comparators.isolation == pytest.approx(36e-9 / math.log(2))


def test_small_overdrive_decides_late_and_tiny_one_never():
    front_end, thresholds, timing, noise = block_results()
    thresholds["eval_start_s"] = 0.7e-9
    thresholds["eval_end_s"] = 1.3e-9
    thresholds["select_fall_s"] = 0.1e-9
    comparators = Channel.from_results(front_end, thresholds, timing, noise).comparators
    levels = np.array(comparators.thresholds) + np.array([5e-3] * 7 + [1e-5] + [-5e-3] * 7)
    early, late, undecided = comparators.decide(levels[None, :])
    assert early[0].sum() == 7 and np.isfinite(late[0, 7]) and not undecided[0].any()
    levels[7] = comparators.thresholds[7] + 1e-8
    early, late, undecided = comparators.decide(levels[None, :])
    assert early[0].sum() == 7 and not np.isfinite(late).any() and undecided[0, 7]
    record = encode(early, late, undecided)
    assert record.sutel[0] == 7 and record.nand_lines[0] == 2


def test_isolation_delays_and_attenuates_a_sine():
    front_end, thresholds, timing, noise = block_results()
    channel = Channel.from_results(front_end, thresholds, timing, noise)
    signal, frequency = sine()
    levels, edges = channel.sampled(signal, 256, lead_in=16)
    ideal = channel.front_end.settled(signal(edges))
    tau = channel.comparators.isolation
    gain = 1 / math.sqrt(1 + (2 * math.pi * frequency * tau) ** 2)
    swing = (levels[:, 7].max() - levels[:, 7].min()) / (ideal.max() - ideal.min())
    assert swing == pytest.approx(gain, abs=0.01)
    assert gain < 0.995


# late-decision deadline
def deadline_channel(select_fall):
    """EVAL starts at 0.8 ns, so a 10 uV decision (TB 0.85 ns, T 1.15 ns) arrives after it."""
    front_end, thresholds, timing, noise = block_results()
    thresholds["eval_start_s"] = 0.8e-9
    thresholds["select_fall_s"] = select_fall
    return Channel.from_results(front_end, thresholds, timing, noise).comparators


def decide_above_tap_8(comparators, overdrives):
    levels = np.array(comparators.thresholds) + np.array([5e-3] * 7 + list(overdrives))
    return comparators.decide(levels[None, :])


def test_deadline_is_eval_start_plus_the_select_fall():
    assert deadline_channel(0.3e-9).deadline == pytest.approx(1.1e-9)
    assert deadline_channel(0.3e-9).falling_time(1e-4) == pytest.approx(0.65e-9)


def test_tb_just_before_the_deadline_selects_its_own_line():
    comparators = deadline_channel(0.051e-9)
    early, late, undecided = decide_above_tap_8(comparators, [1e-5] + [-5e-3] * 7)
    assert early[0, 7] and not np.isfinite(late).any() and not undecided.any()
    record = encode(early, late, undecided)
    assert record.sutel[0] == 8 and record.nand[0] == 8 and record.late == 0


def test_tb_just_after_the_deadline_is_late():
    comparators = deadline_channel(0.049e-9)
    early, late, undecided = decide_above_tap_8(comparators, [1e-5] + [-5e-3] * 7)
    assert not early[0, 7] and late[0, 7] == pytest.approx(1.15e-9)
    record = encode(early, late, undecided)
    assert record.sutel[0] == 7 and record.nand[0] == 8 and record.late == 1


def test_in_time_and_late_arrivals_in_both_orders():
    comparators = deadline_channel(0.2e-9)

    # 8 in time cuts line 7, and its own fallen line holds 9 off
    early, late, undecided = decide_above_tap_8(comparators, [1e-5, 1e-9] + [-5e-3] * 6)
    assert early[0, 7] and np.isfinite(late[0, 8])
    record = encode(early, late, undecided)
    assert record.sutel[0] == 8 and record.sutel_lines[0] == 1 and record.nand[0] == 9

    # 9 in time over a late 8 selects line 9 at once, and 8 adds nothing
    early, late, undecided = decide_above_tap_8(comparators, [1e-9, 1e-5] + [-5e-3] * 6)
    assert early[0, 8] and np.isfinite(late[0, 7])
    record = encode(early, late, undecided)
    assert record.sutel[0] == 9 and record.sutel_lines[0] == 1 and record.nand[0] == 9
