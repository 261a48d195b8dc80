#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import zcal  # noqa: E402
import measure, sources, waves  # noqa: E402
from model import table  # noqa: E402
from model.prbs import prbs7  # noqa: E402

UI = 625e-12
WORD = 8 * UI
PRBS_BITS = 127
STREAM_BITS = 128
SOURCE_OHM = 100.0
LOGIC_EDGE = 50e-12
CLOCK_EDGE = 50e-12
DRAM_EDGE = 150e-12
STEP = 10e-12

# clock phases: each clock's edges fall midway between rises of the next faster one
CLOCK_RISE = {800e6: 1.0e-9, 400e6: 1.625e-9, 200e6: 2.875e-9}
DATA_CHANGE = 5.375e-9

# write: idle words, a marker whose first bit gives the first rise, PRBS, a tail
IDLE_WORDS = 2
MARKER = [1, 0, 1, 1, 0, 0, 1, 0]
TAIL = [0, 1, 0, 1, 0, 1, 0, 1]

# read: isolated bursts of 2 UI preamble, 8 bits, 1 UI postamble and 1 UI undriven
BURST = 8
BURST_SLOT = 11 * UI
# each read deck holds about 1.9 GB with the kit's per-instance models, so two of them
# and the write deck are what a corner runs at once
READ_DECKS = 2
READ_START = 3e-9
CHANNEL_DELAY = 8.2e-9

# fixed dq delay code, set at typical so that bit k's eye is mid-window
DQ_CODE = 9
DQS_CODES = 32


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDDQ", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + " ".join(missing))
    return {name: os.environ[name] for name in names}


def bits_of(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def start(env, name, deck):
    work = Path(env["SIGNOFF_DIR"])
    (work / f"{name}.sp").write_text(deck)
    log = open(work / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)


def finish(env, name, process, names):
    code = process.wait()
    work = Path(env["SIGNOFF_DIR"])
    log = (work / f"{name}.log").read_text(errors="replace")
    errors = [line for line in log.splitlines()
              if re.search(r"\berror\b|timestep too small|aborted", line, re.IGNORECASE) and "error(s)" not in line.lower()]
    if code != 0 or errors:
        raise BenchError(f"ngspice failed in {name}.sp: " + "; ".join(errors[:3] or [f"exit {code}"]))
    return waves.read_wrdata(work / f"{name}.txt", names)


class Deck:
    def __init__(self, env, title):
        self.vddq = float(env["SIGNOFF_VDDQ"])
        self.vdd = float(env["SIGNOFF_VDD"])
        self.lines = [title, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
        for part in ("channel_8db", "dram", "zcal", "ser8", "dq_tx", "term_pad", "dq_rx_path", "dqs_path"):
            self.lines.append(f".include {ROOT / 'spice' / (part + '.spice')}")

    def add(self, *lines):
        self.lines += lines

    def source(self, node, value):
        self.lines.append(sources.source(node, node, value, SOURCE_OHM))

    def level(self, node, high):
        self.source(node, f"dc {self.vddq if high else 0:g}")

    def steps(self, node, levels, times, initial):
        """A logic input that changes at the given times, with real edges."""
        points = sources.transitions([self.vddq * level for level in levels], times, LOGIC_EDGE, self.vddq * initial)
        self.source(node, sources.pwl(points))

    def code(self, prefix, codes, times, width):
        """A code bus that takes codes[0] from the start and codes[k] at times[k - 1]."""
        for index, bit in enumerate(range(width - 1, -1, -1)):
            levels = [bits_of(code, width)[index] for code in codes]
            self.steps(f"{prefix}{bit}", levels[1:], times, levels[0])

    def text(self, name, stop, vectors):
        return "\n".join(self.lines + [
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            f"save {' '.join(vectors)}",
            f"tran {STEP:g} {stop:g}",
            f"wrdata {name}.txt {' '.join(vectors)}",
            ".endc",
            ".end",
            "",
        ])


def common(deck, counts):
    """Supplies, vref, and the reference with its idle arrays on the metered vddq."""
    deck.add(
        "vvddq vddq 0 {vddq}",
        "vvdd vdd 0 {vdd}",
        "vvtt vtt 0 {vddq/2}",
        "vvddq_dram vddq_dram 0 {vddq}",
        "rvref_top vddq vref_board 1k",
        "rvref_bottom vref_board 0 1k",
        "rvref vref_board vref 50",
        "cvref_board vref_board 0 100n",
        "xcvref vref 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1",
    )
    pins = " ".join(f"pu_cnt{bit}" for bit in range(6, -1, -1)) + " " + " ".join(f"pd_cnt{bit}" for bit in range(6, -1, -1))
    deck.add(
        f"xloop vddq vddq 0 zq en_ref en_cal pre clk {pins} pu_node pd_node pu_out pd_out dbias zcal_loop",
        "rzq zq 0 15k",
        "czq zq 0 5.25p",
    )
    deck.level("en_ref", 1)
    for node in ("en_cal", "pre", "clk"):
        deck.level(node, 0)
    deck.code("pu_cnt", [counts["pu"]], [], 7)
    deck.code("pd_cnt", [counts["pd"]], [], 7)


SELECTS = " ".join(f"pu_sel{bit}" for bit in range(7, -1, -1)) + " " + " ".join(f"pd_sel{bit}" for bit in range(7, -1, -1))


def write_path(deck):
    deck.add(
        f"xtx vdd vddq 0 d0 d1 d2 d3 d4 d5 d6 d7 ck200 ck400 ck800 oe odt {SELECTS} pad_dq core_dq dq_tx",
        "xrx vddq 0 core_dq vref en_rx rxd dq_rx",
        "xch_dq pad_dq dram_dq channel_8db",
        "xdram_dq dram_dq dq_drive dq_en dram_odt vtt vddq_dram dram_dq",
    )


def read_path(deck):
    deck.add(
        f"xterm vddq 0 odt {SELECTS} pad_dq core_dq term_pad",
        "xrx vdd vddq 0 core_dq vref dbias en_rx " + " ".join(f"dq_code{bit}" for bit in range(4, -1, -1)) +
        " st stb rst qr3 qr2 qr1 qr0 ck4r qf3 qf2 qf1 qf0 ck4f dq_rx_path",
        "xch_dq pad_dq dram_dq channel_8db",
        "xdram_dq dram_dq dq_drive dq_en dram_odt vtt vddq_dram dram_dq",
        f"xdqs vdd vddq 0 odt {SELECTS} en_rx dbias " + " ".join(f"code{bit}" for bit in range(4, -1, -1)) +
        " gate st stb pad_dqs pad_dqsb dqs_path",
        "xch_dqs pad_dqs dram_dqs channel_8db",
        "xch_dqsb pad_dqsb dram_dqsb channel_8db",
        "xdram_dqs dram_dqs dram_dqsb dqs_drive dqsb_drive dqs_en dram_odt vtt vddq_dram dram_dqs",
    )
    deck.code("dq_code", [DQ_CODE], [], 5)


def calibrate(env):
    """The calibration of the zcal bench, on transistors at this corner."""
    startup_s, _, _, counts, _, _, _ = zcal.calibrate(env)
    for side, count in counts.items():
        if zcal.flagged(count):
            raise BenchError(f"calibration flagged: {side} count {count}")
    codes = {
        "pu34": table.code(counts["pu"], 34),
        "pd34": table.code(counts["pd"], 34),
        "pu_odt": table.code(counts["pu"], table.ODT_SIDE_OHM),
        "pd_odt": table.code(counts["pd"], table.ODT_SIDE_OHM),
    }
    return startup_s, counts, codes


def read_controls(deck, codes, code):
    deck.code("pu_sel", [codes["pu_odt"]], [], 8)
    deck.code("pd_sel", [codes["pd_odt"]], [], 8)
    deck.code("code", [code], [], 5)
    deck.level("dram_odt", 0)
    deck.level("odt", 1)
    deck.level("en_rx", 1)


def read_timing(env, counts, codes):
    """Delays from the DRAM pins to the sampler input and to the delayed strobe, at the end codes."""
    first = 3e-9
    vectors = ["v(dram_dq)", "v(dram_dqs)", "v(dram_dqsb)", "v(xrx.dqd)", "v(xdqs.dqsd)", "v(st)"]
    names = ["dram_dq", "dram_dqs", "dram_dqsb", "dqd", "dqsd", "st"]
    edges = 4
    runs = {}
    for code in (0, DQS_CODES - 1):
        deck = Deck(env, f"lane read timing at code {code}")
        common(deck, counts)
        read_path(deck)
        read_controls(deck, codes, code)
        deck.level("gate", 1)
        deck.level("rst", 0)
        times = [first + edge * UI for edge in range(edges)]
        levels = [1 - edge % 2 for edge in range(edges)]
        deck.add(
            f"vdqs_drive dqs_drive 0 {dram_wave(levels, times, deck.vddq, 0)}",
            f"vdqsb_drive dqsb_drive 0 {dram_wave([1 - level for level in levels], times, deck.vddq, 1)}",
            f"vdq_drive dq_drive 0 {dram_wave(levels, times, deck.vddq, 0)}",
            f"vdqs_en dqs_en 0 {dram_windows([first], 2 * UI, edges * UI, deck.vddq)}",
            f"vdq_en dq_en 0 {dram_windows([first], 2 * UI, edges * UI, deck.vddq)}",
        )
        name = f"timing{code}"
        runs[code] = (name, start(env, name, deck.text(name, first + CHANNEL_DELAY + 4e-9 + edges * UI, vectors)))

    found = {}
    for code, (name, process) in runs.items():
        data = finish(env, name, process, names)
        t = data["time"]
        half_q, half = float(env["SIGNOFF_VDDQ"]) / 2, float(env["SIGNOFF_VDD"]) / 2
        # the path is longer than the burst, so the k-th edge out belongs to the k-th edge in;
        # before the dram drives, the parked pins can cross anywhere
        def rising(wave, level):
            times = measure.crossings(t, wave, level, "rise")
            return times[times > first - UI]

        pin_dq = rising(data["dram_dq"], half_q)
        pin_dqs = rising(data["dram_dqs"] - data["dram_dqsb"], 0.0)
        sample = rising(data["dqd"], half)
        strobe = rising(data["st"], half)
        delayed = rising(data["dqsd"], half)
        if not len(pin_dq) == len(pin_dqs) == len(sample) == len(strobe) == len(delayed) == edges // 2:
            raise BenchError(f"{name}: expected {edges // 2} rising edges on every probe")
        delays = np.column_stack([(strobe - pin_dqs) - (sample - pin_dq), delayed - pin_dqs])
        found[code] = np.mean(delays, axis=0)

    last = DQS_CODES - 1
    step = (found[last][0] - found[0][0]) / last
    if not step > 0:
        raise BenchError(f"the strobe delay does not grow with code: {found}")
    code = int(round((UI / 2 - found[0][0]) / step))
    if not 0 < code < last:
        raise BenchError(f"the bit centre lies at code {code}, outside the window")
    strobe_delay = found[0][1] + code * (found[last][1] - found[0][1]) / last
    return code, found[0][0], step, strobe_delay


def dram_wave(levels, times, high, initial):
    return sources.pwl(sources.transitions([high * level for level in levels], times, DRAM_EDGE, high * initial))


def dram_windows(firsts, before, after, high):
    """The dram drives from BEFORE ahead of each burst's first edge until AFTER it."""
    times = [time for first in firsts for time in (first - before, first + after)]
    return dram_wave([1, 0] * len(firsts), times, high, 0)


def write_deck(env, counts, codes, prbs):
    deck = Deck(env, "lane write: serialiser to the dram pin")
    common(deck, counts)
    write_path(deck)

    # words from the logic's flops, d0 first on the wire
    bits = [0] * (8 * IDLE_WORDS) + MARKER + list(prbs) + TAIL
    words = [bits[index:index + 8] for index in range(0, len(bits), 8)]
    times = [DATA_CHANGE + index * WORD for index in range(1, len(words))]
    for bit in range(8):
        deck.steps(f"d{bit}", [word[bit] for word in words[1:]], times, words[0][bit])
    stop = DATA_CHANGE + len(words) * WORD + CHANNEL_DELAY + 4e-9
    for frequency, rise in CLOCK_RISE.items():
        deck.source(f"ck{int(frequency / 1e6)}", sources.pwl(sources.clock_points(frequency, rise, stop, CLOCK_EDGE, 0, deck.vdd)))

    deck.code("pu_sel", [codes["pu34"]], [], 8)
    deck.code("pd_sel", [codes["pd34"]], [], 8)
    for node, high in (("oe", 1), ("odt", 0), ("en_rx", 0), ("dram_odt", 1), ("dq_en", 0), ("dq_drive", 0)):
        deck.level(node, high)

    vectors = ["v(dram_dq)", "v(pad_dq)", "i(vvddq)", "i(vvdd)", "i(vvtt)"]
    names = ["dram_dq", "pad_dq", "i_vddq", "i_vdd", "i_vtt"]
    return deck.text("write", stop, vectors), names


def read_deck(env, counts, codes, code, strobe_delay, prbs, part):
    deck = Deck(env, f"lane read, part {part}: dram pin to the captured words")
    common(deck, counts)
    read_path(deck)
    read_controls(deck, codes, code)

    # isolated bursts, the gate placed in each preamble from the measured strobe delay
    firsts = [READ_START + burst * BURST_SLOT for burst in range(len(prbs) // BURST)]
    times = [first + bit * UI for first in firsts for bit in range(BURST)]
    strobe_levels = [1 - bit % 2 for _ in firsts for bit in range(BURST)]
    gate_times = [time for first in firsts for time in (first + strobe_delay - UI, first + strobe_delay + 7.5 * UI)]
    deck.add(
        f"vdq_drive dq_drive 0 {dram_wave(prbs, times, deck.vddq, 0)}",
        f"vdqs_drive dqs_drive 0 {dram_wave(strobe_levels, times, deck.vddq, 0)}",
        f"vdqsb_drive dqsb_drive 0 {dram_wave([1 - level for level in strobe_levels], times, deck.vddq, 1)}",
        f"vdqs_en dqs_en 0 {dram_windows(firsts, 2 * UI, BURST * UI, deck.vddq)}",
        f"vdq_en dq_en 0 {dram_windows(firsts, 2 * UI, (BURST + 0.5) * UI, deck.vddq)}",
    )
    deck.steps("gate", [1, 0] * len(firsts), gate_times, 0)
    deck.steps("rst", [0, 1] * len(firsts), gate_times, 1)
    stop = firsts[-1] + BURST_SLOT + strobe_delay + 3e-9

    vectors = ["v(qr0)", "v(qr1)", "v(qr2)", "v(qr3)", "v(ck4r)", "v(qf0)", "v(qf1)", "v(qf2)", "v(qf3)", "v(ck4f)", "v(pad_dq)"]
    names = ["qr0", "qr1", "qr2", "qr3", "ck4r", "qf0", "qf1", "qf2", "qf3", "ck4f", "pad_dq"]
    return deck.text(f"read{part}", stop, vectors), names, firsts


def prbs_start(t, wave, vddq):
    """The marker's first rise gives the path delay, so the PRBS starts one word later."""
    return measure.next_crossing(t, wave, vddq / 2, "rise", DATA_CHANGE + IDLE_WORDS * WORD) + len(MARKER) * UI


def captured(t, data, vdd, bursts):
    """One word from each des4 at each ck4 rise; the rise sampler holds the even bits."""
    words = {}
    for side in ("r", "f"):
        edges = measure.crossings(t, data[f"ck4{side}"], vdd / 2, "rise")
        words[side] = [[int(waves.interpolate(t, data[f"q{side}{bit}"], [edge + 100e-12])[0] > vdd / 2)
                        for bit in range(4)] for edge in edges]
    bits = []
    for burst in range(bursts):
        rise = words["r"][burst] if burst < len(words["r"]) else [None] * 4
        fall = words["f"][burst] if burst < len(words["f"]) else [None] * 4
        for index in range(4):
            bits += [rise[index], fall[index]]
    return bits, len(words["r"]), len(words["f"])


def main():
    env = environment()
    vddq, vdd = float(env["SIGNOFF_VDDQ"]), float(env["SIGNOFF_VDD"])
    prbs = prbs7(STREAM_BITS)
    sent = prbs[:PRBS_BITS]

    startup_s, counts, codes = calibrate(env)
    print(f"startup_ns = {startup_s * 1e9:.1f}")
    print(f"count_pu = {counts['pu']}")
    print(f"count_pd = {counts['pd']}")
    for name, value in codes.items():
        print(f"code_{name} = {value}")

    write_text, write_names = write_deck(env, counts, codes, prbs)
    writing = start(env, "write", write_text)

    code, relative0, step, strobe_delay = read_timing(env, counts, codes)
    print(f"dqs_code = {code}")
    print(f"dq_code = {DQ_CODE}")
    print(f"window_start_ps = {relative0 * 1e12:.1f}")
    print(f"window_step_ps = {step * 1e12:.2f}")
    # the read runs as parts side by side, each a run of isolated bursts from an idle start
    share = len(prbs) // READ_DECKS
    reading = []
    for part in range(READ_DECKS):
        text, read_names, firsts = read_deck(env, counts, codes, code, strobe_delay, prbs[part * share:(part + 1) * share], part)
        reading.append((f"read{part}", start(env, f"read{part}", text), firsts))

    data = finish(env, "write", writing, write_names)
    t = data["time"]
    begin = DATA_CHANGE + IDLE_WORDS * WORD
    pin0 = prbs_start(t, data["dram_dq"], vddq)
    pad0 = prbs_start(t, data["pad_dq"], vddq)
    centres = pin0 + (np.arange(PRBS_BITS) + 0.5) * UI
    write_errors, write_bits = measure.compare_bits(sent, measure.sample_bits(t, data["dram_dq"], centres, vddq / 2))
    eye = measure.eye(t, data["dram_dq"], UI, pin0, sent, vddq / 2)
    supplies = [(vddq, measure.drawn_current(data["i_vddq"]), "signed"),
                (vdd, measure.drawn_current(data["i_vdd"]), "signed"),
                (vddq / 2, measure.drawn_current(data["i_vtt"]), "absolute")]
    energy = measure.energy_per_bit(t, supplies, PRBS_BITS, start=pad0, stop=pad0 + PRBS_BITS * UI)

    # read: every bit against the data sent, a missing word counts as all wrong
    bits, rise_words, fall_words = [], 0, 0
    for name, process, firsts in reading:
        data = finish(env, name, process, read_names)
        part_bits, rise, fall = captured(data["time"], data, vdd, len(firsts))
        bits += part_bits
        rise_words += rise
        fall_words += fall
    received = [bit if bit is not None else 1 - expected for bit, expected in zip(bits, prbs)]
    read_errors, read_bits = measure.compare_bits(sent, received[:PRBS_BITS])

    print(f"write_errors = {write_errors}")
    print(f"write_bits = {write_bits}")
    print(f"read_errors = {read_errors}")
    print(f"read_bits = {read_bits}")
    print(f"read_words_rise = {rise_words}")
    print(f"read_words_fall = {fall_words}")
    print(f"write_eye_height_mv = {eye.height * 1e3:.1f}")
    print(f"write_eye_width_ui = {eye.width:.3f}")
    print(f"write_eye_offset_mv = {eye.offset * 1e3:.1f}")
    print(f"write_energy_pj = {energy * 1e12:.2f}")
    print(f"write_delay_ns = {(pin0 - begin - len(MARKER) * UI) * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
