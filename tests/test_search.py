# ----------------------------------------------------------------------------
# test_search.py : constraint search logic on synthetic pass boundaries
# ----------------------------------------------------------------------------

import math

import pytest

from uvhat.measure.constraint import Limits, SearchError, distance, search, warm_bracket
from uvhat.ngspice import SpiceError

LIMITS = Limits()


def boundary(at):
    calls = []

    def probe(offset, span):
        calls.append(offset)
        return offset >= at
    return probe, calls


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

def test_cold_search_finds_the_last_passing_offset():
    probe, calls = boundary(0.1234)
    value, log = search(probe, 2.0, LIMITS)
    assert 0.1234 <= value <= 0.1234 + 1e-4
    assert log["bracket"] == "cold"
    assert log["steps"] == math.ceil(math.log2(4.0 / 1e-4))


def test_bisection_stops_at_24_steps():
    probe, _ = boundary(0.0)
    tight = Limits(resolution_ps=1e-9)
    value, log = search(probe, 2.0, tight)
    assert log["steps"] == 24


def test_reference_distance_at_largest_ss_slews():
    assert distance(5.0, 5.0, LIMITS) == pytest.approx(2.0 + 2 * 5.0 / 0.6)


# ----------------------------------------------------------------------------
# Brackets
# ----------------------------------------------------------------------------

def test_cold_bracket_widens_until_it_holds():
    probe, calls = boundary(5.0)       # beyond [-2, 2] and [-4, 4]
    value, log = search(probe, 2.0, LIMITS)
    assert value == pytest.approx(5.0, abs=1e-4)
    assert max(calls[:6]) == 8.0


def test_bracket_that_never_holds_is_an_error():
    probe, _ = boundary(16.5)          # past 2 * 2**3 = 16 ns
    with pytest.raises(SearchError, match="does not hold after 3 widenings"):
        search(probe, 2.0, LIMITS)


def test_bracket_just_inside_the_last_widening_holds():
    probe, _ = boundary(15.9)
    value, _ = search(probe, 2.0, LIMITS)
    assert value == pytest.approx(15.9, abs=1e-4)


def test_warm_bracket_is_used_when_it_holds():
    probe, calls = boundary(0.30)
    value, log = search(probe, 2.0, LIMITS, warm=(0.31, 0.05))
    assert log["bracket"] == "warm"
    assert value == pytest.approx(0.30, abs=1e-4)
    assert log["probes"] < 20


def test_warm_bracket_falls_back_to_cold():
    probe, calls = boundary(0.30)
    value, log = search(probe, 2.0, LIMITS, warm=(1.30, 0.05))
    assert log["bracket"] == "cold"
    assert value == pytest.approx(0.30, abs=1e-4)


def test_warm_bracket_has_the_minimum_width():
    probe, calls = boundary(0.30)
    search(probe, 2.0, LIMITS, warm=(0.30, 0.0))
    assert calls[0] - calls[1] == pytest.approx(0.1)


def test_warm_bracket_extrapolates_from_two_neighbours():
    centre, half = warm_bracket([(0.5, 0.2), (1.0, 0.3), 2.0])
    assert centre == pytest.approx(0.5)
    assert half == pytest.approx(0.1)
    assert warm_bracket([(0.5, 0.2)]) is None


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_failed_simulation_inside_a_search_is_an_error():
    count = []

    def probe(offset, span):
        count.append(offset)
        if len(count) == 5:
            raise SpiceError("simulation failed: timestep too small")
        return offset >= 0.2
    with pytest.raises(SpiceError):
        search(probe, 2.0, LIMITS)


def test_narrow_bracket_about_a_committed_value():
    probe, calls = boundary(0.3004)
    value, log = search(probe, 2.0, LIMITS, warm=(0.3, 0.0), narrow=(0.3, 0.001))
    assert log["bracket"] == "narrow"
    assert value == pytest.approx(0.3004, abs=1e-4)
    assert log["probes"] == 2 + math.ceil(math.log2(2.0 / 0.1))


def test_narrow_bracket_that_misses_falls_back():
    probe, calls = boundary(0.3020)    # 2 ps past the committed value
    value, log = search(probe, 2.0, LIMITS, warm=(0.3, 0.0), narrow=(0.3, 0.001))
    assert log["bracket"] == "warm"
    assert value == pytest.approx(0.3020, abs=1e-4)
    probe, calls = boundary(0.5)
    value, log = search(probe, 2.0, LIMITS, warm=(0.3, 0.0), narrow=(0.3, 0.001))
    assert log["bracket"] == "cold"
