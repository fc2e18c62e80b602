# ----------------------------------------------------------------------------
# tables.py : NLDM tables, interpolation, refinement and unseen points
# ----------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Callable, Iterable, Mapping, Sequence

import numpy as np

MAX_REDRAWS = 1000

Point    = tuple[float, float | None]
Evaluate = Callable[[list[Point]], Sequence[Mapping[str, float]]]
Misses   = Callable[[str, float, float], bool]


class TableError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def _axis(values, label: str) -> np.ndarray:
    try:
        axis = np.array(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise TableError(f"{label}: not a list of numbers ({error})") from None

    if axis.ndim != 1 or axis.size == 0:
        raise TableError(f"{label}: must be a non-empty 1-D list, got shape {axis.shape}")
    if not np.all(np.isfinite(axis)):
        raise TableError(f"{label}: holds a value that is not finite: {axis.tolist()}")
    if np.any(np.diff(axis) <= 0.0):
        raise TableError(f"{label}: must be strictly increasing: {axis.tolist()}")
    return axis


def _number(value, label: str) -> float:
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TableError(f"{label}: not a number: {value!r}") from None
    if not math.isfinite(number):
        raise TableError(f"{label}: not finite: {number}")
    return number


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def _bracket(axis: np.ndarray, x: float) -> tuple[int, int, float]:
    # Clamp the interval to the first or last one, so that the fraction
    # extrapolates linearly outside the grid as OpenSTA's findAxisIndex does.
    if axis.size == 1:
        return 0, 0, 0.0
    i = int(np.searchsorted(axis, x, side="right")) - 1
    i = min(max(i, 0), axis.size - 2)
    fraction = (x - axis[i]) / (axis[i + 1] - axis[i])
    return i, i + 1, fraction


@dataclass
class Table:
    index_1: np.ndarray
    index_2: np.ndarray | None
    values:  np.ndarray

    def __post_init__(self):
        self.index_1 = _axis(self.index_1, "index_1")
        if self.index_2 is not None:
            self.index_2 = _axis(self.index_2, "index_2")

        try:
            values = np.array(self.values, dtype=float)
        except (TypeError, ValueError) as error:
            raise TableError(f"values: not a table of numbers ({error})") from None

        if self.index_2 is None:
            shape = (self.index_1.size,)
        else:
            shape = (self.index_1.size, self.index_2.size)
        if values.shape != shape:
            raise TableError(f"values: shape {values.shape} does not match the indices {shape}")
        if not np.all(np.isfinite(values)):
            raise TableError("values: holds a value that is not finite")
        self.values = values

    def at(self, x1: float, x2: float | None = None) -> float:
        x1 = _number(x1, "x1")
        i, iu, f1 = _bracket(self.index_1, x1)

        if self.index_2 is None:
            if x2 is not None:
                raise TableError("x2 given for a 1-D table")
            return float((1.0 - f1) * self.values[i] + f1 * self.values[iu])

        if x2 is None:
            raise TableError("x2 missing for a 2-D table")
        x2 = _number(x2, "x2")
        j, ju, f2 = _bracket(self.index_2, x2)

        v = self.values
        return float((1.0 - f1) * (1.0 - f2) * v[i, j]
                     +        f1  * (1.0 - f2) * v[iu, j]
                     +        f1  *        f2  * v[iu, ju]
                     + (1.0 - f1) *        f2  * v[i, ju])


# ----------------------------------------------------------------------------
# Liberty text
# ----------------------------------------------------------------------------

def _format_number(value: float) -> str:
    value = float(value)
    if value == 0.0:
        value = 0.0
    return f"{value:.10g}"


def format_index(array) -> str:
    return ", ".join(_format_number(v) for v in _axis(array, "index"))


def format_values(table: Table) -> list[str]:
    if table.index_2 is None:
        return [", ".join(_format_number(v) for v in table.values)]
    return [", ".join(_format_number(v) for v in row) for row in table.values]


# ----------------------------------------------------------------------------
# Refinement
# ----------------------------------------------------------------------------

@dataclass
class Compared:
    point:        Point
    name:         str
    measured:     float
    interpolated: float
    missed:       bool

    @property
    def error(self) -> float:
        return self.measured - self.interpolated


@dataclass
class Midpoint(Compared):
    axis: int = 0


@dataclass
class Refined:
    index_1:   np.ndarray
    index_2:   np.ndarray | None
    tables:    dict[str, Table]
    midpoints: list[Midpoint]
    unmet:     list[Midpoint]
    evaluated: int

    @property
    def avoid_1(self) -> tuple[float, ...]:
        return tuple(sorted({m.point[0] for m in self.midpoints if m.axis == 1}))

    @property
    def avoid_2(self) -> tuple[float, ...]:
        return tuple(sorted({m.point[1] for m in self.midpoints if m.axis == 2}))


@dataclass
class _Store:
    evaluate: Evaluate
    results:  dict[Point, dict[str, float]] = field(default_factory=dict)
    names:    tuple[str, ...] = ()

    def run(self, points: Iterable[Point]) -> None:
        batch = list(dict.fromkeys(p for p in points if p not in self.results))
        if not batch:
            return

        answers = list(self.evaluate(batch))
        if len(answers) != len(batch):
            raise TableError(f"evaluate returned {len(answers)} results for {len(batch)} points")

        for point, answer in zip(batch, answers):
            if not isinstance(answer, Mapping) or not answer:
                raise TableError(f"evaluate returned {answer!r} at {point}, not a dict of values")
            if not self.names:
                self.names = tuple(answer)
            if set(answer) != set(self.names):
                raise TableError(f"evaluate returned tables {sorted(answer)} at {point}, "
                                 f"expected {sorted(self.names)}")
            self.results[point] = {name: _number(answer[name], f"{name} at {point}")
                                   for name in self.names}

    def table(self, name: str, axis_1: list[float], axis_2: list[float] | None) -> Table:
        if axis_2 is None:
            values = [self.results[(x1, None)][name] for x1 in axis_1]
        else:
            values = [[self.results[(x1, x2)][name] for x2 in axis_2] for x1 in axis_1]
        return Table(np.array(axis_1), None if axis_2 is None else np.array(axis_2), values)


def _grid(axis_1: list[float], axis_2: list[float] | None) -> list[Point]:
    if axis_2 is None:
        return [(x1, None) for x1 in axis_1]
    return [(x1, x2) for x1 in axis_1 for x2 in axis_2]


def _midpoints(axis_1: list[float], axis_2: list[float] | None) -> list[tuple[int, Point]]:
    others = [None] if axis_2 is None else axis_2
    found = [(1, ((a + b) / 2.0, x2))
             for a, b in zip(axis_1, axis_1[1:]) for x2 in others]
    if axis_2 is not None:
        found += [(2, (x1, (a + b) / 2.0))
                  for a, b in zip(axis_2, axis_2[1:]) for x1 in axis_1]
    return found


def refine(index_1, index_2, evaluate: Evaluate, misses: Misses,
           max_points: int = 12) -> Refined:
    """Grow a grid at the midpoints where interpolation misses its bound.

    evaluate receives a list of (x1, x2) points, x2 being None for a 1-D
    table, and returns one dict of table name to value for each point.
    """
    axis_1 = [float(x) for x in _axis(index_1, "index_1")]
    axis_2 = None if index_2 is None else [float(x) for x in _axis(index_2, "index_2")]
    if max_points < 2:
        raise TableError(f"max_points must be at least 2, got {max_points}")
    for label, axis in (("index_1", axis_1), ("index_2", axis_2)):
        if axis is not None and len(axis) > max_points:
            raise TableError(f"{label} holds {len(axis)} points, more than max_points {max_points}")

    store = _Store(evaluate)
    store.run(_grid(axis_1, axis_2))

    records: list[Midpoint] = []
    compared: set[tuple[int, Point]] = set()
    while True:

        # grid fill and new midpoints, one batch
        pending = [m for m in _midpoints(axis_1, axis_2) if m not in compared]
        store.run(_grid(axis_1, axis_2) + [point for _, point in pending])
        tables = {name: store.table(name, axis_1, axis_2) for name in store.names}

        # compare with the bilinear value
        worst: dict[int, dict[float, float]] = {1: {}, 2: {}}
        for axis, point in pending:
            compared.add((axis, point))
            for name in store.names:
                measured     = store.results[point][name]
                interpolated = tables[name].at(*point)
                missed       = bool(misses(name, measured, interpolated))
                records.append(Midpoint(point, name, measured, interpolated, missed, axis))
                if missed:
                    value = point[axis - 1]
                    size  = abs(measured - interpolated)
                    worst[axis][value] = max(size, worst[axis].get(value, 0.0))

        # insert the worst misses while the axis has room
        inserted = False
        for axis, values in ((1, axis_1), (2, axis_2)):
            if values is None:
                continue
            room   = max_points - len(values)
            ranked = sorted(worst[axis].items(), key=lambda item: -item[1])
            chosen = [value for value, _ in ranked[:max(room, 0)]]
            if chosen:
                values.extend(chosen)
                values.sort()
                inserted = True
        if not inserted:
            break

    # worst remaining miss per table
    on_grid = {1: set(axis_1), 2: set(axis_2 or ())}
    unmet = []
    for name in store.names:
        left = [r for r in records
                if r.name == name and r.missed and r.point[r.axis - 1] not in on_grid[r.axis]]
        if left:
            unmet.append(max(left, key=lambda r: abs(r.error)))

    return Refined(index_1   = np.array(axis_1),
                   index_2   = None if axis_2 is None else np.array(axis_2),
                   tables    = tables,
                   midpoints = records,
                   unmet     = unmet,
                   evaluated = len(store.results))


# ----------------------------------------------------------------------------
# Curvature placement
# ----------------------------------------------------------------------------

DENSITY_SAMPLES = 2001


def scan_points(low: float, high: float, count: int) -> list[float]:
    """Points of an axis scan, evenly spaced in the logarithm, both ends included."""
    if count < 3:
        raise TableError(f"a scan needs at least 3 points to show curvature, got {count}")
    if not (0.0 < low < high) or not math.isfinite(high):
        raise TableError(f"scan range must be positive and increasing: {low}, {high}")
    points = np.exp(np.linspace(math.log(low), math.log(high), count))
    points[0], points[-1] = low, high
    return [float(x) for x in points]


def curvature(x, values) -> tuple[np.ndarray, np.ndarray]:
    """|f''| at the interior points of one scan, by second divided differences."""
    x = _axis(x, "scan")
    f = np.array(values, dtype=float)
    if f.shape != x.shape or x.size < 3:
        raise TableError(f"scan of {x.size} points has {f.size} values; needs at least 3")
    if not np.all(np.isfinite(f)):
        raise TableError("scan holds a value that is not finite")
    h1, h2 = x[1:-1] - x[:-2], x[2:] - x[1:-1]
    second = 2.0 * ((f[2:] - f[1:-1]) / h2 - (f[1:-1] - f[:-2]) / h1) / (h1 + h2)
    return x[1:-1], np.abs(second)


@dataclass
class Density:
    """sqrt|f''| along one axis, linear between scan points, and its running integral."""
    x:     np.ndarray
    total: np.ndarray

    @classmethod
    def of(cls, low: float, high: float, scans: Sequence[tuple[Sequence[float], Sequence[float]]]):
        nodes, curves = None, []
        for x, values in scans:
            at, second = curvature(x, values)
            if nodes is None:
                nodes = at
            elif at.shape != nodes.shape or not np.allclose(at, nodes, rtol=0, atol=1e-12):
                raise TableError("scans of one axis must share their points")
            curves.append(second)
        if nodes is None:
            raise TableError("no scan to take the curvature from")
        root = np.sqrt(np.max(curves, axis=0))
        # a floor keeps the integral strictly increasing where a scan is straight
        root = np.maximum(root, 1e-3 * float(np.max(root)) + 1e-12)
        x = np.geomspace(low, high, DENSITY_SAMPLES)
        x[0], x[-1] = low, high
        density = np.interp(x, nodes, root)
        total = np.concatenate([[0.0], np.cumsum((density[1:] + density[:-1]) / 2 * np.diff(x))])
        return cls(x, total)

    def at(self, x: float) -> float:
        return float(np.interp(x, self.x, self.total))

    def inverse(self, level: float) -> float:
        return float(np.interp(level, self.total, self.x))

    def share(self, a: float, b: float) -> float:
        return self.at(b) - self.at(a)

    def split(self, a: float, b: float, parts: int) -> list[float]:
        """Points that cut [a, b] into parts of equal share."""
        start, size = self.at(a), self.share(a, b)
        return [self.inverse(start + size * k / parts) for k in range(1, parts)]


def allocate(density: Density, fixed: Sequence[float], share: float, max_points: int) -> list[float]:
    """Axis holding the fixed values, with points added where the largest share lies.

    Points are added one at a time to the interval between fixed values whose
    parts hold the largest share, until no part holds more than share or the
    axis holds max_points."""
    fixed = [float(x) for x in _axis(fixed, "fixed values")]
    if len(fixed) < 2:
        raise TableError("an axis needs at least its two end values")
    if len(fixed) > max_points:
        raise TableError(f"{len(fixed)} fixed values exceed max_points {max_points}")
    if not share > 0.0:
        raise TableError(f"share must be positive, got {share}")
    shares = [density.share(a, b) for a, b in zip(fixed, fixed[1:])]
    added = [0] * len(shares)
    while len(fixed) + sum(added) < max_points:
        parts = [s / (n + 1) for s, n in zip(shares, added)]
        widest = int(np.argmax(parts))
        if parts[widest] <= share:
            break
        added[widest] += 1
    axis = list(fixed)
    for (a, b), n in zip(zip(fixed, fixed[1:]), added):
        axis += density.split(a, b, n + 1)
    return sorted(axis)


def check_cells(size_1: int, size_2: int) -> list[tuple[int, int]]:
    """Cells (i, j) on both diagonals and along the lowest row and column of a grid."""
    cells_1, cells_2 = size_1 - 1, size_2 - 1
    if cells_1 < 1 or cells_2 < 1:
        raise TableError(f"a {size_1} by {size_2} grid has no cells")
    longest = max(cells_1, cells_2)
    found = set()
    for k in range(longest):
        i = round(k * (cells_1 - 1) / (longest - 1)) if longest > 1 else 0
        j = round(k * (cells_2 - 1) / (longest - 1)) if longest > 1 else 0
        found |= {(i, j), (i, cells_2 - 1 - j)}
    found |= {(0, j) for j in range(cells_2)}
    found |= {(i, 0) for i in range(cells_1)}
    return sorted(found)


def _centre(axis_1, axis_2, i, j) -> Point:
    return ((axis_1[i] + axis_1[i + 1]) / 2.0, (axis_2[j] + axis_2[j + 1]) / 2.0)


@dataclass
class Check(Compared):
    kind:  str = "centre"            # centre, edge_1, edge_2 or unseen
    round: int = 0
    cell:  tuple[int, int] = (0, 0)


@dataclass
class Placed:
    index_1:   np.ndarray
    index_2:   np.ndarray
    table:     Table
    name:      str
    initial:   tuple[int, int]
    checks:    list[Check]
    unmet:     list[Check]
    unseen:    list[Check]
    grown:     list[int]
    evaluated: int
    scans:     int

    @property
    def final(self) -> list[Check]:
        last = max(c.round for c in self.checks if c.kind == "centre")
        return [c for c in self.checks if c.round == last and c.kind == "centre"]


def place(index_1, index_2, evaluate: Evaluate, misses: Misses, *, scan_count: int,
          axis_share: float, grow_by: int = 2, max_points: int = 20, unseen: int = 0,
          seed: int = 0, evaluate_unseen: Evaluate | None = None,
          frames: Callable | None = None) -> Placed:
    """Constraint grid placed by measured curvature and grown where a check misses.

    Each axis is scanned at the lowest and highest value of the other axis, its
    points are placed by equal shares of the integral of sqrt|f''| with the
    given index values kept, and the grid is checked at the centres of the
    cells on both diagonals and along the lowest row and column, then at
    'unseen' points drawn with the seed away from every point simulated so far.
    A missed centre or unseen point is charged to the axis whose edge midpoint
    of its cell misses more (to both where the smaller is at least half the
    larger), and that axis gains grow_by points in its worst intervals, up to
    max_points. Unseen points that made the grid grow become checks, and new
    ones are drawn on the grown grid. axis_share is the share of the integral
    one interval may hold, sqrt(8 e) for an axis error e. evaluate takes a list
    of points and returns one dict of a single table's value per point;
    evaluate_unseen, where given, measures the unseen points. frames, where
    given, is told before each batch the pairs of axes its points lie on: the
    two pairs of scans (scans=True), then the grid."""
    frames = frames or (lambda pairs, scans: None)
    shipped_1 = [float(x) for x in _axis(index_1, "index_1")]
    shipped_2 = [float(x) for x in _axis(index_2, "index_2")]
    for label, axis in (("index_1", shipped_1), ("index_2", shipped_2)):
        if len(axis) < 2:
            raise TableError(f"{label} needs at least 2 values to be placed")
        if len(axis) > max_points:
            raise TableError(f"{label} holds {len(axis)} points, more than max_points {max_points}")
    if grow_by < 1:
        raise TableError(f"grow_by must be at least 1, got {grow_by}")
    store = _Store(evaluate)
    drawn_store = _Store(evaluate_unseen or evaluate)

    # axis scans at the lowest and highest value of the other axis
    scan_1 = scan_points(shipped_1[0], shipped_1[-1], scan_count)
    scan_2 = scan_points(shipped_2[0], shipped_2[-1], scan_count)
    lines_1 = [[(x1, x2) for x1 in scan_1] for x2 in (shipped_2[0], shipped_2[-1])]
    lines_2 = [[(x1, x2) for x2 in scan_2] for x1 in (shipped_1[0], shipped_1[-1])]
    frames([(scan_1, [shipped_2[0], shipped_2[-1]]), ([shipped_1[0], shipped_1[-1]], scan_2)],
           scans=True)
    store.run([p for line in lines_1 + lines_2 for p in line])
    if len(store.names) != 1:
        raise TableError(f"placement takes one table at a time, evaluate gave {store.names}")
    name = store.names[0]
    scanned = set(store.results)
    scans = len(scanned)

    def values(line):
        return [store.results[p][name] for p in line]

    densities = (Density.of(shipped_1[0], shipped_1[-1], [(scan_1, values(l)) for l in lines_1]),
                 Density.of(shipped_2[0], shipped_2[-1], [(scan_2, values(l)) for l in lines_2]))
    axes = (allocate(densities[0], shipped_1, axis_share, max_points),
            allocate(densities[1], shipped_2, axis_share, max_points))
    initial = (len(axes[0]), len(axes[1]))

    checks: list[Check] = []
    grown = [0, 0]
    drawn: list[Check] = []

    def cell_of(point):
        return tuple(min(max(int(np.searchsorted(axis, x, side="right")) - 1, 0), len(axis) - 2)
                     for axis, x in zip(axes, point))

    def charge(missed, table, round_):
        """Edge midpoints of each missed cell, and the worst miss per axis and interval."""
        edges = {}
        for check in missed:
            i, j = check.cell
            edges[check.cell] = (((axes[0][i] + axes[0][i + 1]) / 2.0, axes[1][j]),
                                 (axes[0][i], (axes[1][j] + axes[1][j + 1]) / 2.0))
        store.run([p for pair in edges.values() for p in pair])
        worst = ({}, {})
        for check in missed:
            errors = []
            for axis, point in enumerate(edges[check.cell]):
                measured = store.results[point][name]
                interpolated = table.at(*point)
                checks.append(Check(point, name, measured, interpolated,
                                    bool(misses(name, measured, interpolated)),
                                    f"edge_{axis + 1}", round_, check.cell))
                errors.append(abs(measured - interpolated))
            for axis in (0, 1):
                if errors[axis] >= 0.5 * max(errors):
                    interval = check.cell[axis]
                    worst[axis][interval] = max(abs(check.error), worst[axis].get(interval, 0.0))
        return worst

    def grow(worst):
        inserted = False
        for axis in (0, 1):
            if not worst[axis]:
                continue
            room = min(grow_by, max_points - len(axes[axis]))
            if room <= 0:
                continue
            ranked = [i for i, _ in sorted(worst[axis].items(), key=lambda item: -item[1])]
            parts = {i: 1 for i in ranked[:room]}
            parts[ranked[0]] += room - len(parts)
            for i, extra in parts.items():
                axes[axis].extend(densities[axis].split(axes[axis][i], axes[axis][i + 1],
                                                        extra + 1))
            axes[axis].sort()
            grown[axis] += room
            inserted = True
        return inserted

    unmet: list[Check] = []
    for round_ in range(4 * max_points):

        # grid and centres, one batch
        cells = check_cells(len(axes[0]), len(axes[1]))
        centres = [_centre(axes[0], axes[1], i, j) for i, j in cells]
        frames([(list(axes[0]), list(axes[1]))], scans=False)
        store.run(_grid(axes[0], axes[1]) + centres)
        table = store.table(name, axes[0], axes[1])
        missed = []
        for cell, point in zip(cells, centres):
            measured = store.results[point][name]
            interpolated = table.at(*point)
            check = Check(point, name, measured, interpolated,
                          bool(misses(name, measured, interpolated)), "centre", round_, cell)
            checks.append(check)
            if check.missed:
                missed.append(check)
        if missed:
            if grow(charge(missed, table, round_)):
                continue
            unmet = missed
        if not unseen:
            break

        # unseen points away from the midlines and every check; the scans lie on
        # the grid's outer lines
        simulated = [p for p in [*store.results, *drawn_store.results] if p not in scanned]
        avoid = [sorted({p[k] for p in simulated} - set(axes[k]) |
                        {(a + b) / 2.0 for a, b in zip(axes[k], axes[k][1:])})
                 for k in (0, 1)]
        points = draw_unseen(axes[0], axes[1], unseen, seed, avoid[0], avoid[1])
        drawn_store.run(points)
        drawn = []
        for point in points:
            measured = drawn_store.results[point][name]
            interpolated = table.at(*point)
            drawn.append(Check(point, name, measured, interpolated,
                               bool(misses(name, measured, interpolated)), "unseen", round_,
                               cell_of(point)))
        missed = [c for c in drawn if c.missed]
        if unmet or not missed or not grow(charge(missed, table, round_)):
            break
        checks += drawn
    else:
        raise TableError(f"placement of {name} did not settle in {4 * max_points} rounds")

    worst_unmet = [max(unmet, key=lambda c: abs(c.error))] if unmet else []
    return Placed(index_1   = np.array(axes[0]),
                  index_2   = np.array(axes[1]),
                  table     = table,
                  name      = name,
                  initial   = initial,
                  checks    = checks,
                  unmet     = worst_unmet,
                  unseen    = drawn,
                  grown     = grown,
                  evaluated = len(store.results) + len(drawn_store.results),
                  scans     = scans)


# ----------------------------------------------------------------------------
# Unseen points
# ----------------------------------------------------------------------------

def _log_axis(values, label: str) -> np.ndarray:
    axis = _axis(values, label)
    if axis.size < 2:
        raise TableError(f"{label}: needs at least 2 points to hold an unseen point")
    if axis[0] <= 0.0:
        raise TableError(f"{label}: must be positive for a logarithmic draw: {axis.tolist()}")
    return axis


def _avoid(values, label: str) -> np.ndarray:
    try:
        avoid = np.array(list(values), dtype=float)
    except (TypeError, ValueError) as error:
        raise TableError(f"{label}: not a list of numbers ({error})") from None
    if avoid.ndim != 1 or not np.all(np.isfinite(avoid)):
        raise TableError(f"{label}: must be a 1-D list of finite numbers: {avoid.tolist()}")
    return avoid


def _clear(axis: np.ndarray, avoid: np.ndarray, x: float) -> bool:
    i = min(max(int(np.searchsorted(axis, x, side="right")) - 1, 0), axis.size - 2)
    limit = (axis[i + 1] - axis[i]) / 10.0
    lines = np.concatenate([axis, avoid])
    return bool(np.min(np.abs(lines - x)) >= limit)


def draw_unseen(index_1, index_2, count: int, seed: int, avoid_1=(), avoid_2=(),
                max_redraws: int = MAX_REDRAWS) -> list[Point]:
    axes   = [_log_axis(index_1, "index_1")]
    avoids = [_avoid(avoid_1, "avoid_1")]
    if index_2 is not None:
        axes.append(_log_axis(index_2, "index_2"))
        avoids.append(_avoid(avoid_2, "avoid_2"))
    elif len(_avoid(avoid_2, "avoid_2")):
        raise TableError("avoid_2 given for a 1-D table")
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise TableError(f"count must be a whole number of at least 0, got {count!r}")

    rng = np.random.default_rng(seed)
    points: list[Point] = []
    redraws = 0
    while len(points) < count:
        drawn = [float(np.exp(rng.uniform(np.log(axis[0]), np.log(axis[-1])))) for axis in axes]
        if all(_clear(axis, avoid, x) for axis, avoid, x in zip(axes, avoids, drawn)):
            points.append((drawn[0], drawn[1] if len(drawn) == 2 else None))
            continue
        redraws += 1
        if redraws > max_redraws:
            raise TableError(f"no clear point after {max_redraws} redraws "
                             f"({len(points)} of {count} drawn)")
    return points
