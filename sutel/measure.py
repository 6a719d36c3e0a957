"""Converter figures from output codes."""

import math

import numpy as np


def ideal_sndr_db(nbits):
    return 6.02 * nbits + 1.76


def codes_at(time, bits, strobe_times, threshold):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise ValueError("time must be a 1-D record of at least two points")
    if np.isnan(time).any() or np.any(np.diff(time) < 0):
        raise ValueError("time must be finite and non-decreasing")
    if len(bits) < 1:
        raise ValueError("no bits given")

    strobes = np.atleast_1d(np.asarray(strobe_times, dtype=float))
    outside = (strobes < time[0]) | (strobes > time[-1]) | np.isnan(strobes)
    if outside.any():
        first = strobes[outside][0]
        raise ValueError(
            f"strobe at {first:.6g} s lies outside the record ({time[0]:.6g} s to {time[-1]:.6g} s)"
        )

    codes = np.zeros(len(strobes), dtype=np.int64)
    for weight, bit in enumerate(bits):
        bit = np.asarray(bit)
        if np.iscomplexobj(bit):
            raise ValueError(f"bit D{weight} is complex, expected a transient record")
        bit = bit.astype(float)
        if bit.shape != time.shape:
            raise ValueError(f"bit D{weight} has {bit.size} points, time has {time.size}")

        # Interpolate each bit at the strobes, then slice against the threshold
        level = np.interp(strobes, time, bit)
        if np.isnan(level).any():
            raise ValueError(f"bit D{weight} is NaN at a strobe")
        codes += (level > threshold).astype(np.int64) << weight
    return codes


def _checked_codes(codes, nbits):
    codes = np.asarray(codes)
    if codes.ndim != 1:
        raise ValueError("codes must be a 1-D sequence")
    if codes.size and not np.issubdtype(codes.dtype, np.integer):
        as_float = codes.astype(float)
        if np.isnan(as_float).any() or np.any(as_float != np.round(as_float)):
            raise ValueError("codes must be whole numbers")
        codes = as_float.astype(np.int64)
    codes = codes.astype(np.int64)

    top = 2 ** nbits - 1
    bad = (codes < 0) | (codes > top)
    if bad.any():
        raise ValueError(f"code {codes[bad][0]} is outside 0..{top}")
    return codes


def code_histogram(codes, nbits=4):
    codes = _checked_codes(codes, nbits)
    return np.bincount(codes, minlength=2 ** nbits)


def reversals(codes):
    codes = np.asarray(codes)
    return int(np.count_nonzero(np.diff(codes) < 0))


def transition_levels(inputs, codes, nbits=4):
    inputs = np.asarray(inputs, dtype=float)
    codes = _checked_codes(codes, nbits)
    if inputs.shape != codes.shape:
        raise ValueError(f"{inputs.size} inputs but {codes.size} codes")
    if np.isnan(inputs).any() or np.any(np.diff(inputs) <= 0):
        raise ValueError("inputs must be a strictly rising ramp")

    # Take each edge midway between the last input below it and the first at or above it
    levels = np.full(2 ** nbits - 1, np.nan)
    for k in range(1, 2 ** nbits):
        below = np.flatnonzero(codes < k)
        above = np.flatnonzero(codes >= k)
        if below.size and above.size:
            levels[k - 1] = 0.5 * (inputs[below[-1]] + inputs[above[0]])
    return levels


def sndr_db(codes, cycles):
    samples = np.asarray(codes, dtype=float)
    count = samples.size
    if samples.ndim != 1 or count < 8:
        raise ValueError("need a 1-D record of at least 8 samples")
    if np.isnan(samples).any():
        raise ValueError("record holds NaN")
    if cycles != int(cycles) or not 0 < cycles < count / 2:
        raise ValueError(f"cycles must be a whole number between 0 and {count // 2}")
    cycles = int(cycles)
    if math.gcd(cycles, count) != 1:
        raise ValueError(f"{cycles} cycles in {count} samples are not coprime")

    # One-sided power, with the Nyquist bin counted once
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2

    signal = power[cycles]
    noise = power[1:cycles].sum() + power[cycles + 1:].sum()
    if signal == 0:
        return -math.inf
    if noise <= 0:
        return math.inf
    return float(10 * np.log10(signal / noise))


def worst(values, key=abs):
    scored = []
    for value in values:
        score = key(value)
        if math.isnan(float(value)) or math.isnan(float(score)):
            raise ValueError(f"NaN among the values (value {value!r}, key {score!r})")
        scored.append((float(score), float(value), value))
    if not scored:
        raise ValueError("no values to pick the worst from")

    # Break a tie of keys by the larger value, so that input order never matters
    return max(scored, key=lambda entry: (entry[0], entry[1]))[2]
