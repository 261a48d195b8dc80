#!/usr/bin/env python3
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "sky130hd"
NICKNAME = "ginzq"
VARIANT = "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
# the router's threads take a larger share of a loaded machine; 4 and 8 threads route the same
NUM_CORES = min(8, os.cpu_count() or 1)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CORNER_LINE = re.compile(rf"^(\S+) (\S+) (\S+) ({NUMBER})$")
ELAPSED = re.compile(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\.", re.M)


class FlowError(Exception):
    pass


def folders(work):
    tail = Path(PLATFORM) / NICKNAME / VARIANT
    return {name: work / name / tail for name in ("logs", "reports", "results")}


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def flow_environment(environ):
    """The caller's environment less its make's flags, with Yosys's temporary files in /tmp.

    The flow's own make must run serially: a job server or -j passed down from a calling make
    starts steps before the files that they read are written.
    """
    env = {name: value for name, value in environ.items()
           if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    env["TMPDIR"] = "/tmp"
    return env


def run_flow(work, cores):
    """The stock flow from synthesis to the finish step, in work; its wall time in seconds."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    work.mkdir(parents=True, exist_ok=True)
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / name, ignore_errors=True)
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}", "TMPDIR=/tmp"]
    env = flow_environment(os.environ)
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(command, cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT)
    elapsed = time.monotonic() - start
    if done.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {done.returncode}; see {work / 'flow.log'}")
    return elapsed


def route_violations(drc_report, route_log):
    """Violations left by detailed routing, from its DRC report, checked against its log."""
    count = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    totals = re.findall(r"Number of violations = (\d+)", route_log)
    if not totals:
        raise FlowError("the detailed routing log gives no count of violations")
    if int(totals[-1]) != count:
        raise FlowError(f"the DRC report lists {count} violations and the routing log {totals[-1]}")
    return count


def corner_slacks(text):
    """Worst slack of each corner and check, the least over the report's clocks."""
    worst = {}
    totals = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = CORNER_LINE.match(line.strip())
        if not match:
            raise FlowError(f"corner report line {number} unreadable: {line!r}")
        corner, check, group, value = match.groups()
        if corner not in CORNERS or check not in CHECKS:
            raise FlowError(f"corner report line {number} names {corner} {check}")
        value = float(value)
        if group == "tns":
            totals[corner, check] = value
        else:
            worst[corner, check] = min(value, worst.get((corner, check), value))
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in worst:
                raise FlowError(f"no {check} slack for the {corner} corner")
    return worst, totals


def derate_pct(sdc):
    """The smallest early or late derate in the final SDC, in percent."""
    early = []
    late = []
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        numbers = [word for word in words[1:] if re.fullmatch(NUMBER, word)]
        if len(numbers) != 1:
            raise FlowError(f"derate line unreadable: {line!r}")
        factor = float(numbers[0])
        if "-early" in words:
            early.append(1 - factor)
        elif "-late" in words:
            late.append(factor - 1)
        else:
            raise FlowError(f"derate line is neither early nor late: {line!r}")
    if not early or not late:
        raise FlowError("the final SDC lacks an early or a late derate")
    return round(100 * min(early + late), 4)


def step_times(logs):
    """Run time of each step from the flow's own logs, in seconds."""
    times = {}
    for log in sorted(logs.glob("*.log")):
        found = ELAPSED.findall(log.read_text(errors="replace"))
        if found:
            hours, minutes, seconds = found[-1]
            times[log.stem] = int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)
    return times


def metrics(report):
    """Area, cell counts and utilisation from the finish step's metrics."""
    data = json.loads(report)
    names = {
        "die_area_um2": "finish__design__die__area",
        "cell_area_um2": "finish__design__instance__area",
        "cells": "finish__design__instance__count",
        "tap_cells": "finish__design__instance__count__class:tap_cell",
        "flip_flops": "finish__design__instance__count__class:sequential_cell",
        "utilisation_pct": "finish__design__instance__utilization",
    }
    found = {}
    for name, key in names.items():
        if key not in data:
            raise FlowError(f"the finish metrics lack {key}")
        found[name] = float(data[key])
    found["utilisation_pct"] = round(100 * found["utilisation_pct"], 2)
    return found


def power(report):
    """Total power of each corner from the finish report, in watts."""
    found = {}
    corner = None
    for line in report.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "Corner:":
            corner = words[1]
        elif corner and words and words[0] == "Total":
            found[corner] = float(words[4])
            corner = None
    for corner in CORNERS:
        if corner not in found:
            raise FlowError(f"the finish report gives no power at the {corner} corner")
    return found


def figures(work):
    paths = folders(work)
    logs, reports, results = paths["logs"], paths["reports"], paths["results"]
    locked = {
        "route_violations": route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log")),
        "derate_pct": derate_pct(read(results / "6_final.sdc")),
    }
    worst, totals = corner_slacks(read(reports / "6_corners.rpt"))
    for corner in CORNERS:
        for check in CHECKS:
            locked[f"{check}_slack_{corner}_ns"] = worst[corner, check]
    informative = metrics(read(logs / "6_report.json"))
    for corner, watts in power(read(reports / "6_finish.rpt")).items():
        informative[f"power_{corner}_mw"] = round(1000 * watts, 2)
    for (corner, check), value in sorted(totals.items()):
        informative[f"{check}_tns_{corner}_ns"] = value
    for step, seconds in step_times(logs).items():
        informative[f"time_{step}_s"] = round(seconds, 1)
    return locked, informative


def main(argv=None):
    parser = argparse.ArgumentParser(description="stock OpenROAD flow on the byte's logic")
    parser.add_argument("--workdir", help="run folder (default $SIGNOFF_DIR or build/flow)")
    parser.add_argument("--cores", type=int, default=NUM_CORES)
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run")
    args = parser.parse_args(argv)
    work = Path(args.workdir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    try:
        wall = None if args.reports_only else run_flow(work, args.cores)
        locked, informative = figures(work)
    except (FlowError, OSError, ValueError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    for name, value in informative.items():
        print(f"{name} = {value}")
    if wall is not None:
        print(f"num_cores = {args.cores}")
        print(f"wall_time_s = {wall:.0f}")
    for name, value in locked.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
