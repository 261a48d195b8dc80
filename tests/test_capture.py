import numpy as np
import pytest

from capture_post import (RESET_LEVELS, burst_pulse_widths, burst_windows, close_delay, main, reset_faults,
                          strobe_skew, word_errors)
from capture_stuck_post import main as stuck_main

UI = 625e-12
EDGE = 20e-12
VDD = 1.8
FIRST = 2e-9
STOP = 12e-9


def wave(edges, start=0.0):
    """A 0/VDD waveform on a 1 ps grid with EDGE-long ramps centred on each edge time."""
    t = np.arange(0.0, STOP, 1e-12)
    v = np.full(t.size, start * VDD)
    level = start
    for time in sorted(edges):
        level = 1 - level
        ramp = np.clip((t - time) / EDGE + 0.5, 0, 1)
        v = np.where(t >= time - EDGE / 2, (1 - level + (2 * level - 1) * ramp) * VDD, v)
    return t, v


WINDOWS = [(2e-9, 5e-9), (6e-9, 11e-9)]


def test_burst_windows_merge_seamless_bursts():
    windows = burst_windows([11.9e-9, 46.9e-9, 41.9e-9])
    assert len(windows) == 2
    assert windows[0] == pytest.approx((11.9e-9 - 2 * UI, 11.9e-9 + 14 * UI))
    assert windows[1] == pytest.approx((41.9e-9 - 2 * UI, 46.9e-9 + 14 * UI))


def test_burst_pulse_widths_low_and_high():
    t, v = wave([3e-9, 4e-9, 7e-9, 8e-9, 8.3e-9, 9.5e-9], start=1)
    low, high = burst_pulse_widths(t, v, VDD / 2, WINDOWS)
    assert low == pytest.approx(1000e-12, abs=1e-12)
    assert high == pytest.approx(300e-12, abs=1e-12)


def test_burst_pulse_widths_inverted_swaps():
    t, v = wave([3e-9, 4e-9, 7e-9, 8e-9, 8.3e-9, 9.5e-9], start=0)
    low, high = burst_pulse_widths(t, v, VDD / 2, [(2.5e-9, 10e-9)])
    assert low == pytest.approx(300e-12, abs=1e-12)
    assert high == pytest.approx(1000e-12, abs=1e-12)


def test_burst_pulse_widths_ignore_a_start_up_pulse():
    t, v = wave([0.5e-9, 1.1e-9, 3e-9, 4e-9, 7e-9, 8e-9, 8.3e-9, 9.5e-9], start=1)
    assert burst_pulse_widths(t, v, VDD / 2, WINDOWS) == pytest.approx((1000e-12, 300e-12), abs=1e-12)


def test_burst_pulse_widths_raise_on_a_missing_window():
    t, v = wave([7e-9, 8e-9, 8.3e-9, 9.5e-9], start=1)
    with pytest.raises(ValueError):
        burst_pulse_widths(t, v, VDD / 2, WINDOWS)


def test_burst_pulse_widths_raise_without_a_high_pulse():
    t, v = wave([3e-9, 4e-9, 7e-9, 8e-9], start=1)
    with pytest.raises(ValueError):
        burst_pulse_widths(t, v, VDD / 2, WINDOWS)


def test_burst_pulse_widths_count_a_glitch():
    t, v = wave([3e-9, 3.1e-9, 3.2e-9, 4e-9, 7e-9, 8e-9, 8.3e-9, 9.5e-9], start=1)
    low, high = burst_pulse_widths(t, v, VDD / 2, WINDOWS)
    assert low == pytest.approx(100e-12, abs=1e-12)
    assert high == pytest.approx(100e-12, abs=1e-12)


def reset_waves(overrides=None):
    t = np.arange(0.0, 10e-9, 10e-12)
    waves = {name: np.full(t.size, level * VDD) for name, level in RESET_LEVELS.items()}
    for name, level in (overrides or {}).items():
        waves[name] = np.full(t.size, level * VDD)
    return t, waves


def test_reset_faults_none_in_reset():
    t, waves = reset_waves()
    assert reset_faults(t, waves, VDD / 2, 8.9e-9) == []


@pytest.mark.parametrize("name", ["op", "qa", "qb", "kd", "ck4r", "ck4f", "gate"])
def test_reset_faults_names_a_node_out_of_reset(name):
    t, waves = reset_waves({name: 1 - RESET_LEVELS[name]})
    assert reset_faults(t, waves, VDD / 2, 8.9e-9) == [name]


def test_reset_faults_raise_on_a_missing_node():
    t, waves = reset_waves()
    del waves["qb"]
    with pytest.raises(ValueError):
        reset_faults(t, waves, VDD / 2, 8.9e-9)


def des4_waves(word, offset, clock_rises, flip=None):
    waves = {}
    t, waves["ck"] = wave([edge for rise in clock_rises for edge in (rise - 1e-9, rise)], start=1)
    for index in range(4):
        bit = (word >> (offset + 2 * index)) & 1
        if flip == index:
            bit = 1 - bit
        waves[f"q{index}"] = np.full(t.size, bit * VDD)
    return t, waves


OUTPUTS = ("q0", "q1", "q2", "q3")


@pytest.mark.parametrize("offset", [0, 1])
def test_word_errors_known_word(offset):
    t, waves = des4_waves(0x2D, offset, [FIRST + 10 * UI])
    assert word_errors(t, waves, "ck", OUTPUTS, VDD / 2, [FIRST], [0x2D], offset) == 0
    assert word_errors(t, waves, "ck", OUTPUTS, VDD / 2, [FIRST], [0x2D], 1 - offset) > 0


def test_word_errors_one_wrong_bit():
    t, waves = des4_waves(0xB4, 1, [FIRST + 10 * UI], flip=2)
    assert word_errors(t, waves, "ck", OUTPUTS, VDD / 2, [FIRST], [0xB4], 1) == 1


def test_word_errors_missing_and_extra_words():
    t, waves = des4_waves(0x96, 0, [FIRST + 10 * UI, FIRST + 12.5 * UI])
    assert word_errors(t, waves, "ck", OUTPUTS, VDD / 2, [FIRST], [0x96], 0) == 4
    t, waves = des4_waves(0x96, 0, [FIRST + 10 * UI])
    assert word_errors(t, waves, "ck", OUTPUTS, VDD / 2, [FIRST, FIRST - 5 * UI], [0x96, 0x96], 0) == 4


def test_word_errors_raises_when_the_waveform_ends_early():
    t, waves = des4_waves(0x96, 0, [FIRST + 10 * UI])
    with pytest.raises(ValueError):
        word_errors(t, waves, "ck", OUTPUTS, VDD / 2, [FIRST, 8e-9], [0x96, 0x96], 0)


def strobes(rise_st, rise_stb, fall_st, fall_stb):
    ins = [FIRST + k * UI for k in range(8)]
    st = [edge + (rise_st if k % 2 == 0 else fall_st) for k, edge in enumerate(ins)]
    stb = [edge + (rise_stb if k % 2 == 1 else fall_stb) for k, edge in enumerate(ins) if k > 0]
    stb.append(ins[-1] + 400e-12)
    waves = {}
    t, waves["dqs"] = wave(ins)
    _, waves["st"] = wave(st)
    _, waves["stb"] = wave(stb)
    return t, waves


def test_strobe_skew_rising():
    t, waves = strobes(100e-12, 107e-12, 90e-12, 90e-12)
    assert strobe_skew(t, waves, VDD / 2, [FIRST]) == pytest.approx(7e-12, abs=0.5e-12)


def test_strobe_skew_falling_either_sign():
    t, waves = strobes(100e-12, 100e-12, 95e-12, 83e-12)
    assert strobe_skew(t, waves, VDD / 2, [FIRST]) == pytest.approx(12e-12, abs=0.5e-12)
    t, waves = strobes(100e-12, 100e-12, 83e-12, 95e-12)
    assert strobe_skew(t, waves, VDD / 2, [FIRST]) == pytest.approx(12e-12, abs=0.5e-12)


def test_strobe_skew_raises_on_a_missing_strobe():
    t, waves = strobes(100e-12, 100e-12, 90e-12, 90e-12)
    waves["st"] = np.zeros(t.size)
    with pytest.raises(ValueError):
        strobe_skew(t, waves, VDD / 2, [FIRST])


@pytest.mark.parametrize("post", [main, stuck_main])
def test_main_raises_without_waveforms(tmp_path, post):
    with pytest.raises(FileNotFoundError):
        post(tmp_path)


@pytest.mark.parametrize("post", [main, stuck_main])
def test_main_raises_on_garbled_waveforms(tmp_path, post):
    (tmp_path / "capture.txt").write_text("0 0.1 x\n1e-12 0.2 0.3\n")
    with pytest.raises(ValueError):
        post(tmp_path)


def test_close_delay_known_answer():
    t, waves = strobes(100e-12, 100e-12, 90e-12, 90e-12)
    assert close_delay(t, waves, VDD / 2, [FIRST]) == pytest.approx(400e-12 - 100e-12, abs=1e-12)


def test_close_delay_raises_without_a_close():
    t, waves = strobes(100e-12, 100e-12, 90e-12, 90e-12)
    _, waves["stb"] = wave([FIRST + k * UI + 90e-12 for k in range(1, 7)])
    with pytest.raises(ValueError):
        close_delay(t, waves, VDD / 2, [FIRST])


def two_bursts(first_close, second_close):
    """Two bursts of the strobes() shape whose stb stays high first_close and second_close after its last rise."""
    starts = (FIRST, FIRST + 4.5e-9)
    ins, stb = [], []
    for start, close in zip(starts, (first_close, second_close)):
        edges = [start + k * UI for k in range(8)]
        ins += edges
        stb += [edge + 90e-12 for edge in edges[1:]]
        stb.append(stb[-1] + close)
    waves = {}
    t, waves["dqs"] = wave(ins)
    _, waves["stb"] = wave(stb)
    return t, waves, starts


@pytest.mark.parametrize("closes", [(300e-12, 700e-12), (700e-12, 300e-12)])
def test_close_delay_takes_the_later_close_in_either_order(closes):
    t, waves, starts = two_bursts(*closes)
    assert close_delay(t, waves, VDD / 2, list(starts)) == pytest.approx(700e-12, abs=1e-12)
