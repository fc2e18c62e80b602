# ----------------------------------------------------------------------------
# search.py : constraint search, predicted brackets and shared references
# ----------------------------------------------------------------------------

import bisect
import math
from dataclasses import dataclass, field

from .waveform import MeasureError


class SearchError(MeasureError):
    pass


NEWTON_STEPS = 2     # steps from the passing end before its failing end is run


@dataclass
class Limits:
    settle_ns:         float = 2.0     # reference gap; state edges end this long before the window
    confirm_ns:        float = 2.0     # extra distance of the second reference
    confirm_ps:        float = 0.5     # agreement of a reference and its confirmation
    resolution_ps:     float = 0.1
    max_bisections:    int   = 24
    max_widenings:     int   = 3       # cold bracket, each doubling it
    predicted_min_ps:  float = 0.5     # least half-width of a predicted bracket
    cell_ps:           float = 3.0     # half-width about a cell's bilinear value
    widen_factor:      float = 4.0
    max_predicted:     int   = 4       # widenings of a predicted bracket before the cold one
    t0_line_ps:        float = 0.1     # t0 interpolated along a line may miss by this
    t0_near_ns:        float = 0.3     # each line also measures t0 at its point nearest this
    rebuilt_ps:        float = 0.5     # widest rebuild bracket, or rebuilt_pct of the value
    rebuilt_pct:       float = 1.0
    stand_fraction:    float = 0.10


@dataclass(frozen=True)
class Probe:
    passed:   bool
    residual: float = None    # distance past the pass limit, where one was measured


@dataclass(frozen=True)
class Prediction:
    kind:  str      # planar, line or cell
    value: float    # ns
    half:  float    # half-width of the bracket, ns


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def search(probe, d, limits, predicted=None, narrow=None, slope=None):
    """Smallest passing offset in ns, with the search's record.

    probe(offset) returns a Probe. Offsets grow toward the safe side: a larger
    offset passes. narrow is a committed value, predicted a Prediction from
    solved neighbours, slope the residual per ns of offset near the last
    solved boundary; each falls back to the next, and the cold bracket
    [-d, d] comes last.

    Every offset run lies on a lattice of the resolution (0.1 ps), so that one
    offset is one deck whichever search reaches it, and the value is the
    smallest passing lattice offset above the largest failing one, the same
    from every bracket that holds a boundary."""
    log = {"probes": 0, "bracket": "cold", "widenings": 0, "steps": 0, "false_position": 0,
           "newton": 0, "capped": False}
    step = limits.resolution_ps * 1e-3
    seen = {}

    def run(k):
        if k not in seen:
            log["probes"] += 1
            seen[k] = probe(k * step)
        return seen[k]

    bracket = None
    if narrow is not None:
        bracket = _rebuild_bracket(run, _index(narrow, step), limits, step)
        if bracket is not None:
            log["bracket"] = "narrow"
    if bracket is None and predicted is not None:
        bracket = _predicted_bracket(run, predicted, slope, limits, step, log)
        if bracket is not None:
            log["bracket"] = "predicted"
    if bracket is None:
        bracket = _cold_bracket(run, d, limits, step)

    # false position (Illinois) where both ends have a residual, midpoint otherwise
    failing, passing = bracket
    fail_residual = _usable(seen[failing].residual, above=True)
    pass_residual = _usable(seen[passing].residual, above=False)
    kept = None
    while passing - failing > 1:
        if log["steps"] >= limits.max_bisections:
            log["capped"] = True
            break
        trial = None
        if fail_residual is not None and pass_residual is not None and passing - failing > 2:
            trial = failing + fail_residual * (passing - failing) / (fail_residual - pass_residual)
            trial = min(max(_index(trial * step, step), failing + 1), passing - 1)
            log["false_position"] += 1
        if trial is None:
            trial = (failing + passing) // 2
        found = run(trial)
        log["steps"] += 1
        if found.passed:
            passing, pass_residual = trial, _usable(found.residual, above=False)
            if kept == "pass" and fail_residual is not None:
                fail_residual /= 2.0
            kept = "pass"
        else:
            failing, fail_residual = trial, _usable(found.residual, above=True)
            if kept == "fail" and pass_residual is not None:
                pass_residual /= 2.0
            kept = "fail"
    log["slope"] = boundary_slope({k * step: p for k, p in seen.items()}, passing * step)
    return passing * step, log


def _index(offset, step):
    """Nearest lattice index of an offset in ns."""
    return int(round(offset / step))


def _usable(residual, above):
    """Residual of a bracket end for false position: positive when failing, else not above 0."""
    if residual is None:
        return None
    if above:
        return residual if residual > 0.0 else None
    return residual if residual <= 0.0 else None


def _cold_bracket(run, d, limits, step):
    half = max(_index(d, step), 1)
    for _ in range(limits.max_widenings + 1):
        if run(half).passed and not run(-half).passed:
            return -half, half
        half *= 2
    raise SearchError(f"bracket [-{half * step / 2:.3f}, {half * step / 2:.3f}] ns does not "
                      f"hold after {limits.max_widenings} widenings")


def _rebuild_bracket(run, value, limits, step):
    """Bracket [v - 1, v] in lattice steps about a committed value, widened fourfold
    up to the rebuild tolerance."""
    tolerance = max(1, math.ceil(max(limits.rebuilt_ps * 1e-3,
                                     limits.rebuilt_pct / 100.0 * abs(value * step)) / step
                                 - 1e-9))
    width = 1
    if run(value).passed:
        passing = value
        while True:
            trial = value - width
            if not run(trial).passed:
                return trial, passing
            passing = trial
            if width >= tolerance:
                return None
            width = min(4 * width, tolerance)
    failing = value
    while True:
        trial = value + width
        if run(trial).passed:
            return failing, trial
        failing = trial
        if width >= tolerance:
            return None
        width = min(4 * width, tolerance)


def _predicted_bracket(run, predicted, slope, limits, step, log):
    """Bracket about a prediction in lattice steps, or None after its widenings.

    The passing end is run first. Where it gives a residual and the slope near
    the last boundary is known, the failing end is first tried one Newton step
    from it, half a step below the estimated boundary, and a step that passes
    is followed by one more along the secant of the two, so that a good
    prediction costs three runs."""
    centre = _index(predicted.value, step)
    half = max(math.ceil(predicted.half / step - 1e-9), 1)
    factor = int(limits.widen_factor)
    lower, upper = centre - half, centre + half

    # passing end, moved up while it fails; a failed end is a failing end
    failing = None
    while not run(upper).passed:
        if log["widenings"] == limits.max_predicted:
            return None
        log["widenings"] += 1
        half *= factor
        failing, upper = upper, centre + half
    if failing is not None:
        return failing, upper

    # failing end, Newton steps from the passing end first
    residual = _usable(run(upper).residual, above=False)
    if slope is not None and slope < 0.0 and residual is not None:
        trial = min(_index(upper * step - residual / slope - step / 2.0, step), upper - 1)

        # an estimate below the failing end widens it as a failed end would
        while trial <= lower and log["widenings"] < limits.max_predicted:
            log["widenings"] += 1
            half *= factor
            lower = centre - half

        for _ in range(NEWTON_STEPS):
            if trial <= lower:
                break
            log["newton"] += 1
            found = run(trial)
            if not found.passed:
                return trial, upper
            previous, before = upper, residual
            upper, residual = trial, _usable(found.residual, above=False)
            if residual is None or residual == before:
                break
            secant = (residual - before) / ((upper - previous) * step)
            if secant >= 0.0:
                break
            trial = min(_index(upper * step - residual / secant - step / 2.0, step), upper - 1)

    # failing end, moved down while it passes
    while run(lower).passed:
        if log["widenings"] == limits.max_predicted:
            return None
        log["widenings"] += 1
        half *= factor
        upper, lower = lower, centre - half
    return lower, upper


def boundary_slope(seen, value, reach=2e-3):
    """Residual per ns of offset across the boundary at value, from the runs
    farthest apart on either side within reach ns that give a residual."""
    below = [(x, p.residual) for x, p in seen.items()
             if not p.passed and p.residual is not None and p.residual > 0.0 and
             value - reach <= x < value]
    above = [(x, p.residual) for x, p in seen.items()
             if p.passed and p.residual is not None and p.residual <= 0.0 and
             value <= x <= value + reach]
    if not below or not above:
        return None
    (x_fail, r_fail), (x_pass, r_pass) = min(below), max(above)
    if x_pass <= x_fail:
        return None
    slope = (r_pass - r_fail) / (x_pass - x_fail)
    return slope if slope < 0.0 else None


# ----------------------------------------------------------------------------
# Predictors
# ----------------------------------------------------------------------------

PREDICTORS = ("planar", "line", "cell")


class Book:
    """Solved points of one table in one side state, and each predictor's errors."""

    def __init__(self, limits):
        self.limits  = limits
        self.solved  = {}
        self.rows    = {}      # x1 to the sorted x2 of its solved points
        self.columns = {}      # x2 to the sorted x1 of its solved points
        self.errors  = {kind: [] for kind in PREDICTORS}
        self.slope   = None

    def add(self, point, value):
        if value is None or not math.isfinite(value):
            raise SearchError(f"solved value at {point} is {value!r}, not a number")
        x1, x2 = point
        if point not in self.solved:
            bisect.insort(self.rows.setdefault(x1, []), x2)
            bisect.insort(self.columns.setdefault(x2, []), x1)
        self.solved[point] = float(value)

    def value(self, point):
        if point not in self.solved:
            raise SearchError(f"neighbour {point} has no solved value")
        return self.solved[point]

    def record(self, point, value, prediction, log=None):
        """A solved point, the error of its prediction, and the residual slope
        its search left at its boundary."""
        self.add(point, value)
        if prediction is not None:
            self.errors[prediction.kind].append(abs(value - prediction.value))
        slope = (log or {}).get("slope")
        if slope is not None:
            self.slope = slope

    def half(self, kind):
        """Half-width of a bracket about a prediction of this kind, ns."""
        if kind == "cell":
            return self.limits.cell_ps * 1e-3
        recent = self.errors[kind][-3:]
        return max(self.limits.predicted_min_ps * 1e-3, 2.0 * max(recent, default=0.0))

    def predict(self, point, frames=(), cells=True):
        """Planar difference where the point's three lower neighbours on a frame
        are solved, else, where cells is set, the bilinear value of the frame's
        cell about it where its corners are solved, else along its row or
        column. A frame is a pair of axes, the table's grid or one pair of its
        scans, whose two lines span the whole table and make no cell."""
        for kind, method in (("planar", self.planar), ("cell", self.cell)):
            for frame in frames if kind == "planar" or cells else ():
                value = method(point, frame)
                if value is not None:
                    return Prediction(kind, value, self.half(kind))
        value = self.line(point)
        if value is not None:
            return Prediction("line", value, self.half("line"))
        return None

    def planar(self, point, frame):
        x1, x2 = point
        axis_1, axis_2 = frame
        if x1 not in axis_1 or x2 not in axis_2:
            return None
        i, j = axis_1.index(x1), axis_2.index(x2)
        if i == 0 or j == 0:
            return None
        a1, a2 = axis_1[i - 1], axis_2[j - 1]
        if not all(p in self.solved for p in ((a1, x2), (x1, a2), (a1, a2))):
            return None
        return self.value((a1, x2)) + self.value((x1, a2)) - self.value((a1, a2))

    def cell(self, point, frame):
        """Bilinear value in the frame's cell that holds a point off its nodes."""
        x1, x2 = point
        axis_1, axis_2 = frame
        if (x1 in axis_1 and x2 in axis_2) or not (axis_1[0] <= x1 <= axis_1[-1]) or \
                not (axis_2[0] <= x2 <= axis_2[-1]) or len(axis_1) < 2 or len(axis_2) < 2:
            return None
        i = min(bisect.bisect_right(axis_1, x1) - 1, len(axis_1) - 2)
        j = min(bisect.bisect_right(axis_2, x2) - 1, len(axis_2) - 2)
        a1, b1, a2, b2 = axis_1[i], axis_1[i + 1], axis_2[j], axis_2[j + 1]
        corners = [(a1, a2), (b1, a2), (a1, b2), (b1, b2)]
        if not all(c in self.solved for c in corners):
            return None
        f1, f2 = (x1 - a1) / (b1 - a1), (x2 - a2) / (b2 - a2)
        v = self.value
        return ((1 - f1) * (1 - f2) * v((a1, a2)) + f1 * (1 - f2) * v((b1, a2)) +
                (1 - f1) * f2 * v((a1, b2)) + f1 * f2 * v((b1, b2)))

    def line(self, point):
        """Along the row or column of the point: constant from one solved point,
        linear from two, quadratic from three in the logarithm of the slew; a
        line holding the point between solved points first, then the one with
        the nearest."""
        x1, x2 = point
        best = None
        for along, fixed, at in ((self.rows.get(x1, []), lambda c: (x1, c), x2),
                                 (self.columns.get(x2, []), lambda c: (c, x2), x1)):
            coords = [c for c in along if c != at]
            if not coords:
                continue
            chosen = _nearest_three(coords, at)
            inside = min(chosen) < at < max(chosen)
            distance = min(_span(c, at) for c in chosen)
            key = (not inside, distance)
            if best is None or key < best[0]:
                best = (key, [(_log(c), self.value(fixed(c))) for c in chosen], _log(at))
        if best is None:
            return None
        return _lagrange(best[1], best[2])


def _log(x):
    if not x > 0.0:
        raise SearchError(f"slew {x} ns is not positive")
    return math.log(x)


def _span(a, b):
    return abs(math.log(b / a)) if a > 0.0 and b > 0.0 else abs(b - a)


def _nearest_three(coords, at):
    """Up to three coordinates nearest at, one on each side where there are both."""
    below = sorted((c for c in coords if c < at), reverse=True)
    above = sorted(c for c in coords if c > at)
    chosen = []
    if below and above:
        chosen = [below.pop(0), above.pop(0)]
    rest = sorted(below + above, key=lambda c: _span(c, at))
    return sorted(chosen + rest[:3 - len(chosen)])


def _lagrange(points, x):
    total = 0.0
    for i, (xi, yi) in enumerate(points):
        term = yi
        for j, (xj, _) in enumerate(points):
            if j != i:
                term *= (x - xj) / (xi - xj)
        total += term
    return total


# ----------------------------------------------------------------------------
# References shared along a line
# ----------------------------------------------------------------------------

def reference_plan(others, near_ns):
    """Indices of a line's points whose t0 is measured: its ends, its middle and
    its point nearest near_ns, or every point of a line of four or fewer."""
    if len(others) <= 4:
        return list(range(len(others)))
    order = sorted(range(len(others)), key=lambda k: others[k])
    chosen = {order[0], order[-1], order[len(order) // 2],
              min(order, key=lambda k: (abs(others[k] - near_ns), others[k]))}
    return sorted(chosen)


def _blend(low, high, fraction):
    if isinstance(low, tuple):
        return tuple(a + (b - a) * fraction for a, b in zip(low, high))
    return low + (high - low) * fraction


def _apart(one, two):
    if isinstance(one, tuple):
        return max(abs(a - b) for a, b in zip(one, two))
    return abs(one - two)


def _through(known, x):
    """Piecewise-linear value at x through (slew, t0) pairs sorted by slew."""
    slews = [s for s, _ in known]
    k = min(max(bisect.bisect_right(slews, x) - 1, 0), len(known) - 2)
    (sa, ta), (sb, tb) = known[k], known[k + 1]
    return _blend(ta, tb, (x - sa) / (sb - sa))


def line_references(others, measured, tolerance_ns):
    """t0 of each point of a line, interpolated through its measured points, or
    None where the interpolation through the others misses one of the inner
    measured points by more than tolerance_ns, so that each takes its own."""
    for k, t0 in measured.items():
        if t0 is None:
            raise SearchError(f"reference at slew {others[k]} ns is missing")
    known = sorted((others[k], t0) for k, t0 in measured.items())
    if len(known) < 2:
        raise SearchError("a line needs references at two slews at least")
    for m in range(1, len(known) - 1):
        rest = known[:m] + known[m + 1:]
        if _apart(_through(rest, known[m][0]), known[m][1]) > tolerance_ns:
            return None
    return [measured[k] if k in measured else _through(known, others[k])
            for k in range(len(others))]


# ----------------------------------------------------------------------------
# One table
# ----------------------------------------------------------------------------

COUNTS = ("narrow", "predicted", "cold", "capped", "probes", "references", "widenings",
          "newton", "own_lines", "shared_lines", "checks", "checks_passed")


@dataclass
class TableSearch:
    """Points of one constraint table solved in the order given, each side
    state from its own book.

    solve(state, x1, x2, t0, prediction, narrow, slope) returns (value, log) of
    one search; reference(state, x1, x2) returns the confirmed t0 at the
    point's own slews; axis is the axis t0 is timed along (1: a row shares it,
    2: a column), None where the table's test has no reference; committed
    gives a committed value at a point for a rebuild, or None; check(state, x1,
    x2, t0, offset), where given, runs one offset and says whether it passed,
    so that a further state is probed once at the value its first state gave
    and searched only where it fails there."""
    states:    list
    solve:     object
    reference: object
    axis:      int
    limits:    Limits
    committed: object = None
    check:     object = None
    books:     list = field(default=None)
    counts:    dict = field(default=None)

    def __post_init__(self):
        self.frames = []
        self.cells = True
        self.books = [Book(self.limits) for _ in self.states]
        self.measured = [{} for _ in self.states]
        self.counts = dict.fromkeys(COUNTS, 0)

    def choose(self, corners, tolerance_ns, every=False):
        """Side states to sweep, from cold searches at the grid's corners; each
        kept state's book starts with its corner values. every keeps each state:
        the slowest first, then those slower than it by more than the tolerance
        at some corner in their legal order, then the rest by the sum of their
        corner values, largest first."""
        from .sides import slowest_states
        if len(self.states) == 1:
            return self.states
        values = {}
        for k, state in enumerate(self.states):
            references = self.references(k, corners, own=True)
            values[k] = [self._search(k, point, references[point], None) for point in corners]
        kept, others = slowest_states(values, tolerance_ns)
        order = [kept] + others
        if every:
            rest = [k for k in values if k not in order]
            order += sorted(rest, key=lambda k: -sum(values[k]))
        self.states = [self.states[k] for k in order]
        self.books = [self.books[k] for k in order]
        self.measured = [self.measured[k] for k in order]
        return self.states

    def evaluate(self, points, own=False, frames=None, cells=True, narrow=True):
        """Largest value over the swept states at each point, ns; own gives every
        point its own t0, narrow lets a rebuild start from the committed value
        (not at an unseen point, whose committed value is interpolated), and
        frames are the pairs of axes the points are predicted on, with cells
        where a frame's cells predict (the last ones given where frames is None)."""
        if frames is not None:
            self.frames = [(list(a), list(b)) for a, b in frames]
            self.cells = cells
        points = [tuple(p) for p in points]
        references = [self.references(k, points, own) for k in range(len(self.states))]
        found = []
        for point in points:
            value = None
            for k in range(len(self.states)):
                book = self.books[k]
                if point in book.solved:
                    known = book.solved[point]
                elif value is not None and self.check is not None and \
                        self._passes(k, point, references[k][point], value):
                    continue
                else:
                    start = self.committed(point) if self.committed is not None and \
                        narrow and k == 0 else None
                    known = self._search(k, point, references[k][point],
                                         book.predict(point, self.frames, self.cells), start)
                value = known if value is None else max(value, known)
            found.append(value)
        return found

    def _passes(self, k, point, t0, offset):
        self.counts["checks"] += 1
        passed = self.check(self.states[k], point[0], point[1], t0, offset)
        self.counts["checks_passed"] += int(passed)
        return passed

    def _search(self, k, point, t0, prediction, narrow=None):
        book = self.books[k]
        value, log = self.solve(self.states[k], point[0], point[1], t0, prediction, narrow,
                                book.slope)
        book.record(point, value, prediction, log)
        self.counts[log["bracket"]] += 1
        self.counts["capped"] += int(log["capped"])
        for name in ("probes", "widenings", "newton"):
            self.counts[name] += log.get(name, 0)
        return value

    def references(self, k, points, own=False):
        """t0 of each point in state k: shared along its line where the line's
        measured points allow it, else its own."""
        if self.axis is None:
            return dict.fromkeys(points)
        lines = {}
        for point in points:
            lines.setdefault(point[self.axis - 1], []).append(point)
        found = {}
        for line in lines.values():
            others = [p[2 - self.axis] for p in line]
            plan = range(len(line)) if own else reference_plan(others, self.limits.t0_near_ns)
            measured = {i: self._own(k, line[i]) for i in plan}
            shared = None
            if len(measured) < len(line):
                shared = line_references(others, measured, self.limits.t0_line_ps * 1e-3)
                self.counts["shared_lines" if shared is not None else "own_lines"] += 1
            for i, point in enumerate(line):
                found[point] = shared[i] if shared is not None else self._own(k, point)
        return found

    def _own(self, k, point):
        if point not in self.measured[k]:
            self.measured[k][point] = self.reference(self.states[k], *point)
            self.counts["references"] += 1
        return self.measured[k][point]
