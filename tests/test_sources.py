import numpy as np
import pytest

import sources

UI = 625e-12
RAMP = 250e-12

PATTERN = [1, 0, 1, 1, 0]
START = 1e-9
# 50 % points at 1.000, 1.625, 2.250 and 3.500 ns, each ramp 250 ps long
EXPECTED = [
    (0.0, 0.0),
    (0.875e-9, 0.0), (1.125e-9, 1.8),
    (1.500e-9, 1.8), (1.750e-9, 0.0),
    (2.125e-9, 0.0), (2.375e-9, 1.8),
    (3.375e-9, 1.8), (3.625e-9, 0.0),
]


def matches(points, expected):
    return len(points) == len(expected) and np.allclose(points, expected, rtol=0, atol=1e-16)


def crossings(points, level, rising):
    t = np.array([p[0] for p in points])
    v = np.array([p[1] for p in points])
    found = []
    for k in range(len(t) - 1):
        if (v[k] < level <= v[k + 1]) if rising else (v[k] > level >= v[k + 1]):
            found.append(t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k]))
    return np.array(found)


def test_bit_sequence_known_answer():
    text = sources.bit_sequence(PATTERN, rate=1.6e9, edge=150e-12, start=START, high=1.8)
    assert matches(sources.parse_pwl(text), EXPECTED)


def test_bit_sequence_edge_time_is_20_80():
    points = sources.bit_points(PATTERN, rate=1.6e9, edge=150e-12, start=START, high=1.8)
    t20 = crossings(points, 0.2 * 1.8, rising=True)
    t80 = crossings(points, 0.8 * 1.8, rising=True)
    assert np.allclose(t80 - t20, 150e-12, rtol=0, atol=1e-16)
    f80 = crossings(points, 0.8 * 1.8, rising=False)
    f20 = crossings(points, 0.2 * 1.8, rising=False)
    assert np.allclose(f20 - f80, 150e-12, rtol=0, atol=1e-16)
    assert np.allclose(crossings(points, 0.9, rising=True), [1.0e-9, 2.25e-9], rtol=0, atol=1e-16)


def test_known_answer_catches_swapped_order_and_halved_rate():
    swapped = sources.bit_points(PATTERN[::-1], rate=1.6e9, edge=150e-12, start=START)
    halved = sources.bit_points(PATTERN, rate=0.8e9, edge=150e-12, start=START)
    assert not matches(swapped, EXPECTED)
    assert not matches(halved, EXPECTED)


def test_levels_and_initial_state():
    points = sources.bit_points([0, 1], start=START, low=0.2, high=1.5, initial=1)
    assert points[0] == (0.0, 1.5)
    assert points[-1][1] == 1.5
    assert min(v for _, v in points) == 0.2


@pytest.mark.parametrize("bits", [[0, 2, 1], [1, 0.5], ["1", "0"], [True, False], []])
def test_bad_bits_raise(bits):
    with pytest.raises(ValueError):
        sources.bit_sequence(bits, start=START)


@pytest.mark.parametrize("edge", [-150e-12, 0.0, 400e-12])
def test_bad_edge_raises(edge):
    with pytest.raises(ValueError):
        sources.bit_sequence(PATTERN, edge=edge, start=START)


def test_edge_before_time_zero_raises():
    with pytest.raises(ValueError):
        sources.bit_sequence([1, 0], start=100e-12)


def test_enable_window():
    points = sources.parse_pwl(sources.enable(2e-9, 5e-9, edge=150e-12))
    assert matches(points, [(0, 0), (1.875e-9, 0), (2.125e-9, 1.8), (4.875e-9, 1.8), (5.125e-9, 0)])
    with pytest.raises(ValueError):
        sources.enable(5e-9, 2e-9)


@pytest.mark.parametrize("n_bits", [2, 8])
def test_read_dqs_burst(n_bits):
    start = 3e-9
    dqs, dqsb, en = (sources.parse_pwl(x) for x in sources.read_dqs(n_bits, start=start))
    en_on = crossings(en, 0.9, rising=True)
    en_off = crossings(en, 0.9, rising=False)
    assert np.allclose(en_on, [start - 2 * UI], atol=1e-16)
    assert np.allclose(en_off, [start + n_bits * UI], atol=1e-16)

    rises = crossings(dqs, 0.9, rising=True)
    falls = crossings(dqs, 0.9, rising=False)
    edges = np.sort(np.concatenate([rises, falls]))
    inside = edges[(edges > en_on[0]) & (edges < en_off[0])]
    assert len(edges) == len(inside) == n_bits
    assert rises[0] == pytest.approx(start, abs=1e-16)
    assert np.allclose(np.diff(edges), UI, atol=1e-16)
    assert falls[-1] == pytest.approx(en_off[0] - UI, abs=1e-16)

    # dqs low and dqsb high through the preamble
    assert np.interp(start - RAMP, *zip(*dqs)) == 0.0
    assert np.interp(start - RAMP, *zip(*dqsb)) == 1.8
    assert np.allclose(crossings(dqsb, 0.9, rising=False), rises, atol=1e-16)


@pytest.mark.parametrize("n_bits", [0, 3, 7])
def test_dqs_needs_even_bit_count(n_bits):
    with pytest.raises(ValueError):
        sources.read_dqs(n_bits, start=3e-9)


def test_write_dqs_at_bit_centres():
    start, delay = 3e-9, 180e-12
    dqs, _, _ = (sources.parse_pwl(x) for x in sources.write_dqs(4, delay, start=start))
    edges = np.sort(np.concatenate([crossings(dqs, 0.9, True), crossings(dqs, 0.9, False)]))
    assert np.allclose(edges, start + delay + (np.arange(4) + 0.5) * UI, atol=1e-16)
    assert crossings(dqs, 0.9, True)[0] == pytest.approx(start + delay + UI / 2, abs=1e-16)


def test_clocks_rise_together_at_t0():
    t0, stop = 2e-9, 12e-9
    clocks = sources.clocks(t0, stop)
    assert sorted(clocks) == [200e6, 400e6, 800e6]
    for frequency, (ck, ckb) in clocks.items():
        points = sources.parse_pwl(ck)
        rises = crossings(points, 0.9, rising=True)
        period = 1 / frequency
        assert np.any(np.isclose(rises, t0, rtol=0, atol=1e-16))
        assert np.allclose(np.diff(rises), period, rtol=0, atol=1e-15)
        assert np.allclose(crossings(points, 0.9, rising=False) % period, (t0 + period / 2) % period, atol=1e-15)
        assert np.allclose(crossings(sources.parse_pwl(ckb), 0.9, rising=False), rises, atol=1e-16)
    fast = crossings(sources.parse_pwl(clocks[800e6][0]), 0.9, True)
    slow = crossings(sources.parse_pwl(clocks[200e6][0]), 0.9, True)
    assert all(np.any(np.isclose(fast, t, rtol=0, atol=1e-16)) for t in slow)


def test_source_has_series_resistor():
    lines = sources.source("dq", "pin", "pwl(0 0 1n 1.8)", resistance=34).splitlines()
    assert lines == ["vdq dq_src 0 pwl(0 0 1n 1.8)", "rdq dq_src pin 34"]
    with pytest.raises(ValueError):
        sources.source("dq", "pin", "pwl(0 0)", resistance=0)


def test_parse_pwl_rejects_garbage():
    with pytest.raises(ValueError):
        sources.parse_pwl("sin(0 1 1e9)")
    with pytest.raises(ValueError):
        sources.parse_pwl("pwl(0 0 1e-9)")


def test_transitions_known_answer_and_overlap():
    points = sources.transitions([1.8, 0.0], [1e-9, 2e-9], 150e-12, 0.0)
    assert matches(points, [(0, 0), (0.875e-9, 0), (1.125e-9, 1.8), (1.875e-9, 1.8), (2.125e-9, 0)])
    with pytest.raises(ValueError):
        sources.transitions([1.8, 0.0], [1e-9, 1.2e-9], 150e-12, 0.0)


def test_thinned_keeps_corners_and_drops_straight_runs():
    line = [(k * 1e-12, 0.5 + 1e6 * k * 1e-12) for k in range(50)]
    assert sources.thinned(line, 1e-4) == [line[0], line[-1]]
    # a triangle keeps its apex, whichever side is steeper
    for rise, fall in ((10, 40), (40, 10)):
        points = [(k * 1e-12, 1e-3 * k) for k in range(rise + 1)]
        points += [((rise + k) * 1e-12, 1e-3 * (rise - k * rise / fall)) for k in range(1, fall + 1)]
        kept = sources.thinned(points, 1e-4)
        assert kept == [points[0], points[rise], points[-1]]


def test_thinned_stays_within_its_tolerance():
    t = np.linspace(0, 2e-9, 400)
    v = 0.9 + 0.4 * np.sin(2 * np.pi * t / 1e-9)
    for tolerance in (1e-3, 1e-4):
        kept = sources.thinned(list(zip(t, v)), tolerance)
        times, values = zip(*kept)
        assert np.max(np.abs(np.interp(t, times, values) - v)) <= tolerance
        assert 5 < len(kept) < 400
    assert len(sources.thinned(list(zip(t, v)), 1e-4)) > len(sources.thinned(list(zip(t, v)), 1e-3))


def test_thinned_rejects_garbage():
    with pytest.raises(ValueError):
        sources.thinned([(0.0, 1.0)], 1e-3)
    with pytest.raises(ValueError):
        sources.thinned([(0.0, 1.0), (0.0, 2.0)], 1e-3)
    with pytest.raises(ValueError):
        sources.thinned([(0.0, 1.0), (1e-12, float("nan"))], 1e-3)
    with pytest.raises(ValueError):
        sources.thinned([(0.0, 1.0), (1e-12, 2.0)], 0.0)
