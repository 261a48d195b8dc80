import numpy as np
import pytest

import dqs_delay_post as post

VDD = 1.8
VDDQ = 1.8
UI = 625e-12
SLOT = 5e-9
TFIRST = 6e-9
LEAD = 200e-12
TIMING = dict(ui=UI, slot=SLOT, tfirst=TFIRST, lead=LEAD)
RAMP = 20e-12
STOP = TFIRST + 32 * SLOT
# a 1 ps grid puts two samples on every ramp, so each crossing is exact
GRID = np.arange(0.0, STOP + 1e-9, 1e-12)


def square(t, rises, falls, low, high, start_high=False):
    """A waveform with linear ramps of RAMP centred on each edge time."""
    edges = sorted([(time, 1) for time in rises] + [(time, 0) for time in falls])
    times, levels = [0.0], [high if start_high else low]
    for time, up in edges:
        times += [time - RAMP / 2, time + RAMP / 2]
        levels += [levels[-1], high if up else low]
    times.append(STOP + 1e-9)
    levels.append(levels[-1])
    return GRID, np.interp(GRID, times, levels)


def bench(rise_ps, fall_ps, dq_delay=1.5e-9, rx=(300e-12, 290e-12), stbuf=(150e-12, 140e-12), first_pulse_out=None):
    """Waveforms of a strobe path whose delays at code k are rise_ps[k] and fall_ps[k] from the pads to st.

    rx and stbuf give the receiver's and the strobe buffer's rise and fall delays; the line takes the rest.
    """
    pad_r, pad_f, st_r, st_f, rx_r, rx_f, line_r, line_f = ([] for _ in range(8))
    dq_r, dq_f, dqd_r, dqd_f = ([] for _ in range(4))
    for code in range(32):
        start = TFIRST + code * SLOT + LEAD
        rises = [start, start + 2 * UI]
        falls = [start + UI, start + 3 * UI]
        rise, fall = rise_ps[code] * 1e-12, fall_ps[code] * 1e-12
        pad_r += rises
        pad_f += falls
        late = 0.0 if first_pulse_out is None or code != 31 else first_pulse_out - UI
        st_r += [rises[0] + rise, rises[1] + rise]
        st_f += [falls[0] + fall + late, falls[1] + fall]
        rx_r += [time + rx[0] for time in rises]
        rx_f += [time + rx[1] for time in falls]
        line_r += [time + rise - stbuf[0] for time in rises]
        line_f += [time + fall - stbuf[1] for time in falls]
        dq_r += [start, start + 3 * UI]
        dq_f += [start + UI, start + 4 * UI]
        dqd_r += [start + dq_delay, start + 3 * UI + dq_delay]
        dqd_f += [start + UI + dq_delay, start + 4 * UI + dq_delay]

    t, padp = square(None, pad_r, pad_f, VDDQ / 2 - 0.15, VDDQ / 2 + 0.15)
    waves = {"time": t, "padp": padp, "padn": VDDQ - padp}
    for name, rises, falls, high in (("st", st_r, st_f, VDD), ("rxo", rx_r, rx_f, VDDQ), ("dqsd", line_r, line_f, VDD),
                                     ("dqd", dqd_r, dqd_f, VDD)):
        waves[name] = square(None, rises, falls, 0.0, high)[1]
    waves["pad_dq"] = square(None, dq_r, dq_f, VDDQ / 2 - 0.3, VDDQ / 2 + 0.3)[1]
    waves["vref"] = np.full_like(t, VDDQ / 2)
    # gate input high from a ns before the first rise, the rest in reset until then
    opens = t >= TFIRST + LEAD - 1e-9
    waves["gate"] = np.where(opens, VDD, 0.0)
    waves["rxd"] = waves["dqd"]
    for name, level in post.RESET_LEVELS.items():
        if name not in waves:
            waves[name] = np.where(opens, VDD * (1 - level), VDD * level)
    return waves


RISE = [1000 + 25 * code for code in range(32)]
FALL = [990 + 24 * code for code in range(32)]


def test_steps_range_and_rise_fall():
    result = post.figures(bench(RISE, FALL), TIMING, VDD, VDDQ)
    assert result["code0_rise_ps"] == pytest.approx(1000, abs=0.05)
    assert result["code31_fall_ps"] == pytest.approx(990 + 24 * 31, abs=0.05)
    assert result["max_step_ps"] == pytest.approx(25, abs=0.05)
    assert result["min_step_ps"] == pytest.approx(24, abs=0.05)
    assert result["range_ps"] == pytest.approx(24 * 31, abs=0.05)
    assert result["window_ui"] == pytest.approx(24 * 31e-12 / UI, rel=1e-4)
    assert result["rise_fall_code0_ps"] == pytest.approx(10, abs=0.05)
    assert result["rise_fall_code31_ps"] == pytest.approx(10 + 31, abs=0.05)
    assert result["rise_less_fall_code31_ps"] == pytest.approx(41, abs=0.05)
    assert result["code0_ps"] == pytest.approx(995, abs=0.05)


def test_worst_of_rise_and_fall_in_either_order():
    one = post.figures(bench(RISE, FALL), TIMING, VDD, VDDQ)
    other = post.figures(bench(FALL, RISE), TIMING, VDD, VDDQ)
    for name in ("max_step_ps", "min_step_ps", "range_ps", "rise_fall_code0_ps", "rise_fall_code31_ps"):
        assert one[name] == pytest.approx(other[name], abs=0.05)
    assert other["rise_less_fall_code0_ps"] == pytest.approx(-10, abs=0.05)


def test_a_falling_step_shows_as_a_negative_minimum():
    rise = list(RISE)
    rise[20] = rise[19] - 5
    result = post.figures(bench(rise, FALL), TIMING, VDD, VDDQ)
    assert result["min_step_ps"] == pytest.approx(-5, abs=0.05)


def test_split_of_rise_less_fall():
    result = post.figures(bench(RISE, FALL, rx=(300e-12, 280e-12), stbuf=(150e-12, 145e-12)), TIMING, VDD, VDDQ)
    assert result["rx_rise_less_fall_ps"] == pytest.approx(20, abs=0.05)
    assert result["rx_dcd_ps"] == pytest.approx(-20, abs=0.05)
    assert result["stbuf_rise_less_fall_code0_ps"] == pytest.approx(5, abs=0.05)
    # the line takes the rest: 10 in all, less 20 and 5
    assert result["dly_rise_less_fall_code0_ps"] == pytest.approx(10 - 20 - 5, abs=0.05)
    assert result["dly_rise_less_fall_code31_ps"] == pytest.approx(41 - 20 - 5, abs=0.05)


def test_dq_path_and_relative_delays():
    result = post.figures(bench(RISE, FALL, dq_delay=1.2e-9), TIMING, VDD, VDDQ)
    assert result["dq_path_ps"] == pytest.approx(1200, abs=0.05)
    assert result["rel_code0_ps"] == pytest.approx(995 - 1200, abs=0.05)
    assert result["rel_code31_ps"] == pytest.approx((1000 + 775 + 990 + 744) / 2 - 1200, abs=0.05)


def test_first_pulse_width_at_code_31():
    result = post.figures(bench(RISE, FALL, first_pulse_out=600e-12), TIMING, VDD, VDDQ)
    assert result["pulse_in_ps"] == pytest.approx(625, abs=0.05)
    # the fall of st comes 25 ps early, and at code 31 the fall delay is 41 ps under the rise delay
    assert result["pulse_out_ps"] == pytest.approx(600 - 41, abs=0.05)
    assert result["pulse_error_pct"] == pytest.approx((600 - 41 - 625) / 625 * 100, abs=0.01)


def test_st_edges_past_the_slot_end_belong_to_their_slot():
    late_rise = RISE[:31] + [3000]
    late_fall = FALL[:31] + [2990]
    result = post.figures(bench(late_rise, late_fall), TIMING, VDD, VDDQ)
    assert result["code31_fall_ps"] == pytest.approx(2990, abs=0.5)
    assert result["code31_rise_ps"] == pytest.approx(3000, abs=0.5)
    assert result["code30_rise_ps"] == pytest.approx(RISE[30], abs=0.5)


def test_missing_edge_raises():
    waves = bench(RISE, FALL)
    t = waves["time"]
    # st stuck high through slot 7
    start = TFIRST + 7 * SLOT
    waves["st"] = np.where((t > start) & (t < start + SLOT), VDD, waves["st"])
    with pytest.raises(ValueError, match="crossings"):
        post.figures(waves, TIMING, VDD, VDDQ)


def test_closed_gate_raises():
    waves = bench(RISE, FALL)
    waves["gate"] = np.where(waves["time"] > 50e-9, 0.0, VDD)
    with pytest.raises(ValueError, match="gate"):
        post.figures(waves, TIMING, VDD, VDDQ)


def test_deck_timing(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param ui=625p slot=5n tfirst=6n lead=200p tedge=333p\n.end\n")
    assert post.deck_timing(deck) == pytest.approx(dict(ui=625e-12, slot=5e-9, tfirst=6e-9, lead=200e-12, tedge=333e-12))
    deck.write_text("title\n.param ui=625p slot=5n\n.end\n")
    with pytest.raises(ValueError, match="lacks"):
        post.deck_timing(deck)


def test_the_bench_deck_has_its_timing():
    timing = post.deck_timing()
    assert timing["ui"] == pytest.approx(625e-12)
    assert timing["slot"] == pytest.approx(5e-9)


def test_main_refuses_a_garbled_file(tmp_path, monkeypatch):
    (tmp_path / "dqs_delay.txt").write_text("0 1 2\n1e-12 1 2\n")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(ValueError, match="columns"):
        post.main(tmp_path)


@pytest.mark.parametrize("start", [VDDQ / 2 - 1.5e-3, VDDQ / 2 + 1.5e-3, 0.28])
def test_vref_off_at_the_start_raises(start):
    waves = bench(RISE, FALL)
    waves["vref"] = waves["vref"].copy()
    waves["vref"][0] = start
    with pytest.raises(ValueError, match="VREF"):
        post.figures(waves, TIMING, VDD, VDDQ)


def test_vref_within_a_millivolt_passes():
    waves = bench(RISE, FALL)
    waves["vref"] = waves["vref"] + 0.8e-3
    assert post.figures(waves, TIMING, VDD, VDDQ)["max_step_ps"] == pytest.approx(25, abs=0.05)


def test_transient_cost(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 9000\nTransient analysis time = 340.5\n")
    assert post.transient_cpu(log) == pytest.approx(340.5)
    result = post.cost(log, np.array([0.0, 1e-9, 170.4e-9]))
    assert result["tran_cpu_s"] == pytest.approx(340.5)
    assert result["cpu_s_per_ns"] == pytest.approx(340.5 / 170.4)


@pytest.mark.parametrize("text", ["No. of Data Rows : 9000\n",
                                  "Transient analysis time = 1\nTransient analysis time = 2\n",
                                  "Transient analysis time = 0\n",
                                  "Transient analysis time = nan\n"])
def test_transient_cost_refuses_a_log_without_one_time(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(ValueError):
        post.transient_cpu(log)


def test_transient_cost_refuses_a_missing_log(tmp_path):
    with pytest.raises(FileNotFoundError):
        post.transient_cpu(tmp_path / "run.log")


@pytest.mark.parametrize("name", ["gate", "qa", "ck4f", "df_b"])
def test_a_node_out_of_reset_before_the_preamble_fails(name):
    waves = bench(RISE, FALL)
    level = post.RESET_LEVELS[name]
    t = waves["time"]
    # out of reset from 2 ns before the first rise at the pads, inside the check
    waves[name] = np.where(t >= TFIRST + LEAD - 2e-9, VDD * (1 - level), VDD * level)
    with pytest.raises(ValueError, match=name):
        post.figures(waves, TIMING, VDD, VDDQ)


def test_reset_nodes_missing_fail():
    waves = bench(RISE, FALL)
    del waves["qb"]
    with pytest.raises(ValueError, match="qb"):
        post.figures(waves, TIMING, VDD, VDDQ)
