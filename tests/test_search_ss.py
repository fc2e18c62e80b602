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
from uvhat.measure.constraint import (ConstraintBench, SearchError, constraint_point, distance,
                                      search)
from uvhat.ngspice import Session, SpiceError
from uvhat.testbench import circuit

ROOT      = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
DFRTP     = "sky130_fd_sc_hd__dfrtp_4"
DLXTP     = "sky130_fd_sc_hd__dlxtp_1"
CORNER    = parse("ss_125C_1v60")
HEADER    = "ss_100C_1v60"

# agreement limits, ps
REFERENCE_PS = 0.5
FALLBACK_PS  = 0.1
WARM_PS      = 0.1
WRONG_NS     = 1.0

# the hold point whose boundary moved with the old bracket-placed timeline
HOLD_POINT = (0.01, 0.2)

# probes of one search at HOLD_POINT, references apart, measured with this code:
# cold, warm 13 ps off the cold value, and narrow from the cold value
HOLD_COUNTS = {"cold": 14, "warm": 10, "narrow": 2}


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

    def point(self, arc, related, constrained, rises=True):
        return ConstraintBench(self.bench, self.cell.arc(arc), related, constrained, rises,
                               self.load, self.push_out, self.limits)

    def search(self, arc, related, constrained, warm=None, narrow=None, shared=None):
        before = self.session.transients
        value, log = constraint_point(self.bench, self.cell.arc(arc), related, constrained,
                                      True, self.load, self.push_out, self.limits, warm=warm,
                                      narrow=narrow, shared=shared)
        return value, log, self.session.transients - before


@pytest.fixture(scope="module")
def flop():
    return Cell(DFRTP)


@pytest.fixture(scope="module")
def latch():
    return Cell(DLXTP)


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
    first = point.reference()
    reference = point.reference_bench(point.other_slew)
    far = reference.d + flop.limits.confirm_ns
    second = reference.measure(far)

    assert second["settled"], f"reference at {far:.4f} ns did not take the new value"
    difference_ps = abs(first - second["delay"]) * 1e3
    assert difference_ps <= REFERENCE_PS, (
        f"t0 {first * 1e3:.4f} ps at d = {reference.d:.4f} ns, {second['delay'] * 1e3:.4f} ps "
        f"at {far:.4f} ns: {difference_ps:.4f} ps apart")
    assert setup[2]["t0"] == pytest.approx(first, abs=1e-9)


def own_t0(cell, arc, related, constrained):
    point = cell.point(arc, related, constrained)
    found = point.measure(point.d)
    assert found["settled"], f"{arc} reference at ({related}, {constrained}) did not switch"
    return found["delay"]


def ends(cell, arc, axis, shared):
    related, constrained = cell.grids[(*arc.split(":"), "rise_constraint")]
    other = (min(constrained), max(constrained)) if axis == 1 else (min(related), max(related))
    return [(shared, value) if axis == 1 else (value, shared) for value in other]


BENCHES = [
    (DFRTP, "D:CLK:setup_rising", 1),
    (DFRTP, "D:CLK:hold_rising", 1),
    (DLXTP, "D:GATE:setup_falling", 2),
]

# dfrtp_4 setup: t0 at 2.5 ns clock slew is 1217.827 ps with D at 0.01 ns and
# 1217.229 ps with D at 5 ns, and the setup found with either differs by 0.31 ps
ONE_T0_MISSES = {"D:CLK:setup_rising"}


@pytest.mark.slow
@pytest.mark.parametrize("name, arc, axis", [
    pytest.param(*bench, marks=pytest.mark.xfail(
        strict=True, reason="listed miss: flop setup t0 moves 0.6 ps along the row at ss"))
    if bench[1] in ONE_T0_MISSES else bench for bench in BENCHES])
def test_t0_is_one_along_its_sharing_axis(flop, latch, name, arc, axis):
    cell = flop if name == DFRTP else latch
    found = [own_t0(cell, arc, *slews) for slews in ends(cell, arc, axis, 2.5)]
    report = f"{arc}: t0 {found[0] * 1e3:.3f} and {found[1] * 1e3:.3f} ps at the ends of its line"
    print(report)
    assert abs(found[0] - found[1]) * 1e3 <= REFERENCE_PS, report


@pytest.mark.slow
@pytest.mark.parametrize("name, arc, axis", BENCHES)
def test_t0_of_a_line_follows_the_own_t0(flop, latch, name, arc, axis):
    cell = flop if name == DFRTP else latch
    low, high = ends(cell, arc, axis, 2.5)
    span = (low[2 - axis], high[2 - axis])
    shared = {}
    for middle in (0.05, 0.1, 0.3, 1.0, 2.5):
        slews = (2.5, middle) if axis == 1 else (middle, 2.5)
        point = cell.point(arc, *slews)
        line = point.reference(span, shared)
        own = own_t0(cell, arc, *slews)
        report = f"{arc} at {slews}: t0 of the line {line * 1e3:.3f} ps, own {own * 1e3:.3f} ps"
        print(report)
        assert abs(line - own) * 1e3 <= FALLBACK_PS, report
    assert len(shared) == 1


@pytest.mark.slow
def test_reference_span_must_hold_the_point(flop):
    point = flop.point("D:CLK:setup_rising", 2.5, 5.0)
    with pytest.raises(SearchError, match="outside the reference span"):
        point.reference((0.01, 2.5))


# ----------------------------------------------------------------------------
# One value whatever the search
# ----------------------------------------------------------------------------

@pytest.mark.slow
@pytest.mark.parametrize("shift", [WRONG_NS, -WRONG_NS])
def test_wrong_warm_bracket_falls_back_to_cold(flop, setup, shift):
    slews, cold, _ = setup
    half = flop.limits.warm_min_ps * 1e-3 / 2.0
    value, log, _ = flop.search("D:CLK:setup_rising", *slews, warm=(cold + shift, half))

    assert log["bracket"] == "cold", f"bracket {shift:+.1f} ns away was used: {log}"
    move_ps = abs(value - cold) * 1e3
    assert move_ps <= FALLBACK_PS, (
        f"cold {cold * 1e3:.4f} ps, after fallback {value * 1e3:.4f} ps ({move_ps:.4f} ps apart)")


@pytest.mark.slow
def test_setup_cold_warm_and_narrow_agree(flop, setup):
    slews, cold, cold_log = setup
    warm, warm_log, _ = flop.search("D:CLK:setup_rising", *slews, warm=(cold + 0.013, 0.0))
    narrow, narrow_log, _ = flop.search("D:CLK:setup_rising", *slews, narrow=cold)

    assert (warm_log["bracket"], narrow_log["bracket"]) == ("warm", "narrow")
    values = [cold * 1e3, warm * 1e3, narrow * 1e3]
    assert max(values) - min(values) <= WARM_PS, f"cold, warm, narrow: {values} ps"
    assert warm_log["probes"] < cold_log["probes"]


@pytest.mark.slow
def test_hold_cold_warm_and_narrow_agree_with_pinned_counts(flop):
    arc = "D:CLK:hold_rising"
    cold, cold_log, cold_count = flop.search(arc, *HOLD_POINT)
    warm, warm_log, warm_count = flop.search(arc, *HOLD_POINT, warm=(cold + 0.013, 0.0))
    narrow, narrow_log, narrow_count = flop.search(arc, *HOLD_POINT, narrow=cold)

    values = [cold * 1e3, warm * 1e3, narrow * 1e3]
    logs = {"cold": cold_log, "warm": warm_log, "narrow": narrow_log}
    counts = {kind: log["probes"] for kind, log in logs.items()}
    print(f"{arc} at {HOLD_POINT}: cold, warm, narrow {values} ps, probes {counts}")
    assert max(values) - min(values) <= WARM_PS, f"cold, warm, narrow: {values} ps"
    assert narrow == cold
    assert counts == HOLD_COUNTS
    assert [cold_count, warm_count, narrow_count] == [c + 2 for c in HOLD_COUNTS.values()]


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
