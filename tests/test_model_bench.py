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
    params = {"dq_ps": 1000.0, "strobe_code0_ps": 1000.0, "strobe_code31_ps": 1000.0 + 31 * 25.0, "read_eye_ui": 0.6,
              "strobe_first_ps": 0.0, "dq_first_ps": 0.0, "dq_first_end_ps": 0.0}
    errors = bench.read_errors(params, 0.05)
    assert [code for code, count in enumerate(errors) if count == 0] == list(range(7, 19))
    assert set(errors[:7] + errors[19:]) == {64}
    # a late strobe path moves the window to lower codes
    params["strobe_code0_ps"] += 100.0
    params["strobe_code31_ps"] += 100.0
    errors = bench.read_errors(params, 0.05)
    assert [code for code, count in enumerate(errors) if count == 0] == list(range(3, 15))


def test_read_errors_of_the_first_bit():
    # codes 7 to 18 pass the steady bits, each code 25 ps, the window edges at phases 0.25 and 0.75
    params = {"dq_ps": 1000.0, "strobe_code0_ps": 1000.0, "strobe_code31_ps": 1000.0 + 31 * 25.0, "read_eye_ui": 0.6,
              "strobe_first_ps": 90.0, "dq_first_ps": 0.0, "dq_first_end_ps": 0.0}
    errors = bench.read_errors(params, 0.05)
    # a first edge 90 ps (0.144 UI) late leaves phase 0.04 code + 0.144 below 0.75, so codes 16 to 18
    # fail, each with the 10 bursts whose bit 0 turns
    assert [code for code, count in enumerate(errors) if count == 0] == list(range(7, 16))
    assert errors[16:19] == [10] * 3
    assert set(errors[:7] + errors[19:]) == {64}
    # a bit 0 that starts 90 ps late raises the window's low edge to 0.394, so codes 7 to 9 fail
    params.update(strobe_first_ps=0.0, dq_first_ps=90.0)
    errors = bench.read_errors(params, 0.05)
    assert [code for code, count in enumerate(errors) if count == 0] == list(range(10, 19))
    assert errors[7:10] == [10] * 3
    # an early first edge does the reverse of a late one
    params.update(strobe_first_ps=-90.0, dq_first_ps=0.0)
    errors = bench.read_errors(params, 0.05)
    assert [code for code, count in enumerate(errors) if count == 0] == list(range(10, 19))


def test_read_errors_at_the_end_of_the_first_bit():
    # the steady window of codes 7 to 18 as above; bit 0 starts on time and ends 90 ps (0.144 UI) early
    params = {"dq_ps": 1000.0, "strobe_code0_ps": 1000.0, "strobe_code31_ps": 1000.0 + 31 * 25.0, "read_eye_ui": 0.6,
              "strobe_first_ps": 0.0, "dq_first_ps": 0.0, "dq_first_end_ps": -90.0}
    errors = bench.read_errors(params, 0.05)
    # its window closes at 0.606, so codes 16 to 18, which a rule on the start alone passes, fail in
    # the 2 bursts whose bit 0 turns and differs from bit 1
    assert [code for code, count in enumerate(errors) if count == 0] == list(range(7, 16))
    assert errors[16:19] == [2] * 3
    # a late end widens nothing
    params["dq_first_end_ps"] = 90.0
    errors = bench.read_errors(params, 0.05)
    assert [code for code, count in enumerate(errors) if count == 0] == list(range(7, 19))
    # a late start and an early end together leave codes 10 to 15
    params.update(dq_first_ps=90.0, dq_first_end_ps=-90.0)
    errors = bench.read_errors(params, 0.05)
    assert [code for code, count in enumerate(errors) if count == 0] == list(range(10, 16))
    assert errors[7:10] == [10] * 3


def test_read_errors_need_every_figure():
    with pytest.raises(KeyError):
        bench.read_errors({"dq_ps": 0.0, "strobe_code0_ps": 0.0, "read_eye_ui": 0.6}, 0.0)
    params = {"dq_ps": 1000.0, "strobe_code0_ps": 1000.0, "strobe_code31_ps": 1775.0, "read_eye_ui": 0.6,
              "strobe_first_ps": 0.0, "dq_first_ps": 0.0}
    with pytest.raises(KeyError):
        bench.read_errors(params, 0.05)


def test_first_bit_is_measured_against_the_steady_edges():
    # bit 0 starts 40 ps late and ends 210 ps early against steady edges at 10 ns
    delays = np.array([10.04e-9, 9.79e-9, 10.01e-9, 9.99e-9, 10.01e-9, 9.99e-9])
    opens, closes, steady = bench.first_bit(delays)
    assert opens == pytest.approx(40e-12)
    assert closes == pytest.approx(-210e-12)
    assert steady == pytest.approx(10e-9)
    # the same edges swapped give the reverse signs
    opens, closes, _ = bench.first_bit(np.concatenate([delays[1::-1], delays[2:]]))
    assert (opens, closes) == pytest.approx((-210e-12, 40e-12))


def test_garbled_first_bit_raises():
    for delays in (np.array([10e-9, 10e-9, 10e-9]), np.array([10e-9, np.nan, 10e-9, 10e-9]),
                   np.array([10.4e-9, 10e-9, 10e-9, 10e-9]), np.array([10e-9, 9.6e-9, 10e-9, 10e-9]),
                   np.zeros((2, 4))):
        with pytest.raises(bench.BenchError):
            bench.first_bit(delays)


def test_first_window_takes_the_latest_start_and_earliest_end():
    rising, falling = (10e-12, -20e-12), (60e-12, -150e-12)
    assert bench.first_window(rising, falling) == pytest.approx((60e-12, -150e-12))
    assert bench.first_window(falling, rising) == pytest.approx((60e-12, -150e-12))
    # the worst start and the worst end from different senses, in both orders
    late, short = (60e-12, -20e-12), (10e-12, -150e-12)
    assert bench.first_window(late, short) == pytest.approx((60e-12, -150e-12))
    assert bench.first_window(short, late) == pytest.approx((60e-12, -150e-12))
    for senses in ((rising,), (rising, (60e-12,)), (rising, (1, 2, 3))):
        with pytest.raises(bench.BenchError):
            bench.first_window(*senses)


def test_delays_pair_edges_from_the_end():
    t_in = np.array([1e-9, 2.25e-9, 3.5e-9, 4.75e-9])
    # a stray edge before the burst and a late first edge
    t_out = np.concatenate([[5e-9], t_in + 9e-9 + np.array([90e-12, 0, 0, 0])])
    delays = bench.last_delays(t_in, t_out, 4)
    assert delays == pytest.approx([9.09e-9, 9e-9, 9e-9, 9e-9])
    assert bench.first_excess(delays) == pytest.approx(90e-12)
    assert bench.first_excess(delays[::-1] * 0 + np.array([9e-9, 9e-9, 9e-9, 9.09e-9])) == pytest.approx(-30e-12)
    # the first pulse lost at a long code: the last three still pair
    assert bench.last_delays(t_in, t_in[1:] + 11.4e-9, 3) == pytest.approx([11.4e-9] * 3)
    with pytest.raises(bench.BenchError):
        bench.last_delays(t_in, t_in[1:] + 11.4e-9, 4)
    with pytest.raises(bench.BenchError):
        bench.last_delays(t_in, np.array([]), 3)
    with pytest.raises(bench.BenchError):
        bench.last_delays(t_in[:2], t_in + 1e-9, 3)
    # an output that does not follow its input's spacing does not pair
    with pytest.raises(bench.BenchError):
        bench.last_delays(t_in, t_in + 9e-9 + np.array([0, 0, 0, 0.8e-9]), 4)


def test_first_edge_far_off_the_others_raises():
    with pytest.raises(bench.BenchError):
        bench.first_excess(np.array([9.4e-9, 9e-9, 9e-9]))
    with pytest.raises(bench.BenchError):
        bench.first_excess(np.array([8.6e-9, 9e-9, 9e-9]))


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


def test_gate_edge_is_the_last_rise_and_must_settle():
    t = np.linspace(0, 10e-9, 10001)
    vdd = 1.8
    # the first word's ones from 1 to 2 ns, the gate bit from 6 ns on
    gate = np.where((t > 1e-9) & (t < 2e-9) | (t > 6e-9), vdd, 0.0)
    assert bench.gate_edge(t, gate, vdd) == pytest.approx(6e-9, abs=2e-12)
    with pytest.raises(bench.BenchError):
        bench.gate_edge(t[t < 5e-9], gate[t < 5e-9], vdd)
    with pytest.raises(bench.BenchError):
        bench.gate_edge(t[t < 6.1e-9], gate[t < 6.1e-9], vdd)
    with pytest.raises(bench.BenchError):
        bench.gate_edge(t, np.zeros_like(t), vdd)


def test_gate_load_clocks_end_low_on_the_last_word_edge():
    ramp = bench.sources.ramp_time(bench.CLOCK_EDGE)
    rises = {800e6: 4, 400e6: 2, 200e6: 1}
    for frequency, rise in bench.CLOCK_RISE.items():
        points = bench.gate_load_clock(frequency, rise, 1.8)
        assert points[-1] == pytest.approx((bench.DATA_CHANGE + ramp / 2, 0.0))
        ups = [t for (t, v), (_, before) in zip(points[1:], points[:-1]) if v == 1.8 and before == 0.0]
        assert len(ups) == rises[frequency]


def test_after_load_keeps_the_run_and_moves_its_time():
    load = bench.GATE_LOAD
    data = np.array([[0.0, 1.0], [load / 2, 2.0], [load, 3.0], [load + 1e-9, 4.0], [load + 3e-9, 5.0]])
    kept = bench.after_load(data)
    assert kept[:, 0] == pytest.approx([0.0, 1e-9, 3e-9])
    assert kept[:, 1] == pytest.approx([3.0, 4.0, 5.0])
    assert data[2, 0] == load


def test_after_load_without_the_run_raises():
    with pytest.raises(bench.BenchError):
        bench.after_load(np.array([[0.0, 1.0], [bench.GATE_LOAD / 2, 1.0], [bench.GATE_LOAD, 1.0]]))
