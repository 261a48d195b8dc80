import math
import re

RATE = 1.6e9
EDGE = 150e-12
CLOCK_EDGE = 80e-12
VDDQ = 1.8
EN_HIGH = 1.8
SOURCE_RESISTANCE = 50.0

POINTS_PER_LINE = 8


def ramp_time(edge):
    """Full 0-100 % time of a linear edge whose 20-80 % time is EDGE."""
    if not edge > 0 or not math.isfinite(edge):
        raise ValueError(f"edge time must be positive, got {edge}")
    return edge / 0.6


def pwl(points):
    """ngspice PWL value of (time, voltage) points, wrapped onto continuation lines."""
    times = [t for t, _ in points]
    if any(b <= a for a, b in zip(times, times[1:])) or times[0] < 0:
        raise ValueError("pwl times must start at zero or later and increase")
    pairs = [f"{t:.12g} {v:.12g}" for t, v in points]
    rows = [" ".join(pairs[k:k + POINTS_PER_LINE]) for k in range(0, len(pairs), POINTS_PER_LINE)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def thinned(points, tolerance):
    """The fewest of the points whose straight lines stay within TOLERANCE of every point left out.

    Each kept point is a breakpoint that ngspice steps onto, so a sampled wave
    is thinned before it becomes a PWL source. The first and last points stay.
    """
    if not tolerance > 0 or not math.isfinite(tolerance):
        raise ValueError(f"tolerance must be positive, got {tolerance}")
    points = [(float(t), float(v)) for t, v in points]
    if len(points) < 2 or any(not (math.isfinite(t) and math.isfinite(v)) for t, v in points):
        raise ValueError("a pwl needs at least two finite points")
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise ValueError("pwl times must increase")
    keep = {0, len(points) - 1}
    spans = [(0, len(points) - 1)]
    while spans:
        first, last = spans.pop()
        (t0, v0), (t1, v1) = points[first], points[last]
        worst, at = 0.0, None
        for k in range(first + 1, last):
            t, v = points[k]
            error = abs(v - (v0 + (v1 - v0) * (t - t0) / (t1 - t0)))
            if error > worst:
                worst, at = error, k
        if at is not None and worst > tolerance:
            keep.add(at)
            spans += [(first, at), (at, last)]
    return [points[k] for k in sorted(keep)]


def parse_pwl(text):
    body = text.strip()
    if not body.lower().startswith("pwl(") or not body.endswith(")"):
        raise ValueError("not a pwl value")
    values = [float(x) for x in re.sub(r"\n\s*\+", " ", body[4:-1]).split()]
    if len(values) % 2:
        raise ValueError("odd number of pwl values")
    return list(zip(values[::2], values[1::2]))


def source(name, node, value, resistance=SOURCE_RESISTANCE):
    """Voltage source NAME behind a series resistor into NODE, as two netlist lines."""
    if not resistance > 0:
        raise ValueError("source resistance must be positive")
    return f"v{name} {name}_src 0 {value}\nr{name} {name}_src {node} {resistance:g}"


def transitions(levels, times, edge, initial):
    """Points of a waveform that starts at INITIAL and ramps to LEVELS[k] with its 50 % point at TIMES[k]."""
    ramp = ramp_time(edge)
    points = [(0.0, initial)]
    level = initial
    for t, target in zip(times, levels):
        if target == level:
            continue
        begin, end = t - ramp / 2, t + ramp / 2
        if begin < 0:
            raise ValueError(f"edge at {t:.4g} s starts before time zero")
        if len(points) > 1 and begin <= points[-1][0]:
            raise ValueError(f"edge at {t:.4g} s overlaps the one before it")
        if begin > 0:
            points.append((begin, level))
        points.append((end, target))
        level = target
    return points




def _check_bits(bits):
    bits = list(bits)
    if not bits:
        raise ValueError("no bits")
    for bit in bits:
        if isinstance(bit, bool) or bit not in (0, 1):
            raise ValueError(f"bits must be 0 or 1, got {bit!r}")
    return bits


def _check_rate(rate):
    if not rate > 0 or not math.isfinite(rate):
        raise ValueError(f"rate must be positive, got {rate}")
    return 1 / rate


def bit_points(bits, rate=RATE, edge=EDGE, start=0.0, low=0.0, high=VDDQ, initial=0):
    """Bit k holds from start + k UI, and each transition is centred on its bit boundary."""
    bits = _check_bits(bits)
    ui = _check_rate(rate)
    if ramp_time(edge) >= ui:
        raise ValueError("the edge is longer than a bit")
    level = {0: low, 1: high}
    times = [start + k * ui for k in range(len(bits))]
    return transitions([level[b] for b in bits], times, edge, level[_check_bits([initial])[0]])


def bit_sequence(bits, rate=RATE, edge=EDGE, start=0.0, low=0.0, high=VDDQ, initial=0):
    return pwl(bit_points(bits, rate, edge, start, low, high, initial))


def enable_points(start, stop, edge=EDGE, low=0.0, high=EN_HIGH):
    if not stop > start:
        raise ValueError("the enable window must end after it starts")
    return transitions([high, low], [start, stop], edge, low)


def enable(start, stop, edge=EDGE, low=0.0, high=EN_HIGH):
    """Window that is high between the 50 % points START and STOP."""
    return pwl(enable_points(start, stop, edge, low, high))


def dqs_burst(n_bits, rate=RATE, edge=EDGE, first_edge=0.0, high=VDDQ, en_high=EN_HIGH):
    """Differential strobe for N_BITS data bits, with its first rising edge at FIRST_EDGE.

    Returns (dqs, dqsb, en) PWL values. The pair is driven low (dqs) one tCK = 2 UI
    before the first rising edge, toggles once a UI for N_BITS edges, and stays driven
    for one UI after the last falling edge. Outside that window en is low.
    """
    if not isinstance(n_bits, int) or n_bits < 2 or n_bits % 2:
        raise ValueError(f"a strobe burst needs an even number of bits, got {n_bits}")
    ui = _check_rate(rate)
    pattern = [1, 0] * (n_bits // 2)
    dqs = bit_sequence(pattern, rate, edge, first_edge, 0.0, high, initial=0)
    dqsb = bit_sequence([1 - b for b in pattern], rate, edge, first_edge, 0.0, high, initial=1)
    en = enable(first_edge - 2 * ui, first_edge + n_bits * ui, edge, 0.0, en_high)
    return dqs, dqsb, en


def read_dqs(n_bits, rate=RATE, edge=EDGE, start=0.0, high=VDDQ, en_high=EN_HIGH):
    """Edge-aligned read strobe, first rising edge at the first bit's start."""
    return dqs_burst(n_bits, rate, edge, start, high, en_high)


def write_dqs(n_bits, delay, rate=RATE, edge=EDGE, start=0.0, high=VDDQ, en_high=EN_HIGH):
    """Write strobe at quadrature to data launched at START, shifted later by DELAY.

    Edge k sits at the centre of bit k plus DELAY.
    """
    ui = _check_rate(rate)
    return dqs_burst(n_bits, rate, edge, start + delay + ui / 2, high, en_high)


def clock_points(frequency, t0, stop, edge=CLOCK_EDGE, low=0.0, high=VDDQ):
    """Clock with rising 50 % points at t0 + k / frequency, covering 0 to STOP."""
    half = _check_rate(2 * frequency)
    ramp = ramp_time(edge)
    if ramp >= half:
        raise ValueError("the edge is longer than half a clock period")
    if not stop > 0:
        raise ValueError("stop must be positive")
    first = math.ceil((ramp / 2 - t0) / half - 1e-9)
    count = math.floor((stop - t0) / half + 1e-9) - first + 1
    times = [t0 + (first + k) * half for k in range(count)]
    levels = [high if (first + k) % 2 == 0 else low for k in range(count)]
    initial = low if first % 2 == 0 else high
    return transitions(levels, times, edge, initial)


def clock(frequency, t0, stop, edge=CLOCK_EDGE, low=0.0, high=VDDQ, invert=False):
    if invert:
        low, high = high, low
    return pwl(clock_points(frequency, t0, stop, edge, low, high))


def clocks(t0, stop, edge=CLOCK_EDGE, low=0.0, high=VDDQ, frequencies=(200e6, 400e6, 800e6)):
    """{frequency: (ck, ckb)} with every rising ck edge of every clock on t0 + k / 800 MHz."""
    return {
        f: (clock(f, t0, stop, edge, low, high), clock(f, t0, stop, edge, low, high, invert=True))
        for f in frequencies
    }
