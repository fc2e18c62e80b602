# ----------------------------------------------------------------------------
# test_cell_kinds.py : clock gates, select pins and functions
# ----------------------------------------------------------------------------

from types import SimpleNamespace

import numpy as np
import pytest

from uvhat import cells, char
from uvhat.cells import CellError, evaluate
from uvhat.measure.bench import PATTERN, printed, settle_time, spaced
from uvhat.measure.constraint import ConstraintBench, expectation
from uvhat.measure.search import Limits, SearchError, TableSearch
from uvhat.measure.reduce import pulse_measure
from uvhat.measure.waveform import Wave

P = "sky130_fd_sc_hd__"


# ----------------------------------------------------------------------------
# Functions
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("levels, expected", [
    ({"D": 1, "SCD": 0, "SCE": 0}, 1), ({"D": 1, "SCD": 0, "SCE": 1}, 0),
    ({"D": 0, "SCD": 1, "SCE": 1}, 1), ({"D": 0, "SCD": 1, "SCE": 0}, 0)])
def test_scan_mux_function(levels, expected):
    assert evaluate("(D&!SCE) | (SCD&SCE)", levels) == expected


def test_enable_flop_keeps_its_state_when_disabled():
    for stored in (0, 1):
        assert evaluate("(D&DE) | (IQ&!DE)", {"D": 1 - stored, "DE": 0, "IQ": stored}) == stored
        assert evaluate("(D&DE) | (IQ&!DE)", {"D": 1 - stored, "DE": 1, "IQ": stored}) == 1 - stored


@pytest.mark.parametrize("expression", ["D & ", "D # E", "(D", "D'"])
def test_garbled_function_fails(expression):
    with pytest.raises(CellError):
        evaluate(expression, {"D": 1, "E": 0})


def test_function_with_an_unknown_pin_fails():
    with pytest.raises(CellError, match="needs a level for SCE"):
        evaluate("D & SCE", {"D": 1})


# ----------------------------------------------------------------------------
# Cell descriptions
# ----------------------------------------------------------------------------

def write(tmp_path, name, text):
    (tmp_path / f"{name}.toml").write_text(text)
    return tmp_path


GATE_TEXT = '''
cell = "nokit_gate"
kind = "clock_gate"
{gating}
data_pin = "GATE"
settle_ns_per_pf = 40.0
[pins]
CLK  = {{ direction = "input", clock = true, clock_gate = "clock" }}
GATE = {{ direction = "input", clock = false, clock_gate = "enable" }}
GCLK = {{ direction = "output", state_function = "(CLK*M0)", clock_gate = "out" }}
M0   = {{ direction = "internal", internal_node = "M0" }}
[statetable]
inputs = "CLK GATE"
internal = "M0"
table = "L L : - : L,L H : - : H,H - : - : N"
enable = "GATE"
[[arc]]
pin = "GATE"
related_pin = "CLK"
timing_type = "setup_rising"
{side}
'''


def test_clock_gate_description_loads(tmp_path):
    folder = write(tmp_path, "nokit_gate", GATE_TEXT.format(
        gating='clock_gating_integrated_cell = "latch_posedge"', side=""))
    cell = cells.load("nokit_gate", folder)
    assert cell.kind == "clock_gate" and cell.internals == ["M0"]
    assert cell.inputs == ["CLK", "GATE"] and cell.outputs == ["GCLK"]
    assert cell.next_state({"GATE": 1}) == 1


def test_clock_gate_without_its_gating_type_fails(tmp_path):
    folder = write(tmp_path, "nokit_gate", GATE_TEXT.format(gating="", side=""))
    with pytest.raises(CellError, match="clock_gating_integrated_cell"):
        cells.load("nokit_gate", folder)


@pytest.mark.parametrize("side", ['side = { GATE = 2 }', 'side = { SCE = 0 }',
                                  'sides = [{ GATE = "high" }]'])
def test_side_state_with_a_bad_level_or_pin_fails(tmp_path, side):
    folder = write(tmp_path, "nokit_gate", GATE_TEXT.format(
        gating='clock_gating_integrated_cell = "latch_posedge"', side=side))
    with pytest.raises(CellError):
        cells.load("nokit_gate", folder)


FLOP_TEXT = '''
cell = "nokit_flop"
kind = "ff"
data_pin = "D"
settle_ns_per_pf = 10.0
[pins]
CLK     = {{ direction = "input", clock = true }}
D       = {{ direction = "input", clock = false }}
RESET_B = {{ direction = "input", clock = false }}
Q       = {{ direction = "output", function = "IQ" }}
[ff]
names      = ["IQ", "IQ_N"]
clocked_on = "CLK"
next_state = "D"
clear      = "!RESET_B"
[[arc]]
{arc}
'''

LATCH_TEXT = '''
cell = "nokit_latch"
kind = "latch"
data_pin = "D"
settle_ns_per_pf = 40.0
[pins]
D    = {{ direction = "input", clock = false }}
GATE = {{ direction = "input", clock = true }}
Q    = {{ direction = "output", function = "IQ" }}
[latch]
names   = ["IQ", "IQ_N"]
enable  = "GATE"
data_in = "D"
[[arc]]
pin = "GATE"
related_pin = "GATE"
timing_type = "min_pulse_width"
written = ["rise_constraint"]
sides = [{sides}]
'''

RECOVERY = '''pin = "RESET_B"
related_pin = "CLK"
timing_type = "recovery_rising"
written = {written}
sides = [{{ D = 1, history = "clocked" }}, {{ D = 1, history = {history} }}]'''

CLEAR = '''pin = "Q"
related_pin = "RESET_B"
timing_type = "clear"
timing_sense = "positive_unate"
written = {written}
side = {{ CLK = 0, D = 1 }}'''

PULSE = '''pin = "CLK"
related_pin = "{related}"
timing_type = "min_pulse_width"
sides = [{{ D = 0, RESET_B = 1 }}]'''


def flop(tmp_path, arc):
    return cells.load("nokit_flop", write(tmp_path, "nokit_flop", FLOP_TEXT.format(arc=arc)))


def test_flop_with_recovery_clear_and_pulse_arcs_loads(tmp_path):
    recovery = flop(tmp_path, RECOVERY.format(written='["rise_constraint"]', history='"held"'))
    assert recovery.arcs[0].states[1] == {"D": 1, "history": "held"}
    assert recovery.arcs[0].tables == ("rise_constraint",)
    clear = flop(tmp_path, CLEAR.format(written='["cell_fall", "fall_transition"]'))
    assert clear.arcs[0].tables == ("cell_fall", "fall_transition")
    pulse = flop(tmp_path, PULSE.format(related="CLK"))
    assert pulse.arcs[0].is_pulse and not pulse.arcs[0].is_delay
    assert pulse.arcs[0].tables == ("rise_constraint", "fall_constraint")
    latch = cells.load("nokit_latch", write(tmp_path, "nokit_latch",
                                            LATCH_TEXT.format(sides="{ D = 0 }, { D = 1 }")))
    # a latch's pulse width: each data level in each history of its stored value
    assert latch.arcs[0].is_pulse
    assert latch.arcs[0].states == [{"D": d, "history": h} for d in (0, 1)
                                    for h in ("written", "closed", "held")]


@pytest.mark.parametrize("history", ['"reset"', '"Held"', "1"])
def test_flop_history_outside_clocked_and_held_is_refused(tmp_path, history):
    with pytest.raises(CellError, match="sets history to"):
        flop(tmp_path, RECOVERY.format(written='["rise_constraint"]', history=history))


def test_history_on_a_latch_or_clock_gate_is_refused(tmp_path):
    folder = write(tmp_path, "nokit_latch",
                   LATCH_TEXT.format(sides='{ D = 0, history = "held" }, { D = 1 }'))
    with pytest.raises(CellError, match="recovery or removal side takes one of"):
        cells.load("nokit_latch", folder)
    folder = write(tmp_path, "nokit_gate", GATE_TEXT.format(
        gating='clock_gating_integrated_cell = "latch_posedge"',
        side='side = { history = "clocked" }'))
    with pytest.raises(CellError, match="recovery or removal side takes one of"):
        cells.load("nokit_gate", folder)


@pytest.mark.parametrize("arc", [
    RECOVERY.format(written='["cell_rise"]', history='"held"'),
    RECOVERY.format(written='["rise_transition"]', history='"held"'),
    RECOVERY.format(written='["setup_constraint"]', history='"held"'),
    CLEAR.format(written='["cell_fall", "fall_constraint"]'),
    CLEAR.format(written='["cell_falls"]'),
    RECOVERY.format(written='["rise_constraint", "rise_constraint"]', history='"held"'),
    CLEAR.format(written='["cell_fall", "fall_transition", "cell_fall"]'),
])
def test_written_table_of_another_kind_or_named_twice_is_refused(tmp_path, arc):
    with pytest.raises(CellError, match="not distinct names of"):
        flop(tmp_path, arc)


@pytest.mark.parametrize("arc", [
    CLEAR.format(written='["cell_fall"]').replace("D = 1 }", 'D = 1, history = "held" }'),
    PULSE.format(related="CLK").replace("RESET_B = 1 }", 'RESET_B = 1, history = "held" }'),
])
def test_history_on_an_arc_that_does_not_read_it_is_refused(tmp_path, arc):
    assert "history" in arc
    with pytest.raises(CellError, match="history"):
        flop(tmp_path, arc)


def test_pulse_width_related_to_another_pin_is_refused(tmp_path):
    with pytest.raises(CellError, match="must be related to itself"):
        flop(tmp_path, PULSE.format(related="RESET_B"))


# ----------------------------------------------------------------------------
# What each table must do
# ----------------------------------------------------------------------------

CASES = [
    # cell, arc, data rises, state, test, stored before, captured
    ("dfrtp_4",   "D:CLK:setup_rising",    True,  None,                  "delay", 0, 1),
    ("dfrtp_4",   "D:CLK:hold_rising",     True,  None,                  "delay", 1, 0),
    ("dlxtp_1",   "D:GATE:hold_falling",   False, None,                  "stand", 1, 1),
    ("dlclkp_1",  "GATE:CLK:setup_rising", True,  None,                  "pulse", 0, 1),
    ("dlclkp_1",  "GATE:CLK:setup_rising", False, None,                  "stand", 0, 0),
    ("dlclkp_1",  "GATE:CLK:hold_rising",  True,  None,                  "stand", 0, 0),
    ("dlclkp_1",  "GATE:CLK:hold_rising",  False, None,                  "pulse", 0, 1),
    ("sdlclkp_4", "SCE:CLK:hold_rising",   False, {"GATE": 0},           "pulse", 0, 1),
    ("sdfxtp_1",  "SCE:CLK:setup_rising",  True,  {"D": 1, "SCD": 0},   "delay", 1, 0),
    ("sdfxtp_1",  "SCE:CLK:hold_rising",   True,  {"D": 1, "SCD": 0},   "delay", 0, 1),
    ("sdfxtp_1",  "SCD:CLK:setup_rising",  True,  {"SCE": 1, "D": 1},   "delay", 0, 1),
    ("edfxtp_1",  "DE:CLK:setup_rising",   True,  {"D": 1, "IQ": 0},    "delay", 0, 1),
    ("edfxtp_1",  "DE:CLK:setup_rising",   False, {"D": 1, "IQ": 0},    "stand", 0, 0),
    ("edfxtp_1",  "DE:CLK:hold_rising",    True,  {"D": 0, "IQ": 1},    "stand", 1, 1),
    ("edfxtp_1",  "DE:CLK:hold_rising",    False, {"D": 0, "IQ": 1},    "delay", 1, 0),
    ("dfrtp_4",   "RESET_B:CLK:recovery_rising", True, {"D": 1, "history": "clocked"},
     "delay", 0, 1),
    ("dfrtp_4",   "RESET_B:CLK:recovery_rising", True, {"D": 1, "history": "held"},
     "delay", 0, 1),
    ("dfrtp_4",   "RESET_B:CLK:removal_rising",  True, {"D": 1, "history": "clocked"},
     "stand", 0, 0),
    ("dfrtp_4",   "RESET_B:CLK:removal_rising",  True, {"D": 1, "history": "held"},
     "stand", 0, 0),
]


@pytest.mark.parametrize("name, arc, rises, state, test, before, captured", CASES)
def test_expected_behaviour_follows_the_function(name, arc, rises, state, test, before,
                                                 captured):
    cell = cells.load(P + name)
    found = expectation(cell, cell.arc(arc), rises, state)
    assert (found.test, found.before, found.captured) == (test, before, captured)


def test_enable_flop_state_is_loaded_with_the_enable_set():
    cell = cells.load(P + "edfxtp_1")
    found = expectation(cell, cell.arc("DE:CLK:hold_rising"), True, {"D": 0, "IQ": 1})
    # DE low keeps IQ, so the load pulse raises DE and sets D to the stored 1
    assert found.pulse == {"D": 1, "DE": 1} and found.final == {"D": 0, "DE": 0}


def test_flop_hold_loads_through_its_own_pin_first():
    cell = cells.load(P + "dfrtp_4")
    found = expectation(cell, cell.arc("D:CLK:hold_rising"), False)
    assert found.pulse == {"D": 0, "RESET_B": 1}


def test_side_state_that_does_not_sensitise_fails():
    cell = cells.load(P + "sdlclkp_4")
    with pytest.raises(SearchError, match="does not change the enable"):
        expectation(cell, cell.arc("GATE:CLK:setup_rising"), True, {"SCE": 1})
    flop = cells.load(P + "sdfxtp_1")
    with pytest.raises(SearchError, match="never moves"):
        expectation(flop, flop.arc("SCE:CLK:setup_rising"), True, {"D": 1, "SCD": 1})


def test_enable_flop_without_a_stored_value_fails():
    cell = cells.load(P + "edfxtp_1")
    with pytest.raises(SearchError, match="depends on the stored value"):
        expectation(cell, cell.arc("DE:CLK:setup_rising"), True, {"D": 1})


@pytest.mark.parametrize("arc", ["RESET_B:CLK:recovery_rising", "RESET_B:CLK:removal_rising"])
def test_recovery_and_removal_hold_the_output_cleared_until_reset_rises(arc):
    cell = cells.load(P + "dfrtp_4")
    for state in cell.arc(arc).states:
        found = expectation(cell, cell.arc(arc), True, state)
        assert found.pulse == found.final == {"D": 1, "RESET_B": 0}


@pytest.mark.parametrize("arc", ["RESET_B:CLK:recovery_rising", "RESET_B:CLK:removal_rising"])
def test_recovery_with_data_at_the_cleared_level_never_moves(arc):
    cell = cells.load(P + "dfrtp_4")
    with pytest.raises(SearchError, match="never moves"):
        expectation(cell, cell.arc(arc), True, {"D": 0, "history": "clocked"})


def test_recovery_with_reset_released_before_its_edge_is_refused():
    cell = cells.load(P + "dfrtp_4")
    with pytest.raises(SearchError, match="asserts no clear or preset"):
        expectation(cell, cell.arc("RESET_B:CLK:recovery_rising"), False, {"D": 1})


def test_recovery_of_a_latch_is_refused():
    cell = cells.load(P + "dlxtp_1")
    arc = cells.Arc("D", "GATE", "recovery_falling")
    with pytest.raises(SearchError, match="asserts no clear or preset of a flop"):
        expectation(cell, arc, True, {})


# ----------------------------------------------------------------------------
# Histories of a flop's forced state
# ----------------------------------------------------------------------------

def constraint_bench(arc, rises, state):
    cell = cells.load(P + "dfrtp_4")
    bench = SimpleNamespace(cell=cell, vdd=1.8, max_step=10e-12,
                            settle=lambda load: settle_time(cell, load))
    return ConstraintBench(bench, cell.arc(arc), 0.5, 0.5, rises, 0.0005, 0.1, Limits(), state)


@pytest.mark.parametrize("history", ["clocked", "held"])
def test_recovery_is_early_and_removal_late_in_either_history(history):
    state = {"D": 1, "history": history}
    recovery = constraint_bench("RESET_B:CLK:recovery_rising", True, state)
    removal = constraint_bench("RESET_B:CLK:removal_rising", True, state)
    assert recovery.history == removal.history == history
    assert recovery.is_setup and not removal.is_setup
    assert (recovery.expect.test, removal.expect.test) == ("delay", "stand")


def test_held_recovery_starts_from_the_forcing_levels_with_no_clock_edge():
    bench = constraint_bench("RESET_B:CLK:recovery_rising", True, {"D": 1, "history": "held"})
    waves = bench.timeline(0.3).waves
    assert waves["RESET_B"].points[0] == (0.0, 0.0) and waves["D"].points == [(0.0, 1.8)]
    # the only clock edge is the related one of the capture window
    assert [v for _, v in waves["CLK"].points] == [0.0, 0.0, 1.8]


@pytest.mark.parametrize("rises", [True, False])
def test_held_history_of_a_hold_arc_is_refused(rises):
    with pytest.raises(SearchError, match="held history needs a pin that forces"):
        constraint_bench("D:CLK:hold_rising", rises, {"RESET_B": 1, "history": "held"})


@pytest.mark.parametrize("rises", [True, False])
def test_held_history_of_a_setup_arc_is_refused(rises):
    with pytest.raises(SearchError, match="held history needs a pin that forces"):
        constraint_bench("D:CLK:setup_rising", rises, {"RESET_B": 1, "history": "held"})


# ----------------------------------------------------------------------------
# Clock-gate pulse rule on drawn waveforms
# ----------------------------------------------------------------------------

VDD = 1.6


def pulse(dip=None, fall_at=4.0, rise_at=1.1):
    """GCLK rising at rise_at, falling at fall_at, with an optional dip (time, level)."""
    points = [(0.0, 0.0), (rise_at - 0.05, 0.0), (rise_at + 0.05, VDD), (fall_at - 0.05, VDD),
              (fall_at + 0.05, 0.0), (6.0, 0.0)]
    if dip is not None:
        at, level = dip
        points += [(at - 0.01, VDD), (at, level), (at + 0.01, VDD)]
    points.sort()
    time = np.linspace(0.0, 6.0, 6001)
    return time, np.interp(time, [t for t, _ in points], [v for _, v in points])


def test_full_pulse_gives_both_delays():
    time, value = pulse()
    found = pulse_measure(time, value, VDD, 1.0, 3.9, 0.5, 6.0, 0.16)
    assert found["settled"]
    assert found["delay"] == pytest.approx(0.1, abs=1e-3)
    assert found["fall"] == pytest.approx(0.1, abs=1e-3)


@pytest.mark.parametrize("level, held", [(0.9 * VDD - 0.01, False), (0.9 * VDD + 0.01, True)])
def test_pulse_dipping_either_side_of_the_90_percent_line(level, held):
    time, value = pulse(dip=(2.5, level))
    assert pulse_measure(time, value, VDD, 1.0, 3.9, 0.5, 6.0, 0.16)["settled"] is held


def test_pulse_cut_short_while_the_clock_is_high_fails():
    # GCLK rises, then falls at 2.0 ns while CLK stays high until 3.9 ns
    time, value = pulse(fall_at=2.0)
    found = pulse_measure(time, value, VDD, 1.0, 3.9, 0.5, 6.0, 0.16)
    assert not found["settled"] and found["fall"] < 0


def test_absent_pulse_has_no_delay():
    time = np.linspace(0.0, 6.0, 601)
    found = pulse_measure(time, np.zeros_like(time), VDD, 1.0, 3.9, 0.5, 6.0, 0.16)
    assert found == {"delay": None, "fall": None, "settled": False}


# ----------------------------------------------------------------------------
# Side states of a table
# ----------------------------------------------------------------------------

CORNERS = [(x1, x2) for x1 in (0.01, 1.5) for x2 in (0.01, 1.5)]


def choose_states(arc, solve):
    """Side states a table keeps, each corner solved by solve(state, x1, x2)."""
    def search(state, x1, x2, t0, prediction, narrow, slope):
        return solve(state, x1, x2), {"bracket": "cold", "capped": False, "probes": 1}
    table = TableSearch(list(arc.states), search, None, None, Limits())
    return table.choose(CORNERS, char.SIDE_PS * 1e-3)


def test_slower_select_level_is_kept_in_both_orders():
    arc = cells.load(P + "sdfxtp_1").arc("SCE:CLK:setup_rising")
    slow, fast = arc.states
    values = {str(slow): 0.40, str(fast): 0.30}
    chosen = choose_states(arc, lambda state, x1, x2: values[str(state)] + x1)
    assert chosen == [slow]
    values = {str(slow): 0.30, str(fast): 0.40}
    chosen = choose_states(arc, lambda state, x1, x2: values[str(state)] + x1)
    assert chosen == [fast]


def test_level_slower_at_one_corner_by_more_than_the_resolution_is_swept_too():
    arc = cells.load(P + "edfxtp_1").arc("DE:CLK:setup_rising")
    first, second = arc.states

    def solver(margin):
        def solve(state, x1, x2):
            if state == first:
                return 0.5
            return 0.5 + margin if (x1, x2) == (1.5, 1.5) else 0.4
        return solve
    assert choose_states(arc, solver(0.00011)) == [first, second]
    assert choose_states(arc, solver(0.00009)) == [first]


# ----------------------------------------------------------------------------
# Breakpoints off ngspice's step pattern
# ----------------------------------------------------------------------------

def waves_of(points):
    found = {}
    for pin, listed in points.items():
        found[pin] = Wave(listed[0][1])
        found[pin].points = list(listed)
    return found


# sdlclkp_4 GATE hold probe at (5 ns, 5 ns), offset 4d, that aborted at 74.8667 ns
ABORTED = {"SCE": [(0.0, 0.0)],
           "GATE": [(0.0, 0.0), (74.86666666666666, 0.0), (83.19999999999999, 1.6)],
           "CLK": [(0.0, 0.0), (0.2, 0.0), (8.533333333333335, 1.6), (10.538333333333334, 1.6),
                   (18.87166666666667, 0.0)]}


def test_breakpoint_on_the_step_pattern_gets_a_point_before_it():
    found = spaced(waves_of(ABORTED), 0.01)
    added = [t for t, _ in found["CLK"].points if t not in dict(ABORTED["CLK"])]
    # the clock's high phase of 2.005 ns lies on the pattern too
    assert added == [pytest.approx(8.53333 + 0.005, abs=1e-5),
                     pytest.approx(18.87167 + 0.005, abs=1e-5)]
    # the point lies on the line, so every waveform is unchanged
    for pin, listed in ABORTED.items():
        t = [p[0] for p in found[pin].points]
        v = [p[1] for p in found[pin].points]
        probe = np.linspace(0.0, 90.0, 9001)
        expected = np.interp(probe, [p[0] for p in listed], [p[1] for p in listed])
        assert np.allclose(np.interp(probe, t, v), expected)


def test_breakpoint_just_off_the_pattern_is_left_alone():
    moved = {pin: list(points) for pin, points in ABORTED.items()}
    moved["GATE"] = [(0.0, 0.0), (74.86666666666666 + 1e-4, 0.0), (83.2, 1.6)]
    found = spaced(waves_of(moved), 0.01)
    added = [t for t, _ in found["CLK"].points if t not in dict(ABORTED["CLK"])]
    assert added == [pytest.approx(8.53333 + 0.005, abs=1e-5)]


def test_pattern_is_judged_on_the_printed_times():
    gap = printed(74.86666666666666) - printed(18.87166666666667) - PATTERN * 0.01
    assert gap / 0.01 == pytest.approx(round(gap / 0.01), abs=1e-6)


# ----------------------------------------------------------------------------
# Delay side states, each table compared alone
# ----------------------------------------------------------------------------

class DelayJob:
    cell    = P + "sdlclkp_4"
    arc     = "GCLK:CLK:combinational"
    index_1 = [0.01, 1.5]
    index_2 = [0.0005, 0.5]
    states  = None


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_delay_states_slower_on_opposite_edges_are_both_swept(monkeypatch, order):
    cell = cells.load(P + "sdlclkp_4")
    first, second = cell.arc("GCLK:CLK:combinational").states[:2]
    # the first state is 5 ps slower rising, the second 6 ps slower falling
    base = {"cell_rise": 0.2, "cell_fall": 0.2, "rise_transition": 0.1, "fall_transition": 0.1}
    shifted = {str(first): {"cell_rise": 0.005}, str(second): {"cell_fall": 0.006}}

    def delay_point(bench, arc, slew, load):
        extra = shifted.get(str(arc.side), {})
        return {name: value + extra.get(name, 0.0) for name, value in base.items()}
    monkeypatch.setattr(char, "delay_point", delay_point)
    states = cell.arc("GCLK:CLK:combinational").sides
    ordered = [states[k] for k in order] + states[2:]
    monkeypatch.setattr(cells.Arc, "states", property(lambda self: [dict(s) for s in ordered]))
    evaluate, extra = char._delay_evaluator(DelayJob(), None, cell)
    swept = extra["states"][char.DELAY_KEY]
    assert sorted(map(str, swept)) == sorted([str(first), str(second)])
    value, = evaluate([(0.5, 0.1)])
    assert value["cell_rise"] == pytest.approx(0.205) and value["cell_fall"] == pytest.approx(0.206)


# ----------------------------------------------------------------------------
# Liberty of a clock gate
# ----------------------------------------------------------------------------

def test_clock_gate_liberty_carries_its_state_and_gate_pins():
    from liberty.parser import parse_liberty
    from uvhat import corner, liberty
    from uvhat.kit import Kit, read_header
    name = P + "dlclkp_1"
    cell = cells.load(name)
    header = read_header(Kit().liberty_path("ss_100C_1v60"), [name])
    delay = {"index_1": [0.01, 1.5], "index_2": [0.0005, 0.1],
             "values": [[0.1, 0.2], [0.3, 0.45]]}
    constraint = {"index_1": [0.01, 1.5], "index_2": [0.01, 1.5],
                  "values": [[0.2, 0.3], [0.25, 0.4]]}
    results = {"capacitance": {pin: {"rise_capacitance": 0.002, "fall_capacitance": 0.0018}
                               for pin in cell.inputs},
               "arcs": {"GCLK:CLK:combinational": {"tables": {t: delay for t in (
                            "cell_rise", "cell_fall", "rise_transition", "fall_transition")}},
                        "GATE:CLK:setup_rising": {"tables": {"rise_constraint": constraint,
                                                             "fall_constraint": constraint},
                                                  "p": 0.1},
                        "GATE:CLK:hold_rising": {"tables": {"rise_constraint": constraint,
                                                            "fall_constraint": constraint},
                                                 "p": 0.1},
                        "CLK:CLK:min_pulse_width": {"tables": {"fall_constraint": {
                            "index_1": [0.01, 1.5], "index_2": None, "values": [0.14, 2.5]}},
                            "p": 0.1}}}
    text = liberty.render(cell, results, header, corner.parse("ss_125C_1v60"), 17.5168, "test")
    group = parse_liberty(text).get_groups("cell")[0]
    assert str(group["clock_gating_integrated_cell"]).strip('"') == "latch_posedge"
    table = group.get_groups("statetable")[0]
    assert [str(a).strip('"') for a in table.args] == ["CLK GATE", "M0"]
    pins = {str(p.args[0]).strip('"'): p for p in group.get_groups("pin")}
    assert str(pins["M0"]["direction"]).strip('"') == "internal"
    assert str(pins["GCLK"]["state_function"]).strip('"') == "(CLK*M0)"
    assert float(pins["GCLK"]["max_capacitance"]) == pytest.approx(
        header.max_capacitance[name]["GCLK"])
    for pin, role in (("CLK", "clock"), ("GATE", "enable"), ("GCLK", "out")):
        assert str(pins[pin][f"clock_gate_{role}_pin"]).strip('"') == "true"


# ----------------------------------------------------------------------------
# Step pattern at other max steps, and a pulse held to the clock's return
# ----------------------------------------------------------------------------

def test_pattern_scales_with_the_max_step():
    base = {"A": [(0.0, 0.0), (1.0, 0.0)], "B": [(0.0, 0.0)]}
    on_pattern = dict(base, B=[(0.0, 0.0), (1.0 + 0.0075 + 0.005 * 400, 0.0)])
    off_pattern = dict(base, B=[(0.0, 0.0), (1.0 + 0.015 + 0.005 * 400, 0.0)])
    assert len(spaced(waves_of(on_pattern), 0.005)["A"].points) == 3
    assert len(spaced(waves_of(off_pattern), 0.005)["A"].points) == 2


def test_pulse_crossing_90_percent_with_no_sample_before_the_clock_returns():
    # GCLK crosses 90 % at 3.8999 ns on a 10 ps grid, and the clock's 50 % is at 3.8999x
    time = np.round(np.arange(0.0, 6.0, 0.01), 6)
    value = np.interp(time, [0.0, 3.85, 3.9, 4.2, 4.25, 6.0], [0.0, 0.0, VDD, VDD, 0.0, 0.0])
    late = pulse_measure(time, value, VDD, 3.0, 3.8995, 0.5, 6.0, 0.16)
    assert late["delay"] is not None and late["settled"] is True
    sagging = np.where(time > 3.89, 0.85 * VDD, value)
    sagging = np.where(time > 4.25, 0.0, sagging)
    found = pulse_measure(time, sagging, VDD, 3.0, 3.8995, 0.5, 6.0, 0.16)
    assert found["settled"] is False
