"""Words, word clock pulse widths and strobe skew from the capture deck's waveforms."""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import crossings  # noqa: E402
from waves import read_wrdata, signoff_folder

UI = 625e-12
FIRSTS = (11.9e-9, 21.9e-9, 31.9e-9, 41.9e-9, 46.9e-9)
WORDS = (0x2D, 0xB4, 0x96, 0x3C, 0xA5)
CLOSING = (True, True, True, False, True)
RESET_CHECK = 8.9e-9
# word clock, outputs q0 to q3 and first bit of each des4
DES4 = (("ck4r", ("r0", "r1", "r2", "r3"), 0), ("ck4f", ("f0", "f1", "f2", "f3"), 1))
NAMES = ("dqs", "gate", "st", "stb", "ck4r", "r3", "r2", "r1", "r0", "ck4f", "f3", "f2", "f1", "f0",
         "op", "qa", "qb", "kd")
# level of each node while rst is held: the gate closed, the counter cleared, the close idle
# and both des4 dividers in reset (rst itself holds kb low, so the close is checked on kd)
RESET_LEVELS = {"gate": 0, "st": 0, "stb": 0, "op": 0, "qa": 0, "qb": 0, "kd": 1, "ck4r": 1, "ck4f": 1}


def burst_windows(firsts):
    """Spans from 2 UI before each burst's first strobe rise to 14 UI after it, overlaps merged."""
    windows = []
    for first in sorted(firsts):
        start, end = first - 2 * UI, first + 14 * UI
        if windows and start <= windows[-1][1]:
            windows[-1] = (windows[-1][0], max(windows[-1][1], end))
        else:
            windows.append((start, end))
    return windows


def burst_pulse_widths(t, v, level, windows):
    """Shortest low and high pulse of a word clock with both edges inside one burst window.

    Every window must hold a complete low pulse, and some window a complete
    high one; edges outside the windows (start-up, reset) are not counted.
    """
    edges = sorted([(time, "rise") for time in crossings(t, v, level, "rise")]
                   + [(time, "fall") for time in crossings(t, v, level, "fall")])
    low, high = [], []
    for start, end in windows:
        if end > t[-1]:
            raise ValueError(f"waveform ends before the burst window to {end:.4e} s")
        inside = [edge for edge in edges if start < edge[0] < end]
        lows = [second - first for (first, kind), (second, _) in zip(inside, inside[1:]) if kind == "fall"]
        highs = [second - first for (first, kind), (second, _) in zip(inside, inside[1:]) if kind == "rise"]
        if not lows:
            raise ValueError(f"no complete low pulse from {start:.4e} to {end:.4e} s")
        low += lows
        high += highs
    if not high:
        raise ValueError("no complete high pulse inside a burst window")
    return min(low), min(high)


def reset_faults(t, waves, level, at):
    """Nodes not at their reset level at time at, as a list of names."""
    faults = []
    for name, expected in RESET_LEVELS.items():
        if name not in waves:
            raise ValueError(f"no waveform of {name}")
        if int(np.interp(at, t, waves[name]) > level) != expected:
            faults.append(name)
    return faults


def word_errors(t, waves, clock, outputs, level, firsts, words, offset):
    """Bit errors of one des4 over the bursts.

    Each burst must give exactly one rise of the word clock from 6 to 14 UI
    after its first strobe rise; its word is read at that rise.
    The des4 holds bits offset, offset + 2, ... (outputs lists q0 to q3).
    A missing or extra word counts 4 errors.
    """
    rises = crossings(t, waves[clock], level, "rise")
    errors = 0
    for first, word in zip(firsts, words):
        if first + 14 * UI > t[-1]:
            raise ValueError(f"waveform ends before the word of the burst at {first:.4e} s")
        inside = rises[(rises > first + 6 * UI) & (rises < first + 14 * UI)]
        if inside.size != 1:
            errors += 4 * max(1, abs(inside.size - 1))
            continue
        for index, name in enumerate(outputs):
            bit = (word >> (offset + 2 * index)) & 1
            got = int(np.interp(inside[0], t, waves[name]) > level)
            errors += int(got != bit)
    return errors


def strobe_level(waves):
    """Half the strobe's high level, the crossing level of every strobe-side measurement."""
    level = float(np.median(waves["st"][waves["st"] > 0.5 * waves["st"].max()])) / 2
    if level < 0.5:
        raise ValueError(f"strobe swing of {2 * level:.3f} V is too small")
    return level


def strobe_skew(t, waves, level, firsts):
    """Largest difference between st and stb delays from the strobe input, in seconds.

    Rising: st after the input's rise k against stb after its fall k;
    falling: st after fall k against stb after rise k + 1; k over the burst.
    """
    def delay(source, direction, target, target_direction, after):
        edge = crossings(t, waves[source], level, direction)
        edge = edge[edge > after]
        if edge.size == 0:
            raise ValueError(f"no {direction} of {source} after {after:.4e} s")
        edge = edge[0]
        out = crossings(t, waves[target], level, target_direction)
        out = out[out > edge]
        if out.size == 0 or out[0] - edge > UI:
            raise ValueError(f"{target} does not follow {source} at {edge:.4e} s")
        return out[0] - edge

    worst = 0.0
    for first in firsts:
        start = first - UI / 2
        for k in range(4):
            rise = start + 2 * k * UI
            worst = max(worst, abs(delay("dqs", "rise", "st", "rise", rise)
                                   - delay("dqs", "fall", "stb", "rise", rise + UI)))
            if k < 3:
                worst = max(worst, abs(delay("dqs", "fall", "st", "fall", rise + UI)
                                       - delay("dqs", "rise", "stb", "fall", rise + 2 * UI)))
    return worst


def close_delay(t, waves, level, firsts):
    """Longest high time of stb at each close, in seconds.

    stb rises on the burst's fourth input fall and falls when the gate
    closes, so this is the time the gate stays open after that fall,
    as the input sees it.
    """
    closes = crossings(t, waves["stb"], level, "fall")
    worst = 0.0
    for _, opened in last_openings(t, waves, level, firsts):
        after = closes[closes > opened]
        if after.size == 0:
            raise ValueError(f"stb does not close after {opened:.4e} s")
        worst = max(worst, after[0] - opened)
    return worst


def last_openings(t, waves, level, firsts):
    """(fourth fall of the strobe input, stb rise it gives) for each burst."""
    falls = crossings(t, waves["dqs"], level, "fall")
    rises = crossings(t, waves["stb"], level, "rise")
    pairs = []
    for first in firsts:
        last = falls[(falls > first + 6.5 * UI) & (falls < first + 7.5 * UI)]
        if last.size != 1:
            raise ValueError(f"no single fourth fall of the strobe input after {first:.4e} s")
        opened = rises[(rises > last[0]) & (rises < last[0] + UI)]
        if opened.size == 0:
            raise ValueError(f"stb does not rise after {last[0]:.4e} s")
        pairs.append((last[0], opened[0]))
    return pairs


def read_from_reset(folder, name="capture.txt"):
    """Time, waveforms and strobe level of a run of the read capture stimulus, which must be in reset before its first preamble."""
    waves = read_wrdata(Path(folder) / name, NAMES)
    t = waves["time"]
    level = strobe_level(waves)
    faults = reset_faults(t, waves, level, RESET_CHECK)
    if faults:
        raise ValueError(f"not in reset before the first preamble: {', '.join(faults)}")
    return t, waves, level


def main(folder):
    t, waves, level = read_from_reset(folder)
    windows = burst_windows(FIRSTS)
    errors = 0
    lows, highs = [], []
    for clock, outputs, offset in DES4:
        low, high = burst_pulse_widths(t, waves[clock], level, windows)
        print(f"{clock}_low_ps = {low * 1e12:.1f}")
        print(f"{clock}_high_ps = {high * 1e12:.1f}")
        lows.append(low)
        highs.append(high)
        bad = word_errors(t, waves, clock, outputs, level, FIRSTS, WORDS, offset)
        print(f"{clock}_bit_errors = {bad}")
        errors += bad
    print(f"ck4_low_ps = {min(lows) * 1e12:.1f}")
    print(f"ck4_high_ps = {min(highs) * 1e12:.1f}")
    print(f"bits_compared = {8 * len(FIRSTS)}")
    print(f"errors = {errors}")
    closing = [first for first, closes in zip(FIRSTS, CLOSING) if closes]
    print(f"close_ps = {close_delay(t, waves, level, closing) * 1e12:.1f}")
    print(f"skew_ps = {strobe_skew(t, waves, level, FIRSTS) * 1e12:.1f}")


if __name__ == "__main__":
    main(signoff_folder())
