import numpy as np
import pytest

from model import table


def test_known_codes_at_typical():
    # 73.5 * 15000 / 560 = 1968.75 ohm a slice
    assert table.slice_ohm(73) == pytest.approx(1968.75)
    assert table.code(73, 34) == 117
    assert table.code(73, 48) == 82
    assert table.code(73, 120) == 33


def test_known_codes_at_the_ends():
    # count 0 stands for half a unit, 13.39 ohm a slice
    assert table.code(0, 34) == 1
    assert table.code(0, 120) == 0
    assert table.code(56, 34) == 90
    assert table.code(99, 48) == 112


def test_wiring_is_taken_off_the_target():
    assert table.code(73, 34, wiring_ohm=0) == 116
    assert table.code(73, 34, wiring_ohm=2) == 123


def test_highest_count_clamps_without_wrapping():
    assert table.code(127, 18) == 255
    assert table.code(127, 50) == 137
    codes = [table.code(n, 18) for n in range(128)]
    assert max(codes) == 255
    assert codes[-1] == 255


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
    assert rows[73] == (117, 33)


def test_reset_codes_are_the_typical_entries():
    # count 74: 1995.5 ohm a slice, 2 * 1995.5 / 33.77 = 118.2
    assert table.reset_codes() == (118, 33)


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
        table.code(73, z)


def test_cli_prints_one_entry(capsys):
    table.main(["--count", "73", "--z", "48"])
    out = capsys.readouterr().out
    assert "drive_code = 82" in out
    assert "odt_code = 33" in out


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
