import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import lane  # noqa: E402
import measure  # noqa: E402

VDD = 1.8


def word_record(rise_words, fall_words, shift=0.0):
    """ck4 pulses every 10 ns, each word held on q from 2 ns before its ck4 rise."""
    t = np.arange(0, 60e-9, 10e-12)
    data = {"time": t}
    for side, words in (("r", rise_words), ("f", fall_words)):
        clock = np.zeros_like(t)
        bits = np.zeros((4, t.size))
        for index, word in enumerate(words):
            edge = 10e-9 * (index + 1) + shift
            clock[(t >= edge) & (t < edge + 3e-9)] = VDD
            for bit in range(4):
                bits[bit][(t >= edge - 2e-9) & (t < edge + 4e-9)] = VDD * word[bit]
        data[f"ck4{side}"] = clock
        for bit in range(4):
            data[f"q{side}{bit}"] = bits[bit]
    return data


def test_words_interleave_rise_then_fall():
    rise = [[1, 0, 0, 1], [0, 1, 1, 0]]
    fall = [[0, 0, 1, 1], [1, 1, 0, 0]]
    data = word_record(rise, fall)
    bits, rise_count, fall_count = lane.captured(data["time"], data, VDD, 2)
    assert bits == [1, 0, 0, 0, 0, 1, 1, 1, 0, 1, 1, 1, 1, 0, 0, 0]
    assert (rise_count, fall_count) == (2, 2)


def test_swapped_samplers_give_other_bits():
    rise = [[1, 1, 1, 1]]
    fall = [[0, 0, 0, 0]]
    data = word_record(rise, fall)
    bits, _, _ = lane.captured(data["time"], data, VDD, 1)
    assert bits == [1, 0, 1, 0, 1, 0, 1, 0]
    data = word_record(fall, rise)
    bits, _, _ = lane.captured(data["time"], data, VDD, 1)
    assert bits == [0, 1, 0, 1, 0, 1, 0, 1]


def test_missing_word_is_unknown():
    data = word_record([[1, 1, 1, 1], [1, 1, 1, 1]], [[1, 1, 1, 1]])
    bits, rise_count, fall_count = lane.captured(data["time"], data, VDD, 2)
    assert (rise_count, fall_count) == (2, 1)
    assert bits[8:] == [1, None] * 4


def test_garbled_record_raises():
    data = word_record([[1, 0, 1, 0]], [[0, 1, 0, 1]])
    data["qr2"] = data["qr2"][:-5]
    with pytest.raises(ValueError):
        lane.captured(data["time"], data, VDD, 1)
    data = word_record([[1, 0, 1, 0]], [[0, 1, 0, 1]])
    del data["ck4f"]
    with pytest.raises(KeyError):
        lane.captured(data["time"], data, VDD, 1)


# strobe and dq delays with the bit centre at code 12: 100 ps + 12 x 25 ps = 87.5 ps + 312.5 ps
def test_strobe_code_centres_the_bit():
    found = lane.strobe_code(100e-12, 100e-12 + 31 * 25e-12, 87.5e-12)
    assert found["dqs_code"] == 12
    assert found["strobe_ps"] == pytest.approx(400.0)
    # the gate opens about a UI before the first strobe edge reaches stbuf
    first = 400e-12 + lane.FIRST_RISE_UI * lane.UI
    assert abs(found["gate_ui"] * lane.UI - (first - lane.UI)) <= lane.UI / 2


def test_strobe_code_follows_dq_delay():
    early = lane.strobe_code(100e-12, 875e-12, 87.5e-12)["dqs_code"]
    late = lane.strobe_code(100e-12, 875e-12, 187.5e-12)["dqs_code"]
    assert (early, late) == (12, 16)


def test_strobe_code_raises_outside_the_window():
    with pytest.raises(lane.BenchError):
        lane.strobe_code(875e-12, 100e-12, 87.5e-12)
    with pytest.raises(lane.BenchError):
        lane.strobe_code(600e-12, 1375e-12, 0.0)
    with pytest.raises(lane.BenchError):
        lane.strobe_code(100e-12, 875e-12, 700e-12)


def square(t, edges, initial, delay=0.0):
    v = np.full_like(t, float(initial))
    level = initial
    for edge in edges:
        level = 1 - level
        v[t >= edge + delay] = level
    return VDD * v


@pytest.mark.parametrize("delay", [1.2e-9, 9.9e-9])
def test_path_delay_pairs_from_the_end(delay):
    t = np.arange(0, 30e-9, 1e-12)
    edges = [3e-9 + bit * lane.UI for bit in range(8)]
    pin = square(t, edges, 0)
    # the path loses the first pulse
    out = square(t, edges[2:], 0, delay)
    assert lane.path_delay(t, pin, out, VDD / 2, VDD / 2) == pytest.approx(delay, abs=2e-12)
    assert lane.path_delay(t, pin, out, VDD / 2, VDD / 2, paired=6) == pytest.approx(delay, abs=2e-12)


def test_path_delay_raises():
    t = np.arange(0, 30e-9, 1e-12)
    edges = [3e-9 + bit * lane.UI for bit in range(8)]
    pin = square(t, edges, 0)
    with pytest.raises(lane.BenchError):
        lane.path_delay(t, pin, square(t, edges[5:], 0, 1e-9), VDD / 2, VDD / 2)
    # an inverted output
    with pytest.raises(lane.BenchError):
        lane.path_delay(t, pin, square(t, edges, 1, 1e-9), VDD / 2, VDD / 2)
    with pytest.raises(lane.BenchError):
        lane.path_delay(t, pin, square(t, edges[1:], 0, 0.0), VDD / 2, VDD / 2, paired=7)


def test_gate_window_sits_in_the_postamble():
    opens, closes = lane.gate_window(10e-9, 22)
    assert opens == pytest.approx(10e-9 + 22 * lane.UI)
    assert closes - opens == pytest.approx(9.25 * lane.UI)


def test_eye_error_both_orders():
    assert lane.eye_error_pct(330.0, 300.0) == pytest.approx(10.0)
    assert lane.eye_error_pct(300.0, 330.0) == pytest.approx(100 * 30 / 330)
    errors = lane.model_agreement({"write_eye_mv": 360.0, "read_eye_mv": 200.0}, 400.0, 250.0)
    assert errors == {"write_eye_error_pct": pytest.approx(10.0), "read_eye_error_pct": pytest.approx(20.0)}


@pytest.mark.parametrize("params", [None, {}, {"write_eye_mv": 360.0}, {"write_eye_mv": float("nan"), "read_eye_mv": 200.0}])
def test_eye_error_without_model_raises(params):
    with pytest.raises(lane.BenchError):
        lane.model_agreement(params, 400.0, 250.0)


def test_eye_error_without_transistor_eye_raises():
    with pytest.raises(lane.BenchError):
        lane.eye_error_pct(300.0, 0.0)
    with pytest.raises(lane.BenchError):
        lane.eye_error_pct(300.0, None)


def core_record(delay, bursts, commands):
    t = np.arange(0, commands[-1] + 40e-9, 5e-12)
    v = np.zeros_like(t)
    for command, burst in zip(commands, bursts):
        for index, bit in enumerate(burst):
            start = command + (lane.FIRST_RISE_UI + index) * lane.UI + delay
            v[(t >= start) & (t < start + lane.UI)] = VDD * bit
    return t, v


def test_burst_starts_follow_the_core():
    commands = lane.burst_commands(3)
    bursts = [[0, 0, 1, 1, 0, 1, 0, 0], [1, 0, 1, 0, 1, 1, 0, 0], [0, 1, 1, 0, 0, 0, 1, 1]]
    for delay in (lane.CHANNEL_DELAY + 0.2e-9, lane.CHANNEL_DELAY - 0.2e-9):
        t, v = core_record(delay, bursts, commands)
        starts = lane.burst_starts(t, v, commands, bursts, VDD / 2)
        expected = [command + lane.FIRST_RISE_UI * lane.UI + delay for command in commands]
        assert starts == pytest.approx(expected, abs=6e-12)


def test_burst_starts_raises_without_edges():
    commands = lane.burst_commands(2)
    t, v = core_record(lane.CHANNEL_DELAY, [[0] * 8, [0] * 8], commands)
    with pytest.raises(lane.BenchError):
        lane.burst_starts(t, v, commands, [[0] * 8, [0] * 8], VDD / 2)
    with pytest.raises(ValueError):
        lane.burst_starts(t, v, commands, [[1] + [0] * 7, [0] * 8], VDD / 2)


def test_failed_deck_stops_the_others(tmp_path, monkeypatch):
    env = {"SIGNOFF_DIR": str(tmp_path)}
    long_deck = "\n".join(["long deck", "r1 a 0 1k", "v1 a 0 sin(0 1 1g)", ".control", "tran 1p 1m", ".endc", ".end", ""])
    broken_deck = "\n".join(["broken deck", "r1 a 0 oops", ".control", "tran 1p 1n", ".endc", ".end", ""])
    kept = []

    def run(environment, started):
        started.append(lane.Simulation(env, "long", long_deck, 1e-3, ["a"]))
        started.append(lane.Simulation(env, "broken", broken_deck, 1e-9, ["a"]))
        kept.extend(started)
        started[1].finish()

    monkeypatch.setattr(lane, "environment", lambda: env)
    monkeypatch.setattr(lane, "run", run)
    assert lane.main() == 1
    assert all(simulation.process.returncode is not None for simulation in kept)
    assert kept[0].process.returncode != 0


def test_joined_bursts_keep_each_eye():
    commands = lane.burst_commands(2)
    first = [[0, 0, 1, 1, 0, 1, 0, 0], [1, 0, 1, 0, 1, 1, 0, 0]]
    second = [[0, 1, 1, 0, 0, 0, 1, 1], [1, 1, 0, 1, 0, 0, 1, 0]]
    parts = []
    for bursts, delay in ((first, lane.CHANNEL_DELAY), (second, lane.CHANNEL_DELAY + 0.1e-9)):
        t, v = core_record(delay, bursts, commands)
        parts.append((t, v, lane.burst_starts(t, v, commands, bursts, VDD / 2), bursts))
    t, v, starts, bursts = lane.joined_bursts(parts)
    assert len(starts) == len(bursts) == 4
    joined = measure.burst_eye(t, v, lane.UI, starts, bursts, VDD / 2)
    assert joined.height == pytest.approx(VDD, abs=1e-9)
    # the second record's bits are found where the join put them
    assert measure.burst_eye(t, v, lane.UI, starts, bursts[:2] + bursts[3:1:-1], VDD / 2).height < 0
    with pytest.raises(lane.BenchError):
        lane.joined_bursts([])


def logged(tmp_path, text):
    simulation = object.__new__(lane.Simulation)
    simulation.work, simulation.name = tmp_path, "deck"
    (tmp_path / "deck.log").write_text(text)
    return simulation


def test_points_from_the_log(tmp_path):
    assert logged(tmp_path, "Transient iterations = 9208\nTransient timepoints = 4605\n").points() == 4605
    with pytest.raises(lane.BenchError):
        logged(tmp_path, "Transient iterations = 9208\n").points()
    with pytest.raises(lane.BenchError):
        logged(tmp_path, "Transient timepoints = 4605\nTransient timepoints = 17\n").points()
