"""Words and stray strobe edges from a capture deck whose strobe input sticks between bursts."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from capture_post import (CLOSING, FIRSTS, NAMES, RESET_CHECK, UI, WORDS, reset_faults,  # noqa: E402
                          strobe_level, word_errors)
from measure import crossings  # noqa: E402
from waves import read_wrdata  # noqa: E402


def quiet_starts(t, waves, level, firsts):
    """For each closing burst, when st and when stb must have gone quiet.

    The input is released 625 ps (a UI) after the burst's fourth fall, so st
    may not move after that, and stb may not move later than a UI after the
    rise that the fourth fall gives it, the latest close that capture_close
    allows.
    """
    falls = crossings(t, waves["dqs"], level, "fall")
    rises = crossings(t, waves["stb"], level, "rise")
    starts = []
    for first in firsts:
        last = falls[(falls > first + 6.5 * UI) & (falls < first + 7.5 * UI)]
        if last.size != 1:
            raise ValueError(f"no single fourth fall of the strobe input after {first:.4e} s")
        opened = rises[(rises > last[0]) & (rises < last[0] + UI)]
        if opened.size == 0:
            raise ValueError(f"stb does not rise after {last[0]:.4e} s")
        starts.append((last[0] + UI, opened[0] + UI))
    return starts


def quiet_spans(starts, firsts, closing, stop):
    """(st start, stb start, end) for each closing burst, ending 2 UI before the next burst's first rise or at stop."""
    spans = []
    closing_firsts = [first for first, closes_here in zip(firsts, closing) if closes_here]
    for (st_start, stb_start), first in zip(starts, closing_firsts):
        later = [other for other in firsts if other > first]
        end = later[0] - 2 * UI if later else stop
        spans.append((st_start, stb_start, end))
    return spans


def stray_edges(t, waves, level, spans):
    """Edges of st and stb inside their quiet spans, all counted together."""
    st = crossings(t, waves["st"], level, "either")
    stb = crossings(t, waves["stb"], level, "either")
    count = 0
    for st_start, stb_start, end in spans:
        count += int(np.count_nonzero((st > st_start) & (st < end)))
        count += int(np.count_nonzero((stb > stb_start) & (stb < end)))
    return count


def main(folder):
    waves = read_wrdata(Path(folder) / "capture.txt", NAMES)
    t = waves["time"]
    level = strobe_level(waves)
    faults = reset_faults(t, waves, level, RESET_CHECK)
    if faults:
        raise ValueError(f"not in reset before the first preamble: {', '.join(faults)}")
    errors = 0
    for clock, outputs, offset in (("ck4r", ("r0", "r1", "r2", "r3"), 0),
                                   ("ck4f", ("f0", "f1", "f2", "f3"), 1)):
        errors += word_errors(t, waves, clock, outputs, level, FIRSTS, WORDS, offset)
    closing = [first for first, closes in zip(FIRSTS, CLOSING) if closes]
    spans = quiet_spans(quiet_starts(t, waves, level, closing), FIRSTS, CLOSING, t[-1])
    print(f"errors = {errors}")
    print(f"stray_edges = {stray_edges(t, waves, level, spans)}")


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    main(folder)
