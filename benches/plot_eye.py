#!/usr/bin/env python3
import argparse
import io
import sys
from pathlib import Path

import matplotlib
from PIL import Image

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
import measure, waves  # noqa: E402
from model.prbs import prbs7  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="write eye at the DRAM pin from a lane run folder")
    parser.add_argument("run", type=Path, help="folder of one lane run, holding write.txt")
    parser.add_argument("--vddq", type=float, required=True)
    parser.add_argument("--title", required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--bits", type=int, default=lane.PRBS_BITS)
    args = parser.parse_args(argv)

    data = waves.read_wrdata(args.run / "write.txt", ["dram_dq", "pad_dq", "i_vddq", "i_vdd", "i_vtt"])
    t, v = data["time"], data["dram_dq"]
    start = lane.prbs_start(t, v, args.vddq)
    bits = prbs7(args.bits)
    eye = measure.eye(t, v, lane.UI, start, bits, args.vddq / 2)

    # two UI per trace, centred on the best phase
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    centre = eye.phase * lane.UI
    for index in range(1, args.bits - 1):
        window = start + index * lane.UI + centre
        keep = (t >= window - lane.UI) & (t <= window + lane.UI)
        axes.plot((t[keep] - window) / lane.UI, v[keep] * 1e3, color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.axhline(args.vddq / 2 * 1e3, color="grey", linewidth=0.6)
    axes.set_xlabel("time from the eye centre (UI)")
    axes.set_ylabel("DRAM pin (mV)")
    axes.set_title(f"{args.title}\nabout VREF: height {eye.height * 1e3:.0f} mV, width {eye.width:.2f} UI, "
                   f"midpoint {eye.offset * 1e3:+.0f} mV", fontsize=9)
    axes.set_xlim(-1, 1)
    figure.tight_layout()
    # a palette image keeps the committed plot small
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    Image.open(buffer).convert("RGB").quantize(colors=32).save(args.out, optimize=True)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
