import numpy as np
import pytest

from capture_stuck_post import quiet_spans, quiet_starts, stray_edges

UI = 625e-12
VDD = 1.8
FIRST = 2e-9


def wave(t, edges, start=0):
    v = np.full(t.size, start * VDD)
    level = start
    for time in sorted(edges):
        level = 1 - level
        v = np.where(t >= time, level * VDD, v)
    return v


def burst(close_after=400e-12, extra_st=None):
    """One burst: input edges each UI from FIRST - UI/2, st and stb 200 ps behind, stb closed after the fourth fall."""
    t = np.arange(0.0, 12e-9, 1e-12)
    rises = [FIRST + 2 * k * UI for k in range(4)]
    falls = [rise + UI for rise in rises]
    st = [edge + 200e-12 for pair in zip(rises, falls) for edge in pair]
    stb = [edge + 200e-12 for pair in zip(falls, rises[1:]) for edge in pair]
    stb += [falls[-1] + 200e-12, falls[-1] + 200e-12 + close_after]
    if extra_st:
        st += list(extra_st)
    waves = {"dqs": wave(t, [edge for pair in zip(rises, falls) for edge in pair]),
             "st": wave(t, st), "stb": wave(t, stb)}
    return t, waves


def spans_of(t, waves):
    return quiet_spans(quiet_starts(t, waves, VDD / 2, [FIRST]), [FIRST], [True], t[-1])


def test_quiet_starts_known_answer():
    t, waves = burst()
    fourth_fall = FIRST + 7 * UI
    (st_start, stb_start), = quiet_starts(t, waves, VDD / 2, [FIRST])
    assert st_start == pytest.approx(fourth_fall + UI, abs=2e-12)
    assert stb_start == pytest.approx(fourth_fall + 200e-12 + UI, abs=2e-12)


def test_quiet_starts_raise_without_the_fourth_stb_rise():
    t, waves = burst()
    waves["stb"] = np.where(t > FIRST + 7 * UI - 100e-12, 0.0, waves["stb"])
    with pytest.raises(ValueError):
        quiet_starts(t, waves, VDD / 2, [FIRST])


def test_stray_edges_none_after_a_close_in_time():
    t, waves = burst(close_after=600e-12)
    assert stray_edges(t, waves, VDD / 2, spans_of(t, waves)) == 0


def test_stray_edges_count_a_late_close():
    t, waves = burst(close_after=700e-12)
    assert stray_edges(t, waves, VDD / 2, spans_of(t, waves)) == 1


def test_stray_edges_count_st_rising_after_the_release():
    t, waves = burst(extra_st=[FIRST + 8 * UI + 300e-12])
    assert stray_edges(t, waves, VDD / 2, spans_of(t, waves)) == 1


def test_stray_edges_count_a_pulse_on_st():
    t, waves = burst(extra_st=[9e-9, 9.5e-9])
    assert stray_edges(t, waves, VDD / 2, spans_of(t, waves)) == 2


def test_quiet_spans_end_before_the_next_preamble_or_at_the_stop():
    spans = quiet_spans([(5e-9, 5.1e-9), (15e-9, 15.1e-9)], [1e-9, 11e-9], [True, True], 20e-9)
    assert spans == [(5e-9, 5.1e-9, pytest.approx(11e-9 - 2 * UI)), (15e-9, 15.1e-9, 20e-9)]


def test_quiet_spans_skip_a_burst_that_does_not_close():
    spans = quiet_spans([(15e-9, 15.1e-9)], [1e-9, 11e-9], [False, True], 20e-9)
    assert spans == [(15e-9, 15.1e-9, 20e-9)]
