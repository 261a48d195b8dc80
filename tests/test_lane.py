import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import lane  # noqa: E402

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
