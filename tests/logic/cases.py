import json
import os
import re
from collections import deque
from pathlib import Path

import cocotb
from cocotb.triggers import ClockCycles, FallingEdge, First, RisingEdge, Timer
from cocotb.utils import get_sim_time
from cocotbext.apb import ApbBus, ApbMaster

from logic import centre_of
from model import table
from model.plant import NOMINAL, UI_PS, GATE_SETUP_PS, GATE_UI, PREAMBLE_UI, FIRST_EDGE_UI, BURST, Plant

ROOT = Path(__file__).resolve().parents[2]

CTRL, STATUS, COUNTS, CODES, DQ_CODE, DQS = 0x000, 0x004, 0x008, 0x00C, 0x010, 0x014
STARTUP, ZCAL_TIMING = 0x018, 0x01C
TIMEOUTS = {"zcal": 0x020, "gate": 0x024, "centre": 0x028, "final": 0x02C}
TRAFFIC_BITS, TRAFFIC_ERRORS = 0x030, 0x034
TRACE, TABLE = 0x080, 0x200
STATES = {"idle": 0, "zcal": 1, "gate": 2, "centre": 3, "final": 4, "traffic": 5, "fail": 6}
LANES = 8
TRAINING_CLOCKS = 20000

# reset values of the outputs, from the register reset values
RESET_OUTPUTS = {
    "prdata": None, "pready": 1, "pslverr": 0, "ser_d": 0, "cmd_write": 0, "oe": 0,
    "cmd_read": 0, "gate_d": 0, "odt": 0, "en_rx": 0, "pu_sel": 0, "pd_sel": 0,
    "dq_code": 12, "dqs_code": 16, "en_ref": 0, "en_cal": 0, "zq_pre": 0, "cmp_clk": 0,
    "cnt_pu": 0, "cnt_pd": 0, "trained": 0, "fault": 0,
}

results = {"failures": [], "cases": {}, "reset_checks": 0, "reset_unknowns": 0}


def output_ports():
    text = (ROOT / "rtl" / "ginzq_logic.sv").read_text()
    ports = re.findall(r"^\s*output\s+logic\s*(?:\[[^\]]*\])?\s*(\w+)", text, re.M)
    if not ports:
        raise RuntimeError("no output ports found in the top level")
    return ports


def known(handle):
    value = handle.value
    if not value.is_resolvable:
        return None
    return int(value)


def save():
    Path(os.environ["LOGIC_RESULTS"]).write_text(json.dumps(results, indent=1))


class Harness:
    def __init__(self, dut, name, params):
        self.dut = dut
        self.name = name
        self.plant = Plant(params)
        self.queues = [deque() for _ in range(LANES)]
        self.compares = 0
        self.reads = 0
        self.failures = []
        self.tasks = []
        self.enabled = {"en_ref": None, "en_cal": None}
        self.precharged = None
        self.sent = [deque() for _ in range(LANES)]
        self.compared = [0] * LANES
        self.mismatches = [0] * LANES
        self.first_mismatch = [None] * LANES
        self.windows = []
        results["cases"][name] = {"failures": self.failures}

    def check(self, ok, what):
        if not ok:
            self.failures.append(what)
            results["failures"].append(f"{self.name}: {what}")
            self.dut._log.warning("%s: %s", self.name, what)
        return ok

    async def begin(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.cmp_pu.value = 0
        dut.cmp_pd.value = 0
        dut.ck4r.value = 0xFF
        dut.ck4f.value = 0xFF
        dut.qr.value = 0
        dut.qf.value = 0
        self.apb = ApbMaster(ApbBus.from_entity(dut), dut.clk)
        self.apb.log.setLevel("WARNING")
        self.apb.return_int = True
        self.tasks = [cocotb.start_soon(self.comparator()), cocotb.start_soon(self.dram()),
                      cocotb.start_soon(self.commands()), cocotb.start_soon(self.scoreboard()),
                      cocotb.start_soon(self.enable_edges(dut.en_ref)),
                      cocotb.start_soon(self.enable_edges(dut.en_cal)),
                      cocotb.start_soon(self.precharge_ends())]
        await self.reset()

    def end(self):
        for lane in range(LANES):
            self.check(self.mismatches[lane] == 0,
                       f"lane {lane} read {self.mismatches[lane]} of {self.compared[lane]} words unlike those sent, "
                       f"first {self.first_mismatch[lane]}")
        results["cases"][self.name]["scoreboard"] = {"compared": self.compared, "mismatches": self.mismatches}
        save()

    async def reset(self, cycles=4):
        dut = self.dut
        dut.rst_n.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        for _ in range(cycles):
            await FallingEdge(dut.clk)
        self.check_reset_outputs("in reset")
        dut.rst_n.value = 1
        for _ in range(4):
            await FallingEdge(dut.clk)

    def check_reset_outputs(self, when, values=True):
        for port in output_ports():
            value = known(getattr(self.dut, port))
            results["reset_checks"] += 1
            if value is None:
                results["reset_unknowns"] += 1
                self.check(False, f"{port} unknown {when}")
                continue
            expected = RESET_OUTPUTS.get(port)
            if values and expected is not None:
                self.check(value == expected, f"{port} is {value} {when}, not {expected}")

    async def enable_edges(self, signal):
        while True:
            await RisingEdge(signal)
            self.enabled[signal._name] = get_sim_time("ns")

    async def precharge_ends(self):
        while True:
            await FallingEdge(self.dut.zq_pre)
            self.precharged = get_sim_time("ns")

    # comparator: decides on each rising edge of its clock, output low while disabled
    async def comparator(self):
        dut = self.dut
        while True:
            await First(RisingEdge(dut.cmp_clk), FallingEdge(dut.en_cal))
            if known(dut.en_cal) != 1:
                dut.cmp_pu.value = 0
                dut.cmp_pd.value = 0
            if known(dut.cmp_clk) == 1:
                self.check(known(dut.en_cal) == 1 and known(dut.zq_pre) == 0 and known(dut.en_ref) == 1,
                           "comparators clocked while disabled or precharging")
                now = get_sim_time("ns")
                timed = None not in self.enabled.values() and self.precharged is not None
                self.check(timed, "comparators clocked with no enable or precharge before them")
                since_enable = now - max(self.enabled.values()) if timed else 0.0
                since_precharge = now - self.precharged if timed else 0.0
                dut.cmp_pu.value = self.plant.compare("pu", known(dut.cnt_pu), since_enable, since_precharge)
                dut.cmp_pd.value = self.plant.compare("pd", known(dut.cnt_pd), since_enable, since_precharge)
                self.compares += 1

    # the DRAM stores each written burst and returns them in order
    async def dram(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.cmd_write)
            await FallingEdge(dut.clk_ser)
            scored = known(dut.trained) == 1
            beats = []
            while known(dut.cmd_write) == 1:
                data = known(dut.ser_d)
                self.check(data is not None, "unknown write data")
                self.check(known(dut.oe) == 1, "write without oe")
                self.check(known(dut.pu_sel) == known(dut.u_logic.live_pu_drive)
                           and known(dut.pd_sel) == known(dut.u_logic.live_pd_drive), "write without the drive codes")
                beats.append(data or 0)
                for lane in range(LANES):
                    self.queues[lane].append([(data or 0) >> (8 * lane + i) & 1 for i in range(8)])
                await FallingEdge(dut.clk_ser)
            if scored and self.check(len(beats) == 2, f"write of {len(beats)} bursts, not 2"):
                for lane in range(LANES):
                    self.sent[lane].append((beats[0] >> 8 * lane & 0xFF) | (beats[1] >> 8 * lane & 0xFF) << 8)

    # Each lane's received words against the words written on that lane, while trained. The
    # logic's own checker self-seeds, so it passes any PRBS7 phase, another lane's included.
    async def scoreboard(self):
        dut = self.dut
        words = [dut.u_logic.g_lane[lane].read_word for lane in range(LANES)]
        while True:
            await FallingEdge(dut.clk)
            if known(dut.trained) != 1:
                for lane in range(LANES):
                    self.sent[lane].clear()
                continue
            valid = known(dut.u_logic.word_valid)
            if not valid:
                continue
            for lane in range(LANES):
                if not valid >> lane & 1:
                    continue
                received = known(words[lane])
                sent = self.sent[lane].popleft() if self.sent[lane] else None
                self.compared[lane] += 1
                if received is None or received != sent:
                    self.mismatches[lane] += 1
                    if self.first_mismatch[lane] is None:
                        self.first_mismatch[lane] = (f"{received:#06x}" if received is not None else "unknown") + \
                            (f" for {sent:#06x}" if sent is not None else " with none sent")

    def check_scoreboard(self, minimum):
        for lane in range(LANES):
            self.check(self.compared[lane] >= minimum,
                       f"lane {lane} scored {self.compared[lane]} words, fewer than {minimum}")

    # a write window while oe is high, a read window while odt is high, a gap otherwise
    async def code_windows(self):
        dut = self.dut
        current = None
        gaps = 0
        while True:
            await FallingEdge(dut.clk_ser)
            kind = "write" if known(dut.oe) == 1 else "read" if known(dut.odt) == 1 else None
            codes = (known(dut.pu_sel), known(dut.pd_sel))
            if current is not None and kind != current["kind"]:
                self.windows.append(current)
                current = None
            if kind is None:
                gaps += 1
                continue
            if current is None:
                current = {"kind": kind, "codes": codes, "gap": gaps, "ns": get_sim_time("ns"), "words": 0}
            current["words"] += 1
            if codes != current["codes"] and "moved" not in current:
                current["moved"] = codes
                self.check(False, f"codes moved from {current['codes']} to {codes} on word {current['words']} "
                                  f"of the {kind} window at {current['ns']} ns")

    def watch_codes(self):
        self.tasks.append(cocotb.start_soon(self.code_windows()))

    async def commands(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.cmd_read)
            await FallingEdge(dut.clk_ser)
            cocotb.start_soon(self.read())

    async def read(self):
        dut = self.dut
        dqs_code = known(dut.dqs_code)
        dq_code = known(dut.dq_code)
        receivers = known(dut.en_rx) == 1 and known(dut.en_ref) == 1
        words = []
        for index in range(6):
            if index:
                await FallingEdge(dut.clk_ser)
            words.append(known(dut.gate_d) or 0)
            if index == 2:
                self.check(known(dut.odt) == 1 and known(dut.pu_sel) == known(dut.u_logic.live_pu_odt)
                           and known(dut.pd_sel) == known(dut.u_logic.live_pd_odt), "read without the ODT codes")
        gate = [(words[i // 8] >> (i % 8)) & 1 for i in range(48)]
        ones = [i for i, bit in enumerate(gate) if bit]
        if not self.check(ones and ones == list(range(ones[0], ones[0] + GATE_UI)),
                          f"gate word is not one run of {GATE_UI} UI: {ones}"):
            return
        gate_ui = ones[0]
        self.reads += 1
        bursts = []
        for lane in range(LANES):
            if not self.check(self.queues[lane], "read with no burst written"):
                return
            bursts.append(self.queues[lane].popleft())
        self.plant.bias_on = receivers
        rise_low = fall_low = rise_bits = fall_bits = 0
        for lane, burst in enumerate(bursts):
            captured = self.plant.read_burst(burst, dqs_code, gate_ui, dq_code)
            if captured[0] is not None:
                rise_low |= 1 << lane
                for j in range(4):
                    rise_bits |= captured[2 * j] << (4 * lane + j)
            if captured[1] is not None:
                fall_low |= 1 << lane
                for j in range(4):
                    fall_bits |= captured[2 * j + 1] << (4 * lane + j)
        dut.qr.value = rise_bits
        dut.qf.value = fall_bits
        dut.ck4r.value = 0xFF & ~rise_low
        dut.ck4f.value = 0xFF & ~fall_low
        await Timer(2500, "ps")
        dut.ck4r.value = 0xFF
        await Timer(300, "ps")
        dut.ck4f.value = 0xFF

    async def load_table(self):
        for count in range(table.COUNT_LOW, table.COUNT_HIGH + 1):
            drive = table.code(count, table.DRIVE_OHM)
            odt = table.code(count, table.ODT_SIDE_OHM)
            await self.apb.write(TABLE + 4 * count, drive | odt << 8)

    async def status(self):
        value = await self.apb.read(STATUS)
        return {
            "state": value & 7, "trained": value >> 3 & 1, "zcal_flag": value >> 4 & 1,
            "gate_flag": value >> 5 & 1, "centre_flag": value >> 6 & 1, "cut_run": value >> 7 & 1,
            "timeout": value >> 8 & 1, "timeout_step": value >> 9 & 7, "overflow": value >> 12 & 1,
            "zcal_busy": value >> 13 & 1,
        }

    async def codes(self):
        value = await self.apb.read(CODES)
        return {"pu34": value & 0xFF, "pd34": value >> 8 & 0xFF,
                "pu_odt": value >> 16 & 0xFF, "pd_odt": value >> 24 & 0xFF}

    async def counts(self):
        value = await self.apb.read(COUNTS)
        return value & 0x7F, value >> 8 & 0x7F

    async def position(self):
        value = await self.apb.read(DQS)
        return value & 0x1F, value >> 8 & 0x1F

    async def trace(self):
        entries = []
        for code in range(32):
            value = await self.apb.read(TRACE + 4 * code)
            entries.append({"errors": value & 0xFFFF, "pass": value >> 16 & 1, "gate": value >> 24 & 0x1F})
        return entries

    async def start(self):
        await self.apb.write(CTRL, 1)

    async def wait_done(self, clocks=TRAINING_CLOCKS):
        for _ in range(clocks // 100):
            await ClockCycles(self.dut.clk, 100)
            status = await self.status()
            if status["state"] in (STATES["traffic"], STATES["fail"]):
                return status
        self.check(False, f"training still running after {clocks} word clocks")
        return await self.status()

    async def wait_state(self, signal, state, clocks=TRAINING_CLOCKS):
        deadline = get_sim_time("ns") + 10 * clocks
        while known(signal) != state:
            left = deadline - get_sim_time("ns")
            if left <= 0:
                return self.check(False, f"state {state} of {signal._path} never reached")
            await First(signal.value_change, Timer(left, "ns"))
        return True

    async def traffic(self, clocks=400):
        bits = await self.apb.read(TRAFFIC_BITS)
        errors = await self.apb.read(TRAFFIC_ERRORS)
        await ClockCycles(self.dut.clk, clocks)
        more_bits = await self.apb.read(TRAFFIC_BITS)
        more_errors = await self.apb.read(TRAFFIC_ERRORS)
        # one 16-bit word each lane every 8 word clocks
        expected = LANES * 16 * clocks // 8
        self.check(more_bits - bits >= expected * 0.9, f"traffic compared {more_bits - bits} bits in {clocks} word clocks, expected about {expected}")
        self.check(more_errors == errors, f"traffic errors rose from {errors} to {more_errors}")
        return more_bits - bits, more_errors - errors

    def expected_count(self, side):
        balance = self.plant.params[f"count_{side}"]
        return min(127, max(0, -int(-balance // 1) - 1))

    def in_preamble(self, code, gate_ui):
        strobe = self.plant.strobe_ps(code)
        opened = gate_ui * UI_PS + self.plant.params["gate_ps"]
        return PREAMBLE_UI * UI_PS + strobe <= opened < (PREAMBLE_UI + 1) * UI_PS + strobe

    def latest_capturing(self, code, burst):
        whole = [gate for gate in range(32) if None not in self.plant.read_burst(burst, code, gate)]
        return max(whole) if whole else None

    def low_by_fourth_fall(self, code, gate_ui):
        lowered = (gate_ui + GATE_UI) * UI_PS + self.plant.params["gate_ps"]
        return lowered <= (FIRST_EDGE_UI + BURST - 1) * UI_PS + self.plant.strobe_ps(code)


async def good_training(h, start_again_in="none"):
    await h.load_table()
    await h.start()
    if start_again_in != "none":
        # a start request inside the passing run of the sweep is ignored
        await h.wait_state(h.dut.u_logic.u_seq.state, STATES[start_again_in])
        await h.wait_state(h.dut.u_logic.u_seq.dqs_code, sum(passing_run(h.plant)) // 2)
        await h.start()
    status = await h.wait_done()
    return await verify_good(h, status)


async def verify_good(h, status, fewest=5):
    h.check(status["state"] == STATES["traffic"] and status["trained"] == 1, f"training ended in state {status['state']}")
    for flag in ("zcal_flag", "gate_flag", "centre_flag", "timeout", "overflow"):
        h.check(status[flag] == 0, f"{flag} set after a good training")
    count_pu, count_pd = await h.counts()
    h.check(count_pu == h.expected_count("pu"), f"pull-up count {count_pu}, expected {h.expected_count('pu')}")
    h.check(count_pd == h.expected_count("pd"), f"pull-down count {count_pd}, expected {h.expected_count('pd')}")
    codes = await h.codes()
    expected = {
        "pu34": table.code(count_pu, table.DRIVE_OHM), "pd34": table.code(count_pd, table.DRIVE_OHM),
        "pu_odt": table.code(count_pu, table.ODT_SIDE_OHM), "pd_odt": table.code(count_pd, table.ODT_SIDE_OHM),
    }
    h.check(codes == expected, f"codes {codes}, expected {expected} from the table")
    h.check(known(h.dut.en_cal) == 0 and known(h.dut.cmp_clk) == 0, "mirrors or comparators left on after calibration")
    h.check(known(h.dut.en_ref) == 1, "reference off after calibration")
    h.check(h.compares == 7, f"{h.compares} comparator decisions, expected 7")
    h.check(h.plant.unsettled == 0, f"{h.plant.unsettled} comparator decisions clocked before the inputs settled")
    trace = await h.trace()
    dqs_code, gate_ui = await h.position()
    passes = [entry["pass"] for entry in trace]
    reference = centre_of(passes)
    h.check(reference is not None and dqs_code == reference, f"DQS code {dqs_code}, the rule gives {reference}")
    h.check(all(entry["errors"] == 0 for entry in trace if entry["pass"]), "a passing code has errors")
    h.check(sum(passes) >= fewest, f"only {sum(passes)} passing codes")
    burst = [1, 0, 1, 1, 0, 0, 1, 0]
    h.check(h.in_preamble(dqs_code, gate_ui), f"gate {gate_ui} opens outside the first UI of the preamble at code {dqs_code}")
    latest = h.latest_capturing(dqs_code, burst)
    dq_code = known(h.dut.dq_code)
    earlier = latest is not None and latest > 0 and h.plant.read_burst(burst, dqs_code, latest - 1, dq_code) == burst
    expected = latest - 1 if earlier else latest
    h.check(gate_ui == expected, f"gate {gate_ui}, expected {expected} from the latest capturing {latest}")
    h.check(h.low_by_fourth_fall(dqs_code, gate_ui), f"gate {gate_ui} still high at the fourth fall at code {dqs_code}")
    h.check(h.plant.read_burst(burst, dqs_code, gate_ui, dq_code) == burst, "the chosen code does not read the model's burst")
    h.check(known(h.dut.trained) == 1 and known(h.dut.fault) == 0, "trained or fault pin wrong")
    register = await h.apb.read(DQ_CODE)
    reset = RESET_OUTPUTS["dq_code"]
    h.check(register == dq_code == reset, f"DQ code register {register} is not its reset value {reset}")
    bits, _ = await h.traffic()
    h.check_scoreboard(40)
    return {"count_pu": count_pu, "count_pd": count_pd, "flagged": 0, **codes,
            "dqs_code": dqs_code, "gate_ui": gate_ui, "dq_code": known(h.dut.dq_code),
            "trace": [entry["errors"] for entry in trace], "passes": passes, "traffic_bits": bits}


async def failed_training(h, flag, state="fail"):
    """Training that must stop flagged with every code held at its reset value."""
    reset_codes = {"pu34": table.reset_codes()[0], "pd34": table.reset_codes()[0],
                   "pu_odt": table.reset_codes()[1], "pd_odt": table.reset_codes()[1]}
    await h.load_table()
    await h.start()
    status = await h.wait_done()
    h.check(status["state"] == STATES[state], f"ended in state {status['state']}, expected {state}")
    h.check(status[flag] == 1, f"{flag} not set")
    h.check(status["trained"] == 0 and known(h.dut.trained) == 0, "trained after a failed training")
    h.check(known(h.dut.fault) == 1, "fault pin low after a failed training")
    h.check(known(h.dut.en_cal) == 0, "mirrors left on after a failed training")
    h.check(known(h.dut.en_ref) == 1, "reference dropped after a failed training")
    codes = await h.codes()
    return status, codes, reset_codes


def passing_run(plant):
    """First and last code at which every strobe edge samples the burst right, at the DQ code's reset value."""
    burst = [1, 0, 1, 1, 0, 0, 1, 0]
    passing = [code for code in range(32) if plant.read_bits(burst, code, dq_code=RESET_OUTPUTS["dq_code"]) == burst]
    if not passing:
        raise ValueError(f"no code reads the burst at {plant.params['corner']}")
    return passing[0], passing[-1]


def cut_at_code_31(params):
    """DQ moved later against the strobe until the middle of the passing run sits at code 31, so the run is cut."""
    plant = Plant(params)
    first, last = passing_run(plant)
    return dict(params, dq_ps=params["dq_ps"] + (31 - (first + last) / 2) * plant.step_ps())


def plant_params(corner):
    path = os.environ.get("LOGIC_PARAMS")
    if path:
        return json.loads(Path(path).read_text())
    return NOMINAL[corner]


@cocotb.test()
async def train(dut):
    """Training around the parameters given to the bench, for the lane."""
    h = Harness(dut, "train", plant_params("tt"))
    await h.begin()
    await h.load_table()
    await h.start()
    status = await h.wait_done()
    if status["zcal_flag"]:
        # a flagged calibration stops the training with every code held
        drive, odt = table.reset_codes()
        held = {"pu34": drive, "pd34": drive, "pu_odt": odt, "pd_odt": odt}
        codes = await h.codes()
        h.check(status["state"] == STATES["fail"] and codes == held, f"codes {codes} not held after a flagged calibration")
        h.check(known(dut.en_ref) == 1 and known(dut.en_cal) == 0, "reference dropped or mirrors left on")
        count_pu, count_pd = await h.counts()
        dqs_code, gate_ui = await h.position()
        outcome = {"count_pu": count_pu, "count_pd": count_pd, "flagged": 1, **codes,
                   "dqs_code": dqs_code, "gate_ui": gate_ui, "dq_code": known(dut.dq_code),
                   "trace": [0xFFFF] * 32}
    else:
        # the model bench's read_window row judges the window's width, so training for the
        # model and the lane asks only for a run
        outcome = await verify_good(h, status, fewest=1)
    results["train"] = outcome
    h.end()


@cocotb.test()
async def train_traffic(dut):
    """Training and traffic around the parameters given to the bench, recorded whatever the outcome."""
    h = Harness(dut, "train_traffic", plant_params("tt"))
    await h.begin()
    await h.load_table()
    await h.start()
    status = await h.wait_done()
    dqs_code, gate_ui = await h.position()
    trace = await h.trace()
    bits = errors = 0
    if status["state"] == STATES["traffic"]:
        bits, errors = await h.traffic()
    h.end()
    results["train_traffic"] = {
        "state": status["state"], "trained": status["trained"], "centre_flag": status["centre_flag"],
        "cut_run": status["cut_run"], "dqs_code": dqs_code, "gate_ui": gate_ui,
        "passes": [entry["pass"] for entry in trace], "traffic_bits": bits, "traffic_errors": errors,
        "word_mismatches": sum(h.mismatches),
    }
    save()


async def good_case(dut, corner):
    h = Harness(dut, f"good_{corner}", NOMINAL[corner])
    await h.begin()
    outcome = await good_training(h, "centre" if corner == "ff" else "none")
    results["cases"][h.name]["outcome"] = outcome
    await h.apb.write(0xFF0, 0, error_expected=True)
    await h.apb.read(0xFF0, error_expected=True)
    h.end()


@cocotb.test()
async def good_tt(dut):
    await good_case(dut, "tt")


@cocotb.test()
async def good_ss(dut):
    await good_case(dut, "ss")


@cocotb.test()
async def good_ff(dut):
    await good_case(dut, "ff")


async def zq_case(dut, state):
    h = Harness(dut, f"zq_{state}", NOMINAL["tt"])
    h.plant.zq = state
    await h.begin()
    status, codes, reset_codes = await failed_training(h, "zcal_flag")
    count_pu, count_pd = await h.counts()
    extreme = 0 if state == "open" else 127
    h.check((count_pu, count_pd) == (extreme, extreme), f"counts {count_pu}, {count_pd} with ZQ {state}")
    held = h.check(codes == reset_codes, f"codes {codes} not held at {reset_codes}")
    results["cases"][h.name]["flagged_and_held"] = int(status["zcal_flag"] == 1 and held and known(dut.en_ref) == 1)
    h.end()


@cocotb.test()
async def zq_open(dut):
    await zq_case(dut, "open")


@cocotb.test()
async def zq_short(dut):
    await zq_case(dut, "short")


@cocotb.test()
async def recal_fails_while_trained(dut):
    h = Harness(dut, "recal_fail", NOMINAL["tt"])
    await h.begin()
    outcome = await good_training(h)
    codes = await h.codes()
    h.plant.zq = "open"
    h.compares = 0
    await h.apb.write(CTRL, 2)
    await ClockCycles(dut.clk, 40)
    h.check((await h.status())["zcal_busy"] == 1, "recalibration did not start")
    await ClockCycles(dut.clk, 2000)
    status = await h.status()
    h.check(status["zcal_busy"] == 0 and status["zcal_flag"] == 1, "failed recalibration not flagged")
    h.check(status["state"] == STATES["traffic"] and status["trained"] == 1, "traffic stopped by a failed recalibration")
    h.check(await h.codes() == codes, "codes changed by a failed recalibration")
    h.check(known(dut.en_ref) == 1 and known(dut.en_cal) == 0, "reference dropped or mirrors left on")
    await h.traffic()
    h.plant.zq = None
    await h.apb.write(CTRL, 2)
    await ClockCycles(dut.clk, 2000)
    status = await h.status()
    h.check(status["zcal_flag"] == 0 and await h.codes() == codes, "a good recalibration after a failed one did not clear the flag")
    h.check(outcome["trace"] is not None, "no trace")
    h.end()


@cocotb.test()
async def dqs_missing(dut):
    h = Harness(dut, "dqs_missing", NOMINAL["tt"])
    h.plant.dqs_missing = True
    await h.begin()
    await failed_training(h, "gate_flag")
    dqs_code, gate_ui = await h.position()
    h.check((dqs_code, gate_ui) == (16, 7), f"DQS code {dqs_code} and gate {gate_ui} not held")
    h.end()


async def stuck_case(dut, level):
    h = Harness(dut, f"dq_stuck_{level}", NOMINAL["tt"])
    h.plant.dq_stuck = level
    await h.begin()
    await failed_training(h, "centre_flag")
    trace = await h.trace()
    h.check(not any(entry["pass"] for entry in trace), "a code passed with DQ stuck")
    dqs_code, gate_ui = await h.position()
    h.check((dqs_code, gate_ui) == (16, 7), f"DQS code {dqs_code} and gate {gate_ui} not held")
    results["cases"][h.name]["trace"] = [entry["errors"] for entry in trace]
    h.end()


@cocotb.test()
async def dq_stuck_0(dut):
    await stuck_case(dut, 0)


@cocotb.test()
async def dq_stuck_1(dut):
    await stuck_case(dut, 1)


@cocotb.test()
async def eye_cut_at_code_31(dut):
    h = Harness(dut, "eye_cut", cut_at_code_31(NOMINAL["tt"]))
    await h.begin()
    status, _, _ = await failed_training(h, "centre_flag")
    h.check(status["cut_run"] == 1, "the run cut at code 31 is not flagged")
    trace = await h.trace()
    h.check(trace[31]["pass"] == 1, "code 31 does not pass, so the case tests nothing")
    h.end()


async def timeout_case(dut, step, clocks):
    h = Harness(dut, f"timeout_{step}", NOMINAL["tt"])
    await h.begin()
    await h.apb.write(TIMEOUTS[step], clocks)
    await h.load_table()
    await h.start()
    status = await h.wait_done()
    h.check(status["state"] == STATES["fail"] and status["timeout"] == 1, f"no time-out in the {step} step")
    h.check(status["timeout_step"] == STATES[step], f"time-out in step {status['timeout_step']}, not {step}")
    h.check(known(dut.en_cal) == 0 and known(dut.en_ref) == 1, "mirrors on or reference off after a time-out")
    dqs_code, gate_ui = await h.position()
    h.check((dqs_code, gate_ui) == (16, 7), f"DQS code {dqs_code} and gate {gate_ui} not held")
    codes = await h.codes()
    if step == "zcal":
        expected = table.reset_codes()
        h.check(codes == {"pu34": expected[0], "pd34": expected[0], "pu_odt": expected[1], "pd_odt": expected[1]},
                f"codes {codes} not held after a calibration time-out")
    else:
        h.check(codes["pu34"] == table.code(h.expected_count("pu"), table.DRIVE_OHM),
                "calibrated codes lost after a later time-out")
    h.end()


@cocotb.test()
async def timeout_zcal(dut):
    await timeout_case(dut, "zcal", 300)


@cocotb.test()
async def timeout_gate(dut):
    await timeout_case(dut, "gate", 60)


@cocotb.test()
async def timeout_centre(dut):
    await timeout_case(dut, "centre", 1000)


@cocotb.test()
async def timeout_final(dut):
    await timeout_case(dut, "final", 20)


@cocotb.test()
async def reset_in_every_state(dut):
    h = Harness(dut, "reset_every_state", NOMINAL["tt"])
    await h.begin()
    sequencer = dut.u_logic.u_seq.state
    search = dut.u_logic.u_zcal.state
    # the sequencer's states, and the calibration's precharge, compare and decide steps
    targets = [(name, sequencer, STATES[name]) for name in STATES]
    targets[2:2] = [("zcal precharge", search, 2), ("zcal compare", search, 4), ("zcal decide", search, 5)]
    for name, signal, value in targets:
        h.plant.zq = "open" if name == "fail" else None
        h.queues = [deque() for _ in range(LANES)]
        if name != "idle":
            await h.start()
            if not await h.wait_state(signal, value):
                continue
        for _ in range(3):
            await FallingEdge(dut.clk)
        dut.rst_n.value = 0
        await Timer(1, "ns")
        h.check_reset_outputs(f"after reset in {name}")
        await h.reset()
        h.check_reset_outputs(f"after release in {name}", values=False)
        h.check(known(dut.u_logic.u_seq.state) == STATES["idle"], f"not idle after reset in {name}")
    h.plant.zq = None
    h.queues = [deque() for _ in range(LANES)]
    h.compares = 0
    await good_training(h)
    h.end()


def codes_of(count_pu, count_pd):
    return {"write": (table.code(count_pu, table.DRIVE_OHM), table.code(count_pd, table.DRIVE_OHM)),
            "read": (table.code(count_pu, table.ODT_SIDE_OHM), table.code(count_pd, table.ODT_SIDE_OHM))}


def judge_windows(h, windows, before, after, what):
    """Every window carries the codes before, up to one gap, and the codes after from that gap on."""
    h.check(windows, f"no write or read window {what}")
    for window in windows:
        if not h.check(window["codes"] in (before[window["kind"]], after[window["kind"]]),
                       f"{window['kind']} window at {window['ns']} ns {what} has codes {window['codes']}, "
                       f"neither {before[window['kind']]} nor {after[window['kind']]}"):
            return
    changed = [window["gap"] for window in windows if window["codes"] == after[window["kind"]]]
    first = min(changed) if changed else None
    for window in windows:
        expected = after if first is not None and window["gap"] >= first else before
        h.check(window["codes"] == expected[window["kind"]],
                f"{window['kind']} window at {window['ns']} ns {what} has codes {window['codes']}, "
                f"not {expected[window['kind']]}, so the codes changed outside a gap")
    return first


@cocotb.test()
async def recal_shifted_in_traffic(dut):
    # recalibrations while trained, to counts one above and back, with loads that fall on all
    # eight word clocks of the traffic's period
    h = Harness(dut, "recal_shifted", NOMINAL["tt"])
    await h.begin()
    outcome = await good_training(h)
    h.watch_codes()
    base = (h.expected_count("pu"), h.expected_count("pd"))
    before = codes_of(*base)
    load_phases = []

    async def loads():
        while True:
            await RisingEdge(dut.u_logic.cal_load)
            # read after the edge, once every register has taken its new value
            await FallingEdge(dut.clk)
            load_phases.append(known(dut.u_logic.u_seq.engine_phase))

    h.tasks.append(cocotb.start_soon(loads()))
    for attempt in range(8):
        shift = 1 if attempt % 2 == 0 else 0
        h.plant.params["count_pu"] = NOMINAL["tt"]["count_pu"] + shift
        h.plant.params["count_pd"] = NOMINAL["tt"]["count_pd"] + shift
        counts = (base[0] + shift, base[1] + shift)
        after = codes_of(*counts)
        h.check(after != before, f"counts {counts} give the codes of {base}, so the case tests nothing")
        # one word clock more start-up wait each time moves the load by one phase
        await h.apb.write(STARTUP, 800 + attempt)
        # each request starts at the same traffic phase, so the start-up wait alone moves the load
        while True:
            await FallingEdge(dut.clk)
            if known(dut.u_logic.u_seq.engine_phase) == 0:
                break
        started = get_sim_time("ns")
        await h.apb.write(CTRL, 2)
        await ClockCycles(dut.clk, 40)
        h.check((await h.status())["zcal_busy"] == 1, f"recalibration {attempt} did not start")
        for _ in range(40):
            await ClockCycles(dut.clk, 50)
            if (await h.status())["zcal_busy"] == 0:
                break
        await ClockCycles(dut.clk, 40)
        status = await h.status()
        h.check(status["state"] == STATES["traffic"] and status["trained"] == 1 and status["zcal_busy"] == 0
                and status["zcal_flag"] == 0 and status["timeout"] == 0, f"recalibration {attempt} ended with {status}")
        h.check(await h.counts() == counts, f"recalibration {attempt} found {await h.counts()}, not {counts}")
        codes = await h.codes()
        h.check((codes["pu34"], codes["pd34"], codes["pu_odt"], codes["pd_odt"]) == after["write"] + after["read"],
                f"recalibration {attempt} left codes {codes}, not {after}")
        windows = [window for window in h.windows if window["ns"] > started]
        first = judge_windows(h, windows, before, after, f"after recalibration {attempt}")
        h.check(first is not None and {w["kind"] for w in windows if w["gap"] >= first} == {"write", "read"},
                f"the new codes of recalibration {attempt} never reached a write and a read window")
        before = after
    h.check(sorted(load_phases) == list(range(8)),
            f"codes loaded at traffic phases {load_phases}, not once at each of the eight")
    h.check(h.plant.unsettled == 0, f"{h.plant.unsettled} comparator decisions clocked before the inputs settled")
    await h.traffic()
    h.check_scoreboard(40)
    moved = [window for window in h.windows if "moved" in window]
    results["cases"][h.name]["outcome"] = {"load_phases": load_phases, "windows": len(h.windows),
                                           "windows_moved": len(moved), "trace": outcome["trace"]}
    h.end()


@cocotb.test()
async def recal_timeout_in_traffic(dut):
    h = Harness(dut, "recal_timeout", NOMINAL["tt"])
    await h.begin()
    await good_training(h)
    h.watch_codes()
    held = await h.codes()
    counts = await h.counts()
    before = codes_of(*counts)
    h.plant.params["count_pu"] = NOMINAL["tt"]["count_pu"] + 1
    h.plant.params["count_pd"] = NOMINAL["tt"]["count_pd"] + 1
    started = get_sim_time("ns")
    # shorter than the start-up wait, so the recalibration never reaches its search
    await h.apb.write(TIMEOUTS["zcal"], 300)
    await h.apb.write(CTRL, 2)
    await ClockCycles(dut.clk, 40)
    h.check((await h.status())["zcal_busy"] == 1, "recalibration did not start")
    await ClockCycles(dut.clk, 1500)
    status = await h.status()
    h.check(status["timeout"] == 1 and status["timeout_step"] == STATES["zcal"] and status["zcal_busy"] == 0,
            f"recalibration did not time out: {status}")
    h.check(status["state"] == STATES["traffic"] and status["trained"] == 1, "traffic stopped by a recalibration time-out")
    h.check(await h.codes() == held and await h.counts() == counts, "codes or counts changed by a recalibration time-out")
    h.check(known(dut.en_ref) == 1 and known(dut.en_cal) == 0 and known(dut.fault) == 1,
            "reference off, mirrors on or fault pin low after a recalibration time-out")
    await h.traffic()
    windows = [window for window in h.windows if window["ns"] > started]
    judge_windows(h, windows, before, before, "after the timed-out recalibration")
    h.check_scoreboard(40)
    results["cases"][h.name]["outcome"] = {"windows": len(windows), "codes": held}
    h.end()


@cocotb.test()
async def zcal_startup_short(dut):
    # 20 word clocks, 200 ns, against the reference's 1350 ns at tt
    h = Harness(dut, "zcal_startup_short", NOMINAL["tt"])
    await h.begin()
    await h.apb.write(STARTUP, 20)
    await h.load_table()
    await h.start()
    status = await h.wait_done()
    count_pu, count_pd = await h.counts()
    expected = (h.expected_count("pu"), h.expected_count("pd"))
    h.check(h.plant.unsettled > 0, "no comparator decision came before its inputs settled, so the case tests nothing")
    right = (count_pu, count_pd) == expected and status["zcal_flag"] == 0
    h.check(not right, f"calibration reached the right counts {expected} unflagged with comparators clocked early")
    results["cases"][h.name]["outcome"] = {"counts": [count_pu, count_pd], "expected": list(expected),
                                           "zcal_flag": status["zcal_flag"], "state": status["state"],
                                           "unsettled": h.plant.unsettled}
    h.end()


@cocotb.test()
async def zcal_settle_one_clock(dut):
    # the shortest settle that the register gives, one word clock, is longer than the node's
    h = Harness(dut, "zcal_settle_one_clock", NOMINAL["tt"])
    await h.begin()
    await h.apb.write(ZCAL_TIMING, 2 << 16 | 1 << 8 | 2)
    outcome = await good_training(h)
    results["cases"][h.name]["outcome"] = {"counts": [outcome["count_pu"], outcome["count_pd"]],
                                           "unsettled": h.plant.unsettled}
    h.end()
