import re
from pathlib import Path

import dly_pulse_post
import model_bench

ROOT = Path(__file__).resolve().parent.parent


def reset_values(path):
    return [int(value) for value in re.findall(r"DQ_CODE_RESET = 5'd(\d+)", (ROOT / path).read_text())]


def test_every_copy_of_the_dq_code_reset_value_agrees():
    code = model_bench.DQ_CODE
    for path in ("rtl/apb_regs.sv", "rtl/ginzq_logic.sv", "tests/logic/ginzq_tb.sv"):
        assert reset_values(path) == [code], path
    assert dly_pulse_post.CODES[0] == code
    assert re.search(rf"^\.param cdq={code}$", (ROOT / "benches/rx.sp").read_text(), re.M)
    cases = (ROOT / "tests/logic/cases.py").read_text()
    assert re.search(rf'"dq_code": {code}, "dqs_code"', cases)


def test_delay_bench_sets_the_dq_code_on_its_dq_path():
    text = (ROOT / "benches/dqs_delay.sp").read_text()
    pins = re.search(r"^xdq vdd vddq 0 core_dq vref dbias en (\w+) (\w+) (\w+) (\w+) (\w+) st", text, re.M)
    assert pins, "no dq path instance in the delay bench"
    bits = "".join("1" if pin == "dq_high" else "0" for pin in pins.groups())
    assert all(pin in ("dq_high", "dq_low") for pin in pins.groups())
    assert int(bits, 2) == model_bench.DQ_CODE
