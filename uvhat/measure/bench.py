# ----------------------------------------------------------------------------
# bench.py : transient benches of delay, transition and capacitance
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
from string import Template

from ..cells import DATA, assignments, evaluate
from . import reduce
from .reduce import SettleError
from .waveform import MeasureError, Wave, full_ramp

DECKS = Path(__file__).resolve().parent.parent / "decks"

FAST_SLEW_NS   = 0.05     # edges that set a state, not measured
MARGIN_NS      = 0.2      # gap between unrelated edges
MAX_RETRIES    = 3        # doublings of the settle time


def settle_time(cell, load):
    """Time an output needs to settle after its input edge, ns."""
    return 2.0 + cell.settle_ns_per_pf * load


def stop_time(waves, stop, max_step):
    """Stop placed a whole number of maximum steps after the last breakpoint, ns.

    ngspice steps 1, 2, 4 and 8 ps after a breakpoint and then max_step. Where
    the stop lies on that pattern, rounding in the summed steps leaves the
    final step a few hundred ulps short of tstop, a step of about 2e-22 s that
    fails with 'Timestep too small'. A whole number of max steps ends on a
    clipped 5 ps step instead."""
    last = max(t for wave in waves.values() for t, _ in wave.points)
    if stop <= last:
        return stop
    return last + math.ceil((stop - last) / max_step - 1e-9) * max_step


PATTERN    = 1.5      # quiet steps after a breakpoint before max_step, in max steps
GUARD_NS   = 5e-5     # breakpoints this close to the step pattern are moved off it


def printed(t):
    """Time in ns as the deck writes it (seconds to seven digits)."""
    return float(f"{t * 1e-9:.6e}") * 1e9


def spaced(waves, max_step):
    """Waves with a redundant point wherever a breakpoint lies on the step pattern
    that ngspice takes after the breakpoint before it, in ns.

    ngspice steps a tenth of max_step after a breakpoint and doubles it up to
    max_step (1, 2, 4 and 8 ps at a 10 ps step, 1.5 max steps in all). A
    breakpoint after a long quiet gap that lands on that pattern plus whole max steps
    is reached a few ulps early, and the remaining step of about 1e-23 s fails
    with 'Timestep too small' (as the stop did, see stop_time). A point on the
    straight line half a max step after the earlier breakpoint starts the pattern
    again off the later one and leaves every waveform unchanged."""
    times = sorted({0.0} | {printed(t) for wave in waves.values() for t, _ in wave.points})
    found = {pin: Wave(wave.points[0][1]) for pin, wave in waves.items()}
    for pin, wave in waves.items():
        found[pin].points = list(wave.points)
    first = sorted(found)[0]
    for a, b in zip(times, times[1:]):
        steps = (b - a) / max_step - PATTERN
        if steps < 1.0 or abs(steps - round(steps)) * max_step > GUARD_NS:
            continue
        at = a + max_step / 2
        points = found[first].points
        level = float(np.interp(at, [t for t, _ in points], [v for _, v in points]))
        found[first].points = sorted(points + [(at, level)])
    return found


def template(name):
    lines = (DECKS / name).read_text().splitlines()
    return Template("\n".join(l for l in lines if l.strip() and not l.startswith("*")))


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

class Bench:
    """Runs transients of one cell at one corner in a loaded session."""

    def __init__(self, session, cell, vdd, temp, thresholds, max_step_ps):
        self.session    = session
        self.cell       = cell
        self.vdd        = vdd
        self.temp       = temp
        self.thresholds = thresholds
        self.max_step   = max_step_ps * 1e-12
        self.controls   = template("transient.sp")
        inputs = [thresholds[f"input_threshold_pct_{s}"] for s in ("rise", "fall")]
        if inputs != [50.0, 50.0]:
            raise MeasureError(f"benches place edges at 50 % input thresholds, header gives {inputs}")

    # transient run
    def transient(self, waves, loads, stop, nodes, measure, label):
        missing = set(self.cell.inputs) - set(waves)
        if missing:
            raise MeasureError(f"no waveform for input {sorted(missing)}")
        stop = stop_time(waves, stop, self.max_step * 1e9)
        waves = spaced(waves, self.max_step * 1e9)
        alters = []
        for pin in self.cell.inputs:
            points = " ".join(f"{t * 1e-9:.6e} {v:.6f}" for t, v in waves[pin].points)
            alters.append(f"alter @v_{pin.lower()}[pwl] = [ {points} ]")
        for pin in self.cell.outputs:
            alters.append(f"alter c_{pin.lower()} = {loads.get(pin, 0.0) * 1e-12:.6e}")
        text = self.controls.substitute(vdd=f"{self.vdd:.6f}", alters="\n".join(alters),
                                        step=f"{self.max_step:.3e}", stop=f"{stop * 1e-9:.6e}",
                                        max_step=f"{self.max_step:.3e}")

        values, _ = self.session.run(text.splitlines(), nodes, self.temp, reduce.in_ns(measure),
                                     label)
        return values

    def settle(self, load):
        return settle_time(self.cell, load)

    def retry(self, attempt):
        """Run attempt(settle_scale) and double the settle time while it says so."""
        scale = 1.0
        for _ in range(MAX_RETRIES + 1):
            try:
                return attempt(scale)
            except SettleError:
                scale *= 2.0
        raise MeasureError(f"output did not settle after {MAX_RETRIES} doublings of its window")


# ----------------------------------------------------------------------------
# Delay and transition
# ----------------------------------------------------------------------------

def delay_point(bench, arc, slew, load):
    """Both output edges of one delay arc at one grid point, in ns."""
    return bench.retry(lambda scale: _delay_point(bench, arc, slew, load, scale))


def _delay_point(bench, arc, slew, load, scale):
    cell, vdd = bench.cell, bench.vdd
    settle = bench.settle(load) * scale
    ramp = full_ramp(slew)
    fast = full_ramp(FAST_SLEW_NS)
    out = arc.pin
    waves = {pin: Wave(vdd * level) for pin, level in arc.side.items() if level != DATA}
    data_pin = next((pin for pin, level in arc.side.items() if level == DATA), cell.data_pin)
    marks = []

    if arc.timing_type == "combinational":
        related = Wave(0.0)
        waves[arc.related_pin] = related
        t = MARGIN_NS
        for rising in (True, False):
            mid = related.ramp(t, ramp, vdd if rising else 0.0)
            marks.append((mid, rising == (arc.timing_sense == "positive_unate"), mid + ramp / 2 + settle))
            t = mid + ramp / 2 + settle
        stop = t

    elif arc.timing_type in ("rising_edge", "falling_edge"):
        active_high = arc.timing_type == "rising_edge"
        clock = Wave(0.0 if active_high else vdd)
        data = Wave(0.0)
        waves[arc.related_pin] = clock
        waves[data_pin] = data
        idle, active = (0.0, vdd) if active_high else (vdd, 0.0)

        # latch starts open; flop takes one capture edge
        if cell.kind == "latch":
            clock.points = [(0.0, active)]
            t = clock.ramp(MARGIN_NS, fast, idle) + fast / 2 + settle
        else:
            t = clock.ramp(MARGIN_NS, fast, active) + fast / 2 + settle
            t = clock.ramp(t, fast, idle) + fast / 2 + MARGIN_NS
        for rising in (True, False):
            data.ramp(t, fast, vdd if rising else 0.0)
            t += fast + 2.0
            mid = clock.ramp(t, ramp, active)
            marks.append((mid, rising, mid + ramp / 2 + settle))
            t = mid + ramp / 2 + settle
            clock.ramp(t, fast, idle)
            t += fast + MARGIN_NS
        stop = t
    elif arc.timing_type in ("clear", "preset"):
        waves, marks, stop = _clear_stimulus(cell, arc, vdd, ramp, fast, settle)
    else:
        raise MeasureError(f"no delay bench for timing_type {arc.timing_type}")

    node = f"v({out.lower()})"
    marks = [(mid, bool(rising), end) for mid, rising, end in marks]
    measure, label = reduce.plan("delay_edges", node=node, vdd=vdd, ramp=ramp, marks=marks,
                                 thresholds=dict(bench.thresholds))
    return bench.transient(waves, {out: load}, stop, [node], measure, f"{arc.key} {label}")


def _clear_stimulus(cell, arc, vdd, ramp, fast, settle):
    """Clear or preset edge: the opposite value is clocked in, the side levels are
    set, and the pin is asserted with the measured ramp."""
    forced = 0 if arc.timing_type == "clear" else 1
    if arc.timing_type not in cell.group or cell.kind != "ff":
        raise MeasureError(f"{cell.name} has no {arc.timing_type} for arc {arc.key}")
    asserted = [level for level in (0, 1)
                if evaluate(cell.group[arc.timing_type], {arc.related_pin: level})]
    if len(asserted) != 1:
        raise MeasureError(f"{cell.name}: {arc.timing_type} does not depend on {arc.related_pin} alone")
    asserted = asserted[0]
    clock_pin = cell.group["clocked_on"]
    side = {pin: level for pin, level in arc.side.items() if pin in cell.inputs}
    others = [pin for pin in cell.inputs if pin not in (clock_pin, arc.related_pin)]
    stored = cell.state_names[:1]

    # load levels: fewest changes from the side levels that clock in the other value
    found = []
    for levels in assignments(others):
        levels = {**levels, arc.related_pin: 1 - asserted}
        values = {cell.next_state({**levels, **dict.fromkeys(stored, q)}) for q in (0, 1)}
        if values == {1 - forced}:
            found.append((sum(levels[p] != side.get(p, levels[p]) for p in others), levels))
    if not found:
        raise MeasureError(f"no input levels load {1 - forced} into {cell.name}")
    load = min(found, key=lambda item: item[0])[1]

    waves = {pin: Wave(vdd * level) for pin, level in load.items()}
    clock = Wave(0.0)
    waves[clock_pin] = clock
    t = clock.ramp(MARGIN_NS, fast, vdd) + fast / 2 + settle
    if not side.get(clock_pin, 0):
        t = clock.ramp(t, fast, 0.0) + fast / 2
    moved = [pin for pin in others if side.get(pin, load[pin]) != load[pin]]
    for pin in moved:
        waves[pin].ramp(t + MARGIN_NS, fast, vdd * side[pin])
    if moved:
        t += MARGIN_NS + fast
    t += MARGIN_NS + 2.0
    mid = waves[arc.related_pin].ramp(t, ramp, vdd * asserted)
    end = mid + ramp / 2 + settle
    return waves, [(mid, forced == 1, end)], end


# ----------------------------------------------------------------------------
# Input capacitance
# ----------------------------------------------------------------------------

def capacitance_point(bench, pin, states, slew):
    """Rise and fall capacitance of one input, in pF, largest over the states."""
    best = {"rise_capacitance": None, "fall_capacitance": None}
    ramp = full_ramp(slew)
    vdd = bench.vdd
    for state in states:
        waves = {name: Wave(vdd * level) for name, level in state.items()}
        wave = Wave(0.0)
        waves[pin] = wave
        rise_mid = wave.ramp(1.0, ramp, vdd)
        fall_start = rise_mid + ramp / 2 + 2.0
        fall_mid = wave.ramp(fall_start, ramp, 0.0)
        stop = fall_mid + ramp / 2 + 1.0
        node = f"i(v_{pin.lower()})"
        windows = {"rise_capacitance": (rise_mid - ramp / 2, rise_mid + ramp / 2),
                   "fall_capacitance": (fall_mid - ramp / 2, fall_mid + ramp / 2)}
        measure, label = reduce.plan("input_charge", node=node, vdd=vdd, windows=windows)
        values = bench.transient(waves, {}, stop, [node], measure, f"{pin} {label}")
        for name, value in values.items():
            if best[name] is None or value > best[name]:
                best[name] = value
    return best
