from dataclasses import dataclass

import numpy as np

from model import eye as eye_equations
from waves import check_waveform, interpolate

MIN_TRANSITIONS = 4
RULES = ("signed", "absolute")


def crossings(t, v, level, direction):
    """Every time v crosses `level`, by linear interpolation.

    direction is "rise", "fall" or "either". A crossing is a change of
    v > level between two samples, so a waveform that touches the level
    and turns back does not cross it.
    """
    if direction not in ("rise", "fall", "either"):
        raise ValueError(f"direction must be rise, fall or either, not {direction!r}")
    t, v = check_waveform(t, v)
    above = v > level
    change = np.flatnonzero(above[1:] != above[:-1])
    if direction == "rise":
        change = change[above[change + 1]]
    elif direction == "fall":
        change = change[~above[change + 1]]
    start, stop = v[change], v[change + 1]
    fraction = (level - start) / (stop - start)
    return t[change] + fraction * (t[change + 1] - t[change])


def next_crossing(t, v, level, direction, after=None):
    """The first crossing at or after `after` (or the start); raises if none."""
    times = crossings(t, v, level, direction)
    if after is not None:
        times = times[times >= after]
    if times.size == 0:
        where = "" if after is None else f" after {after:.6e} s"
        raise ValueError(f"no {direction} crossing of {level} V{where}")
    return float(times[0])


def shortest_pulses(t, v, level, start, stop):
    """Shortest high and shortest low pulse (s) of v about `level`.

    A pulse runs from one crossing to the next, and both must lie between
    start and stop. Raises unless the window holds at least one of each.
    """
    times = crossings(t, v, level, "either")
    times = times[(times >= start) & (times <= stop)]
    if times.size < 3:
        raise ValueError(f"{times.size} crossings of {level} V between {start:.6e} and {stop:.6e} s, "
                         "a high and a low pulse need 3")
    t, v = check_waveform(t, v)
    widths = np.diff(times)
    middles = times[:-1] + widths / 2
    high = interpolate(t, v, middles) > level
    return float(widths[high].min()), float(widths[~high].min())


def check_bits(bits):
    """Return bits as an int array of 0 and 1, or raise."""
    array = np.asarray(bits)
    if array.ndim != 1:
        raise ValueError("bits must be a 1-D sequence")
    if array.dtype == bool:
        return array.astype(int)
    if not np.issubdtype(array.dtype, np.number):
        raise ValueError(f"bits must be numbers 0 or 1, got dtype {array.dtype}")
    if not np.all((array == 0) | (array == 1)):
        bad = array[(array != 0) & (array != 1)][0]
        raise ValueError(f"bits must be 0 or 1, found {bad}")
    return array.astype(int)


def sample_bits(t, v, times, threshold):
    """The bit at each sample time: 1 where v > threshold."""
    return (interpolate(t, v, times) > threshold).astype(int)


def compare_bits(sent, received):
    """Position-by-position bit errors, with no search for alignment.

    Returns (errors, compared).
    """
    sent = check_bits(sent)
    received = check_bits(received)
    if sent.size != received.size:
        raise ValueError(f"{sent.size} bits sent but {received.size} received")
    if sent.size == 0:
        raise ValueError("no bits to compare")
    return int(np.count_nonzero(sent != received)), int(sent.size)


@dataclass
class Eye:
    height: float
    phase: float
    width: float
    left: float
    right: float
    midpoint: float
    offset: float
    phases: np.ndarray
    openings: np.ndarray


def _pattern_eye(t, v, ui, starts, bits, threshold, phases):
    """Eye of the bits that start at `starts`, about `threshold` (see eye)."""
    t, v = check_waveform(t, v)
    if ui <= 0:
        raise ValueError(f"ui must be positive, got {ui}")
    if phases < 4:
        raise ValueError(f"phases must be at least 4, got {phases}")
    if not np.isfinite(threshold):
        raise ValueError("threshold is not finite")
    transitions = int(np.count_nonzero(np.diff(bits)))
    if transitions < MIN_TRANSITIONS:
        raise ValueError(f"{transitions} transitions in the measured bits, "
                         f"at least {MIN_TRANSITIONS} are needed")

    margin = phases // 2
    fractions = np.arange(-margin, phases + margin) / phases
    times = starts[None, :] + fractions[:, None] * ui
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError(
            f"waveform ({t[0]:.6e} to {t[-1]:.6e} s) does not cover the measured bits "
            f"with half a UI either side ({times.min():.6e} to {times.max():.6e} s)")
    values = np.interp(times, t, v)

    above, below = eye_equations.bit_margins(values, bits, threshold)
    openings = 2 * np.minimum(above, below)

    try:
        best, left, right = eye_equations.open_span(fractions, openings)
    except ValueError:
        raise ValueError("eye is open half a UI beyond the bit window, "
                         "so the bit times are too far from the eye") from None
    midpoint = threshold + 0.5 * (above[best] - below[best])
    return Eye(
        height=float(openings[best]),
        phase=float(fractions[best]),
        width=right - left,
        left=left,
        right=right,
        midpoint=float(midpoint),
        offset=float(midpoint - threshold),
        phases=fractions,
        openings=openings,
    )


def eye(t, v, ui, t0, bits, threshold, phases=64, settle=0):
    """Pattern eye about `threshold` of a waveform that carries the known `bits` from t0.

    Bit k occupies [t0 + k ui, t0 + (k + 1) ui), and the first `settle`
    bits are left out. At each of `phases` phases a UI, the opening is twice
    the smaller of (lowest one less threshold) and (threshold less highest
    zero), which is the receiver's margin with its decision at the threshold.
    Height (V) is the largest opening and phase (UI from the start of the
    bit) is where it occurs. Width (UI) is the span around that phase over
    which the opening stays positive, from edge to edge (left, right), with
    the edges interpolated between phases. An eye that never opens has a
    height of zero or less and no width. midpoint is halfway between the
    lowest one and the highest zero at the best phase, and offset is
    midpoint less threshold.

    The phases run from half a UI before the bit to half a UI after it, so
    an eye that straddles a bit boundary is still measured whole, and the
    waveform must reach that far beyond the measured bits.
    """
    bits = check_bits(bits)
    if not 0 <= settle < bits.size:
        raise ValueError(f"settle of {settle} bits leaves nothing of {bits.size}")
    index = np.arange(settle, bits.size)
    return _pattern_eye(t, v, ui, t0 + index * ui, bits[index], threshold, phases)


def burst_eye(t, v, ui, starts, bursts, threshold, phases=64):
    """Pattern eye, as for eye, over bursts whose first bits start at `starts`."""
    starts = np.asarray(starts, dtype=float)
    if starts.ndim != 1 or starts.size == 0 or starts.size != len(bursts):
        raise ValueError(f"{starts.size} burst starts for {len(bursts)} bursts")
    if not np.all(np.isfinite(starts)):
        raise ValueError("a burst start is not finite")
    bursts = [check_bits(burst) for burst in bursts]
    times = np.concatenate([start + np.arange(burst.size) * ui for start, burst in zip(starts, bursts)])
    bits = np.concatenate(bursts)
    if bits.size == 0:
        raise ValueError("no bits in the bursts")
    if np.any(np.diff(times) <= 0):
        raise ValueError("bursts overlap or are out of order")
    return _pattern_eye(t, v, ui, times, bits, threshold, phases)


def drawn_current(ngspice_current):
    """Current drawn from a supply, from ngspice's i(vsource).

    ngspice counts a source's current positive into its + terminal, so a
    supply that delivers power reads negative. This flips the sign.
    """
    return -np.asarray(ngspice_current, dtype=float)


def supply_energy(t, voltage, current, rule, start=None, stop=None):
    """Energy (J) a supply delivers between start and stop (the whole t by default).

    current is the current drawn, positive out of the + terminal (see
    drawn_current for ngspice). rule "signed" integrates V I; rule
    "absolute" integrates V |I| at every time step, which is what a
    regulator fed from the supply above would draw for a rail that both
    sources and sinks (VTT). The integral is trapezoidal on the samples.
    """
    if rule not in RULES:
        raise ValueError(f"rule must be one of {RULES}, not {rule!r}")
    t, current = check_waveform(t, current)
    voltage = np.asarray(voltage, dtype=float)
    if voltage.ndim == 0:
        voltage = np.full_like(t, float(voltage))
    t, voltage = check_waveform(t, voltage)

    if rule == "absolute":
        current = np.abs(current)
    power = voltage * current

    start = t[0] if start is None else float(start)
    stop = t[-1] if stop is None else float(stop)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start:.6e} to {stop:.6e} s is empty or outside "
                         f"the waveform ({t[0]:.6e} to {t[-1]:.6e} s)")
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, t, power), grid))


def energy_per_bit(t, supplies, bits, start=None, stop=None):
    """Sum of the supplies' energies over the window, divided by the bit count (J).

    supplies is a list (or dict values) of (voltage, current, rule), with
    voltage an array or a constant and current and rule as for
    supply_energy. bits is the number of bits carried in the window.
    """
    if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)) or bits <= 0:
        raise ValueError(f"bits must be a positive bit count, got {bits!r}")
    if isinstance(supplies, dict):
        supplies = list(supplies.values())
    if not supplies:
        raise ValueError("no supplies given")
    total = 0.0
    for voltage, current, rule in supplies:
        total += supply_energy(t, voltage, current, rule, start, stop)
    return total / bits


@dataclass
class DelaySteps:
    max_step: float
    min_step: float
    range: float
    monotonic: bool
    steps: np.ndarray


def delay_steps(delays):
    """Steps of a delay line from its delay at each code, in order of code.

    range is the last delay less the first. monotonic means the delay
    rises at every code.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2:
        raise ValueError("delay_steps needs the delays of at least 2 codes")
    if not np.all(np.isfinite(delays)):
        raise ValueError("a delay is NaN or infinite")
    steps = np.diff(delays)
    return DelaySteps(
        max_step=float(steps.max()),
        min_step=float(steps.min()),
        range=float(delays[-1] - delays[0]),
        monotonic=bool(np.all(steps > 0)),
        steps=steps,
    )


def settling_time(t, v, t_start, band=0.01):
    """Time from t_start until v last leaves its final value +-band.

    The final value is the mean of the last tenth of the record after
    t_start, which must itself lie within a fifth of the band.
    """
    t, v = check_waveform(t, v)
    if not t[0] <= t_start < t[-1]:
        raise ValueError(f"start {t_start} s is outside the record")
    tail = v[t >= t[-1] - 0.1 * (t[-1] - t_start)]
    final = tail.mean()
    if final == 0 or len(tail) < 2:
        raise ValueError("no final value to settle to")
    limit = band * abs(final)
    if abs(tail - final).max() > 0.2 * limit:
        raise ValueError("the record ends before the waveform settles")
    outside = (abs(v - final) > limit) & (t >= t_start)
    if not outside.any():
        raise ValueError("the waveform never leaves its final value after t_start")
    last = outside.nonzero()[0][-1]
    return t[last + 1] - t_start
