#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = (("tt_025C_1v80", "tab:blue", 0.5), ("ss_125C_1v71", "tab:red", 0.62), ("ff_n40C_1v89", "tab:green", 0.77))


def short(commit):
    return commit[:12] + ("+dirty" if commit.endswith("+dirty") else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the model's read errors by DQS code from the model bench's records")
    parser.add_argument("run", type=Path, help="output folder of signoff sim's model bench (spec/model/CORNER)")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    records = {}
    for corner, _, _ in CORNERS:
        path = args.run / "spec" / "model" / corner / "model_record.json"
        try:
            records[corner] = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            print(f"no model record at {corner} ({error})", file=sys.stderr)
            return 1
        errors = records[corner].get("read_errors")
        if not isinstance(errors, list) or len(errors) != 32 or "logic_dqs_code" not in records[corner]:
            print(f"the record at {corner} holds no read scan and logic code", file=sys.stderr)
            return 1
    commits = {record["commit"] for record in records.values()}
    if len(commits) != 1:
        print(f"the records come from different commits: {', '.join(sorted(commits))}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(5.4, 3.4), dpi=100)
    for corner, colour, mark in CORNERS:
        record = records[corner]
        # zero is drawn below one on the log axis, each corner at its own height
        errors = [max(count, mark) for count in record["read_errors"]]
        axes.semilogy(range(32), errors, "-", color=colour, lw=1,
                      label=f"{corner}: window {record['read_window_ui']:.2f} UI, logic code {record['logic_dqs_code']}")
        passing = [code for code, count in enumerate(record["read_errors"]) if count == 0]
        axes.semilogy(passing, [mark] * len(passing), "o", color=colour, ms=3)
        axes.axvline(record["logic_dqs_code"], color=colour, ls="--", lw=0.8)
    axes.set_xlabel("DQS code")
    axes.set_ylabel("errors in 128 bits (0 drawn below 1)")
    axes.set_xlim(-0.5, 31.5)
    axes.set_title(f"model read errors by DQS code, schematic characterisation\n"
                   f"model bench records in {args.run}, commit {short(commits.pop())}", fontsize=8)
    axes.legend(fontsize=6.5, loc="upper right")
    axes.grid(True, which="both", lw=0.3)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
