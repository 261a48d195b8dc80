import numpy as np
import pytest

import measure
from measure import (compare_bits, crossings, delay_steps, drawn_current,
                           burst_eye, energy_per_bit, eye, next_crossing,
                           sample_bits, supply_energy)
from model.prbs import prbs7

UI = 625e-12
SWING = 0.4
BASE = 0.7
FIRST_EDGE = 1e-9


def nrz(bits, rise, echo):
    """NRZ with linear edges of `rise` UI from each bit start, plus `echo` times itself one UI later.

    Both terms are piecewise linear on the same breakpoints, so np.interp
    on them is exact and the pattern eye can be worked out by hand.
    """
    times = [0.0]
    levels = [0.0]
    previous = 0
    for k, bit in enumerate(bits):
        start = FIRST_EDGE + k * UI
        times += [start, start + rise * UI]
        levels += [SWING * previous, SWING * bit]
        previous = bit
    times.append(times[-1] + 2 * UI)
    levels.append(levels[-1])
    times = np.array(times)
    levels = np.array(levels)

    grid = np.union1d(times, np.linspace(0.0, times[-1], 4000))
    direct = np.interp(grid, times, levels)
    delayed = np.interp(grid - UI, times, levels, left=0.0)
    return grid, BASE + direct + echo * delayed


# pattern eye of nrz() by hand, for an echo a > 0 and an edge of r UI, with
# q the time from the start of bit k's edge in UI:
#   edge into the bit (f = q/r):     ones >= f, zeros <= 1 - f + a
#   flat (r <= q < 1):               ones >= 1, zeros <= a
#   edge out of the bit (f = (q-1)/r): ones >= 1 - f + a f, zeros <= f + a (1 - f)
# so about the midpoint MID the opening is SWING (1 - a) on the flat, the eye
# opens at q = r (1 + a)/2 and closes at q = 1 + r/2, and its width is 1 - r a/2 UI

BITS = prbs7(131, seed=0x7F)
ECHO = 0.3
MID = BASE + SWING * (1 + ECHO) / 2


def test_eye_flat_top():
    rise, echo, shift = 0.3, 0.3, 0.17
    t, v = nrz(BITS, rise, echo)
    result = eye(t, v, UI, FIRST_EDGE + shift * UI, BITS[:129], threshold=MID,
                 phases=64, settle=2)

    assert result.height == pytest.approx(SWING * (1 - echo), abs=1e-9)
    assert result.width == pytest.approx(1 - rise * echo / 2, abs=1e-9)
    assert result.left == pytest.approx(rise * (1 + echo) / 2 - shift, abs=1e-9)
    assert result.right == pytest.approx(1 + rise / 2 - shift, abs=1e-9)
    assert rise - shift <= result.phase <= 1 - shift
    assert result.midpoint == pytest.approx(BASE + SWING * (1 + echo) / 2, abs=1e-9)
    assert result.offset == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("shift", [0.0, -0.3, 0.6])
def test_eye_across_bit_boundary(shift):
    # the eye is measured whole when the window cuts through it
    rise, echo = 0.3, 0.3
    t, v = nrz(BITS, rise, echo)
    result = eye(t, v, UI, FIRST_EDGE + shift * UI, BITS[:129], threshold=MID,
                 phases=64, settle=2)
    assert result.height == pytest.approx(SWING * (1 - echo), abs=1e-9)
    assert result.width == pytest.approx(1 - rise * echo / 2, abs=1e-9)
    assert result.left == pytest.approx(rise * (1 + echo) / 2 - shift, abs=1e-9)
    assert result.right == pytest.approx(1 + rise / 2 - shift, abs=1e-9)


def test_eye_peak_phase():
    # edges a whole UI long leave a triangle whose peak is at the next bit's start
    rise, echo, shift = 1.0, 0.3, 38 / 64
    t, v = nrz(BITS, rise, echo)
    result = eye(t, v, UI, FIRST_EDGE + shift * UI, BITS[:129], threshold=MID,
                 phases=64, settle=2)

    assert result.height == pytest.approx(SWING * (1 - echo), abs=1e-9)
    assert result.phase == pytest.approx(1 - shift, abs=1e-12)
    assert result.width == pytest.approx(1 - echo / 2, abs=1e-9)
    assert result.left == pytest.approx((1 + echo) / 2 - shift, abs=1e-9)
    assert result.right == pytest.approx(1.5 - shift, abs=1e-9)


def test_eye_swapped_bits_never_opens():
    t, v = nrz(BITS, 0.3, 0.3)
    result = eye(t, v, UI, FIRST_EDGE + 0.17 * UI, 1 - BITS[:129], threshold=MID,
                 settle=2)
    assert result.height == pytest.approx(-SWING * 1.3, abs=1e-9)
    assert result.width == 0.0


def test_eye_settle_skips_start():
    # a start-up level held at mid-swing through bit 0 closes the eye unless skipped
    t, v = nrz(BITS, 0.3, 0.3)
    t0 = FIRST_EDGE + 0.17 * UI
    v = np.where((t >= t0) & (t < t0 + UI), BASE + SWING / 2, v)
    assert BITS[0] == 0
    start = eye(t, v, UI, t0, BITS[:129], MID, settle=0)
    settled = eye(t, v, UI, t0, BITS[:129], MID, settle=2)
    assert start.height == pytest.approx(2 * (MID - BASE - SWING / 2), abs=1e-9)
    assert settled.height == pytest.approx(SWING * 0.7, abs=1e-9)


# about a threshold at theta (in SWING above BASE) the flat opening is
# 2 SWING min(1 - theta, theta - a), the eye opens at q = r max(theta, 1 + a - theta)
# and closes at q = 1 + r min(theta - a, 1 - theta) / (1 - a)
@pytest.mark.parametrize("theta", [0.5, 0.8])
def test_eye_about_an_offset_threshold(theta):
    rise, shift = 0.3, 0.17
    t, v = nrz(BITS, rise, ECHO)
    result = eye(t, v, UI, FIRST_EDGE + shift * UI, BITS[:129], BASE + theta * SWING,
                 phases=64, settle=2)
    opens = rise * max(theta, 1 + ECHO - theta)
    closes = 1 + rise * min(theta - ECHO, 1 - theta) / (1 - ECHO)
    assert result.height == pytest.approx(2 * SWING * min(1 - theta, theta - ECHO), abs=1e-9)
    assert result.left == pytest.approx(opens - shift, abs=1e-9)
    assert result.right == pytest.approx(closes - shift, abs=1e-9)
    assert result.width == pytest.approx(closes - opens, abs=1e-9)
    assert result.midpoint == pytest.approx(MID, abs=1e-9)
    assert result.offset == pytest.approx(MID - BASE - theta * SWING, abs=1e-9)


def test_offset_eye_is_smaller_than_its_overall_opening():
    # 0.28 V and 0.955 UI between the ones and the zeros, but 0.16 V and 0.846 UI about 0.9 V
    t, v = nrz(BITS, 0.3, ECHO)
    result = eye(t, v, UI, FIRST_EDGE + 0.17 * UI, BITS[:129], 0.9, settle=2)
    assert result.height == pytest.approx(0.16, abs=1e-9)
    assert result.width == pytest.approx(1 - 0.3 * (0.8 - 0.2 / 0.7), abs=1e-9)


def test_eye_threshold_outside_the_swing_never_opens():
    t, v = nrz(BITS, 0.3, ECHO)
    result = eye(t, v, UI, FIRST_EDGE + 0.17 * UI, BITS[:129], BASE + 1.1 * SWING, settle=2)
    assert result.height == pytest.approx(-0.2 * SWING, abs=1e-9)
    assert result.width == 0.0


def test_burst_eye_matches_the_stream():
    rise, shift = 0.3, 0.17
    t, v = nrz(BITS, rise, ECHO)
    t0 = FIRST_EDGE + shift * UI
    whole = eye(t, v, UI, t0, BITS[:128], 0.9, settle=8)
    starts = [t0 + 8 * k * UI for k in range(1, 16)]
    bursts = [BITS[8 * k:8 * k + 8] for k in range(1, 16)]
    parts = burst_eye(t, v, UI, starts, bursts, 0.9)
    assert parts.height == pytest.approx(whole.height, abs=1e-12)
    assert parts.width == pytest.approx(whole.width, abs=1e-12)
    # one burst a UI late misses its eye
    starts, bursts = starts[::2], bursts[::2]
    assert burst_eye(t, v, UI, starts, bursts, 0.9).height == pytest.approx(0.16, abs=1e-9)
    late = burst_eye(t, v, UI, starts[:3] + [starts[3] + UI] + starts[4:], bursts, 0.9)
    assert late.height < 0


def test_burst_eye_raises():
    t, v = nrz(BITS, 0.3, ECHO)
    t0 = FIRST_EDGE + 0.17 * UI
    bursts = [BITS[8:16], BITS[16:24]]
    with pytest.raises(ValueError):
        burst_eye(t, v, UI, [t0 + 8 * UI], bursts, 0.9)
    with pytest.raises(ValueError):
        burst_eye(t, v, UI, [t0 + 16 * UI, t0 + 8 * UI], bursts, 0.9)
    with pytest.raises(ValueError):
        burst_eye(t, v, UI, [t0 + 8 * UI, np.nan], bursts, 0.9)
    with pytest.raises(ValueError):
        burst_eye(t, v, UI, [t0 + 8 * UI, t0 + 16 * UI], [BITS[8:16], [1, 0, 2, 0]], 0.9)
    with pytest.raises(ValueError, match="cover"):
        burst_eye(t, v, UI, [t0 + 8 * UI, t[-1]], bursts, 0.9)


def test_eye_raises():
    t, v = nrz(BITS, 0.3, 0.3)
    t0 = FIRST_EDGE + 0.17 * UI
    with pytest.raises(ValueError, match="cover"):
        eye(t[t < t0 + 100 * UI], v[t < t0 + 100 * UI], UI, t0, BITS[:129], 0.9)
    with pytest.raises(ValueError, match="cover"):
        eye(t, v, UI, t0 - 2 * UI, BITS[:129], 0.9)
    with pytest.raises(ValueError, match="transitions"):
        eye(t, v, UI, t0, [0] * 60 + [1] * 60, 0.9)
    with pytest.raises(ValueError):
        eye(t, v, UI, t0, [0, 1, 2] * 40, 0.9)
    with pytest.raises(ValueError, match="too far"):
        eye(t, v, UI, FIRST_EDGE + 0.8 * UI, BITS[:129], 0.9, settle=2)
    with pytest.raises(ValueError):
        eye(t, v, UI, t0, BITS[:129], 0.9, settle=129)
    with pytest.raises(ValueError):
        eye(t, v, -UI, t0, BITS[:129], 0.9)


def test_crossings():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert crossings(t, v, 0.25, "fall") == pytest.approx([1.75, 3.75])
    assert crossings(t, v, 0.25, "either") == pytest.approx([0.25, 1.75, 2.25, 3.75])
    assert next_crossing(t, v, 0.25, "rise", after=1.0) == pytest.approx(2.25)
    assert next_crossing(t, v, 0.25, "fall", after=0.0) == pytest.approx(1.75)
    assert next_crossing(t, v, 0.75, "fall", after=1.25) == pytest.approx(1.25)
    assert next_crossing(t, v, 0.75, "rise") == pytest.approx(0.75)


def test_crossings_touch_and_none():
    t = np.array([0.0, 1.0, 2.0])
    assert crossings(t, [0.0, 0.5, 0.0], 0.5, "either").size == 0
    with pytest.raises(ValueError):
        next_crossing(t, [0.0, 1.0, 0.0], 0.5, "rise", after=0.6)
    with pytest.raises(ValueError):
        crossings(t, [0.0, 1.0, 0.0], 0.5, "up")
    with pytest.raises(ValueError):
        crossings([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise")


def test_sample_bits():
    t, v = nrz(BITS, 0.3, 0.3)
    centres = FIRST_EDGE + (np.arange(2, 129) + 0.6) * UI
    assert np.array_equal(sample_bits(t, v, centres, BASE + 0.2), BITS[2:129])
    assert list(sample_bits([0.0, 1.0], [0.0, 1.0], [0.5, 0.75], 0.5)) == [0, 1]
    with pytest.raises(ValueError):
        sample_bits(t, v, [t[-1] + 1e-12], 0.9)
    with pytest.raises(ValueError):
        sample_bits(t, v, [-1e-12], 0.9)


def test_compare_bits():
    bits = prbs7(128, seed=0x7F)
    assert compare_bits(bits[:127], bits[:127]) == (0, 127)
    assert compare_bits(bits[:127], bits[1:]) == (64, 127)
    assert compare_bits(bits[:127], 1 - bits[:127]) == (127, 127)
    assert compare_bits([True, False], [1, 1]) == (1, 2)


def test_compare_bits_raises():
    with pytest.raises(ValueError):
        compare_bits([0, 1, 1], [0, 1])
    with pytest.raises(ValueError):
        compare_bits([0, 1], [0, 1, 1])
    with pytest.raises(ValueError):
        compare_bits([0, 2], [0, 1])
    with pytest.raises(ValueError):
        compare_bits([0, 1], [0, 0.5])
    with pytest.raises(ValueError):
        compare_bits([], [])
    with pytest.raises(ValueError):
        compare_bits(["0", "1"], [0, 1])


# uneven steps, with the exact answers of a trapezoidal integral
TIME = np.array([0.0, 1e-9, 3e-9, 3.5e-9, 10e-9, 40e-9, 100e-9])


def test_energy_constant_current():
    ngspice = np.full(TIME.size, -10e-3)
    supplies = [(1.8, drawn_current(ngspice), "signed")]
    assert energy_per_bit(TIME, supplies, 160) == pytest.approx(1.8 * 10e-3 * 100e-9 / 160)
    assert supply_energy(TIME, 1.8, drawn_current(ngspice), "signed",
                         start=10e-9, stop=30e-9) == pytest.approx(1.8 * 10e-3 * 20e-9)

    # the raw ngspice current charges a supply that delivers power as negative
    wrong = energy_per_bit(TIME, [(1.8, ngspice, "signed")], 160)
    assert wrong == pytest.approx(-1.8 * 10e-3 * 100e-9 / 160)


def test_energy_alternating_vtt():
    # a triangle of +-4 mA, sampled at its peaks, zeros and some points between
    period = 8e-9
    t = np.union1d(np.arange(0.0, 10 * period + 1e-15, period / 4),
                   np.linspace(0.0, 10 * period, 37))
    phase = (t / period) % 1.0
    current = 4e-3 * np.where(phase < 0.5, 1 - 4 * np.abs(phase - 0.25), -1 + 4 * np.abs(phase - 0.75))

    signed = supply_energy(t, 0.9, current, "signed")
    absolute = supply_energy(t, 0.9, current, "absolute")
    assert signed == pytest.approx(0.0, abs=1e-20)
    assert absolute == pytest.approx(0.9 * 2e-3 * 10 * period)
    assert supply_energy(t, 0.9, -current, "absolute") == pytest.approx(absolute)


def test_energy_sums_supplies():
    vddq = (1.8, np.full(TIME.size, 10e-3), "signed")
    vdd = (np.linspace(1.7, 1.9, TIME.size), np.full(TIME.size, 2e-3), "signed")
    vtt = (0.9, np.full(TIME.size, -5e-3), "absolute")
    parts = [supply_energy(TIME, *supply) for supply in (vddq, vdd, vtt)]
    assert parts[2] == pytest.approx(0.9 * 5e-3 * 100e-9)
    total = energy_per_bit(TIME, {"vddq": vddq, "vdd": vdd, "vtt": vtt}, 64)
    assert total == pytest.approx(sum(parts) / 64)


def test_energy_raises():
    current = np.full(TIME.size, 1e-3)
    with pytest.raises(ValueError):
        supply_energy(TIME, 1.8, current, "abs")
    with pytest.raises(ValueError):
        supply_energy(TIME, 1.8, current[:-1], "signed")
    with pytest.raises(ValueError):
        supply_energy(TIME, np.ones(3), current, "signed")
    with pytest.raises(ValueError):
        supply_energy(TIME, 1.8, np.where(TIME > 5e-9, np.nan, 1e-3), "signed")
    with pytest.raises(ValueError):
        supply_energy(TIME[::-1], 1.8, current, "signed")
    with pytest.raises(ValueError):
        supply_energy(TIME, 1.8, current, "signed", start=50e-9, stop=20e-9)
    with pytest.raises(ValueError):
        supply_energy(TIME, 1.8, current, "signed", stop=200e-9)
    with pytest.raises(ValueError):
        energy_per_bit(TIME, [(1.8, current, "signed")], 0)
    with pytest.raises(ValueError):
        energy_per_bit(TIME, [(1.8, current, "signed")], 12.5)
    with pytest.raises(ValueError):
        energy_per_bit(TIME, [], 10)


@pytest.mark.parametrize("delays, largest, smallest", [
    ([0, 40, 65, 100], 40, 25),
    ([0, 35, 60, 100], 40, 25),
    ([0, 25, 65, 100], 40, 25),
    ([0, 35, 75, 100], 40, 25),
])
def test_delay_steps_order(delays, largest, smallest):
    result = delay_steps(delays)
    assert result.max_step == largest
    assert result.min_step == smallest
    assert result.range == 100
    assert result.monotonic


def test_delay_steps_not_monotonic():
    result = delay_steps([0, 50, 40])
    assert result.range == 40
    assert (result.max_step, result.min_step) == (50, -10)
    assert not result.monotonic
    assert not delay_steps([0, 35, 35, 70]).monotonic
    assert not delay_steps([100, 65, 30]).monotonic


def test_delay_steps_raises():
    with pytest.raises(ValueError):
        delay_steps([35.0])
    with pytest.raises(ValueError):
        delay_steps([])
    with pytest.raises(ValueError):
        delay_steps([0.0, np.nan, 70.0])


def _step(t, t_start, tau):
    return np.where(t < t_start, 0.0, 0.9 * (1 - np.exp(-(t - t_start) / tau)))


def test_settling_of_a_first_order_step():
    t = np.linspace(0, 5e-6, 50001)
    # within 1 % after tau * ln(100) = 460.5 ns
    assert measure.settling_time(t, _step(t, 10e-9, 100e-9), 10e-9) == pytest.approx(460.5e-9, abs=0.3e-9)


def test_settling_takes_the_last_excursion():
    t = np.linspace(0, 5e-6, 50001)
    v = _step(t, 10e-9, 100e-9)
    early = v.copy()
    early[(t > 200e-9) & (t < 210e-9)] += 0.1
    late = v.copy()
    late[(t > 1.0e-6) & (t < 1.01e-6)] += 0.1
    assert measure.settling_time(t, early, 10e-9) == pytest.approx(460.5e-9, abs=0.3e-9)
    assert measure.settling_time(t, late, 10e-9) == pytest.approx(1.0e-6, abs=0.3e-9)


def test_settling_from_above():
    t = np.linspace(0, 5e-6, 50001)
    v = 1.8 - _step(t, 10e-9, 100e-9)
    # final 0.9 V, 1 % is 9 mV, reached after tau * ln(0.9 / 0.009)
    assert measure.settling_time(t, v, 10e-9) == pytest.approx(460.5e-9, abs=0.3e-9)


def test_unsettled_or_garbled_records_raise():
    t = np.linspace(0, 5e-6, 50001)
    with pytest.raises(ValueError):
        measure.settling_time(t, _step(t, 10e-9, 3e-6), 10e-9)
    with pytest.raises(ValueError):
        measure.settling_time(t, _step(t, 10e-9, 100e-9), 6e-6)
    with pytest.raises(ValueError):
        measure.settling_time(t, np.full_like(t, 0.9), 10e-9)
    garbled = _step(t, 10e-9, 100e-9)
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        measure.settling_time(t, garbled, 10e-9)
    with pytest.raises(ValueError):
        measure.settling_time(t[:-1], _step(t, 10e-9, 100e-9), 10e-9)


def pulse_train(high_ps, low_ps, count=4):
    """Square wave about 0.9 V with 10 ps edges, high pulses of high_ps and low pulses of low_ps."""
    points, now = [(0.0, 0.0)], 100e-12
    for _ in range(count):
        points += [(now, 0.0), (now + 10e-12, 1.8)]
        now += high_ps * 1e-12
        points += [(now, 1.8), (now + 10e-12, 0.0)]
        now += low_ps * 1e-12
    points.append((now + 100e-12, 0.0))
    t, v = np.array(points).T
    grid = np.arange(0, t[-1], 1e-12)
    return grid, np.interp(grid, t, v)


@pytest.mark.parametrize("high, low", [(660, 545), (545, 660)])
def test_shortest_pulses_keep_high_and_low_apart(high, low):
    t, v = pulse_train(high, low)
    found = measure.shortest_pulses(t, v, 0.9, 0, t[-1])
    assert found == pytest.approx((high * 1e-12, low * 1e-12), abs=0.5e-12)


def test_shortest_pulses_need_both_kinds():
    t, v = pulse_train(600, 600, count=1)
    with pytest.raises(ValueError):
        measure.shortest_pulses(t, v, 0.9, 0, 300e-12)
    with pytest.raises(ValueError):
        measure.shortest_pulses(t, v[:-1], 0.9, 0, t[-1])
