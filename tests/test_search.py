# ----------------------------------------------------------------------------
# test_search.py : constraint search logic on synthetic pass boundaries
# ----------------------------------------------------------------------------

import math

import pytest

from uvhat.measure.constraint import (Limits, Probe, SearchError, distance, search,
                                      shared_axis, warm_bracket)
from uvhat.ngspice import SpiceError

LIMITS = Limits()
STEP   = LIMITS.resolution_ps * 1e-3


def boundary(at):
    """Pass at and above 'at', with no delay to steer false position."""
    calls = []

    def probe(offset):
        calls.append(offset)
        return Probe(offset >= at)
    return probe, calls


def pushed_out(at, slope=0.5):
    """Delay residual falling through zero at 'at', as a setup's push-out does near its edge."""
    calls = []

    def probe(offset):
        calls.append(offset)
        residual = slope * (at - offset) + 0.2 * (at - offset) ** 2
        return Probe(residual <= 0.0, residual)
    return probe, calls


# ----------------------------------------------------------------------------
# Bisection and false position
# ----------------------------------------------------------------------------

def test_cold_search_finds_the_last_passing_offset():
    probe, calls = boundary(0.1234)
    value, log = search(probe, 2.0, LIMITS)
    assert 0.1234 <= value <= 0.1234 + STEP
    assert log["bracket"] == "cold" and not log["capped"]
    assert log["steps"] == math.ceil(math.log2(4.0 / STEP))
    assert log["false_position"] == 0


def test_false_position_takes_fewer_steps_than_bisection():
    probe, calls = pushed_out(0.1234)
    value, log = search(probe, 2.0, LIMITS)
    assert 0.1234 <= value <= 0.1234 + STEP
    assert log["false_position"] > 0
    # bisection alone takes 16 steps from [-2, 2] ns
    assert log["steps"] == 9


def test_false_position_needs_a_delay_at_both_ends():
    calls = []

    def probe(offset):
        calls.append(offset)
        passed = offset >= 0.3
        return Probe(passed, -0.1 if passed else None)
    value, log = search(probe, 2.0, LIMITS)
    assert log["false_position"] == 0
    assert 0.3 <= value <= 0.3 + STEP


def test_no_offset_is_probed_twice():
    probe, calls = pushed_out(-0.0503)
    search(probe, 2.0, LIMITS, warm=(-0.05, 0.0))
    assert len(calls) == len(set(calls))


def test_bisection_stops_at_24_steps_and_says_so():
    probe, _ = boundary(0.0)
    tight = Limits(resolution_ps=1e-9)
    value, log = search(probe, 2.0, tight)
    assert log["steps"] == 24 and log["capped"]


def test_search_that_ends_inside_its_cap_is_not_capped():
    probe, _ = boundary(0.0)
    _, log = search(probe, 2.0, LIMITS)
    assert log["steps"] < LIMITS.max_bisections and not log["capped"]


def test_reference_distance_at_largest_ss_slews():
    assert distance(5.0, 5.0, LIMITS) == pytest.approx(2.0 + 2 * 5.0 / 0.6)


def test_reference_axis_of_each_bench():
    assert shared_axis("ff", "setup_rising") == 1
    assert shared_axis("ff", "hold_rising") == 1
    assert shared_axis("latch", "setup_falling") == 2
    assert shared_axis("latch", "hold_falling") is None


# ----------------------------------------------------------------------------
# Brackets
# ----------------------------------------------------------------------------

def test_cold_bracket_widens_until_it_holds():
    probe, calls = boundary(5.0)       # beyond [-2, 2] and [-4, 4]
    value, log = search(probe, 2.0, LIMITS)
    assert value == pytest.approx(5.0, abs=STEP)
    assert max(calls[:6]) == 8.0


def test_bracket_that_never_holds_is_an_error():
    probe, _ = boundary(16.5)          # past 2 * 2**3 = 16 ns
    with pytest.raises(SearchError, match="does not hold after 3 widenings"):
        search(probe, 2.0, LIMITS)


def test_bracket_just_inside_the_last_widening_holds():
    probe, _ = boundary(15.9)
    value, _ = search(probe, 2.0, LIMITS)
    assert value == pytest.approx(15.9, abs=STEP)


def test_warm_bracket_is_used_when_it_holds():
    probe, calls = boundary(0.30)
    value, log = search(probe, 2.0, LIMITS, warm=(0.31, 0.05))
    assert log["bracket"] == "warm"
    assert value == pytest.approx(0.30, abs=STEP)
    assert log["probes"] < 20


def test_warm_bracket_falls_back_to_cold():
    probe, calls = boundary(0.30)
    value, log = search(probe, 2.0, LIMITS, warm=(1.30, 0.05))
    assert log["bracket"] == "cold"
    assert value == pytest.approx(0.30, abs=STEP)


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
# Rebuild from a committed value
# ----------------------------------------------------------------------------

def test_committed_value_is_confirmed_in_two_probes():
    probe, calls = boundary(0.30004)
    value, log = search(probe, 2.0, LIMITS, narrow=0.3001)
    assert log["bracket"] == "narrow"
    assert value == 0.3001
    assert calls == [0.3001, pytest.approx(0.3001 - STEP)]


@pytest.mark.parametrize("moved_ps", [0.45, -0.45])
def test_moved_value_widens_fourfold_inside_the_tolerance(moved_ps):
    probe, calls = boundary(0.03 + moved_ps * 1e-3)
    value, log = search(probe, 2.0, LIMITS, narrow=0.03)
    assert log["bracket"] == "narrow"
    assert value == pytest.approx(0.03 + moved_ps * 1e-3, abs=STEP)
    # steps of 0.1, 0.4 and then the 0.5 ps tolerance of a 30 ps value
    assert [abs(c - 0.03) * 1e3 for c in calls[:4]] == pytest.approx([0.0, 0.1, 0.4, 0.5])


@pytest.mark.parametrize("moved_ps", [0.51, -0.51])
def test_value_moved_past_the_tolerance_falls_back_to_cold(moved_ps):
    probe, calls = boundary(0.03 + moved_ps * 1e-3)
    value, log = search(probe, 2.0, LIMITS, narrow=0.03)
    assert log["bracket"] == "cold"
    assert value == pytest.approx(0.03 + moved_ps * 1e-3, abs=STEP)
    assert max(abs(c - 0.03) for c in calls[:4]) == pytest.approx(0.5e-3)


def test_rebuild_tolerance_is_one_percent_of_a_large_value():
    probe, calls = boundary(-1.0 - 8e-3)       # 8 ps below a value of -1 ns, inside 10 ps
    value, log = search(probe, 2.0, LIMITS, narrow=-1.0)
    assert log["bracket"] == "narrow"
    assert value == pytest.approx(-1.008, abs=STEP)
    probe, calls = boundary(-1.0 - 11e-3)      # 11 ps, past 1 % of 1 ns
    value, log = search(probe, 2.0, LIMITS, narrow=-1.0)
    assert log["bracket"] == "cold"


def test_rebuild_falls_back_to_warm_before_cold():
    probe, calls = boundary(0.32)
    value, log = search(probe, 2.0, LIMITS, warm=(0.3, 0.0), narrow=0.3)
    assert log["bracket"] == "warm"
    assert value == pytest.approx(0.32, abs=STEP)


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_failed_simulation_inside_a_search_is_an_error():
    count = []

    def probe(offset):
        count.append(offset)
        if len(count) == 5:
            raise SpiceError("simulation failed: timestep too small")
        return Probe(offset >= 0.2)
    with pytest.raises(SpiceError):
        search(probe, 2.0, LIMITS)


def test_warm_bracket_of_two_entries_is_none():
    assert warm_bracket([(0.5, 0.2), (1.0, 0.3)]) is None
