import pytest

from crossed_table import main, parse, table

LINES = [
    "row ser8_duty_error, met on the schematic: 2.6425 ps (at most 20) at ss_n40C_1v71",
    "row stbuf_skew, missed: 13.8 ps (at most 10) at ss_n40C_1v71",
    "row stbuf_skew, met: 3.3 ps (at most 10) at ff_125C_1v71",
    "row dqs_idle_margin, met on the schematic: 4.364489 mV (at least 0) at ss_n40C_1v71, 3sigma of 30 samples; "
    "2 values from 4.3645 to 49.828",
    "row dqs_idle_low, met on the schematic: 0 reads (at most 0) at tt_025C_1v80_rclow sample 1; 30 values from 0 to 0",
    "row zcal_flag_short, met on the schematic: 1 (at least 1) at ff_125C_1v71",
]


def test_parse_keeps_value_verdict_and_corner():
    rows = parse(LINES)
    assert rows["stbuf_skew"]["ss_n40C_1v71"] == ("13.8", False)
    assert rows["stbuf_skew"]["ff_125C_1v71"] == ("3.3", True)
    assert rows["dqs_idle_margin"]["ss_n40C_1v71"] == ("4.364489", True)
    assert rows["dqs_idle_low"]["tt_025C_1v80_rclow"] == ("0", True)
    assert rows["ser8_duty_error"]["bound"] == "at most 20"
    assert rows["zcal_flag_short"]["ff_125C_1v71"] == ("1", True)
    assert rows["zcal_flag_short"]["unit"] == ""


def test_table_marks_misses_and_corners_not_run():
    text = table(parse(LINES))
    line = [row for row in text.splitlines() if row.startswith("| stbuf_skew")][0]
    assert line == "| stbuf_skew | at most 10 ps | **13.8** missed | 3.3 | not run | not run |"


def test_parse_rejects_a_garbled_line():
    with pytest.raises(ValueError):
        parse(LINES + ["row stbuf_skew met 3 ps"])


def test_parse_rejects_a_locked_corner_and_a_repeat():
    with pytest.raises(ValueError):
        parse(["row ckbuf_skew, met on the schematic: 3.19 ps (at most 10) at tt_025C_1v80"])
    with pytest.raises(ValueError):
        parse(LINES + [LINES[1]])


def test_empty_input_fails(tmp_path):
    with pytest.raises(ValueError):
        parse([])
    with pytest.raises(SystemExit):
        main(["crossed_table.py", str(tmp_path / "rows.txt")])
