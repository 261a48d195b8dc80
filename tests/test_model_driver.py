import numpy as np
import pytest

from model import driver

VDDQ = 1.8
V = np.linspace(-0.2, 2.0, 111)


def linear_groups(ohm=4000.0, wiring=0.0):
    """Group k is 2^k half-slices of `ohm` each, linear."""
    scale = 2.0 ** np.arange(driver.GROUPS)[:, None]
    up = scale * (VDDQ - V) / ohm
    down = -scale * V / ohm
    return driver.Groups(V, up, down, np.zeros_like(V), wiring)


def test_code_sum_is_the_parallel_of_its_half_slices():
    groups = linear_groups()
    current = driver.code_current(groups, "pu", 85)
    at = np.interp(0.9, V, current)
    assert (VDDQ - 0.9) / at == pytest.approx(4000.0 / 85, rel=1e-6)
    down = driver.code_current(groups, "pd", 2)
    assert -0.9 / np.interp(0.9, V, down) == pytest.approx(2000.0, rel=1e-6)


def test_wiring_adds_once_in_series():
    groups = linear_groups(ohm=100.0, wiring=1.0)
    # each group alone was measured through the wire
    for k in range(driver.GROUPS):
        groups.pull_up[k] = (VDDQ - V) / (100.0 / 2 ** k + 1.0)
    current = driver.code_current(groups, "pu", 3)
    assert (VDDQ - 0.9) / np.interp(0.9, V, current) == pytest.approx(100.0 / 3 + 1.0, rel=1e-3)


def test_resistance_of_each_rail():
    groups = linear_groups()
    drv = driver.driver(groups, 100, 50)
    assert driver.resistance(V, drv.up, 0.9, VDDQ) == pytest.approx(40.0, rel=1e-6)
    assert driver.resistance(V, drv.down, 0.9, 0.0) == pytest.approx(80.0, rel=1e-6)


def test_bad_codes_raise():
    with pytest.raises(ValueError):
        driver.code_bits(256)
    with pytest.raises(TypeError):
        driver.code_bits(3.0)
    with pytest.raises(ValueError):
        linear_groups().side("up")


def test_garbled_curves_raise():
    good = linear_groups()
    with pytest.raises(ValueError):
        driver.Groups(V, good.pull_up[:7], good.pull_down, good.idle, 0.0)
    broken = good.pull_up.copy()
    broken[3, 5] = np.nan
    with pytest.raises(ValueError):
        driver.Groups(V, broken, good.pull_down, good.idle, 0.0)
    with pytest.raises(ValueError):
        driver.Groups(V, good.pull_down, good.pull_up, good.idle, 0.0)
    with pytest.raises(ValueError):
        driver.Groups(V[::-1], good.pull_up, good.pull_down, good.idle, 0.0)


def test_pull_up_fraction_follows_each_edge():
    ui = 625e-12
    bits = [0, 1, 1, 0]
    rise, fall = (100e-12, 200e-12), (50e-12, 100e-12)
    t = np.array([ui + 100e-12, ui + 200e-12, ui + 300e-12, 3 * ui + 50e-12, 3 * ui + 100e-12, 3 * ui + 150e-12, 2 * ui])
    high = driver.pull_up_fraction(bits, t, ui, rise, fall)
    assert high == pytest.approx([0.0, 0.5, 1.0, 1.0, 0.5, 0.0, 1.0], abs=1e-4)
    # swapping the edges moves the rising 50 % point
    swapped = driver.pull_up_fraction(bits, t[:3], ui, fall, rise)
    assert swapped[1] == pytest.approx(1.0)


def ramp_response(duration, rising, step=1e-12):
    """A linear edge over `duration` from its data edge on."""
    moved = np.clip(np.arange(0.0, duration + 2 * step, step) / duration, 0, 1)
    return driver.Response(step, moved if rising else 1 - moved, rising)


def test_edges_longer_than_a_bit_overlap():
    ui = 625e-12
    rise, fall = ramp_response(2 * ui, True), ramp_response(2 * ui, False)
    bits = [0, 0, 0, 1, 0, 0, 0, 0]
    # a lone one reaches half way at the end of its bit and falls back over the next two
    t = np.array([3 * ui, 3.5 * ui, 4 * ui, 5 * ui, 6 * ui, 7 * ui])
    high = driver.pull_up_fraction(bits, t, ui, rise, fall)
    assert high == pytest.approx([0.0, 0.25, 0.5, 0.5, 0.0, 0.0], abs=1e-3)
    # a slow fall alone leaves the lone one's start as before but its tail longer
    slow_fall = ramp_response(4 * ui, False)
    high = driver.pull_up_fraction(bits, t, ui, rise, slow_fall)
    assert high == pytest.approx([0.0, 0.25, 0.5, 0.75, 0.5, 0.25], abs=1e-3)


def test_responses_must_settle_and_match_their_edge():
    with pytest.raises(ValueError):
        driver.Response(1e-12, np.linspace(0, 0.8, 100), True)
    with pytest.raises(ValueError):
        driver.Response(1e-12, np.linspace(0, 1, 100), False)
    with pytest.raises(ValueError):
        driver.Response(1e-12, [0.0, np.nan, 1.0], True)
    with pytest.raises(ValueError):
        driver.pull_up_fraction([0, 1], np.zeros(3), 625e-12, ramp_response(1e-10, False), (0.0, 1e-10))
    with pytest.raises(ValueError):
        driver.pull_up_fraction([0, 2], np.zeros(3), 625e-12, (0.0, 100e-12), (0.0, 100e-12))
    # an edge longer than the whole pattern has no place in it
    with pytest.raises(ValueError):
        driver.pull_up_fraction([0, 1, 0, 1], np.zeros(3), 625e-12, ramp_response(3e-9, True), (0.0, 1e-10))


def test_earlier_cuts_the_common_delay():
    response = ramp_response(100e-12, True).earlier(0.0)
    late = driver.Response(1e-12, np.concatenate([np.zeros(300), response.level]), True)
    assert late.start() == pytest.approx(301e-12, abs=1e-12)
    assert late.earlier(300e-12).done(50e-12) == pytest.approx(0.5, abs=1e-3)
    with pytest.raises(ValueError):
        late.earlier(1e-9)


def test_measured_response_recovers_a_linear_driver_edge():
    """A linear 40 Ohm driver whose pull-up fraction ramps over 100 ps, into 1 pF and 50 Ohm to 0.9 V."""
    groups = linear_groups()
    drv = driver.driver(groups, 100, 100)
    c_pad, load, v_term = 1e-12, 50.0, 0.9
    dt = 0.1e-12
    t = np.arange(0.0, 1e-9, dt)
    high = np.clip((t - 200e-12) / 100e-12, 0, 1)
    v = np.empty_like(t)
    # backward Euler of C dv/dt = i_drv(v) + (v_term - v) / R, linear so exact at each step
    g_up, g_down = 100 / 4000.0, 100 / 4000.0
    v[0] = (g_down * 0 + v_term / load) / (g_down + 1 / load)
    for n in range(1, t.size):
        h = high[n]
        g = h * g_up + (1 - h) * g_down + 1 / load
        v[n] = (c_pad / dt * v[n - 1] + h * g_up * VDDQ + v_term / load) / (c_pad / dt + g)
    for t_data in (100e-12, 150e-12):
        response = driver.measured_response(drv, t, v, t_data, 0.6e-9, c_pad, load, v_term, True)
        # the fraction comes back half way 250 ps after t = 0, whichever data edge it counts from
        assert response.done(250e-12 - t_data) == pytest.approx(0.5, abs=0.02)
        assert response.done(230e-12 - t_data) == pytest.approx(0.3, abs=0.02)
    # the same record read as a fall is garbled
    with pytest.raises(ValueError):
        driver.measured_response(drv, t, v, 100e-12, 0.6e-9, c_pad, load, v_term, False)
    with pytest.raises(ValueError):
        driver.measured_response(drv, t, v, 100e-12, 2e-9, c_pad, load, v_term, True)
