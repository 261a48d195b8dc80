"""Strobe skew from the strobe buffer deck's waveforms."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from capture_post import FIRSTS, read_from_reset, strobe_skew  # noqa: E402
from waves import signoff_folder  # noqa: E402


def main(folder):
    t, waves, level = read_from_reset(folder, "stbuf.txt")
    print(f"skew_ps = {strobe_skew(t, waves, level, FIRSTS) * 1e12:.1f}")


if __name__ == "__main__":
    main(signoff_folder())
