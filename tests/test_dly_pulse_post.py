import numpy as np
import pytest

import dly_pulse_post as post

VDD = 1.8
SLOT = 5e-9
TFIRST = 2e-9
LEAD = 200e-12
TIMING = dict(slot=SLOT, tfirst=TFIRST, lead=LEAD, short=250e-12)
RAMP = 20e-12
STOP = TFIRST + 2 * SLOT
# a 1 ps grid puts two samples on every ramp, so each crossing is exact
GRID = np.arange(0.0, STOP + 1e-12, 1e-12)
DELAY = {12: 900e-12, 31: 2.4e-9}


def square(rises, falls, start_high=False):
    """A waveform from 0 to VDD with linear ramps of RAMP centred on each edge time."""
    edges = sorted([(time, 1) for time in rises] + [(time, 0) for time in falls])
    times, levels = [0.0], [VDD if start_high else 0.0]
    for time, up in edges:
        times += [time - RAMP / 2, time + RAMP / 2]
        levels += [levels[-1], VDD if up else 0.0]
    times.append(STOP + 1e-9)
    levels.append(levels[-1])
    return np.interp(GRID, times, levels)


def bench(high_ps=None, low_ps=None, width_in_ps=250):
    """Waveforms of both lines; high_ps and low_ps give the output width at each code, None for a lost pulse."""
    high_ps = {12: 250, 31: 250, **(high_ps or {})}
    low_ps = {12: 250, 31: 250, **(low_ps or {})}
    starts = [TFIRST + index * SLOT + LEAD for index in range(2)]
    ends = [start + width_in_ps * 1e-12 for start in starts]
    out_starts = [start + DELAY[code] for start, code in zip(starts, post.CODES)]
    high_r = [start for start, code in zip(out_starts, post.CODES) if high_ps[code] is not None]
    high_f = [start + high_ps[code] * 1e-12 for start, code in zip(out_starts, post.CODES) if high_ps[code] is not None]
    low_f = [start for start, code in zip(out_starts, post.CODES) if low_ps[code] is not None]
    low_r = [start + low_ps[code] * 1e-12 for start, code in zip(out_starts, post.CODES) if low_ps[code] is not None]
    return {
        "time": GRID,
        "short_in": square(starts, ends),
        "short_out": square(high_r, high_f),
        "short_low_in": square(ends, starts, start_high=True),
        "short_low_out": square(low_r, low_f, start_high=True),
    }


def test_known_widths():
    result = post.figures(bench(high_ps={31: 200}, low_ps={12: 225}), TIMING, VDD)
    assert result["short_in_code31_ps"] == pytest.approx(250, abs=0.05)
    assert result["short_out_code31_ps"] == pytest.approx(200, abs=0.05)
    assert result["short_kept_code31_pct"] == pytest.approx(80, abs=0.02)
    assert result["short_kept_code12_pct"] == pytest.approx(100, abs=0.02)
    assert result["short_low_in_code12_ps"] == pytest.approx(250, abs=0.05)
    assert result["short_low_kept_code12_pct"] == pytest.approx(90, abs=0.02)
    assert result["short_pulse_kept_pct"] == pytest.approx(80, abs=0.02)


def test_a_widened_pulse_keeps_more_than_all():
    result = post.figures(bench(high_ps={12: 275}), TIMING, VDD)
    assert result["short_kept_code12_pct"] == pytest.approx(110, abs=0.02)
    assert result["short_pulse_kept_pct"] == pytest.approx(100, abs=0.02)


@pytest.mark.parametrize("widths", [{12: 240, 31: 200}, {12: 200, 31: 240}])
def test_takes_the_worse_code(widths):
    result = post.figures(bench(high_ps=widths), TIMING, VDD)
    assert result["short_kept_code12_pct"] == pytest.approx(widths[12] / 2.5, abs=0.02)
    assert result["short_kept_code31_pct"] == pytest.approx(widths[31] / 2.5, abs=0.02)
    assert result["short_pulse_kept_pct"] == pytest.approx(80, abs=0.02)


@pytest.mark.parametrize("high, low", [(240, 215), (215, 240)])
def test_takes_the_worse_polarity(high, low):
    result = post.figures(bench(high_ps={31: high}, low_ps={31: low}), TIMING, VDD)
    assert result["short_kept_code31_pct"] == pytest.approx(high / 2.5, abs=0.02)
    assert result["short_low_kept_code31_pct"] == pytest.approx(low / 2.5, abs=0.02)
    assert result["short_low_kept_code12_pct"] == pytest.approx(100, abs=0.02)
    assert result["short_pulse_kept_pct"] == pytest.approx(86, abs=0.02)


def test_a_swallowed_pulse_keeps_nothing():
    result = post.figures(bench(high_ps={31: None}), TIMING, VDD)
    assert result["short_kept_code31_pct"] == 0
    assert result["short_kept_code12_pct"] == pytest.approx(100, abs=0.02)
    assert result["short_pulse_kept_pct"] == 0


def test_a_swallowed_low_pulse_keeps_nothing():
    result = post.figures(bench(low_ps={12: None}), TIMING, VDD)
    assert result["short_low_kept_code12_pct"] == 0
    assert result["short_pulse_kept_pct"] == 0


def test_an_inverted_output_raises():
    waves = bench()
    waves["short_out"] = VDD - waves["short_out"]
    with pytest.raises(ValueError, match="one whole pulse"):
        post.figures(waves, TIMING, VDD)


def test_an_output_stuck_high_raises():
    waves = bench()
    t = waves["time"]
    start = TFIRST + LEAD + DELAY[12] + 100e-12
    waves["short_out"] = np.where((t > start) & (t < TFIRST + SLOT + LEAD / 2), VDD, waves["short_out"])
    with pytest.raises(ValueError, match="one whole pulse"):
        post.figures(waves, TIMING, VDD)


def test_a_missing_input_pulse_raises():
    waves = bench()
    waves["short_low_in"] = np.full_like(waves["time"], VDD)
    with pytest.raises(ValueError, match="crossings"):
        post.figures(waves, TIMING, VDD)


def test_a_cut_run_raises():
    waves = {name: wave[GRID < TFIRST + 1.5 * SLOT] for name, wave in bench().items()}
    with pytest.raises(ValueError, match="before the last slot"):
        post.figures(waves, TIMING, VDD)


def test_the_bench_deck_has_its_timing():
    timing = post.deck_timing(post.DECK, post.TIMING)
    assert timing["short"] == pytest.approx(250e-12)
    assert timing["slot"] == pytest.approx(5e-9)


def write_run(folder, waves, log="Transient analysis time = 12.5\n"):
    columns = [waves["time"]] + [waves[name] for name in post.NAMES]
    np.savetxt(folder / "dly_pulse.txt", np.column_stack(columns))
    (folder / "run.log").write_text(log)


def test_main_prints_the_figures_and_the_cost(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, bench(high_ps={31: 200}))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    post.main(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["short_pulse_kept_pct"]) == pytest.approx(80, abs=0.02)
    assert float(printed["cpu_s_per_ns"]) == pytest.approx(12.5 / (STOP * 1e9), rel=1e-3)


def test_main_refuses_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(FileNotFoundError):
        post.main(tmp_path)


def test_main_refuses_a_garbled_file(tmp_path, monkeypatch):
    (tmp_path / "dly_pulse.txt").write_text("0 1 2\n1e-12 1 2\n")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(ValueError, match="columns"):
        post.main(tmp_path)


def test_main_refuses_a_log_without_the_transient_time(tmp_path, monkeypatch):
    write_run(tmp_path, bench(), log="No. of Data Rows : 1055\n")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(ValueError, match="transient times"):
        post.main(tmp_path)
