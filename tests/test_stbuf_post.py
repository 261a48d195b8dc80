import numpy as np
import pytest

from capture_post import FIRSTS, NAMES, RESET_LEVELS
from stbuf_post import main

UI = 625e-12
EDGE = 20e-12
VDD = 1.8
STEP = 1e-12
STOP = 56e-9
RUNS = ((FIRSTS[0], 8), (FIRSTS[1], 8), (FIRSTS[2], 8), (FIRSTS[3], 16))


def wave(t, edges):
    """0/VDD waveform starting low, with EDGE-long ramps centred on each edge time."""
    v = np.zeros(t.size)
    level = 0
    for time in sorted(edges):
        level = 1 - level
        ramp = np.clip((t - time) / EDGE + 0.5, 0, 1)
        v = np.where(t >= time - EDGE / 2, (1 - level + (2 * level - 1) * ramp) * VDD, v)
    return v


def write(folder, rise_st, fall_st, rise_stb, fall_stb, swing=1.0, reset=None):
    """The deck's waveforms; the nodes that the reset check reads hold reset (or the levels given) throughout."""
    t = np.arange(0.0, STOP, STEP)
    dqs, st, stb = [], [], []
    for first, count in RUNS:
        edges = [first + k * UI for k in range(count)]
        dqs += edges
        st += [edge + (rise_st if k % 2 == 0 else fall_st) for k, edge in enumerate(edges)]
        stb += [edge + (rise_stb if k % 2 else fall_stb) for k, edge in enumerate(edges) if k > 0]
        stb.append(edges[-1] + rise_stb + 400e-12)
    columns = [wave(t, dqs), np.zeros(t.size), swing * wave(t, st), swing * wave(t, stb)]
    levels = dict(RESET_LEVELS, **(reset or {}))
    columns += [np.full(t.size, levels.get(name, 0) * VDD) for name in NAMES[4:]]
    data = np.column_stack([item for column in columns for item in (t, column)])
    np.savetxt(folder / "stbuf.txt", data, fmt="%.6e")


def skew(capsys):
    line = capsys.readouterr().out.strip().splitlines()[-1]
    name, value = line.split(" = ")
    assert name == "skew_ps"
    return float(value)


def test_rising_skew_either_order(tmp_path, capsys):
    write(tmp_path, 100e-12, 90e-12, 107e-12, 90e-12)
    main(tmp_path)
    assert skew(capsys) == pytest.approx(7.0, abs=0.6)
    write(tmp_path, 107e-12, 90e-12, 100e-12, 90e-12)
    main(tmp_path)
    assert skew(capsys) == pytest.approx(7.0, abs=0.6)


def test_falling_skew_takes_the_worst(tmp_path, capsys):
    write(tmp_path, 100e-12, 95e-12, 103e-12, 83e-12)
    main(tmp_path)
    assert skew(capsys) == pytest.approx(12.0, abs=0.6)


def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        main(tmp_path)


def test_garbled_waveforms_fail(tmp_path):
    (tmp_path / "stbuf.txt").write_text("0 0.1 0 0.2 0 x 0 0.3\n1e-12 0.2 1e-12 0.3\n")
    with pytest.raises(ValueError):
        main(tmp_path)


def test_small_swing_fails(tmp_path):
    write(tmp_path, 100e-12, 90e-12, 100e-12, 90e-12, swing=0.4)
    with pytest.raises(ValueError):
        main(tmp_path)


def test_a_deck_not_in_reset_fails(tmp_path):
    write(tmp_path, 100e-12, 90e-12, 100e-12, 90e-12, reset={"kd": 0})
    with pytest.raises(ValueError, match="kd"):
        main(tmp_path)
    write(tmp_path, 100e-12, 90e-12, 100e-12, 90e-12, reset={"qa": 1})
    with pytest.raises(ValueError, match="qa"):
        main(tmp_path)
