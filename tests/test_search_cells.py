# ----------------------------------------------------------------------------
# test_search_cells.py : clock-gate, enable and scan searches at ss_125C_1v60
# ----------------------------------------------------------------------------

import pytest

from test_search_ss import Cell
from uvhat.measure.bench import spaced, stop_time
from uvhat.measure.constraint import ConstraintBench, constraint_point
from uvhat.ngspice import SpiceError

DLCLKP  = "sky130_fd_sc_hd__dlclkp_1"
SDLCLKP = "sky130_fd_sc_hd__sdlclkp_4"
EDFXTP  = "sky130_fd_sc_hd__edfxtp_1"
SDFXTP  = "sky130_fd_sc_hd__sdfxtp_1"
POINT   = (0.01, 0.01)
HELD    = {"history": "held"}    # the clock gate from its operating point

# probes and references of one cold search at POINT, measured with this code
COUNTS = {
    (DLCLKP, "GATE:CLK:hold_rising", False, (("history", "held"),)): (17, 2),
    (EDFXTP, "DE:CLK:hold_rising", True, (("D", 1), ("IQ", 0))): (17, 0),
    (SDFXTP, "SCE:CLK:setup_rising", True, (("D", 0), ("SCD", 1))): (13, 2),
}


@pytest.fixture(scope="module")
def gate():
    return Cell(DLCLKP)


def search(cell, arc, rises, state):
    before = cell.session.transients
    value, log = constraint_point(cell.bench, cell.cell.arc(arc), *POINT, rises, cell.load,
                                  cell.push_out, cell.limits, state=state)
    return value, log, cell.session.transients - before


# ----------------------------------------------------------------------------
# Clock gate: a pulse cut short fails
# ----------------------------------------------------------------------------

@pytest.mark.slow
def test_gate_falling_just_before_the_latch_closes_cuts_the_pulse_and_fails(gate):
    value, log, count = search(gate, "GATE:CLK:hold_rising", False, HELD)
    assert (log["probes"], log["references"]) == COUNTS[(DLCLKP, "GATE:CLK:hold_rising",
                                                         False, (("history", "held"),))]
    rise_limit, fall_limit = (t * (1 + gate.push_out) for t in log["t0"])
    point = ConstraintBench(gate.bench, gate.cell.arc("GATE:CLK:hold_rising"), *POINT, False,
                            gate.load, gate.push_out, gate.limits, HELD)

    # 5 ps earlier GCLK still rises in time, then falls while CLK is high
    cut = point.measure(value - 0.005)
    assert cut["delay"] is not None and cut["delay"] <= rise_limit
    assert cut["fall"] < 0 and not cut["settled"]
    assert not point.probe(value - 0.005, (rise_limit, fall_limit)).passed
    assert point.probe(value, (rise_limit, fall_limit)).passed


# ----------------------------------------------------------------------------
# Pinned counts of the new benches
# ----------------------------------------------------------------------------

@pytest.mark.slow
@pytest.mark.parametrize("key", [k for k in COUNTS if k[0] != DLCLKP])
def test_search_counts_are_pinned(key):
    name, arc, rises, state = key
    cell = Cell(name)
    value, log, count = search(cell, arc, rises, dict(state))
    assert (log["probes"], log["references"]) == COUNTS[key]
    assert count == sum(COUNTS[key])


# ----------------------------------------------------------------------------
# Interior breakpoint on ngspice's step pattern
# ----------------------------------------------------------------------------

# the sdlclkp_4 GATE hold probe at (5 ns, 5 ns), offset 4d, of the first clock-gate bench,
# whose GATE edge at 74.86667 ns lay on the step pattern after CLK's fall at 18.87167 ns
ABORTED = {"SCE":  [(0.0, 0.0)],
           "GATE": [(0.0, 0.0), (74.86666666666666, 0.0), (83.19999999999999, 1.6)],
           "CLK":  [(0.0, 0.0), (0.2, 0.0), (8.533333333333335, 1.6), (10.538333333333334, 1.6),
                    (18.87166666666667, 0.0)]}
ABORTED_STOP = 85.21


@pytest.mark.slow
def test_breakpoint_on_the_step_pattern_aborts_and_the_spaced_deck_runs():
    from uvhat.measure.waveform import Wave
    cell = Cell(SDLCLKP)
    bench = cell.bench
    waves = {}
    for pin, points in ABORTED.items():
        waves[pin] = Wave(points[0][1])
        waves[pin].points = list(points)
    stop = stop_time(waves, ABORTED_STOP, bench.max_step * 1e9)

    def lines(found):
        alters = [f"alter @v_{pin.lower()}[pwl] = [ " +
                  " ".join(f"{t * 1e-9:.6e} {v:.6f}" for t, v in found[pin].points) + " ]"
                  for pin in cell.cell.inputs] + [f"alter c_gclk = {cell.load * 1e-12:.6e}"]
        return bench.controls.substitute(
            vdd=f"{bench.vdd:.6f}", step=f"{bench.max_step:.3e}", stop=f"{stop * 1e-9:.6e}",
            max_step=f"{bench.max_step:.3e}", alters="\n".join(alters)).splitlines()

    def final(vectors):
        return {"gclk": float(vectors["v(gclk)"][-1])}

    with pytest.raises(SpiceError, match="too small"):
        cell.session.run(lines(waves), ["v(gclk)"], bench.temp, final, "unspaced")
    values, _ = cell.session.run(lines(spaced(waves, bench.max_step * 1e9)), ["v(gclk)"],
                                 bench.temp, final, "spaced")
    assert values["gclk"] < 0.1 * bench.vdd
