"""Strobe skew from the strobe buffer deck's waveforms."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from capture_post import FIRSTS, strobe_level, strobe_skew  # noqa: E402
from waves import read_wrdata, signoff_folder  # noqa: E402

NAMES = ("dqs", "gate", "st", "stb")


def main(folder):
    waves = read_wrdata(Path(folder) / "stbuf.txt", NAMES)
    level = strobe_level(waves)
    print(f"skew_ps = {strobe_skew(waves['time'], waves, level, FIRSTS) * 1e12:.1f}")


if __name__ == "__main__":
    main(signoff_folder())
