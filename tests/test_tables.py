# ----------------------------------------------------------------------------
# test_tables.py : interpolation, refinement and unseen point draws
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from uvhat.tables import (Table, TableError, draw_unseen, format_index,
                          format_values, refine)

INDEX_1 = np.array([0.5, 1.0, 2.5])
INDEX_2 = np.array([0.1, 0.3, 0.4, 1.0])


def surface(x1, x2):
    return x1 ** 2 + 3.0 * x2 + x1 * x2 ** 2


def table_3x4():
    return Table(INDEX_1, INDEX_2, surface(INDEX_1[:, None], INDEX_2[None, :]))


def bilinear(x1, x2, i, j):
    a, b = INDEX_1[i], INDEX_1[i + 1]
    c, d = INDEX_2[j], INDEX_2[j + 1]
    t = (x1 - a) / (b - a)
    u = (x2 - c) / (d - c)
    return ((1 - t) * (1 - u) * surface(a, c) + t * (1 - u) * surface(b, c)
            + t * u * surface(b, d) + (1 - t) * u * surface(a, d))


class Counter:
    def __init__(self, function):
        self.function = function
        self.calls    = 0
        self.points   = []

    def __call__(self, points):
        self.calls += 1
        self.points += points
        return [self.function(x1, x2) for x1, x2 in points]


def beyond(limit):
    return lambda name, measured, interpolated: abs(measured - interpolated) > limit


# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------

def test_corners_differ():
    corners = table_3x4().values[[0, 0, -1, -1], [0, -1, 0, -1]]
    assert len(set(corners.tolist())) == 4


def test_grid_points_exact():
    table = table_3x4()
    for i, x1 in enumerate(INDEX_1):
        for j, x2 in enumerate(INDEX_2):
            assert table.at(x1, x2) == pytest.approx(surface(x1, x2), rel=1e-15)


@pytest.mark.parametrize("x1, x2, i, j", [
    (0.7,  0.2,  0, 0),    # inside, off the grid in both axes
    (1.8,  0.35, 1, 1),    # last interval of axis 1
    (0.8,  0.7,  0, 2),    # last interval of axis 2
    (2.0,  0.9,  1, 2),    # last interval of both
    (3.4,  0.2,  1, 0),    # beyond the top of axis 1
    (0.2,  0.35, 0, 1),    # below the bottom of axis 1
    (0.8,  1.6,  0, 2),    # beyond the top of axis 2
    (1.2,  0.02, 1, 0),    # below the bottom of axis 2
    (3.0,  1.3,  1, 2),    # beyond both tops
    (0.3,  0.05, 0, 0),    # below both bottoms
])
def test_interpolation_matches_bilinear(x1, x2, i, j):
    expected = bilinear(x1, x2, i, j)
    assert table_3x4().at(x1, x2) == pytest.approx(expected, rel=1e-12)
    assert abs(expected - surface(x1, x2)) > 1e-3


def test_one_dimensional_table():
    table = Table([1.0, 2.0, 4.0], None, [10.0, 12.0, 20.0])
    assert table.at(1.5) == pytest.approx(11.0)
    assert table.at(3.0) == pytest.approx(16.0)
    assert table.at(5.0) == pytest.approx(24.0)
    assert table.at(0.0) == pytest.approx(8.0)


def test_single_point_axis_is_constant():
    table = Table([1.0, 3.0], [0.5], [[2.0], [6.0]])
    assert table.at(2.0, 0.1) == pytest.approx(4.0)
    assert table.at(2.0, 9.0) == pytest.approx(4.0)


@pytest.mark.parametrize("index_1, index_2, values", [
    ([0.5, 0.5, 2.5], INDEX_2,           np.zeros((3, 4))),   # repeated index
    ([2.5, 1.0, 0.5], INDEX_2,           np.zeros((3, 4))),   # decreasing index
    (INDEX_1,         [0.1, np.nan, 1.0], np.zeros((3, 3))),  # NaN index
    (INDEX_1,         INDEX_2,           np.zeros((4, 3))),   # transposed values
    (INDEX_1,         INDEX_2,           np.zeros(12)),       # flat values
    (INDEX_1,         None,              np.zeros((3, 4))),   # 2-D values, 1-D table
    (INDEX_1,         INDEX_2,           [[0.0] * 4, [0.0] * 4, [0.0] * 3]),
    ([],              INDEX_2,           np.zeros((0, 4))),
    ([[0.5, 1.0]],    None,              [0.0, 0.0]),
])
def test_garbled_table_rejected(index_1, index_2, values):
    with pytest.raises(TableError):
        Table(index_1, index_2, values)


def test_nan_value_rejected():
    values = np.ones((3, 4))
    values[1, 2] = np.nan
    with pytest.raises(TableError, match="not finite"):
        Table(INDEX_1, INDEX_2, values)


def test_lookup_argument_errors():
    with pytest.raises(TableError, match="x2 missing"):
        table_3x4().at(1.0)
    with pytest.raises(TableError, match="x2 given"):
        Table([1.0, 2.0], None, [1.0, 2.0]).at(1.5, 0.3)
    with pytest.raises(TableError, match="not finite"):
        table_3x4().at(float("nan"), 0.3)


def test_format():
    table = Table([0.01, 0.1224745], [0.0005, 0.13001], [[1 / 3, -0.0], [2.0e-12, 12.5]])
    assert format_index(table.index_1) == "0.01, 0.1224745"
    assert format_values(table) == ["0.3333333333, 0", "2e-12, 12.5"]
    assert format_values(Table([1.0, 2.0], None, [0.25, 2 / 3])) == ["0.25, 0.6666666667"]


# ----------------------------------------------------------------------------
# Refinement
# ----------------------------------------------------------------------------

def test_bilinear_surface_gains_no_points():
    evaluate = Counter(lambda x1, x2: {"cell_rise": 2.0 + 3.0 * x1 - x2 + 0.5 * x1 * x2,
                                       "rise_transition": 1.0 + x1 * x2})
    result = refine(INDEX_1, INDEX_2, evaluate, beyond(1e-9))

    assert result.index_1.tolist() == INDEX_1.tolist()
    assert result.index_2.tolist() == INDEX_2.tolist()
    assert result.unmet == []
    assert evaluate.calls == 2
    assert result.evaluated == 12 + 2 * 4 + 3 * 3 == len(evaluate.points)
    assert len(result.midpoints) == 2 * (2 * 4 + 3 * 3)
    assert set(result.tables) == {"cell_rise", "rise_transition"}


def test_curved_surface_gains_points_where_it_curves():
    index_2  = [1.0, 2.0, 4.0, 6.0, 8.0]
    evaluate = Counter(lambda x1, x2: {"cell_fall": x1 * x2 + max(0.0, x2 - 4.0) ** 2})
    result   = refine([1.0, 2.0, 3.0], index_2, evaluate, beyond(0.3))

    assert result.index_1.tolist() == [1.0, 2.0, 3.0]
    added = sorted(set(result.index_2.tolist()) - set(index_2))
    assert added and all(4.0 < x < 8.0 for x in added)
    assert result.unmet == []
    assert len(evaluate.points) == len(set(evaluate.points)) == result.evaluated

    grid = result.tables["cell_fall"]
    for x2 in added:
        assert grid.at(2.0, x2) == pytest.approx(2.0 * x2 + max(0.0, x2 - 4.0) ** 2)


@pytest.mark.parametrize("limit, grows", [(0.2499, True), (0.2501, False)])
def test_miss_limit(limit, grows):
    evaluate = Counter(lambda x1, x2: {"cell_rise": x1 ** 2})
    result   = refine([0.0, 1.0, 2.0], None, evaluate, beyond(limit))
    if grows:
        assert result.index_1.tolist() == [0.0, 0.5, 1.0, 1.5, 2.0]
        assert evaluate.calls == 3
    else:
        assert result.index_1.tolist() == [0.0, 1.0, 2.0]
        assert evaluate.calls == 2
    assert result.index_2 is None
    assert result.unmet == []


def test_no_point_evaluated_twice():
    evaluate = Counter(lambda x1, x2: {"cell_rise": math.exp(x1) * math.exp(x2),
                                       "cell_fall": x1 ** 3 + x2 ** 3})
    result = refine([0.0, 1.0, 2.0], [0.0, 1.0, 2.0, 3.0], evaluate, beyond(0.01), max_points=7)
    assert len(evaluate.points) == len(set(evaluate.points)) == result.evaluated
    assert evaluate.calls >= 3


@pytest.mark.parametrize("max_points", [5, 6])
def test_axis_stops_at_max_points(max_points):
    evaluate = Counter(lambda x1, x2: {"cell_rise": math.exp(4.0 * x1) + x2})
    result   = refine([0.0, 1.0, 2.0], [0.1, 0.2], evaluate, beyond(1e-6), max_points=max_points)

    assert len(result.index_1) == max_points
    assert result.index_2.tolist() == [0.1, 0.2]
    assert [r.name for r in result.unmet] == ["cell_rise"]
    assert result.unmet[0].axis == 1
    assert result.unmet[0].point[0] not in result.index_1


@pytest.mark.parametrize("steep", ["left", "right"])
def test_full_axis_takes_worst_miss(steep):
    def bend(x1, x2):
        left, right = (4.0, 1.0) if steep == "left" else (1.0, 4.0)
        return {"cell_rise": left * min(x1, 1.0) ** 2 + right * max(x1 - 1.0, 0.0) ** 2}

    result = refine([0.0, 1.0, 2.0], None, Counter(bend), beyond(0.1), max_points=4)
    assert result.index_1.tolist() == ([0.0, 0.5, 1.0, 2.0] if steep == "left"
                                       else [0.0, 1.0, 1.5, 2.0])


@pytest.mark.parametrize("steep", ["left", "right"])
def test_unmet_names_worst_miss(steep):
    def bend(x1, x2):
        left, right = (4.0, 1.0) if steep == "left" else (1.0, 4.0)
        return {"cell_rise": left * min(x1, 1.0) ** 2 + right * max(x1 - 1.0, 0.0) ** 2}

    result = refine([0.0, 1.0, 2.0], None, Counter(bend), beyond(0.1), max_points=3)
    assert result.index_1.tolist() == [0.0, 1.0, 2.0]
    assert len(result.unmet) == 1
    worst = result.unmet[0]
    assert worst.point[0] == (0.5 if steep == "left" else 1.5)
    assert worst.error == pytest.approx(-1.0)


@pytest.mark.parametrize("answer, message", [
    (lambda points: [{"cell_rise": 1.0}] * (len(points) - 1), "results for"),
    (lambda points: [{"cell_rise": float("nan")} for _ in points], "not finite"),
    (lambda points: [{} for _ in points], "not a dict"),
])
def test_garbled_evaluate_rejected(answer, message):
    with pytest.raises(TableError, match=message):
        refine([1.0, 2.0], [1.0, 2.0], answer, beyond(0.1))


def test_changed_table_names_rejected():
    calls = []

    def evaluate(points):
        calls.append(points)
        name = "cell_rise" if len(calls) == 1 else "cell_fall"
        return [{name: 1.0} for _ in points]

    with pytest.raises(TableError, match="expected"):
        refine([1.0, 2.0], [1.0, 2.0], evaluate, beyond(0.1))


def test_grid_above_max_points_rejected():
    with pytest.raises(TableError, match="more than max_points"):
        refine([1.0, 2.0, 3.0, 4.0], None, Counter(lambda x1, x2: {"t": x1}), beyond(0.1),
               max_points=3)


# ----------------------------------------------------------------------------
# Unseen points
# ----------------------------------------------------------------------------

GRID_1 = [0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5]
GRID_2 = [0.0005, 0.0013, 0.0032, 0.0081, 0.0204, 0.0515, 0.13]


def clearance(axis, avoid, x):
    axis  = np.asarray(axis)
    i     = min(max(int(np.searchsorted(axis, x, side="right")) - 1, 0), len(axis) - 2)
    lines = np.concatenate([axis, np.asarray(avoid, dtype=float)])
    return np.min(np.abs(lines - x)) / (axis[i + 1] - axis[i])


def test_unseen_deterministic():
    first  = draw_unseen(GRID_1, GRID_2, 8, 20261219)
    second = draw_unseen(GRID_1, GRID_2, 8, 20261219)
    other  = draw_unseen(GRID_1, GRID_2, 8, 20261220)
    assert first == second
    assert first != other
    assert len(first) == 8


def test_unseen_inside_and_clear():
    avoid_1 = [(a + b) / 2 for a, b in zip(GRID_1, GRID_1[1:])]
    avoid_2 = [(a + b) / 2 for a, b in zip(GRID_2, GRID_2[1:])][:3]
    points  = draw_unseen(GRID_1, GRID_2, 400, 7, avoid_1, avoid_2)

    gaps_1 = [clearance(GRID_1, avoid_1, x1) for x1, _ in points]
    gaps_2 = [clearance(GRID_2, avoid_2, x2) for _, x2 in points]
    assert all(GRID_1[0] < x1 < GRID_1[-1] and GRID_2[0] < x2 < GRID_2[-1] for x1, x2 in points)
    assert min(gaps_1) >= 0.1 and min(gaps_2) >= 0.1
    assert min(gaps_1) < 0.12 and min(gaps_2) < 0.12


def test_unseen_one_dimensional():
    points = draw_unseen([0.01, 0.1, 1.0], None, 50, 3)
    assert all(x2 is None and 0.01 < x1 < 1.0 for x1, x2 in points)
    assert min(clearance([0.01, 0.1, 1.0], [], x1) for x1, _ in points) >= 0.1


def draws(*args, max_redraws):
    try:
        return draw_unseen(*args, max_redraws=max_redraws)
    except TableError:
        return None


def test_unseen_redraw_limit():
    args = (GRID_1, GRID_2, 8, 20261219)
    needed = next(n for n in range(200) if draws(*args, max_redraws=n))
    assert needed > 0
    with pytest.raises(TableError, match=f"after {needed - 1} redraws"):
        draw_unseen(*args, max_redraws=needed - 1)


def test_unseen_no_room():
    dense = np.linspace(0.01, 1.5, 2000)
    with pytest.raises(TableError, match="after 1000 redraws"):
        draw_unseen(GRID_1, GRID_2, 1, 1, avoid_1=dense)


@pytest.mark.parametrize("index_1, index_2, avoid_1", [
    ([0.1, 0.05, 1.0], GRID_2, ()),             # decreasing
    ([0.1, np.nan, 1.0], GRID_2, ()),           # NaN index
    (GRID_1, GRID_2, [0.2, np.nan]),            # NaN avoided value
    ([[0.1, 0.2], [0.3, 0.4]], GRID_2, ()),     # 2-D index
    ([0.1], GRID_2, ()),                        # single point, no interval
    ([0.0, 0.1, 1.0], GRID_2, ()),              # zero has no logarithm
    (GRID_1, ["0.1", "slow"], ()),              # not numbers
])
def test_unseen_garbled_input(index_1, index_2, avoid_1):
    with pytest.raises(TableError):
        draw_unseen(index_1, index_2, 4, 1, avoid_1=avoid_1)


def test_unseen_bad_count():
    with pytest.raises(TableError, match="count"):
        draw_unseen(GRID_1, GRID_2, -1, 1)
    with pytest.raises(TableError, match="avoid_2 given"):
        draw_unseen(GRID_1, None, 4, 1, avoid_2=[0.01])


# ----------------------------------------------------------------------------
# Curvature placement
# ----------------------------------------------------------------------------

from uvhat.tables import Density, allocate, check_cells, curvature, place, scan_points

SHARE = math.sqrt(8.0 * 1e-3)          # 1 ps an axis
SHIPPED = [0.01, 2.5, 5.0]


def constraint_like(x1, x2):
    """Setup-like surface: steep below 0.3 ns in both axes, nearly straight above."""
    return 0.2 * math.sqrt(x1 + 0.02) - 0.15 * math.sqrt(x2 + 0.05) + 0.01 * x1 * x2


def single(function, name="rise_constraint"):
    return Counter(lambda x1, x2: {name: function(x1, x2)})


def test_scan_points_hold_both_ends_and_grow_geometrically():
    points = scan_points(0.01, 5.0, 13)
    assert points[0] == 0.01 and points[-1] == 5.0 and len(points) == 13
    ratios = [b / a for a, b in zip(points, points[1:])]
    assert max(ratios) == pytest.approx(min(ratios))


@pytest.mark.parametrize("low, high, count", [(0.0, 5.0, 13), (5.0, 0.01, 13), (0.01, 5.0, 2)])
def test_scan_of_a_bad_range_or_count_is_refused(low, high, count):
    with pytest.raises(TableError):
        scan_points(low, high, count)


def test_curvature_of_a_parabola_on_unequal_steps():
    x = [0.1, 0.3, 0.35, 1.2, 2.0]
    at, second = curvature(x, [3.0 * v * v - v for v in x])
    assert at.tolist() == [0.3, 0.35, 1.2]
    assert second == pytest.approx([6.0, 6.0, 6.0])


@pytest.mark.parametrize("x, values", [([0.1, 0.2, 0.3], [1.0, 2.0]),
                                       ([0.1, 0.2, 0.3], [1.0, float("nan"), 2.0]),
                                       ([0.1, 0.2], [1.0, 2.0])])
def test_garbled_scan_is_refused(x, values):
    with pytest.raises(TableError):
        curvature(x, values)


def test_density_share_follows_the_curvature():
    x = scan_points(0.01, 5.0, 13)
    steep = Density.of(0.01, 5.0, [(x, [math.sqrt(v) for v in x])])
    # sqrt has |f''| = x^-1.5 / 4: the share per ns is far larger low
    assert steep.share(0.01, 0.3) / 0.29 > 5 * steep.share(0.3, 5.0) / 4.7
    low, high = 0.5, 4.0
    points = steep.split(low, high, 3)
    assert steep.share(low, points[0]) == pytest.approx(steep.share(points[1], high), rel=1e-6)


def test_scans_of_one_axis_must_share_points():
    with pytest.raises(TableError, match="share"):
        Density.of(0.01, 5.0, [([0.01, 1.0, 5.0], [0, 1, 0]), ([0.01, 2.0, 5.0], [0, 1, 0])])


def test_allocate_keeps_fixed_values_and_stops_at_the_share():
    x = scan_points(0.01, 5.0, 13)
    density = Density.of(0.01, 5.0, [(x, [0.3 * math.sqrt(v) for v in x])])
    axis = allocate(density, SHIPPED, SHARE, 20)
    assert set(SHIPPED) <= set(axis) and axis == sorted(axis)
    parts = [density.share(a, b) for a, b in zip(axis, axis[1:])]
    assert max(parts) <= SHARE and len(axis) < 20
    # a share just under the largest part needs one more point
    assert len(allocate(density, SHIPPED, max(parts) * 0.9999, 20)) == len(axis) + 1
    assert len(allocate(density, SHIPPED, SHARE, len(axis) - 1)) == len(axis) - 1


def test_allocate_refuses_too_many_fixed_values():
    x = scan_points(0.01, 5.0, 13)
    density = Density.of(0.01, 5.0, [(x, x)])
    with pytest.raises(TableError):
        allocate(density, SHIPPED, SHARE, 2)


@pytest.mark.parametrize("size_1, size_2", [(4, 4), (6, 3), (3, 6), (2, 2)])
def test_check_cells_cover_diagonals_and_lowest_lines(size_1, size_2):
    cells = check_cells(size_1, size_2)
    cells_1, cells_2 = size_1 - 1, size_2 - 1
    assert all(0 <= i < cells_1 and 0 <= j < cells_2 for i, j in cells)
    assert {(0, j) for j in range(cells_2)} <= set(cells)
    assert {(i, 0) for i in range(cells_1)} <= set(cells)
    assert (cells_1 - 1, cells_2 - 1) in cells and (cells_1 - 1, 0) in cells
    assert (0, cells_2 - 1) in cells


def test_check_cells_of_a_gridless_table_are_refused():
    with pytest.raises(TableError):
        check_cells(1, 4)


def test_placed_grid_meets_its_centres_and_keeps_shipped_values():
    evaluate = single(constraint_like)
    placed = place(SHIPPED, SHIPPED, evaluate, beyond(0.003), scan_count=13, axis_share=SHARE)
    assert set(SHIPPED) <= set(placed.index_1.tolist()) and set(SHIPPED) <= set(placed.index_2)
    assert placed.unmet == [] and max(abs(c.error) for c in placed.final) <= 0.003
    assert len(evaluate.points) == len(set(evaluate.points))
    # denser where the surface curves
    assert sum(placed.index_1 < 0.3) > sum(placed.index_1 > 2.5)
    rng = np.random.default_rng(3)
    for _ in range(200):
        x1, x2 = np.exp(rng.uniform(np.log(0.01), np.log(5.0), 2))
        assert abs(placed.table.at(x1, x2) - constraint_like(x1, x2)) <= 0.003


def test_missed_centre_grows_the_axis_that_curves():
    # curved along index_2 alone: only that axis may grow
    def surface(x1, x2):
        return 0.05 * x1 + 0.4 * math.sqrt(x2 + 0.01)
    coarse = math.sqrt(8.0 * 0.02)
    placed = place(SHIPPED, SHIPPED, single(surface), beyond(0.001), scan_count=13,
                   axis_share=coarse, max_points=20)
    assert placed.grown[0] == 0 and placed.grown[1] > 0
    assert placed.initial[0] == len(placed.index_1)
    assert placed.grown[1] % 2 == 0 or len(placed.index_2) == 20


def test_axis_full_at_max_points_leaves_the_miss_unmet():
    def surface(x1, x2):
        return math.sqrt(x1 + 1e-4) + math.sqrt(x2 + 1e-4)
    placed = place(SHIPPED, SHIPPED, single(surface), beyond(1e-6), scan_count=13,
                   axis_share=SHARE, max_points=8)
    assert len(placed.index_1) == 8 and len(placed.index_2) == 8
    assert len(placed.unmet) == 1
    worst = max((c for c in placed.final if c.missed), key=lambda c: abs(c.error))
    assert placed.unmet[0].error == worst.error


def test_placement_takes_one_table():
    both = Counter(lambda x1, x2: {"rise_constraint": x1, "fall_constraint": x2})
    with pytest.raises(TableError, match="one table"):
        place(SHIPPED, SHIPPED, both, beyond(0.003), scan_count=13, axis_share=SHARE)


def test_placement_refuses_a_short_axis_or_a_garbled_value():
    with pytest.raises(TableError):
        place([0.01], SHIPPED, single(constraint_like), beyond(0.003), scan_count=13,
              axis_share=SHARE)
    with pytest.raises(TableError):
        place(SHIPPED, SHIPPED, single(lambda x1, x2: float("nan")), beyond(0.003),
              scan_count=13, axis_share=SHARE)


def wavy(x1, x2):
    """Zero at every grid line and cell centre of the 3 by 3 shipped grid, 10 ps between."""
    return 0.01 * math.sin(2.0 * math.pi * (x1 - 0.01) / 2.49) + 0.02 * x2


def test_unseen_miss_grows_the_grid_and_new_points_are_drawn():
    # one interior scan point and a share no interval can pass add no points
    plain = place(SHIPPED, SHIPPED, single(wavy), beyond(0.003), scan_count=3, axis_share=100.0)
    assert plain.unmet == [] and plain.grown == [0, 0] and len(plain.index_1) == 3
    placed = place(SHIPPED, SHIPPED, single(wavy), beyond(0.003), scan_count=3,
                   axis_share=100.0, unseen=8, seed=20261219)
    used = [c for c in placed.checks if c.kind == "unseen"]
    assert used and all(c.missed for c in used if c.round == 0)
    assert placed.grown[0] > 0
    assert len(placed.unseen) == 8
    assert not {c.point for c in used} & {c.point for c in placed.unseen}
    for check in placed.unseen:
        assert check.interpolated == pytest.approx(placed.table.at(*check.point))


def test_unseen_points_use_their_own_evaluation():
    grid = single(constraint_like)
    own = single(lambda x1, x2: constraint_like(x1, x2) + 0.01)
    placed = place(SHIPPED, SHIPPED, grid, beyond(0.003), scan_count=13, axis_share=SHARE,
                   max_points=12, unseen=4, seed=1, evaluate_unseen=own)
    assert len(own.points) >= 4 and not set(own.points) & set(grid.points)
    assert all(c.error == pytest.approx(0.01, abs=0.003) for c in placed.unseen)
    assert all(c.missed for c in placed.unseen)
