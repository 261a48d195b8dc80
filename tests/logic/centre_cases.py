import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

from logic import centre_of


def pattern(*runs):
    codes = [0] * 32
    for start, stop in runs:
        for code in range(start, stop + 1):
            codes[code] = 1
    return codes


# an interior run tied with a cut one at either end, longer cut runs, and both orders of two interior runs
PATTERNS = {
    "tie_cut_at_31": pattern((10, 16), (25, 31)),
    "tie_cut_at_0": pattern((0, 6), (15, 21)),
    "longer_cut_at_31": pattern((4, 8), (20, 31)),
    "interior_longer_first": pattern((3, 13), (18, 21)),
    "interior_longer_second": pattern((3, 6), (12, 22)),
    "equal_interior_runs": pattern((3, 6), (12, 15)),
    "cut_only": pattern((22, 31)),
    "all_pass": [1] * 32,
    "none_pass": [0] * 32,
    "single_code": pattern((17, 17)),
}


@cocotb.test()
async def centre_choice(dut):
    failures = []
    cocotb.start_soon(Clock(dut.clk, 10, "ns").start())
    dut.rst_n.value = 0
    dut.clear.value = 0
    dut.valid.value = 0
    dut.code.value = 0
    dut.pass_code.value = 0
    for _ in range(2):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    for name, passes in PATTERNS.items():
        dut.clear.value = 1
        await FallingEdge(dut.clk)
        dut.clear.value = 0
        for code, passed in enumerate(passes):
            dut.valid.value = 1
            dut.code.value = code
            dut.pass_code.value = passed
            await FallingEdge(dut.clk)
        dut.valid.value = 0
        await FallingEdge(dut.clk)
        expected = centre_of(passes)
        found = int(dut.found.value)
        centre = int(dut.centre.value) if found else None
        if centre != expected:
            failures.append(f"centre {name}: chose {centre}, the rule gives {expected}")
        if int(dut.cut_run.value) != int(passes[0] or passes[31]):
            failures.append(f"centre {name}: cut run flag {int(dut.cut_run.value)}")
    Path(os.environ["LOGIC_RESULTS"]).write_text(json.dumps({"failures": failures}))
