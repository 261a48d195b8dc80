import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import lane  # noqa: E402
import measure  # noqa: E402
import sources  # noqa: E402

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


ENV = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "netlist.spice", "SIGNOFF_DIR": "/nowhere",
       "SIGNOFF_VDDQ": "1.8", "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt_025C_1v80"}
PARAMS = {"strobe_code0_ps": 9000.0, "strobe_code31_ps": 9000.0 + 31 * 40.0, "dq_ps": 9300.0,
          "write_eye_mv": 400.0, "read_eye_mv": 300.0}


def set_bits(words):
    return [index for index, bit in enumerate(bit for word in words for bit in word) if bit]


def test_gate_words_open_four_ui_per_burst():
    commands = lane.burst_commands(2, 14)
    assert commands[0] == pytest.approx(lane.DATA_CHANGE)
    assert commands[1] - commands[0] == pytest.approx(lane.BURST_SLOT)
    words = lane.gate_words(commands, 14, commands[-1] + 30e-9)
    slot = lane.BURST_SLOT_UI
    assert set_bits(words) == [14, 15, 16, 17, 14 + slot, 15 + slot, 16 + slot, 17 + slot]
    assert set_bits(lane.gate_words(commands, 15, commands[-1] + 30e-9))[0] == 15


def test_early_gate_moves_the_commands():
    # word 0 is taken twice, so the first gate bit goes to word 1
    commands = lane.burst_commands(1, 3)
    assert commands[0] == pytest.approx(lane.DATA_CHANGE + 5 * lane.UI)
    assert set_bits(lane.gate_words(commands, 3, commands[0] + 30e-9)) == [8, 9, 10, 11]


def test_gate_words_raise():
    with pytest.raises(lane.BenchError):
        lane.gate_words([lane.DATA_CHANGE + 0.5 * lane.UI], 14, 50e-9)
    with pytest.raises(lane.BenchError):
        lane.gate_words([lane.DATA_CHANGE], 5, 50e-9)
    with pytest.raises(lane.BenchError):
        lane.gate_words([lane.DATA_CHANGE], 14, lane.DATA_CHANGE + 5 * lane.UI)
    for gate_ui in (-1, 2.0, None, True):
        with pytest.raises(lane.BenchError):
            lane.burst_commands(1, gate_ui)


def test_read_stop_follows_the_later_path():
    commands = [10e-9, 20e-9]
    strobe = 9000e-12 + 12 * 40e-12
    assert lane.read_stop(commands, PARAMS, 12) == pytest.approx(20e-9 + lane.RELEASE_UI * lane.UI + strobe + 3e-9)
    late_dq = dict(PARAMS, dq_ps=11000.0)
    assert lane.read_stop(commands, late_dq, 12) == pytest.approx(20e-9 + lane.RELEASE_UI * lane.UI + 11e-9 + 3e-9)


def test_read_deck_carries_the_gate_word():
    codes = {"pu_odt": 40, "pd_odt": 41, "dqs_code": 12, "gate_ui": 14, "dq_code": 9, "params": PARAMS}
    deck, stop, commands = lane.read_deck(ENV, codes, [1, 0] * 16, 0)
    text = deck.text("read0", stop, lane.READ_VECTORS, "read0_nodeset.spice")
    assert text.index(".include read0_nodeset.spice") < text.index(".control")
    assert "gminsteps=10" in deck.operating_point_text("read0_op")
    assert "wrnodev read0_op.ic" in deck.operating_point_text("read0_op")
    lines = text.splitlines()
    includes = [line for line in lines if line.startswith(".include")]
    assert includes.index(next(line for line in includes if line.endswith("ser8.spice"))) < \
        includes.index(next(line for line in includes if line.endswith("dqs_path.spice")))
    dqs = next(line for line in lines if line.startswith("xdqs ")).split()
    assert dqs[-17:] == ["g7", "g6", "g5", "g4", "g3", "g2", "g1", "g0", "ck200", "ck400", "ck800",
                         "st", "stb", "pad_dqs", "pad_dqsb", "rst", "dqs_path"]
    rx = next(line for line in lines if line.startswith("xrx ")).split()
    assert rx[rx.index("stb") + 1] == "rst"
    assert not any(line.startswith("vgate") for line in lines)
    # rst held high from the start and released once, before the reset check
    start = text.index("pwl(", text.index("\nvrst "))
    points = sources.parse_pwl(text[start:text.index(")", start) + 1])
    assert points[0] == (0.0, pytest.approx(float(ENV["SIGNOFF_VDD"])))
    assert points[-1][1] == 0.0 and len(points) == 3
    assert points[1][0] < lane.RESET_RELEASE < points[2][0] < lane.reset_window(commands)[0]
    # g7 carries bit 15, in word 1, and g0 bit 16, in word 2
    for name, word in (("vg7 ", 1), ("vg0 ", 2)):
        start = text.index("pwl(", text.index("\n" + name))
        points = sources.parse_pwl(text[start:text.index(")", start) + 1])
        rise = next(time for time, level in points if level > 0.9)
        assert rise == pytest.approx(lane.DATA_CHANGE + word * lane.WORD, abs=lane.LOGIC_EDGE)
    assert stop == pytest.approx(lane.read_stop(commands, PARAMS, 12))


def fake_training(monkeypatch, result):
    calls = []

    def characterise(env):
        calls.append(("model", env["SIGNOFF_CORNER"]))
        return dict(PARAMS, corner=env["SIGNOFF_CORNER"])

    def train(params, workdir):
        calls.append(("train", params["corner"], str(workdir)))
        return dict(result)

    monkeypatch.setattr(lane.model_bench, "characterise", characterise)
    monkeypatch.setattr(lane.logic, "train", train)
    return calls


TRAINED = {"count_pu": 75, "count_pd": 77, "flagged": 0, "pu34": 120, "pd34": 118, "pu_odt": 40, "pd_odt": 39,
           "dqs_code": 14, "gate_ui": 15, "dq_code": 9, "trace": [0] * 32}


def test_training_runs_the_model_once(monkeypatch, tmp_path):
    calls = fake_training(monkeypatch, TRAINED)
    codes = lane.training(dict(ENV, SIGNOFF_DIR=str(tmp_path)))
    assert calls == [("model", "tt_025C_1v80"), ("train", "tt_025C_1v80", str(tmp_path / "logic"))]
    assert codes["params"]["write_eye_mv"] == 400.0
    assert (codes["dqs_code"], codes["gate_ui"], codes["pu34"]) == (14, 15, 120)


def test_training_raises_on_a_flag_or_missing_code(monkeypatch, tmp_path):
    fake_training(monkeypatch, dict(TRAINED, flagged=1))
    with pytest.raises(lane.BenchError):
        lane.training(dict(ENV, SIGNOFF_DIR=str(tmp_path)))
    missing = dict(TRAINED)
    del missing["gate_ui"]
    fake_training(monkeypatch, missing)
    with pytest.raises(lane.BenchError):
        lane.training(dict(ENV, SIGNOFF_DIR=str(tmp_path)))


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
    commands = lane.burst_commands(3, 14)
    bursts = [[0, 0, 1, 1, 0, 1, 0, 0], [1, 0, 1, 0, 1, 1, 0, 0], [0, 1, 1, 0, 0, 0, 1, 1]]
    for delay in (lane.CHANNEL_DELAY + 0.2e-9, lane.CHANNEL_DELAY - 0.2e-9):
        t, v = core_record(delay, bursts, commands)
        starts = lane.burst_starts(t, v, commands, bursts, VDD / 2)
        expected = [command + lane.FIRST_RISE_UI * lane.UI + delay for command in commands]
        assert starts == pytest.approx(expected, abs=6e-12)


def test_burst_starts_raises_without_edges():
    commands = lane.burst_commands(2, 14)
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
    commands = lane.burst_commands(2, 14)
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


@pytest.mark.parametrize("start, good", [(0.945, True), (0.9442, True), (0.9435, False), (0.9465, False), (0.277, False)])
def test_vref_at_the_start(start, good):
    vref = np.array([start, 0.945, 0.945])
    if good:
        assert lane.check_vref(vref, 1.89, "read0") == pytest.approx(start)
    else:
        with pytest.raises(lane.BenchError, match="VREF"):
            lane.check_vref(vref, 1.89, "read0")




@pytest.mark.parametrize("read", [True, False])
def test_vref_through_a_transient_operating_point(tmp_path, read):
    # the deck's own optran makes ngspice take the transient operating point, as a failed
    # source stepping does; only the read decks' board reference keeps VREF there
    deck = lane.Deck.__new__(lane.Deck)
    deck.lines = ["vref under a transient operating point", ".param vddq=1.71 vdd=1.71"]
    deck.vddq = deck.vdd = 1.71
    lane.common(deck, read=read)
    kept = [line for line in deck.lines if not line.startswith(("x", "rzq", "czq", "ven", "ren"))]
    text = "\n".join(kept + [".control", "set num_threads=1", "optran 0 0 0 100n 10u 0", "set wr_singlescale",
                             "tran 1n 10n", "wrdata deck.txt v(vref)", ".endc", ".end", ""])
    simulation = lane.Simulation({"SIGNOFF_DIR": str(tmp_path)}, "deck", text, 10e-9, ["vref"])
    data = simulation.finish()
    assert "Transient op started" in (tmp_path / "deck.log").read_text()
    if read:
        assert lane.check_vref(data["vref"], 1.71, "deck") == pytest.approx(0.855, abs=1e-4)
    else:
        with pytest.raises(lane.BenchError, match="VREF"):
            lane.check_vref(data["vref"], 1.71, "deck")


def test_driven_nodes_are_the_sources_nodes():
    lines = ["vvddq vddq 0 {vddq}", "vdq_drive dq_drive 0 pwl(0 0 1n 1.8)", "rvref vref_board vref 50",
             "xrx vdd vddq 0 core_dq vref dbias rx"]
    assert lane.driven_nodes(lines) == {"vddq", "0", "dq_drive"}


def test_nodesets_from_wrnodev():
    text = "\n".join(["* Intermediate Transient Solution", "* Circuit: t", ".ic v(vddq) = 1.8",
                      ".ic v(xref.g) = 0.433850068", ".ic v(dq_drive) = 0", ".ic v(b) = -2.5e-07", ""])
    assert lane.nodesets(text, {"vddq", "0", "dq_drive"}) == [".nodeset v(xref.g)=0.433850068", ".nodeset v(b)=-2.5e-07"]


@pytest.mark.parametrize("text", [".ic v(a) = 1.8\n.ic v(b) 0.9\n", ".ic v(a) = nan\n", "* only a comment\n", ""])
def test_garbled_operating_point_raises(text):
    with pytest.raises(lane.BenchError):
        lane.nodesets(text, set())


def test_operating_point_starts_the_transient(tmp_path):
    # a divider's middle at 0.6 V from the DC run, then a transient from it; a PWL source
    # drives one node, which the nodesets leave out
    env = {"SIGNOFF_DIR": str(tmp_path)}
    circuit = ["divider", "v1 a 0 1.8", "r1 a b 2k", "r2 b 0 1k", "c1 b 0 1p", "v2 c 0 pwl(0 0.3 1n 0.3)", "r3 c 0 1k"]
    point = lane.OperatingPoint(env, "div_op", "\n".join(circuit + [".control", "op", "wrnodev div_op.ic", ".endc", ".end", ""]))
    lines = lane.nodesets(point.result(), lane.driven_nodes(circuit))
    assert lines == [".nodeset v(b)=0.6"]
    (tmp_path / "ns.spice").write_text("\n".join(lines) + "\n")
    deck = "\n".join(circuit + [".include ns.spice", ".control", "set wr_singlescale", "tran 10p 100p",
                                 "wrdata div.txt v(b)", ".endc", ".end", ""])
    data = lane.Simulation(env, "div", deck, 100e-12, ["b"], point).finish()
    assert data["b"][0] == pytest.approx(0.6, abs=1e-6)
    assert point.cpu_s is not None


def test_operating_point_without_its_file_raises(tmp_path):
    env = {"SIGNOFF_DIR": str(tmp_path)}
    point = lane.OperatingPoint(env, "none_op", "\n".join(["no file", "v1 a 0 1", "r1 a 0 1k", ".control", "op", ".endc", ".end", ""]))
    with pytest.raises(lane.BenchError, match="no operating point"):
        point.result()


def test_reset_window_ends_before_the_first_preamble_reaches_the_pads():
    commands = lane.burst_commands(2, 14)
    start, stop = lane.reset_window(commands)
    arrival = commands[0] + lane.PREAMBLE_UI * lane.UI + lane.CHANNEL_DELAY
    assert stop == pytest.approx(arrival - lane.RESET_MARGIN)
    assert stop - start == pytest.approx(lane.RESET_CHECK)
    with pytest.raises(lane.BenchError):
        lane.reset_window([lane.RESET_RELEASE - lane.PREAMBLE_UI * lane.UI - lane.CHANNEL_DELAY])


def enable_record(windows, stop=60e-9):
    t = np.arange(0.0, stop, 5e-12)
    wave = np.zeros_like(t)
    for begin, end in windows:
        wave[(t >= begin) & (t < end)] = 1.8
    return t, wave


def test_gaps_between_driven_spans():
    t, dqs = enable_record([(10e-9, 20e-9), (26.25e-9, 36e-9), (43e-9, 50e-9)])
    # dq is released half a UI before dqs, so dqs sets the end of each span
    _, dq = enable_record([(10e-9, 19.7e-9), (26.25e-9, 35.7e-9), (43e-9, 49.7e-9)])
    gaps = lane.undriven_gaps(t, [dqs, dq], 0.9)
    assert gaps == pytest.approx([6.25e-9, 7e-9], abs=10e-12)
    # a later dq start does not shorten the gap, an earlier one does
    _, late = enable_record([(10e-9, 19.7e-9), (27e-9, 35.7e-9), (43e-9, 49.7e-9)])
    assert lane.undriven_gaps(t, [dqs, late], 0.9)[0] == pytest.approx(6.25e-9, abs=10e-12)
    _, early = enable_record([(10e-9, 19.7e-9), (25e-9, 35.7e-9), (43e-9, 49.7e-9)])
    assert lane.undriven_gaps(t, [dqs, early], 0.9)[0] == pytest.approx(5e-9, abs=10e-12)


def test_gaps_raise_on_a_record_that_starts_driven_or_has_no_enable():
    t, driven = enable_record([(0.0, 20e-9), (30e-9, 40e-9)])
    with pytest.raises(lane.BenchError):
        lane.undriven_gaps(t, [driven], 0.9)
    with pytest.raises(lane.BenchError):
        lane.undriven_gaps(t, [], 0.9)
    t, quiet = enable_record([])
    with pytest.raises(lane.BenchError):
        lane.undriven_gaps(t, [quiet], 0.9)
    t, once = enable_record([(10e-9, 20e-9)])
    assert lane.undriven_gaps(t, [once], 0.9).size == 0
