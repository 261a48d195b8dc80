import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import model_bench as bench
from model import table
from model.plant import NOMINAL, PlantError
from model.prbs import prbs7

ROOT = Path(__file__).resolve().parent.parent


# 25 ps a code from phase 0 at code 0; a 0.6 UI eye less 0.05 UI of offset (40 mV at 1.28 V/ns) a side
# leaves phases 0.25 to 0.75 open, so codes 7 to 18
EYE = {"corner": "tt_025C_1v80", "count_pu": 75.5, "count_pd": 77.5, "dq_code": 5, "gate_ps": 900.0,
       "dq_ps": 1000.0, "strobe_code0_ps": 1000.0, "strobe_code31_ps": 1000.0 + 31 * 25.0, "read_eye_ui": 0.6,
       "read_slew_v_per_ns": 1.28, "strobe_first_ps": 0.0, "dq_first_ps": 0.0, "dq_first_end_ps": 0.0}


def passing(errors):
    return [code for code, count in enumerate(errors) if count == 0]


def sent_bursts():
    bits = prbs7(bench.READ_BURSTS * bench.BURST)
    return bits.reshape(bench.READ_BURSTS, bench.BURST)


def turning_bursts():
    bursts = sent_bursts()
    before = np.concatenate([[1 - bursts[0, 0]], bursts[:-1, -1]])
    return bursts[:, 0] != before


def test_read_errors_pass_inside_the_eye_only():
    errors = bench.read_errors(EYE)
    assert passing(errors) == list(range(7, 19))
    # late of the eye each bit takes the next, early the one before, a burst's first bit the level before it
    bursts = sent_bursts()
    late = int(np.count_nonzero(bursts[:, 1:] != bursts[:, :-1]))
    assert errors[19:] == [late] * 13
    assert errors[:7] == [late + int(np.count_nonzero(turning_bursts()))] * 7
    # a late strobe path moves the window to lower codes
    errors = bench.read_errors(dict(EYE, strobe_code0_ps=1100.0, strobe_code31_ps=1875.0))
    assert passing(errors) == list(range(3, 15))


def test_read_errors_shrink_with_the_offset():
    # half the slew doubles the offset to 0.1 UI a side, so phases 0.3 to 0.7, codes 8 to 17
    assert passing(bench.read_errors(dict(EYE, read_slew_v_per_ns=0.64))) == list(range(8, 18))
    # a far faster edge leaves the whole 0.6 UI eye, phases 0.2 to 0.8, codes 6 to 19
    assert passing(bench.read_errors(dict(EYE, read_slew_v_per_ns=1e6))) == list(range(6, 20))


def test_read_errors_of_the_first_bit():
    turning = int(np.count_nonzero(turning_bursts()))
    bursts = sent_bursts()
    ending = int(np.count_nonzero(turning_bursts() & (bursts[:, 1] != bursts[:, 0])))
    # a first edge 90 ps (0.144 UI) late samples bit 0 past 0.75 from code 16 on, wrong where bit 1 differs
    errors = bench.read_errors(dict(EYE, strobe_first_ps=90.0))
    assert passing(errors) == list(range(7, 16))
    assert errors[16:19] == [int(np.count_nonzero(bursts[:, 1] != bursts[:, 0]))] * 3
    # a bit 0 that starts 90 ps late after the opposite level raises its window's low edge to 0.394
    errors = bench.read_errors(dict(EYE, dq_first_ps=90.0))
    assert passing(errors) == list(range(10, 19))
    assert errors[7:10] == [turning] * 3
    # one that ends 90 ps early closes at 0.606, wrong only where bit 1 differs
    errors = bench.read_errors(dict(EYE, dq_first_end_ps=-90.0))
    assert passing(errors) == list(range(7, 16))
    assert errors[16:19] == [ending] * 3
    # an early first edge does the reverse of a late one, and a late end widens nothing
    assert passing(bench.read_errors(dict(EYE, strobe_first_ps=-90.0))) == list(range(10, 19))
    assert passing(bench.read_errors(dict(EYE, dq_first_end_ps=90.0))) == list(range(7, 19))
    errors = bench.read_errors(dict(EYE, dq_first_ps=90.0, dq_first_end_ps=-90.0))
    assert passing(errors) == list(range(10, 16))


def test_read_errors_need_every_figure():
    for key in ("dq_ps", "strobe_code31_ps", "read_eye_ui", "read_slew_v_per_ns"):
        params = dict(EYE)
        del params[key]
        with pytest.raises(PlantError):
            bench.read_errors(params)
    with pytest.raises(PlantError):
        bench.read_errors(dict(EYE, read_slew_v_per_ns=0.0))


def test_passing_run_is_the_longest_and_the_lower_of_equals():
    errors = [5] * 32
    errors[3:6] = [0] * 3
    errors[10:14] = [0] * 4
    assert bench.passing_run(errors) == (10, 13)
    # the same runs in the other order
    assert bench.passing_run(errors[::-1]) == (18, 21)
    errors[20:24] = [0] * 4
    assert bench.passing_run(errors) == (10, 13)
    assert bench.passing_run([0] * 32) == (0, 31)
    assert bench.passing_run([1] * 32) is None


def test_read_window_is_the_run_at_the_mean_step():
    errors = [9] * 32
    errors[11:15] = [0] * 4
    # 4 codes of 25.6 ps over 625 ps
    params = {"strobe_code0_ps": 9000.0, "strobe_code31_ps": 9000.0 + 31 * 25.6}
    assert bench.read_window_ui(errors, params) == pytest.approx(0.16384)
    errors[15] = 0
    assert bench.read_window_ui(errors, params) == pytest.approx(0.2048)
    assert bench.read_window_ui([1] * 32, params) == 0.0


def test_garbled_read_errors_or_step_raise():
    params = {"strobe_code0_ps": 9000.0, "strobe_code31_ps": 9800.0}
    for errors in ([0] * 31, [0] * 31 + [-1], [0] * 31 + [None], [0] * 31 + [0.5], "0" * 32):
        with pytest.raises(bench.BenchError):
            bench.read_window_ui(errors, params)
    with pytest.raises(bench.BenchError):
        bench.read_window_ui([0] * 32, {"strobe_code0_ps": 9800.0, "strobe_code31_ps": 9000.0})
    with pytest.raises(KeyError):
        bench.read_window_ui([0] * 32, {"strobe_code0_ps": 9000.0})


def test_logic_code_must_lie_in_the_passing_run():
    errors = [3] * 32
    errors[11:15] = [0] * 4
    errors[20] = 0
    for code in (11, 14):
        bench.check_logic_code(code, errors)
    # a lone passing code outside the run and the codes next to it fail
    for code in (10, 15, 20):
        with pytest.raises(bench.BenchError, match="outside"):
            bench.check_logic_code(code, errors)
    with pytest.raises(bench.BenchError):
        bench.check_logic_code(12, [1] * 32)


def test_plant_drift_is_the_largest_timing_difference():
    live = dict(EYE)
    assert bench.plant_drift(live, dict(EYE))[0] == 0.0
    # a 30 ps move of dq_ps and a 12 ps move of the gate, in both orders
    moved = dict(EYE, dq_ps=EYE["dq_ps"] + 30.0, gate_ps=EYE["gate_ps"] - 12.0)
    assert bench.plant_drift(live, moved) == (pytest.approx(30.0), "dq_ps")
    assert bench.plant_drift(moved, live) == (pytest.approx(30.0), "dq_ps")
    # the read eye counts at its width in ps: 0.1 UI is 62.5 ps
    assert bench.plant_drift(live, dict(EYE, read_eye_ui=0.5)) == (pytest.approx(62.5), "read_eye_ui")
    assert bench.plant_drift(live, dict(EYE, dq_first_end_ps=-40.0)) == (pytest.approx(40.0), "dq_first_end_ps")


def test_plant_drift_needs_every_timing_figure():
    for key in bench.TIMING_KEYS + ("read_eye_ui",):
        short = dict(EYE)
        del short[key]
        for pair in ((EYE, short), (short, EYE)):
            with pytest.raises(bench.BenchError):
                bench.plant_drift(*pair)
    for value in ("900", float("nan"), None, True):
        with pytest.raises(bench.BenchError):
            bench.plant_drift(EYE, dict(EYE, gate_ps=value))


def test_stored_corner_needs_a_locked_corner():
    with pytest.raises(bench.BenchError):
        bench.stored_corner("ss_n40C_1v71")
    assert bench.stored_corner("ss_125C_1v71")["corner"] == "ss_125C_1v71"


def test_source_edges_fall_where_the_level_changes():
    at = 4e-9
    edges = bench.source_edges([0, 0, 1, 0, 0, 1, 1, 0], at)
    assert edges == pytest.approx(at + bench.UI * np.array([2, 3, 5, 7]))
    assert bench.source_edges([1, 1, 1], at).size == 0


def test_strobe_excess_compares_the_first_rise_with_the_later_rises():
    # rises 500 ps apart from falls, the first rise 80 ps late
    delays = np.array([9.08e-9, 9.5e-9, 9.0e-9, 9.5e-9, 9.0e-9, 9.5e-9, 9.0e-9, 9.5e-9])
    assert bench.strobe_excess(delays) == pytest.approx(80e-12)
    # an early first rise, and a late second rise which the first is measured against
    assert bench.strobe_excess(delays - np.array([160e-12, 0, 0, 0, 0, 0, 0, 0])) == pytest.approx(-80e-12)
    assert bench.strobe_excess(np.array([9.0e-9, 9.5e-9, 9.06e-9, 9.5e-9])) == pytest.approx(-60e-12)
    for garbled in (delays[:7], delays[:2], np.array([9e-9, np.nan, 9e-9, 9e-9]), delays.reshape(2, 4)):
        with pytest.raises(bench.BenchError):
            bench.strobe_excess(garbled)


def test_pin_edges_are_one_crossing_for_each_source_edge():
    t = np.linspace(0, 10e-9, 10001)
    edges = np.array([2e-9, 2e-9 + bench.UI, 2e-9 + 3 * bench.UI])
    # a pin that follows each edge 30 ps late, with a stray crossing 2 UI before the first
    wave = np.zeros_like(t)
    for k, at in enumerate(edges):
        wave = np.where(t > at + 30e-12, 1.0 - wave[np.searchsorted(t, at)], wave)
    wave = np.where((t > edges[0] - 2 * bench.UI) & (t < edges[0] - 1.5 * bench.UI), 1.0, wave)
    assert bench.pin_edges(t, wave, 0.5, edges) == pytest.approx(edges + 30e-12, abs=2e-12)
    # a source edge that the pin misses
    with pytest.raises(bench.BenchError):
        bench.pin_edges(t, wave, 0.5, np.append(edges, 2e-9 + 5 * bench.UI))
    with pytest.raises(bench.BenchError):
        bench.pin_edges(t, np.zeros_like(t), 0.5, edges)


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
    rises = {800e6: 8, 400e6: 4, 200e6: 2}
    for frequency, rise in bench.CLOCK_RISE.items():
        points = bench.gate_load_clock(frequency, rise, 1.8)
        assert points[-1] == pytest.approx((bench.GATE_CLOCK_STOP + ramp / 2, 0.0))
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


def reset_table(path, changes=None, stop=10e-9):
    """A read timing run's reset nodes, every node at its reset level unless changed."""
    t = np.arange(0.0, stop, 10e-12)
    columns = [t]
    for name, (_, level) in bench.RESET_NODES.items():
        wave = np.full_like(t, 1.8 * level)
        if changes and name in changes:
            wave = changes[name](t)
        columns.append(wave)
    np.savetxt(path, np.column_stack(columns))


def test_reset_window_ends_before_the_preamble_reaches_the_pads():
    start, stop = bench.reset_window(bench.LEAD)
    assert stop == pytest.approx(bench.GATE_LOAD + bench.LEAD - 2 * bench.UI - bench.UI / 4)
    assert stop - start == pytest.approx(bench.RESET_CHECK)
    assert start > bench.RESET_RELEASE
    with pytest.raises(bench.BenchError):
        bench.reset_window(-3e-9)


def test_reset_check_of_a_timing_run(tmp_path):
    env = {"SIGNOFF_DIR": str(tmp_path)}
    start, stop = bench.reset_window(bench.LEAD)
    # the gate opening after the window is the run as meant
    reset_table(tmp_path / "model_reset0.txt", {"gate": lambda t: np.where(t > stop + 1e-9, 1.8, 0.0)})
    bench.check_reset(env, 0, 1.8)
    for name, wave in (("gate", lambda t: np.where(t > start, 1.8, 0.0)),
                       ("qa", lambda t: np.full_like(t, 1.8)),
                       ("ck4f", lambda t: np.zeros_like(t))):
        reset_table(tmp_path / "model_reset31.txt", {name: wave})
        with pytest.raises(bench.BenchError, match=name):
            bench.check_reset(env, 31, 1.8)
    with pytest.raises(bench.BenchError):
        bench.check_reset(env, 5, 1.8)
    reset_table(tmp_path / "model_reset31.txt", stop=start)
    with pytest.raises(bench.BenchError):
        bench.check_reset(env, 31, 1.8)


def test_timing_deck_starts_in_reset_and_opens_the_gate_later(tmp_path):
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_VDDQ": "1.8", "SIGNOFF_VDD": "1.8"}
    codes = {"pu_odt": 40, "pd_odt": 41}
    t = np.linspace(0.0, 40e-9, 401)
    opened = {name: np.full_like(t, 0.9) for name in ("dq", "dqb", "dqs", "dqsb")}
    text = bench.timing_deck(env, codes, 0, t, opened, 1e-9, 20e-9, "dq")
    start = text.index("pwl(", text.index("\nvrst "))
    points = bench.sources.parse_pwl(text[start:text.index(")", start) + 1])
    assert points[0] == (0.0, pytest.approx(1.8)) and points[-1][1] == 0.0
    assert points[-1][0] < bench.reset_window(bench.LEAD)[0]
    # g7 is high from the start, g0 from the second word
    for name, initial in (("vg7 ", 1.8), ("vg0 ", 0.0)):
        start = text.index("pwl(", text.index("\n" + name))
        points = bench.sources.parse_pwl(text[start:text.index(")", start) + 1])
        assert points[0][1] == pytest.approx(initial) and points[-1][1] == pytest.approx(1.8)
    assert "wrdata model_reset0.txt v(xdqs.gate)" in text
