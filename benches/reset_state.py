"""The strobe gate, its counter and des4 in their reset state before a read's first preamble."""
import numpy as np

from waves import check_waveform

# a node counts as low under a quarter of the supply and as high over three quarters
LOW_FRACTION = 0.25
HIGH_FRACTION = 0.75


def reset_faults(t, signals, expected, start, stop, vdd):
    """Each expected node that leaves its reset level anywhere in [start, stop], as a message.

    expected maps a signal's name to its reset level, 0 or 1. A signal that
    the record lacks, or a window outside the record, is a fault too.
    """
    t = check_waveform(t)
    if not vdd > 0:
        raise ValueError(f"supply {vdd!r} V is not positive")
    if not expected:
        raise ValueError("no reset levels given")
    if not start <= stop:
        raise ValueError(f"window {start:.6g} to {stop:.6g} s runs backwards")
    if start < t[0] or stop > t[-1]:
        return [f"the record spans {t[0]:.6g} to {t[-1]:.6g} s, not the window {start:.6g} to {stop:.6g} s"]

    faults = []
    for name, level in expected.items():
        if level not in (0, 1):
            raise ValueError(f"reset level of {name} must be 0 or 1, not {level!r}")
        if name not in signals:
            faults.append(f"{name} is not in the record")
            continue
        v = check_waveform(t, signals[name])[1]
        inside = (t >= start) & (t <= stop)
        values = np.concatenate([v[inside], np.interp([start, stop], t, v)])
        if level:
            worst = float(values.min())
            held = worst > HIGH_FRACTION * vdd
        else:
            worst = float(values.max())
            held = worst < LOW_FRACTION * vdd
        if not held:
            faults.append(f"{name} reaches {worst:.3f} V, not {'high' if level else 'low'}")
    return faults


def check_reset(t, signals, expected, start, stop, vdd, where="the deck"):
    """Raises ValueError unless every expected node holds its reset level over [start, stop]."""
    faults = reset_faults(t, signals, expected, start, stop, vdd)
    if faults:
        raise ValueError(f"{where} is not in reset from {start * 1e9:.3f} to {stop * 1e9:.3f} ns before the "
                         f"first preamble: " + "; ".join(faults))
