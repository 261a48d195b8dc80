import pytest

import json

from model.plant import NODE_SETTLE_NS, NOMINAL, READY_NS, Plant, PlantError, corner_parameters, first_bit_window

BURST = [1, 0, 1, 1, 0, 0, 1, 0]

# strobe less DQ of -277 ps at code 0 and 39 ps a code
REFERENCE = {
    "corner": "tt_025C_1v80", "count_pu": 75.5, "count_pd": 77.5,
    "strobe_code0_ps": 900.0, "strobe_code31_ps": 900.0 + 31 * 39.0,
    "dq_ps": 1177.0, "dq_code": 9, "read_eye_ui": 0.70, "gate_ps": 900.0,
    # 2 ps (0.0032 UI) of offset a side
    "read_slew_v_per_ns": 20.0,
}


# comparator clocked 10 us after the enables and 100 ns after the precharge
SETTLED = (10000.0, 100.0)


def typical(**changes):
    return Plant(dict(REFERENCE, **changes))


def test_comparator_asks_for_units_below_the_balance():
    plant = typical(count_pu=73.5, count_pd=74.5)
    assert plant.compare("pu", 73, *SETTLED) == 1
    assert plant.compare("pu", 74, *SETTLED) == 0
    assert plant.compare("pd", 74, *SETTLED) == 1
    assert plant.compare("pd", 75, *SETTLED) == 0


def test_open_and_shorted_zq_drive_the_search_to_its_ends():
    plant = typical()
    plant.zq = "open"
    assert plant.compare("pu", 0, *SETTLED) == 0
    plant.zq = "short"
    assert plant.compare("pu", 127, *SETTLED) == 1
    assert plant.compare("pd", 127, *SETTLED) == 1


def test_bad_comparator_inputs_raise():
    plant = typical()
    for side, count in (("up", 3), ("pu", 128), ("pu", -1), ("pu", 3.0), ("pu", True)):
        with pytest.raises(PlantError):
            plant.compare(side, count, *SETTLED)
    plant.zq = "floating"
    with pytest.raises(PlantError):
        plant.compare("pu", 3, *SETTLED)


def test_decision_is_settled_from_the_measured_ready_and_node_settle():
    plant = typical(count_pu=73.5)
    ready = READY_NS["tt_025C_1v80"]
    assert plant.compare("pu", 73, ready, NODE_SETTLE_NS) == 1
    assert plant.compare("pu", 74, ready, NODE_SETTLE_NS) == 0
    assert plant.unsettled == 0


def test_early_decisions_are_seeded_coin_tosses():
    ready = READY_NS["tt_025C_1v80"]
    for early in ((ready - 1.0, 100.0), (10000.0, NODE_SETTLE_NS - 1.0), (0.0, 0.0)):
        first, second = typical(count_pu=73.5), typical(count_pu=73.5)
        tosses = [first.compare("pu", 0, *early) for _ in range(64)]
        # count 0 is always below the balance, so a settled comparator gives only 1s
        assert set(tosses) == {0, 1}
        assert tosses == [second.compare("pu", 0, *early) for _ in range(64)]
        assert first.unsettled == 64


def test_ready_time_follows_the_corner_and_defaults_to_the_slowest():
    assert typical().ready_ns == READY_NS["tt_025C_1v80"]
    assert typical(corner="ss_125C_1v71").ready_ns == 1980.0
    assert typical(corner="nokit_corner").ready_ns == max(READY_NS.values())
    plant = typical(corner="ss_125C_1v71", count_pu=73.5)
    plant.compare("pu", 0, READY_NS["tt_025C_1v80"], 100.0)
    assert plant.unsettled == 1


def test_missing_or_bad_times_raise():
    plant = typical()
    for times in ((None, 100.0), (10000.0, -1.0), (float("nan"), 100.0), (True, 100.0)):
        with pytest.raises(PlantError):
            plant.compare("pu", 3, *times)
    with pytest.raises(TypeError):
        plant.compare("pu", 3)


def test_strobe_delay_is_linear_between_its_end_codes():
    plant = typical(strobe_code0_ps=900.0, strobe_code31_ps=900.0 + 31 * 40.0)
    assert plant.strobe_ps(0) == pytest.approx(900.0)
    assert plant.strobe_ps(10) == pytest.approx(1300.0)
    assert plant.strobe_ps(31) == pytest.approx(2140.0)
    assert plant.dq_ps(11) == pytest.approx(REFERENCE["dq_ps"] + 80.0)


def test_centre_of_the_eye_reads_the_burst():
    # strobe less DQ is -277 ps at code 0 and 39 ps a code, so code 15 samples 308 ps into each bit
    plant = typical()
    assert plant.read_burst(BURST, 15, 8) == BURST


def test_codes_outside_the_eye_read_wrong_bits():
    plant = typical()
    for code in (0, 5, 25, 31):
        assert plant.read_burst(BURST, code, 8) != BURST
    # both edges of the eye: 0.35 UI either side of the bit centre at code 15.1
    assert plant.read_burst(BURST, 10, 7) == BURST
    assert plant.read_burst(BURST, 20, 8) == BURST
    assert plant.read_burst(BURST, 9, 7) != BURST
    assert plant.read_burst(BURST, 21, 8) != BURST


def test_late_gate_loses_the_rising_word_first():
    plant = typical()
    # code 15: first edge at 8 UI + 1485 ps, so a gate that opens at 9 UI + 900 ps misses it
    captured = plant.read_burst(BURST, 15, 9)
    assert captured[0::2] == [None] * 4
    assert captured[1::2] == BURST[1::2]
    assert plant.read_burst(BURST, 15, 11) == [None] * 8


def test_gate_before_the_preamble_shifts_the_words():
    # code 15: the preamble starts at 6 UI + 1485 ps, after a gate at 6 UI + 900 ps and before one at 7 UI + 900 ps
    plant = typical()
    assert plant.read_burst(BURST, 15, 7) == BURST
    captured = plant.read_burst(BURST, 15, 6)
    assert captured[2::2] == BURST[0:6:2]
    assert captured[0] == 1 - BURST[0]


def test_missing_strobe_or_bias_captures_nothing():
    plant = typical()
    plant.dqs_missing = True
    assert plant.read_burst(BURST, 15, 8) == [None] * 8
    plant = typical()
    plant.bias_on = False
    assert plant.read_burst(BURST, 15, 8) == [None] * 8


def test_stuck_dq_is_what_is_captured():
    plant = typical()
    plant.dq_stuck = 0
    assert plant.read_burst(BURST, 15, 8) == [0] * 8
    plant.dq_stuck = 1
    assert plant.read_burst(BURST, 15, 8) == [1] * 8


def test_garbled_bursts_and_codes_raise():
    plant = typical()
    for bits in (BURST[:7], BURST + [0], [2] + BURST[1:]):
        with pytest.raises(PlantError):
            plant.read_burst(bits, 15, 8)
    for code in (32, -1, 3.5, None):
        with pytest.raises(PlantError):
            plant.read_burst(BURST, code, 8)
    with pytest.raises(PlantError):
        plant.read_burst(BURST, 15, 40)


def test_incomplete_or_bad_parameters_raise():
    params = dict(REFERENCE)
    del params["gate_ps"]
    with pytest.raises(PlantError):
        Plant(params)
    for key, value in (("dq_ps", float("nan")), ("read_eye_ui", 1.5), ("dq_code", 40),
                       ("strobe_code31_ps", 100.0), ("count_pu", "73"), ("read_slew_v_per_ns", 0.0),
                       ("read_slew_v_per_ns", -3.0)):
        with pytest.raises(PlantError):
            Plant(dict(REFERENCE, **{key: value}))


def test_every_nominal_corner_has_an_interior_eye():
    for corner in NOMINAL:
        plant = Plant(NOMINAL[corner])
        passing = [code for code in range(32)
                   if any(plant.read_burst(BURST, code, gate) == BURST for gate in range(32))]
        assert passing and 0 < min(passing) and max(passing) < 31, corner


def test_gate_falls_before_the_fourth_fall_of_the_strobe():
    # code 15: a 4 UI gate from 7 UI + 900 ps is low at 11 UI + 900 ps, before the last fall at 15 UI + 1485 ps
    plant = typical()
    assert plant.gate_length == 4
    assert plant.read_burst(BURST, 15, 7) == BURST
    assert plant.read_burst(BURST, 15, 8) == BURST


def test_gate_still_high_at_the_close_lets_stray_edges_through():
    # a 10 UI gate from 7 UI + 900 ps is still high at the last fall, so the strobe runs on
    plant = typical()
    plant.gate_length = 10
    captured = plant.read_burst(BURST, 15, 7)
    assert captured[2::2] == BURST[0:6:2]
    assert captured[0] == 1 - BURST[0]
    assert captured[3::2] == BURST[1:7:2]


def test_gate_low_before_the_first_strobe_edge_captures_nothing():
    # a 1 UI gate from 7 UI + 900 ps falls at 8 UI + 900 ps, before the first rise at 8 UI + 1485 ps
    plant = typical()
    plant.gate_length = 1
    assert plant.read_burst(BURST, 15, 7) == [None] * 8
    plant.gate_length = 2
    assert plant.read_burst(BURST, 15, 7) == BURST


def assert_only_bit_0_wrong(plant, codes, gate_ui):
    for code in codes:
        read = plant.read_burst(BURST, code, gate_ui)
        assert read[0] == 1 - BURST[0]
        assert read[1:] == BURST[1:]


def test_late_first_strobe_edge_reads_bit_0_wrong_at_the_late_codes():
    # the first edge 90 ps (0.144 UI) late samples bit 0 past 0.85 UI from code 19 on
    plant = typical(strobe_first_ps=90.0)
    assert_only_bit_0_wrong(plant, (19, 20), 8)
    assert plant.read_burst(BURST, 18, 8) == BURST
    assert plant.read_burst(BURST, 10, 7) == BURST


def test_late_start_of_bit_0_reads_it_wrong_at_the_early_codes():
    # bit 0's eye opens 0.144 UI late, at 0.294 UI, which code 12 is the first to pass
    plant = typical(dq_first_ps=90.0)
    assert_only_bit_0_wrong(plant, (10, 11), 7)
    assert plant.read_burst(BURST, 12, 7) == BURST
    assert plant.read_burst(BURST, 20, 8) == BURST


def test_early_end_of_bit_0_reads_it_wrong_at_the_late_codes():
    # bit 0's eye closes 0.144 UI early, at 0.706 UI, which code 19 is the first to pass
    plant = typical(dq_first_end_ps=-90.0)
    for code in (19, 20):
        read = plant.read_burst(BURST, code, 8)
        assert read[0] == 1 - BURST[0]
        assert read[1:] == BURST[1:]
        # a rule on the start of bit 0 alone reads these codes right
        assert typical(dq_first_ps=90.0).read_burst(BURST, code, 8) == BURST
    assert plant.read_burst(BURST, 18, 8) == BURST
    assert plant.read_burst(BURST, 10, 7) == BURST
    # with bit 1 equal to bit 0 there is no end to miss
    same = [1, 1, 0, 1, 0, 0, 1, 0]
    assert plant.read_burst(same, 20, 8) == same
    # a late end widens nothing
    assert typical(dq_first_end_ps=90.0).read_burst(BURST, 21, 8) != BURST


def test_late_start_and_early_end_together_leave_the_codes_between():
    plant = typical(dq_first_ps=90.0, dq_first_end_ps=-90.0)
    assert [code for code in range(32) if plant.read_burst(BURST, code, 8 if code > 14 else 7) == BURST] \
        == list(range(12, 19))


def test_first_edge_figures_must_be_numbers_within_half_a_ui():
    for key in ("strobe_first_ps", "dq_first_ps", "dq_first_end_ps"):
        for value in ("90", float("nan"), 400.0, -320.0):
            with pytest.raises(PlantError):
                typical(**{key: value})
    assert typical().params["strobe_first_ps"] == 0.0
    assert typical().params["dq_first_end_ps"] == 0.0


@pytest.mark.parametrize("start, end, expected", [
    (62.5, -125.0, (0.1, -0.2)),
    (-62.5, 125.0, (0.0, 0.0)),
    (125.0, 62.5, (0.2, 0.0)),
])
def test_first_bit_window_counts_only_what_narrows_it(start, end, expected):
    assert first_bit_window({"dq_first_ps": start, "dq_first_end_ps": end}) == pytest.approx(expected)


def test_first_bit_window_needs_both_ends():
    with pytest.raises(KeyError):
        first_bit_window({"dq_first_ps": 10.0})


def test_offset_shrinks_the_eye_on_both_sides():
    # 40 mV at 1 V/ns is 40 ps, 0.064 UI, so the 0.35 UI half eye about code 15.1 becomes 0.286 UI
    plant = typical(read_slew_v_per_ns=1.0)
    assert plant.offset_ui() == pytest.approx(0.064)
    reads = [plant.read_bits(BURST, code, before=1 - BURST[0], after=BURST[-1]) == BURST for code in range(32)]
    assert [code for code in range(32) if reads[code]] == list(range(11, 20))
    # without the offset codes 10 and 20 pass too
    reads = [typical(read_slew_v_per_ns=1e6).read_bits(BURST, code, before=1 - BURST[0], after=BURST[-1]) == BURST
             for code in range(32)]
    assert [code for code in range(32) if reads[code]] == list(range(10, 21))


def test_parameters_may_set_their_own_offset():
    # 20 mV at 1 V/ns is half the default's 40 ps; none leaves codes 10 to 20
    assert typical(read_slew_v_per_ns=1.0, rx_offset_mv=20.0).offset_ui() == pytest.approx(0.032)
    plant = typical(read_slew_v_per_ns=1.0, rx_offset_mv=0.0)
    assert plant.offset_ui() == 0.0
    reads = [plant.read_bits(BURST, code, before=1 - BURST[0], after=BURST[-1]) == BURST for code in range(32)]
    assert [code for code in range(32) if reads[code]] == list(range(10, 21))
    for bad in (-1.0, float("nan"), "40"):
        with pytest.raises(PlantError):
            typical(rx_offset_mv=bad)


def test_read_bits_take_the_level_around_the_burst():
    # code 5 samples each bit 82 ps before it starts, in its edge with the bit before
    plant = typical()
    assert plant.read_bits(BURST, 5, before=0, after=0) == [0] + BURST[:7]
    assert plant.read_bits(BURST, 5, before=1, after=0) == [1] + BURST[:7]
    # an unknown level reads wrong, as does a bad one
    assert plant.read_bits(BURST, 5)[0] == 1 - BURST[0]
    with pytest.raises(PlantError):
        plant.read_bits(BURST, 5, before=2)


def test_bit_0_after_the_same_level_keeps_its_whole_eye():
    # bit 0's eye opens 0.144 UI late only after the opposite level
    plant = typical(dq_first_ps=90.0)
    assert plant.read_bits(BURST, 11, before=1 - BURST[0], after=0)[0] == 1 - BURST[0]
    assert plant.read_bits(BURST, 11, before=BURST[0], after=0)[0] == BURST[0]


def test_corner_file_must_be_whole(tmp_path):
    corners = corner_parameters()
    assert set(corners) == {"tt", "ss", "ff"}
    stored = json.loads(corner_parameters.__defaults__[0].read_text())
    path = tmp_path / "plant.json"
    for change in (lambda d: d.pop("generator"), lambda d: d.pop("commit"), lambda d: d["corners"].pop("ff"),
                   lambda d: d["corners"]["ss"].update(corner="tt_025C_1v80"),
                   lambda d: d["corners"]["tt"].pop("dq_ps"), lambda d: d["corners"].update(ff=[1, 2])):
        garbled = json.loads(json.dumps(stored))
        change(garbled)
        path.write_text(json.dumps(garbled))
        with pytest.raises(PlantError):
            corner_parameters(path)
    path.write_text("{not json")
    with pytest.raises(PlantError):
        corner_parameters(path)
    with pytest.raises(PlantError):
        corner_parameters(tmp_path / "absent.json")
