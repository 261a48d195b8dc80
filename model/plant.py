import math
import random

UI_PS = 625.0
PREAMBLE_UI = 6
FIRST_EDGE_UI = 8
BURST = 8
GATE_UI = 4

# the gate must open this long before a strobe edge to pass it whole
GATE_SETUP_PS = 100.0

# a shorted ZQ is held at the reference's current limit, 2.8 to 3.8 times 60 uA
SHORT_CURRENT_RATIO = 3.3

KEYS = ("count_pu", "count_pd", "strobe_code0_ps", "strobe_code31_ps", "dq_ps", "dq_code",
        "read_eye_ui", "gate_ps")

# The first strobe edge out of the preamble, and the start and end of a bit 0 that follows
# the opposite level, come this much later than the steady ones. The bit 0 figures are the
# latest start and the earliest end over both senses of bit 0. Parameters without them
# treat the first edge and bit as steady.
FIRST_KEYS = ("strobe_first_ps", "dq_first_ps", "dq_first_end_ps")

# Parameters for the logic bench, which has no corner simulations of its own.
# Counts are the zcal bench's schematic runs with the k = 400 mirrors
# (75/77 at tt, 86/96 at ss, 65/64 at ff), put half a unit above the count
# found. The slow read timing is the model bench's characterisation at
# ss_125C_1v71 with bit 0 seen in both senses (signoff sim model on commit
# 3b66b00). The typical read timing is typed in from the model bench at
# tt_025C_1v80 on commit b16ee53, with the delay line and DQ code of that
# time, and the fast one from ff_n40C_1v89 on commit eb8c43f, which saw bit
# 0 only as a 1 after 0s. Neither measured the end of bit 0, so they carry no
# dq_first_end_ps. All delays run from the DRAM pin through the channel.
NOMINAL = {
    "tt": {
        "corner": "tt_025C_1v80",
        "count_pu": 75.5, "count_pd": 77.5,
        "strobe_code0_ps": 9794.7, "strobe_code31_ps": 10892.5,
        "dq_ps": 10089.8, "dq_code": 9,
        "read_eye_ui": 0.929,
        "gate_ps": 4668.4,
    },
    "ss": {
        "corner": "ss_125C_1v71",
        "count_pu": 86.5, "count_pd": 96.5,
        "strobe_code0_ps": 9874.6, "strobe_code31_ps": 10667.1,
        "strobe_first_ps": 92.2,
        "dq_ps": 10006.4, "dq_code": 5, "dq_first_ps": -4.7, "dq_first_end_ps": -147.5,
        "read_eye_ui": 0.652,
        "gate_ps": 4761.9,
    },
    "ff": {
        "corner": "ff_n40C_1v89",
        "count_pu": 65.5, "count_pd": 64.5,
        "strobe_code0_ps": 9304.7, "strobe_code31_ps": 9952.6,
        "strobe_first_ps": 75.3,
        "dq_ps": 9399.2, "dq_code": 5, "dq_first_ps": -21.6,
        "read_eye_ui": 0.742,
        "gate_ps": 4607.9,
    },
}


def first_bit_window(params):
    """Late start and early end (UI) of bit 0 after the opposite level; only what narrows its window counts."""
    return max(params["dq_first_ps"], 0.0) / UI_PS, min(params["dq_first_end_ps"], 0.0) / UI_PS


# Settling of the calibration comparators' inputs. The reference and the array bias lines
# are ready this long after the later of en_ref and en_cal: the zcal bench's ready_ns on
# the schematic (the whole run on commit ba9084d), with the slowest figure for a corner not
# listed. The transistor search started 200 ns after the enables ends at 15/3 (tt), 7/3 (ss)
# and 31/7 (ff). Its counts at the three corners stay those of a 59.5 ns settle with the
# comparators clocked 2.5 ns after the precharge ends, and 1.5 ns moves ss by two.
READY_NS = {"tt_025C_1v80": 1350.0, "ss_125C_1v71": 1980.0, "ff_n40C_1v89": 1134.0}
NODE_SETTLE_NS = 2.5

# a decision clocked before its inputs settle is a coin toss from this seed
UNSETTLED_SEED = 5


class PlantError(ValueError):
    pass


def _number(params, key):
    if key not in params:
        raise PlantError(f"plant parameters lack {key}")
    value = params[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlantError(f"plant parameter {key} is not a finite number: {value!r}")
    return float(value)


class Plant:
    """The analog slice as the logic sees it, from a corner's parameters.

    Flags set by a testbench: zq ('open', 'short' or None), dqs_missing,
    dq_stuck (0, 1 or None) and bias_on, which follows en_ref because the
    delay lines are biased from the ZQ reference. gate_length is the run of
    gate bits in UI.
    """

    def __init__(self, params):
        self.params = dict(params)
        for key in KEYS:
            _number(self.params, key)
        for key in FIRST_KEYS:
            self.params[key] = _number(self.params, key) if key in self.params else 0.0
            if abs(self.params[key]) >= UI_PS / 2:
                raise PlantError(f"{key} of {self.params[key]} ps is not within half a UI")
        if not 0 < self.params["read_eye_ui"] <= 1:
            raise PlantError(f"read eye of {self.params['read_eye_ui']} UI is outside (0, 1]")
        if self.params["strobe_code31_ps"] <= self.params["strobe_code0_ps"]:
            raise PlantError("strobe delay must rise from code 0 to code 31")
        dq_code = self.params["dq_code"]
        if isinstance(dq_code, float) and dq_code.is_integer():
            dq_code = int(dq_code)
        if not isinstance(dq_code, int) or not 0 <= dq_code <= 31:
            raise PlantError(f"DQ code {dq_code!r} is not a code of 0 to 31")
        self.params["dq_code"] = dq_code
        self.zq = None
        self.dqs_missing = False
        self.dq_stuck = None
        self.bias_on = True
        self.gate_length = GATE_UI
        self.ready_ns = READY_NS.get(self.params.get("corner"), max(READY_NS.values()))
        self.unsettled = 0
        self._toss = random.Random(UNSETTLED_SEED)

    def step_ps(self):
        return (self.params["strobe_code31_ps"] - self.params["strobe_code0_ps"]) / 31

    def strobe_ps(self, code):
        return self.params["strobe_code0_ps"] + _code(code) * self.step_ps()

    def dq_ps(self, dq_code=None):
        if dq_code is None:
            return self.params["dq_ps"]
        # the DQ path carries a copy of the strobe's delay line
        return self.params["dq_ps"] + (_code(dq_code) - self.params["dq_code"]) * self.step_ps()

    def compare(self, side, count, since_enable_ns, since_precharge_ns):
        """Comparator decision for a search count: 1 asks for more units.

        since_enable_ns runs from the later of en_ref and en_cal rising, and
        since_precharge_ns from the end of the node's precharge, to the
        comparator clock. Clocked sooner than ready_ns or NODE_SETTLE_NS, the
        decision is unsettled and counted in unsettled.
        """
        if side not in ("pu", "pd"):
            raise PlantError(f"side must be 'pu' or 'pd', not {side!r}")
        if isinstance(count, bool) or not isinstance(count, int) or not 0 <= count <= 127:
            raise PlantError(f"count {count!r} is not a 7-bit count")
        for name, value in (("since_enable_ns", since_enable_ns), ("since_precharge_ns", since_precharge_ns)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise PlantError(f"{name} of {value!r} is not a time")
        if since_enable_ns < self.ready_ns or since_precharge_ns < NODE_SETTLE_NS:
            self.unsettled += 1
            return self._toss.getrandbits(1)
        balance = self.params[f"count_{side}"]
        if self.zq == "open":
            balance = 0.0
        elif self.zq == "short":
            balance *= SHORT_CURRENT_RATIO
        elif self.zq is not None:
            raise PlantError(f"unknown ZQ state {self.zq!r}")
        return int(count < balance)

    def read_burst(self, bits, dqs_code, gate_ui, dq_code=None):
        """Bits that the two des4 capture from one burst, None where no word is captured.

        Entries 0, 2, 4 and 6 are the rising des4's word, 1, 3, 5 and 7 the
        falling one's. A sample in a closed eye between two unequal bits, or
        outside the burst, is taken as wrong, the worst case. Bit 0 is taken
        to follow the opposite level, so its eye opens dq_first_ps late and
        closes dq_first_end_ps late, and the first strobe edge comes
        strobe_first_ps late. Only a late start and an early end count.
        """
        bits = [int(b) for b in bits]
        if len(bits) != BURST or any(b not in (0, 1) for b in bits):
            raise PlantError(f"a burst is {BURST} bits of 0 or 1, not {bits!r}")
        gate_ui = _code(gate_ui)
        sent = bits if self.dq_stuck is None else [int(self.dq_stuck)] * BURST
        if self.dqs_missing or not self.bias_on:
            return [None] * BURST

        strobe = self.strobe_ps(dqs_code)
        dq = self.dq_ps(dq_code)
        edges = [(FIRST_EDGE_UI + k) * UI_PS + strobe for k in range(BURST)]
        edges[0] += self.params["strobe_first_ps"]
        late_start, early_end = first_bit_window(self.params)
        opened = gate_ui * UI_PS + self.params["gate_ps"]
        lowered = (gate_ui + self.gate_length) * UI_PS + self.params["gate_ps"]

        # an open gate on the undriven pair lets in one stray edge of each sense
        stray = opened < PREAMBLE_UI * UI_PS + strobe
        passing = [k for k in range(BURST) if stray or opened + GATE_SETUP_PS <= edges[k]]
        if not stray and (not passing or edges[passing[0]] >= lowered):
            # the gate fell before any strobe edge reached it
            passing = []

        # stbuf closes after the fourth fall it counts, a stray one included
        falls = [k for k in passing if k % 2]
        counted = 3 if stray else 4
        if len(falls) >= counted:
            last = falls[counted - 1]
            passing = [k for k in passing if k <= last]
            # a gate still high then keeps the strobe open, and the stray edges after
            # the postamble shift the words of the next read at this gate
            if lowered > edges[last]:
                stray = True
        passed = [k in passing for k in range(BURST)]

        def sample(k):
            position = (edges[k] - FIRST_EDGE_UI * UI_PS - dq) / UI_PS
            index = math.floor(position)
            fraction = position - index
            half = self.params["read_eye_ui"] / 2
            opens = 0.5 - half + (late_start if index == 0 else 0.0)
            closes = 0.5 + half + (early_end if index == 0 else 0.0)
            if opens <= fraction <= closes:
                neighbours = [index]
            elif fraction < opens:
                neighbours = [index - 1, index]
            else:
                neighbours = [index, index + 1]
            values = {sent[j] if 0 <= j < BURST else None for j in neighbours}
            if len(values) == 1 and None not in values:
                return values.pop()
            return 1 - bits[k]

        out = [None] * BURST
        for parity in (0, 1):
            seen = [k for k in range(parity, BURST, 2) if passed[k]]
            if stray:
                word = [1 - bits[parity]] + [sample(k) for k in seen[:3]]
            elif len(seen) == BURST // 2:
                word = [sample(k) for k in seen]
            else:
                continue
            if len(word) == BURST // 2:
                for j, value in enumerate(word):
                    out[parity + 2 * j] = value
        return out


def _code(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 31:
        raise PlantError(f"{code!r} is not a code of 0 to 31")
    return code
