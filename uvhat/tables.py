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
class Midpoint:
    axis:         int
    point:        Point
    name:         str
    measured:     float
    interpolated: float
    missed:       bool

    @property
    def error(self) -> float:
        return self.measured - self.interpolated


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
                records.append(Midpoint(axis, point, name, measured, interpolated, missed))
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
