#!/usr/bin/env python3
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
import measure  # noqa: E402
import reset_state  # noqa: E402
import sources  # noqa: E402
from model import calibration, channel, driver, eye, line, link, table  # noqa: E402
from model.plant import CORNER_NAMES, RX_OFFSET_MV, TIMING_KEYS, Plant, PlantError, corner_parameters  # noqa: E402
from model.prbs import prbs7  # noqa: E402

UI = link.UI
SAMPLES = link.SAMPLES
SOURCE_OHM = 100.0
LOGIC_EDGE = 50e-12
CLOCK_EDGE = 50e-12
BENCH_OHM = 15e3
ZQ_F = 5.25e-12

# the read side's fixed DQ delay code, the reset value of its register field
DQ_CODE = 12
DQS_CODES = 32
BURST = 8
READ_BURSTS = 16

# pad sweep, wide enough for the clamps to show
SWEEP_MARGIN = 0.3
SWEEP_STEP = 0.02
AC_HZ = 400e6

# edge run into the line's own impedance; each edge has 4 ns, so a slow group's tail is seen whole
EDGE_LOAD_OHM = 50.0
EDGE_AT = (1.0e-9, 5.0e-9)
EDGE_STOP = 9.0e-9
EDGE_SPAN = 3.9e-9
EDGE_MAX_STEP = 5e-12

# stated noise and jitter of the statistical eye, at the DRAM pin
NOISE_V = 10e-3
JITTER_S = 10e-12
TARGET_BER = 1e-12

# read timing run as between two bursts of the lane: the pins driven as after a postamble, one
# undriven UI, a 2 UI preamble, the burst from BURST_AT at the dram pin, and the pins held after
# it; bit 0 follows two UI of the opposite level and bit 1 differs from it. The run at DQS code 0
# carries the burst as written, the one at code 31 its inverse, so bit 0 is seen in both senses.
BURST_AT = 4e-9
PREAMBLE_BITS = 2
UNDRIVEN_BITS = 1
# the open line end returns a fifth of each step from the DRAM's 34 Ohm, so the record
# runs six round trips past the run before it repeats
RECORD_EXTRA_BITS = 160
BURST_BITS = [1, 0, 1, 1, 0, 0, 1, 1, 1, 0]
STROBE_BITS = [1, 0] * 4
PAD_SOURCE_OHM = channel.Z_LINE
TIMING_STEP = 10e-12
TIMING_MAX_STEP = 25e-12
# the line's sampled waves become PWL sources, and every point left in is a breakpoint
LINE_TOLERANCE = 0.2e-3
CLOCK_RISE = {800e6: 1.0e-9, 400e6: 1.625e-9, 200e6: 2.875e-9}
DATA_CHANGE = 5.375e-9
WORD = 8 * UI
GATE_FIRST_WORD = [1, 1, 0, 0, 1, 1, 1, 1]
GATE_BIT = 4
GATE_ALLOWANCE = 1.2e-9
GATE_HOLD = 0.3e-9
LEAD = 2.5e-9
# the read timing runs load the gate word through the serialiser first, since with its clocks
# held every ser2 output comes from a latch, which the operating point may leave at either level
GATE_LOAD = 6e-9
# The gate word's first ones are bits 6 and 7 of word 0, which reach the gate input about 8.8 ns
# in, inside the preamble at the strobe buffer, and ones follow, so the clocks stop a word later.
READ_GATE_WORDS = ([0, 0, 0, 0, 0, 0, 1, 1], [1] * 8)
GATE_CLOCK_STOP = DATA_CHANGE + WORD

# rst from the logic, held from the start and released before the first preamble, where the
# strobe gate, its counter and des4 must be in reset over RESET_CHECK
RESET_RELEASE = 3e-9
RESET_CHECK = 1e-9
RESET_MARGIN = UI / 4
RESET_NODES = {"gate": ("v(xdqs.gate)", 0), "op": ("v(xdqs.xst.op)", 0), "en": ("v(xdqs.xst.en)", 0),
               "qa": ("v(xdqs.xst.qa)", 0), "qb": ("v(xdqs.xst.qb)", 0), "st": ("v(st)", 0), "stb": ("v(stb)", 0),
               "ck4r": ("v(ck4r)", 1), "ck4f": ("v(ck4f)", 1), "dr_a": ("v(xrx.xdr.a)", 0),
               "dr_b": ("v(xrx.xdr.b)", 0), "df_a": ("v(xrx.xdf.a)", 0), "df_b": ("v(xrx.xdf.b)", 0)}
PATH_ALLOWANCE = 2e-9

PULSE_BITS = 64

# pad_esd's 200 Ohm into its own 5 fF and an estimated 10 fF of receiver input
CORE_TAU = 200.0 * 15e-15


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDDQ", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + " ".join(missing))
    return {name: os.environ[name] for name in names}


def start(env, name, text):
    work = Path(env["SIGNOFF_DIR"])
    (work / f"model_{name}.sp").write_text(text)
    log = open(work / f"model_{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", f"model_{name}.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)


def finish(env, name, process):
    code = process.wait()
    path = Path(env["SIGNOFF_DIR"]) / f"model_{name}.log"
    log = path.read_text(errors="replace")
    errors = [text for text in log.splitlines()
              if re.search(r"\berror\b|timestep too small|aborted|convergence failed", text, re.IGNORECASE)
              and "error(s)" not in text.lower()]
    if code != 0 or errors:
        raise BenchError(f"ngspice failed in model_{name}.sp: " + "; ".join(errors[:3] or [f"exit {code}"]))
    return log


def simulate(env, name, text):
    return finish(env, name, start(env, name, text))


def table_of(env, name, columns):
    path = Path(env["SIGNOFF_DIR"]) / f"model_{name}.txt"
    if not path.exists():
        raise BenchError(f"model_{name}.sp wrote no model_{name}.txt")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != columns or not np.isfinite(data).all():
        raise BenchError(f"model_{name}.txt holds {data.shape[1]} columns, not {columns}, or a bad value")
    return data


def echoed(log, names):
    values = {}
    for text in log.splitlines():
        match = re.match(r"^@@ (\w+) (\S+)", text.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError("not measured: " + " ".join(missing))
    return values


def header(env, title):
    return [title, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
            ".options klu"]


def control(*lines):
    return [".control", "set num_threads=1", *lines, ".endc", ".end", ""]


def bits_of(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


# calibration: arrays against the reference, count by count

def calibration_deck(env, name, pairs):
    """DC operating points of both arrays, one for each (pull-up count, pull-down count) pair."""
    vddq = float(env["SIGNOFF_VDDQ"])
    lines = header(env, "model: zcal arrays, dc node voltage against count")
    lines += [f".include {ROOT / 'spice' / 'zcal.spice'}", "vq vddq 0 {vddq}"]
    for node, level in (("en_ref", vddq), ("en_cal", vddq), ("pre", 0), ("clk", 0)):
        lines.append(sources.source(node, node, f"dc {level:g}", SOURCE_OHM))
    for side in ("pu", "pd"):
        for bit in range(table.BITS - 1, -1, -1):
            lines.append(sources.source(f"{side}_cnt{bit}", f"{side}_cnt{bit}", "dc 0", SOURCE_OHM))
    pins = " ".join(f"{side}_cnt{bit}" for side in ("pu", "pd") for bit in range(table.BITS - 1, -1, -1))
    lines += [f"xloop vddq vddq 0 zq en_ref en_cal pre clk {pins} pu_node pd_node pu_out pd_out dbias zcal_loop",
              f"rzq zq 0 {BENCH_OHM:g}", f"czq zq 0 {ZQ_F:g}"]
    steps = []
    for k, pair in enumerate(pairs):
        for side, count in zip(("pu", "pd"), pair):
            for bit, level in zip(range(table.BITS - 1, -1, -1), bits_of(count, table.BITS)):
                steps.append(f"alter v{side}_cnt{bit} dc = {level * vddq:g}")
        steps += ["op", f'echo "@@ pu{k} $&v(pu_node)"', f'echo "@@ pd{k} $&v(pd_node)"',
                  f'echo "@@ ref{k} $&v(xloop.half)"', f'echo "@@ zq{k} $&v(zq)"']
    log = simulate(env, name, "\n".join(lines + control(*steps)))
    values = echoed(log, [f"{kind}{k}" for kind in ("pu", "pd", "ref", "zq") for k in range(len(pairs))])
    return [{kind: values[f"{kind}{k}"] for kind in ("pu", "pd", "ref", "zq")} for k in range(len(pairs))]


COARSE_COUNTS = list(range(0, table.COUNT_MAX, 16)) + [table.COUNT_MAX]
FINE_REACH = (-2, 4)


def calibrate(env):
    """Balancing count of each array: a coarse pass over the range, then the counts around each crossing."""
    coarse = calibration_deck(env, "zcal_coarse", [(count, count) for count in COARSE_COUNTS])
    fine_counts = {}
    for side in ("pu", "pd"):
        balance = calibration.balance_count(COARSE_COUNTS, [point[side] for point in coarse],
                                            [point["ref"] for point in coarse], side)
        base = int(balance)
        fine_counts[side] = [min(max(base + step, 0), table.COUNT_MAX) for step in range(*FINE_REACH)]
    fine = calibration_deck(env, "zcal_fine", list(zip(fine_counts["pu"], fine_counts["pd"])))
    found = {"zq_v": float(np.mean([point["zq"] for point in coarse + fine]))}
    for side in ("pu", "pd"):
        points = {count: point for count, point in zip(COARSE_COUNTS, coarse)}
        points.update({count: point for count, point in zip(fine_counts[side], fine)})
        order = sorted(points)
        found[side] = calibration.balance_count(order, [points[c][side] for c in order],
                                                [points[c]["ref"] for c in order], side)
    return found


def train_codes(params):
    """Counts and codes of the model's own binary search, for the characterisation decks."""
    counts = {side: calibration.binary_search(
        lambda count, side=side: calibration.decision(count, params[f"count_{side}"])) for side in ("pu", "pd")}
    return counts, {
        "pu34": table.code(counts["pu"], table.DRIVE_OHM),
        "pd34": table.code(counts["pd"], table.DRIVE_OHM),
        "pu_odt": table.code(counts["pu"], table.ODT_SIDE_OHM),
        "pd_odt": table.code(counts["pd"], table.ODT_SIDE_OHM),
    }


# driver: dc curves of each group, and the pad's capacitance

def gates(side, code):
    """Pull-up gates (active low) and pull-down gates of drv for one side's code, MSB first."""
    bits = bits_of(code, driver.GROUPS)
    up = " ".join("0" if (side == "pu" and bit) else "vddq" for bit in bits)
    down = " ".join("vddq" if (side == "pd" and bit) else "0" for bit in bits)
    return f"{up} {down}"


def driver_deck(env, codes):
    vddq = float(env["SIGNOFF_VDDQ"])
    instances = {}
    for side in ("pu", "pd"):
        for group in range(driver.GROUPS):
            instances[f"{side}{group}"] = gates(side, 1 << group)
    instances["off"] = gates("pu", 0)
    instances["pu34"] = gates("pu", codes["pu34"])
    instances["pd34"] = gates("pd", codes["pd34"])
    lines = header(env, "model: drv groups, dc current against pad voltage")
    lines += ["vq vddq 0 {vddq}", "vsweep sweep 0 dc 0 ac 1"]
    for name, gate in instances.items():
        lines += [f"xdrv_{name} vddq 0 {gate} pad_{name} drv", f"vm_{name} sweep pad_{name} 0"]
    lines += ["xesd vddq 0 pad_esd core_esd pad_esd", "vm_esd sweep pad_esd 0"]
    names = list(instances) + ["esd"]
    probes = " ".join(f"i(vm_{name})" for name in names)
    steps = [
        f"dc vsweep {-SWEEP_MARGIN:g} {vddq + SWEEP_MARGIN:g} {SWEEP_STEP:g}",
        "set wr_singlescale",
        f"wrdata model_drv.txt {probes}",
        f"alter vsweep dc = {vddq / 2:g}",
        f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
    ]
    for name in ("pu34", "pd34", "esd", "off"):
        steps += [f"let c_{name} = imag(i(vm_{name})) / (2 * pi * {AC_HZ:g})", f'echo "@@ c_{name} $&c_{name}"']
    return "\n".join(lines + control(*steps)), names


def characterise_driver(env, codes):
    text, names = driver_deck(env, codes)
    log = simulate(env, "drv", text)
    data = table_of(env, "drv", len(names) + 1)
    v = data[:, 0]
    # the ammeters read current into each pad, the driver's current out of it is the reverse
    out = {name: -data[:, k + 1] for k, name in enumerate(names)}
    groups = driver.Groups(
        voltage=v,
        pull_up=np.array([out[f"pu{g}"] - out["off"] for g in range(driver.GROUPS)]),
        pull_down=np.array([out[f"pd{g}"] - out["off"] for g in range(driver.GROUPS)]),
        idle=out["off"] + out["esd"],
        wiring_ohm=table.WIRING_OHM,
    )
    caps = echoed(log, ["c_pu34", "c_pd34", "c_esd"])
    c_pad = 0.5 * (caps["c_pu34"] + caps["c_pd34"]) + caps["c_esd"]
    if not 0.1e-12 < c_pad < 5e-12:
        raise BenchError(f"pad capacitance of {c_pad * 1e12:.3f} pF is not believable")
    full = {"pu": out["pu34"] - out["off"], "pd": out["pd34"] - out["off"]}
    return groups, c_pad, full


# edges: predrv and drv at the 34 Ohm codes into the line's impedance

def edge_deck(env, codes):
    vddq = float(env["SIGNOFF_VDDQ"])
    points = sources.transitions([vddq, 0.0], list(EDGE_AT), LOGIC_EDGE, 0.0)
    sel = " ".join(("vddq" if b else "0") for b in bits_of(codes["pu34"], 8))
    sel += " " + " ".join(("vddq" if b else "0") for b in bits_of(codes["pd34"], 8))
    gate_nodes = " ".join(f"pu_gb{g}" for g in range(7, -1, -1)) + " " + " ".join(f"pd_g{g}" for g in range(7, -1, -1))
    lines = header(env, "model: predrv and drv edges into the line's impedance")
    lines += [
        "vq vddq 0 {vddq}",
        "vtt vtt 0 {vddq/2}",
        sources.source("data", "data", sources.pwl(points), SOURCE_OHM),
        f"xpre vddq 0 data vddq 0 {sel} {gate_nodes} predrv",
        f"xdrv vddq 0 {gate_nodes} pad drv",
        "xesd vddq 0 pad core pad_esd",
        f"rline pad vtt {EDGE_LOAD_OHM:g}",
    ]
    steps = [f"tran 1p {EDGE_STOP:g} 0 {EDGE_MAX_STEP:g}", "set wr_singlescale", "wrdata model_edge.txt v(data) v(pad)",
             "rusage trantime tranpoints"]
    return "\n".join(lines + control(*steps))


def characterise_edges(env, process):
    """20-80 % time and 50 % delay of each pad edge, and the record for the model's edge responses."""
    finish(env, "edge", process)
    data = table_of(env, "edge", 3)
    t, data_in, pad = data[:, 0], data[:, 1], data[:, 2]
    vddq = float(env["SIGNOFF_VDDQ"])
    found, starts = {}, {}
    for rising, at in ((True, EDGE_AT[0]), (False, EDGE_AT[1])):
        before = pad[(t > at - 0.6e-9) & (t < at - 0.1e-9)].mean()
        after_end = EDGE_AT[1] if rising else EDGE_STOP
        after = pad[(t > after_end - 0.4e-9) & (t < after_end - 0.05e-9)].mean()
        low, high = (before, after) if rising else (after, before)
        window = (t > at - 0.1e-9) & (t < after_end)
        times = driver.edge_times(t[window], pad[window], low, high, rising)
        name = "rise" if rising else "fall"
        starts[name] = measure.next_crossing(t, data_in, vddq / 2, name, at - 0.2e-9)
        found[name] = (times[2] - times[0], times[1] - starts[name])
    return found, (t, pad, starts)


# read timing: pads driven from the line's open-circuit voltage, both end codes of the strobe

def pad_sources(fit, termination, c_pad, vddq, t_end):
    """Open-circuit voltages at the SoC end of the line for the DQ burst and the DQS pair.

    Returns the DRAM pin waveforms too, on the model's record, which is long
    enough that the burst has died away before it repeats. An undriven pin
    is a source at VDDQ/2, which leaves the pair with no difference and DQ
    at VREF, as the termination does. The run's operating point is taken
    with the pins driven, as after a postamble. dqb is the DQ burst inverted.
    """
    bits_total = int(np.ceil(t_end / UI)) + RECORD_EXTRA_BITS
    t, dt = link.record(np.zeros(bits_total), SAMPLES)
    first = int(round(BURST_AT / UI))
    driven = np.ones(bits_total, dtype=int)
    driven[first - PREAMBLE_BITS - UNDRIVEN_BITS:first - PREAMBLE_BITS] = 0
    dq = np.full(bits_total, 1 - BURST_BITS[0])
    dq[first:first + len(BURST_BITS)] = BURST_BITS
    dq[first + len(BURST_BITS):] = BURST_BITS[-1]
    strobe = np.zeros(bits_total, dtype=int)
    strobe[first:first + len(STROBE_BITS)] = STROBE_BITS
    terms = link.link(fit, link.frequencies(t.size, dt), c_pad, link.DRAM_DRIVE_OHM)
    enable = link.linear_ramp_source(driven, t, UI, 0.0, 1.0)
    found = {}
    for name, bits in (("dq", dq), ("dqb", 1 - dq), ("dqs", strobe), ("dqsb", 1 - strobe)):
        source = vddq / 2 + enable * (link.linear_ramp_source(bits, t, UI, 0.0, vddq) - vddq / 2)
        opened = np.fft.irfft(np.fft.rfft(source) * terms.norton * terms.z_line, t.size)
        pad = link.solve_pad(terms, termination, source, 1 / link.DRAM_ODT_OHM)
        found[name] = (opened, link.far_voltage(terms, pad, source))
    return t, found


def common_lines(env, title, codes, code):
    """Supplies, VREF, the reference for dbias, and the read side's static controls."""
    vddq = float(env["SIGNOFF_VDDQ"])
    lines = header(env, title)
    for part in ("ser8", "term_pad", "dq_rx_path", "dqs_path"):
        lines.append(f".include {ROOT / 'spice' / (part + '.spice')}")
    lines += [
        "vvddq vddq 0 {vddq}", "vvdd vdd 0 {vdd}",
        # the board's decoupled divider as the source it is over a burst, which the 10 us
        # transient fallback of the fast cold corner cannot leave short of VDDQ/2
        "vvref_board vref_board 0 {vddq/2}", "rvref vref_board vref 50",
        "xcvref vref 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1",
    ]
    # the arrays are idle outside calibration, so the reference alone biases the delay lines
    lines += ["xref vddq 0 zq en_ref en_cal pbias pcas nbias ncas dbias zq_ref",
              f"rzq zq 0 {BENCH_OHM:g}", f"czq zq 0 {ZQ_F:g}"]

    def level(node, value):
        lines.append(sources.source(node, node, f"dc {value:g}", SOURCE_OHM))

    for node, value in (("en_ref", vddq), ("en_cal", 0), ("odt", vddq), ("en_rx", vddq)):
        level(node, value)
    vdd = float(env["SIGNOFF_VDD"])
    reset = sources.transitions([0.0], [RESET_RELEASE], LOGIC_EDGE, vdd)
    lines.append(sources.source("rst", "rst", sources.pwl(reset), SOURCE_OHM))
    for prefix, value, width in (("pu_sel", codes["pu_odt"], 8), ("pd_sel", codes["pd_odt"], 8),
                                 ("code", code, 5), ("dq_code", DQ_CODE, 5)):
        for bit, on in zip(range(width - 1, -1, -1), bits_of(value, width)):
            level(f"{prefix}{bit}", on * vddq)
    return lines, level


SELECTS = " ".join(f"pu_sel{bit}" for bit in range(7, -1, -1)) + " " + " ".join(f"pd_sel{bit}" for bit in range(7, -1, -1))
STROBE_CODES = " ".join(f"code{bit}" for bit in range(4, -1, -1))
GATE_WORD = " ".join(f"g{bit}" for bit in range(7, -1, -1))


def timing_deck(env, codes, code, t, opened, shift, t_stop, dq_name):
    """Pads through the line's impedance from its open-circuit voltage, shifted earlier by `shift`.

    The DQ pad takes the wave opened[dq_name], so either sense of the burst.
    """
    vddq = float(env["SIGNOFF_VDDQ"])
    vdd = float(env["SIGNOFF_VDD"])
    lines, level = common_lines(env, f"model: read timing at dqs code {code}", codes, code)

    # gate word clocked in, then the clocks stop low
    first, then = READ_GATE_WORDS
    for bit in range(8):
        points = sources.transitions([vdd * then[bit]], [DATA_CHANGE], LOGIC_EDGE, vdd * first[bit])
        lines.append(sources.source(f"g{bit}", f"g{bit}", sources.pwl(points), SOURCE_OHM))
    for frequency, rise in CLOCK_RISE.items():
        name = f"ck{int(frequency / 1e6)}"
        lines.append(sources.source(name, name, sources.pwl(gate_load_clock(frequency, rise, vdd)), SOURCE_OHM))

    # pads held at their first value while the word loads
    keep = (t >= shift) & (t <= t_stop + shift)
    for name, wave in (("dq", opened[dq_name]), ("dqs", opened["dqs"]), ("dqsb", opened["dqsb"])):
        points = list(zip(t[keep] - shift + GATE_LOAD, wave[keep]))
        points = [(0.0, points[0][1])] + points[1:]
        points = sources.thinned(points, LINE_TOLERANCE)
        lines.append(sources.source(f"line_{name}", f"pad_{name}", sources.pwl(points), PAD_SOURCE_OHM))
    dq_codes = " ".join(f"dq_code{bit}" for bit in range(4, -1, -1))
    lines.append(f"xdqs vdd vddq 0 odt {SELECTS} en_rx dbias {STROBE_CODES} {GATE_WORD} ck200 ck400 ck800 st stb pad_dqs pad_dqsb rst dqs_path")
    lines += [
        f"xterm vddq 0 odt {SELECTS} pad_dq core_dq term_pad",
        f"xrx vdd vddq 0 core_dq vref dbias en_rx {dq_codes} st stb rst qr3 qr2 qr1 qr0 ck4r qf3 qf2 qf1 qf0 ck4f dq_rx_path",
    ]
    probes = "v(st) v(xdqs.gate) v(xrx.dqd)"
    steps = [f"tran {TIMING_STEP:g} {t_stop + GATE_LOAD:g} 0 {TIMING_MAX_STEP:g}", "set wr_singlescale",
             f"wrdata model_timing{code}.txt {probes}",
             f"wrdata model_probe{code}.txt {PROBES}",
             f"wrdata model_reset{code}.txt {' '.join(node for node, _ in RESET_NODES.values())}",
             "rusage trantime tranpoints"]
    return "\n".join(lines + control(*steps))


# each stage of both read paths, for the first edge's and bit 0's lateness stage by stage
PROBES = "v(pad_dq) v(core_dq) v(xrx.rxd) v(pad_dqs) v(pad_dqsb) v(xdqs.core) v(xdqs.coreb) v(xdqs.rxo) v(xdqs.dqsd)"


def gate_load_clock(frequency, rise, vdd):
    """The clock's edges until every rank of the serialiser holds the second word's ones, then held low."""
    points = sources.clock_points(frequency, rise, GATE_CLOCK_STOP, CLOCK_EDGE, 0, vdd)
    if points[-1][1] != 0 or points[-1][0] > GATE_CLOCK_STOP + GATE_HOLD:
        raise BenchError(f"the {frequency / 1e6:g} MHz clock does not end low after the gate word")
    return points


def reset_window(lead):
    """Deck times before the first preamble reaches the pads, where the read path must be in reset."""
    stop = GATE_LOAD + lead - PREAMBLE_BITS * UI - RESET_MARGIN
    start = stop - RESET_CHECK
    if start < RESET_RELEASE:
        raise BenchError(f"the reset check starts at {start * 1e9:.3f} ns, before rst is released")
    return start, stop


def check_reset(env, code, vdd):
    """Raises unless the read timing run at `code` held the read path in reset before its preamble."""
    data = table_of(env, f"reset{code}", len(RESET_NODES) + 1)
    t = data[:, 0]
    signals = {name: data[:, index + 1] for index, name in enumerate(RESET_NODES)}
    expected = {name: level for name, (_, level) in RESET_NODES.items()}
    start, stop = reset_window(LEAD)
    try:
        reset_state.check_reset(t, signals, expected, start, stop, vdd, f"model_timing{code}.sp")
    except ValueError as error:
        raise BenchError(str(error)) from None


def after_load(data):
    """Rows of a read timing run from the end of the gate word's load, on the run's own time."""
    kept = data[data[:, 0] >= GATE_LOAD].copy()
    if kept.shape[0] < 2:
        raise BenchError("the read timing run ends before the gate word has loaded")
    kept[:, 0] -= GATE_LOAD
    return kept


def gate_deck(env, codes):
    """The gate word through the strobe path's own ser8 to its gate input, the line idle."""
    vddq, vdd = float(env["SIGNOFF_VDDQ"]), float(env["SIGNOFF_VDD"])
    lines, level = common_lines(env, "model: gate word to the strobe buffer", codes, 0)
    for name in ("dqs", "dqsb"):
        lines.append(sources.source(f"line_{name}", f"pad_{name}", f"dc {vddq / 2:g}", PAD_SOURCE_OHM))
    lines.append(f"xdqs vdd vddq 0 odt {SELECTS} en_rx dbias {STROBE_CODES} {GATE_WORD} ck200 ck400 ck800 st stb pad_dqs pad_dqsb rst dqs_path")
    # The first word is set up from the start and taken at the first 200 MHz edge, as if
    # it had changed a word before DATA_CHANGE, so its bits count from there.
    first = GATE_FIRST_WORD
    for bit in range(8):
        points = sources.transitions([vdd], [DATA_CHANGE], LOGIC_EDGE, vdd * first[bit])
        lines.append(sources.source(f"g{bit}", f"g{bit}", sources.pwl(points), SOURCE_OHM))
    t_stop = DATA_CHANGE + GATE_BIT * UI + GATE_ALLOWANCE
    for frequency, rise in CLOCK_RISE.items():
        name = f"ck{int(frequency / 1e6)}"
        lines.append(sources.source(name, name, sources.pwl(sources.clock_points(frequency, rise, t_stop, CLOCK_EDGE, 0, vdd)), SOURCE_OHM))
    steps = [f"tran {TIMING_STEP:g} {t_stop:g} 0 {TIMING_MAX_STEP:g}", "set wr_singlescale", "wrdata model_gate.txt v(xdqs.gate)",
             "rusage trantime tranpoints"]
    return "\n".join(lines + control(*steps))


def last_delays(t_in, t_out, count):
    """Delays from each of the last `count` input edges to the output edge of the same order from the end.

    Before the preamble the pins are undriven and the receivers may toggle,
    and at long delay codes the first strobe pulse can be lost, while the
    burst's last edges always come through, so edges pair from the end.
    """
    t_in, t_out = np.asarray(t_in, dtype=float), np.asarray(t_out, dtype=float)
    if t_in.size < count:
        raise BenchError(f"{t_in.size} edges in where {count} were sent")
    t_out = t_out[t_out > t_in[-count]]
    if t_out.size < count:
        raise BenchError(f"only {t_out.size} of the last {count} edges come out")
    delays = t_out[-count:] - t_in[-count:]
    if np.any(delays <= 0) or np.ptp(delays) > UI:
        raise BenchError("the edges out do not pair with the edges in")
    return delays


def first_excess(delays):
    """Delay of the first edge less the mean of the others, which must stay within half a UI."""
    excess = float(delays[0] - np.mean(delays[1:]))
    if abs(excess) > UI / 2:
        raise BenchError(f"the first edge is {excess * 1e12:.0f} ps off the others")
    return excess


def first_bit(delays):
    """Start and end of bit 0 against the mean of the steady edges after it, and that mean.

    Edge 0 starts bit 0 and edge 1 ends it, so bit 1 must differ from bit 0.
    The steady edges must hold rises and falls alike, and neither end may be
    half a UI off them.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 4 or not np.isfinite(delays).all():
        raise BenchError(f"bit 0 needs its two edges and two steady ones, not {delays!r}")
    steady = float(np.mean(delays[2:]))
    opens, closes = float(delays[0] - steady), float(delays[1] - steady)
    if max(abs(opens), abs(closes)) > UI / 2:
        raise BenchError(f"bit 0 runs from {opens * 1e12:.0f} ps to {closes * 1e12:.0f} ps off the steady edges")
    return opens, closes, steady


def first_window(*senses):
    """Bit 0's window over both senses: the latest start and the earliest end."""
    if len(senses) < 2 or any(len(sense) != 2 for sense in senses):
        raise BenchError(f"bit 0's window needs (start, end) of both senses, not {senses!r}")
    return max(sense[0] for sense in senses), min(sense[1] for sense in senses)


def start_read_timing(env, codes, fit, termination, c_pad):
    """Starts the run at DQS code 0 and writes the one at code 31. The model can go on meanwhile."""
    vddq = float(env["SIGNOFF_VDDQ"])
    # the deck starts shortly before the burst reaches the pad, and ends half a bit after the eye
    shift = BURST_AT + fit.delay - LEAD
    t_stop = LEAD + (len(BURST_BITS) + 2) * UI + PATH_ALLOWANCE
    t, found = pad_sources(fit, termination, c_pad, vddq, shift + t_stop)
    opened = {name: wave[0] for name, wave in found.items()}
    decks = {code: timing_deck(env, codes, code, t, opened, shift, t_stop, name)
             for code, name in ((0, "dq"), (DQS_CODES - 1, "dqb"))}
    run0 = start(env, "timing0", decks[0])
    return {"codes": codes, "run0": run0, "processes": [run0], "decks": decks, "t": t, "found": found, "shift": shift}


def read_timing(env, started):
    vddq, vdd = float(env["SIGNOFF_VDDQ"]), float(env["SIGNOFF_VDD"])
    t, found, shift = started["t"], started["found"], started["shift"]
    pins = {name: found[name][1] for name in ("dq", "dqb")}
    pin_dqs = found["dqs"][1] - found["dqsb"][1]
    # The two timing runs hold about 2.3 GB each, and the lane and the model bench of every
    # corner may characterise at once, so the run at code 31 waits for the one at code 0.
    results = {}
    last = DQS_CODES - 1
    finish(env, "timing0", started["run0"])
    results[0] = after_load(table_of(env, "timing0", 4))
    run31 = start(env, f"timing{last}", started["decks"][last])
    gate_run = start(env, "gate", gate_deck(env, started["codes"]))
    started["processes"] += [run31, gate_run]
    finish(env, f"timing{last}", run31)
    results[last] = after_load(table_of(env, f"timing{last}", 4))
    for code, data in results.items():
        check_reset(env, code, vdd)
        # open from a UI after the first rise at the pads, which reaches the buffer a ns or more later
        if data[data[:, 0] >= LEAD + UI, 2].min() < vdd / 2:
            raise BenchError(f"the strobe gate is not held open in the run at DQS code {code}")
    probes = {code: after_load(table_of(env, f"probe{code}", len(PROBES.split()) + 1)) for code in results}

    after = BURST_AT - UI
    strobe_in = measure.crossings(t, pin_dqs, 0.0, "rise")
    burst = (after, BURST_AT + len(BURST_BITS) * UI)
    strobe_in = strobe_in[(strobe_in > burst[0]) & (strobe_in < burst[1])]
    edges_in = {}
    for name, pin in pins.items():
        crossed = measure.crossings(t, pin, vddq / 2, "either")
        edges_in[name] = crossed[(crossed > burst[0]) & (crossed < burst[1])]
    if strobe_in.size != len(STROBE_BITS) // 2 or min(edges.size for edges in edges_in.values()) < 4:
        raise BenchError("the model's DRAM pins do not carry the burst")
    timing = {}
    tt, st, dqd = results[0][:, 0] + shift, results[0][:, 1], results[0][:, 3]
    strobe0 = last_delays(strobe_in, measure.crossings(tt, st, vdd / 2, "rise"), strobe_in.size)
    timing["strobe_code0_ps"] = 1e12 * float(np.mean(strobe0[1:]))
    timing["strobe_first_ps"] = 1e12 * first_excess(strobe0)

    # bit 0 as a 1 after 0s at code 0, as a 0 after 1s at code 31
    senses = {}
    for code, name, sense in ((0, "dq", "rise"), (DQS_CODES - 1, "dqb", "fall")):
        out = measure.crossings(results[code][:, 0] + shift, results[code][:, 3], vdd / 2, "either")
        senses[sense] = first_bit(last_delays(edges_in[name], out, edges_in[name].size))
    timing["dq_ps"] = 1e12 * senses["rise"][2]
    for sense, (opens, closes, steady) in senses.items():
        timing[f"dq_first_{sense}_ps"] = 1e12 * opens
        timing[f"dq_first_end_{sense}_ps"] = 1e12 * closes
        timing[f"dq_steady_{sense}_ps"] = 1e12 * steady
    opens, closes = first_window(senses["rise"][:2], senses["fall"][:2])
    timing["dq_first_ps"] = 1e12 * opens
    timing["dq_first_end_ps"] = 1e12 * closes
    sampled = measure.eye(tt, dqd, UI, edges_in["dq"][0] + timing["dq_ps"] * 1e-12, BURST_BITS, vref_of(vddq), settle=1)
    timing["read_eye_ui"] = sampled.width
    tt, st = results[DQS_CODES - 1][:, 0] + shift, results[DQS_CODES - 1][:, 1]
    rises = measure.crossings(tt, st, vdd / 2, "rise")
    strobe31 = float(np.mean(last_delays(strobe_in, rises, strobe_in.size - 1)))
    timing["strobe_code31_ps"] = 1e12 * strobe31
    timing["strobe_edges_lost_31"] = int(strobe_in.size - np.count_nonzero(rises > strobe_in[0] + strobe31 - UI / 2))

    timing["stages"] = stage_lateness(probes, results, pins, pin_dqs, t, shift, vddq, vdd)

    finish(env, "gate", gate_run)
    data = table_of(env, "gate", 2)
    # the ser8 holds no word before its first clock edges, so only the last rise is the word's
    timing["gate_ps"] = 1e12 * (gate_edge(data[:, 0], data[:, 1], vdd) - (DATA_CHANGE - WORD + GATE_BIT * UI))
    return timing


def source_edges(levels, at):
    """Times of the DRAM's ideal edges, one UI a level from `at`, where a level differs from the one before."""
    levels = np.asarray(levels)
    return at + UI * np.flatnonzero(levels[1:] != levels[:-1]) + UI


def stage_edges(t, wave, level, edges_in, count):
    """Delays from the DRAM's last `count` edges to the same edges at one stage, in either sense."""
    return last_delays(edges_in, measure.crossings(t, wave, level, "either"), count)


def strobe_excess(delays):
    """The first rise's delay less the mean of the later rises, from delays of rises and falls alike."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 4 or delays.size % 2 or not np.isfinite(delays).all():
        raise BenchError(f"the strobe's lateness needs pairs of edges, not {delays!r}")
    return first_excess(delays[::2])


def pin_edges(t, wave, level, edges_in):
    """The DRAM pin's crossings for its own source edges, one each, within half a UI of them."""
    crossed = measure.crossings(t, wave, level, "either")
    crossed = crossed[(crossed > edges_in[0] - UI / 2) & (crossed < edges_in[-1] + UI / 2)]
    if crossed.size != edges_in.size:
        raise BenchError(f"the DRAM pin crosses {crossed.size} times for {edges_in.size} edges")
    return crossed


def stage_lateness(probes, results, pins, pin_dqs, t, shift, vddq, vdd):
    """Lateness of the first strobe rise and of bit 0's ends at each stage, from the DRAM's ideal edges.

    pin is the DRAM pin, pad the pad, core the receiver input behind
    pad_esd, rx the receiver output, dly the delay line's output and st the
    strobe buffer's output. Each figure is in ps against the stage's steady
    edges, so the step from one stage to the next is what that stage adds.
    """
    names = PROBES.split()
    columns = {name: k + 1 for k, name in enumerate(names)}
    found = {}
    strobe_in = source_edges([0] * PREAMBLE_BITS + STROBE_BITS, BURST_AT - PREAMBLE_BITS * UI)
    at_pin = pin_edges(t, pin_dqs, 0.0, strobe_in)
    found["strobe_first_pin_ps"] = 1e12 * strobe_excess(at_pin - strobe_in)
    data = probes[0]
    tt = data[:, 0] + shift
    waves = {
        "pad": (tt, data[:, columns["v(pad_dqs)"]] - data[:, columns["v(pad_dqsb)"]], 0.0),
        "core": (tt, data[:, columns["v(xdqs.core)"]] - data[:, columns["v(xdqs.coreb)"]], 0.0),
        "rx": (tt, data[:, columns["v(xdqs.rxo)"]], vddq / 2),
        "dly": (tt, data[:, columns["v(xdqs.dqsd)"]], vdd / 2),
    }
    for stage, (times, wave, level) in waves.items():
        delays = stage_edges(times, wave, level, at_pin, at_pin.size) + at_pin - strobe_in
        found[f"strobe_first_{stage}_ps"] = 1e12 * strobe_excess(delays)
    rises = measure.crossings(results[0][:, 0] + shift, results[0][:, 1], vdd / 2, "rise")
    delays = last_delays(at_pin[::2], rises, at_pin.size // 2) + at_pin[::2] - strobe_in[::2]
    found["strobe_first_st_ps"] = 1e12 * first_excess(delays)

    for code, name, sense in ((0, "dq", "rise"), (DQS_CODES - 1, "dqb", "fall")):
        levels = [1 - BURST_BITS[0]] * 2 + BURST_BITS
        if name == "dqb":
            levels = [1 - level for level in levels]
        edges_in = source_edges(levels, BURST_AT - 2 * UI)
        at_pin = pin_edges(t, pins[name], vddq / 2, edges_in)
        opens, closes, _ = first_bit(at_pin - edges_in)
        found[f"dq_first_{sense}_pin_ps"] = 1e12 * opens
        found[f"dq_first_end_{sense}_pin_ps"] = 1e12 * closes
        data = probes[code]
        tt = data[:, 0] + shift
        waves = {
            "pad": (tt, data[:, columns["v(pad_dq)"]], vddq / 2),
            "core": (tt, data[:, columns["v(core_dq)"]], vddq / 2),
            "rx": (tt, data[:, columns["v(xrx.rxd)"]], vddq / 2),
            "dly": (tt, results[code][:, 3], vdd / 2),
        }
        for stage, (times, wave, level) in waves.items():
            delays = stage_edges(times, wave, level, at_pin, at_pin.size) + at_pin - edges_in
            opens, closes, _ = first_bit(delays)
            found[f"dq_first_{sense}_{stage}_ps"] = 1e12 * opens
            found[f"dq_first_end_{sense}_{stage}_ps"] = 1e12 * closes
    return found


def gate_edge(t, gate, vdd):
    """The gate word's own rise at the gate input.

    The ser8 holds no word before its first clock edges, so only the last
    rise is the word's, and only if the input is still high at the end: a run
    that stops short would leave the first word's early ones as its last rise.
    """
    rises = measure.crossings(t, gate, vdd / 2, "rise")
    if rises.size == 0:
        raise BenchError("the gate input never rises")
    if gate[-1] < vdd / 2 or rises[-1] > t[-1] - GATE_HOLD:
        raise BenchError("the gate run ends before the gate bit has settled high")
    return float(rises[-1])


def vref_of(vddq):
    return vddq / 2


# the model

def write_eye(fit, drv, c_pad, vddq):
    bits = prbs7(127)
    waves_ = link.write(fit, drv, bits, c_pad, vddq / 2)
    return eye.pattern_eye(waves_.pin, bits, SAMPLES, vddq / 2), waves_


def pulse(fit, drv, c_pad, vddq):
    """Pin response to a lone one, less the pin with every bit zero, and that zero level."""
    lone = np.zeros(PULSE_BITS, dtype=int)
    lone[PULSE_BITS // 4] = 1
    zeros = link.write(fit, drv, np.zeros(PULSE_BITS, dtype=int), c_pad, vddq / 2).pin
    return link.write(fit, drv, lone, c_pad, vddq / 2).pin - zeros, float(zeros.mean())


def read_errors(params):
    """Read errors at each DQS code in 16 bursts of 8 PRBS7 bits, from the plant's read.

    The line holds each burst's last bit until the next burst, as in the
    read timing runs, so bit 0 follows the opposite level only where the
    sequence turns there.
    """
    plant = Plant(params)
    bits = prbs7(READ_BURSTS * BURST).tolist()
    bursts = [bits[k:k + BURST] for k in range(0, len(bits), BURST)]
    errors = []
    for code in range(DQS_CODES):
        count = 0
        for k, burst in enumerate(bursts):
            before = bursts[k - 1][-1] if k else 1 - burst[0]
            read = plant.read_bits(burst, code, before=before, after=burst[-1])
            count += sum(a != b for a, b in zip(read, burst))
        errors.append(count)
    return errors


def passing_run(errors):
    """First and last code of the longest run of error-free codes, the lower of two equal runs, or None."""
    errors = list(errors)
    if len(errors) != DQS_CODES or any(isinstance(e, bool) or not isinstance(e, (int, np.integer)) or e < 0
                                       for e in errors):
        raise BenchError(f"read errors by code must be {DQS_CODES} counts, not {errors!r}")
    best, start = None, None
    for code, count in enumerate(errors + [1]):
        if count == 0 and start is None:
            start = code
        elif count != 0 and start is not None:
            if best is None or code - start > best[1] - best[0] + 1:
                best = (start, code - 1)
            start = None
    return best


def read_window_ui(errors, params):
    """Span of the passing run in UI, at the mean step between the end codes' strobe delays."""
    run = passing_run(errors)
    step = (params["strobe_code31_ps"] - params["strobe_code0_ps"]) / (DQS_CODES - 1)
    if not np.isfinite(step) or step <= 0:
        raise BenchError(f"a DQS step of {step} ps")
    return 0.0 if run is None else (run[1] - run[0] + 1) * step * 1e-12 / UI


def check_logic_code(code, errors):
    """The logic's chosen DQS code must lie in the model's passing run."""
    run = passing_run(errors)
    if run is None:
        raise BenchError(f"no DQS code reads without errors, and the logic chose code {code}")
    first, last = run
    if not first <= code <= last:
        raise BenchError(f"the logic chose DQS code {code}, outside the model's passing run of codes {first} to {last}")


def plant_drift(live, stored):
    """Largest difference in ps between two sets of plant parameters' timing, and its key.

    The read eye counts at its width in ps.
    """
    differences = {}
    for key in TIMING_KEYS + ("read_eye_ui",):
        values = []
        for params in (live, stored):
            value = params.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
                raise BenchError(f"plant parameter {key} is missing or not a number: {value!r}")
            values.append(float(value) * (UI * 1e12 if key == "read_eye_ui" else 1.0))
        differences[key] = abs(values[0] - values[1])
    worst = max(differences, key=differences.get)
    return differences[worst], worst


def stored_corner(corner):
    """The generated file's parameters at this corner."""
    short = {name: key for key, name in CORNER_NAMES.items()}.get(corner)
    if short is None:
        raise BenchError(f"the plant file holds no corner {corner}")
    try:
        return corner_parameters()[short]
    except PlantError as error:
        raise BenchError(str(error)) from error


# the files that bear on the characterisation
SOURCES = ("xschem", "spice", "benches", "model", "rtl", "tests/logic", "signoff/ginzq.toml", "signoff/ginzq.limits.toml",
           "Makefile")


def commit():
    """HEAD, marked dirty where a tracked file that bears on the characterisation differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", *SOURCES], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise BenchError(f"no git commit for the record ({error})") from error
    return head + ("+dirty" if dirty else "")


def slew_at_threshold(t, wave, threshold):
    slopes = np.abs(np.gradient(wave, t))
    crossing = np.flatnonzero((wave[:-1] - threshold) * (wave[1:] - threshold) < 0)
    if crossing.size == 0:
        raise BenchError("the read wave never crosses its threshold")
    return float(np.median(slopes[crossing]))


def characterise(env, keep=None):
    """Block characterisation at the corner, as the plant parameters of the logic and the lane."""
    corner = env.get("SIGNOFF_CORNER") or os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise BenchError("no corner named in SIGNOFF_CORNER")
    vddq = float(env["SIGNOFF_VDDQ"])
    zcal = calibrate(env)
    params = {"corner": corner, "count_pu": zcal["pu"], "count_pd": zcal["pd"]}
    counts, codes = train_codes(params)
    # the edge run goes beside the dc sweeps
    edge_run = start(env, "edge", edge_deck(env, codes))
    groups, c_pad, full = characterise_driver(env, codes)
    edges, edge_record = characterise_edges(env, edge_run)

    odt = driver.driver(groups, codes["pu_odt"], codes["pd_odt"])

    def termination(v):
        return odt.current(v, 1.0) + odt.current(v, 0.0) - driver.regrid(odt.voltage, odt.idle, v)

    fit = line.fit_line(channel.solve_length(channel.CHANNELS["channel_8db"]))
    started = start_read_timing(env, codes, fit, termination, c_pad)
    try:
        drv = measured_driver(groups, codes, edge_record, c_pad, vddq)
        written, write_waves = write_eye(fit, drv, c_pad, vddq)
        read_eye, core = read_pattern_eye(fit, termination, c_pad, vddq)
        timing = read_timing(env, started)
    except BaseException:
        for process in started["processes"]:
            process.kill()
        raise

    stages = timing.pop("stages")
    params.update(timing)
    slew = slew_at_threshold(np.arange(core.size) * UI / SAMPLES, core, vddq / 2)
    params.update({
        "dq_code": DQ_CODE,
        "read_eye_mv": 1e3 * read_eye.height,
        "read_slew_v_per_ns": slew * 1e-9,
        "write_eye_mv": 1e3 * written.height,
    })
    if keep is not None:
        keep.update(groups=groups, c_pad=c_pad, full=full, edges=edges, drv=drv, fit=fit, counts=counts,
                    codes=codes, written=written, write_waves=write_waves, read_eye=read_eye, read_core=core,
                    zq_v=zcal["zq_v"], stages=stages)
    return params


def logic_training(params, workdir):
    """The logic's training in Icarus around the plant at the characterised parameters."""
    Plant(params)
    try:
        return logic.train(params, workdir)
    except logic.BenchError as error:
        raise BenchError(f"the logic's training did not run ({error})") from error


def training_mismatches(trained, counts):
    """Where the logic's training disagrees with the model's own search, or flags it."""
    problems = []
    for side in ("pu", "pd"):
        if trained[f"count_{side}"] != counts[side]:
            problems.append(f"the logic's {side} count is {trained[f'count_{side}']}, the model's search gives {counts[side]}")
    if trained["flagged"] not in (0, 1):
        raise BenchError(f"the logic's flag {trained['flagged']!r} is not 0 or 1")
    if trained["flagged"]:
        problems.append("the logic flags the calibration")
    return problems


def measured_driver(groups, codes, record, c_pad, vddq):
    """The 34 Ohm codes' curves with the pull-up fraction of each edge of the transistor run into the same load."""
    drv = driver.driver(groups, codes["pu34"], codes["pd34"])
    t, pad, starts = record
    responses = {name: driver.measured_response(drv, t, pad, starts[name], EDGE_SPAN, c_pad, EDGE_LOAD_OHM,
                                                vddq / 2, name == "rise") for name in ("rise", "fall")}
    # only the difference of the two delays matters to the eye, so the common part is cut
    common = max(min(response.start() for response in responses.values()) - 20e-12, 0.0)
    return drv.with_edges(responses["rise"].earlier(common), responses["fall"].earlier(common))


def read_pattern_eye(fit, termination, c_pad, vddq):
    bits = prbs7(127)
    waves_ = link.read(fit, termination, bits, c_pad, vddq)
    core = link.low_pass(waves_.pad, UI / SAMPLES, CORE_TAU)
    return eye.pattern_eye(core, bits, SAMPLES, vddq / 2), core


def main():
    env = environment()
    vddq = float(env["SIGNOFF_VDDQ"])
    kept = {}
    params = characterise(env, kept)
    drv, fit, c_pad = kept["drv"], kept["fit"], kept["c_pad"]
    # the characterisation goes on record first, for the plant file's generator
    record = {"corner": params["corner"], "params": params, "commit": commit(), "samples": SAMPLES, "ui": UI,
              "vddq": vddq, "bits": prbs7(127).tolist(), "pin": kept["write_waves"].pin.tolist(),
              "noise_v": NOISE_V, "jitter_s": JITTER_S}
    write_record(env, record)

    print(f"count_pu = {params['count_pu']:.2f}")
    print(f"count_pd = {params['count_pd']:.2f}")
    for name, value in kept["codes"].items():
        print(f"code_{name} = {value}")
    print(f"zq_mv = {kept['zq_v'] * 1e3:.1f}")
    print(f"pad_pf = {c_pad * 1e12:.3f}")
    half = np.array([vddq / 2])
    for side, rail in (("pu", vddq), ("pd", 0.0)):
        modelled = float(driver.regrid(drv.voltage, drv.up if side == "pu" else drv.down, half)[0])
        simulated = float(np.interp(vddq / 2, kept["groups"].voltage, kept["full"][side]))
        print(f"z_{side}34_ohm = {(rail - vddq / 2) / modelled:.2f}")
        print(f"group_sum_error_{side}_pct = {100 * (modelled - simulated) / simulated:.3f}")
    for name, (edge_20_80, delay_50) in kept["edges"].items():
        print(f"pad_{name}_ps = {edge_20_80 * 1e12:.1f}")
        print(f"pad_{name}_delay_ps = {delay_50 * 1e12:.1f}")
    for key in ("strobe_code0_ps", "strobe_code31_ps", "strobe_first_ps", "dq_ps", "dq_first_ps", "dq_first_end_ps",
                "dq_first_rise_ps", "dq_first_end_rise_ps", "dq_first_fall_ps", "dq_first_end_fall_ps",
                "dq_steady_rise_ps", "dq_steady_fall_ps", "gate_ps", "read_eye_ui"):
        print(f"{key} = {params[key]:.3f}")
    print(f"strobe_edges_lost_31 = {params['strobe_edges_lost_31']}")

    written = kept["written"]
    print(f"write_eye_height_mv = {written.height * 1e3:.1f}")
    print(f"write_eye_width_ui = {written.width:.3f}")
    print(f"write_eye_offset_mv = {written.offset * 1e3:.1f}")
    print(f"read_eye_height_mv = {params['read_eye_mv']:.1f}")
    print(f"read_eye_width_ui = {kept['read_eye'].width:.3f}")

    longer = line.fit_line(channel.solve_length(channel.CHANNELS["channel_10db"]))
    stretched, _ = write_eye(longer, drv, c_pad, vddq)
    print(f"eye_width_10db_ui = {stretched.width:.3f}")
    print(f"eye_height_10db_mv = {stretched.height * 1e3:.1f}")

    response, zero = pulse(fit, drv, c_pad, vddq)
    tub = eye.bathtub(response, zero, SAMPLES, vddq / 2, NOISE_V, JITTER_S / UI)
    print(f"# statistical eye (model estimate): Gaussian noise {NOISE_V * 1e3:g} mV rms at the DRAM pin, "
          f"Gaussian jitter {JITTER_S * 1e12:g} ps rms, no crosstalk")
    print(f"stat_noise_mv = {NOISE_V * 1e3:g}")
    print(f"stat_jitter_ps = {JITTER_S * 1e12:g}")
    print(f"stat_ber_log10 = {np.log10(max(tub.best(), 1e-300)):.1f}")
    print(f"stat_width_1e12_ui = {tub.width(TARGET_BER):.3f}")

    stages = kept["stages"]
    for key in sorted(stages):
        print(f"{key} = {stages[key]:.1f}")
    plant = Plant(params)
    errors = read_errors(params)
    run = passing_run(errors)
    print(f"read_slew_v_per_ns = {params['read_slew_v_per_ns']:.3f}")
    print(f"# receive chain offset {RX_OFFSET_MV:g} mV, {plant.offset_ui():.3f} UI a side at the sampler")
    print(f"read_offset_ui = {plant.offset_ui():.3f}")
    print(f"read_passing_codes = {sum(count == 0 for count in errors)}")
    print(f"read_run_first = {-1 if run is None else run[0]}")
    print(f"read_run_last = {-1 if run is None else run[1]}")
    print(f"read_window_ui = {read_window_ui(errors, params):.3f}")
    print("# read errors by dqs code: " + " ".join(str(count) for count in errors))
    print("# plant parameters: " + json.dumps(params, sort_keys=True))

    record.update(read_errors=errors, read_window_ui=read_window_ui(errors, params), stages=stages,
                  phases=tub.phases.tolist(), rates=tub.rates.tolist())
    write_record(env, record)

    trained = logic_training(params, Path(env["SIGNOFF_DIR"]) / "logic")
    for key in ("dqs_code", "gate_ui", "count_pu", "count_pd", "flagged"):
        print(f"logic_{key} = {int(trained[key])}")
    print("# logic read errors by dqs code: " + " ".join(str(count) for count in trained["trace"]))
    record.update(logic_dqs_code=int(trained["dqs_code"]), logic_trace=trained["trace"])
    write_record(env, record)
    problems = training_mismatches(trained, kept["counts"])
    try:
        check_logic_code(int(trained["dqs_code"]), errors)
    except BenchError as error:
        problems.append(str(error))

    # the file is read last, so that every figure above is printed without it
    try:
        drift, key = plant_drift(params, stored_corner(params["corner"]))
        print(f"plant_drift_ps = {drift:.1f}")
        print(f"# largest drift from the plant file: {key}")
    except BenchError as error:
        problems.append(f"no drift from the plant file ({error})")
    if problems:
        raise BenchError("; ".join(problems))


def write_record(env, record):
    (Path(env["SIGNOFF_DIR"]) / "model_record.json").write_text(json.dumps(record))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
