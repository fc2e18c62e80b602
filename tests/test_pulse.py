# ----------------------------------------------------------------------------
# test_pulse.py : pulse-width, clear and recovery benches on fakes
# ----------------------------------------------------------------------------

import dataclasses
import json
from types import SimpleNamespace

import numpy as np
import pytest

from uvhat import cells, char, report
from uvhat.cells import HISTORY, LATCH_HISTORIES
from uvhat.measure import constraint as constraint_module
from uvhat.measure import pulse as pulse_module
from uvhat.measure.bench import FAST_SLEW_NS, delay_point, settle_time
from uvhat.measure.search import Limits, SearchError
from uvhat.measure.pulse import PulseBench, pulse_expectation, pulse_point
from uvhat.measure.waveform import MeasureError, full_ramp

from test_cell_kinds import P
from test_waveform import THRESHOLDS

LIMITS    = Limits()
STEP      = LIMITS.resolution_ps * 1e-3
VDD       = 1.8
LOAD      = 0.0005
SAMPLE_NS = 0.001     # output vector step
OUTPUT_NS = 0.1       # output ramp, rail to rail
KIT_SLEWS = [0.01, 0.5, 1.5]


# ----------------------------------------------------------------------------
# Fake bench
# ----------------------------------------------------------------------------

def crossings(points, vdd=VDD):
    """50 % crossings of a piecewise-linear wave, in order."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - vdd / 2) * (v1 - vdd / 2) < 0:
            found.append(t0 + (vdd / 2 - v0) * (t1 - t0) / (v1 - v0))
    return found


def output(time, start, moves, vdd=VDD):
    """Output from level start; each move is a straight ramp about its 50 % time."""
    points = [(0.0, vdd * start)]
    for t50, level in moves:
        points += [(t50 - OUTPUT_NS / 2, points[-1][1]), (t50 + OUTPUT_NS / 2, vdd * level)]
    return np.interp(time, [t for t, _ in points], [v for _, v in points])


class FakeBench:
    """Bench whose output follows respond(waves) instead of a simulation."""

    def __init__(self, name, respond):
        self.cell       = cells.load(P + name)
        self.vdd        = VDD
        self.max_step   = 10e-12
        self.thresholds = THRESHOLDS
        self.session    = SimpleNamespace(transients=0)
        self.respond    = respond
        self.runs       = []

    def settle(self, load):
        return settle_time(self.cell, load)

    def retry(self, attempt):
        return attempt(1.0)

    def transient(self, waves, loads, stop, nodes, measure, label):
        missing = set(self.cell.inputs) - set(waves)
        if missing:
            raise MeasureError(f"no waveform for input {sorted(missing)}")
        self.session.transients += 1
        self.runs.append({"waves": {pin: list(wave.points) for pin, wave in waves.items()},
                          "stop": stop, "label": label})
        time = np.arange(0.0, stop + SAMPLE_NS / 2, SAMPLE_NS)
        start, moves = self.respond({pin: wave.points for pin, wave in waves.items()})
        return measure({"time": time, nodes[0]: output(time, start, moves)})


def moves_after(pin, before, delay_of, origin="leading"):
    """Output leaving 'before' at the pulse's origin edge plus delay_of(width);
    a delay of None leaves it where it was."""
    def respond(waves):
        lead, trail = crossings(waves[pin])[-2:]
        delay = delay_of(trail - lead)
        edge = lead if origin == "leading" else trail
        return before, [] if delay is None else [(edge + delay, 1 - before)]
    return respond


def from_width(narrowest, delay=0.3):
    """Fixed delay for a pulse at least 'narrowest' wide, no move below it."""
    return lambda width: delay if width >= narrowest else None


# ----------------------------------------------------------------------------
# Expected behaviour of each pulse
# ----------------------------------------------------------------------------

FLOP_CASES = [
    # cell, side state, high, origin, output before, after
    ("dfrtp_4",  {"D": 0, "RESET_B": 1},            True,  "leading",  1, 0),
    ("dfrtp_4",  {"D": 1, "RESET_B": 1},            False, "trailing", 0, 1),
    ("edfxtp_1", {"DE": 1, "D": 1},                 True,  "leading",  0, 1),
    ("edfxtp_1", {"DE": 1, "D": 0},                 False, "trailing", 1, 0),
    ("sdfxtp_1", {"SCE": 1, "D": 0, "SCD": 1},      True,  "leading",  0, 1),
    ("sdfxtp_1", {"SCE": 0, "SCD": 0, "D": 0},      False, "trailing", 1, 0),
]


@pytest.mark.parametrize("name, state, high, origin, before, after", FLOP_CASES)
def test_flop_clock_pulse_moves_at_its_rising_edge(name, state, high, origin, before, after):
    cell = cells.load(P + name)
    found = pulse_expectation(cell, cell.arc("CLK:CLK:min_pulse_width"), high, state)
    assert (found.test, found.active, found.origin) == ("delay", int(high), origin)
    assert (found.before, found.after) == (before, after)
    assert found.final == state
    assert {cell.next_state({**found.load, "IQ": q}) for q in (0, 1)} == {before}


def test_enable_flop_clock_pulse_with_the_enable_off_is_refused():
    cell = cells.load(P + "edfxtp_1")
    with pytest.raises(SearchError, match="depends on the stored value"):
        pulse_expectation(cell, cell.arc("CLK:CLK:min_pulse_width"), True, {"DE": 0, "D": 1})


@pytest.mark.parametrize("clock", [0, 1])
@pytest.mark.parametrize("data", [0, 1])
def test_reset_low_pulse_clears_at_its_leading_edge(clock, data):
    cell = cells.load(P + "dfrtp_4")
    state = {"CLK": clock, "D": data}
    found = pulse_expectation(cell, cell.arc("RESET_B:RESET_B:min_pulse_width"), False, state)
    assert (found.test, found.active, found.origin) == ("delay", 0, "leading")
    assert (found.before, found.after) == (1, 0)
    # a 1 is clocked in with reset released, and the clock keeps its side level
    assert found.load == {"D": 1, "CLK": clock} and found.final == state


def test_reset_high_pulse_is_refused():
    cell = cells.load(P + "dfrtp_4")
    with pytest.raises(SearchError, match="does not assert clear"):
        pulse_expectation(cell, cell.arc("RESET_B:RESET_B:min_pulse_width"), True,
                          {"CLK": 0, "D": 0})


@pytest.mark.parametrize("data", [0, 1])
def test_latch_gate_high_pulse_moves_at_its_leading_edge(data):
    cell = cells.load(P + "dlxtp_1")
    found = pulse_expectation(cell, cell.arc("GATE:GATE:min_pulse_width"), True, {"D": data})
    assert (found.test, found.active, found.origin) == ("delay", 1, "leading")
    assert (found.before, found.after) == (1 - data, data)
    assert found.load == {"D": 1 - data} and found.final == {"D": data}


def test_latch_gate_low_pulse_is_refused():
    cell = cells.load(P + "dlxtp_1")
    with pytest.raises(SearchError, match="opens on a high pulse"):
        pulse_expectation(cell, cell.arc("GATE:GATE:min_pulse_width"), False, {"D": 0})


GATE_CASES = [
    # cell, side state, test, output before, after, load levels
    ("dlclkp_1",  {"GATE": 1},           "delay", 0, 1, {"GATE": 0}),
    ("dlclkp_1",  {"GATE": 0},           "stand", 1, 0, {"GATE": 1}),
    ("sdlclkp_4", {"GATE": 1, "SCE": 0}, "delay", 0, 1, {"GATE": 0, "SCE": 0}),
    ("sdlclkp_4", {"GATE": 0, "SCE": 1}, "delay", 0, 1, {"GATE": 0, "SCE": 0}),
    ("sdlclkp_4", {"GATE": 0, "SCE": 0}, "stand", 1, 0, {"GATE": 0, "SCE": 1}),
]


@pytest.mark.parametrize("name, state, test, before, after, load", GATE_CASES)
def test_clock_gate_low_pulse_follows_the_enable(name, state, test, before, after, load):
    cell = cells.load(P + name)
    found = pulse_expectation(cell, cell.arc("CLK:CLK:min_pulse_width"), False, state)
    assert (found.test, found.active, found.origin) == (test, 0, "trailing")
    assert (found.before, found.after) == (before, after)
    assert found.load == load and found.final == state


def test_clock_gate_high_pulse_is_refused():
    cell = cells.load(P + "dlclkp_1")
    with pytest.raises(SearchError, match="opens on a low pulse"):
        pulse_expectation(cell, cell.arc("CLK:CLK:min_pulse_width"), True, {"GATE": 1})


@pytest.mark.parametrize("name, arc, state", [
    ("dfrtp_4",   "CLK:CLK:min_pulse_width",         {"D": 0}),
    ("dfrtp_4",   "RESET_B:RESET_B:min_pulse_width", {"D": 1}),
    ("dlxtp_1",   "GATE:GATE:min_pulse_width",       {}),
    ("sdlclkp_4", "CLK:CLK:min_pulse_width",         {"GATE": 1}),
])
def test_side_state_lacking_a_pin_is_refused(name, arc, state):
    cell = cells.load(P + name)
    with pytest.raises(SearchError, match="lacks"):
        pulse_expectation(cell, cell.arc(arc), arc.startswith("GATE"), state)


# ----------------------------------------------------------------------------
# Pulse timeline
# ----------------------------------------------------------------------------

POINTS = [
    # cell, arc, high, side state, edge the delay is timed from
    ("dfrtp_4",  "CLK:CLK:min_pulse_width",         True,  {"D": 0, "RESET_B": 1}, "leading"),
    ("dfrtp_4",  "CLK:CLK:min_pulse_width",         False, {"D": 0, "RESET_B": 1}, "trailing"),
    ("dfrtp_4",  "RESET_B:RESET_B:min_pulse_width", False, {"CLK": 1, "D": 0},     "leading"),
] + [
    ("dlxtp_1",  "GATE:GATE:min_pulse_width", True,  {"D": 1, HISTORY: history},    "leading")
    for history in LATCH_HISTORIES
] + [
    ("dlclkp_1", "CLK:CLK:min_pulse_width",   False, {"GATE": 1, HISTORY: history}, "trailing")
    for history in LATCH_HISTORIES
]


def point_of(name, arc, high, state, slew, respond=None, push_out=0.1):
    bench = FakeBench(name, respond)
    return PulseBench(bench, bench.cell.arc(arc), slew, high, LOAD, push_out, LIMITS, state)


def pulse_edges(plan, arc):
    """50 % times of the leading and trailing edge of the pulse."""
    return crossings(plan.waves[arc.split(":")[0]].points)[-2:]


def test_pulse_narrower_than_its_ramps_is_refused():
    point = point_of(*POINTS[0][:4], 0.5)
    with pytest.raises(SearchError, match="does not reach both rails"):
        point.timeline(point.r - 1e-6)
    assert point.timeline(point.r).stop > 0.0
    assert not point.probe(point.r - 1e-6, 1.0).passed
    assert point.bench.session.transients == 0


@pytest.mark.parametrize("name, arc, high, state, origin", POINTS)
def test_narrowest_pulse_turns_at_the_end_of_its_leading_ramp(name, arc, high, state, origin):
    point = point_of(name, arc, high, state, 0.5)
    plan = point.timeline(point.r)
    active, idle = (VDD, 0.0) if high else (0.0, VDD)
    *_, (t0, v0), (t1, v1), (t2, v2) = plan.waves[arc.split(":")[0]].points
    assert (v0, v1, v2) == (idle, active, idle)
    assert t0 == pytest.approx(plan.watch, abs=1e-12)
    assert t1 - t0 == pytest.approx(point.r, abs=1e-9)
    assert t2 - t1 == pytest.approx(point.r, abs=1e-9)


@pytest.mark.parametrize("slew", [0.01, 1.5])
@pytest.mark.parametrize("extra", [0.3, 1.7])
@pytest.mark.parametrize("name, arc, high, state, origin", POINTS)
def test_pulse_is_as_wide_as_asked_between_its_50_percent_points(name, arc, high, state,
                                                                 origin, slew, extra):
    point = point_of(name, arc, high, state, slew)
    width = full_ramp(slew) + extra
    plan = point.timeline(width)
    lead, trail = pulse_edges(plan, arc)
    assert trail - lead == pytest.approx(width, abs=1e-9)
    assert plan.origin == pytest.approx(lead if origin == "leading" else trail, abs=1e-9)
    assert plan.watch == pytest.approx(lead - point.r / 2, abs=1e-9)
    assert plan.stop > trail + point.r / 2 + point.settle - 1e-9


@pytest.mark.parametrize("name, arc, high, state, origin", POINTS)
def test_one_width_gives_one_deck(name, arc, high, state, origin):
    point = point_of(name, arc, high, state, 0.5)
    respond = moves_after(arc.split(":")[0], point.expect.before, from_width(0.0), origin)
    point.bench.respond = respond
    first, second = point.timeline(1.234), point.timeline(1.234)
    assert {p: w.pwl() for p, w in first.waves.items()} == \
        {p: w.pwl() for p, w in second.waves.items()}
    assert (first.stop, first.origin, first.watch) == (second.stop, second.origin, second.watch)
    point.measure(1.234)
    point.measure(1.234)
    one, two = point.bench.runs
    assert one == two and set(one["waves"]) == set(point.cell.inputs)


# ----------------------------------------------------------------------------
# A latch's or clock gate's histories before its pulse
# ----------------------------------------------------------------------------

LATCHED_POINTS = [
    # cell, arc, high, side state, the pin that moves between load and final levels
    ("dlxtp_1",   "GATE:GATE:min_pulse_width", True,  {"D": 1},             "D"),
    ("dlxtp_1",   "GATE:GATE:min_pulse_width", True,  {"D": 0},             "D"),
    ("dlclkp_1",  "CLK:CLK:min_pulse_width",   False, {"GATE": 1},          "GATE"),
    ("dlclkp_1",  "CLK:CLK:min_pulse_width",   False, {"GATE": 0},          "GATE"),
    ("sdlclkp_4", "CLK:CLK:min_pulse_width",   False, {"GATE": 1, "SCE": 0}, "GATE"),
    ("sdlclkp_4", "CLK:CLK:min_pulse_width",   False, {"GATE": 0, "SCE": 1}, "SCE"),
]


def history_plan(name, arc, high, side, history, slew=0.5, width=1.3):
    point = point_of(name, arc, high, {**side, HISTORY: history}, slew)
    return point, point.timeline(width)


def edges(points):
    """(50 % time, level after) of each edge of a piecewise-linear wave."""
    return [(t, v1) for t, ((_, v0), (_, v1)) in
            zip(crossings(points), [(a, b) for a, b in zip(points, points[1:])
                                    if (a[1] - VDD / 2) * (b[1] - VDD / 2) < 0])]


@pytest.mark.parametrize("name, arc, high, side, pin", LATCHED_POINTS)
def test_closed_history_adds_a_closed_phase_before_the_pulse(name, arc, high, side, pin):
    _, held = history_plan(name, arc, high, side, "held")
    _, closed = history_plan(name, arc, high, side, "closed")
    clock = arc.split(":")[0]
    assert closed.watch - held.watch == pytest.approx(constraint_module.CLOSED_NS, abs=1e-12)
    assert closed.origin - held.origin == pytest.approx(constraint_module.CLOSED_NS, abs=1e-12)
    # the same loading edges, then the pulse later
    assert edges(closed.waves[clock].points)[:-2] == edges(held.waves[clock].points)[:-2]
    assert {p: w.points for p, w in closed.waves.items() if p != clock} == \
        {p: w.points for p, w in held.waves.items() if p != clock}
    assert held.waves[pin].points[0][1] == VDD * (1 - side[pin])


@pytest.mark.parametrize("name, arc, high, side, pin", LATCHED_POINTS)
def test_written_history_stores_the_other_value_and_writes_the_old_one(name, arc, high, side,
                                                                       pin):
    point, written = history_plan(name, arc, high, side, "written")
    _, held = history_plan(name, arc, high, side, "held")
    clock = arc.split(":")[0]
    active, idle = (VDD, 0.0) if high else (0.0, VDD)
    fast = full_ramp(FAST_SLEW_NS)

    # the final levels, which store the other value, from the operating point
    assert {p: w.points[0][1] for p, w in written.waves.items() if p != clock} == \
        {p: VDD * level for p, level in side.items()}
    assert written.waves[clock].points[0][1] == active

    # closed, opened CLOSED_NS later, closed and opened by the pulse
    found = edges(written.waves[clock].points)
    assert [v for _, v in found] == [idle, active, idle, active, idle]
    assert found[1][0] - found[0][0] == pytest.approx(constraint_module.CLOSED_NS + fast)

    # the old value reaches the moved pin LIMITS.settle_ns into the closed phase (latch),
    # or WRITE_NS after the clock opens the enable latch (clock gate); the latch closes
    # on it once the output has settled, and the pin returns before the pulse
    moves = edges(written.waves[pin].points)
    assert [v for _, v in moves] == [VDD * (1 - side[pin]), VDD * side[pin]]
    if name == "dlxtp_1":
        assert moves[0][0] - found[0][0] == pytest.approx(LIMITS.settle_ns + fast)
        write = found[1][0]
    else:
        assert moves[0][0] - found[1][0] == pytest.approx(constraint_module.WRITE_NS + fast)
        write = moves[0][0]
    assert found[2][0] - write == pytest.approx(point.settle + fast)
    assert found[2][0] < moves[1][0] < found[3][0]

    # from the closing edge on, the timeline is the held one moved later
    shift = found[2][0] - edges(held.waves[clock].points)[0][0]
    assert shift > constraint_module.CLOSED_NS
    assert written.watch - held.watch == pytest.approx(shift, abs=1e-12)
    assert [t - shift for t, _ in found[2:]] == \
        pytest.approx([t for t, _ in edges(held.waves[clock].points)], abs=1e-12)
    assert moves[1][0] - shift == pytest.approx(edges(held.waves[pin].points)[0][0], abs=1e-12)
    assert (written.stop - written.watch) == pytest.approx(held.stop - held.watch, abs=0.011)


# held decks as the bench wrote them before it took the written and closed
# histories (commit 7540c89): pulsed and moved pin at slew 0.5 ns, width 1.3 ns
HELD_DECKS = {
    "dlxtp_1":  {"GATE": [(0.0, 1.8), (0.2, 1.8), (0.283333, 0.0), (4.586667, 0.0),
                          (5.42, 1.8), (5.886667, 1.8), (6.72, 0.0)],
                 "D":    [(0.0, 0.0), (2.503333, 0.0), (2.586667, 1.8)]},
    "dlclkp_1": {"CLK":  [(0.0, 0.0), (2.22, 0.0), (2.303333, 1.8), (6.606667, 1.8),
                          (7.44, 0.0), (7.906667, 0.0), (8.74, 1.8)],
                 "GATE": [(0.0, 0.0), (4.523333, 0.0), (4.606667, 1.8)]},
}


@pytest.mark.parametrize("name, arc, high, side", [
    ("dlxtp_1",  "GATE:GATE:min_pulse_width", True,  {"D": 1}),
    ("dlclkp_1", "CLK:CLK:min_pulse_width",   False, {"GATE": 1}),
])
def test_held_history_keeps_the_deck_of_the_bench_before_the_histories(name, arc, high,
                                                                        side):
    _, held = history_plan(name, arc, high, side, "held")
    for pin, points in HELD_DECKS[name].items():
        found = [value for point in held.waves[pin].points for value in point]
        assert found == pytest.approx([value for point in points for value in point],
                                      abs=1e-6), pin


@pytest.mark.parametrize("history", [None, "clocked", "fresh", "Written"])
def test_latch_pulse_without_one_of_its_histories_is_refused(history):
    state = {"D": 1} if history is None else {"D": 1, HISTORY: history}
    with pytest.raises(SearchError, match="histories written, closed, held"):
        point_of("dlxtp_1", "GATE:GATE:min_pulse_width", True, state, 0.5)


def test_flop_pulse_with_a_history_is_refused():
    with pytest.raises(SearchError, match="takes no history"):
        point_of("dfrtp_4", "CLK:CLK:min_pulse_width", True,
                 {"D": 0, "RESET_B": 1, HISTORY: "held"}, 0.5)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
@pytest.mark.parametrize("widest", LATCH_HISTORIES)
def test_latch_pulse_evaluator_writes_the_widest_history(monkeypatch, order, widest):
    cell = cells.load(P + "dlxtp_1")
    arc = cell.arc("GATE:GATE:min_pulse_width")
    states = [s for s in arc.states if s["D"] == 1]
    calls = []

    def fake(bench, arc, slew, high, load, push_out, limits, state, narrow=None):
        calls.append(state[HISTORY])
        extra = 0.0009 if state[HISTORY] == widest else 0.0001 * order.index(
            LATCH_HISTORIES.index(state[HISTORY]))
        return 0.4 + slew + extra, {"bracket": "cold", "capped": False, "probes": 14,
                                    "references": 2}
    monkeypatch.setattr(pulse_module, "pulse_point", fake)
    job = dataclasses.replace(pulse_job(), cell=P + "dlxtp_1", arc=arc.key,
                              states=[states[k] for k in order])
    evaluate, extra = char._pulse_evaluator(job, None, cell, char.settings(), {"p": 0.1})
    found = evaluate([(0.5, None), (1.5, None)])
    assert found == [{"rise_constraint": pytest.approx(0.9009)},
                     {"rise_constraint": pytest.approx(1.9009)}]
    assert sorted(calls) == sorted(list(LATCH_HISTORIES) * 2)


# ----------------------------------------------------------------------------
# Pulse-width search
# ----------------------------------------------------------------------------

def clock_point(delay_of, slew, high=True, origin="leading", push_out=0.1):
    before = 1 if high else 0
    respond = moves_after("CLK", before, delay_of, origin)
    state = {"D": 0, "RESET_B": 1} if high else {"D": 1, "RESET_B": 1}
    return point_of("dfrtp_4", "CLK:CLK:min_pulse_width", high, state, slew, respond, push_out)


def search_clock(delay_of, slew, narrow=None, high=True):
    point = clock_point(delay_of, slew, high)
    return pulse_point(point.bench, point.arc, slew, high, LOAD, 0.1, LIMITS, point.state,
                       narrow=narrow)


def test_cell_that_works_at_the_narrowest_pulse_gets_r():
    # the kit's tt_025C_1v80 pulse tables of dfrtp_4 hold 2.5 ns = 1.5 / 0.6 at 1.5 ns
    value, log = search_clock(from_width(1.0), 1.5)
    assert value == full_ramp(1.5) == pytest.approx(2.5)
    assert log["bracket"] == "narrowest" and log["probes"] == 1
    assert log["references"] == 2 and log["t0"] == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("slew", KIT_SLEWS)
@pytest.mark.parametrize("above", [0.0004, 0.6789, 1.9996])
def test_threshold_between_r_and_the_reference_is_found(slew, above):
    threshold = full_ramp(slew) + above
    value, log = search_clock(from_width(threshold), slew)
    assert threshold <= value <= threshold + STEP
    assert log["bracket"] == "cold" and not log["capped"]


def test_reference_pulse_that_does_not_move_the_output_fails():
    with pytest.raises(SearchError, match="did not move the output"):
        search_clock(lambda width: None, 0.5)


@pytest.mark.parametrize("moved_ps, fails", [(0.51, True), (-0.51, True), (0.6, True),
                                             (0.49, False), (-0.49, False), (0.4, False)])
def test_reference_and_its_confirmation_must_agree_to_half_a_picosecond(moved_ps, fails):
    confirmation = full_ramp(0.5) + pulse_module.REFERENCE_NS + LIMITS.confirm_ns

    def delay_of(width):
        return 0.3 + (moved_ps * 1e-3 if width >= confirmation - 1e-6 else 0.0)
    if fails:
        with pytest.raises(SearchError, match="differ by more than 0.5 ps"):
            search_clock(delay_of, 0.5)
    else:
        value, log = search_clock(delay_of, 0.5)
        assert value == full_ramp(0.5) and log["t0"] == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("offset_ps", [0.0, 0.3, -0.3])
def test_committed_value_gives_the_cold_value(offset_ps):
    threshold = full_ramp(0.5) + 0.4321
    cold, _ = search_clock(from_width(threshold), 0.5)
    value, log = search_clock(from_width(threshold), 0.5, narrow=cold + offset_ps * 1e-3)
    assert log["bracket"] == "narrow"
    assert abs(value - cold) <= STEP


def test_disabled_clock_gate_stands_without_a_reference():
    threshold = full_ramp(0.5) + 0.777

    def respond(waves):
        # GCLK follows CLK down, and a pulse too short to open the latch lets it up again
        lead, trail = crossings(waves["CLK"])[-2:]
        moves = [(lead + 0.1, 0)]
        if trail - lead < threshold:
            moves.append((trail + 0.1, 1))
        return 1, moves
    bench = FakeBench("dlclkp_1", respond)
    arc = bench.cell.arc("CLK:CLK:min_pulse_width")
    value, log = pulse_point(bench, arc, 0.5, False, LOAD, 0.1, LIMITS,
                             {"GATE": 0, HISTORY: "held"})
    assert threshold <= value <= threshold + STEP
    assert log["t0"] is None and log["references"] == 0


# ----------------------------------------------------------------------------
# Low clock pulse of a flop, timed from its trailing edge
# ----------------------------------------------------------------------------

def pushed_out(width):
    """Q 0.3 ns after CLK rises, pushed out by 0.5 (1.2 - width)^2 ns below 1.2 ns."""
    return 0.3 + 0.5 * max(1.2 - width, 0.0) ** 2


def test_low_clock_pulse_is_judged_from_its_trailing_edge():
    # slew 0.3 ns, r = 0.5 ns; references at 2.5 and 4.5 ns give t0 = 0.3 ns, limit 0.33 ns
    point = clock_point(pushed_out, 0.3, high=False, origin="trailing")
    assert point.expect.origin == "trailing" and point.r == pytest.approx(0.5)
    t0 = point.reference()
    assert t0 == pytest.approx(0.3, abs=1e-9)
    limit = 1.1 * t0

    # a 0.8 ns pulse pushes Q out by 0.08 ns (26.7 %), a 1.0 ns pulse by 0.02 ns (6.7 %)
    assert point.measure(0.8)["delay"] == pytest.approx(0.38, abs=1e-9)
    assert not point.probe(0.8, limit).passed
    assert point.probe(1.0, limit).passed

    # timed from the leading edge, t0 is 2.5 + 0.3 = 2.8 ns and the limit 3.08 ns; the
    # 0.8 ns pulse gives 0.8 + 0.38 = 1.18 ns and would pass its 26.7 % push-out
    point.expect = dataclasses.replace(point.expect, origin="leading")
    leading_t0 = point.measure(point.r + pulse_module.REFERENCE_NS)["delay"]
    assert leading_t0 == pytest.approx(2.8, abs=1e-9)
    assert point.measure(0.8)["delay"] == pytest.approx(1.18, abs=1e-9)
    assert point.probe(0.8, 1.1 * leading_t0).passed


def test_low_clock_pulse_width_is_where_the_push_out_reaches_10_percent():
    # 0.5 (1.2 - w)^2 = 0.03 ns at w = 1.2 - sqrt(0.06) = 0.95505 ns
    point = clock_point(pushed_out, 0.3, high=False, origin="trailing")
    value, log = pulse_point(point.bench, point.arc, 0.3, False, LOAD, 0.1, LIMITS,
                             point.state)
    threshold = 1.2 - 0.06 ** 0.5
    assert threshold <= value <= threshold + STEP
    assert log["t0"] == pytest.approx(0.3, abs=1e-9) and not log["capped"]


# ----------------------------------------------------------------------------
# Pulse-width evaluator
# ----------------------------------------------------------------------------

def pulse_job(tables=("rise_constraint",), states=None, hint=None, role="grid"):
    return char.Job(P + "dfrtp_4", "ss_125C_1v60", "extracted", "pulse",
                    "CLK:CLK:min_pulse_width", list(KIT_SLEWS), None, role=role,
                    points=[[x, None] for x in KIT_SLEWS], tables=tables, load=LOAD,
                    hint=hint or {}, states=states)


def fake_pulse_point(values, calls):
    def pulse_point(bench, arc, slew, high, load, push_out, limits, state, warm=None,
                    narrow=None):
        calls.append({"slew": slew, "high": high, "state": state, "narrow": narrow,
                      "push_out": push_out})
        log = {"bracket": "cold", "capped": False, "probes": 15, "references": 2}
        return values[(state["D"], slew)], log
    return pulse_point


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pulse_evaluator_writes_the_widest_side_state(monkeypatch, order):
    cell = cells.load(P + "dfrtp_4")
    states = cell.arc("CLK:CLK:min_pulse_width").states
    # D = 0 is wider at the first two slews, D = 1 at the last
    values = {(0, 0.01): 0.21, (1, 0.01): 0.20, (0, 0.5): 0.84, (1, 0.5): 0.83,
              (0, 1.5): 2.5, (1, 1.5): 2.6}
    calls = []
    monkeypatch.setattr(pulse_module, "pulse_point", fake_pulse_point(values, calls))
    job = pulse_job(states=[states[k] for k in order])
    evaluate, extra = char._pulse_evaluator(job, None, cell, char.settings(), {"p": 0.1})
    found = evaluate([tuple(p) for p in job.points])
    assert found == [{"rise_constraint": 0.21}, {"rise_constraint": 0.84},
                     {"rise_constraint": 2.6}]
    assert len(calls) == 6 and all(c["high"] and c["push_out"] == 0.1 for c in calls)
    searches = extra["searches"]["rise_constraint"]
    assert (searches["cold"], searches["probes"], searches["references"]) == (6, 90, 12)


def test_pulse_evaluator_times_a_low_pulse_and_starts_from_the_committed_value(monkeypatch):
    cell = cells.load(P + "dfrtp_4")
    values = {(d, x): 0.5 for d in (0, 1) for x in KIT_SLEWS}
    calls = []
    monkeypatch.setattr(pulse_module, "pulse_point", fake_pulse_point(values, calls))
    job = pulse_job(tables=("fall_constraint",), hint={"fall_constraint": [0.21, 0.83, 2.5]})
    evaluate, _ = char._pulse_evaluator(job, None, cell, char.settings(), {"p": 0.1})
    evaluate([(1.5, None)])
    assert [c["high"] for c in calls] == [False, False]
    assert [c["narrow"] for c in calls] == [pytest.approx(2.5), pytest.approx(2.5)]


def test_pulse_evaluator_refuses_two_tables_and_names_a_failed_search(monkeypatch):
    cell = cells.load(P + "dfrtp_4")
    with pytest.raises(char.CharError, match="one table"):
        char._pulse_evaluator(pulse_job(tables=("rise_constraint", "fall_constraint")), None,
                              cell, char.settings(), {"p": 0.1})

    def failing(*arguments, **keywords):
        raise SearchError("reference pulse did not move the output")
    monkeypatch.setattr(pulse_module, "pulse_point", failing)
    evaluate, _ = char._pulse_evaluator(pulse_job(), None, cell, char.settings(), {"p": 0.1})
    with pytest.raises(char.CharError, match="rise_constraint at 0.5 ns .* did not move"):
        evaluate([(0.5, None)])


# ----------------------------------------------------------------------------
# Stored 1-D tables and their report row
# ----------------------------------------------------------------------------

WIDTHS = [0.21, 0.84, 2.6]


def done(job, points):
    counts = {kind: 0 for kind in char.SEARCH_KINDS}
    counts.update(cold=len(points), probes=15 * len(points))
    return {"job": job.__dict__, "transients": 16 * len(points), "cached": 0, "seconds": 1,
            "worker": 0, "result": {"points": points, "load": LOAD, "p": 0.1,
                                    "searches": {"rise_constraint": counts}}}


def store_pulse(tmp_path, monkeypatch):
    folder = tmp_path / "build" / "results" / "ss_125C_1v60_extracted"
    monkeypatch.setattr(char, "results_path",
                        lambda corner, netlist, cell: folder / f"{cell}.json")
    grid = pulse_job()
    unseen = dataclasses.replace(pulse_job(role="unseen"), points=[[0.1, None]])
    # the unseen point lies 1 ps above the straight line between 0.01 and 0.5 ns
    measured = WIDTHS[0] + (WIDTHS[1] - WIDTHS[0]) * (0.1 - 0.01) / (0.5 - 0.01) + 1e-3
    path, = char.store([
        done(grid, [[x, None, {"rise_constraint": v}] for x, v in zip(KIT_SLEWS, WIDTHS)]),
        done(unseen, [[0.1, None, {"rise_constraint": measured}]])])
    return path


def test_pulse_grid_is_stored_as_one_row_of_values(tmp_path, monkeypatch):
    data = json.loads(store_pulse(tmp_path, monkeypatch).read_text())
    entry = data["arcs"]["CLK:CLK:min_pulse_width"]
    assert entry["kind"] == "pulse"
    assert entry["tables"] == {"rise_constraint": {"index_1": KIT_SLEWS, "index_2": None,
                                                   "values": WIDTHS}}
    unseen, = entry["unseen"]
    assert unseen["point"] == [0.1, None]
    assert unseen["error"] == pytest.approx(1e-3, abs=1e-12)


def test_pulse_table_has_a_one_axis_grid_in_the_report(tmp_path, monkeypatch):
    data = json.loads(store_pulse(tmp_path, monkeypatch).read_text())
    row, = report.rows_of(data)
    assert (row["grid"], row["method"], row["bound"]) == ("3", "kit grid", "3 ps")
    assert row["worst_ps"] == pytest.approx(1.0, abs=1e-9)
    library = tmp_path / "lib" / "ss_125C_1v60" / f"{P}dfrtp_4.lib"
    library.parent.mkdir(parents=True)
    library.write_text("library (x) { }\n")
    path = report.write("ss_125C_1v60", "extracted", [library], "make lib", tmp_path)
    line, = [l for l in path.read_text().splitlines() if "min_pulse_width" in l]
    found = report.ROW.match(line)
    assert found and found.group(4) == "3" and found.group(13) == "met"
    assert report.check(path, tmp_path, set()) == []



def refined(table, midpoints, unmet_ps):
    """Result of one pulse table refined at its midpoints."""
    job = pulse_job(tables=(table,), role="refine")
    record = {"index_1": [0.01, 0.25, 0.5, 1.5], "index_2": None,
              "values": [0.21, 0.5, 0.84, 2.6]}
    return {"job": job.__dict__, "transients": 100, "cached": 0, "seconds": 1, "worker": 0,
            "result": {"tables": {table: record},
                       "refine": {"midpoints": midpoints, "evaluated": midpoints + 4,
                                  "unmet": [{"table": table, "point": [0.1, None],
                                             "error": unmet_ps * 1e-3}]},
                       "unseen": [{"point": [0.3, None], "table": table, "measured": 0.6,
                                   "interpolated": 0.6, "error": 0.0, "missed": False}]}}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_each_refined_pulse_table_keeps_its_own_record(tmp_path, monkeypatch, order):
    monkeypatch.setattr(char, "results_path", lambda corner, netlist, cell: tmp_path / "r.json")
    results = [refined("rise_constraint", 3, 4.0), refined("fall_constraint", 5, 6.0)]
    path, = char.store([results[k] for k in order])
    data = json.loads(path.read_text())
    entry = data["arcs"]["CLK:CLK:min_pulse_width"]
    assert "refine" not in entry
    assert entry["refines"]["rise_constraint"]["midpoints"] == 3
    assert entry["refines"]["fall_constraint"]["midpoints"] == 5
    rows = {row["table"]: row for row in report.rows_of(data)}
    assert (rows["rise_constraint"]["method"], rows["rise_constraint"]["checks"]) == \
        ("midpoints", 3)
    assert rows["rise_constraint"]["worst_check_ps"] == pytest.approx(4.0)
    assert (rows["fall_constraint"]["checks"], rows["fall_constraint"]["grid"]) == (5, "4")
    assert rows["fall_constraint"]["worst_check_ps"] == pytest.approx(6.0)

# ----------------------------------------------------------------------------
# Clear edge of a delay arc
# ----------------------------------------------------------------------------

def cleared(waves):
    """Q rises 0.2 ns after the first CLK rise and falls 0.25 ns after RESET_B falls."""
    return 0, [(crossings(waves["CLK"])[0] + 0.2, 1), (crossings(waves["RESET_B"])[0] + 0.25, 0)]


def level(points, at):
    return float(np.interp(at, [t for t, _ in points], [v for _, v in points]))


@pytest.mark.parametrize("slew", [0.01, 1.5])
@pytest.mark.parametrize("clock, data", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_reset_falls_on_a_loaded_1_with_the_measured_ramp(clock, data, slew):
    bench = FakeBench("dfrtp_4", cleared)
    arc = bench.cell.arc("Q:RESET_B:clear")
    state = cells.Arc(arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense,
                      {"CLK": clock, "D": data})
    found = delay_point(bench, state, slew, LOAD)
    assert found == {"cell_fall": pytest.approx(0.25, abs=1e-6),
                     "fall_transition": pytest.approx(0.6 * OUTPUT_NS, abs=1e-6)}
    run, = bench.runs
    waves = run["waves"]

    # RESET_B: released from the start, one fall with the measured ramp
    reset = waves["RESET_B"]
    assert [v for _, v in reset] == [VDD, VDD, 0.0]
    assert reset[2][0] - reset[1][0] == pytest.approx(full_ramp(slew), abs=1e-12)
    edge = reset[1][0]

    # one clock rise with D high loads a 1; the clock then keeps its side level
    clock_edges = crossings(waves["CLK"])
    assert level(waves["D"], clock_edges[0]) == VDD and level(reset, clock_edges[0]) == VDD
    if clock:
        assert len(clock_edges) == 1
    else:
        assert len(clock_edges) == 2 and waves["CLK"][-1][0] < edge
    assert waves["CLK"][-1][1] == VDD * clock

    # D reaches its side level before the measured edge starts
    assert waves["D"][-1][1] == VDD * data and waves["D"][-1][0] < edge
