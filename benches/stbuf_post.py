"""Strobe skew from the strobe buffer deck's waveforms."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from capture_post import FIRSTS, strobe_skew  # noqa: E402
from waves import read_wrdata  # noqa: E402

NAMES = ("dqs", "gate", "st", "stb")


def main(folder):
    waves = read_wrdata(Path(folder) / "stbuf.txt", NAMES)
    t = waves["time"]
    level = float(np.median(waves["st"][waves["st"] > 0.5 * waves["st"].max()])) / 2
    if level < 0.5:
        raise ValueError(f"strobe swing of {2 * level:.3f} V is too small")
    print(f"skew_ps = {strobe_skew(t, waves, level, FIRSTS) * 1e12:.1f}")


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    main(folder)
