import numpy as np
import pytest

import reset_state

VDD = 1.8
T = np.linspace(0.0, 10e-9, 1001)
START, STOP = 4e-9, 8e-9
LEVELS = {"gate": 0, "op": 0, "qa": 0, "qb": 0, "ck4r": 1, "a_r": 0}


def good():
    """A record in reset from 2 ns, with the gate opening at 9 ns, after the window."""
    signals = {name: np.full_like(T, VDD * level) for name, level in LEVELS.items()}
    # the divider comes out of a start-up state before rst takes it
    signals["ck4r"] = np.where(T < 2e-9, 0.0, VDD)
    signals["gate"] = np.where(T < 9e-9, 0.0, VDD)
    return signals


def faults_of(signals, start=START, stop=STOP):
    return reset_state.reset_faults(T, signals, LEVELS, start, stop, VDD)


def test_a_record_in_reset_passes():
    assert faults_of(good()) == []
    reset_state.check_reset(T, good(), LEVELS, START, STOP, VDD)


def test_a_gate_that_opens_in_the_window_fails():
    signals = good()
    signals["gate"] = np.where(T < 7e-9, 0.0, VDD)
    faults = faults_of(signals)
    assert len(faults) == 1 and faults[0].startswith("gate reaches 1.800 V")
    with pytest.raises(ValueError, match="gate"):
        reset_state.check_reset(T, signals, LEVELS, START, STOP, VDD)


def test_a_counter_not_at_reset_fails():
    signals = good()
    signals["qa"] = np.full_like(T, VDD)
    assert [fault.split()[0] for fault in faults_of(signals)] == ["qa"]


def test_a_des4_divider_not_reset_fails():
    signals = good()
    # ck4 low for one ns inside the window: the divider left its reset state
    signals["ck4r"] = np.where((T > 5e-9) & (T < 6e-9), 0.0, VDD)
    assert [fault.split()[0] for fault in faults_of(signals)] == ["ck4r"]


def test_a_level_between_the_bands_fails_either_way():
    for name, value in (("op", 0.5 * VDD), ("ck4r", 0.5 * VDD)):
        signals = good()
        signals[name] = np.full_like(T, value)
        assert [fault.split()[0] for fault in faults_of(signals)] == [name]


def test_a_glitch_between_samples_is_seen_at_the_window_ends():
    signals = good()
    # high only at the window's end, which falls between two samples
    signals["qb"] = np.where(T > STOP, VDD, 0.0)
    assert faults_of(signals, stop=STOP + 5e-12)[0].startswith("qb")


def test_a_missing_signal_fails():
    signals = good()
    del signals["qb"]
    assert faults_of(signals) == ["qb is not in the record"]


def test_a_window_outside_the_record_fails():
    assert len(faults_of(good(), stop=12e-9)) == 1


def test_garbled_input_raises():
    with pytest.raises(ValueError):
        reset_state.reset_faults(T, good(), {"gate": 2}, START, STOP, VDD)
    with pytest.raises(ValueError):
        reset_state.reset_faults(T, good(), {}, START, STOP, VDD)
    with pytest.raises(ValueError):
        reset_state.reset_faults(T, good(), LEVELS, STOP, START, VDD)
    signals = good()
    signals["op"] = signals["op"][:-3]
    with pytest.raises(ValueError):
        reset_state.reset_faults(T, signals, LEVELS, START, STOP, VDD)
    signals = good()
    signals["op"][10] = np.nan
    with pytest.raises(ValueError):
        reset_state.reset_faults(T, signals, LEVELS, START, STOP, VDD)
