# ----------------------------------------------------------------------------
# constraint.py : setup and hold by a bracketed push-out search
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from ..cells import HISTORY, assignments, evaluate
from .bench import FAST_SLEW_NS, MARGIN_NS, stop_time
from .waveform import MeasureError, Wave, crossing, full_ramp, level_at, stays


class SearchError(MeasureError):
    pass


EARLY_TYPES  = ("setup", "recovery")     # the constrained edge comes before the related one
FORCED_TYPES = ("recovery", "removal")   # the constrained pin forces the output until its edge


@dataclass
class Limits:
    settle_ns:         float = 2.0     # reference gap; state edges end this long before the window
    confirm_ns:        float = 2.0     # extra distance of the second reference
    confirm_ps:        float = 0.5     # agreement of the two references
    resolution_ps:     float = 0.1
    max_bisections:    int   = 24
    max_widenings:     int   = 3
    warm_min_ps:       float = 100.0
    rebuilt_ps:        float = 0.5     # widest rebuild bracket, or rebuilt_pct of the value
    rebuilt_pct:       float = 1.0
    stand_fraction:    float = 0.10


@dataclass(frozen=True)
class Probe:
    passed:   bool
    residual: float = None    # delay minus its limit, ns, where a delay was measured


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def shared_axis(cell_kind, timing_type):
    """Axis t0 is timed along: 1 (related) for a flop, 2 (constrained) for a latch setup."""
    if cell_kind != "latch":
        return 1
    return 2 if timing_type.startswith("setup") else None


def distance(related_slew, constrained_slew, limits):
    """Reference distance d: both full ramps finished before the other starts."""
    return limits.settle_ns + full_ramp(related_slew) + full_ramp(constrained_slew)


def warm_bracket(neighbours):
    """Centre and half-width from two solved (axis, value) pairs and the axis value sought."""
    if len(neighbours) < 3:
        return None
    (x1, v1), (x2, v2), x3 = neighbours[0], neighbours[1], neighbours[2]
    if x2 == x1:
        return None
    centre = v2 + (v2 - v1) * (x3 - x2) / (x2 - x1)
    return centre, abs(v2 - v1)


def _rebuild_bracket(run, value, resolution, limits):
    """Bracket [v - resolution, v] about a committed value, widened fourfold up to tolerance."""
    tolerance = max(limits.rebuilt_ps * 1e-3, limits.rebuilt_pct / 100.0 * abs(value))
    step = resolution
    if run(value).passed:
        passing = value
        while True:
            trial = value - step
            if not run(trial).passed:
                return trial, passing
            passing = trial
            if step >= tolerance:
                return None
            step = min(4.0 * step, tolerance)
    failing = value
    while True:
        trial = value + step
        if run(trial).passed:
            return failing, trial
        failing = trial
        if step >= tolerance:
            return None
        step = min(4.0 * step, tolerance)


def search(probe, d, limits, warm=None, narrow=None):
    """Smallest passing offset in ns, with the search's record.

    probe(offset) returns a Probe. Offsets grow toward the safe side: a larger
    setup or hold offset passes. narrow is a committed value, warm a (centre,
    half-width) pair from solved neighbours; either falls back to the cold
    bracket [-d, d] when it does not hold."""
    log = {"probes": 0, "bracket": "cold", "steps": 0, "false_position": 0, "capped": False}
    seen = {}

    def run(offset):
        if offset not in seen:
            log["probes"] += 1
            seen[offset] = probe(offset)
        return seen[offset]

    resolution = limits.resolution_ps * 1e-3
    bracket = None
    if narrow is not None:
        bracket = _rebuild_bracket(run, narrow, resolution, limits)
        if bracket is not None:
            log["bracket"] = "narrow"
    if bracket is None and warm is not None:
        centre, half = warm
        half = max(half, limits.warm_min_ps * 1e-3 / 2.0)
        if run(centre + half).passed and not run(centre - half).passed:
            bracket = (centre - half, centre + half)
            log["bracket"] = "warm"
    if bracket is None:
        half = d
        for _ in range(limits.max_widenings + 1):
            if run(half).passed and not run(-half).passed:
                bracket = (-half, half)
                break
            half *= 2.0
        else:
            raise SearchError(f"bracket [-{half / 2:.3f}, {half / 2:.3f}] ns does not hold "
                              f"after {limits.max_widenings} widenings")

    # false position (Illinois) where both ends have a delay, midpoint otherwise
    failing, passing = bracket
    fail_residual = _usable(seen[failing].residual, above=True)
    pass_residual = _usable(seen[passing].residual, above=False)
    kept = None
    while passing - failing > resolution * (1.0 + 1e-9):
        if log["steps"] >= limits.max_bisections:
            log["capped"] = True
            break
        trial = None
        if fail_residual is not None and pass_residual is not None and \
                passing - failing >= 2.0 * resolution:
            trial = failing + fail_residual * (passing - failing) / (fail_residual - pass_residual)
            trial = min(max(trial, failing + resolution), passing - resolution)
            log["false_position"] += 1
        if trial is None:
            trial = (failing + passing) / 2.0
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
    return passing, log


def _usable(residual, above):
    """Residual of a bracket end for false position: positive when failing, else not above 0."""
    if residual is None:
        return None
    if above:
        return residual if residual > 0.0 else None
    return residual if residual <= 0.0 else None


# ----------------------------------------------------------------------------
# Expected behaviour
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Expect:
    test:     str      # delay, pulse (clock gate enabled) or stand
    before:   int      # stored value, or enable, before the active edge
    captured: int      # value the cell must take when the offset passes
    pulse:    dict     # levels while the state is loaded (flops)
    final:    dict     # levels from the end of the load until the window


def expectation(cell, arc, data_rises, state=None):
    """What one table of one arc must do, from the cell's function.

    The stored value before the edge is the one a failing offset would keep,
    so a pass shows as an output edge where the function allows it, and as an
    output that stands otherwise (an enable flop capturing its own state)."""
    state = {k: v for k, v in (arc.side if state is None else state).items() if k != HISTORY}
    names = cell.state_names[:1]
    stored = {k: v for k, v in state.items() if k in names}
    levels = {k: v for k, v in state.items() if k not in names}
    old, new = (0, 1) if data_rises else (1, 0)
    is_setup = arc.timing_type.startswith(EARLY_TYPES)
    captured_level, other_level = (new, old) if is_setup else (old, new)

    def after(pin_level, stored_value):
        return cell.next_state({**levels, arc.pin: pin_level, **dict.fromkeys(names, stored_value)})

    # recovery and removal: the pin holds the output forced until its edge; a
    # recovery passes when the clock captures, a removal when the output stands
    if arc.timing_type.startswith(FORCED_TYPES):
        forcing = [kind for kind in ("clear", "preset")
                   if cell.kind == "ff" and kind in cell.group and
                   evaluate(cell.group[kind], {**levels, arc.pin: old})]
        if not forcing:
            raise SearchError(f"{arc.key} with {state}: {arc.pin} at {old} asserts no clear "
                              "or preset of a flop")
        forced = 0 if forcing[0] == "clear" else 1
        captured = after(new, forced)
        if captured == forced:
            raise SearchError(f"{arc.key} with {state} never moves the output; "
                              f"give the data pin the other level")
        final = {**levels, arc.pin: old}
        if is_setup:
            return Expect("delay", forced, captured, final, final)
        return Expect("stand", forced, forced, final, final)

    if cell.kind == "latch":
        return Expect("delay" if is_setup else "stand", old, captured_level, {},
                      {**levels, arc.pin: old})
    if cell.kind == "clock_gate":
        enabled, disabled = after(captured_level, 0), after(other_level, 0)
        if enabled == disabled:
            raise SearchError(f"{arc.key} with {state} does not change the enable")
        return Expect("pulse" if enabled else "stand", 0, enabled, {},
                      {**levels, arc.pin: old})

    # flop: the stored value is the one a failing offset keeps
    if stored:
        before = stored[names[0]]
    else:
        before = after(other_level, 0)
        if after(other_level, 1) != before:
            raise SearchError(f"{arc.key} with {state} depends on the stored value; "
                              f"give {names[0]} in its side state")
    captured = after(captured_level, before)
    if captured == before and after(other_level, before) == before:
        raise SearchError(f"{arc.key} with {state} never moves the output")
    final = {**levels, arc.pin: old}
    for pulse in _load_levels(cell, final, arc.pin):
        values = {cell.next_state({**pulse, **dict.fromkeys(names, q)}) for q in (0, 1)}
        if values == {before}:
            break
    else:
        raise SearchError(f"no input levels load {before} into {cell.name}")
    return Expect("delay" if captured != before else "stand", before, captured, pulse, final)


def _load_levels(cell, final, pin):
    """Input levels to clock the state in: fewest changes from the final levels
    first, and among those the constrained pin's own change."""
    pins = [p for p in cell.inputs if p in final]
    found = list(assignments(pins))
    found.sort(key=lambda levels: (sum(levels[p] != final[p] for p in pins),
                                   sum(levels[p] != final[p] for p in pins if p != pin)))
    return found


# ----------------------------------------------------------------------------
# Constraint bench
# ----------------------------------------------------------------------------

@dataclass
class Timeline:
    waves:  dict
    stop:   float
    origin: float     # edge the delay is timed from
    watch:  float     # first edge of the capture window
    fall:   float = None   # 50 % of the related pin's return edge (clock gate)


class ConstraintBench:
    """One grid point of a setup or hold table; one offset gives one deck."""

    def __init__(self, bench, arc, related_slew, constrained_slew, data_rises, load,
                 push_out, limits, state=None):
        self.bench            = bench
        self.arc              = arc
        self.cell             = bench.cell
        self.vdd              = bench.vdd
        self.related_slew     = related_slew
        self.constrained_slew = constrained_slew
        self.data_rises       = data_rises
        self.state            = dict(arc.side if state is None else state)
        self.history          = self.state.pop(HISTORY, "clocked")
        self.r_related        = full_ramp(related_slew)
        self.r_data           = full_ramp(constrained_slew)
        self.fast             = full_ramp(FAST_SLEW_NS)
        self.old              = 0.0 if data_rises else 1.0
        self.new              = 1.0 - self.old
        self.load             = load
        self.push_out         = push_out
        self.limits           = limits
        self.is_setup         = arc.timing_type.startswith(EARLY_TYPES)
        self.rising           = arc.timing_type.endswith("rising")
        self.settle           = bench.settle(load)
        self.d                = distance(related_slew, constrained_slew, limits)
        self.expect           = expectation(self.cell, arc, data_rises, self.state)
        if self.history == "held" and not arc.timing_type.startswith(FORCED_TYPES):
            raise SearchError(f"{arc.key}: a held history needs a pin that forces the state "
                              "without a clock edge, as in recovery and removal")

    # reference delay
    @property
    def has_reference(self):
        return self.reference_axis is not None

    @property
    def reference_axis(self):
        if self.expect.test == "stand":
            return None
        return shared_axis(self.cell.kind, self.arc.timing_type)

    @property
    def other_slew(self):
        """Slew of the pin that t0 is not timed from."""
        return self.constrained_slew if self.reference_axis == 1 else self.related_slew

    def reference_bench(self, other):
        """Bench of a reference run with the other pin at slew 'other'."""
        related, constrained = (self.related_slew, other) if self.reference_axis == 1 \
            else (other, self.constrained_slew)
        return ConstraintBench(self.bench, self.arc, related, constrained, self.data_rises,
                               self.load, self.push_out, self.limits,
                               {**self.state, HISTORY: self.history})

    def _reference_at(self, other):
        bench = self.reference_bench(other)
        far = bench.d + self.limits.confirm_ns
        first, second = bench.measure(bench.d), bench.measure(far)
        if not first["settled"] or not second["settled"]:
            raise SearchError("reference run did not take the new value")
        delays = [_delays(first), _delays(second)]
        for one, two in zip(*delays):
            if abs(one - two) > self.limits.confirm_ps * 1e-3:
                raise SearchError(f"reference {one:.5f} ns and confirmation {two:.5f} ns "
                                  f"differ by more than {self.limits.confirm_ps} ps")
        return delays[0][0] if len(delays[0]) == 1 else tuple(delays[0])

    def reference(self, span=None, shared=None):
        """t0 in ns, each reference confirmed 2 ns farther; a (rise, fall) pair for a clock gate.

        Without span, t0 is measured at the point's own slews. With span, the
        (lowest, highest) slew of the other pin in the table, t0 is measured at
        both and taken on the straight line between them, so that one line of
        the table shares two references; shared maps each line to its pair."""
        if not self.has_reference:
            return None
        other = self.other_slew
        if span is None:
            return self._reference_at(other)
        low, high = span
        if not low <= other <= high or not low < high:
            raise SearchError(f"slew {other} ns lies outside the reference span {span}")
        key = (self.related_slew if self.reference_axis == 1 else self.constrained_slew,
               low, high)
        if shared is not None and key in shared:
            ends = shared[key]
        else:
            ends = (self._reference_at(low), self._reference_at(high))
            if shared is not None:
                shared[key] = ends
        return _blend(ends[0], ends[1], (other - low) / (high - low))

    # one offset
    def probe(self, offset, limit):
        found = self.measure(offset)
        if "held" in found:
            return Probe(found["held"])
        if found["delay"] is None or ("fall" in found and found["fall"] is None):
            return Probe(False)
        residual = None
        if limit is not None:
            limits = limit if isinstance(limit, tuple) else (limit,)
            residual = max(d - l for d, l in zip(_delays(found), limits))
        passed = found["settled"] and (residual is None or residual <= 0.0)
        return Probe(bool(passed), residual)

    def timeline(self, offset):
        """Stimulus of one probe, a function of the point and the offset alone."""
        vdd, cell, arc, expect = self.vdd, self.cell, self.arc, self.expect
        related_idle, related_active = (0.0, vdd) if self.rising else (vdd, 0.0)
        related = Wave(related_idle)

        # state: an open latch or clock-gate latch follows its inputs from the start;
        # a flop clocks its state in, then its inputs move to their final levels
        if cell.kind in ("latch", "clock_gate"):
            waves = {pin: Wave(vdd * level) for pin, level in expect.final.items()}
            ready = MARGIN_NS
        elif self.history == "held":
            # the forcing levels held from the operating point, no clock edge
            waves = {pin: Wave(vdd * level) for pin, level in expect.final.items()}
            ready = MARGIN_NS
        else:
            waves = {pin: Wave(vdd * level) for pin, level in expect.pulse.items()}
            t = related.ramp(MARGIN_NS, self.fast, related_active) + self.fast / 2 + self.settle
            last = related.ramp(t, self.fast, related_idle) + self.fast / 2
            moved = [pin for pin in expect.final if expect.final[pin] != expect.pulse[pin]]
            for pin in moved:
                end = waves[pin].ramp(last + MARGIN_NS, self.fast, vdd * expect.final[pin])
            if moved:
                last = end + self.fast / 2
            ready = last + self.limits.settle_ns
        waves[arc.related_pin] = related
        data = waves[arc.pin]

        # capture window starts at ready
        if self.is_setup:
            edge_mid = ready + max(self.r_related / 2, offset + self.r_data / 2)
            data_mid = edge_mid - offset
        else:
            edge_mid = ready + max(self.r_related / 2, self.r_data / 2 - offset)
            data_mid = edge_mid + offset
        events = sorted([(edge_mid - self.r_related / 2, "related"),
                         (data_mid - self.r_data / 2, "data")])
        for start, which in events:
            if which == "related":
                related.ramp(start, self.r_related, related_active)
            else:
                data.ramp(start, self.r_data, vdd * self.new)
        ends = [edge_mid + self.r_related / 2, data_mid + self.r_data / 2]

        # a clock gate's clock returns once the output has settled high and the
        # constrained edge has ended; a return that met GATE's edge at the reference
        # distance moved GCLK's fall by 0.55 ps between t0 and its confirmation
        fall = None
        if cell.kind == "clock_gate":
            fall = related.ramp(max(ends) + self.settle, self.r_related, related_idle)
            ends.append(fall + self.r_related / 2)
        stop = stop_time(waves, max(ends) + self.settle, self.bench.max_step * 1e9)
        origin = data_mid if cell.kind == "latch" else edge_mid
        return Timeline(waves, stop, origin, events[0][0], fall)

    def measure(self, offset):
        """Output delay and settling at one offset, before any limit is applied."""
        plan = self.timeline(offset)
        vdd, stop, origin, watch, fall = self.vdd, plan.stop, plan.origin, plan.watch, plan.fall
        out = self.cell.outputs[0]
        node = f"v({out.lower()})"
        stand = self.limits.stand_fraction * vdd
        expect = self.expect
        target = vdd * expect.captured
        rising = expect.captured > 0.5
        kind = self.cell.kind
        is_setup = self.is_setup

        def measure(vectors):
            time, value = vectors["time"], vectors[node]
            if expect.test == "stand":
                level = vdd * expect.before
                return {"held": stays(time, value, level - stand, level + stand, watch, stop)}
            if expect.test == "pulse":
                return pulse_measure(time, value, vdd, origin, fall, watch, stop, stand)
            t50 = crossing(time, value, vdd / 2.0, rising, after=watch, before=stop)
            if t50 is None:
                return {"delay": None, "settled": False}
            if is_setup or kind == "latch":
                settled = abs(level_at(time, value, stop) - target) <= stand
            else:
                band = (target - stand, target + stand)
                entered = crossing(time, value, band[0] if rising else band[1], rising,
                                   after=t50, before=stop)
                settled = entered is not None and stays(time, value, *band, entered, stop)
            return {"delay": t50 - origin, "settled": bool(settled)}

        label = (f"constraint {self.arc.timing_type} test={expect.test} before={expect.before} "
                 f"captured={expect.captured} origin={origin:.6f} watch={watch:.6f} "
                 f"stop={stop:.6f} stand={stand:.6f}")
        return self.bench.transient(plan.waves, {out: self.load}, stop, [node], measure, label)


def _delays(found):
    return (found["delay"],) if "fall" not in found else (found["delay"], found["fall"])


def _scaled(t0, factor):
    if t0 is None:
        return None
    return tuple(x * factor for x in t0) if isinstance(t0, tuple) else t0 * factor


def _blend(low, high, fraction):
    if isinstance(low, tuple):
        return tuple(a + (b - a) * fraction for a, b in zip(low, high))
    return low + (high - low) * fraction


def _held(time, value, level, start, stop):
    """Output at or above level over [start, stop]; with no sample between them,
    the level at stop decides."""
    time = np.asarray(time)
    if not np.any((time >= start) & (time <= stop)):
        return level_at(time, value, stop) >= level
    return stays(time, value, level, float("inf"), start, stop)


def pulse_measure(time, value, vdd, rise_origin, fall_origin, watch, stop, stand):
    """Clock-gate output pulse: rise and fall delays, and whether it held and returned.

    Enabled, GCLK must rise, stay above 90 % of the swing from its 90 % crossing
    until the clock's return edge (a pulse cut short fails), and fall back."""
    high = 0.9 * vdd
    t_rise = crossing(time, value, vdd / 2.0, True, after=watch, before=stop)
    if t_rise is None:
        return {"delay": None, "fall": None, "settled": False}
    t_high = crossing(time, value, high, True, after=t_rise, before=fall_origin)
    held = t_high is not None and _held(time, value, high, t_high, fall_origin)
    t_fall = crossing(time, value, vdd / 2.0, False, after=t_rise, before=stop)
    returned = t_fall is not None and level_at(time, value, stop) <= stand
    return {"delay": t_rise - rise_origin,
            "fall": None if t_fall is None else t_fall - fall_origin,
            "settled": bool(held and returned)}


def constraint_point(bench, arc, related_slew, constrained_slew, data_rises, load,
                     push_out, limits, warm=None, narrow=None, span=None, shared=None,
                     state=None):
    """One setup or hold value, in ns, with the search's record.

    span and shared share t0 along the line it is timed along (see
    ConstraintBench.reference); without span t0 is the point's own. state is
    the side state, the arc's own by default."""
    point = ConstraintBench(bench, arc, related_slew, constrained_slew, data_rises, load,
                            push_out, limits, state)
    before = point.bench.session.transients
    t0 = point.reference(span, shared)
    references = point.bench.session.transients - before
    limit = _scaled(t0, 1.0 + push_out)
    value, log = search(lambda offset: point.probe(offset, limit), point.d, limits, warm, narrow)
    log["t0"] = t0
    log["references"] = references
    return value, log
