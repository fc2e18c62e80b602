# ----------------------------------------------------------------------------
# test_latch_history.py : histories of latch and clock-gate tables
# ----------------------------------------------------------------------------

from types import SimpleNamespace

import pytest

from uvhat import cells, char
from uvhat.cells import HISTORY, LATCH_HISTORIES
from uvhat.measure import constraint
from uvhat.measure.bench import settle_time
from uvhat.measure.constraint import CLOSED_NS, WRITE_NS, ConstraintBench
from uvhat.measure.search import Limits, SearchError, TableSearch

P       = "sky130_fd_sc_hd__"
LATCHED = [(P + "dlxtp_1", "D:GATE:setup_falling"), (P + "dlxtp_1", "D:GATE:hold_falling"),
           (P + "dlclkp_1", "GATE:CLK:setup_rising"), (P + "dlclkp_1", "GATE:CLK:hold_rising"),
           (P + "sdlclkp_4", "GATE:CLK:setup_rising"), (P + "sdlclkp_4", "GATE:CLK:hold_rising"),
           (P + "sdlclkp_4", "SCE:CLK:setup_rising"), (P + "sdlclkp_4", "SCE:CLK:hold_rising")]
VDD     = 1.6
FAST    = constraint.full_ramp(constraint.FAST_SLEW_NS)


def bench_of(name, key, rises, history, related=0.5, constrained=0.5):
    cell = cells.load(name)
    arc = cell.arc(key)
    bench = SimpleNamespace(cell=cell, vdd=VDD, max_step=10e-12,
                            settle=lambda load: settle_time(cell, load))
    state = dict(arc.side)
    if history is not None:
        state[HISTORY] = history
    return ConstraintBench(bench, arc, related, constrained, rises, 0.0005, 0.1, Limits(), state)


def levels(wave):
    return [v for _, v in wave.points]


def edges(wave, before):
    """(start, level) of each change of a wave that starts before a time."""
    found = []
    for (t1, v1), (t2, v2) in zip(wave.points, wave.points[1:]):
        if v2 != v1 and t1 < before:
            found.append((round(t1, 6), v2))
    return found


# ----------------------------------------------------------------------------
# Histories of each arc
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, key", LATCHED)
def test_every_latched_setup_and_hold_arc_is_taken_in_each_history(name, key):
    arc = cells.load(name).arc(key)
    assert [s[HISTORY] for s in arc.states] == list(LATCH_HISTORIES)
    assert all({k: v for k, v in s.items() if k != HISTORY} == arc.side for s in arc.states)


@pytest.mark.parametrize("name", [P + "dfrtp_4", P + "sdfxtp_1", P + "edfxtp_1"])
def test_flop_setup_and_hold_arcs_take_no_latch_history(name):
    for arc in cells.load(name).arcs:
        if arc.timing_type.startswith(("setup", "hold")):
            assert all(s.get(HISTORY) not in LATCH_HISTORIES for s in arc.states), arc.key


@pytest.mark.parametrize("name, key", [(P + "dlxtp_1", "Q:D:combinational"),
                                       (P + "dlclkp_1", "GCLK:CLK:combinational")])
def test_delay_arcs_of_a_latch_take_no_history(name, key):
    assert all(HISTORY not in s for s in cells.load(name).arc(key).states)


@pytest.mark.parametrize("name, key", [(P + "dlxtp_1", "GATE:GATE:min_pulse_width"),
                                       (P + "dlclkp_1", "CLK:CLK:min_pulse_width"),
                                       (P + "sdlclkp_4", "CLK:CLK:min_pulse_width")])
def test_pulse_arcs_of_a_latch_take_each_side_in_each_history(name, key):
    arc = cells.load(name).arc(key)
    sides = [{k: v for k, v in s.items() if k != HISTORY} for s in arc.states]
    assert [s[HISTORY] for s in arc.states] == list(LATCH_HISTORIES) * (len(arc.states) // 3)
    assert all(sides.count(side) == 3 for side in sides) and len(arc.states) >= 6


@pytest.mark.parametrize("history", [None, "clocked", "fresh", "Written"])
def test_latch_state_without_one_of_its_histories_is_refused(history):
    with pytest.raises(SearchError, match="histories written, closed, held"):
        bench_of(P + "dlxtp_1", "D:GATE:hold_falling", True, history)


# ----------------------------------------------------------------------------
# Waves before the window
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rises", [True, False])
def test_held_latch_has_no_edge_before_its_window(rises):
    bench = bench_of(P + "dlxtp_1", "D:GATE:hold_falling", rises, "held")
    plan = bench.timeline(0.1)
    for pin in ("D", "GATE"):
        assert edges(plan.waves[pin], plan.watch) == []


@pytest.mark.parametrize("rises", [True, False])
def test_closed_latch_closes_for_the_closed_phase_with_its_data_still(rises):
    bench = bench_of(P + "dlxtp_1", "D:GATE:setup_falling", rises, "closed")
    plan = bench.timeline(0.1)
    gate = edges(plan.waves["GATE"], plan.watch)
    # GATE idles high (open), falls at the margin and opens again CLOSED_NS later
    assert [v for _, v in gate] == [0.0, VDD]
    assert gate[1][0] - gate[0][0] == pytest.approx(FAST + CLOSED_NS)
    assert edges(plan.waves["D"], plan.watch) == []
    assert plan.watch == pytest.approx(gate[1][0] + FAST + Limits().settle_ns)


@pytest.mark.parametrize("rises", [True, False])
def test_written_latch_holds_the_other_value_and_its_opening_edge_writes_the_old(rises):
    bench = bench_of(P + "dlxtp_1", "D:GATE:hold_falling", rises, "written")
    plan = bench.timeline(0.1)
    old, new = (0.0, VDD) if rises else (VDD, 0.0)
    gate = edges(plan.waves["GATE"], plan.watch)
    data = edges(plan.waves["D"], plan.watch)
    assert plan.waves["D"].points[0] == (0.0, new)
    assert [v for _, v in data] == [old]
    # D moves while GATE is low, and GATE opens after it
    assert gate[0][0] < data[0][0] < gate[1][0]
    assert plan.watch == pytest.approx(gate[1][0] + FAST + Limits().settle_ns)


@pytest.mark.parametrize("rises", [True, False])
def test_written_clock_gate_takes_the_old_enable_through_the_opened_latch(rises):
    bench = bench_of(P + "dlclkp_1", "GATE:CLK:hold_rising", rises, "written")
    plan = bench.timeline(0.1)
    old, new = (0.0, VDD) if rises else (VDD, 0.0)
    clock = edges(plan.waves["CLK"], plan.watch)
    data = edges(plan.waves["GATE"], plan.watch)
    # CLK idles low (latch open), is high for the closed phase, then GATE moves
    assert plan.waves["GATE"].points[0] == (0.0, new)
    assert [v for _, v in clock] == [VDD, 0.0] and [v for _, v in data] == [old]
    assert data[0][0] == pytest.approx(clock[1][0] + FAST + WRITE_NS)
    assert plan.watch == pytest.approx(data[0][0] + FAST + Limits().settle_ns)


@pytest.mark.parametrize("name, key", LATCHED)
@pytest.mark.parametrize("history", LATCH_HISTORIES)
def test_waves_before_the_constrained_edge_are_one_for_every_offset(name, key, history):
    """The reference, its confirmation and two probes of one point share their
    history; only the capture edges move with the offset."""
    bench = bench_of(name, key, True, history)
    offsets = [bench.d, bench.d + Limits().confirm_ns, 0.12, -0.08]
    plans = [bench.timeline(offset) for offset in offsets]
    watch = plans[0].watch
    assert all(plan.watch == pytest.approx(watch) for plan in plans)
    for pin in plans[0].waves:
        first = [p for p in plans[0].waves[pin].points if p[0] < watch - 1e-9]
        for plan in plans[1:]:
            assert [p for p in plan.waves[pin].points if p[0] < watch - 1e-9] == first, pin


@pytest.mark.parametrize("name, key", LATCHED)
def test_histories_of_one_point_give_three_different_stimuli(name, key):
    found = []
    for history in LATCH_HISTORIES:
        plan = bench_of(name, key, False, history).timeline(0.1)
        found.append({pin: tuple(wave.points) for pin, wave in plan.waves.items()})
    assert found[0] != found[1] != found[2] != found[0]


# ----------------------------------------------------------------------------
# Choice and plan
# ----------------------------------------------------------------------------

CORNERS = [(x1, x2) for x1 in (0.01, 1.5) for x2 in (0.01, 1.5)]


def chosen(values, every):
    arc = cells.load(P + "dlxtp_1").arc("D:GATE:hold_falling")

    def search(state, x1, x2, t0, prediction, narrow, slope):
        return values[state[HISTORY]] + x1 * 1e-3, {"bracket": "cold", "capped": False,
                                                    "probes": 1}
    table = TableSearch(list(arc.states), search, None, None, Limits())
    return [s[HISTORY] for s in table.choose(CORNERS, char.SIDE_PS * 1e-3, every=every)]


@pytest.mark.parametrize("values, order", [
    ({"written": 0.30, "closed": 0.20, "held": 0.25}, ["written", "held", "closed"]),
    ({"written": 0.20, "closed": 0.30, "held": 0.25}, ["closed", "held", "written"]),
    ({"written": 0.25, "closed": 0.20, "held": 0.30}, ["held", "written", "closed"]),
])
def test_every_history_is_swept_the_slowest_first(values, order):
    assert chosen(values, every=True) == order
    assert chosen(values, every=False) == order[:1]


def test_latched_table_is_planned_with_one_check_a_point_in_each_further_history():
    cell = cells.load(P + "dlclkp_1")
    job = char.Job(cell=cell.name, corner="ss_125C_1v60", netlist="extracted",
                   kind="constraint", arc="GATE:CLK:setup_rising", index_1=[0.01, 1.0],
                   index_2=[0.01, 1.0], points=[[0.01, 0.01], [0.01, 1.0], [1.0, 0.01],
                                                [1.0, 1.0]], tables=("rise_constraint",),
                   load=0.0005)
    plan = char.plan_settings()
    table = char.constraint_plan(job, cell, plan)
    each = sum(char.search_count(b, plan) for _, b in table.searches) + \
        2 * len(table.references)
    chosen = 4 * 3 * (plan["cold_probes"] + 2)
    assert char.planned(job, cell, Limits(), plan) == chosen + each + 2 * char.checked(table)
    assert len(char.windows(job, cell, Limits(), plan)) == char.planned(job, cell, Limits(),
                                                                        plan)
