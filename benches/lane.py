#!/usr/bin/env python3
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import logic, measure, model_bench, reset_state, sources, waves  # noqa: E402
from model import channel  # noqa: E402
from model.prbs import prbs7  # noqa: E402

UI = 625e-12
WORD = 8 * UI
PRBS_BITS = 127
STREAM_BITS = 128
SOURCE_OHM = 100.0
LOGIC_EDGE = 50e-12
CLOCK_EDGE = 50e-12
DRAM_EDGE = 150e-12
MAX_STEP = channel.MAX_STEP
CHANNEL = "channel_8db"
CHANNEL_DELAY = channel.phase_delay(channel.solve_length(channel.CHANNELS[CHANNEL]))

# clock phases: each clock's edges fall midway between rises of the next faster one
CLOCK_RISE = {800e6: 1.0e-9, 400e6: 1.625e-9, 200e6: 2.875e-9}
DATA_CHANGE = 5.375e-9

# write: idle words, a marker whose first bit gives the first rise, PRBS, a tail
IDLE_WORDS = 2
MARKER = [1, 0, 1, 1, 0, 0, 1, 0]
TAIL = [0, 1, 0, 1, 0, 1, 0, 1]

# read burst from its command time, in UI: preamble, first strobe rise, postamble end
BURST = 8
PREAMBLE_UI = 6
FIRST_RISE_UI = 8
RELEASE_UI = FIRST_RISE_UI + BURST + 1
DQ_RELEASE_UI = FIRST_RISE_UI + BURST + 0.5
# the dram releases every pin between bursts for at least GAP_UI, where the receivers see VTT
GAP_UI = 10
BURST_SLOT_UI = RELEASE_UI + GAP_UI - PREAMBLE_UI
BURST_SLOT = BURST_SLOT_UI * UI
READ_DECKS = 2
# VREF sits at VDDQ/2 with no load, so a read deck that starts further off than this did
# not find its operating point
VREF_TOLERANCE = 1e-3

# rst from the logic, held from power-up and released before the first preamble, where the
# strobe gate, its counter and des4 must still be in reset over RESET_CHECK
RESET_RELEASE = 3e-9
RESET_CHECK = 1e-9
RESET_MARGIN = UI / 4
RESET_LEVELS = {"gate": 0, "op": 0, "en": 0, "qa": 0, "qb": 0, "st": 0, "stb": 0,
                "ck4r": 1, "ck4f": 1, "dr_a": 0, "dr_b": 0, "df_a": 0, "df_b": 0}

# the gate word opens stbuf for four UI, and stbuf closes itself after the burst's fourth fall
GATE_BITS = 4
DQS_CODES = 32

# the off calibration arrays' gate loads on the bias lines, from an ac run at tt
ARRAY_LOADS = """.subckt array_loads vss pbias pcas nbias ncas
xpbias pbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33
xpcas pcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8
xnbias nbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=12
xncas ncas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27 m=4
.ends array_loads"""


# the model bench's environment and errors serve the lane, which runs it first
BenchError = model_bench.BenchError
environment = model_bench.environment
bits_of = model_bench.bits_of


class Run:
    """One ngspice deck running in the background, with its CPU time from the kernel."""

    def __init__(self, env, name, text):
        self.work = Path(env["SIGNOFF_DIR"])
        self.name = name
        (self.work / f"{name}.sp").write_text(text)
        with open(self.work / f"{name}.log", "w") as log:
            self.process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=self.work,
                                            stdout=log, stderr=subprocess.STDOUT)
        self.cpu_s = None

    def running(self):
        return self.process.returncode is None

    def kill(self):
        if self.running():
            self.process.kill()
            self.wait()

    def wait(self):
        # ngspice's own time figures are wall time on this build, so the CPU time is the
        # kernel's rusage of the process
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu_s = usage.ru_utime + usage.ru_stime
        return self.process.returncode

    def checked(self):
        """Waits, and fails on a non-zero exit or an error in the log."""
        code = self.wait()
        log = (self.work / f"{self.name}.log").read_text(errors="replace")
        errors = [line for line in log.splitlines()
                  if re.search(r"\berror\b|timestep too small|aborted", line, re.IGNORECASE)
                  and "error(s)" not in line.lower()]
        if code != 0 or errors:
            raise BenchError(f"ngspice failed in {self.name}.sp: " + "; ".join(errors[:3] or [f"exit {code}"]))
        return log


class OperatingPoint(Run):
    """A deck's DC operating point, as the .ic lines that wrnodev writes."""

    def result(self):
        self.checked()
        path = self.work / f"{self.name}.ic"
        if not path.is_file():
            raise BenchError(f"{self.name}.sp wrote no operating point")
        return path.read_text()


class Simulation(Run):
    """A transient deck that writes its vectors with wrdata."""

    def __init__(self, env, name, text, stop, names, before=None):
        (Path(env["SIGNOFF_DIR"]) / f"{name}.txt").unlink(missing_ok=True)
        super().__init__(env, name, text)
        self.stop = stop
        self.names = names
        # the operating point run that the deck starts from counts in its CPU time
        self.before = before

    def finish(self):
        self.checked()
        data = waves.read_wrdata(self.work / f"{self.name}.txt", self.names)
        if data["time"][-1] < self.stop * (1 - 1e-6):
            raise BenchError(f"{self.name}.sp stopped at {data['time'][-1]:.4g} s of {self.stop:.4g} s")
        return data

    def points(self):
        """Time points of the transient, from ngspice's own statistics in the log."""
        log = (self.work / f"{self.name}.log").read_text(errors="replace")
        found = re.findall(r"^Transient timepoints = (\d+)", log, re.M)
        if len(found) != 1:
            raise BenchError(f"{self.name}.log holds {len(found)} transient time point counts")
        return int(found[0])

    def cpu_per_ns(self):
        runs = [self] + ([self.before] if self.before else [])
        if any(run.cpu_s is None for run in runs):
            raise BenchError(f"{self.name}.sp has not finished")
        return sum(run.cpu_s for run in runs) / (self.stop * 1e9)


class Deck:
    def __init__(self, env, title):
        self.vddq = float(env["SIGNOFF_VDDQ"])
        self.vdd = float(env["SIGNOFF_VDD"])
        # gmin stepping fails on these decks after thousands of iterations before source
        # stepping finds the operating point, so it is skipped
        self.lines = [title, ".options klu gminsteps=0", f".include {env['SIGNOFF_HEADER']}",
                      f".include {env['SIGNOFF_NETLIST']}"]
        for part in (CHANNEL, "dram", "ser8", "dq_tx", "term_pad", "dq_rx_path", "dqs_path"):
            self.lines.append(f".include {ROOT / 'spice' / (part + '.spice')}")
        self.lines.append(ARRAY_LOADS)

    def add(self, *lines):
        self.lines += lines

    def source(self, node, value):
        self.lines.append(sources.source(node, node, value, SOURCE_OHM))

    def level(self, node, high):
        self.source(node, f"dc {self.vddq if high else 0:g}")

    def steps(self, node, levels, times, initial, high=None):
        """A logic input that changes at the given times, with real edges."""
        high = self.vddq if high is None else high
        points = sources.transitions([high * level for level in levels], times, LOGIC_EDGE, high * initial)
        self.source(node, sources.pwl(points))

    def words(self, prefix, words, high=None):
        """Serialiser words from the logic's flops, word 0 held from the start, one word each WORD."""
        times = [DATA_CHANGE + index * WORD for index in range(1, len(words))]
        for bit in range(8):
            self.steps(f"{prefix}{bit}", [word[bit] for word in words[1:]], times, words[0][bit], high)

    def clocks(self, stop):
        for frequency, rise in CLOCK_RISE.items():
            self.source(f"ck{int(frequency / 1e6)}", sources.pwl(sources.clock_points(frequency, rise, stop, CLOCK_EDGE, 0, self.vdd)))

    def code(self, prefix, value, width):
        for bit, level in zip(range(width - 1, -1, -1), bits_of(value, width)):
            self.level(f"{prefix}{bit}", level)

    def operating_point_text(self, name):
        """The same circuit's DC operating point, written out as .ic lines by wrnodev.

        Here gmin stepping is the kit-safe spice3 kind in ten steps (dynamic gmin
        stepping overflows the poly resistors' expressions), then source stepping, then
        ngspice's transient operating point.
        """
        lines = [line.replace("gminsteps=0", "gminsteps=10") if line.startswith(".options") else line
                 for line in self.lines]
        return "\n".join(lines + [
            ".control",
            "set num_threads=1",
            "op",
            f"wrnodev {name}.ic",
            ".endc",
            ".end",
            "",
        ])

    def text(self, name, stop, vectors, nodesets=None):
        # a read deck starts from the operating point of its own DC run: source stepping
        # fails on it at every corner, and ngspice's 10 us transient fallback stalls at tt
        # and ss, while Newton converges in a few steps from the saved node voltages
        extra = [f".include {nodesets}"] if nodesets else []
        return "\n".join(self.lines + extra + [
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            f"save {' '.join(vectors)}",
            f"tran {MAX_STEP:g} {stop:.12g}",
            "rusage everything",
            f"wrdata {name}.txt {' '.join(vectors)}",
            ".endc",
            ".end",
            "",
        ])


def driven_nodes(lines):
    """Nodes that a voltage source of the deck fixes."""
    nodes = set()
    for line in lines:
        fields = line.split()
        if fields and fields[0][:1].lower() == "v" and len(fields) >= 3:
            nodes.update(field.lower() for field in fields[1:3])
    return nodes


def nodesets(ic_text, driven):
    """.nodeset lines from wrnodev's .ic lines, leaving out the nodes that sources fix.

    ngspice ran out of memory on a nodeset at a node that a PWL source drives, and a
    source's node needs none.
    """
    lines = []
    for line in ic_text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic v\(([^()\s]+)\) = (\S+)", line.strip())
        if not match:
            raise BenchError(f"unparsed operating point line: {line!r}")
        node, value = match.group(1), float(match.group(2))
        if not math.isfinite(value):
            raise BenchError(f"operating point gives {node} as {value}")
        if node.lower() not in driven and "#" not in node:
            lines.append(f".nodeset v({node})={value:.9g}")
    if not lines:
        raise BenchError("the operating point file holds no node")
    return lines


def common(deck, read=False):
    """Supplies, vref, and the reference with the idle arrays' loads, the write deck's all on the metered vddq."""
    deck.add(
        "vvddq vddq 0 {vddq}",
        "vvdd vdd 0 {vdd}",
        "vvtt vtt 0 {vddq/2}",
        "vvddq_dram vddq_dram 0 {vddq}",
    )
    if read:
        # Where stepping fails, ngspice's 10 us transient operating point leaves a 100 nF board
        # capacitor near 0.28 V, so the read decks take the board's VREF as a source at VDDQ/2,
        # which is what the decoupled divider is over a burst.
        deck.add("vvref_board vref_board 0 {vddq/2}")
    else:
        deck.add("rvref_top vddq vref_board 1k", "rvref_bottom vref_board 0 1k", "cvref_board vref_board 0 100n")
    deck.add(
        "rvref vref_board vref 50",
        "xcvref vref 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1",
        "xref vddq 0 zq en_ref en_cal pbias pcas nbias ncas dbias zq_ref",
        "xloads 0 pbias pcas nbias ncas array_loads",
        "rzq zq 0 15k",
        "czq zq 0 5.25p",
    )
    deck.level("en_ref", 1)
    deck.level("en_cal", 0)


SELECTS = " ".join(f"pu_sel{bit}" for bit in range(7, -1, -1)) + " " + " ".join(f"pd_sel{bit}" for bit in range(7, -1, -1))
DQ_CODE_PINS = " ".join(f"dq_code{bit}" for bit in range(4, -1, -1))
DQS_CODE_PINS = " ".join(f"code{bit}" for bit in range(4, -1, -1))
GATE_PINS = " ".join(f"g{bit}" for bit in range(7, -1, -1))


def dram_wave(levels, times, high, initial):
    return sources.pwl(sources.transitions([high * level for level in levels], times, DRAM_EDGE, high * initial))


def dram_windows(starts, stops, high):
    times = [time for window in zip(starts, stops) for time in window]
    return dram_wave([1, 0] * len(starts), times, high, 0)


def read_controls(deck, codes, dqs_code, dq_code):
    deck.code("pu_sel", codes["pu_odt"], 8)
    deck.code("pd_sel", codes["pd_odt"], 8)
    deck.code("code", dqs_code, 5)
    deck.code("dq_code", dq_code, 5)
    deck.level("dram_odt", 0)
    deck.level("odt", 1)
    deck.level("en_rx", 1)


# training

TRAIN_KEYS = ("count_pu", "count_pd", "pu34", "pd34", "pu_odt", "pd_odt", "dqs_code", "gate_ui", "dq_code")


def training(env):
    """Codes for the traffic decks from the logic's training on the model at this corner.

    The plant parameters come back with the codes, so the lane compares its
    eyes with the same characterisation and never runs the model twice.
    """
    wall, children = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    params = model_bench.characterise(env)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    modelled = time.monotonic()
    result = logic.train(params, Path(env["SIGNOFF_DIR"]) / "logic")
    if result.get("flagged"):
        raise BenchError(f"calibration flagged: counts {result.get('count_pu')} and {result.get('count_pd')}")
    missing = [key for key in TRAIN_KEYS if key not in result]
    if missing:
        raise BenchError("training returned no " + " ".join(missing))
    result = dict(result, params=params)
    result["model_s"] = modelled - wall
    result["model_cpu_s"] = (used.ru_utime + used.ru_stime) - (children.ru_utime + children.ru_stime)
    result["train_s"] = time.monotonic() - modelled
    return result


# traffic

def write_deck(env, codes, prbs):
    deck = Deck(env, "lane write: serialiser to the dram pin")
    common(deck)
    deck.add(
        f"xtx vdd vddq 0 d0 d1 d2 d3 d4 d5 d6 d7 ck200 ck400 ck800 oe odt {SELECTS} pad_dq core_dq dq_tx",
        "xrx vddq 0 core_dq vref dbias en_rx rxd rx",
        f"xch_dq pad_dq dram_dq {CHANNEL}",
        "xdram_dq dram_dq dq_drive dq_en dram_odt vtt vddq_dram dram_dq",
    )

    # words from the logic's flops, d0 first on the wire
    bits = [0] * (8 * IDLE_WORDS) + MARKER + list(prbs) + TAIL
    words = [bits[index:index + 8] for index in range(0, len(bits), 8)]
    deck.words("d", words)
    stop = DATA_CHANGE + len(words) * WORD + CHANNEL_DELAY + 4e-9
    deck.clocks(stop)

    deck.code("pu_sel", codes["pu34"], 8)
    deck.code("pd_sel", codes["pd34"], 8)
    for node, high in (("oe", 1), ("odt", 0), ("en_rx", 0), ("dram_odt", 1), ("dq_en", 0), ("dq_drive", 0)):
        deck.level(node, high)

    # the simulator's own temperature and supply, so a bench can show what it ran at
    deck.add("btemper temper 0 v=temper")
    vectors = ["v(dram_dq)", "v(pad_dq)", "i(vvddq)", "i(vvdd)", "i(vvtt)", "v(temper)", "v(vddq)"]
    names = ["dram_dq", "pad_dq", "i_vddq", "i_vdd", "i_vtt", "temper", "vddq"]
    return deck.text("write", stop, vectors), stop, names


def burst_commands(bursts, gate_ui):
    """Command times on the gate word's UI grid, the first gate bit no earlier than word 1.

    Word 0 is held from the start and taken at two 200 MHz edges, so it must stay empty.
    """
    if isinstance(gate_ui, bool) or not isinstance(gate_ui, int) or gate_ui < 0:
        raise BenchError(f"gate UI {gate_ui!r} is not a whole number of UI")
    first = max(0, 8 - gate_ui)
    return [DATA_CHANGE + (first + burst * BURST_SLOT_UI) * UI for burst in range(bursts)]


def gate_words(commands, gate_ui, stop):
    """The gate word stream, bit s at DATA_CHANGE + s UI: bits gate_ui to gate_ui + 3 of each burst."""
    bits = [0] * (8 * (int(math.ceil((stop - DATA_CHANGE) / WORD)) + 1))
    for command in commands:
        offset = (command - DATA_CHANGE) / UI
        if abs(offset - round(offset)) > 1e-6:
            raise BenchError(f"command at {command:.6g} s is off the gate word's UI grid")
        first = int(round(offset)) + gate_ui
        if first < 8 or first + GATE_BITS > len(bits):
            raise BenchError(f"gate bits from {first} fall outside words 1 to {len(bits) // 8 - 1}")
        bits[first:first + GATE_BITS] = [1] * GATE_BITS
    return [bits[index:index + 8] for index in range(0, len(bits), 8)]


def read_stop(commands, params, dqs_code):
    """Last strobe edge at the sampler clock, from the model's path delays, with time for the words."""
    step = (params["strobe_code31_ps"] - params["strobe_code0_ps"]) / (DQS_CODES - 1)
    strobe = max(params["strobe_code0_ps"] + dqs_code * step, params["dq_ps"]) * 1e-12
    return commands[-1] + RELEASE_UI * UI + strobe + 3e-9


# the sampler clocks and data are kept for the timing at the samplers
# and the nodes that show the reset state, with the dram's enables for the gaps
READ_VECTORS = ["v(qr0)", "v(qr1)", "v(qr2)", "v(qr3)", "v(ck4r)", "v(qf0)", "v(qf1)", "v(qf2)", "v(qf3)", "v(ck4f)",
                "v(core_dq)", "v(st)", "v(stb)", "v(xrx.dqd)", "v(vref)",
                "v(xdqs.gate)", "v(xdqs.xst.op)", "v(xdqs.xst.en)", "v(xdqs.xst.qa)", "v(xdqs.xst.qb)",
                "v(xrx.xdr.a)", "v(xrx.xdr.b)", "v(xrx.xdf.a)", "v(xrx.xdf.b)", "v(rst)", "v(dqs_en)", "v(dq_en)"]
READ_NAMES = ["qr0", "qr1", "qr2", "qr3", "ck4r", "qf0", "qf1", "qf2", "qf3", "ck4f", "core_dq", "st", "stb", "dqd", "vref",
              "gate", "op", "en", "qa", "qb", "dr_a", "dr_b", "df_a", "df_b", "rst", "dqs_en", "dq_en"]


def read_path(deck):
    """The read side from the dram's three pins through the channels to both des4, as the lane wires it."""
    common(deck, read=True)
    deck.add(
        f"xterm vddq 0 odt {SELECTS} pad_dq core_dq term_pad",
        f"xrx vdd vddq 0 core_dq vref dbias en_rx {DQ_CODE_PINS} st stb rst qr3 qr2 qr1 qr0 ck4r qf3 qf2 qf1 qf0 ck4f dq_rx_path",
        f"xch_dq pad_dq dram_dq {CHANNEL}",
        "xdram_dq dram_dq dq_drive dq_en dram_odt vtt vddq_dram dram_dq",
        f"xdqs vdd vddq 0 odt {SELECTS} en_rx dbias {DQS_CODE_PINS} {GATE_PINS} ck200 ck400 ck800 st stb pad_dqs pad_dqsb rst dqs_path",
        f"xch_dqs pad_dqs dram_dqs {CHANNEL}",
        f"xch_dqsb pad_dqsb dram_dqsb {CHANNEL}",
        "xdram_dqs dram_dqs dram_dqsb dqs_drive dqsb_drive dqs_en dram_odt vtt vddq_dram dram_dqs",
    )
    deck.steps("rst", [0], [RESET_RELEASE], 1, deck.vdd)


def dram_bursts(deck, commands, prbs):
    """The dram's read bursts from each command, PRBS on dq, edge-aligned strobes, released between bursts."""
    times = [command + (FIRST_RISE_UI + bit) * UI for command in commands for bit in range(BURST)]
    strobe_levels = [1 - bit % 2 for _ in commands for bit in range(BURST)]
    preambles = [command + PREAMBLE_UI * UI for command in commands]
    deck.add(
        f"vdq_drive dq_drive 0 {dram_wave(prbs, times, deck.vddq, 0)}",
        f"vdqs_drive dqs_drive 0 {dram_wave(strobe_levels, times, deck.vddq, 0)}",
        f"vdqsb_drive dqsb_drive 0 {dram_wave([1 - level for level in strobe_levels], times, deck.vddq, 1)}",
        f"vdqs_en dqs_en 0 {dram_windows(preambles, [c + RELEASE_UI * UI for c in commands], deck.vddq)}",
        f"vdq_en dq_en 0 {dram_windows(preambles, [c + DQ_RELEASE_UI * UI for c in commands], deck.vddq)}",
    )


def read_deck(env, codes, prbs, part):
    deck = Deck(env, f"lane read, part {part}: dram pin to the captured words")
    read_path(deck)
    read_controls(deck, codes, codes["dqs_code"], codes["dq_code"])
    commands = burst_commands(len(prbs) // BURST, codes["gate_ui"])
    dram_bursts(deck, commands, prbs)
    stop = read_stop(commands, codes["params"], codes["dqs_code"])
    deck.words("g", gate_words(commands, codes["gate_ui"], stop), deck.vdd)
    deck.clocks(stop)

    return deck, stop, commands


# measurements

def reset_window(commands):
    """The span before the first preamble reaches the pads, where the read path must be in reset."""
    stop = commands[0] + PREAMBLE_UI * UI + CHANNEL_DELAY - RESET_MARGIN
    start = stop - RESET_CHECK
    if start < RESET_RELEASE:
        raise BenchError(f"rst is released at {RESET_RELEASE * 1e9:.3f} ns, after the reset check starts at "
                         f"{start * 1e9:.3f} ns")
    return start, stop


def undriven_gaps(t, enables, level):
    """Each span between two driven spans where no enable of the dram is above `level`."""
    if not enables:
        raise BenchError("no dram enable to read the gaps from")
    driven = np.max(np.vstack([waves.check_waveform(t, enable)[1] for enable in enables]), axis=0)
    if driven[0] > level or driven[-1] > level:
        raise BenchError("the dram drives the pins at the start or the end of the record")
    starts = measure.crossings(t, driven, level, "rise")
    ends = measure.crossings(t, driven, level, "fall")
    if starts.size == 0 or starts.size != ends.size or np.any(ends <= starts):
        raise BenchError(f"the dram's enables give {starts.size} starts and {ends.size} ends of driven spans")
    return starts[1:] - ends[:-1]


def write_results(data, sent, vddq, vdd):
    """Errors, eye about VREF, energy and delay of the write deck's record."""
    t = data["time"]
    pin0 = prbs_start(t, data["dram_dq"], vddq)
    pad0 = prbs_start(t, data["pad_dq"], vddq)
    centres = pin0 + (np.arange(len(sent)) + 0.5) * UI
    errors, bits = measure.compare_bits(sent, measure.sample_bits(t, data["dram_dq"], centres, vddq / 2))
    supplies = [(vddq, measure.drawn_current(data["i_vddq"]), "signed"),
                (vdd, measure.drawn_current(data["i_vdd"]), "signed"),
                (vddq / 2, measure.drawn_current(data["i_vtt"]), "absolute")]
    return {
        "errors": errors,
        "bits": bits,
        "eye": measure.eye(t, data["dram_dq"], UI, pin0, sent, vddq / 2),
        "energy": measure.energy_per_bit(t, supplies, len(sent), start=pad0, stop=pad0 + len(sent) * UI),
        "delay": pin0 - DATA_CHANGE - IDLE_WORDS * WORD - len(MARKER) * UI,
        "pad0": pad0,
    }


def check_vref(vref, vddq, name):
    """VREF at a read deck's start, which a wrong operating point leaves off VDDQ/2."""
    start = float(vref[0])
    if abs(start - vddq / 2) > VREF_TOLERANCE:
        raise BenchError(f"{name}.sp starts with VREF at {start:.4f} V, not {vddq / 2:.4f} V")
    return start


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


def burst_starts(t, core, commands, bursts, vref):
    """Where each burst's first bit starts at the pad core.

    The delay from the dram's drive to the core is taken at each burst's first
    rise (dq is low in the preamble) and its median applies to all bursts.
    """
    delays = []
    for command, burst in zip(commands, bursts):
        ones = np.flatnonzero(np.asarray(burst) == 1)
        if ones.size == 0:
            continue
        drive = command + (FIRST_RISE_UI + ones[0]) * UI
        delays.append(measure.next_crossing(t, core, vref, "rise", drive + CHANNEL_DELAY - UI / 2) - drive)
    if not delays:
        raise BenchError("no burst holds a one")
    delay = float(np.median(delays))
    return [command + FIRST_RISE_UI * UI + delay for command in commands]


def joined_bursts(parts):
    """One record of the bursts of several decks, each (t, v, starts, bursts), placed end to end."""
    times, values, starts, bursts = [], [], [], []
    offset = 0.0
    for t, v, part_starts, part_bursts in parts:
        t = np.asarray(t, dtype=float)
        times.append(t + offset)
        values.append(np.asarray(v, dtype=float))
        starts += [start + offset for start in part_starts]
        bursts += list(part_bursts)
        offset += t[-1] + UI
    if not times:
        raise BenchError("no read records to join")
    return np.concatenate(times), np.concatenate(values), starts, bursts


def eye_error_pct(model_mv, transistor_mv):
    """Magnitude of the model's difference from the transistors, in % of the transistors."""
    if model_mv is None or not math.isfinite(model_mv):
        raise BenchError(f"no model figure to compare: {model_mv!r}")
    if transistor_mv is None or not transistor_mv > 0:
        raise BenchError(f"the transistor eye has no height to compare: {transistor_mv!r}")
    return 100 * abs(model_mv - transistor_mv) / transistor_mv


def model_agreement(params, write_eye_mv, read_eye_mv):
    """lane.write_eye_error_pct and lane.read_eye_error_pct from the model's characterise()."""
    if not params:
        raise BenchError("no model parameters")
    return {
        "write_eye_error_pct": eye_error_pct(params.get("write_eye_mv"), write_eye_mv),
        "read_eye_error_pct": eye_error_pct(params.get("read_eye_mv"), read_eye_mv),
    }


def run(env, started):
    vddq, vdd = float(env["SIGNOFF_VDDQ"]), float(env["SIGNOFF_VDD"])
    prbs = prbs7(STREAM_BITS)
    sent = prbs[:PRBS_BITS]

    codes = training(env)
    params = codes["params"]
    for name in TRAIN_KEYS:
        print(f"{name} = {codes[name]}")
    for name in ("count_pu", "count_pd", "strobe_code0_ps", "strobe_code31_ps", "strobe_first_ps", "dq_ps", "dq_first_ps",
                 "dq_first_end_ps", "gate_ps", "read_eye_ui"):
        print(f"model_{name} = {params[name]:.3f}")
    print(f"model_s = {codes['model_s']:.1f}")
    print(f"model_cpu_s = {codes['model_cpu_s']:.1f}")
    print(f"train_s = {codes['train_s']:.1f}")

    text, stop, write_names = write_deck(env, codes, prbs)
    writing = Simulation(env, "write", text, stop, write_names)
    started.append(writing)
    # the read runs as parts side by side, each a run of isolated bursts from an idle start,
    # each from the operating point of its own DC run
    share = len(prbs) // READ_DECKS
    parts = []
    for part in range(READ_DECKS):
        deck, stop, commands = read_deck(env, codes, prbs[part * share:(part + 1) * share], part)
        point = OperatingPoint(env, f"read{part}_op", deck.operating_point_text(f"read{part}_op"))
        started.append(point)
        parts.append((deck, stop, commands, point))
    reading = []
    for part, (deck, stop, commands, point) in enumerate(parts):
        include = Path(env["SIGNOFF_DIR"]) / f"read{part}_nodeset.spice"
        include.write_text("\n".join(nodesets(point.result(), driven_nodes(deck.lines))) + "\n")
        simulation = Simulation(env, f"read{part}", deck.text(f"read{part}", stop, READ_VECTORS, include), stop, READ_NAMES,
                                point)
        started.append(simulation)
        reading.append((simulation, commands, prbs[part * share:(part + 1) * share]))

    written = write_results(writing.finish(), sent, vddq, vdd)
    write_eye = written["eye"]

    # read: every bit against the data sent, a missing word counts as all wrong
    bits, rise_words, fall_words = [], 0, 0
    cores, gaps = [], []
    for simulation, commands, part_bits in reading:
        data = simulation.finish()
        check_vref(data["vref"], vddq, simulation.name)
        start, stop = reset_window(commands)
        try:
            reset_state.check_reset(data["time"], data, RESET_LEVELS, start, stop, vdd, f"{simulation.name}.sp")
        except ValueError as error:
            raise BenchError(str(error)) from None
        gaps += list(undriven_gaps(data["time"], [data["dqs_en"], data["dq_en"]], vddq / 2))
        part_captured, rise, fall = captured(data["time"], data, vdd, len(commands))
        bits += part_captured
        rise_words += rise
        fall_words += fall
        bursts = [part_bits[index * BURST:(index + 1) * BURST] for index in range(len(commands))]
        starts = burst_starts(data["time"], data["core_dq"], commands, bursts, vddq / 2)
        cores.append((data["time"], data["core_dq"], starts, bursts))
    if not gaps:
        raise BenchError("no read deck holds two bursts")
    received = [bit if bit is not None else 1 - expected for bit, expected in zip(bits, prbs)]
    read_errors, read_bits = measure.compare_bits(sent, received[:PRBS_BITS])
    t, core, starts, bursts = joined_bursts(cores)
    read_eye = measure.burst_eye(t, core, UI, starts, bursts, vddq / 2)
    agreement = model_agreement(params, write_eye.height * 1e3, read_eye.height * 1e3)

    print(f"write_errors = {written['errors']}")
    print(f"write_bits = {written['bits']}")
    print(f"read_errors = {read_errors}")
    print(f"read_bits = {read_bits}")
    print(f"read_words_rise = {rise_words}")
    print(f"read_words_fall = {fall_words}")
    print(f"read_gap_ui = {min(gaps) / UI:.2f}")
    print(f"write_eye_height_mv = {write_eye.height * 1e3:.1f}")
    print(f"write_eye_width_ui = {write_eye.width:.3f}")
    print(f"write_eye_midpoint_mv = {write_eye.midpoint * 1e3:.1f}")
    print(f"write_eye_offset_mv = {write_eye.offset * 1e3:.1f}")
    print(f"read_eye_mv = {read_eye.height * 1e3:.1f}")
    print(f"read_eye_width_ui = {read_eye.width:.3f}")
    print(f"model_write_eye_mv = {params['write_eye_mv']:.1f}")
    print(f"write_eye_error_pct = {agreement['write_eye_error_pct']:.1f}")
    print(f"model_read_eye_mv = {params['read_eye_mv']:.1f}")
    print(f"read_eye_error_pct = {agreement['read_eye_error_pct']:.1f}")
    print(f"write_energy_pj = {written['energy'] * 1e12:.2f}")
    print(f"write_delay_ns = {written['delay'] * 1e9:.3f}")
    simulations = [run for run in started if isinstance(run, Simulation)]
    for simulation in simulations:
        if simulation.before:
            print(f"{simulation.before.name}_cpu_s = {simulation.before.cpu_s:.1f}")
        print(f"{simulation.name}_cpu_s_per_ns = {simulation.cpu_per_ns():.2f}")
        print(f"{simulation.name}_points = {simulation.points()}")
    print(f"deck_cpu_s_per_ns = {max(simulation.cpu_per_ns() for simulation in simulations):.2f}")


def run_bench(name, run, environment):
    """Run a bench's run(env, started) and return its exit status; every failure is printed and gives 1."""
    started = []
    try:
        run(environment(), started)
    except (BenchError, logic.BenchError, OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    finally:
        # a failed deck must not leave the others running
        for simulation in started:
            simulation.kill()
    return 0


def main():
    return run_bench("lane", run, environment)


if __name__ == "__main__":
    sys.exit(main())
