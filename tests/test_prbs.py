import numpy as np
import pytest

from model.prbs import PERIOD, prbs7


def test_first_bits_by_hand():
    # seed 1 reaches bit 5 after five shifts, so the first 1 comes out sixth
    assert list(prbs7(7, seed=0x01)) == [0, 0, 0, 0, 0, 1, 1]
    assert list(prbs7(7, seed=0x7F)) == [0, 0, 0, 0, 0, 0, 1]


def test_recurrence():
    bits = prbs7(400, seed=0x35)
    for n in range(7, bits.size):
        assert bits[n] == bits[n - 6] ^ bits[n - 7]


def test_full_period():
    bits = prbs7(3 * PERIOD, seed=0x7F)
    assert PERIOD == 127
    assert np.array_equal(bits[:PERIOD], bits[PERIOD:2 * PERIOD])
    assert np.count_nonzero(bits[:PERIOD]) == 64

    windows = {int("".join(map(str, bits[k:k + 7])), 2) for k in range(PERIOD)}
    assert windows == set(range(1, 128))


def test_count():
    assert prbs7(0).size == 0
    assert prbs7(1000).size == 1000


@pytest.mark.parametrize("seed", [0, 128, -1])
def test_bad_seed_value(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed=seed)


@pytest.mark.parametrize("seed", [1.5, "7f", True])
def test_bad_seed_type(seed):
    with pytest.raises(TypeError):
        prbs7(10, seed=seed)


def test_bad_count():
    with pytest.raises(ValueError):
        prbs7(-1)
    with pytest.raises(TypeError):
        prbs7(12.0)
