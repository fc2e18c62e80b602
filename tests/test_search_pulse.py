# ----------------------------------------------------------------------------
# test_search_pulse.py : pulse width, recovery and removal of dfrtp_4 in ngspice
# ----------------------------------------------------------------------------

import pytest

from test_search_ss import Cell
from uvhat.char import SIDE_PS
from uvhat.corner import parse
from uvhat.measure.constraint import ConstraintBench, constraint_point
from uvhat.measure.search import TableSearch
from uvhat.measure.pulse import REFERENCE_NS, PulseBench, pulse_point
from uvhat.measure.waveform import full_ramp

DFRTP   = "sky130_fd_sc_hd__dfrtp_4"
CORNER  = parse("tt_100C_1v80")
PULSE   = "CLK:CLK:min_pulse_width"
LOW     = {"D": 0, "RESET_B": 1}

# probes and references of the cold low-pulse search at 10 ps, measured with this code
LOW_COUNTS = (14, 2)

# values in ps at (0.01 ns, 0.01 ns), measured with this code at tt_100C_1v80
HISTORY_PS = {("RESET_B:CLK:recovery_rising", "clocked"): -173.03,
              ("RESET_B:CLK:recovery_rising", "held"):    -203.58,
              ("RESET_B:CLK:removal_rising", "clocked"):   209.30,
              ("RESET_B:CLK:removal_rising", "held"):      272.22}


@pytest.fixture(scope="module")
def flop():
    return Cell(DFRTP, CORNER, CORNER.name)


# ----------------------------------------------------------------------------
# Narrowest pulse
# ----------------------------------------------------------------------------

@pytest.mark.slow
@pytest.mark.parametrize("high", [True, False])
def test_largest_slew_writes_the_narrowest_pulse(flop, high):
    arc = flop.cell.arc(PULSE)
    for state in arc.states:
        value, log = pulse_point(flop.bench, arc, 1.5, high, flop.load, flop.push_out,
                                 flop.limits, state)
        assert value == full_ramp(1.5)
        assert log["bracket"] == "narrowest" and log["t0"] > 0


# ----------------------------------------------------------------------------
# Low pulse: the delay is timed from the trailing edge
# ----------------------------------------------------------------------------

@pytest.mark.slow
def test_flop_low_pulse_is_timed_from_the_trailing_edge(flop):
    arc = flop.cell.arc(PULSE)
    before = flop.session.transients
    value, log = pulse_point(flop.bench, arc, 0.01, False, flop.load, flop.push_out,
                             flop.limits, LOW)
    assert (log["probes"], log["references"]) == LOW_COUNTS
    # the wide bracket end is the reference pulse, run once
    assert flop.session.transients - before == sum(LOW_COUNTS) - 1
    t0 = log["t0"]
    point = PulseBench(flop.bench, arc, 0.01, False, flop.load, flop.push_out, flop.limits, LOW)
    assert point.expect.origin == "trailing"

    # 5 ps narrower, Q still takes D but 16.8 % late from the trailing edge
    width = value - 0.005
    found = point.measure(width)
    assert found["settled"] and found["delay"] > t0 * (1 + flop.push_out)
    assert found["delay"] / t0 - 1 > 0.15
    assert not point.probe(width, t0 * (1 + flop.push_out)).passed
    assert point.probe(value, t0 * (1 + flop.push_out)).passed

    # timed from the leading edge, the reference takes the whole reference pulse
    # and the same run passes with room to spare
    leading_t0 = t0 + point.r + REFERENCE_NS
    leading = found["delay"] + width
    assert leading < leading_t0 * (1 + flop.push_out) - 1.0


# ----------------------------------------------------------------------------
# Recovery and removal: the state's history
# ----------------------------------------------------------------------------

@pytest.mark.slow
def test_recovery_and_removal_keep_the_worse_history(flop):
    found = {}
    for arc_key in ("RESET_B:CLK:recovery_rising", "RESET_B:CLK:removal_rising"):
        arc = flop.cell.arc(arc_key)
        for state in arc.states:
            value, _ = constraint_point(flop.bench, arc, 0.01, 0.01, True, flop.load,
                                        flop.push_out, flop.limits, state=state)
            found[(arc_key, state["history"])] = value * 1e3
    for key, value in HISTORY_PS.items():
        assert found[key] == pytest.approx(value, abs=0.5), key

    # the clock edge under reset makes recovery later and removal earlier
    assert found[("RESET_B:CLK:recovery_rising", "clocked")] > \
        found[("RESET_B:CLK:recovery_rising", "held")] + 20.0
    assert found[("RESET_B:CLK:removal_rising", "held")] > \
        found[("RESET_B:CLK:removal_rising", "clocked")] + 50.0


@pytest.mark.slow
def test_both_histories_are_swept_where_either_is_slower(flop):
    arc = flop.cell.arc("RESET_B:CLK:removal_rising")

    def solve(state, related, constrained, t0, prediction, narrow, slope):
        return constraint_point(flop.bench, arc, related, constrained, True, flop.load,
                                flop.push_out, flop.limits, state, t0, prediction, narrow, slope)

    def reference(state, related, constrained):
        return ConstraintBench(flop.bench, arc, related, constrained, True, flop.load,
                               flop.push_out, flop.limits, state).reference()

    table = TableSearch(list(arc.states), solve, reference, None, flop.limits)
    corners = [(x1, x2) for x1 in (0.01, 1.5) for x2 in (0.01, 1.5)]
    states = table.choose(corners, SIDE_PS * 1e-3)
    assert [s["history"] for s in states][0] == "held"
    assert {s["history"] for s in states} <= {"held", "clocked"}
