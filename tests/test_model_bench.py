import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import model_bench as bench
from model import table
from model.plant import NOMINAL, PlantError

ROOT = Path(__file__).resolve().parent.parent


def test_read_errors_pass_inside_the_eye_only():
    params = {"dq_ps": 1000.0, "strobe_code0_ps": 1000.0, "strobe_code31_ps": 1000.0 + 31 * 25.0, "read_eye_ui": 0.6}
    errors = bench.read_errors(params, 0.05)
    assert [code for code, count in enumerate(errors) if count == 0] == list(range(7, 19))
    assert set(errors[:7] + errors[19:]) == {64}
    # a late strobe path moves the window to lower codes
    params["strobe_code0_ps"] += 100.0
    params["strobe_code31_ps"] += 100.0
    errors = bench.read_errors(params, 0.05)
    assert [code for code, count in enumerate(errors) if count == 0] == list(range(3, 15))


def test_read_errors_need_every_figure():
    with pytest.raises(KeyError):
        bench.read_errors({"dq_ps": 0.0, "strobe_code0_ps": 0.0, "read_eye_ui": 0.6}, 0.0)


def test_delays_pair_edges_in_order():
    t_in = np.array([0.0, 1.25, 2.5, 3.75]) * 1e-9
    assert bench.ordered_delay(t_in, np.concatenate([[-1e-9], t_in + 9e-9])) == pytest.approx(9e-9)
    with pytest.raises(bench.BenchError):
        bench.ordered_delay(t_in, t_in[:3] + 9e-9)


def test_ending_delay_counts_a_lost_first_edge():
    t_in = np.array([0.0, 1.25, 2.5, 3.75]) * 1e-9
    # a delay longer than the strobe period still pairs each edge with its own
    delay, lost = bench.ending_delay(t_in, t_in[1:] + 11.4e-9)
    assert delay == pytest.approx(11.4e-9)
    assert lost == 1
    delay, lost = bench.ending_delay(t_in, t_in + 10.1e-9)
    assert delay == pytest.approx(10.1e-9)
    assert lost == 0
    with pytest.raises(bench.BenchError):
        bench.ending_delay(t_in, np.array([]))
    with pytest.raises(bench.BenchError):
        bench.ending_delay(t_in, np.concatenate([t_in, t_in + 0.3e-9]) + 10e-9)


def test_codes_come_from_the_search():
    counts, codes = bench.train_codes({"count_pu": 73.3, "count_pd": 74.9})
    assert counts == {"pu": 73, "pd": 74}
    assert codes["pu34"] == table.code(73, table.DRIVE_OHM)
    assert codes["pd_odt"] == table.code(74, table.ODT_SIDE_OHM)


def test_missing_or_garbled_output_raises(tmp_path):
    env = {"SIGNOFF_DIR": str(tmp_path)}
    with pytest.raises(bench.BenchError):
        bench.table_of(env, "absent", 3)
    (tmp_path / "model_short.txt").write_text("0 1\n1 2\n")
    with pytest.raises(bench.BenchError):
        bench.table_of(env, "short", 3)
    with pytest.raises(bench.BenchError):
        bench.echoed("@@ pu0 0.5\n", ["pu0", "pd0"])


def test_bench_without_its_environment_fails():
    clean = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "model_bench.py")], env=clean,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    assert "missing environment" in run.stderr


def test_logic_counts_are_checked_against_the_search():
    trained = {"count_pu": 73, "count_pd": 74, "flagged": 0}
    assert bench.training_mismatches(trained, {"pu": 73, "pd": 74}) == []
    # unequal counts in both orders, on each side
    assert len(bench.training_mismatches(trained, {"pu": 74, "pd": 74})) == 1
    assert len(bench.training_mismatches(trained, {"pu": 73, "pd": 73})) == 1
    assert len(bench.training_mismatches(dict(trained, count_pd=75), {"pu": 73, "pd": 74})) == 1
    assert "flags" in bench.training_mismatches(dict(trained, flagged=1), {"pu": 73, "pd": 74})[0]
    with pytest.raises(bench.BenchError):
        bench.training_mismatches(dict(trained, flagged=None), {"pu": 73, "pd": 74})
    with pytest.raises(KeyError):
        bench.training_mismatches({"count_pu": 73}, {"pu": 73, "pd": 74})


def test_logic_training_needs_every_plant_parameter(tmp_path):
    params = dict(NOMINAL["tt"])
    del params["gate_ps"]
    with pytest.raises(PlantError):
        bench.logic_training(params, tmp_path)
    assert not any(tmp_path.iterdir())
