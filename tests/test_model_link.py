import math

import numpy as np
import pytest

from model import channel, driver, eye, line, link

VDDQ = 1.8
UI = link.UI
SAMPLES = link.SAMPLES
LENGTH = 0.3


def lossless(f):
    return 1j * 2 * math.pi * np.asarray(f, dtype=float) * channel.external_inductance()


def lossless_shunt(f):
    return 1j * 2 * math.pi * np.asarray(f, dtype=float) * channel.reference_capacitance()


@pytest.fixture(scope="module")
def matched_line():
    return line.fit_line(LENGTH, lossless, lossless_shunt)


def linear_driver(ohm):
    v = np.linspace(-0.5, 2.3, 141)
    # slow edges keep the spectrum inside the fitted band, where a lossless line still carries it
    return driver.Driver(v, (VDDQ - v) / ohm, -v / ohm, np.zeros_like(v), (0.0, 200e-12), (0.0, 200e-12))


def matched_write(fit, bits):
    return link.write(fit, linear_driver(50.0), bits, 1e-18, VDDQ / 2, r_far=50.0, c_far=0.0)


def test_linear_driver_into_a_matched_line(matched_line):
    bits = np.array([0] * 16 + [1] * 16)
    waves = matched_write(matched_line, bits)
    # 50 Ohm from the rails into 50 Ohm to VTT gives a quarter swing either side of VTT
    assert waves.pin.max() == pytest.approx(VDDQ / 2 + VDDQ / 4, abs=0.01)
    assert waves.pin.min() == pytest.approx(VDDQ / 2 - VDDQ / 4, abs=0.01)
    t_pad = waves.t[np.flatnonzero(np.diff((waves.pad > VDDQ / 2).astype(int)) == 1)[0]]
    t_pin = waves.t[np.flatnonzero(np.diff((waves.pin > VDDQ / 2).astype(int)) == 1)[0]]
    # the 50 % crossing travels at the band's velocity, not the high-frequency limit's
    band_delay = LENGTH * math.sqrt(channel.external_inductance() * channel.reference_capacitance())
    assert t_pin - t_pad == pytest.approx(band_delay, abs=UI / SAMPLES + 5e-12)


def test_lossless_pulse_keeps_its_width(matched_line):
    bits = np.zeros(32, dtype=int)
    bits[8] = 1
    bits[20:22] = [1, 0]
    pin = matched_write(matched_line, bits).pin
    first = pin[: 16 * SAMPLES] - pin[: 16 * SAMPLES].min()
    assert first.max() == pytest.approx(VDDQ / 2, abs=0.01)
    width = np.count_nonzero(first > first.max() / 2) / SAMPLES
    assert width == pytest.approx(1.0, abs=2 / SAMPLES)


def test_eye_of_a_lossless_link_is_full(matched_line):
    from model.prbs import prbs7
    bits = prbs7(127)
    pin = matched_write(matched_line, bits).pin
    found = eye.pattern_eye(pin, bits, SAMPLES, VDDQ / 2)
    assert found.height == pytest.approx(VDDQ / 2, abs=0.02)
    assert found.offset == pytest.approx(0.0, abs=0.005)


def test_diverging_current_raises(matched_line):
    t, dt = link.record(np.zeros(8), SAMPLES)
    terms = link.link(matched_line, link.frequencies(t.size, dt), 1e-12, 60.0)
    with pytest.raises(RuntimeError):
        link.solve_pad(terms, lambda v: np.full(v.shape, np.nan), np.full(t.size, 0.9), 1 / 34)


def test_frequencies_must_start_at_dc(matched_line):
    with pytest.raises(ValueError):
        link.link(matched_line, np.array([1e6, 2e6]), 1e-12, 60.0)


def test_dram_driver_into_a_linear_termination(matched_line):
    bits = np.array([0] * 16 + [1] * 16)

    def sixty_ohm_to_half(v):
        return (VDDQ / 2 - v) / 60.0

    waves = link.read(matched_line, sixty_ohm_to_half, bits, 1e-18, VDDQ)
    swing = VDDQ / 2 * 60.0 / (60.0 + link.DRAM_DRIVE_OHM)
    # settled levels, past the small reflections between 34, 50 and 60 Ohm
    high = np.median(waves.pad[waves.pad > VDDQ / 2])
    low = np.median(waves.pad[waves.pad < VDDQ / 2])
    assert high == pytest.approx(VDDQ / 2 + swing, abs=0.005)
    assert low == pytest.approx(VDDQ / 2 - swing, abs=0.005)


def test_dram_edges_are_150_ps():
    t = np.arange(0, 4 * UI, 0.5e-12)
    wave = link.linear_ramp_source(np.array([0, 1, 1, 0]), t, UI, 0.0, 1.0)
    t20 = t[np.argmax(wave >= 0.2)]
    t50 = t[np.argmax(wave >= 0.5)]
    t80 = t[np.argmax(wave >= 0.8)]
    assert t80 - t20 == pytest.approx(150e-12, abs=1e-12)
    assert t50 == pytest.approx(UI, abs=1e-12)
    with pytest.raises(ValueError):
        link.linear_ramp_source(np.array([0, 1]), t, UI, 0.0, 1.0, edge=400e-12)


def test_low_pass_time_constant():
    dt = 1e-12
    wave = np.concatenate([np.zeros(2000), np.ones(2000)])
    filtered = link.low_pass(wave, dt, 100e-12)
    assert filtered[2000 + 100] == pytest.approx(1 - math.exp(-1), abs=0.01)


def test_far_end_of_the_dram():
    z, gain = link.far_end(np.array([0.0, 1 / (2 * math.pi * 60e-12)]), 60.0, 1e-12)
    assert z[0] == pytest.approx(60.0)
    assert abs(gain[1]) == pytest.approx(1 / math.sqrt(2))
