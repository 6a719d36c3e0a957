"""Common-mode bench measurement tests."""

import importlib.util
import os

import numpy as np
import pytest

from sutel.measure import worst

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = importlib.util.spec_from_file_location(
    "common_mode_post", os.path.join(HERE, "..", "benches", "common_mode_post.py"))
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)

EDGES = 0.2e-6 + 1e-6 * np.arange(4)
TIME = np.linspace(0, 4e-6, 4001)
VREF = np.full_like(TIME, 0.9)


def staircase(levels_lsb):
    """VOUT that holds each level for the microsecond ending at its edge."""
    vout = np.full_like(TIME, 0.9)
    for edge, level in zip(EDGES, levels_lsb):
        vout[(TIME > edge - 0.5e-6) & (TIME <= edge + 0.5e-6)] = 0.9 + level * post.VOUT_LSB
    return vout


def test_centre_gives_zero():
    codes = [0, 5, 10, 15]
    errors = post.centre_errors(TIME, staircase([c + 0.5 for c in codes]), VREF, EDGES, codes)
    assert np.allclose(errors, 0, atol=1e-9)


def test_known_offsets_and_sign():
    codes = [3, 3, 3, 3]
    errors = post.centre_errors(TIME, staircase([3.7, 3.4, 3.5, 3.3]), VREF, EDGES, codes)
    assert np.allclose(errors, [0.2, -0.1, 0.0, -0.2], atol=1e-9)


def test_vref_is_subtracted():
    codes = [1, 1, 1, 1]
    shifted = staircase([1.5] * 4) + 0.01
    errors = post.centre_errors(TIME, shifted, VREF + 0.01, EDGES, codes)
    assert np.allclose(errors, 0, atol=1e-9)


@pytest.mark.parametrize("levels", [[2.9, 2.6, 2.4, 2.5], [2.5, 2.4, 2.6, 2.9]])
def test_worst_in_both_orders(levels):
    errors = post.centre_errors(TIME, staircase(levels), VREF, EDGES, [2, 2, 2, 2])
    assert worst(errors) == pytest.approx(0.4)


def test_edge_outside_record_fails():
    with pytest.raises(ValueError):
        post.centre_errors(TIME[:1000], staircase([0.5] * 4)[:1000], VREF[:1000], EDGES, [0, 0, 0, 0])


def test_nan_fails():
    vout = staircase([0.5] * 4)
    vout[:] = np.nan
    with pytest.raises(ValueError):
        post.centre_errors(TIME, vout, VREF, EDGES, [0, 0, 0, 0])


def test_count_mismatch_fails():
    with pytest.raises(ValueError):
        post.centre_errors(TIME, staircase([0.5] * 4), VREF, EDGES, [0, 0, 0])


def test_tap_on_its_index_gives_zero_shift():
    tap = VREF + 15 * post.VOUT_LSB
    assert post.tap_thresholds(TIME, tap, VREF, EDGES, 15) - 15 == pytest.approx(0, abs=1e-9)


def test_shrunk_span_shifts_tap_down():
    # 16.5 mV less span moves tap 15 by 15/16 of it, 0.62 LSB
    vref = VREF + 0.0065
    tap = vref + 15 / 16 * (0.4 - 0.0165)
    shift = post.tap_thresholds(TIME, tap, vref, EDGES, 15) - 15
    assert shift == pytest.approx(-0.61875, abs=1e-6)


def test_tap_outside_record_fails():
    with pytest.raises(ValueError):
        post.tap_thresholds(TIME[:1000], VREF[:1000], VREF[:1000], EDGES, 1)


def test_tap_nan_fails():
    tap = np.full_like(TIME, np.nan)
    with pytest.raises(ValueError):
        post.tap_thresholds(TIME, tap, VREF, EDGES, 8)


def test_no_edge_fails():
    with pytest.raises(ValueError):
        post.tap_thresholds(TIME, VREF, VREF, [], 8)
