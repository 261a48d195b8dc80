import math
import os
import sys
from pathlib import Path

import numpy as np


def check_waveform(t, v=None):
    """Return t (and v) as float arrays, or raise if they can't be a waveform.

    t must be one-dimensional, finite and strictly increasing with at least
    two points, and v must be finite and as long as t.
    """
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise ValueError("a waveform needs a 1-D time axis of at least 2 points")
    if not np.all(np.isfinite(t)):
        raise ValueError("time axis holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        index = int(np.argmax(np.diff(t) <= 0))
        raise ValueError(f"time axis does not increase after t = {t[index]:.6e}")
    if v is None:
        return t
    v = np.asarray(v, dtype=float)
    if v.shape != t.shape:
        raise ValueError(f"waveform has {v.size} values for {t.size} times")
    if not np.all(np.isfinite(v)):
        raise ValueError("waveform holds a non-finite value")
    return t, v


def interpolate(t, v, times):
    """Linear interpolation of v(t) at `times`, which must lie within t."""
    t, v = check_waveform(t, v)
    times = np.asarray(times, dtype=float)
    if not np.all(np.isfinite(times)):
        raise ValueError("interpolation time is not finite")
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise ValueError(
            f"interpolation times {times.min():.6e} to {times.max():.6e} s "
            f"fall outside the waveform ({t[0]:.6e} to {t[-1]:.6e} s)")
    return np.interp(times, t, v)


def _parse_row(text, line_number, path):
    fields = text.split()
    values = []
    for field in fields:
        try:
            value = float(field)
        except ValueError:
            raise ValueError(f"{path}:{line_number}: non-numeric field {field!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{line_number}: non-finite field {field!r}")
        values.append(value)
    return values


def _is_header(text):
    for field in text.split():
        try:
            float(field)
        except ValueError:
            continue
        return False
    return True


def read_wrdata(path, names):
    """Read an ngspice `wrdata` file into a dict of arrays keyed by `names`.

    Both layouts that ngspice writes for real (transient) vectors are read:
    a time column before every vector (the default), or one time column
    followed by the vectors (`set wr_singlescale`). The layout follows from
    the column count, and a header line from `set wr_vecnames` is allowed.
    The time column is returned under "time". Complex (ac) data is not read.
    """
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    if len(set(names)) != len(names) or "time" in names:
        raise ValueError(f"vector names must be unique and not 'time': {names}")

    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no wrdata file {path}")
    lines = [(number, line) for number, line in
             enumerate(path.read_text().splitlines(), start=1) if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty wrdata file")

    header = None
    if _is_header(lines[0][1]):
        header = lines[0][1].split()
        lines = lines[1:]
    if not lines:
        raise ValueError(f"{path}: wrdata file holds a header and no data")

    count = len(names)
    columns = len(lines[0][1].split())
    if columns == 2 * count:
        single_scale = False
    elif columns == count + 1:
        single_scale = True
    else:
        raise ValueError(
            f"{path}: {columns} columns fit neither layout for {count} vectors "
            f"({2 * count} with a time column each, {count + 1} single-scale)")
    if header is not None and len(header) != columns:
        raise ValueError(f"{path}: header has {len(header)} names for {columns} columns")

    rows = []
    for number, line in lines:
        values = _parse_row(line, number, path)
        if len(values) != columns:
            raise ValueError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        rows.append(values)
    table = np.array(rows, dtype=float)

    time = table[:, 0]
    if single_scale:
        data = table[:, 1:]
        # extra names would read the repeated time columns of the default
        # layout as vectors, so a file whose every other column is time is refused
        repeats = table[:, 2::2]
        if columns % 2 == 0 and all(np.array_equal(column, time) for column in repeats.T):
            raise ValueError(f"{path}: columns look like {columns // 2} vectors "
                             f"with a time column each, not {count} vectors")
    else:
        for column in range(2, columns, 2):
            if not np.array_equal(table[:, column], time):
                raise ValueError(f"{path}: time column {column + 1} differs from column 1")
        data = table[:, 1::2]

    try:
        check_waveform(time)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    waves = {"time": time}
    for index, name in enumerate(names):
        waves[name] = data[:, index].copy()
    return waves


def signoff_folder():
    """The run folder that signoff hands a post in SIGNOFF_DIR; exits when it is not set."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    return folder
