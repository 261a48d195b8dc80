#!/usr/bin/env python3
import argparse
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.plant import CORNER_NAMES, CORNERS_FILE, Plant, PlantError  # noqa: E402

CONFIG = "signoff/ginzq.toml"
GENERATOR = "benches/plant_corners.py (make plant)"


class PlantFileError(Exception):
    pass


def command(jobs, run):
    return ["signoff", "sim", CONFIG, "model", "--corner", ",".join(CORNER_NAMES.values()), "-j", str(jobs),
            "--out", str(run)]


def record_of(run, corner):
    """The model bench's characterisation at one corner of a run."""
    path = Path(run) / "spec" / "model" / corner / "model_record.json"
    try:
        record = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise PlantFileError(f"no model record at {corner} ({error})") from error
    params = record.get("params")
    if not isinstance(params, dict) or params.get("corner") != corner or record.get("corner") != corner:
        raise PlantFileError(f"the record in {path} is not the characterisation at {corner}")
    try:
        Plant(params)
    except PlantError as error:
        raise PlantFileError(f"the record at {corner} does not make a plant ({error})") from error
    if not record.get("commit"):
        raise PlantFileError(f"the record at {corner} names no commit")
    return record


def gather(run, jobs=None):
    """The plant file's contents from the records of one run at every locked corner."""
    records = {short: record_of(run, corner) for short, corner in CORNER_NAMES.items()}
    commits = {record["commit"] for record in records.values()}
    if len(commits) != 1:
        raise PlantFileError(f"the corners were characterised on different commits: {', '.join(sorted(commits))}")
    return {
        "generator": GENERATOR,
        "commit": commits.pop(),
        "command": " ".join(command(jobs or len(CORNER_NAMES), run)),
        "about": "plant parameters of the logic bench and the model's read, from the model bench's "
                 "characterisation of the schematic blocks at each locked corner; generated, do not edit",
        "corners": {short: record["params"] for short, record in records.items()},
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="plant parameters per corner from the model bench")
    parser.add_argument("--jobs", type=int, default=3, help="corners run at once (default 3)")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "plant", help="signoff sim's output folder")
    parser.add_argument("--out", type=Path, default=CORNERS_FILE)
    parser.add_argument("--gather", action="store_true", help="only gather the records of an earlier run")
    args = parser.parse_args(argv)

    if not args.gather:
        log = args.run.with_suffix(".log")
        log.parent.mkdir(parents=True, exist_ok=True)
        with open(log, "w") as out:
            code = subprocess.run(command(args.jobs, args.run), cwd=ROOT, stdout=out, stderr=subprocess.STDOUT).returncode
        if code:
            # the bench goes on to checks of its own after the characterisation, which a stale
            # file can fail, so the records decide
            print(f"plant: signoff sim exited {code}; see {log}", file=sys.stderr)
    try:
        contents = gather(args.run, args.jobs)
    except PlantFileError as error:
        print(f"plant: {error}", file=sys.stderr)
        return 1
    args.out.write_text(json.dumps(contents, indent=1, sort_keys=True) + "\n")
    print(f"wrote {args.out} from {args.run} on {contents['commit']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
