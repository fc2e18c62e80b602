# ----------------------------------------------------------------------------
# pulse.py : minimum pulse width by an upward push-out search
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from ..cells import HISTORY, LATCH_HISTORIES, assignments, evaluate
from . import reduce
from .bench import FAST_SLEW_NS, MARGIN_NS, stop_time
from .constraint import CLOSED_NS, scaled, write_through
from .search import Prediction, Probe, SearchError, search
from .waveform import Wave, full_ramp

REFERENCE_NS = 2.0     # the reference pulse is r plus this


# ----------------------------------------------------------------------------
# Expected behaviour
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class PulseExpect:
    test:    str      # delay, or stand (a disabled clock gate)
    active:  int      # level of the pin inside the pulse
    origin:  str      # leading or trailing: the edge at which the output moves
    before:  int      # output before the pulse
    after:   int      # output the pulse must leave
    load:    dict     # levels of the other inputs while the state is loaded
    final:   dict     # levels of the other inputs from the load until the end


def _fewest(cell, pins, final, wanted):
    """Levels of pins, fewest changes from final first, for which wanted(levels) holds."""
    found = [levels for levels in assignments(pins) if wanted(levels)]
    if not found:
        return None
    return min(found, key=lambda levels: sum(levels[p] != final[p] for p in pins))


def pulse_expectation(cell, arc, high, state):
    """What a pulse on arc.pin must do: high is True for a high pulse."""
    pin = arc.pin
    active = 1 if high else 0
    names = cell.state_names[:1]
    final = {k: v for k, v in state.items() if k in cell.inputs and k != pin}
    others = [p for p in cell.inputs if p != pin]
    missing = [p for p in others if p not in final]
    if missing:
        raise SearchError(f"{arc.key} side state {state} lacks {missing}")

    def stored_after(levels):
        values = {cell.next_state({**levels, **dict.fromkeys(names, q)}) for q in (0, 1)}
        return values.pop() if len(values) == 1 else None

    if cell.kind == "ff" and pin == cell.group["clocked_on"]:
        # the clock's active edge is rising: a high pulse moves Q at its leading
        # edge, a low pulse at its trailing edge
        after = stored_after(final)
        if after is None:
            raise SearchError(f"{arc.key} with {state} depends on the stored value")
        load = _fewest(cell, others, final, lambda levels: stored_after(levels) == 1 - after)
        if load is None:
            raise SearchError(f"no input levels load {1 - after} into {cell.name}")
        return PulseExpect("delay", active, "leading" if high else "trailing", 1 - after,
                           after, load, final)

    for kind in ("clear", "preset"):
        if cell.kind == "ff" and kind in cell.group and pin in cell.group[kind]:
            forced = 0 if kind == "clear" else 1
            if evaluate(cell.group[kind], {pin: active}) != 1:
                raise SearchError(f"{arc.key}: a {'high' if high else 'low'} pulse does not "
                                  f"assert {kind}")
            clock = cell.group["clocked_on"]
            data = [p for p in others if p != clock]
            load = _fewest(cell, data, final,
                           lambda levels: stored_after({**levels, pin: 1 - active}) == 1 - forced)
            if load is None:
                raise SearchError(f"no input levels load {1 - forced} into {cell.name}")
            return PulseExpect("delay", active, "leading", 1 - forced, forced,
                               {**load, clock: final[clock]}, final)

    if cell.kind == "latch" and pin == cell.group["enable"]:
        if not high:
            raise SearchError(f"{arc.key}: the latch opens on a high pulse")
        data = cell.group["data_in"]
        after = final[data]
        return PulseExpect("delay", active, "leading", 1 - after, after,
                           {**final, data: 1 - after}, final)

    if cell.kind == "clock_gate" and cell.pins[pin].get("clock_gate") == "clock":
        if high:
            raise SearchError(f"{arc.key}: the enable latch opens on a low pulse")
        enabled = evaluate(cell.group["enable"], final)
        load = _fewest(cell, others, final,
                       lambda levels: evaluate(cell.group["enable"], levels) != enabled)
        return PulseExpect("delay" if enabled else "stand", active, "trailing", 1 - enabled,
                           enabled, load, final)

    raise SearchError(f"no pulse bench for {arc.key} of a {cell.kind}")


# ----------------------------------------------------------------------------
# Pulse bench
# ----------------------------------------------------------------------------

@dataclass
class PulseTimeline:
    waves:  dict
    stop:   float
    origin: float     # 50 % of the edge the delay is timed from
    watch:  float     # start of the pulse's first edge


class PulseBench:
    """One point of a pulse-width table; one width gives one deck."""

    def __init__(self, bench, arc, slew, high, load, push_out, limits, state):
        self.bench    = bench
        self.cell     = bench.cell
        self.vdd      = bench.vdd
        self.arc      = arc
        self.slew     = slew
        self.high     = high
        self.r        = full_ramp(slew)
        self.fast     = full_ramp(FAST_SLEW_NS)
        self.load     = load
        self.push_out = push_out
        self.limits   = limits
        self.state    = dict(state)
        self.history  = self.state.pop(HISTORY, None)
        self.settle   = bench.settle(load)
        self.expect   = pulse_expectation(self.cell, arc, high, self.state)
        latched = self.cell.kind in ("latch", "clock_gate")
        if latched and self.history not in LATCH_HISTORIES:
            raise SearchError(f"{arc.key}: a {self.cell.kind}'s pulse width is taken in the "
                              f"histories {', '.join(LATCH_HISTORIES)}, not {self.history!r}")
        if not latched and self.history is not None:
            raise SearchError(f"{arc.key}: a flop's pulse width takes no history, "
                              f"not {self.history!r}")

    @property
    def narrowest(self):
        """Narrowest pulse that reaches both rails, 50 % to 50 %."""
        return self.r

    def timeline(self, width):
        """Stimulus of one pulse, a function of the point and the width alone."""
        if width < self.r - 1e-9:
            raise SearchError(f"a pulse of {width:.5f} ns does not reach both rails "
                              f"with {self.r:.5f} ns ramps")
        vdd, cell, expect, pin = self.vdd, self.cell, self.expect, self.arc.pin
        idle = vdd * (1 - expect.active)
        waves = {p: Wave(vdd * level) for p, level in expect.load.items()}
        pulsed = Wave(idle)
        waves[pin] = pulsed

        # load the state before the pulse
        if cell.kind == "ff" and pin == cell.group["clocked_on"]:
            # clock edge with the load levels; a low pulse keeps the clock high
            pulsed.points = [(0.0, 0.0)]
            t = pulsed.ramp(MARGIN_NS, self.fast, vdd) + self.fast / 2 + self.settle
            if expect.active == 1:
                t = pulsed.ramp(t, self.fast, 0.0) + self.fast / 2
        elif cell.kind == "ff":
            clock = cell.group["clocked_on"]
            level = expect.final[clock]
            waves[clock] = Wave(0.0)
            t = waves[clock].ramp(MARGIN_NS, self.fast, vdd) + self.fast / 2 + self.settle
            if not level:
                t = waves[clock].ramp(t, self.fast, 0.0) + self.fast / 2
        else:
            # a latch or clock gate: open with the load levels, then closed with them
            pulsed.points = [(0.0, vdd * expect.active)]
            close = self.load_old(waves, pulsed)
            t = pulsed.ramp(close, self.fast, idle) + self.fast / 2 + self.settle
        moved = [p for p in expect.final if expect.final[p] != expect.load.get(p)]
        for p in moved:
            end = waves[p].ramp(t + MARGIN_NS, self.fast, vdd * expect.final[p])
        if moved:
            t = end + self.fast / 2
        start = t + self.limits.settle_ns
        if self.history == "closed":
            start += CLOSED_NS

        # the pulse, 50 % to 50 %
        lead = pulsed.ramp(start, self.r, vdd * expect.active)
        trail = pulsed.ramp(lead + width - self.r / 2, self.r, idle)
        stop = stop_time(waves, trail + self.r / 2 + self.settle, self.bench.max_step * 1e9)
        origin = lead if expect.origin == "leading" else trail
        return PulseTimeline(waves, stop, origin, start)

    def load_old(self, waves, pulsed):
        """Start of the edge that closes a latch or clock gate on the value the pulse
        must replace, its pin open from the operating point.

        held and closed: the load levels from the operating point. written: the
        final levels, which store the other value, from the operating point, and
        the load levels written through the latch as write_through writes them."""
        first = MARGIN_NS if self.cell.kind == "latch" else MARGIN_NS + self.settle
        if self.history != "written":
            return first
        expect = self.expect
        for p, level in expect.final.items():
            waves[p] = Wave(self.vdd * level)
        moved = {p: level for p, level in expect.load.items() if level != expect.final.get(p)}
        written = write_through(pulsed, waves, moved, first, self.cell.kind == "latch",
                                self.fast, self.vdd, self.limits.settle_ns)
        return written + self.settle

    def measure(self, width):
        """Output delay from the edge it moves at, and whether it settled."""
        plan = self.timeline(width)
        out = self.cell.outputs[0]
        node = f"v({out.lower()})"
        measure, label = reduce.plan(
            "pulse_output", node=node, vdd=self.vdd, test=self.expect.test,
            after=self.expect.after, origin=plan.origin, watch=plan.watch, stop=plan.stop,
            stand=self.limits.stand_fraction * self.vdd)
        label = f"{self.arc.key} high={self.high} {label}"
        return self.bench.transient(plan.waves, {out: self.load}, plan.stop, [node], measure,
                                    label)

    def probe(self, width, limit):
        if width < self.r - 1e-9:
            return Probe(False)
        return self.judge(self.measure(width), limit)

    def judge(self, found, limit):
        """Pass or fail of one measured width against the delay limit."""
        if "held" in found:
            return Probe(found["held"])
        if found["delay"] is None:
            return Probe(False)
        residual = None if limit is None else found["delay"] - limit
        passed = found["settled"] and (residual is None or residual <= 0.0)
        return Probe(bool(passed), residual)

    def reference(self):
        """t0 with a pulse of r + 2 ns, confirmed with one 2 ns wider."""
        if self.expect.test == "stand":
            return None
        first = self.r + REFERENCE_NS
        found = [self.measure(first), self.measure(first + self.limits.confirm_ns)]
        self.reference_run = found[0]
        if not all(f["settled"] and f["delay"] is not None for f in found):
            raise SearchError("reference pulse did not move the output")
        one, two = found[0]["delay"], found[1]["delay"]
        if abs(one - two) > self.limits.confirm_ps * 1e-3:
            raise SearchError(f"reference {one:.5f} ns and confirmation {two:.5f} ns "
                              f"differ by more than {self.limits.confirm_ps} ps")
        return one


def pulse_point(bench, arc, slew, high, load, push_out, limits, state, predicted=None,
                narrow=None):
    """Minimum pulse width in ns at one slew and side state, with the search's record.

    The narrowest pulse r is tried first and is the value when the cell works
    there. Otherwise widths are searched as offsets about r + 1 ns, so that the
    cold bracket runs from r to the reference pulse r + 2 ns."""
    point = PulseBench(bench, arc, slew, high, load, push_out, limits, state)
    before = bench.session.transients
    t0 = point.reference()
    references = bench.session.transients - before
    limit = scaled(t0, 1.0 + push_out)
    log = {"probes": 1, "bracket": "narrowest", "steps": 0, "false_position": 0,
           "capped": False, "t0": t0, "references": references}
    narrowest = point.probe(point.r, limit)
    if narrowest.passed:
        return point.r, log
    centre = point.r + REFERENCE_NS / 2

    # the cold bracket's ends are the narrowest and the reference pulse, already run
    def probe(offset):
        if offset == -REFERENCE_NS / 2:
            return narrowest
        if offset == REFERENCE_NS / 2 and t0 is not None:
            return point.judge(point.reference_run, limit)
        return point.probe(centre + offset, limit)

    shifted = None if predicted is None else \
        Prediction(predicted.kind, predicted.value - centre, predicted.half)
    shifted_narrow = None if narrow is None else narrow - centre
    value, found = search(probe, REFERENCE_NS / 2, limits, shifted, shifted_narrow)
    found["t0"], found["references"] = t0, references
    return centre + value, found
