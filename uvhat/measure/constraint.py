# ----------------------------------------------------------------------------
# constraint.py : setup and hold by a bracketed push-out search
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from ..cells import HISTORY, LATCH_HISTORIES, assignments, evaluate
from . import reduce
from .bench import FAST_SLEW_NS, MARGIN_NS, stop_time
from .search import Probe, SearchError, search
from .waveform import Wave, full_ramp


EARLY_TYPES  = ("setup", "recovery")     # the constrained edge comes before the related one
FORCED_TYPES = ("recovery", "removal")   # the constrained pin forces the output until its edge
OWN          = "own"                     # t0 measured at the point's own slews
CLOSED_NS    = 5.0                       # closed phase of a latch's history
WRITE_NS     = 0.3                       # clock gate: opening edge to the written data edge


# ----------------------------------------------------------------------------
# Reference axis
# ----------------------------------------------------------------------------

def shared_axis(cell_kind, timing_type):
    """Axis t0 is timed along: 1 (related) for a flop, 2 (constrained) for a latch setup."""
    if cell_kind != "latch":
        return 1
    return 2 if timing_type.startswith("setup") else None


def distance(related_slew, constrained_slew, limits):
    """Reference distance d: both full ramps finished before the other starts."""
    return limits.settle_ns + full_ramp(related_slew) + full_ramp(constrained_slew)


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
        self.latched          = self.cell.kind in ("latch", "clock_gate")
        self.history          = self.state.pop(HISTORY, None)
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
        if self.latched:
            if self.history not in LATCH_HISTORIES:
                raise SearchError(f"{arc.key}: a {self.cell.kind} table is taken in the "
                                  f"histories {', '.join(LATCH_HISTORIES)}, not {self.history!r}")
        elif self.history is None:
            self.history = "clocked"
        elif self.history == "held" and not arc.timing_type.startswith(FORCED_TYPES):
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

    def reference(self):
        """t0 in ns at the point's own slews, confirmed by a second reference 2 ns
        farther; a (rise, fall) pair for a clock gate."""
        if not self.has_reference:
            return None
        far = self.d + self.limits.confirm_ns
        first, second = self.measure(self.d), self.measure(far)
        if not first["settled"] or not second["settled"]:
            raise SearchError("reference run did not take the new value")
        delays = [_delays(first), _delays(second)]
        self.confirmation = max(abs(one - two) for one, two in zip(*delays))
        for one, two in zip(*delays):
            if abs(one - two) > self.limits.confirm_ps * 1e-3 + 1e-12:
                raise SearchError(f"reference {one:.5f} ns and confirmation {two:.5f} ns "
                                  f"differ by more than {self.limits.confirm_ps} ps")
        return delays[0][0] if len(delays[0]) == 1 else tuple(delays[0])

    # one offset
    def probe(self, offset, limit):
        found = self.measure(offset)
        if "held" in found:
            # the distance of a standing output past its band steers the search
            # until the output switches, beyond which it says nothing
            excursion = found["excursion"]
            stand = self.limits.stand_fraction * self.vdd
            residual = excursion - stand if excursion < self.vdd / 2.0 else None
            return Probe(found["held"], residual)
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

        # state: a latch's history, or a flop's state clocked in before its inputs
        # move to their final levels
        if self.latched:
            waves, ready = self.latch_history(related)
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

    def latch_history(self, related):
        """Waves and window start of a latch or clock gate, whose related pin is idle
        while the latch is open: held from the operating point, a closed phase, or the
        other value held and the old one written through the opened latch."""
        vdd, expect, pin = self.vdd, self.expect, self.arc.pin
        waves = {name: Wave(vdd * level) for name, level in expect.final.items()}
        if self.history == "held":
            return waves, MARGIN_NS
        levels = {}
        if self.history == "written":
            waves[pin] = Wave(vdd * self.new)
            levels = {pin: self.old}
        written = write_through(related, waves, levels, MARGIN_NS, self.cell.kind == "latch",
                                self.fast, vdd, self.limits.settle_ns)
        return waves, written + self.limits.settle_ns

    def measure(self, offset):
        """Output delay and settling at one offset, before any limit is applied."""
        plan = self.timeline(offset)
        out = self.cell.outputs[0]
        node = f"v({out.lower()})"
        expect = self.expect
        settle = "level" if self.is_setup or self.cell.kind == "latch" else "band"
        measure, label = reduce.plan(
            "constraint_output", node=node, vdd=self.vdd, test=expect.test,
            before=expect.before, captured=expect.captured, origin=plan.origin,
            watch=plan.watch, stop=plan.stop, stand=self.limits.stand_fraction * self.vdd,
            settle=settle, fall=plan.fall)
        label = f"{self.arc.timing_type} {label}"
        return self.bench.transient(plan.waves, {out: self.load}, plan.stop, [node], measure,
                                    label)


def write_through(clock, waves, levels, start, latch, fast, vdd, settle_ns):
    """Closes a latch or clock gate at start, holds it closed CLOSED_NS and opens it
    again, writing levels (of vdd) through it: a latch's data moves settle_ns into
    the closed phase and the opening edge writes it, a clock gate's enable moves
    WRITE_NS after the clock opens the enable latch. Returns the end of the write."""
    opened = clock.level
    closed = clock.ramp(start, fast, vdd - opened) + fast / 2
    if latch:
        for pin, level in levels.items():
            waves[pin].ramp(closed + settle_ns, fast, vdd * level)
    written = clock.ramp(closed + CLOSED_NS, fast, opened) + fast / 2
    if not latch:
        for pin, level in levels.items():
            written = waves[pin].ramp(written + WRITE_NS, fast, vdd * level) + fast / 2
    return written


def _delays(found):
    return (found["delay"],) if "fall" not in found else (found["delay"], found["fall"])


def scaled(t0, factor):
    if t0 is None:
        return None
    return tuple(x * factor for x in t0) if isinstance(t0, tuple) else t0 * factor


def constraint_point(bench, arc, related_slew, constrained_slew, data_rises, load,
                     push_out, limits, state=None, t0=OWN, predicted=None, narrow=None,
                     slope=None):
    """One setup or hold value, in ns, with the search's record.

    t0 is the reference delay the point uses, its own by default; state is the
    side state, the arc's own by default."""
    point = ConstraintBench(bench, arc, related_slew, constrained_slew, data_rises, load,
                            push_out, limits, state)
    before = point.bench.session.transients
    if t0 == OWN:
        t0 = point.reference()
    references = point.bench.session.transients - before
    limit = scaled(t0, 1.0 + push_out)
    value, log = search(lambda offset: point.probe(offset, limit), point.d, limits,
                        predicted, narrow, slope)
    log["t0"] = t0
    log["references"] = references
    return value, log
