#!/usr/bin/env python3
import argparse
import json
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import table  # noqa: E402

BENCHES = ROOT / "benches"
BENCH = ROOT / "tests" / "logic"
TOPLEVEL = "ginzq_tb"
MODULE = "cases"
CASES = [
    "good_tt", "good_ss", "good_ff", "zq_open", "zq_short", "recal_fails_while_trained",
    "dqs_missing", "dq_stuck_0", "dq_stuck_1", "eye_cut_at_code_31",
    "timeout_zcal", "timeout_gate", "timeout_centre", "timeout_final", "reset_in_every_state",
    "recal_shifted_in_traffic", "recal_timeout_in_traffic", "zcal_startup_short", "zcal_settle_one_clock",
]
# four simulators side by side, each with about a quarter of the cases' 58 s on an idle machine
GROUPS = [
    ["reset_in_every_state", "good_tt", "zq_open", "zq_short", "timeout_zcal", "zcal_startup_short"],
    ["recal_shifted_in_traffic", "good_ff", "eye_cut_at_code_31", "dqs_missing", "timeout_gate"],
    ["recal_fails_while_trained", "recal_timeout_in_traffic", "dq_stuck_0", "timeout_centre"],
    ["good_ss", "zcal_settle_one_clock", "timeout_final", "dq_stuck_1"],
]
TRAIN_KEYS = ("count_pu", "count_pd", "flagged", "pu34", "pd34", "pu_odt", "pd_odt",
              "dqs_code", "gate_ui", "dq_code", "trace")


class BenchError(Exception):
    pass


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise BenchError("no SystemVerilog under rtl/")
    return files


def run_cocotb(workdir, toplevel, module, sources, testcases, parameters=None, env=None):
    """Build one toplevel in Icarus, run its cocotb cases and return what they wrote."""
    from cocotb_tools.runner import get_results, get_runner

    build = workdir / f"build_{toplevel}"
    results_path = workdir / f"{toplevel}_results.json"
    results_path.unlink(missing_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel=toplevel, build_dir=build, parameters=parameters or {},
                     timescale=("1ps", "1ps"), always=True, log_file=workdir / f"{toplevel}_build.log")
    except Exception as error:
        raise BenchError(f"Icarus build of {toplevel} failed ({error})") from error

    # the runner hands this interpreter's path to the simulator
    for folder in (str(ROOT), str(BENCHES), str(BENCH)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    xml = workdir / f"{toplevel}_results.xml"
    xml.unlink(missing_ok=True)
    log = workdir / f"{toplevel}_sim.log"
    try:
        runner.test(test_module=module, hdl_toplevel=toplevel, testcase=testcases, build_dir=build,
                    test_dir=workdir, extra_env={"LOGIC_RESULTS": str(results_path), **(env or {})},
                    results_xml=str(xml), log_file=log)
    except Exception as error:
        raise BenchError(f"cocotb run of {toplevel} failed ({error}); see {log}") from error
    if not xml.is_file() or not results_path.is_file():
        raise BenchError(f"the simulation of {toplevel} wrote no results; see {log}")
    tests, failed = get_results(xml)
    if tests != len(testcases):
        raise BenchError(f"{tests} cases of {toplevel} ran, not {len(testcases)}; see {log}")
    results = json.loads(results_path.read_text())
    results["errored_cases"] = failed
    return results


def merge(parts):
    """One record from the records of several simulations, each holding other cases."""
    merged = {"failures": [], "cases": {}, "reset_checks": 0, "reset_unknowns": 0, "errored_cases": 0}
    for part in parts:
        for name in ("failures", "cases", "reset_checks", "reset_unknowns", "errored_cases"):
            if name not in part:
                raise BenchError(f"a simulation's record has no {name}")
        shared = set(merged["cases"]) & set(part["cases"])
        if shared:
            raise BenchError(f"cases in two simulations: {', '.join(sorted(shared))}")
        merged["failures"] += part["failures"]
        merged["cases"].update(part["cases"])
        for name in ("reset_checks", "reset_unknowns", "errored_cases"):
            merged[name] += part[name]
        for name, value in part.items():
            merged.setdefault(name, value)
    return merged


def simulate(workdir, testcases, params=None):
    """The byte's cases, and with all of them the centring rule's own cases; their results."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    drive, odt = table.reset_codes()
    parameters = {"DRIVE_RESET": drive, "ODT_RESET": odt,
                  "COUNT_LOW": table.COUNT_LOW, "COUNT_HIGH": table.COUNT_HIGH}
    env = {"COCOTB_LOG_LEVEL": "WARNING"}
    if params is not None:
        params_path = workdir / "plant_params.json"
        params_path.write_text(json.dumps(params))
        env["LOGIC_PARAMS"] = str(params_path)
    byte_sources = sources() + [BENCH / "ginzq_tb.sv"]
    if testcases != CASES:
        results = run_cocotb(workdir, TOPLEVEL, MODULE, byte_sources, testcases, parameters, env)
    else:
        if sorted(sum(GROUPS, [])) != sorted(CASES):
            raise BenchError("the simulation groups do not hold every case exactly once")
        folders = [workdir / f"group{index}" for index in range(len(GROUPS))]
        for folder in folders:
            folder.mkdir(exist_ok=True)
        with ProcessPoolExecutor(max_workers=len(GROUPS) + 1) as pool:
            runs = [pool.submit(run_cocotb, folder, TOPLEVEL, MODULE, byte_sources, group, parameters, env)
                    for folder, group in zip(folders, GROUPS)]
            centre = pool.submit(run_cocotb, workdir, "centre_tb", "centre_cases",
                                 [ROOT / "rtl" / "dqs_centre.sv", BENCH / "centre_tb.sv"], ["centre_choice"])
            results = merge([run.result() for run in runs])
            centre = centre.result()
        results["failures"] += centre["failures"]
        results["errored_cases"] += centre["errored_cases"]
    (workdir / "logic_results.json").write_text(json.dumps(results, indent=1))
    return results


def centre_of(passes):
    """Centre of the longest passing run that touches neither code 0 nor code 31.

    Of two such runs of one length the lower is taken. None when no run qualifies.
    """
    passes = [bool(p) for p in passes]
    if len(passes) != 32:
        raise ValueError(f"a sweep has 32 codes, not {len(passes)}")
    best = None
    code = 0
    while code < 32:
        if passes[code]:
            start = code
            while code < 32 and passes[code]:
                code += 1
            interior = start > 0 and code < 32
            if interior and (best is None or code - start > best[1] - best[0]):
                best = (start, code)
        code += 1
    if best is None:
        return None
    return best[0] + (best[1] - best[0] - 1) // 2


def figures(results):
    """The bench's three figures from the cases' results."""
    failures = len(results["failures"])
    # a case that stopped on an exception has checks that never ran
    failures += results["errored_cases"]
    cases = results["cases"]
    flagged = all(cases.get(name, {}).get("flagged_and_held") == 1 for name in ("zq_open", "zq_short"))
    return {"failures": failures, "cal_fault_flagged": int(flagged),
            "reset_unknowns": results["reset_unknowns"]}


def train(params, workdir):
    """Training sequence in Icarus around Plant(params); the codes and the trace."""
    results = simulate(workdir, ["train"], params=dict(params))
    if results["errored_cases"] or results["failures"]:
        raise BenchError("training failed: " + "; ".join(results["failures"] or ["the case stopped on an exception"]))
    outcome = results.get("train")
    if not outcome or any(key not in outcome for key in TRAIN_KEYS):
        raise BenchError("the training case returned no codes")
    if len(outcome["trace"]) != 32:
        raise BenchError("the trace does not hold 32 codes")
    return {key: outcome[key] for key in TRAIN_KEYS}


TRAFFIC_KEYS = ("state", "trained", "centre_flag", "cut_run", "dqs_code", "gate_ui", "passes", "traffic_bits",
                "traffic_errors", "word_mismatches")


def train_traffic(params, workdir):
    """Training and traffic in Icarus around Plant(params), their outcome and the checks that failed."""
    results = simulate(workdir, ["train_traffic"], params=dict(params))
    if results["errored_cases"]:
        raise BenchError("the training and traffic case stopped on an exception")
    outcome = results.get("train_traffic")
    if not outcome or any(key not in outcome for key in TRAFFIC_KEYS):
        raise BenchError("the training and traffic case returned no outcome")
    if len(outcome["passes"]) != 32:
        raise BenchError("the trace does not hold 32 codes")
    return {**{key: outcome[key] for key in TRAFFIC_KEYS}, "failures": results["failures"]}


def print_trace(results):
    for corner in ("tt", "ss", "ff"):
        outcome = results["cases"].get(f"good_{corner}", {}).get("outcome")
        if not outcome:
            print(f"trace {corner}: none")
            continue
        marks = "".join("P" if passed else "." for passed in outcome["passes"])
        print(f"trace {corner}: dqs_code {outcome['dqs_code']} gate_ui {outcome['gate_ui']} "
              f"counts {outcome['count_pu']}/{outcome['count_pd']} passing {marks}")
        print(f"trace {corner} errors: " + " ".join(str(e) for e in outcome["trace"]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic bench: cocotb on Icarus around the model")
    parser.add_argument("--workdir", help="folder for the build and results (default $SIGNOFF_DIR or build/logic)")
    args = parser.parse_args(argv)
    workdir = args.workdir or os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "logic")
    try:
        results = simulate(workdir, CASES)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for failure in results["failures"]:
        print(f"failed: {failure}")
    print_trace(results)
    for name, value in figures(results).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
