# ----------------------------------------------------------------------------
# test_sides.py : slowest side state picking
# ----------------------------------------------------------------------------

import pytest

from uvhat.measure.sides import SideError, slowest_states


def test_slowest_at_most_points_in_both_orders():
    slow = [0.50, 0.61, 0.70, 0.90]
    fast = [0.40, 0.60, 0.60, 0.80]
    assert slowest_states({"a": slow, "b": fast}, 0.002) == ("a", [])
    assert slowest_states({"b": fast, "a": slow}, 0.002) == ("a", [])


def test_state_slower_somewhere_is_swept_too():
    kept = [0.50, 0.61, 0.70, 0.90]
    other = [0.40, 0.60, 0.60, 0.9031]
    assert slowest_states({"k": kept, "o": other}, 0.002) == ("k", ["o"])
    assert slowest_states({"o": other, "k": kept}, 0.002) == ("k", ["o"])


def test_state_slower_within_tolerance_is_not_swept():
    kept = [0.50, 0.61, 0.70, 0.90]
    other = [0.40, 0.60, 0.60, 0.9019]
    assert slowest_states({"k": kept, "o": other}, 0.002) == ("k", [])


def test_missing_or_uneven_states_fail():
    with pytest.raises(SideError):
        slowest_states({}, 0.002)
    with pytest.raises(SideError):
        slowest_states({"a": [0.1, 0.2], "b": [0.1]}, 0.002)
