import math

import numpy as np
import pytest
from scipy.special import ndtr

from model import eye
from model.prbs import prbs7

SAMPLES = 32


def square(bits, low, high, ramp_ui=0.0, delay=5):
    """Bits as levels with linear ramps of ramp_ui centred on the boundaries, delayed by samples."""
    bits = np.asarray(bits, dtype=float)
    t = (np.arange(bits.size * SAMPLES) + 0.5) / SAMPLES
    index = np.floor(t).astype(int) % bits.size
    level = bits[index]
    if ramp_ui > 0:
        offset = t - np.floor(t)
        previous = np.roll(bits, 1)[index]
        following = np.roll(bits, -1)[index]
        into = np.clip(offset / ramp_ui + 0.5, 0, 1)
        out = np.clip((offset - 1) / ramp_ui + 0.5, 0, 1)
        level = np.where(offset < ramp_ui / 2, previous + (level - previous) * into,
                         level + (following - level) * out)
    return np.roll(low + (high - low) * level, delay)


def test_height_about_the_threshold():
    bits = prbs7(127)
    assert eye.pattern_eye(square(bits, 0.2, 1.6), bits, SAMPLES, 0.9).height == pytest.approx(1.4)
    shifted = eye.pattern_eye(square(bits, 0.3, 1.6), bits, SAMPLES, 0.9)
    assert shifted.height == pytest.approx(1.2)
    assert shifted.offset == pytest.approx(0.05)
    lowered = eye.pattern_eye(square(bits, 0.2, 1.5), bits, SAMPLES, 0.9)
    assert lowered.offset == pytest.approx(-0.05)


def test_width_with_an_off_centre_threshold():
    bits = prbs7(127)
    wave = square(bits, 0.0, 1.0, ramp_ui=0.4)
    assert eye.pattern_eye(wave, bits, SAMPLES, 0.5).width == pytest.approx(1.0, abs=0.02)
    assert eye.pattern_eye(wave, bits, SAMPLES, 0.25).width == pytest.approx(0.8, abs=0.02)


def test_garbled_records_raise():
    bits = prbs7(127)
    wave = square(bits, 0.2, 1.6)
    with pytest.raises(ValueError):
        eye.pattern_eye(wave[:-1], bits, SAMPLES, 0.9)
    with pytest.raises(ValueError):
        eye.pattern_eye(wave, np.where(bits == 1, 2, 0), SAMPLES, 0.9)
    with pytest.raises(ValueError):
        eye.pattern_eye(np.full(4 * SAMPLES, 1.0), [0, 0, 1, 1], SAMPLES, 0.9)
    broken = wave.copy()
    broken[7] = np.nan
    with pytest.raises(ValueError):
        eye.pattern_eye(broken, bits, SAMPLES, 0.9)


def test_isi_distribution_of_two_cursors():
    grid = np.arange(-1.0, 1.0005, 0.001)
    pdf = eye.isi_distribution([0.1, 0.2], grid)
    for value in (0.0, 0.1, 0.2, 0.3):
        assert pdf[np.argmin(np.abs(grid - value))] == pytest.approx(0.25)
    with pytest.raises(ValueError):
        eye.isi_distribution([5.0], grid)


def test_error_rate_of_a_clean_eye():
    grid = np.arange(-0.01, 0.0105, 0.001)
    pdf = eye.isi_distribution([], grid)
    rate = eye.error_rate(pdf, grid, zero=0.0, main=1.0, threshold=0.5, noise=0.1)
    assert rate == pytest.approx(1 - ndtr(5.0), rel=1e-6)
    # an off-centre threshold: the zeros err far more often, half the bits
    rate = eye.error_rate(pdf, grid, zero=0.0, main=1.0, threshold=0.3, noise=0.1)
    assert rate == pytest.approx(0.5 * ((1 - ndtr(3.0)) + (1 - ndtr(7.0))), rel=1e-6)


def test_jitter_keeps_a_flat_rate_and_spreads_a_step():
    phases = np.arange(-1, 1.001, 1 / 128)
    flat = eye.with_jitter(phases, np.full(phases.size, 1e-6), 0.02)
    assert flat[phases.size // 2] == pytest.approx(1e-6)
    step = np.where(phases < 0, 0.5, 0.0)
    spread = eye.with_jitter(phases, step, 0.05)
    assert spread[np.argmin(np.abs(phases))] == pytest.approx(0.25, abs=0.02)


def test_bathtub_of_a_lossless_pulse():
    pulse = np.zeros(16 * SAMPLES)
    pulse[4 * SAMPLES:5 * SAMPLES] = 1.0
    tub = eye.bathtub(pulse, 0.0, SAMPLES, 0.5, noise=0.05, jitter_ui=0.01)
    assert tub.best() < 1e-20
    # a rectangular pulse stays open over its bit less 7 sigma of jitter at each side
    assert tub.width(1e-12) == pytest.approx(1 - 2 * 7.03 * 0.01, abs=0.04)
    with pytest.raises(ValueError):
        eye.bathtub(pulse, 0.0, SAMPLES, 0.5, noise=0.0, jitter_ui=0.01)


def span(openings):
    return eye.open_span(np.arange(len(openings)), openings)


@pytest.mark.parametrize("order", [1, -1])
def test_open_span_picks_larger_run(order):
    openings = np.array([-1.0, 0.5, -1.0, -1.0, 0.3, 0.2, -1.0])[::order]
    best, left, right = eye.open_span(np.arange(openings.size), openings)
    if order == 1:
        assert best == 1
        assert (left, right) == pytest.approx((1 - 1 / 3, 1 + 1 / 3))
    else:
        assert best == 5
        assert (left, right) == pytest.approx((5 - 1 / 3, 5 + 1 / 3))


@pytest.mark.parametrize("order", [1, -1])
def test_open_span_peak_within_run(order):
    openings = np.array([-0.2, 0.1, 0.4, 0.3, -0.1])[::order]
    best, left, right = eye.open_span(np.arange(openings.size), openings)
    assert openings[best] == 0.4
    assert right - left == pytest.approx(2 + 1 / 3 + 3 / 4)


def test_open_span_closed_and_cut():
    assert span([-0.3, -0.1, -0.2]) == (1, 1.0, 1.0)
    with pytest.raises(ValueError):
        span([0.1, 0.2, -0.1])
    with pytest.raises(ValueError):
        span([-0.1, 0.2, 0.1])
    with pytest.raises(ValueError):
        span([-0.1, np.nan, 0.1, -0.1])
    with pytest.raises(ValueError):
        eye.open_span([0.0, 1.0], [-0.1, 0.2])


@pytest.mark.parametrize("order", [1, -1])
def test_bit_margins_take_the_worst_one_and_zero(order):
    values = np.array([[0.9, 0.2, 0.7, 0.1], [0.6, 0.4, 0.8, 0.3]])[:, ::order]
    bits = np.array([1, 0, 1, 0])[::order]
    above, below = eye.bit_margins(values, bits, 0.5)
    assert above == pytest.approx([0.2, 0.1])
    assert below == pytest.approx([0.3, 0.1])


def test_bit_margins_need_both_levels_and_one_column_a_bit():
    with pytest.raises(ValueError):
        eye.bit_margins(np.ones((2, 3)), np.array([1, 1, 1]), 0.5)
    with pytest.raises(ValueError):
        eye.bit_margins(np.ones((2, 3)), np.array([1, 0]), 0.5)
