"""Share of a lone short pulse's width that dly keeps, from the dly_pulse deck's waveforms."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dqs_delay_post import cost, deck_timing, slot_edges  # noqa: E402
from measure import crossings  # noqa: E402
from waves import read_wrdata, signoff_folder  # noqa: E402

DECK = ROOT / "benches" / "dly_pulse.sp"
NAMES = ("short_in", "short_out", "short_low_in", "short_low_out")
TIMING = ("slot", "tfirst", "lead", "short")
# one slot each, in this order
CODES = (12, 31)


def kept_width(t, v_in, v_out, level, start, stop):
    """Widths of a lone high pulse at a line's input and output, and the output's share in percent.

    The output pulse must start and end inside [start, stop). A pulse that the line swallows
    leaves no output crossing and keeps 0 %; an output that rises and never falls again is a fault.
    """
    rise_in, fall_in = slot_edges(t, v_in, level, start, stop, 1)
    width_in = fall_in[0] - rise_in[0]
    if width_in <= 0:
        raise ValueError("the input pulse falls before it rises")
    rises = crossings(t, v_out, level, "rise")
    rises = rises[(rises > rise_in[0]) & (rises < stop)]
    falls = crossings(t, v_out, level, "fall")
    falls = falls[(falls > rise_in[0]) & (falls < stop)]
    if rises.size == 0 and falls.size == 0:
        return width_in, 0.0, 0.0
    if rises.size != 1 or falls.size != 1 or falls[0] <= rises[0]:
        raise ValueError(f"the output has {rises.size} rises and {falls.size} falls after the pulse, "
                         "not one whole pulse")
    width_out = falls[0] - rises[0]
    return width_in, width_out, 100.0 * width_out / width_in


def figures(waves, timing, vdd):
    """Widths in and out and the kept share of each pulse, and the worst share, by name."""
    t = waves["time"]
    slot, tfirst = timing["slot"], timing["tfirst"]
    if t[-1] < tfirst + len(CODES) * slot:
        raise ValueError(f"the waveforms end at {t[-1] * 1e9:.3f} ns, before the last slot does")

    # a low pulse is measured as its complement
    result = {}
    kept = []
    for prefix, v_in, v_out in (("short", waves["short_in"], waves["short_out"]),
                                ("short_low", vdd - waves["short_low_in"], vdd - waves["short_low_out"])):
        for index, code in enumerate(CODES):
            start = tfirst + index * slot
            width_in, width_out, share = kept_width(t, v_in, v_out, vdd / 2, start, start + slot)
            result[f"{prefix}_in_code{code}_ps"] = width_in * 1e12
            result[f"{prefix}_out_code{code}_ps"] = width_out * 1e12
            result[f"{prefix}_kept_code{code}_pct"] = share
            kept.append(share)
    result["short_pulse_kept_pct"] = min(kept)
    return result


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = read_wrdata(Path(folder) / "dly_pulse.txt", NAMES)
    result = figures(waves, deck_timing(DECK, TIMING), vdd)
    result.update(cost(Path(folder) / "run.log", waves["time"]))
    for name, value in result.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main(signoff_folder())
