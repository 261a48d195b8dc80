import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import lane  # noqa: E402
import write  # noqa: E402


def record(temper, vddq):
    t = np.linspace(0, 120e-9, 50)
    return {"time": t, "temper": np.full_like(t, temper), "vddq": np.full_like(t, vddq),
            "dram_dq": np.zeros_like(t), "pad_dq": np.zeros_like(t)}


class Finished:
    def __init__(self, data):
        self.data = data

    def finish(self):
        return self.data

    def cpu_per_ns(self):
        return 1.0

    def kill(self):
        pass


ENV = {"SIGNOFF_VDDQ": "1.71", "SIGNOFF_VDD": "1.71", "SIGNOFF_TEMP": "-40", "SIGNOFF_DIR": "."}


@pytest.mark.parametrize("temper, vddq", [(125.0, 1.71), (-40.0, 1.8)])
def test_deck_at_another_condition_fails(monkeypatch, temper, vddq):
    monkeypatch.setattr(write, "codes_at_corner", lambda env: {"pu34": 94, "pd34": 88})
    monkeypatch.setattr(lane, "write_deck", lambda env, codes, prbs: ("", 1e-7, []))
    monkeypatch.setattr(lane, "Simulation", lambda *args: Finished(record(temper, vddq)))
    monkeypatch.setattr(lane, "write_results", lambda *args: {"eye": None, "pad0": 0.0})
    with pytest.raises(lane.BenchError, match="ran at"):
        write.run(ENV, [])


def test_missing_temperature_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    for name, value in ENV.items():
        if name != "SIGNOFF_TEMP":
            monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_125C_1v71")
    monkeypatch.setattr(write, "codes_at_corner", lambda env: {"pu34": 94, "pd34": 88})
    monkeypatch.setattr(lane, "write_deck", lambda env, codes, prbs: ("", 1e-7, []))
    monkeypatch.setattr(lane, "Simulation", lambda *args: Finished(record(-40.0, 1.71)))
    monkeypatch.setattr(lane, "write_results", lambda *args: {"eye": None, "pad0": 0.0})
    assert write.main() == 1
