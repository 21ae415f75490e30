import numpy as np
import pytest

from zirc.model.library import slowest


def test_slowest_state_per_point():
    delays, slews = slowest([[1.0, 5.0], [3.0, 2.0]], [[10.0, 50.0], [30.0, 20.0]])
    assert delays.tolist() == [3.0, 5.0]
    assert slews.tolist() == [30.0, 50.0]


def test_slowest_state_in_the_other_order():
    delays, slews = slowest([[3.0, 2.0], [1.0, 5.0]], [[30.0, 20.0], [10.0, 50.0]])
    assert delays.tolist() == [3.0, 5.0]
    assert slews.tolist() == [30.0, 50.0]


def test_tie_takes_the_first_state():
    delays, slews = slowest([[2.0], [2.0]], [[7.0], [9.0]])
    assert delays.tolist() == [2.0]
    assert slews.tolist() == [7.0]


@pytest.mark.parametrize("delays, slews", [([[1.0, 2.0]], [[1.0]]), ([1.0, 2.0], [1.0, 2.0]), (np.zeros((0, 3)), np.zeros((0, 3)))])
def test_garbled_states_fail(delays, slews):
    with pytest.raises(ValueError, match="one row per side state"):
        slowest(delays, slews)
