import math
from dataclasses import dataclass

import numpy as np

from model import line
from model.driver import pull_up_fraction

UI = 625e-12
SAMPLES = 32
TOLERANCE = 1e-6
ITERATIONS = 400

DRAM_PIN_F = 1e-12
DRAM_ODT_OHM = 60.0
DRAM_DRIVE_OHM = 34.0
DRAM_EDGE = 150e-12


@dataclass
class Link:
    """The linear part around the SoC pad at the frequencies of a periodic record.

    z_pad is the pad's impedance to ground without the driver (line and far
    end beside the pad capacitance), norton the far-end source's current into
    the shorted pad per volt of source, and through and back give the far-end
    pin voltage from the pad voltage and the source.
    """

    f: np.ndarray
    z_line: np.ndarray
    z_pad: np.ndarray
    norton: np.ndarray
    through: np.ndarray
    back: np.ndarray


def far_end(f, r_ohm, c_farad):
    """Impedance of r parallel to c, and the gain from a source behind r to the pin."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return r_ohm / (1 + s * r_ohm * c_farad), 1 / (1 + s * r_ohm * c_farad)


def link(fit, f, c_pad, r_far, c_far=DRAM_PIN_F):
    """Terms of Link for a pad of c_pad on the fitted line, the far end being r_far to a source and c_far."""
    f = np.asarray(f, dtype=float)
    if f[0] != 0 or np.any(f[1:] <= 0):
        raise ValueError("the frequencies must start at dc and rise")
    z_far, gain = far_end(f, r_far, c_far)
    z_line = np.empty(f.shape, dtype=complex)
    opened = np.empty(f.shape, dtype=complex)
    through = np.empty(f.shape, dtype=complex)
    back = np.empty(f.shape, dtype=complex)

    # at dc the line is its series resistance
    r = fit.dc_ohm
    z_line[0] = r + r_far
    opened[0] = 1.0
    through[0] = r_far / (r + r_far)
    back[0] = r / (r + r_far)

    zc, p = fit.matched(f[1:])
    zf = z_far[1:]
    z_line[1:] = line.input_impedance(zc, p, zf)
    opened[1:] = line.open_gain(zc, p, zf)
    through[1:] = line.through_gain(zc, p, zf)
    shorted = line.shorted_impedance(zc, p)
    back[1:] = shorted / (shorted + zf)

    s = 2j * math.pi * f
    return Link(
        f=f,
        z_line=z_line,
        z_pad=1 / (s * c_pad + 1 / z_line),
        norton=gain * opened / z_line,
        through=through,
        back=gain * back,
    )


def solve_pad(terms, current, source, conductance, tolerance=TOLERANCE, iterations=ITERATIONS):
    """Periodic pad voltage v with v = Z (I(v) + Norton E) over the record.

    current(v) is the nonlinear current into the pad at every sample. A
    conductance is moved from it into the linear part, so each pass changes v
    by a fraction of the last change, and the loop stops when that change is
    below the tolerance. It raises if it does not get there.
    """
    source = np.asarray(source, dtype=float)
    n = source.size
    split = 1 / (1 / terms.z_pad + conductance)
    drive = np.fft.rfft(source) * terms.norton
    if drive.size != terms.f.size:
        raise ValueError("the source and the link have different records")
    v = np.fft.irfft(split * drive, n)
    change = math.inf
    for _ in range(iterations):
        spectrum = np.fft.rfft(current(v) + conductance * v) + drive
        following = np.fft.irfft(split * spectrum, n)
        last, change = change, float(np.max(np.abs(following - v)))
        v = following
        if not np.isfinite(v).all() or change > 10 * last + 1e-3:
            raise RuntimeError("the pad solution diverges")
        if change < tolerance:
            return v
    raise RuntimeError(f"the pad solution did not settle in {iterations} passes (last change {change:.3g} V)")


def far_voltage(terms, pad, source):
    n = pad.size
    return np.fft.irfft(terms.through * np.fft.rfft(pad) + terms.back * np.fft.rfft(source), n)


def frequencies(n, dt):
    return np.fft.rfftfreq(n, dt)


def record(bits, samples=SAMPLES, ui=UI):
    bits = np.asarray(bits)
    n = bits.size * samples
    return np.arange(n) * ui / samples, ui / samples


def linear_ramp_source(bits, t, ui, low, high, edge=DRAM_EDGE):
    """A periodic source with linear edges of 20-80 % time `edge`, centred on the bit boundaries."""
    bits = np.asarray(bits)
    ramp = edge / 0.6
    if ramp >= ui:
        raise ValueError("the edge is longer than a bit")
    period = bits.size * ui
    t = np.mod(t, period)
    index = np.minimum((t // ui).astype(int), bits.size - 1)
    offset = t - index * ui
    now = bits[index]
    # the edge at the start of bit k is half over at k ui, half in the bit before
    following = np.roll(bits, -1)[index]
    rising_in = np.clip((offset + ramp / 2) / ramp, 0, 1)
    leaving = np.clip((offset - (ui - ramp / 2)) / ramp, 0, 1)
    previous = np.roll(bits, 1)[index]
    level = np.where(offset < ramp / 2, previous + (now - previous) * rising_in,
                     now + (following - now) * leaving)
    return low + (high - low) * level


@dataclass
class Waves:
    t: np.ndarray
    pad: np.ndarray
    pin: np.ndarray


def write(fit, drv, bits, c_pad, vtt, samples=SAMPLES, ui=UI, r_far=DRAM_ODT_OHM, c_far=DRAM_PIN_F):
    """The driver sending a periodic pattern into the line and the DRAM's 1 pF and 60 Ohm to VTT."""
    t, dt = record(bits, samples, ui)
    terms = link(fit, frequencies(t.size, dt), c_pad, r_far, c_far)
    high = pull_up_fraction(bits, t, ui, drv.rise, drv.fall)
    source = np.full(t.size, vtt)
    pad = solve_pad(terms, lambda v: drv.current(v, high), source, 1 / DRAM_DRIVE_OHM)
    return Waves(t, pad, far_voltage(terms, pad, source))


def read(fit, termination, bits, c_pad, vddq, samples=SAMPLES, ui=UI, edge=DRAM_EDGE):
    """The DRAM's 34 Ohm driver sending a periodic pattern into the line and the pad's termination.

    termination(v) is the current out of the pad into the line from the ODT
    codes' pull-up and pull-down, both on. pin is the DRAM pin.
    """
    t, dt = record(bits, samples, ui)
    terms = link(fit, frequencies(t.size, dt), c_pad, DRAM_DRIVE_OHM)
    source = linear_ramp_source(bits, t, ui, 0.0, vddq, edge)
    pad = solve_pad(terms, termination, source, 1 / DRAM_ODT_OHM)
    return Waves(t, pad, far_voltage(terms, pad, source))


def low_pass(wave, dt, tau):
    """First-order filter of a periodic record, as the pad's resistor into the receivers."""
    f = np.fft.rfftfreq(wave.size, dt)
    return np.fft.irfft(np.fft.rfft(wave) / (1 + 2j * math.pi * f * tau), wave.size)
