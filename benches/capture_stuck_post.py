"""Words and stray strobe edges from a capture deck whose strobe input sticks between bursts."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from capture_post import (CLOSING, DES4, FIRSTS, UI, WORDS, last_openings,  # noqa: E402
                          read_from_reset, word_errors)
from measure import crossings  # noqa: E402
from waves import signoff_folder  # noqa: E402


def quiet_starts(t, waves, level, firsts):
    """For each closing burst, when st and when stb must have gone quiet.

    The input is released 625 ps (a UI) after the burst's fourth fall, so st
    may not move after that, and stb may not move later than a UI after the
    rise that the fourth fall gives it, the latest close that capture_close
    allows.
    """
    return [(last + UI, opened + UI) for last, opened in last_openings(t, waves, level, firsts)]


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
    t, waves, level = read_from_reset(folder)
    errors = sum(word_errors(t, waves, clock, outputs, level, FIRSTS, WORDS, offset)
                 for clock, outputs, offset in DES4)
    closing = [first for first, closes in zip(FIRSTS, CLOSING) if closes]
    spans = quiet_spans(quiet_starts(t, waves, level, closing), FIRSTS, CLOSING, t[-1])
    print(f"errors = {errors}")
    print(f"stray_edges = {stray_edges(t, waves, level, spans)}")


if __name__ == "__main__":
    main(signoff_folder())
