#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.plant import CORNERS_FILE  # noqa: E402

CORNERS = (("tt", "tab:blue", 0.5), ("ss", "tab:red", 0.62), ("ff", "tab:green", 0.77))


def plant_commit():
    commit = json.loads(CORNERS_FILE.read_text())["commit"]
    return commit[:12] + ("+dirty" if commit.endswith("+dirty") else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description="read errors per DQS code from the logic bench's results")
    parser.add_argument("results", type=Path, help="logic_results.json written by benches/logic.py")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    cases = json.loads(args.results.read_text())["cases"]
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, colour, mark in CORNERS:
        outcome = cases.get(f"good_{corner}", {}).get("outcome")
        if not outcome or len(outcome["trace"]) != 32:
            print(f"no training trace for {corner} in {args.results}", file=sys.stderr)
            return 1
        # a code with no errors still fails without enough bits, so passing codes are marked apart
        errors = [max(e, mark) for e in outcome["trace"]]
        axes.semilogy(range(32), errors, "-", color=colour, lw=1,
                      label=f"{corner}: code {outcome['dqs_code']}, gate {outcome['gate_ui']} UI")
        passing = [code for code in range(32) if outcome["passes"][code]]
        axes.semilogy(passing, [mark] * len(passing), "o", color=colour, ms=3)
        axes.axvline(outcome["dqs_code"], color=colour, ls="--", lw=0.8)
    axes.set_xlabel("DQS code")
    axes.set_ylabel("read errors over 8 bits (0 drawn below 1)")
    axes.set_xlim(-0.5, 31.5)
    axes.set_title(f"DQS centring, plant parameters of tests/cases on {plant_commit()}", fontsize=9)
    axes.legend(fontsize=7, loc="center right")
    axes.grid(True, which="both", lw=0.3)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
