import math
from dataclasses import dataclass

import numpy as np

GROUPS = 8
CODE_MAX = 2 ** GROUPS - 1
SIDES = ("pu", "pd")


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise TypeError(f"code must be an integer, not {code!r}")
    if not 0 <= code <= CODE_MAX:
        raise ValueError(f"code {code} is outside 0..{CODE_MAX}")
    return int(code)


def code_bits(code):
    """Group enables of a code, group 0 (one half-slice) first."""
    code = check_code(code)
    return [(code >> group) & 1 for group in range(GROUPS)]


def _check_curve(voltage, current, name):
    current = np.asarray(current, dtype=float)
    if current.shape[-1:] != voltage.shape or not np.isfinite(current).all():
        raise ValueError(f"{name} must be finite and sampled at every pad voltage")
    return current


@dataclass
class Groups:
    """DC current out of the driver's pad terminal against pad voltage.

    pull_up and pull_down hold one row a group with that group alone on and the
    idle driver's current taken off. idle is everything off, the pad's clamps
    included.
    """

    voltage: np.ndarray
    pull_up: np.ndarray
    pull_down: np.ndarray
    idle: np.ndarray
    wiring_ohm: float

    def __post_init__(self):
        self.voltage = np.asarray(self.voltage, dtype=float)
        if self.voltage.ndim != 1 or self.voltage.size < 3 or np.any(np.diff(self.voltage) <= 0):
            raise ValueError("pad voltages must rise along at least 3 points")
        self.pull_up = _check_curve(self.voltage, self.pull_up, "pull_up")
        self.pull_down = _check_curve(self.voltage, self.pull_down, "pull_down")
        self.idle = _check_curve(self.voltage, self.idle, "idle")
        if self.pull_up.shape[0] != GROUPS or self.pull_down.shape[0] != GROUPS:
            raise ValueError(f"a driver has {GROUPS} groups a side")
        if not 0 <= self.wiring_ohm < 10:
            raise ValueError(f"wiring of {self.wiring_ohm} ohm is no pad wire")
        middle = self.voltage.size // 2
        # a pull-up sources current and a pull-down sinks it mid-swing
        if np.any(self.pull_up[:, middle] <= 0) or np.any(self.pull_down[:, middle] >= 0):
            raise ValueError("a group's current has the wrong sign mid-swing")

    def side(self, side):
        if side not in SIDES:
            raise ValueError(f"side must be pu or pd, not {side!r}")
        return self.pull_up if side == "pu" else self.pull_down


def behind_wiring(voltage, current, wiring_ohm):
    """Voltage behind the pad wire, v + i R, for current i out of the pad."""
    return voltage + current * wiring_ohm


def regrid(voltage, current, grid):
    """A curve given at increasing voltages, read at the grid, with straight-line ends."""
    order = np.argsort(voltage)
    voltage, current = voltage[order], current[order]
    inside = np.interp(grid, voltage, current)
    low = current[0] + (grid - voltage[0]) * (current[1] - current[0]) / (voltage[1] - voltage[0])
    high = current[-1] + (grid - voltage[-1]) * (current[-1] - current[-2]) / (voltage[-1] - voltage[-2])
    return np.where(grid < voltage[0], low, np.where(grid > voltage[-1], high, inside))


def code_current(groups, side, code):
    """Current of a code's groups of one side, summed behind the shared pad wire.

    Each group was measured alone through the wire, so its curve is moved
    behind the wire, the groups are added there, and the sum is brought back
    through the wire to the pad.
    """
    curves = groups.side(side)
    v = groups.voltage
    r = groups.wiring_ohm
    total = np.zeros_like(v)
    for enabled, current in zip(code_bits(code), curves):
        if enabled:
            total += regrid(behind_wiring(v, current, r), current, v)
    return regrid(v - total * r, total, v)


def resistance(voltage, current, at, rail):
    """Static resistance (rail - v) / i of a curve at pad voltage `at`."""
    i = float(np.interp(at, voltage, current))
    if i == 0 or not math.isfinite(i):
        raise ValueError(f"no current at {at} V")
    return (rail - at) / i


@dataclass
class Driver:
    """One code's pull-up and pull-down, with the pad's idle current, and the edges."""

    voltage: np.ndarray
    up: np.ndarray
    down: np.ndarray
    idle: np.ndarray
    rise: object = (0.0, 100e-12)
    fall: object = (0.0, 100e-12)

    def current(self, v, high):
        """Current out of the pad at voltages v with the pull-up a fraction `high` on."""
        up = regrid(self.voltage, self.up, v)
        down = regrid(self.voltage, self.down, v)
        idle = regrid(self.voltage, self.idle, v)
        return high * up + (1 - high) * down + idle

    def with_edges(self, rise, fall):
        return Driver(self.voltage, self.up, self.down, self.idle, rise, fall)


def driver(groups, pull_up_code, pull_down_code):
    return Driver(groups.voltage, code_current(groups, "pu", pull_up_code),
                  code_current(groups, "pd", pull_down_code), groups.idle)


def ramp(x):
    """Raised-cosine turn-on from 0 at x <= 0 to 1 at x >= 1."""
    x = np.clip(x, 0.0, 1.0)
    return 0.5 * (1 - np.cos(math.pi * x))


# a measured edge must have settled this close to its end level by its last sample
SETTLED = 0.03


@dataclass
class Response:
    """Pull-up fraction after a data edge at tau = 0, one level every `step` s.

    A rise runs from 0 to 1 and a fall from 1 to 0. After its last sample
    the edge is taken as complete.
    """

    step: float
    level: np.ndarray
    rising: bool

    def __post_init__(self):
        self.level = np.asarray(self.level, dtype=float)
        if not self.step > 0 or self.level.ndim != 1 or self.level.size < 2 or not np.isfinite(self.level).all():
            raise ValueError("an edge response needs a positive step and at least two finite levels")
        begin, end = (0.0, 1.0) if self.rising else (1.0, 0.0)
        if abs(self.level[0] - begin) > SETTLED or abs(self.level[-1] - end) > SETTLED:
            raise ValueError(f"the {'rise' if self.rising else 'fall'} runs from {self.level[0]:.3f} to "
                             f"{self.level[-1]:.3f}, not settled at {begin:g} and {end:g}")

    @property
    def span(self):
        return self.step * (self.level.size - 1)

    def done(self, tau):
        """How far the edge has gone, from 0 to 1, tau s after its data edge."""
        tau = np.asarray(tau, dtype=float)
        level = np.interp(tau, np.arange(self.level.size) * self.step, self.level)
        moved = level if self.rising else 1 - level
        return np.where(tau < 0, 0.0, np.where(tau >= self.span, 1.0, moved))

    def start(self, fraction=0.01):
        """Time at which the edge has first gone `fraction` of the way."""
        moved = self.level if self.rising else 1 - self.level
        return self.step * int(np.argmax(moved >= fraction))

    def earlier(self, shift):
        """The same edge with its data edge moved `shift` s later, so it comes sooner after tau = 0."""
        count = int(round(shift / self.step))
        if not 0 <= count < self.level.size - 1:
            raise ValueError(f"a shift of {shift} s leaves nothing of the edge")
        return Response(self.step, self.level[count:], self.rising)


def raised_cosine(edge, rising, step=1e-12):
    """Response of a raised-cosine edge (start, duration) after its data edge."""
    start, duration = edge
    if not (duration > 0 and start >= 0):
        raise ValueError(f"an edge starting at {start} s for {duration} s is not an edge")
    tau = np.arange(0.0, start + duration + 2 * step, step)
    moved = ramp((tau - start) / duration)
    return Response(step, moved if rising else 1 - moved, rising)


def as_response(edge, rising):
    if isinstance(edge, Response):
        if edge.rising != rising:
            raise ValueError("a rise response given for a fall, or the reverse")
        return edge
    return raised_cosine(edge, rising)


def pull_up_fraction(bits, t, ui, rise, fall):
    """How far the pull-up is on at each time of a periodic bit pattern.

    Bit k holds from k ui. Each boundary where the bit rises adds the rise
    response from that boundary on, and each fall takes off the fall's, so an
    edge that lasts longer than a bit overlaps the next ones. rise and fall
    are responses or raised-cosine edges (start, duration).
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 2 or not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be a sequence of at least two 0 and 1")
    rise, fall = as_response(rise, True), as_response(fall, False)
    reach = max(1, int(math.ceil(max(rise.span, fall.span) / ui)))
    if reach >= bits.size:
        raise ValueError(f"an edge of {max(rise.span, fall.span)} s outlasts the {bits.size} bit pattern")
    period = bits.size * ui
    t = np.mod(np.asarray(t, dtype=float), period)
    index = np.minimum((t // ui).astype(int), bits.size - 1)
    offset = t - index * ui
    # the boundaries more than `reach` bits back have finished their edges
    high = bits[(index - reach) % bits.size].astype(float)
    for back in range(reach):
        now = bits[(index - back) % bits.size]
        before = bits[(index - back - 1) % bits.size]
        tau = offset + back * ui
        high += np.where(now > before, rise.done(tau), 0.0) - np.where(now < before, fall.done(tau), 0.0)
    return high


def measured_response(drv, t, v, t_data, span, c_pad, load_ohm, v_term, rising, step=1e-12):
    """Pull-up fraction of a transistor edge into c_pad and a resistor to v_term, from its data edge.

    The driver's current is what the pad capacitance and the load take, and
    the fraction is where that current lies between the code's pull-down and
    pull-up at the pad voltage.
    """
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or not np.isfinite(v).all():
        raise ValueError("the edge record must be a finite wave with a time for each point")
    forward = np.concatenate([[True], np.diff(t) > 0])
    t, v = t[forward], v[forward]
    if t.size < 3 or t[0] > t_data or t[-1] < t_data + span:
        raise ValueError(f"the edge record does not cover {span} s from {t_data} s")
    grid = t_data + np.arange(0.0, span + step / 2, step)
    pad = np.interp(grid, t, v)
    current = c_pad * np.interp(grid, t, np.gradient(v, t)) + (pad - v_term) / load_ohm
    up = regrid(drv.voltage, drv.up, pad)
    down = regrid(drv.voltage, drv.down, pad)
    idle = regrid(drv.voltage, drv.idle, pad)
    return Response(step, (current - down - idle) / (up - down), rising)


def edge_times(t, v, low, high, rising):
    """Times of the 20, 50 and 80 % points of an edge between the settled levels."""
    swing = high - low
    times = []
    for fraction in (0.2, 0.5, 0.8):
        level = low + fraction * swing if rising else high - fraction * swing
        above = v > level if rising else v < level
        hit = np.flatnonzero(above)
        if hit.size == 0 or hit[0] == 0:
            raise ValueError(f"the edge never crosses {level:.4f} V")
        n = hit[0]
        times.append(t[n - 1] + (level - v[n - 1]) * (t[n] - t[n - 1]) / (v[n] - v[n - 1]))
    return times
