#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import table  # noqa: E402
import measure  # noqa: E402
from waves import read_wrdata  # noqa: E402

BENCH_OHM = 15e3
SHORT_OHM = 1.0
PIN_F = 0.25e-12
BOARD_F = 5e-12
SOURCE_OHM = 1e3
EDGE = 1e-9
BITS = table.BITS

EN_AT = 10e-9
STARTUP_WINDOW = 8e-6
STEP = 120e-9
PRE_WIDTH = 20e-9
CLK_AT = 80e-9
CLK_WIDTH = 20e-9
READ_AT = 115e-9
OFF_WAIT = 2e-6
OFF_SPAN = 100e-9


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDDQ")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + " ".join(missing))
    return {name: os.environ[name] for name in names}


def simulate(env, name, deck):
    work = Path(env["SIGNOFF_DIR"])
    path = work / f"zcal_{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=work, capture_output=True, text=True)
    (work / f"zcal_{name}.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"\berror\b", line, re.IGNORECASE) and "error(s)" not in line.lower()]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice failed in {path.name}: " + "; ".join(errors[:3]))
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^@@ (\w+) (\S+)", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError("not measured: " + " ".join(missing))
    return [values[name] for name in names]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def pulses(starts, width, vddq):
    points = [(0, 0)]
    for start in starts:
        points += [(start, 0), (start + EDGE, vddq), (start + width, vddq), (start + width + EDGE, 0)]
    return pwl(points)


def bits_of(count):
    return [(count >> bit) & 1 for bit in range(BITS - 1, -1, -1)]


def loop_deck(env, zq_load, count, t_start, stops, t_stop, t_off, control, t_step):
    vddq = float(env["SIGNOFF_VDDQ"])
    steps = [t_start + s * STEP for s in range(BITS)]
    lines = [
        "zcal calibration loop",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'spice' / 'zcal.spice'}",
        "vq vddq 0 {vddq}",
        "vqc vqc 0 {vddq}",
        "",
        f"ven_ref en_ref_s 0 {pwl([(0, 0), (EN_AT, 0), (EN_AT + EDGE, vddq)])}",
        f"ren_ref en_ref_s en_ref {SOURCE_OHM:g}",
        f"ven_cal en_cal_s 0 {pwl([(0, 0), (EN_AT, 0), (EN_AT + EDGE, vddq), (t_off, vddq), (t_off + EDGE, 0)])}",
        f"ren_cal en_cal_s en_cal {SOURCE_OHM:g}",
        f"vpre pre_s 0 {pulses(steps, PRE_WIDTH, vddq)}",
        f"rpre pre_s pre {SOURCE_OHM:g}",
        f"vclk clk_s 0 {pulses([s + CLK_AT for s in steps], CLK_WIDTH, vddq)}",
        f"rclk clk_s clk {SOURCE_OHM:g}",
    ]
    # count inputs, stepped by alter between decisions
    for side in ("pu", "pd"):
        for bit, level in zip(range(BITS - 1, -1, -1), bits_of(count)):
            lines.append(f"v{side}{bit} {side}_cnt{bit}_s 0 dc {level * vddq:g}")
            lines.append(f"r{side}{bit} {side}_cnt{bit}_s {side}_cnt{bit} {SOURCE_OHM:g}")

    pins = " ".join(f"{side}_cnt{bit}" for side in ("pu", "pd") for bit in range(BITS - 1, -1, -1))
    lines += [
        f"xloop vddq vqc 0 zq en_ref en_cal pre clk {pins} pu_node pd_node pu_out pd_out dbias zcal_loop",
        "",
        "cpin zq 0 {:g}".format(PIN_F),
        "vzq zq board 0",
        "cboard board 0 {:g}".format(BOARD_F),
    ]
    if zq_load is not None:
        lines.append(f"rzq board 0 {zq_load:g}")
    lines += [".control", "set num_threads=1"]
    lines += [f"stop when time = {t:.6g}" for t in stops]
    lines.append(f"tran {t_step:g} {t_stop:.6g}")
    lines += control
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def startup(env):
    """Settling of ZQ, and of the slowest mirror bias line, after the enables."""
    stop = EN_AT + STARTUP_WINDOW
    lines = ["zq", "pbias", "pcas", "nbias", "ncas"]
    probes = " ".join(["v(zq)"] + [f"v(xloop.{line})" for line in lines[1:]])
    control = [f"wrdata zcal_startup.txt {probes}"]
    deck = loop_deck(env, BENCH_OHM, 64, stop, [], stop, 2 * stop, control, 10e-9)
    simulate(env, "startup", deck)
    wave = read_wrdata(Path(env["SIGNOFF_DIR"]) / "zcal_startup.txt", lines)
    settle = {line: measure.settling_time(wave["time"], wave[line], EN_AT) for line in lines}
    return settle["zq"], max(settle[line] for line in lines[1:])


def search(env, zq_load, name, t_wait, meter_off=True):
    vddq = float(env["SIGNOFF_VDDQ"])
    t_start = EN_AT + t_wait
    reads = [t_start + s * STEP + READ_AT for s in range(BITS)]
    t_off = t_start + BITS * STEP
    t_stop = t_off + (OFF_WAIT + OFF_SPAN if meter_off else OFF_SPAN)
    # Each stop falls after a decision. A bit is dropped where the comparator
    # says the array is already strong enough, then the next bit is tried.
    control = []
    for s, bit in enumerate(range(BITS - 1, -1, -1)):
        if s:
            control.append("resume")
        for side in ("pu", "pd"):
            control += [
                f"let d{side} = v({side}_out)[length(v({side}_out)) - 1]",
                f'echo "@@ {side}_decision{s} $&d{side}"',
                f"if d{side} < {vddq / 2:g}",
                f"  alter v{side}{bit} dc = 0",
                "end",
            ]
            if bit:
                control.append(f"alter v{side}{bit - 1} dc = {vddq:g}")
    control += [
        "resume",
        f"meas tran zq_a avg i(vzq) from={t_start:.6g} to={t_off:.6g}",
        f"meas tran cal_off_a avg i(vqc) from={t_stop - OFF_SPAN:.6g} to={t_stop:.6g}",
        f"meas tran zq_v avg v(zq) from={t_start:.6g} to={t_off:.6g}",
        'echo "@@ zq_a $&zq_a"',
        'echo "@@ zq_v $&zq_v"',
        'echo "@@ cal_off_a $&cal_off_a"',
    ]
    deck = loop_deck(env, zq_load, 64, t_start, reads, t_stop, t_off, control, 10e-9)
    values = simulate(env, name, deck)
    counts = {}
    for side in ("pu", "pd"):
        levels = need(values, *[f"{side}_decision{s}" for s in range(BITS)])
        for level in levels:
            if not -0.05 * vddq <= level <= 1.05 * vddq or abs(level - vddq / 2) < 0.3 * vddq:
                raise BenchError(f"{name}: {side} comparator output {level} V is no logic level")
        counts[side] = table.count_from_decisions([level > vddq / 2 for level in levels])
    zq_a, zq_v, cal_off_a = need(values, "zq_a", "zq_v", "cal_off_a")
    return counts, zq_a, zq_v, cal_off_a


def microamps(current):
    return round(current * 1e6, 2) + 0.0


def flagged(*counts):
    return int(any(table.failed(count) for count in counts))


def driver_deck(env, codes):
    vddq = float(env["SIGNOFF_VDDQ"])
    lines = [
        "zcal driver impedance",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        "vq vddq 0 {vddq}",
        "vhi hi 0 {vddq}",
    ]
    for name, (side, code) in codes.items():
        bits = [(code >> bit) & 1 for bit in range(7, -1, -1)]
        data = "hi" if side == "pu" else "0"
        sel = " ".join("hi" if b else "0" for b in bits)
        gates = " ".join(f"{name}_pu{i}" for i in range(7, -1, -1))
        gates += " " + " ".join(f"{name}_pd{i}" for i in range(7, -1, -1))
        lines += [
            f"xpre_{name} vddq 0 {data} hi 0 {sel} {sel} {gates} predrv",
            f"xdrv_{name} vddq 0 {gates} pad_{name} drv",
            f"xesd_{name} vddq 0 pad_{name} core_{name} pad_esd",
            f"vpad_{name} pad_{name} 0 {vddq / 2:g}",
        ]
    lines += [".control", "set num_threads=1", "op"]
    for name in codes:
        lines.append(f"let i_{name} = i(vpad_{name})")
        lines.append(f'echo "@@ i_{name} $&i_{name}"')
    lines += ["let vq_v = v(vddq)", 'echo "@@ vddq_v $&vq_v"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def impedances(env, codes):
    values = simulate(env, "driver", driver_deck(env, codes))
    vddq = need(values, "vddq_v")[0]
    result = {}
    for name, (side, code) in codes.items():
        current = need(values, f"i_{name}")[0]
        # the pad source sinks the pull-up's current and sources the pull-down's
        flowing = current if side == "pu" else -current
        if flowing <= 0:
            raise BenchError(f"{name}: no current at the pad ({current} A)")
        result[name] = (vddq / 2) / flowing
    return result


def levels_deck(env, code_pu, code_pd):
    vddq = float(env["SIGNOFF_VDDQ"])
    sel_pu = " ".join("hi" if (code_pu >> bit) & 1 else "0" for bit in range(7, -1, -1))
    sel_pd = " ".join("hi" if (code_pd >> bit) & 1 else "0" for bit in range(7, -1, -1))
    lines = [
        "zcal driver levels into the dram termination",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'spice' / 'channel_8db.spice'}",
        "vq vddq 0 {vddq}",
        "vhi hi 0 {vddq}",
        f"vtt vtt 0 {vddq / 2:g}",
    ]
    for level, data in (("high", "hi"), ("low", "0")):
        gates = " ".join(f"{level}_pu{i}" for i in range(7, -1, -1))
        gates += " " + " ".join(f"{level}_pd{i}" for i in range(7, -1, -1))
        lines += [
            f"xpre_{level} vddq 0 {data} hi 0 {sel_pu} {sel_pd} {gates} predrv",
            f"xdrv_{level} vddq 0 {gates} pad_{level} drv",
            f"xesd_{level} vddq 0 pad_{level} core_{level} pad_esd",
            f"xch_{level} pad_{level} pin_{level} channel_8db",
            f"rodt_{level} pin_{level} vtt 60",
        ]
    lines += [".control", "set num_threads=1", "op"]
    for level in ("high", "low"):
        lines += [f"let v_{level} = v(pin_{level})", f'echo "@@ v_{level} $&v_{level}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def midpoint_mv(high_v, low_v, vddq):
    """Midpoint of the DC high and low levels less VTT = vddq/2, in mV."""
    high_v, low_v, vddq = float(high_v), float(low_v), float(vddq)
    if not all(math.isfinite(value) for value in (high_v, low_v, vddq)) or vddq <= 0:
        raise ValueError(f"levels {high_v}, {low_v} V at vddq {vddq} V are not numbers")
    vtt = vddq / 2
    if not 0 <= low_v < vtt < high_v <= vddq:
        raise ValueError(f"levels {high_v}, {low_v} V do not straddle vtt {vtt} V")
    return ((high_v + low_v) / 2 - vtt) * 1e3


def levels(env, code_pu, code_pd):
    values = simulate(env, "levels", levels_deck(env, code_pu, code_pd))
    high_v, low_v = need(values, "v_high", "v_low")
    return high_v, low_v, midpoint_mv(high_v, low_v, float(env["SIGNOFF_VDDQ"]))


def calibrate(env):
    """Start-up, then the search with the 15 kOhm on ZQ."""
    startup_s, bias_s = startup(env)
    # The search waits the measured start-up with a margin, never a fixed
    # time. The bias lines carry the gates of k mirror outputs and can settle
    # well after ZQ, so the slower of the two sets the wait.
    wait = 1.25 * max(startup_s, bias_s) + 100e-9
    counts, zq_a, zq_v, cal_off_a = search(env, BENCH_OHM, "search", wait)
    return startup_s, bias_s, wait, counts, zq_a, zq_v, cal_off_a


def main():
    env = environment()
    startup_s, bias_s, wait, counts, zq_a, zq_v, cal_off_a = calibrate(env)
    print(f"startup_ns = {startup_s * 1e9:.1f}")
    print(f"bias_settle_ns = {bias_s * 1e9:.1f}")
    print(f"ready_ns = {max(startup_s, bias_s) * 1e9:.1f}")
    count_pu, count_pd = counts["pu"], counts["pd"]
    print(f"zq_ua = {microamps(zq_a):.2f}")
    print(f"zq_mv = {zq_v * 1e3:.1f}")
    print(f"count_pu = {count_pu}")
    print(f"count_pd = {count_pd}")
    print(f"flag = {flagged(count_pu, count_pd)}")
    print(f"i_cal_off_ua = {abs(cal_off_a) * 1e6:.3f}")

    codes = {
        "pu34": ("pu", table.code(count_pu, 34)),
        "pd34": ("pd", table.code(count_pd, 34)),
        "pu48": ("pu", table.code(count_pu, 48)),
        "pd48": ("pd", table.code(count_pd, 48)),
    }
    for name, (side, code) in codes.items():
        print(f"code_{name} = {code}")
    print(f"code_odt_pu = {table.code(count_pu, table.ODT_SIDE_OHM)}")
    print(f"code_odt_pd = {table.code(count_pd, table.ODT_SIDE_OHM)}")

    z = impedances(env, codes)
    for name in codes:
        print(f"z{name}_ohm = {z[name]:.3f}")

    high_v, low_v, midpoint = levels(env, codes["pu34"][1], codes["pd34"][1])
    print(f"high_mv = {high_v * 1e3:.1f}")
    print(f"low_mv = {low_v * 1e3:.1f}")
    print(f"midpoint_mv = {midpoint:.2f}")

    # a failed pin must end flagged at every corner
    for case, load in (("short", SHORT_OHM), ("open", None)):
        counts, zq_a, _, _ = search(env, load, case, wait, meter_off=False)
        print(f"zq_{case}_ua = {microamps(zq_a):.2f}")
        print(f"count_pu_{case} = {counts['pu']}")
        print(f"count_pd_{case} = {counts['pd']}")
        print(f"flag_{case} = {flagged(counts['pu'], counts['pd'])}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, TypeError) as error:
        print(f"zcal: {error}", file=sys.stderr)
        sys.exit(1)
