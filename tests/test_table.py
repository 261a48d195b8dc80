import numpy as np
import pytest

from model import table


def test_known_codes_at_typical():
    # 75.5 * 15000 / 800 = 1415.625 ohm a slice
    assert table.slice_ohm(75) == pytest.approx(1415.625)
    assert table.code(75, 34) == 84
    assert table.code(75, 48) == 59
    assert table.code(75, 120) == 24


def test_known_codes_at_the_ends():
    # count 0 stands for half a unit, 9.375 ohm a slice
    assert table.code(0, 34) == 1
    assert table.code(0, 120) == 0
    assert table.code(56, 34) == 63
    assert table.code(99, 48) == 78


def test_wiring_is_taken_off_the_target():
    assert table.code(75, 34, wiring_ohm=0) == 83
    assert table.code(75, 34, wiring_ohm=2) == 88


def test_highest_count_clamps_without_wrapping():
    assert table.unclamped_code(127, 18) == 269
    assert table.code(127, 18) == 255
    assert table.code(127, 50) == 96
    codes = [table.code(n, 18) for n in range(128)]
    assert max(codes) == 255
    assert codes[-1] == 255


def test_every_target_fits_over_the_unflagged_counts():
    targets = [18 + 0.5 * step for step in range(65)]
    assert targets[0] == 18 and targets[-1] == 50
    for count in range(table.COUNT_LOW, table.COUNT_HIGH + 1):
        for z in targets:
            assert table.unclamped_code(count, z) <= table.CODE_MAX, (count, z)


def test_eighteen_ohm_at_the_highest_unflagged_count():
    # 115.5 * 15000 / 800 = 2165.625 ohm a slice, 2 * 2165.625 / 17.77 = 243.7
    assert table.code(table.COUNT_HIGH, 18) == 244
    assert table.failed(table.COUNT_HIGH + 1)


@pytest.mark.parametrize("z", [18, 34, 48, 50, 120])
def test_monotonic_in_count(z):
    codes = [table.code(n, z) for n in range(128)]
    assert all(b >= a for a, b in zip(codes, codes[1:]))
    assert codes[-1] > codes[0]


def test_lower_impedance_asks_for_more_slices():
    assert table.code(80, 34) > table.code(80, 48)
    assert table.code(80, 48) < table.code(80, 34)


def test_table_has_every_count():
    rows = table.table()
    assert len(rows) == 128
    assert rows[75] == (84, 24)


def test_reset_codes_are_the_typical_entries():
    # count 75: 2 * 1415.625 / 33.77 = 83.8 and 2 * 1415.625 / 119.77 = 23.6
    assert table.reset_codes() == (84, 24)


@pytest.mark.parametrize("count", [-1, 128, 1000])
def test_count_out_of_range_raises(count):
    with pytest.raises(ValueError):
        table.code(count, 34)


@pytest.mark.parametrize("count", [12.5, "73", None, True])
def test_count_of_wrong_type_raises(count):
    with pytest.raises(TypeError):
        table.code(count, 34)


@pytest.mark.parametrize("z", [0, -34, 0.1, float("nan"), float("inf")])
def test_bad_impedance_raises(z):
    with pytest.raises(ValueError):
        table.code(75, z)


def test_cli_prints_one_entry(capsys):
    table.main(["--count", "75", "--z", "48"])
    out = capsys.readouterr().out
    assert "drive_code = 59" in out
    assert "odt_code = 24" in out


def test_decisions_make_the_count_msb_first():
    assert table.count_from_decisions([True, False, False, True, False, False, False]) == 72
    assert table.count_from_decisions([False, False, False, True, False, False, True]) == 9
    assert table.count_from_decisions([True] * 7) == 127
    assert table.count_from_decisions([False] * 7) == 0


@pytest.mark.parametrize("decisions", [[True] * 6, [True] * 8, [1, 0, 0, 1, 0, 0, 0], [None] * 7])
def test_garbled_decisions_raise(decisions):
    with pytest.raises((ValueError, TypeError)):
        table.count_from_decisions(decisions)


@pytest.mark.parametrize("count, bad", [(0, True), (127, True), (49, True), (50, False),
                                        (74, False), (115, False), (116, True)])
def test_failed_calibration(count, bad):
    assert table.failed(count) is bad


def test_failed_needs_a_count():
    with pytest.raises(ValueError):
        table.failed(128)
