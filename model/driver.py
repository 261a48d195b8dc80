import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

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
    rise: tuple = (0.0, 100e-12)
    fall: tuple = (0.0, 100e-12)

    def current(self, v, high):
        """Current out of the pad at voltages v with the pull-up a fraction `high` on."""
        up = regrid(self.voltage, self.up, v)
        down = regrid(self.voltage, self.down, v)
        idle = regrid(self.voltage, self.idle, v)
        return high * up + (1 - high) * down + idle

    def with_edges(self, rise, fall):
        return Driver(self.voltage, self.up, self.down, self.idle, tuple(rise), tuple(fall))


def driver(groups, pull_up_code, pull_down_code):
    return Driver(groups.voltage, code_current(groups, "pu", pull_up_code),
                  code_current(groups, "pd", pull_down_code), groups.idle)


def ramp(x):
    """Raised-cosine turn-on from 0 at x <= 0 to 1 at x >= 1."""
    x = np.clip(x, 0.0, 1.0)
    return 0.5 * (1 - np.cos(math.pi * x))


def check_edge(edge, ui):
    start, duration = edge
    if not (duration > 0 and start >= 0 and start + duration < ui):
        raise ValueError(f"edge starting at {start} s for {duration} s does not fit in a bit of {ui} s")


def pull_up_fraction(bits, t, ui, rise, fall):
    """How far the pull-up is on at each time of a periodic bit pattern.

    Bit k holds from k ui. At a boundary where the bit rises the pull-up
    turns on (and the pull-down off) over the rise edge, starting its delay
    after the boundary, and the fall edge does the reverse.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 2 or not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be a sequence of at least two 0 and 1")
    for edge in (rise, fall):
        check_edge(edge, ui)
    period = bits.size * ui
    t = np.mod(np.asarray(t, dtype=float), period)
    index = np.minimum((t // ui).astype(int), bits.size - 1)
    now = bits[index]
    before = np.roll(bits, 1)[index]
    start = np.where(now > before, rise[0], fall[0])
    duration = np.where(now > before, rise[1], fall[1])
    return before + (now - before) * ramp((t - index * ui - start) / duration)


def step_into_load(drv, c_pad, load_ohm, v_term, rising, span=0.8e-9, dt=0.5e-12):
    """Pad voltage of one edge into C_pad and a resistor to v_term, from t = 0.

    The edge starts at its own delay after t = 0. Implicit Euler with one
    Newton step a point, which is exact enough at this step.
    """
    t = np.arange(0.0, span, dt)
    edge = drv.rise if rising else drv.fall
    high = ramp((t - edge[0]) / edge[1])
    if not rising:
        high = 1 - high
    v = np.empty_like(t)
    v[0] = _settle(drv, load_ohm, v_term, 0.0 if rising else 1.0)
    for n in range(1, t.size):
        x = v[n - 1]
        for _ in range(2):
            i = drv.current(np.array([x, x + 1e-4]), high[n])
            g = (i[1] - i[0]) / 1e-4
            residual = c_pad * (x - v[n - 1]) / dt - i[0] - (v_term - x) / load_ohm
            x -= residual / (c_pad / dt - g + 1 / load_ohm)
        v[n] = x
    return t, v


def _settle(drv, load_ohm, v_term, high):
    def balance(x):
        return float(drv.current(np.array([x]), high)[0]) + (v_term - x) / load_ohm
    return brentq(balance, drv.voltage[0], drv.voltage[-1])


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


def fit_edge(drv, c_pad, load_ohm, v_term, rising, edge_20_80, delay_50):
    """Start and duration of the model's edge that give the measured 20-80 % time and 50 % delay."""
    low = _settle(drv, load_ohm, v_term, 0.0)
    high = _settle(drv, load_ohm, v_term, 1.0)

    def timing(duration):
        trial = drv.with_edges((0.0, duration), (0.0, duration))
        t, v = step_into_load(trial, c_pad, load_ohm, v_term, rising)
        t20, t50, t80 = edge_times(t, v, low, high, rising)
        return t80 - t20, t50

    shortest, _ = timing(1e-12)
    if edge_20_80 <= shortest:
        raise ValueError(f"a {edge_20_80 * 1e12:.1f} ps edge is faster than the pad's own "
                         f"{shortest * 1e12:.1f} ps")
    duration = brentq(lambda d: timing(d)[0] - edge_20_80, 1e-12, 600e-12, xtol=0.1e-12)
    return delay_50 - timing(duration)[1], duration
