import math

import pytest

import zcal


def test_centred_levels_give_zero():
    assert zcal.midpoint_mv(1.4, 0.4, 1.8) == pytest.approx(0.0, abs=1e-9)


def test_offset_levels_give_their_offset():
    # 1.45 V and 0.37 V about 0.9 V: midpoint 0.91 V, 10 mV above vtt
    assert zcal.midpoint_mv(1.45, 0.37, 1.8) == pytest.approx(10.0)
    assert zcal.midpoint_mv(1.41, 0.37, 1.8) == pytest.approx(-10.0)


def test_vtt_follows_the_supply():
    assert zcal.midpoint_mv(1.36, 0.35, 1.71) == pytest.approx(0.0, abs=1e-9)
    assert zcal.midpoint_mv(1.36, 0.35, 1.8) == pytest.approx(-45.0)


def test_swapped_levels_raise():
    with pytest.raises(ValueError):
        zcal.midpoint_mv(0.4, 1.4, 1.8)


@pytest.mark.parametrize("high, low, vddq", [
    (1.4, 0.95, 1.8), (0.85, 0.4, 1.8), (1.9, 0.4, 1.8), (1.4, -0.1, 1.8),
    (math.nan, 0.4, 1.8), (1.4, 0.4, 0.0), (1.4, 0.4, math.inf),
])
def test_levels_that_do_not_straddle_vtt_raise(high, low, vddq):
    with pytest.raises(ValueError):
        zcal.midpoint_mv(high, low, vddq)


@pytest.mark.parametrize("text", ["", "1.4x", None])
def test_garbled_level_raises(text):
    with pytest.raises((ValueError, TypeError)):
        zcal.midpoint_mv(text, 0.4, 1.8)


def test_missing_measure_raises():
    with pytest.raises(zcal.BenchError):
        zcal.need({"v_high": 1.4}, "v_high", "v_low")


def test_missing_environment_raises(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(zcal.BenchError):
        zcal.environment()
