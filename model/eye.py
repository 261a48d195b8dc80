import math
from dataclasses import dataclass

import numpy as np
from scipy.special import ndtr

MIN_TRANSITIONS = 4


def check_record(wave, bits, samples):
    wave = np.asarray(wave, dtype=float)
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be a sequence of 0 and 1")
    if int(np.count_nonzero(bits != np.roll(bits, 1))) < MIN_TRANSITIONS:
        raise ValueError(f"fewer than {MIN_TRANSITIONS} transitions in the pattern")
    if wave.ndim != 1 or wave.size != bits.size * samples or not np.isfinite(wave).all():
        raise ValueError(f"the record must hold {samples} finite samples for each of {bits.size} bits")
    return wave, bits


def alignment(wave, bits, samples):
    """Sample delay of a periodic record against its bits, from their circular correlation."""
    wave, bits = check_record(wave, bits, samples)
    ideal = np.repeat(2.0 * bits - 1, samples)
    correlation = np.fft.irfft(np.fft.rfft(wave - wave.mean()) * np.conj(np.fft.rfft(ideal)), wave.size)
    return int(np.argmax(correlation))


def margins(wave, bits, samples, threshold, delay):
    """Lowest one less the threshold, and the threshold less the highest zero, at each phase.

    Phases run from half a UI before bit start to half a UI after its end, in
    UI, with bit k starting delay samples after k UI.
    """
    wave, bits = check_record(wave, bits, samples)
    phases = np.arange(-samples // 2, samples + samples // 2)
    index = (np.arange(bits.size)[None, :] * samples + delay + phases[:, None]) % wave.size
    return (phases / samples, *bit_margins(wave[index], bits, threshold))


def bit_margins(values, bits, threshold):
    """Lowest one less the threshold, and the threshold less the highest zero, in each row of values.

    values holds one row a phase and one column a bit.
    """
    values, bits = np.asarray(values, dtype=float), np.asarray(bits)
    if values.ndim != 2 or bits.shape != values.shape[1:]:
        raise ValueError(f"values of shape {values.shape} do not hold one column for each of {bits.size} bits")
    ones = bits == 1
    if not ones.any() or ones.all():
        raise ValueError("the bits must hold ones and zeros")
    return values[:, ones].min(axis=1) - threshold, threshold - values[:, ~ones].max(axis=1)


def open_span(phases, margin):
    """Edges of the open run around the best phase, interpolated where the margin falls to zero.

    The best phase is the largest margin, the earliest on a tie. A run still
    open at the first or last phase has no edge to find.
    """
    phases, margin = np.asarray(phases, dtype=float), np.asarray(margin, dtype=float)
    if margin.ndim != 1 or margin.size < 3 or phases.shape != margin.shape or not np.isfinite(margin).all():
        raise ValueError("the margins must be a finite 1-D array of at least 3 phases, one a phase")
    best = int(np.argmax(margin))
    if margin[best] <= 0:
        return best, float(phases[best]), float(phases[best])
    left = best
    while left > 0 and margin[left - 1] > 0:
        left -= 1
    right = best
    while right < margin.size - 1 and margin[right + 1] > 0:
        right += 1
    if left == 0 or right == margin.size - 1:
        raise ValueError("the eye is still open at the end of the phases searched")
    step = phases[1] - phases[0]
    low = phases[left] - step * margin[left] / (margin[left] - margin[left - 1])
    high = phases[right] + step * margin[right] / (margin[right] - margin[right + 1])
    return best, float(low), float(high)


@dataclass
class Eye:
    height: float
    width: float
    phase: float
    offset: float


def pattern_eye(wave, bits, samples, threshold):
    """Height, twice the smaller margin at the best phase, and width (UI), the span where both margins stay positive.

    offset is the eye's midpoint less the threshold at the best phase.
    """
    delay = alignment(wave, bits, samples)
    phases, above, below = margins(wave, bits, samples, threshold, delay)
    margin = np.minimum(above, below)
    best, low, high = open_span(phases, margin)
    return Eye(
        height=float(2 * margin[best]),
        width=float(high - low),
        phase=float(phases[best]),
        offset=float((above[best] - below[best]) / 2),
    )


def cursors(pulse, samples, phase):
    """Pulse response samples one UI apart, the main cursor at `phase` (UI into the record)."""
    pulse = np.asarray(pulse, dtype=float)
    t = np.arange(pulse.size) / samples
    points = np.mod(phase + np.arange(pulse.size // samples), pulse.size / samples)
    return np.interp(points, t, pulse, period=pulse.size / samples)


def isi_distribution(others, grid):
    """Probability of each grid voltage for the sum of cursors, each sent as 0 or 1 with equal odds."""
    step = grid[1] - grid[0]
    pdf = np.zeros(grid.size)
    pdf[np.argmin(np.abs(grid))] = 1.0
    for value in others:
        shift = int(round(value / step))
        if shift == 0:
            continue
        moved = np.zeros_like(pdf)
        if shift > 0:
            moved[shift:] = pdf[:-shift]
        else:
            moved[:shift] = pdf[-shift:]
        pdf = 0.5 * (pdf + moved)
    if not math.isclose(pdf.sum(), 1.0, rel_tol=1e-9):
        raise ValueError("the cursors run off the voltage grid")
    return pdf


def error_rate(pdf, grid, zero, main, threshold, noise):
    """Bit error rate at one phase with Gaussian noise of rms `noise` on top of the ISI.

    A one is wrong below the threshold and a zero above it, each half the bits.
    """
    ones = zero + main + grid
    zeros = zero + grid
    wrong_one = ndtr((threshold - ones) / noise)
    wrong_zero = ndtr((zeros - threshold) / noise)
    return 0.5 * float(np.sum(pdf * (wrong_one + wrong_zero)))


def with_jitter(phases, rates, jitter_ui):
    """Rates averaged over a Gaussian timing error of rms jitter_ui (UI)."""
    step = phases[1] - phases[0]
    reach = int(math.ceil(5 * jitter_ui / step))
    offsets = np.arange(-reach, reach + 1) * step
    weights = np.exp(-0.5 * (offsets / jitter_ui) ** 2)
    weights /= weights.sum()
    padded = np.concatenate([np.full(reach, 0.5), rates, np.full(reach, 0.5)])
    return np.convolve(padded, weights[::-1], mode="valid")


@dataclass
class Bathtub:
    phases: np.ndarray
    rates: np.ndarray
    noise: float
    jitter: float

    def best(self):
        return float(self.rates.min())

    def width(self, rate):
        """Span (UI) of the run below `rate` around the best phase, interpolated in log10."""
        logs = np.log10(np.maximum(self.rates, 1e-300))
        _, low, high = open_span(self.phases, math.log10(rate) - logs)
        return float(high - low)


def bathtub(pulse, zero, samples, threshold, noise, jitter_ui, step=1 / 128, grid_step=0.5e-3):
    """Error rate against phase over two UI around the pulse's peak, from its cursors.

    zero is the level with every bit 0. The phases run from a UI before the
    peak to a UI after it.
    """
    pulse = np.asarray(pulse, dtype=float)
    if not noise > 0 or not jitter_ui > 0:
        raise ValueError("the statistical eye needs noise and jitter above zero")
    peak = np.argmax(pulse) / samples
    phases = np.arange(-1.0, 1.0 + step / 2, step)
    rates = np.empty(phases.size)
    for n, phase in enumerate(phases):
        values = cursors(pulse, samples, peak + phase)
        reach = float(np.sum(np.abs(values[1:]))) + 4 * grid_step
        grid = np.arange(-reach, reach + grid_step / 2, grid_step)
        rates[n] = error_rate(isi_distribution(values[1:], grid), grid, zero, values[0], threshold, noise)
    return Bathtub(phases, with_jitter(phases, rates, jitter_ui), noise, jitter_ui)
