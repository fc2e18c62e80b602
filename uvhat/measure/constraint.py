# ----------------------------------------------------------------------------
# constraint.py : setup and hold by bisection with a push-out criterion
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from .bench import FAST_SLEW_NS, MARGIN_NS
from .waveform import MeasureError, Wave, crossing, full_ramp, level_at, stays


class SearchError(MeasureError):
    pass


@dataclass
class Limits:
    settle_ns:      float = 2.0     # gap between the two ramps of the reference
    confirm_ns:     float = 2.0     # extra distance of the second reference
    confirm_ps:     float = 0.5     # agreement of the two references
    resolution_ps:  float = 0.1
    max_bisections: int   = 24
    max_widenings:  int   = 3
    warm_min_ps:    float = 100.0
    hint_ps:        float = 1.0     # half-width about a committed value
    stand_fraction: float = 0.10


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def distance(related_slew, constrained_slew, limits):
    """Reference distance d: both full ramps finished before the other starts."""
    return limits.settle_ns + full_ramp(related_slew) + full_ramp(constrained_slew)


def warm_bracket(neighbours):
    """Centre and half-width from the two nearest solved neighbours (axis, value) pairs."""
    if len(neighbours) < 2:
        return None
    (x1, v1), (x2, v2), x3 = neighbours[0], neighbours[1], neighbours[2]
    if x2 == x1:
        return None
    centre = v2 + (v2 - v1) * (x3 - x2) / (x2 - x1)
    return centre, abs(v2 - v1)


def search(probe, d, limits, warm=None, narrow=None):
    """Smallest passing offset; probe(offset, span) returns True where the cell passes.

    Offsets grow toward the safe side: a larger setup or hold offset passes.
    narrow is a (centre, half-width) bracket tried before the warm one, for a
    rebuild that starts from a committed value."""
    log = {"probes": 0, "bracket": "cold"}

    def run(offset, span):
        log["probes"] += 1
        return probe(offset, span)

    bracket = None
    if narrow is not None:
        centre, half = narrow
        span = (centre - half, centre + half)
        if run(span[1], span) and not run(span[0], span):
            bracket = span
            log["bracket"] = "narrow"
    if bracket is None and warm is not None:
        centre, half = warm
        half = max(half, limits.warm_min_ps * 1e-3 / 2.0)
        span = (centre - half, centre + half)
        if run(span[1], span) and not run(span[0], span):
            bracket = span
            log["bracket"] = "warm"

    if bracket is None:
        half = d
        for _ in range(limits.max_widenings + 1):
            span = (-half, half)
            if run(span[1], span) and not run(span[0], span):
                bracket = span
                break
            half *= 2.0
        else:
            raise SearchError(f"bracket [-{half / 2:.3f}, {half / 2:.3f}] ns does not hold "
                              f"after {limits.max_widenings} widenings")

    # the window follows the shrinking bracket
    failing, passing = bracket
    steps = 0
    while passing - failing > limits.resolution_ps * 1e-3 and steps < limits.max_bisections:
        middle = (passing + failing) / 2.0
        if run(middle, (failing, passing)):
            passing = middle
        else:
            failing = middle
        steps += 1
    log["steps"] = steps
    return passing, log


# ----------------------------------------------------------------------------
# Constraint bench
# ----------------------------------------------------------------------------

class ConstraintBench:
    """One grid point of a setup or hold table."""

    def __init__(self, bench, arc, related_slew, constrained_slew, data_rises, load,
                 push_out, limits):
        self.bench      = bench
        self.arc        = arc
        self.cell       = bench.cell
        self.vdd        = bench.vdd
        self.r_related  = full_ramp(related_slew)
        self.r_data     = full_ramp(constrained_slew)
        self.fast       = full_ramp(FAST_SLEW_NS)
        self.old        = 0.0 if data_rises else 1.0
        self.new        = 1.0 - self.old
        self.load       = load
        self.push_out   = push_out
        self.limits     = limits
        self.is_setup   = arc.timing_type.startswith("setup")
        self.rising     = arc.timing_type.endswith("rising")
        self.settle     = bench.settle(load)
        self.d          = distance(related_slew, constrained_slew, limits)
        self.t0         = None

    # reference delay
    def reference(self):
        if not self.is_setup and self.cell.kind == "latch":
            return None
        # both references share one timeline; only the data distance differs
        far = self.d + self.limits.confirm_ns
        first = self._simulate(self.d, (self.d, far), reference=True)
        second = self._simulate(far, (self.d, far), reference=True)
        if first is None or second is None:
            raise SearchError("reference run did not take the new value")
        if abs(first - second) > self.limits.confirm_ps * 1e-3:
            raise SearchError(f"reference {first:.5f} ns and confirmation {second:.5f} ns "
                              f"differ by more than {self.limits.confirm_ps} ps")
        self.t0 = first
        return first

    def probe(self, offset, span):
        return self._simulate(offset, span, reference=False)

    # stimulus and measurement
    def _simulate(self, offset, span, reference):
        vdd, cell, arc = self.vdd, self.cell, self.arc
        related_idle, related_active = (0.0, vdd) if self.rising else (vdd, 0.0)
        waves = {pin: Wave(vdd * level) for pin, level in arc.side.items()}
        data = Wave(vdd * self.old)
        waves[arc.pin] = data
        out = cell.outputs[0]

        # initial state
        if cell.kind == "latch":
            related = Wave(related_idle)
            ready = MARGIN_NS
        else:
            start = self.new if not self.is_setup else self.old
            data.points = [(0.0, vdd * start)]
            related = Wave(related_idle)
            t = related.ramp(MARGIN_NS, self.fast, related_active) + self.fast / 2 + self.settle
            ready = related.ramp(t, self.fast, related_idle) + self.fast / 2 + MARGIN_NS
            if not self.is_setup:
                data.ramp(ready, self.fast, vdd * self.old)
                ready += self.fast + MARGIN_NS
        waves[arc.related_pin] = related

        # edges at offset from the related edge
        if self.is_setup:
            lead = max(max(span), 0.0)
            edge_mid = ready + max(self.r_related / 2, lead + self.r_data / 2) + MARGIN_NS
            data_mid = edge_mid - offset
        else:
            lag = max(-min(span), 0.0)
            edge_mid = ready + max(self.r_related / 2, lag + self.r_data / 2) + MARGIN_NS
            data_mid = edge_mid + offset
        events = sorted([(edge_mid - self.r_related / 2, "related"),
                         (data_mid - self.r_data / 2, "data")])
        for start, which in events:
            if which == "related":
                related.ramp(start, self.r_related, related_active)
            else:
                data.ramp(start, self.r_data, vdd * self.new)
        last = max(edge_mid + self.r_related / 2, data_mid + self.r_data / 2)
        stop = last + self.settle

        node = f"v({out.lower()})"
        limit = None if reference else self.t0 * (1.0 + self.push_out) if self.t0 else None
        stand = self.limits.stand_fraction * vdd
        mid = vdd / 2.0
        captured = self.new if self.is_setup else self.old
        rising = captured > 0.5
        kind = cell.kind
        is_setup = self.is_setup
        origin = data_mid if kind == "latch" else edge_mid
        watch_from = min(edge_mid - self.r_related / 2, data_mid - self.r_data / 2)

        def measure(vectors):
            time, value = vectors["time"], vectors[node]
            target = vdd * captured
            if kind == "latch" and not is_setup:
                held = stays(time, value, -stand, stand, 0.0, stop) if captured == 0.0 \
                    else stays(time, value, vdd - stand, vdd + stand, 0.0, stop)
                return {"pass": held, "delay": None}
            t50 = crossing(time, value, mid, rising, after=watch_from, before=stop)
            if t50 is None:
                return {"pass": False, "delay": None}
            delay = t50 - origin
            settled = abs(level_at(time, value, stop) - target) <= stand
            if not is_setup:
                band = (target - stand, target + stand)
                entered = crossing(time, value, band[0] if rising else band[1], rising,
                                   after=t50, before=stop)
                settled = entered is not None and stays(time, value, *band, entered, stop)
            passed = settled and (limit is None or delay <= limit)
            return {"pass": bool(passed), "delay": delay}

        label = (f"constraint {arc.timing_type} reference={reference} limit={limit!r} "
                 f"captured={captured} origin={origin:.6f} watch={watch_from:.6f} "
                 f"stop={stop:.6f} stand={stand:.6f}")
        values = self.bench.transient(waves, {out: self.load}, stop, [node], measure, label)
        if reference:
            return values["delay"] if values["pass"] else None
        return values["pass"]


def constraint_point(bench, arc, related_slew, constrained_slew, data_rises, load,
                     push_out, limits, warm=None, narrow=None):
    """One setup or hold value, in ns, with the search's record."""
    point = ConstraintBench(bench, arc, related_slew, constrained_slew, data_rises, load,
                            push_out, limits)
    t0 = point.reference()
    value, log = search(point.probe, point.d, limits, warm, narrow)
    log["t0"] = t0
    return value, log
