import numpy as np
import pytest

from model import calibration

COUNTS = np.arange(0, 128)


def test_balance_of_a_linear_node():
    node = 0.01 * COUNTS
    assert calibration.balance_count(COUNTS, node, 0.905, "pu") == pytest.approx(90.5)
    assert calibration.balance_count(COUNTS, 1.8 - 0.01 * COUNTS, 0.905, "pd") == pytest.approx(89.5)


def test_wrong_direction_raises():
    with pytest.raises(ValueError):
        calibration.balance_count(COUNTS, 0.01 * COUNTS, 0.9, "pd")
    with pytest.raises(ValueError):
        calibration.balance_count(COUNTS, 1.8 - 0.01 * COUNTS, 0.9, "pu")


def test_garbled_inputs_raise():
    with pytest.raises(ValueError):
        calibration.balance_count(COUNTS, 0.01 * COUNTS[:-1], 0.9, "pu")
    node = 0.01 * COUNTS
    node[4] = np.nan
    with pytest.raises(ValueError):
        calibration.balance_count(COUNTS, node, 0.9, "pu")
    with pytest.raises(ValueError):
        calibration.balance_count(COUNTS, 0.01 * COUNTS, 0.9, "up")


def test_decision_asks_for_more_below_balance():
    assert calibration.decision(73, 73.3) == 1
    assert calibration.decision(74, 73.3) == 0
    with pytest.raises(ValueError):
        calibration.decision(128, 73.3)


@pytest.mark.parametrize("balance, count", [(73.3, 73), (74.0, 73), (0.5, 0), (200.0, 127), (64.2, 64)])
def test_search_ends_below_balance(balance, count):
    assert calibration.binary_search(lambda trial: calibration.decision(trial, balance)) == count
