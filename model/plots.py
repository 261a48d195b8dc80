import argparse
import json
from pathlib import Path

import numpy as np

from model import eye


def load(path):
    record = json.loads(Path(path).read_text())
    for key in ("corner", "samples", "ui", "vddq", "bits", "pin", "phases", "rates", "noise_v", "jitter_s"):
        if key not in record:
            raise ValueError(f"{path} holds no {key}")
    return record


def write_eye(record, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    samples, vddq = record["samples"], record["vddq"]
    bits = np.array(record["bits"])
    pin = np.array(record["pin"])
    found = eye.pattern_eye(pin, bits, samples, vddq / 2)
    delay = eye.alignment(pin, bits, samples)

    # two bits a trace, centred on the bit
    start = delay - samples // 2
    phase = np.arange(2 * samples + 1) / samples - 0.5
    fig, ax = plt.subplots(figsize=(6, 3.8), dpi=100)
    for k in range(bits.size):
        index = (start + k * samples + np.arange(2 * samples + 1)) % pin.size
        ax.plot(phase, pin[index], color="tab:blue", lw=0.5, alpha=0.5)
    ax.axhline(vddq / 2, color="k", lw=0.8, ls="--", label=f"VREF {vddq / 2:.3f} V")
    ax.set_xlim(-0.5, 1.5)
    ax.set_xlabel("time (UI, 625 ps)")
    ax.set_ylabel("DRAM pin (V)")
    ax.set_title(f"write eye at the DRAM pin, model, PRBS7, {record['corner']}", fontsize=10)
    ax.text(0.02, 0.03, f"height {found.height * 1e3:.0f} mV, width {found.width:.2f} UI, "
            f"midpoint {found.offset * 1e3:+.0f} mV from VREF", transform=ax.transAxes, fontsize=8)
    ax.grid(True, lw=0.4)
    ax.legend(fontsize=8, loc="upper right")
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)

    # a few hundred translucent traces make a large true-colour file
    from PIL import Image

    Image.open(path).convert("RGB").quantize(colors=64).save(path, optimize=True)


def bathtub(record, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    phases = np.array(record["phases"])
    rates = np.maximum(np.array(record["rates"]), 1e-40)
    fig, ax = plt.subplots(figsize=(6, 3.8), dpi=100)
    ax.semilogy(phases, rates, color="tab:red")
    ax.axhline(1e-12, color="0.5", lw=0.8, ls="--", label="1e-12")
    ax.set_ylim(1e-40, 1)
    ax.set_xlabel("sampling phase from the pulse peak (UI)")
    ax.set_ylabel("bit error rate (estimate)")
    ax.set_title(f"write bathtub at the DRAM pin, model estimate, {record['corner']}", fontsize=10)
    ax.text(0.02, 0.03, f"Gaussian noise {record['noise_v'] * 1e3:g} mV rms, Gaussian jitter "
            f"{record['jitter_s'] * 1e12:g} ps rms, no crosstalk", transform=ax.transAxes, fontsize=8)
    ax.grid(True, lw=0.4, which="both")
    ax.legend(fontsize=8, loc="upper right")
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.plots")
    parser.add_argument("record", help="model_record.json written by the model bench at one corner")
    parser.add_argument("--eye", default="doc/plots/write_eye_ss_model.png")
    parser.add_argument("--bathtub", default="doc/plots/bathtub.png")
    args = parser.parse_args(argv)
    record = load(args.record)
    write_eye(record, args.eye)
    bathtub(record, args.bathtub)
    print(f"wrote {args.eye} and {args.bathtub} from {record['corner']}")


if __name__ == "__main__":
    main()
