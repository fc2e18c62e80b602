# ----------------------------------------------------------------------------
# test_search_ss.py : constraint searches at ss_125C_1v60 in ngspice
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from uvhat.cells import load
from uvhat.char import limits_from, settings
from uvhat.corner import parse
from uvhat.kit import Kit, read_header
from uvhat.measure.bench import Bench
from uvhat.measure.constraint import ConstraintBench, constraint_point, distance
from uvhat.measure.search import Prediction, TableSearch, search
from uvhat.ngspice import Session, SpiceError
from uvhat.testbench import circuit

ROOT      = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
DFRTP     = "sky130_fd_sc_hd__dfrtp_4"
DLXTP     = "sky130_fd_sc_hd__dlxtp_1"
CORNER    = parse("ss_125C_1v60")
HEADER    = "ss_100C_1v60"

DLCLKP    = "sky130_fd_sc_hd__dlclkp_1"

# agreement limits, ps
REFERENCE_PS = 0.1
AGREE_PS     = 0.1

# a prediction this far from the cold value, ps, as the planar difference errs
# on the committed tables (90 % within 0.83 ps)
PREDICTION_PS = 0.3

# the hold point whose boundary moved with the old bracket-placed timeline
HOLD_POINT = (0.01, 0.2)

# six points of the benches at the smallest and largest slews of the ss grids:
# (cell, arc, rising table, side state, slews)
SIX = [
    (DFRTP,  "D:CLK:setup_rising",          True,  None,                              (5.0, 5.0)),
    (DFRTP,  "D:CLK:hold_rising",           False, None,                              (0.01, 0.01)),
    (DLXTP,  "D:GATE:setup_falling",        True,  {"history": "held"},               (5.0, 5.0)),
    (DLCLKP, "GATE:CLK:hold_rising",        False, {"history": "held"},               (0.01, 0.01)),
    (DFRTP,  "RESET_B:CLK:recovery_rising", True,  {"D": 1, "history": "clocked"},    (0.01, 0.01)),
    (DFRTP,  "RESET_B:CLK:removal_rising",  True,  {"D": 1, "history": "held"},       (5.0, 5.0)),
]

# transients of each search at the six points, references apart, measured
# with this code: cold, and predicted PREDICTION_PS above the cold value with
# the slope the cold search left
SIX_COUNTS = {
    (DFRTP,  "D:CLK:setup_rising"):          (19, 3),
    (DFRTP,  "D:CLK:hold_rising"):           (14, 3),
    (DLXTP,  "D:GATE:setup_falling"):        (16, 3),
    (DLCLKP, "GATE:CLK:hold_rising"):        (17, 5),
    (DFRTP,  "RESET_B:CLK:recovery_rising"): (13, 3),
    (DFRTP,  "RESET_B:CLK:removal_rising"):  (21, 5),
}


# ----------------------------------------------------------------------------
# Sessions
# ----------------------------------------------------------------------------

class Cell:
    """Session and bench of one cell at ss_125C_1v60."""

    def __init__(self, name, corner=CORNER, header_corner=HEADER):
        netlist = EXTRACTED / f"{name}.spice"
        if not netlist.is_file():
            pytest.fail(f"netlist build/extracted/{name}.spice is missing; "
                        "run 'signoff extract signoff/library.toml' from the repository root")
        kit, config = Kit(), settings()
        self.cell = load(name)
        self.limits = limits_from(config)
        header = read_header(kit.liberty_path(header_corner), [name])
        self.grids = header.grids[name]
        loads = [index_2 for (pin, _, _, table), (_, index_2) in self.grids.items()
                 if table == "cell_rise"]
        if not loads:
            pytest.fail(f"{name} has no cell_rise table in the {header_corner} header")
        self.load = loads[0][0]
        self.push_out = header.violation_delay_degrade_pct / 100.0
        lines = circuit(self.cell, kit.models_path, corner.process, netlist, corner.vdd,
                        config["spice"]["options"], title=f"{name} {corner.name} search test")
        try:
            self.session = Session(lines, kit.models_path, cache_folder=None)
        except SpiceError as error:
            pytest.fail(f"ngspice session for {name} did not open: {error}")
        self.bench = Bench(self.session, self.cell, corner.vdd, corner.temp, header.thresholds,
                           config["spice"]["max_step_ps"])

    def point(self, arc, related, constrained, rises=True, state=None):
        return ConstraintBench(self.bench, self.cell.arc(arc), related, constrained, rises,
                               self.load, self.push_out, self.limits, state)

    def search(self, arc, related, constrained, rises=True, state=None, **brackets):
        before = self.session.transients
        value, log = constraint_point(self.bench, self.cell.arc(arc), related, constrained,
                                      rises, self.load, self.push_out, self.limits, state,
                                      **brackets)
        return value, log, self.session.transients - before


@pytest.fixture(scope="module")
def flop():
    return Cell(DFRTP)


@pytest.fixture(scope="module")
def latch():
    return Cell(DLXTP)


@pytest.fixture(scope="module")
def gate():
    return Cell(DLCLKP)


@pytest.fixture(scope="module")
def setup(flop):
    """Cold setup search of dfrtp_4 at the largest slews."""
    related, constrained = flop.grids[("D", "CLK", "setup_rising", "rise_constraint")]
    slews = (max(related), max(constrained))
    value, log, _ = flop.search("D:CLK:setup_rising", *slews)
    return slews, value, log


# ----------------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------------

@pytest.mark.slow
def test_grid_reaches_five_ns_slews(setup):
    assert setup[0] == (5.0, 5.0)


@pytest.mark.slow
def test_reference_distance_covers_both_full_ramps(flop, setup):
    expected = 2.0 + 5.0 / 0.6 + 5.0 / 0.6
    assert distance(*setup[0], flop.limits) == pytest.approx(expected, abs=1e-12)
    assert flop.point("D:CLK:setup_rising", *setup[0]).d == pytest.approx(expected, abs=1e-12)


@pytest.mark.slow
def test_second_reference_confirms_t0(flop, setup):
    point = flop.point("D:CLK:setup_rising", *setup[0])
    first = point.measure(point.d)
    far = point.d + flop.limits.confirm_ns
    second = point.measure(far)

    assert second["settled"], f"reference at {far:.4f} ns did not take the new value"
    difference_ps = abs(first["delay"] - second["delay"]) * 1e3
    assert difference_ps <= REFERENCE_PS, (
        f"t0 {first['delay'] * 1e3:.4f} ps at d = {point.d:.4f} ns, "
        f"{second['delay'] * 1e3:.4f} ps at {far:.4f} ns: {difference_ps:.4f} ps apart")
    assert setup[2]["t0"] == pytest.approx(first["delay"], abs=1e-12)


# the row at 2.5 ns of the committed dfrtp_4 setup_rising rise_constraint table
ROW = [0.01, 0.11223, 0.2463, 0.40572, 0.58753, 0.80189, 1.05181, 1.34301, 1.67755, 2.06737,
       2.5, 2.97137, 3.47852, 3.98568, 4.49284, 5.0]


@pytest.mark.slow
def test_t0_of_a_production_line_is_within_its_limit_of_the_own(flop):
    """The line measures its four points; a shared t0 lies within 0.1 ps of the
    own t0 at two other points, and a line that takes its own gives the own."""
    arc = "D:CLK:setup_rising"
    own = {}

    def reference(state, related, constrained):
        own[(related, constrained)] = flop.point(arc, related, constrained).reference()
        return own[(related, constrained)]

    table = TableSearch([flop.cell.arc(arc).states[0]], None, reference, 1, flop.limits)
    line = [(2.5, x2) for x2 in ROW]
    found = table.references(0, line)
    assert sorted(own) == [(2.5, 0.01), (2.5, 0.2463), (2.5, 1.67755), (2.5, 5.0)]
    for point in [(2.5, 0.58753), (2.5, 3.47852)]:
        t0 = flop.point(arc, *point).reference()
        report = (f"{arc} at {point}: t0 of the line {found[point] * 1e3:.4f} ps, "
                  f"own {t0 * 1e3:.4f} ps, {table.counts}")
        print(report)
        assert abs(found[point] - t0) * 1e3 <= AGREE_PS, report


# ----------------------------------------------------------------------------
# One value whatever the search
# ----------------------------------------------------------------------------

@pytest.mark.slow
@pytest.mark.parametrize("name, arc, rises, state, slews", SIX,
                         ids=[f"{c[16:]}-{a.split(':')[2]}-{s[0]}" for c, a, _, _, s in SIX])
def test_predicted_and_cold_agree(flop, latch, gate, name, arc, rises, state, slews):
    cell = {DFRTP: flop, DLXTP: latch, DLCLKP: gate}[name]
    cold, cold_log, _ = cell.search(arc, *slews, rises, state)
    prediction = Prediction("planar", cold + PREDICTION_PS * 1e-3,
                            cell.limits.predicted_min_ps * 1e-3)
    value, log, _ = cell.search(arc, *slews, rises, state, t0=cold_log["t0"],
                                predicted=prediction, slope=cold_log["slope"])
    counts = (cold_log["probes"], log["probes"])
    report = (f"{name} {arc} at {slews}: cold {cold * 1e3:.4f} ps, predicted "
              f"{value * 1e3:.4f} ps, transients {counts}")
    print(report)
    assert log["bracket"] == "predicted", report
    assert value == cold, report
    assert counts == SIX_COUNTS[(name, arc)], report


@pytest.mark.slow
def test_one_offset_gives_one_deck_from_two_brackets(flop):
    arc = "D:CLK:hold_rising"
    point = flop.point(arc, *HOLD_POINT)
    t0 = point.reference()
    limit = t0 * (1.0 + flop.push_out)
    decks = []
    sent = {}
    run = flop.session.run

    def recording(controls, nodes, temp, measure, label):
        sent["deck"] = (tuple(controls), tuple(nodes), label)
        return run(controls, nodes, temp, measure, label)

    def searched(**brackets):
        found = {}

        def probe(offset):
            result = point.probe(offset, limit)
            found[offset] = sent["deck"]
            return result
        value, _ = search(probe, point.d, flop.limits, **brackets)
        decks.append(found)
        return value

    flop.session.run = recording
    try:
        cold = searched()
        searched(narrow=cold)
    finally:
        flop.session.run = run
    shared = set(decks[0]) & set(decks[1])
    assert shared, "the two searches probed no common offset"
    for offset in shared:
        assert decks[0][offset] == decks[1][offset], f"offset {offset} gave two decks"
