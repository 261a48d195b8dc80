import math

import numpy as np
import pytest

import read_ends
import sources
from model.plant import NOMINAL, Plant

VDD = 1.8
UI = read_ends.UI
STEP = 1e-12


def wave_of(t, rises, falls, initial=0):
    """A full-swing wave crossing VDD/2 rising at each of rises and falling at each of falls."""
    events = sorted([(edge, 1) for edge in rises] + [(edge, 0) for edge in falls])
    wave = np.full(t.size, initial * VDD)
    for edge, level in events:
        ramp = np.clip((t - edge) / 20e-12 + 0.5, 0, 1)
        target = ramp if level else 1 - ramp
        wave = np.where(t >= edge - 10e-12, VDD * target, wave)
    return wave


def strobe_waves(t, first, count=4):
    """st rising every UI from first, stb rising half a UI later, each high for half a UI."""
    st_rises = first + 2 * UI * np.arange(count)
    stb_rises = st_rises + UI
    st = wave_of(t, st_rises, st_rises + UI)
    stb = wave_of(t, stb_rises, stb_rises + UI)
    return st, stb, np.sort(np.concatenate([st_rises, stb_rises]))


def test_strobe_edges_interleave_st_and_stb():
    t = np.arange(0, 12e-9, STEP)
    st, stb, expected = strobe_waves(t, 2e-9)
    found = read_ends.strobe_edges(t, st, stb, 1e-9, 11e-9, VDD / 2)
    assert np.allclose(found, expected, atol=0.5e-12)


def test_strobe_edges_fail_on_a_lost_rise():
    t = np.arange(0, 12e-9, STEP)
    st, stb, _ = strobe_waves(t, 2e-9)
    with pytest.raises(read_ends.BenchError):
        read_ends.strobe_edges(t, st, stb, 3e-9, 11e-9, VDD / 2)


def test_strobe_edges_fail_when_stb_leads():
    t = np.arange(0, 12e-9, STEP)
    st, stb, _ = strobe_waves(t, 2e-9)
    with pytest.raises(read_ends.BenchError):
        read_ends.strobe_edges(t, stb, st, 1e-9, 11e-9, VDD / 2)


BITS = [1, 0, 1, 1, 0, 0, 1, 0]


def data_wave(t, drives, bits, delay, shifts=None):
    shifts = shifts or {}
    rises, falls, before = [], [], 0
    for k, bit in enumerate(bits):
        if bit != before:
            (rises if bit else falls).append(drives[k] + delay + shifts.get(k, 0.0))
        before = bit
    return wave_of(t, rises, falls)


def test_data_edges_find_each_transition_and_leave_the_others():
    t = np.arange(0, 12e-9, STEP)
    drives = 1e-9 + UI * np.arange(8)
    dqd = data_wave(t, drives, BITS, 1.3e-9, {2: 40e-12, 4: -30e-12})
    delay = read_ends.data_delay(t, dqd, drives, BITS, 1.0e-9, VDD / 2)
    assert delay == pytest.approx(1.3e-9, abs=0.5e-12)
    edges = read_ends.data_edges(t, dqd, drives, BITS, delay, VDD / 2)
    expected = [0, 1, 2, math.nan, 4, math.nan, 6, 7]
    for k, index in enumerate(expected):
        if math.isnan(index):
            assert math.isnan(edges[k])
        else:
            shift = {2: 40e-12, 4: -30e-12}.get(k, 0.0)
            assert edges[k] == pytest.approx(drives[k] + 1.3e-9 + shift, abs=0.5e-12)


def test_data_edges_fail_on_a_lost_transition():
    t = np.arange(0, 12e-9, STEP)
    drives = 1e-9 + UI * np.arange(8)
    dqd = data_wave(t, drives, [1, 0, 1, 1, 1, 1, 1, 1], 1.3e-9)
    with pytest.raises(read_ends.BenchError):
        read_ends.data_edges(t, dqd, drives, BITS, 1.3e-9, VDD / 2)


def test_data_delay_fails_without_a_one():
    t = np.arange(0, 12e-9, STEP)
    drives = 1e-9 + UI * np.arange(8)
    with pytest.raises(read_ends.BenchError):
        read_ends.data_delay(t, np.zeros(t.size), drives, [0] * 8, 1.0e-9, VDD / 2)


NONE = {"rise": 0.0, "fall": 0.0}
BURSTS = np.array([BITS])


def burst(strobe_after, opens_shift=None):
    """Strobe edges strobe_after past each bit's start, and the data edges of BITS."""
    starts = UI * np.arange(8)
    edges = np.where([True, True, True, False, True, False, True, True], starts, np.nan)
    if opens_shift:
        for k, shift in opens_shift.items():
            edges[k] += shift
    return starts + strobe_after, edges


def test_eye_edges_known_answer():
    strobes, edges = burst(100e-12)
    opens, closes = read_ends.eye_edges(strobes, edges, BURSTS, NONE)
    # every start lies 100 ps before its strobe, every end one UI after the start
    assert opens == pytest.approx(-100e-12)
    assert closes == pytest.approx(UI - 100e-12)


def test_eye_edges_count_each_sense_from_its_own_sampling_instant():
    strobes, edges = burst(100e-12)
    # rising data is taken 60 ps after the clock and falling data 40 ps after it: a fall into a bit
    # lies 140 ps before the bit is taken, and a rise that ends a bit a UI less 160 ps after it
    opens, closes = read_ends.eye_edges(strobes, edges, BURSTS, {"rise": 60e-12, "fall": 40e-12})
    assert opens == pytest.approx(-140e-12)
    assert closes == pytest.approx(UI - 160e-12)


def test_eye_edges_sign_strobe_before_data():
    strobes, edges = burst(-60e-12)
    opens, closes = read_ends.eye_edges(strobes, edges, BURSTS, NONE)
    assert opens == pytest.approx(60e-12)
    assert closes == pytest.approx(UI + 60e-12)


def test_eye_edges_take_the_worst_burst_in_either_order():
    late = burst(100e-12, {2: 70e-12})
    early = burst(100e-12, {4: -50e-12})
    for first, second in ((late, early), (early, late)):
        strobes = np.vstack([first[0], second[0]])
        edges = np.vstack([first[1], second[1]])
        opens, closes = read_ends.eye_edges(strobes, edges, np.vstack([BURSTS, BURSTS]), NONE)
        # bit 2 starts 70 ps late, and bit 3 (no edge of its own) ends with bit 4's early start
        assert opens == pytest.approx(-30e-12)
        assert closes == pytest.approx(UI - 150e-12)


def test_eye_edges_fail_on_garbled_shapes():
    strobes, edges = burst(100e-12)
    with pytest.raises(read_ends.BenchError):
        read_ends.eye_edges(strobes[:7], edges, BURSTS, NONE)
    with pytest.raises(read_ends.BenchError):
        read_ends.eye_edges(strobes, np.full(8, np.nan), BURSTS, NONE)
    with pytest.raises(read_ends.BenchError):
        read_ends.eye_edges(strobes, edges, BURSTS[:, :7], NONE)


OFFSETS = np.arange(-20.0, 125.0, 5.0) * 1e-12


def test_flip_lies_between_the_last_new_and_the_first_old_level():
    took_new = OFFSETS < 47e-12
    assert read_ends.flip(OFFSETS, took_new) == pytest.approx((45e-12, 50e-12))
    # the order of the sweep does not matter
    assert read_ends.flip(OFFSETS[::-1], took_new[::-1]) == pytest.approx((45e-12, 50e-12))


@pytest.mark.parametrize("took_new", [
    OFFSETS > 47e-12,                              # old level for early data edges: the sense is swapped
    np.ones(OFFSETS.size, dtype=bool),             # no flip inside the sweep
    (OFFSETS < 47e-12) | (OFFSETS == 80e-12),      # a second change
])
def test_flip_fails_without_one_change_from_new_to_old(took_new):
    with pytest.raises(read_ends.BenchError):
        read_ends.flip(OFFSETS, took_new)


def sweep_record(delays, vdd=VDD):
    """The swept samplers' records for sampling delays of each sense: q holds what the sampler took."""
    t = np.arange(0, read_ends.SWEEP_STOP, STEP)
    clock = read_ends.CLOCK_AT
    names, record = [], {"time": t, "ck": wave_of(t, [clock], [])}
    for sense in ("rise", "fall"):
        for index, offset in enumerate(read_ends.SWEEP_PS * 1e-12):
            name = f"{sense}{index}"
            names.append(name)
            edge = clock + offset
            record[f"d_{name}"] = wave_of(t, [edge], []) if sense == "rise" else wave_of(t, [], [edge], initial=1)
            new = offset < delays[sense]
            level = (1 if new else 0) if sense == "rise" else (0 if new else 1)
            record[f"q_{name}"] = np.where(t > clock + 0.2e-9, level * vdd, vdd / 2 + 0.1)
    return t, record, names


def test_sampling_delay_known_answer_for_each_sense():
    t, record, names = sweep_record({"rise": 61e-12, "fall": 33e-12})
    found = read_ends.sampling_delay(t, record, names, VDD)
    assert found["rise"] == pytest.approx(62.5e-12, abs=0.6e-12)
    assert found["fall"] == pytest.approx(32.5e-12, abs=0.6e-12)


def test_sampling_delay_fails_on_a_missing_record():
    t, record, names = sweep_record({"rise": 61e-12, "fall": 33e-12})
    del record[f"q_{names[3]}"]
    with pytest.raises(KeyError):
        read_ends.sampling_delay(t, record, names, VDD)


def timing(strobe_ps, opens_ps, closes_ps, gate_ps=4700.0):
    return {"strobe": strobe_ps * 1e-12, "opens": opens_ps * 1e-12, "closes": closes_ps * 1e-12,
            "gate": gate_ps * 1e-12}


def test_read_plant_puts_the_window_where_the_reads_do():
    estimate = NOMINAL["tt"]
    found = {0: timing(9700.0, 60.0, 560.0), 31: timing(10475.0, -700.0, -200.0)}
    params = read_ends.read_plant(estimate, {"pu": 75.4, "pd": 77.1}, found, 12)
    plant = Plant(params)
    assert plant.step_ps() == pytest.approx(25.0)
    # the eye runs from code 2.4 to code 22.4 at 25 ps a code
    assert read_ends.passing_codes(params) == (3, 22)
    burst_bits = [1, 0, 1, 1, 0, 0, 1, 0]
    assert plant.read_bits(burst_bits, 12, before=0, after=0) == burst_bits
    assert plant.read_bits(burst_bits, 0, before=0, after=0) != burst_bits
    assert plant.read_bits(burst_bits, 31, before=0, after=0) != burst_bits
    assert params["count_pu"] == 75.4 and params["dq_code"] == 12 and params["gate_ps"] == pytest.approx(4700.0)


def test_read_plant_window_moves_with_the_sign_of_the_lead():
    estimate = NOMINAL["tt"]
    found = {0: timing(9700.0, -80.0, 420.0), 31: timing(10475.0, -850.0, -350.0)}
    params = read_ends.read_plant(estimate, {"pu": 75.4, "pd": 77.1}, found, 5)
    assert read_ends.passing_codes(params) == (0, 16)


def test_gate_opens_inside_the_preamble():
    estimate = dict(NOMINAL["tt"], strobe_code0_ps=9700.0, strobe_code31_ps=10475.0, gate_ps=4700.0)
    # preamble at the buffer from 13450 ps, latest opening 14600 ps: midway less the gate delay is 14.9 UI
    assert read_ends.gate_ui_for(estimate, 0) == 15
    assert read_ends.gate_ui_for(estimate, 31) == 16


def test_estimate_needs_a_known_process():
    assert read_ends.estimate_for("ss_n40C_1v71")["corner"] == "ss_125C_1v71"
    with pytest.raises(read_ends.BenchError):
        read_ends.estimate_for("xx_025C_1v80")


def test_edge_shape_is_the_edge_about_its_crossing():
    t = np.arange(0, 3e-9, STEP)
    wave = wave_of(t, [1.2e-9], [2.0e-9])
    shape = read_ends.edge_shape(t, wave, 1.2e-9, VDD / 2, "rise")
    times = np.array([point[0] for point in shape])
    levels = np.array([point[1] for point in shape])
    assert times[0] == pytest.approx(-read_ends.SHAPE_SPAN, abs=STEP) and times[-1] == pytest.approx(read_ends.SHAPE_SPAN, abs=STEP)
    assert levels[0] == pytest.approx(0.0) and levels[-1] == pytest.approx(VDD)
    assert np.interp(0.0, times, levels) == pytest.approx(VDD / 2, abs=0.01)
    # 20 ps ramp: the shape is thinned to its corners
    assert len(shape) <= 6


def test_edge_shape_fails_on_the_wrong_sense_or_a_cut_record():
    t = np.arange(0, 3e-9, STEP)
    wave = wave_of(t, [1.2e-9], [2.0e-9])
    with pytest.raises(read_ends.BenchError):
        read_ends.edge_shape(t, wave, 1.2e-9, VDD / 2, "fall")
    with pytest.raises(read_ends.BenchError):
        read_ends.edge_shape(t[:1250], wave[:1250], 1.2e-9, VDD / 2, "rise")


def test_placed_puts_the_crossing_at_its_time():
    shape = [(-20e-12, 0.0), (20e-12, VDD)]
    text = read_ends.placed(shape, 0.5e-9)
    points = sources.parse_pwl(text)
    assert points[0] == (0.0, 0.0)
    times = [point[0] for point in points]
    levels = [point[1] for point in points]
    assert np.interp(VDD / 2, levels[1:], times[1:]) == pytest.approx(0.5e-9)


def test_recorded_shapes_take_the_strobe_and_both_data_senses():
    t = np.arange(0, 4e-9, STEP)
    data = {"st": wave_of(t, [1.0e-9], [1.3e-9]), "dqd": wave_of(t, [1.5e-9], [2.6e-9])}
    shapes = read_ends.recorded_shapes(t, data, VDD)
    assert shapes["clock"][0][1] == pytest.approx(0.0) and shapes["clock"][-1][1] == pytest.approx(VDD)
    assert shapes["rise"][0][1] == pytest.approx(0.0) and shapes["fall"][0][1] == pytest.approx(VDD)
