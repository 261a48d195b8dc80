import math

import numpy as np
import pytest

from model import channel, line


def lossless(f):
    w = 2 * math.pi * np.asarray(f, dtype=float)
    return 1j * w * channel.external_inductance()


def lossless_shunt(f):
    w = 2 * math.pi * np.asarray(f, dtype=float)
    return 1j * w * channel.reference_capacitance()


@pytest.fixture(scope="module")
def fitted():
    return line.fit_line(channel.solve_length(8.0))


def test_fit_follows_rlgc_s21(fitted):
    f = np.linspace(10e6, 10e9, 300)
    error = np.abs(line.s21(fitted, f) - channel.s21(f, fitted.length))
    assert error.max() < 0.01


def test_fit_keeps_the_loss_at_800_mhz(fitted):
    loss = -20 * math.log10(abs(line.s21(fitted, [channel.F_LOSS])[0]))
    assert loss == pytest.approx(8.0, abs=0.05)


def test_delay_taken_out_is_the_line_delay(fitted):
    assert fitted.delay == pytest.approx(channel.line_delay(fitted.length), rel=0.03)
    assert fitted.dc_ohm == pytest.approx(channel.dc_resistance() * fitted.length, rel=1e-6)


def test_lossless_line_is_a_pure_delay():
    fit = line.fit_line(0.5, lossless, lossless_shunt)
    f = np.array([10e6, 1e9, 10e9])
    zc, p = fit.matched(f)
    assert np.allclose(zc, 50.0, atol=0.05)
    assert np.allclose(np.abs(p), 1.0, atol=2e-3)
    assert fit.delay == pytest.approx(0.5 * math.sqrt(channel.external_inductance() * channel.reference_capacitance()), rel=1e-6)


def test_matched_line_terms():
    zc = np.array([50.0 + 0j])
    p = np.array([0.5 + 0j])
    assert line.input_impedance(zc, p, 50.0)[0] == pytest.approx(50.0)
    assert line.through_gain(zc, p, 50.0)[0] == pytest.approx(0.5)
    # an open end doubles the wave
    assert line.open_gain(zc, p, 50.0)[0] == pytest.approx(0.5)
    assert line.through_gain(zc, p, 1e12)[0] == pytest.approx(2 * 0.5 / (1 + 0.25), rel=1e-6)
    assert line.input_impedance(zc, p, 0.0)[0] == pytest.approx(line.shorted_impedance(zc, p)[0])


def test_no_length_raises():
    with pytest.raises(ValueError):
        line.fit_line(0.0)


def test_fit_is_read_above_dc_only(fitted):
    with pytest.raises(ValueError):
        fitted.matched([0.0, 1e9])


def test_garbled_network_raises():
    import skrf
    frequency = skrf.Frequency.from_f([1e9, 2e9], unit="hz")
    network = skrf.Network(frequency=frequency, s=np.zeros((2, 2, 2)))
    with pytest.raises(ValueError):
        line.matched_parameters(network)
