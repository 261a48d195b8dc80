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
    assert high == pytest.approx([0.0, 0.5, 1.0, 1.0, 0.5, 0.0, 1.0], abs=1e-9)
    # swapping the edges moves the rising 50 % point
    swapped = driver.pull_up_fraction(bits, t[:3], ui, fall, rise)
    assert swapped[1] == pytest.approx(1.0)


def test_edge_outside_the_bit_raises():
    with pytest.raises(ValueError):
        driver.pull_up_fraction([0, 1], np.zeros(3), 625e-12, (500e-12, 200e-12), (0.0, 100e-12))
    with pytest.raises(ValueError):
        driver.pull_up_fraction([0, 2], np.zeros(3), 625e-12, (0.0, 100e-12), (0.0, 100e-12))


def test_edge_fit_recovers_its_own_edge():
    drv = driver.driver(linear_groups(), 118, 118).with_edges((30e-12, 120e-12), (30e-12, 120e-12))
    t, v = driver.step_into_load(drv, 0.5e-12, 50.0, 0.9, True)
    low, high = v[0], v[-1]
    t20, t50, t80 = driver.edge_times(t, v, low, high, True)
    start, duration = driver.fit_edge(drv, 0.5e-12, 50.0, 0.9, True, t80 - t20, t50)
    assert start == pytest.approx(30e-12, abs=1e-12)
    assert duration == pytest.approx(120e-12, rel=0.02)
