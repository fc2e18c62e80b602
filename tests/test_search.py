# ----------------------------------------------------------------------------
# test_search.py : constraint search logic on synthetic pass boundaries
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from uvhat.measure.constraint import distance, shared_axis
from uvhat.measure.search import (Book, Limits, Prediction, Probe, SearchError, TableSearch,
                                  line_references, reference_plan, search)
from uvhat.ngspice import SpiceError
from uvhat.tables import Table

LIMITS = Limits()
STEP   = LIMITS.resolution_ps * 1e-3
PS     = 1e-3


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


def predicted(value, half_ps=0.5, kind="planar"):
    return Prediction(kind, value, half_ps * PS)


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
    search(probe, 2.0, LIMITS, predicted=predicted(-0.05), slope=-0.5)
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
# Cold bracket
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


# ----------------------------------------------------------------------------
# Predicted bracket
# ----------------------------------------------------------------------------

def test_good_prediction_with_a_slope_costs_three_runs():
    probe, calls = pushed_out(0.30012)
    value, log = search(probe, 2.0, LIMITS, predicted=predicted(0.3002), slope=-0.5)
    assert log["bracket"] == "predicted" and log["newton"] == 1
    assert 0.30012 <= value <= 0.30012 + STEP
    assert log["probes"] == 3


def test_good_prediction_without_a_slope_costs_four_runs():
    probe, calls = pushed_out(0.30012)
    value, log = search(probe, 2.0, LIMITS, predicted=predicted(0.3002))
    assert log["bracket"] == "predicted" and log["newton"] == 0
    assert 0.30012 <= value <= 0.30012 + STEP
    assert calls[:2] == [pytest.approx(0.3007), pytest.approx(0.2997)]
    assert log["probes"] == 4


def test_pass_and_fail_only_bisects_the_predicted_bracket():
    probe, calls = boundary(0.30012)
    value, log = search(probe, 2.0, LIMITS, predicted=predicted(0.3002), slope=-0.5)
    assert log["bracket"] == "predicted" and log["newton"] == 0
    assert 0.30012 <= value <= 0.30012 + STEP
    # two ends of a 1 ps bracket and four halvings to 0.1 ps
    assert log["probes"] == 6


def from_neighbours(value):
    """Planar prediction of (0.5, 0.5) from three lower neighbours that give value."""
    book = Book(LIMITS)
    for point, known in (((0.1, 0.5), value + 0.02), ((0.5, 0.1), 0.03), ((0.1, 0.1), 0.05)):
        book.add(point, known)
    found = book.predict((0.5, 0.5), [([0.1, 0.5], [0.1, 0.5])])
    assert found.kind == "planar" and found.value == pytest.approx(value)
    assert found.half == pytest.approx(0.5 * PS)
    return found


# a prediction 50 ps off is found inside the fourth widening (0.5, 2, 8, 32 and
# 128 ps): five runs of the passing end or six of both ends, then nine halvings
# of 96 ps; one past it falls back to the cold bracket and its 15 halvings of 4 ns
WIDENED = [(50.0, "predicted", 14), (-50.0, "predicted", 15),
           (128.4, "cold", 22), (-128.6, "cold", 23)]


@pytest.mark.parametrize("off_ps, bracket, probes", WIDENED)
def test_prediction_off_is_found_by_widening_or_falls_back_to_cold(off_ps, bracket, probes):
    at = 0.30012
    cold, _ = search(boundary(at)[0], 2.0, LIMITS)
    probe, calls = boundary(at)
    value, log = search(probe, 2.0, LIMITS, predicted=from_neighbours(at - off_ps * PS))
    assert log["bracket"] == bracket
    assert log["widenings"] == 4
    assert value == cold
    assert log["probes"] == probes


def test_prediction_just_inside_the_last_widening_holds():
    at = 0.30012
    probe, _ = boundary(at)
    value, log = search(probe, 2.0, LIMITS, predicted=predicted(at - 127.9 * PS))
    assert log["bracket"] == "predicted" and log["widenings"] == 4


def test_newton_step_that_passes_is_followed_along_the_secant():
    # a slope four times too steep puts the first Newton step above the boundary;
    # the secant of the two passing runs puts the second just below it
    probe, calls = pushed_out(0.30012)
    value, log = search(probe, 2.0, LIMITS, predicted=predicted(0.3002), slope=-2.0)
    assert log["bracket"] == "predicted" and log["newton"] == 2
    assert 0.30012 <= value <= 0.30012 + STEP
    assert calls[1] > 0.30012 > calls[2] > 0.2997
    assert log["probes"] == 4


def test_newton_steps_that_pass_fall_back_to_the_failing_end():
    # a residual that flattens above the boundary leaves both steps passing
    def probe(offset):
        calls.append(offset)
        residual = -1e-4 if offset >= 0.30012 else 0.5 * (0.30012 - offset)
        return Probe(offset >= 0.30012, residual)
    calls = []
    value, log = search(probe, 2.0, LIMITS, predicted=predicted(0.3002), slope=-2.0)
    assert log["newton"] == 1 and calls[2] == pytest.approx(0.2997)
    assert 0.30012 <= value <= 0.30012 + STEP


@pytest.mark.parametrize("predicted_at", [0.29990, 0.30012, 0.30031, 0.3021])
def test_every_bracket_gives_the_one_lattice_value(predicted_at):
    # the smallest passing offset on the 0.1 ps lattice, whatever the bracket
    cold, _ = search(pushed_out(0.300123)[0], 2.0, LIMITS)
    assert cold == pytest.approx(0.3002, abs=1e-12)
    found = [search(pushed_out(0.300123)[0], 2.0, LIMITS, predicted=predicted(predicted_at),
                    slope=-0.5)[0],
             search(pushed_out(0.300123)[0], 2.0, LIMITS, predicted=predicted(predicted_at))[0],
             search(pushed_out(0.300123)[0], 2.0, LIMITS, narrow=predicted_at)[0]]
    assert found == [cold] * 3


def test_every_offset_run_lies_on_the_lattice():
    probe, calls = pushed_out(0.1234567)
    search(probe, 2.0, LIMITS, predicted=predicted(0.12331), slope=-0.45)
    search(probe, 2.0, LIMITS)
    assert all(abs(c / STEP - round(c / STEP)) < 1e-6 for c in calls)


# ----------------------------------------------------------------------------
# Rebuild from a committed value
# ----------------------------------------------------------------------------

def test_committed_value_is_confirmed_in_two_probes():
    probe, calls = boundary(0.30004)
    value, log = search(probe, 2.0, LIMITS, narrow=0.3001)
    assert log["bracket"] == "narrow"
    assert value == pytest.approx(0.3001, abs=1e-12)
    assert calls == [pytest.approx(0.3001), pytest.approx(0.3001 - STEP)]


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


def test_rebuild_falls_back_to_the_prediction_before_cold():
    probe, calls = boundary(0.32)
    value, log = search(probe, 2.0, LIMITS, predicted=predicted(0.3195), narrow=0.3)
    assert log["bracket"] == "predicted"
    assert value == pytest.approx(0.32, abs=STEP)


# ----------------------------------------------------------------------------
# Predictors and their bracket widths
# ----------------------------------------------------------------------------

def book_of(values, index_1, index_2):
    book = Book(LIMITS)
    for i, x1 in enumerate(index_1):
        for j, x2 in enumerate(index_2):
            if values[i][j] is not None:
                book.add((x1, x2), values[i][j])
    return book


AXIS_1 = [0.01, 0.2, 1.0]
AXIS_2 = [0.01, 0.1, 0.5, 2.0]
CORNERS = [[0.10, 0.12, 0.17, 0.31],      # corners 0.10, 0.31, 0.52, 0.97 all differ
           [0.20, 0.25, 0.33, 0.60],
           [0.52, 0.55, 0.70, 0.97]]


def test_planar_difference_of_three_lower_neighbours():
    values = [row[:] for row in CORNERS]
    values[2][3] = None
    book = book_of(values, AXIS_1, AXIS_2)
    found = book.predict((1.0, 2.0), [(AXIS_1, AXIS_2)])
    assert found.kind == "planar"
    assert found.value == pytest.approx(0.60 + 0.70 - 0.33)
    assert found.half == pytest.approx(LIMITS.predicted_min_ps * PS)


@pytest.mark.parametrize("point", [(0.05, 0.03), (0.5, 1.2), (0.9, 1.9), (0.015, 0.4)])
def test_cell_prediction_is_the_bilinear_value_off_the_grid(point):
    book = book_of(CORNERS, AXIS_1, AXIS_2)
    table = Table(np.array(AXIS_1), np.array(AXIS_2), np.array(CORNERS))
    found = book.predict(point, [(AXIS_1, AXIS_2)])
    assert found.kind == "cell"
    assert found.value == pytest.approx(table.at(*point))
    assert found.half == pytest.approx(LIMITS.cell_ps * PS)


def quadratic_in_log(x):
    return 0.05 + 0.1 * math.log(x) + 0.02 * math.log(x) ** 2


def test_line_prediction_is_quadratic_in_the_logarithm_through_three():
    book = Book(LIMITS)
    for x2 in (0.1, 0.5, 2.0):
        book.add((0.2, x2), quadratic_in_log(x2))
    found = book.predict((0.2, 3.0))               # beyond the last interval
    assert found.kind == "line"
    assert found.value == pytest.approx(quadratic_in_log(3.0))
    found = book.predict((0.2, 1.2))               # inside the last interval
    assert found.value == pytest.approx(quadratic_in_log(1.2))


def test_planar_takes_the_neighbours_on_its_frame_only():
    # a scan point between two grid rows is solved; the planar difference still
    # takes the grid's lower row
    values = [row[:] for row in CORNERS]
    values[2][3] = None
    book = book_of(values, AXIS_1, AXIS_2)
    book.add((0.5, 2.0), 9.9)
    book.add((0.5, 0.5), 9.9)
    assert book.predict((1.0, 2.0), [(AXIS_1, AXIS_2)]).value == \
        pytest.approx(0.60 + 0.70 - 0.33)


def test_point_on_a_grid_line_between_nodes_is_a_cell_edge():
    book = book_of(CORNERS, AXIS_1, AXIS_2)
    found = book.predict((0.6, 0.5), [(AXIS_1, AXIS_2)])
    assert found.kind == "cell"
    assert found.value == pytest.approx(0.33 + (0.70 - 0.33) * 0.4 / 0.8)


def test_point_outside_the_frame_is_predicted_along_a_line():
    book = book_of(CORNERS, AXIS_1, AXIS_2)
    assert book.predict((3.0, 0.5), [(AXIS_1, AXIS_2)]).kind == "line"
    assert book.predict((0.2, 0.3), []).kind == "line"
    assert book.predict((0.6, 0.3), [(AXIS_1, AXIS_2)]).kind == "cell"
    assert book.predict((0.6, 0.3), []) is None


def test_line_prediction_prefers_a_line_that_holds_the_point():
    book = Book(LIMITS)
    book.add((0.2, 0.1), 0.3)
    book.add((0.2, 0.5), 0.5)                      # row: the point lies outside
    book.add((0.01, 1.0), 0.1)
    book.add((1.0, 1.0), 0.9)                      # column: the point lies inside
    found = book.predict((0.2, 1.0))
    fraction = math.log(0.2 / 0.01) / math.log(1.0 / 0.01)
    assert found.value == pytest.approx(0.1 + 0.8 * fraction)


@pytest.mark.parametrize("errors_ps", [[0.1, 0.4, 0.2], [0.4, 0.1, 0.2], [0.2, 0.1, 0.4]])
def test_bracket_is_twice_the_largest_of_three_errors(errors_ps):
    book = Book(LIMITS)
    book.errors["planar"] = [5.0 * PS] + [e * PS for e in errors_ps]
    assert book.half("planar") == pytest.approx(0.8 * PS)


def test_bracket_floor_holds_just_below_it():
    book = Book(LIMITS)
    book.errors["line"] = [0.249 * PS, 0.1 * PS]
    assert book.half("line") == pytest.approx(0.5 * PS)
    book.errors["line"] = [0.251 * PS, 0.1 * PS]
    assert book.half("line") == pytest.approx(0.502 * PS)


@pytest.mark.parametrize("bad", [float("nan"), None])
def test_neighbour_that_is_not_a_number_fails_naming_the_point(bad):
    book = Book(LIMITS)
    with pytest.raises(SearchError, match=r"\(0\.2, 0\.5\)"):
        book.add((0.2, 0.5), bad)


def test_missing_neighbour_fails_naming_the_point():
    book = Book(LIMITS)
    with pytest.raises(SearchError, match=r"neighbour \(0\.2, 0\.5\) has no solved value"):
        book.value((0.2, 0.5))


def test_worst_state_is_written_in_either_order():
    def solve_at(values):
        def solve(state, x1, x2, t0, prediction, narrow, slope):
            return values[state["k"]], {"bracket": "cold", "capped": False, "probes": 1}
        return solve
    for values in ([0.2, 0.3], [0.3, 0.2]):
        table = TableSearch([{"k": 0}, {"k": 1}], solve_at(values), None, None, LIMITS)
        assert table.evaluate([(0.1, 0.1)]) == [0.3]


def two_state_table(boundaries, checked):
    def solve(state, x1, x2, t0, prediction, narrow, slope):
        return search(boundary(boundaries[state["k"]])[0], 2.0, LIMITS, prediction, narrow,
                      slope)

    def check(state, x1, x2, t0, offset):
        checked.append((state["k"], offset))
        return offset >= boundaries[state["k"]]
    return TableSearch([{"k": 0}, {"k": 1}], solve, None, None, LIMITS, check=check)


@pytest.mark.parametrize("second, searched", [(0.2, False), (0.4, True)])
def test_further_state_is_probed_once_at_the_first_value(second, searched):
    checked = []
    table = two_state_table([0.3, second], checked)
    value, = table.evaluate([(0.1, 0.1)])
    assert checked == [(1, pytest.approx(0.3))]
    assert value == pytest.approx(max(0.3, second), abs=1e-12)
    assert table.counts["checks_passed"] == (0 if searched else 1)
    assert table.counts["cold"] == (2 if searched else 1)


# ----------------------------------------------------------------------------
# References shared along a line
# ----------------------------------------------------------------------------

# a row of the committed dfrtp_4 setup_rising rise_constraint table at ss_125C_1v60
ROW = [0.01, 0.11223, 0.2463, 0.40572, 0.58753, 0.80189, 1.05181, 1.34301, 1.67755, 2.06737,
       2.5, 2.97137, 3.47852, 3.98568, 4.49284, 5.0]


def test_references_of_a_production_line():
    plan = reference_plan(ROW, LIMITS.t0_near_ns)
    assert [ROW[k] for k in plan] == [0.01, 0.2463, 1.67755, 5.0]


def test_short_line_measures_every_point():
    assert reference_plan([0.01, 0.5, 5.0], 0.3) == [0, 1, 2]


def test_line_shares_t0_within_its_limit():
    t0 = {0: 1.0, 2: 1.0 + 0.0236 * PS, 8: 1.0 + 0.1668 * PS, 15: 1.0 + 0.499 * PS}
    found = line_references(ROW, t0, 0.1 * PS)
    assert found[15] == t0[15]
    # inside the last interval, between 1.67755 and 5 ns
    fraction = (ROW[12] - ROW[8]) / (ROW[15] - ROW[8])
    assert found[12] == pytest.approx(t0[8] + (t0[15] - t0[8]) * fraction, abs=1e-12)


def test_line_whose_interpolation_misses_just_over_takes_its_own():
    # the middle point lies 0.1001 ps off the straight line through its neighbours
    line = [0.0, 1.0, 2.0, 3.0, 4.0]
    straight = {0: 1.0, 2: 1.0 + 0.1001 * PS, 4: 1.0}
    assert line_references(line, straight, 0.1 * PS) is None
    straight[2] = 1.0 + 0.0999 * PS
    assert line_references(line, straight, 0.1 * PS) is not None


def test_missing_reference_fails():
    with pytest.raises(SearchError, match="missing"):
        line_references([0.0, 1.0, 2.0], {0: 1.0, 2: None}, 0.1 * PS)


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


# ----------------------------------------------------------------------------
# Reference and its confirmation
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("moved_ps, fails", [(0.51, True), (-0.51, True), (0.49, False),
                                             (-0.49, False)])
def test_reference_and_its_confirmation_must_agree_within_the_limit(moved_ps, fails):
    from uvhat.measure.constraint import ConstraintBench

    class Reference(ConstraintBench):
        def __init__(self):
            self.d, self.limits = 3.0, LIMITS

        has_reference = True

        def measure(self, offset):
            moved = moved_ps * PS if offset > self.d else 0.0
            return {"delay": 0.25 + moved, "settled": True}
    if fails:
        with pytest.raises(SearchError, match="differ by more than 0.5 ps"):
            Reference().reference()
    else:
        point = Reference()
        assert point.reference() == pytest.approx(0.25)
        assert point.confirmation == pytest.approx(abs(moved_ps) * PS)
