"""Measurement tests on records with known codes."""

import itertools
import math

import numpy as np
import pytest

from sutel.measure import (
    code_histogram,
    codes_at,
    ideal_sndr_db,
    reversals,
    sndr_db,
    transition_levels,
    worst,
)

STEP_LSB = 1 / 8
RAMP_LSB = -0.8 + STEP_LSB * np.arange(142)
TOLERANCE_LSB = 1 / 16
EDGES = np.arange(1, 16, dtype=float)

SINE_SAMPLES = 1024
SINE_CYCLES = 461


def quantize(levels_lsb, nbits=4):
    return np.clip(np.floor(levels_lsb), 0, 2 ** nbits - 1).astype(int)


def edge_error(levels):
    return np.max(np.abs(levels - EDGES))


def full_scale_sine(nbits):
    half_scale = 2 ** (nbits - 1)
    phase = 2 * np.pi * SINE_CYCLES * np.arange(SINE_SAMPLES) / SINE_SAMPLES
    return quantize(half_scale + half_scale * np.sin(phase), nbits)


# Ramp with known codes

def test_ramp_spans_minus_5_to_plus_105_percent():
    assert len(RAMP_LSB) == 142
    assert RAMP_LSB[0] == pytest.approx(-0.05 * 16)
    assert RAMP_LSB[-2] < 1.05 * 16 < RAMP_LSB[-1]


def test_ideal_ramp():
    codes = quantize(RAMP_LSB)
    expected = [15] + [8] * 14 + [15]
    assert code_histogram(codes).tolist() == expected
    assert reversals(codes) == 0

    levels = transition_levels(RAMP_LSB, codes)
    assert levels.shape == (15,)
    assert edge_error(levels) <= TOLERANCE_LSB

    # Each edge falls between k - 0.05 and k + 0.075 on this ramp
    assert np.allclose(levels, EDGES + 0.0125, atol=1e-12)


@pytest.mark.parametrize(
    "label, codes",
    [
        ("gain of 2", quantize(2 * RAMP_LSB)),
        ("gain of 1/2", quantize(RAMP_LSB / 2)),
        ("edges one step late", quantize(RAMP_LSB - STEP_LSB)),
        ("edges one step early", quantize(RAMP_LSB + STEP_LSB)),
        ("inverted sign", quantize(16 - RAMP_LSB)),
    ],
)
def test_ramp_check_catches_wrong_quantizer(label, codes):
    levels = transition_levels(RAMP_LSB, codes)
    assert not edge_error(levels) <= TOLERANCE_LSB, label


def test_ramp_with_reversal_and_missing_code():
    codes = quantize(RAMP_LSB)

    # Drop code 5 entirely and pull one sample of code 9 down to 8
    codes[codes == 5] = 4
    dip = 82
    assert RAMP_LSB[dip] == pytest.approx(9.45) and codes[dip] == 9
    codes[dip] = 8

    histogram = code_histogram(codes)
    assert histogram[5] == 0
    assert histogram[4] == 16
    assert (histogram[8], histogram[9]) == (9, 7)
    assert np.count_nonzero(histogram) == 15
    assert reversals(codes) == 1

    levels = transition_levels(RAMP_LSB, codes)
    assert levels[4] == pytest.approx(6.0125)
    assert levels[5] == pytest.approx(6.0125)
    assert levels[8] == pytest.approx(0.5 * (9.45 + 9.075))
    untouched = [k for k in range(1, 16) if k not in (5, 9)]
    assert np.allclose(levels[np.array(untouched) - 1], np.array(untouched) + 0.0125)
    assert edge_error(levels) > TOLERANCE_LSB


def test_transitions_never_reached_are_nan():
    partial = RAMP_LSB[(RAMP_LSB > 3.5) & (RAMP_LSB < 10.5)]
    levels = transition_levels(partial, quantize(partial))
    assert np.isnan(levels[:3]).all()
    assert np.isnan(levels[10:]).all()
    assert np.allclose(levels[3:10], np.arange(4, 11) + 0.0125)


def test_falling_ramp_rejected():
    with pytest.raises(ValueError, match="rising"):
        transition_levels(RAMP_LSB[::-1], quantize(RAMP_LSB[::-1]))


def test_reversals_counts_every_fall():
    assert reversals([0, 1, 2, 3]) == 0
    assert reversals([3, 2, 2, 1, 4, 0]) == 3
    assert reversals([5]) == 0


@pytest.mark.parametrize("codes", [[0, 16], [-1, 3], [2.5, 3]])
def test_histogram_rejects_bad_codes(codes):
    with pytest.raises(ValueError):
        code_histogram(codes)


def test_histogram_width_follows_nbits():
    assert code_histogram([0, 7, 7], nbits=3).tolist() == [1, 0, 0, 0, 0, 0, 0, 2]
    with pytest.raises(ValueError):
        code_histogram([8], nbits=3)


# Sine with known codes

def test_ideal_sndr_formula():
    assert ideal_sndr_db(4) == pytest.approx(25.84)
    assert ideal_sndr_db(3) == pytest.approx(19.82)


def test_sine_4_bit_near_ideal():
    sndr = sndr_db(full_scale_sine(4), SINE_CYCLES)
    print(f"4-bit SNDR {sndr:.2f} dB")
    assert abs(sndr - ideal_sndr_db(4)) < 0.5


def test_sine_3_bit_about_6_db_lower():
    four = sndr_db(full_scale_sine(4), SINE_CYCLES)
    three = sndr_db(full_scale_sine(3), SINE_CYCLES)
    print(f"3-bit SNDR {three:.2f} dB")
    assert abs(three - ideal_sndr_db(3)) < 0.5
    assert four - three == pytest.approx(6.02, abs=0.5)


def test_sine_with_swapped_msb_and_lsb_far_lower():
    codes = full_scale_sine(4)
    swapped = (codes & 0b0110) | ((codes & 1) << 3) | (codes >> 3)
    sndr = sndr_db(swapped, SINE_CYCLES)
    print(f"swapped-bit SNDR {sndr:.2f} dB")
    assert sndr < ideal_sndr_db(4) - 15


def test_sndr_known_tones():
    index = np.arange(SINE_SAMPLES)
    signal = 3.0 * np.sin(2 * np.pi * SINE_CYCLES * index / SINE_SAMPLES + 0.3)

    # Spur at a tenth of the amplitude, plus a DC offset that must not count
    spur = 0.3 * np.cos(2 * np.pi * 77 * index / SINE_SAMPLES)
    assert sndr_db(signal + spur + 5.0, SINE_CYCLES) == pytest.approx(20.0, abs=1e-9)

    # Nyquist tone of amplitude a carries a squared, not a squared over 2
    nyquist = 0.3 * (-1.0) ** index
    assert sndr_db(signal + nyquist, SINE_CYCLES) == pytest.approx(10 * math.log10(4.5 / 0.09), abs=1e-9)


@pytest.mark.parametrize("cycles", [0, 512, 600, 462, 2.5])
def test_sndr_rejects_bad_cycles(cycles):
    with pytest.raises(ValueError):
        sndr_db(full_scale_sine(4), cycles)


# Worst-case picks

@pytest.mark.parametrize("values", [[0.2, -0.7, 0.5], [0.5, -0.7, 0.2]])
def test_worst_by_magnitude_either_order(values):
    assert worst(values) == -0.7


def test_worst_every_order():
    values = [0.25, -1.5, 1.25, -0.5]
    for order in itertools.permutations(values):
        assert worst(order) == -1.5
        assert worst(order, key=lambda value: value) == 1.25
        assert worst(order, key=lambda value: -value) == -1.5


def test_worst_tie_is_order_free():
    assert worst([0.7, -0.7]) == worst([-0.7, 0.7])


def test_worst_accepts_numpy():
    assert worst(np.array([0.1, 3.0, -2.0])) == 3.0


@pytest.mark.parametrize("values", [[], [0.1, float("nan"), 0.3], np.array([np.nan])])
def test_worst_rejects_empty_and_nan(values):
    with pytest.raises(ValueError):
        worst(values)


def test_worst_rejects_nan_key():
    with pytest.raises(ValueError):
        worst([1.0, 2.0], key=lambda value: float("nan") if value > 1.5 else value)


# Reading codes from bit waveforms

def bit_waveforms(codes, period=1e-6, edge=50e-9, high=1.8):
    # Build each bit as a piecewise-linear record that settles mid-period
    times = [0.0]
    levels = [[0.0] for _ in range(4)]
    for number, code in enumerate(codes):
        start = number * period
        for moment in (start + edge, start + period):
            times.append(moment)
            for weight in range(4):
                levels[weight].append(high if code >> weight & 1 else 0.0)
    return np.array(times), [np.array(level) for level in levels]


def test_codes_at_reads_each_conversion():
    expected = [0, 1, 2, 4, 8, 15, 9, 6]
    time, bits = bit_waveforms(expected)
    strobes = (np.arange(len(expected)) + 0.5) * 1e-6
    assert codes_at(time, bits, strobes, 0.9).tolist() == expected


def test_codes_at_interpolates_between_points():
    time = np.array([0.0, 1.0])
    bits = [np.array([0.0, 1.0])] + [np.zeros(2)] * 3
    assert codes_at(time, bits, [0.7, 0.95, 1.0], 0.9).tolist() == [0, 1, 1]


@pytest.mark.parametrize("strobe", [-1e-9, 8.001e-6])
def test_codes_at_strobe_outside_record_raises(strobe):
    time, bits = bit_waveforms([3] * 8)
    with pytest.raises(ValueError, match="outside the record"):
        codes_at(time, bits, [0.5e-6, strobe], 0.9)


def test_codes_at_rejects_mismatched_bits():
    time, bits = bit_waveforms([3, 4])
    bits[2] = bits[2][:-1]
    with pytest.raises(ValueError, match="D2"):
        codes_at(time, bits, [0.5e-6], 0.9)
