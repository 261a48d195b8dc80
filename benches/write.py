#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane, measure, model_bench  # noqa: E402
from model.prbs import prbs7  # noqa: E402


def codes_at_corner(env):
    """34 ohm codes of the model's calibration search on the corner's arrays, as the logic trains them."""
    zcal = model_bench.calibrate(env)
    _, codes = model_bench.train_codes({"count_pu": zcal["pu"], "count_pd": zcal["pd"]})
    return codes


def run(env, started):
    vddq, vdd = float(env["SIGNOFF_VDDQ"]), float(env["SIGNOFF_VDD"])
    prbs = prbs7(lane.STREAM_BITS)
    sent = prbs[:lane.PRBS_BITS]

    codes = codes_at_corner(env)
    for name in ("pu34", "pd34"):
        print(f"{name} = {codes[name]}")

    text, stop, names = lane.write_deck(env, codes, prbs)
    writing = lane.Simulation(env, "write", text, stop, names)
    started.append(writing)
    data = writing.finish()
    written = lane.write_results(data, sent, vddq, vdd)
    eye = written["eye"]

    # the temperature and supply that the deck ran at, against what the corner asks for
    temper = float(np.median(data["temper"]))
    supply = float(np.median(data["vddq"]))
    if abs(temper - float(env["SIGNOFF_TEMP"])) > 0.01 or abs(supply - vddq) > 1e-3:
        raise lane.BenchError(f"the deck ran at {temper:g} C and {supply:g} V, "
                              f"not {env['SIGNOFF_TEMP']} C and {vddq:g} V")

    pad = data["pad_dq"]
    high, low = measure.shortest_pulses(data["time"], pad, vddq / 2, written["pad0"], written["pad0"] + len(sent) * lane.UI)
    print(f"sim_temp_c = {temper:.2f}")
    print(f"sim_vddq_v = {supply:.4f}")
    print(f"write_errors = {written['errors']}")
    print(f"write_bits = {written['bits']}")
    print(f"write_eye_height_mv = {eye.height * 1e3:.1f}")
    print(f"write_eye_width_ui = {eye.width:.3f}")
    print(f"write_eye_offset_mv = {eye.offset * 1e3:.1f}")
    print(f"pad_high_min_ps = {high * 1e12:.1f}")
    print(f"pad_low_min_ps = {low * 1e12:.1f}")
    print(f"write_energy_pj = {written['energy'] * 1e12:.2f}")
    print(f"write_cpu_s_per_ns = {writing.cpu_per_ns():.2f}")


def main():
    return lane.run_bench(
        "write", run, lambda: dict(model_bench.environment(), SIGNOFF_TEMP=os.environ.get("SIGNOFF_TEMP", "")))


if __name__ == "__main__":
    sys.exit(main())
