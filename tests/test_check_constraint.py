# ----------------------------------------------------------------------------
# test_check_constraint.py : independent constraint check
# ----------------------------------------------------------------------------

import dataclasses
import gzip
import itertools
import json
import re
from pathlib import Path

import pytest

from uvhat import cells
from uvhat.checks import constraint
from uvhat.checks.constraint import (STEPS, CheckError, Kind, LeftOut, Outcome, Point, boundary,
                                     check, confirm_run, judge, main, passes, read_point,
                                     read_results, reference_limit, runs, timeline, within,
                                     worst)
from uvhat.corner import parse as parse_corner
from uvhat.kit import Kit
from uvhat.tables import Table
from uvhat.testbench import read_netlist

ROOT    = Path(__file__).resolve().parent.parent
CASES   = Path(__file__).resolve().parent / "cases"
PENDING = ROOT / "signoff" / "pending"
DFRTP   = "sky130_fd_sc_hd__dfrtp_4"
DLXTP   = "sky130_fd_sc_hd__dlxtp_1"
CORNER  = "tt_100C_1v80"
OTHER   = "ss_125C_1v60"
VDD     = 1.8

# run 0 of the tt_100C_1v80 dfrtp_4 setup_rising deck at the kit grid point
FLOP_SETUP_RUN = """\
Doing analysis at TEMP = 100.000000 and TNOM = 27.000000
result 0 skew -3.66667E-09
result 0 edge_q 4.96404E-10
result 0 data_q 4.16307E-09
result 0 settle 1.31249E-08
result 0 late_high 1.8
result 0 late_low 1.71064
result 0 high 1.82905
result 0 low -0.0144311
result 0 start 2.01286E-08
result 0 final 1.8
"""

# run 0 of the tt_100C_1v80 dlxtp_1 hold_falling deck, output never switching
LATCH_HOLD_RUN = """\
Doing analysis at TEMP = 100.000000 and TNOM = 27.000000
result 0 skew 3.66667E-09
result 0 edge_q 
result 0 data_q 
result 0 settle 
result 0 late_high 
result 0 late_low 
result 0 high 0.000319631
result 0 low -0.000117447
result 0 start 1.53067E-08
result 0 final 1.53448E-08
"""


# ----------------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def written_folder(tmp_path_factory):
    """The committed tt_100C_1v80 validation libraries, copied to a folder of their own."""
    source = Path(__file__).resolve().parent.parent / "validate" / f"{CORNER}_extracted"
    folder = tmp_path_factory.mktemp("lib")
    for cell in (DFRTP, DLXTP):
        (folder / f"{cell}.lib").write_text((source / f"{cell}.lib").read_text())
    return folder


def setup_point(folder):
    cell = cells.load(DFRTP)
    return read_point(folder / f"{DFRTP}.lib", DFRTP, "setup_rising", "CLK", cell.outputs)


def group_of(text, timing_type):
    """Span of the timing group of pin D with the given timing_type."""
    end = text.index(f'timing_type : "{timing_type}"')
    start = text.rindex("timing ()", 0, end)
    return start, text.index("}", end)


# ----------------------------------------------------------------------------
# Limit and boundary
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("difference, passed", [(3.0, True), (-3.0, True), (3.1, False),
                                                (-3.1, False), (0.0, True)])
def test_limit_is_three_ps(difference, passed):
    assert within(difference) is passed


def test_boundary_same_in_both_orders():
    results = [(k, k >= 2) for k in range(-6, 7)]
    assert boundary(results) == 2
    assert boundary(list(reversed(results))) == 2


def test_boundary_skips_pass_below_a_failure():
    results = [(-3, False), (-2, True), (-1, False), (0, True), (1, True), (2, True), (3, True)]
    assert boundary(results) == 0
    assert boundary(list(reversed(results))) == 0


def test_boundary_none_when_largest_fails():
    assert boundary([(-1, True), (0, True), (1, False)]) is None
    assert boundary([(1, False), (0, True), (-1, True)]) is None


def test_boundary_every_pass_gives_smallest():
    assert boundary([(k, True) for k in range(6, -7, -1)]) == -6


def test_boundary_repeated_step_fails():
    with pytest.raises(CheckError, match="repeat"):
        boundary([(0, True), (0, False), (1, True)])


# ----------------------------------------------------------------------------
# Pass conditions
# ----------------------------------------------------------------------------

def flop_setup_values():
    return read_results(FLOP_SETUP_RUN, 1, 100.0)[0]


def test_flop_setup_delay_limit():
    kind = Kind.of("ff", "setup_rising", "rise_constraint", "fresh")
    values = flop_setup_values()
    assert passes(kind, values, values["edge_q"], VDD)
    assert not passes(kind, values, values["edge_q"] * (1 - 1e-6), VDD)


def test_flop_setup_final_band():
    kind = Kind.of("ff", "setup_rising", "rise_constraint", "held")
    values = flop_setup_values()
    limit = values["edge_q"] * 1.1
    assert passes(kind, dict(values, final=VDD * 0.9), limit, VDD)
    assert not passes(kind, dict(values, final=VDD * 0.9 - 1e-6), limit, VDD)
    assert not passes(kind, dict(values, edge_q=None), limit, VDD)


def test_latch_hold_band():
    kind = Kind.of("latch", "hold_falling", "rise_constraint", "closed")
    values = read_results(LATCH_HOLD_RUN, 1, 100.0)[0]
    assert passes(kind, values, None, VDD)
    assert passes(kind, dict(values, high=VDD * 0.1), None, VDD)
    assert not passes(kind, dict(values, high=VDD * 0.1 + 1e-6), None, VDD)
    assert not passes(kind, dict(values, low=-VDD * 0.1 - 1e-6), None, VDD)


def test_flop_hold_needs_settled_output():
    kind = Kind.of("ff", "hold_rising", "rise_constraint", "held")
    values = dict(flop_setup_values(), late_high=VDD * 0.1, late_low=0.0)
    limit = values["edge_q"] * 1.1
    assert passes(kind, values, limit, VDD)
    assert not passes(kind, dict(values, late_high=VDD * 0.1 + 1e-6), limit, VDD)
    assert not passes(kind, dict(values, settle=None), limit, VDD)


def test_kind_rejects_other_types():
    with pytest.raises(CheckError, match="recovery_rising"):
        Kind.of("ff", "recovery_rising")
    with pytest.raises(CheckError, match="statetable"):
        Kind.of("statetable", "setup_rising", "rise_constraint", "fresh")
    with pytest.raises(CheckError, match="rise_transition"):
        Kind.of("ff", "setup_rising", "rise_transition", "fresh")


# data edge, start level, output edge, captured level
KIND_LEVELS = [
    ("ff",    "setup_rising",  "rise_constraint", "rise", 0.0, "rise", 1.0),
    ("ff",    "setup_rising",  "fall_constraint", "fall", 1.0, "fall", 0.0),
    ("ff",    "hold_rising",   "rise_constraint", "rise", 1.0, "fall", 0.0),
    ("ff",    "hold_rising",   "fall_constraint", "fall", 0.0, "rise", 1.0),
    ("latch", "setup_falling", "rise_constraint", "rise", 0.0, "rise", 1.0),
    ("latch", "setup_falling", "fall_constraint", "fall", 1.0, "fall", 0.0),
    ("latch", "hold_falling",  "rise_constraint", "rise", 0.0, "rise", 0.0),
    ("latch", "hold_falling",  "fall_constraint", "fall", 1.0, "fall", 1.0),
]


@pytest.mark.parametrize("cell_kind, timing_type, table, data_edge, start, output_edge, captured",
                         KIND_LEVELS)
def test_kind_levels_follow_data_edge(cell_kind, timing_type, table, data_edge, start,
                                      output_edge, captured):
    for branch in constraint.branches(cell_kind):
        kind = Kind.of(cell_kind, timing_type, table, branch)
        assert (kind.data_edge, kind.start_level, kind.output_edge, kind.captured_level) == \
            (data_edge, start, output_edge, captured)
        assert Kind.of(cell_kind, timing_type, history=branch) == \
            Kind.of(cell_kind, timing_type, "rise_constraint", branch)


def test_latch_hold_band_data_falling():
    kind = Kind.of("latch", "hold_falling", "fall_constraint", "held")
    values = dict(read_results(LATCH_HOLD_RUN, 1, 100.0)[0], high=VDD, low=VDD * 0.9)
    assert passes(kind, values, None, VDD)
    assert not passes(kind, dict(values, low=VDD * 0.9 - 1e-6), None, VDD)
    assert not passes(kind, dict(values, high=VDD * 1.1 + 1e-6), None, VDD)
    assert not passes(Kind.of("latch", "hold_falling", "rise_constraint", "held"), values,
                      None, VDD)


def test_flop_setup_final_band_data_falling():
    kind = Kind.of("ff", "setup_rising", "fall_constraint", "fresh")
    values = flop_setup_values()
    limit = values["edge_q"] * 1.1
    assert passes(kind, dict(values, final=VDD * 0.1), limit, VDD)
    assert not passes(kind, dict(values, final=VDD * 0.1 + 1e-6), limit, VDD)
    assert not passes(kind, values, limit, VDD)


def test_flop_hold_settled_high_data_falling():
    kind = Kind.of("ff", "hold_rising", "fall_constraint", "fresh")
    values = dict(flop_setup_values(), late_high=VDD, late_low=VDD * 0.9)
    limit = values["edge_q"] * 1.1
    assert passes(kind, values, limit, VDD)
    assert not passes(kind, dict(values, late_low=VDD * 0.9 - 1e-6), limit, VDD)
    assert not passes(kind, dict(values, settle=None), limit, VDD)


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

def test_point_from_written_table(written_folder):
    point = setup_point(written_folder)
    text = (written_folder / f"{DFRTP}.lib").read_text()
    start, end = group_of(text, "setup_rising")
    table = text[text.index("rise_constraint", start):]
    rows = re.findall(r'"([-0-9., ]+)"', table[table.index("values"):])
    index_1, index_2 = numbers(table, "index_1"), numbers(table, "index_2")
    row, column = len(index_1) // 2, len(index_2) // 2
    assert point.table == "rise_constraint"
    assert point.related_slew == pytest.approx(index_1[row] * 1e-9)
    assert point.data_slew == pytest.approx(index_2[column] * 1e-9)
    assert point.value == pytest.approx(float(rows[row].split(",")[column]) * 1e-9)
    assert point.degrade == pytest.approx(0.10)
    assert point.load > 0


def numbers(table, name):
    """Values of the first index_1 or index_2 line in the text of a table."""
    return [float(v) for v in re.search(rf'{name} ?\("([^"]+)"', table).group(1).split(",")]


def whole_group(text, timing_type):
    """Span of the whole timing group of pin D with the given timing_type."""
    found = re.search(rf'timing_type\s*:\s*"{timing_type}"', text)
    start = text.rindex("timing ()", 0, found.start())
    depth, at = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[at], 0)
        if depth == 0:
            return start, at + 1
        at += 1


def without(text, timing_type, *tables):
    """Text with the named tables of one timing group of pin D cut out."""
    for table in tables:
        start, end = whole_group(text, timing_type)
        opening = text.index(f"{table} (", start, end)
        close = text.index("}", opening)
        text = text[:opening] + text[close + 1:]
    return text


def without_group(text, timing_type):
    """Text with one whole timing group of pin D cut out."""
    start, end = whole_group(text, timing_type)
    return text[:start] + text[end:]


def test_missing_rise_table_takes_fall(written_folder, tmp_path):
    text = (written_folder / f"{DFRTP}.lib").read_text()
    (tmp_path / f"{DFRTP}.lib").write_text(without(text, "setup_rising", "rise_constraint"))
    cell = cells.load(DFRTP)
    point = read_point(tmp_path / f"{DFRTP}.lib", DFRTP, "setup_rising", "CLK", cell.outputs)
    assert point.table == "fall_constraint"
    start, end = group_of(text, "setup_rising")
    table = text[text.index("fall_constraint", start):]
    rows = re.findall(r'"([-0-9., ]+)"', table[table.index("values"):])
    row, column = constraint.middle_index(numbers(table, "index_1"), numbers(table, "index_2"))
    assert point.value == pytest.approx(float(rows[row].split(",")[column]) * 1e-9)


def test_missing_table_fails(written_folder, tmp_path):
    text = (written_folder / f"{DFRTP}.lib").read_text()
    cut = without(text, "setup_rising", "rise_constraint", "fall_constraint")
    (tmp_path / f"{DFRTP}.lib").write_text(cut)
    cell = cells.load(DFRTP)
    with pytest.raises(LeftOut, match="no rise_constraint or fall_constraint"):
        read_point(tmp_path / f"{DFRTP}.lib", DFRTP, "setup_rising", "CLK", cell.outputs)


def test_missing_degrade_fails(written_folder, tmp_path):
    text = (written_folder / f"{DFRTP}.lib").read_text()
    start, end = group_of(text, "setup_rising")
    group = re.sub(r"violation_delay_degrade_pct\s*:[^;]*;", "", text[start:end])
    (tmp_path / f"{DFRTP}.lib").write_text(text[:start] + group + text[end:])
    cell = cells.load(DFRTP)
    with pytest.raises(CheckError, match="violation_delay_degrade_pct"):
        read_point(tmp_path / f"{DFRTP}.lib", DFRTP, "setup_rising", "CLK", cell.outputs)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(CheckError, match="does not exist"):
        read_point(tmp_path / f"{DFRTP}.lib", DFRTP, "setup_rising", "CLK", ["Q"])


# ----------------------------------------------------------------------------
# Middle point and left-out tables
# ----------------------------------------------------------------------------

FIXTURE = CASES / "constraint_dlxtp_1.lib"


def fixture_folder(folder, text=None):
    """Folder holding the dlxtp_1 fixture, or the given text of it, as the cell's library."""
    (folder / f"{DLXTP}.lib").write_text(FIXTURE.read_text() if text is None else text)
    return folder


def latch_point(folder, timing_type):
    cell = cells.load(DLXTP)
    return read_point(folder / f"{DLXTP}.lib", DLXTP, timing_type, "GATE", cell.outputs)


@pytest.mark.parametrize("rows, columns, point", [(3, 3, (1, 1)), (9, 12, (4, 6)),
                                                  (8, 6, (4, 3)), (20, 8, (10, 4)),
                                                  (1, 2, (0, 1))])
def test_middle_index(rows, columns, point):
    assert constraint.middle_index(list(range(rows)), list(range(columns))) == point


def test_point_middle_of_3_by_3(tmp_path):
    point = latch_point(fixture_folder(tmp_path), "hold_falling")
    assert point.table == "fall_constraint"
    assert (point.related_slew, point.data_slew) == (pytest.approx(0.5e-9), pytest.approx(0.5e-9))
    assert point.value == pytest.approx((-0.05 + 0.02 * 1 + 0.001 * 1) * 1e-9)


def test_point_middle_of_9_by_12(tmp_path):
    point = latch_point(fixture_folder(tmp_path), "setup_falling")
    assert point.table == "rise_constraint"
    assert point.related_slew == pytest.approx(0.1325e-9)
    assert point.data_slew == pytest.approx(0.1325e-9)
    assert point.value == pytest.approx((0.1 + 0.02 * 4 + 0.001 * 6) * 1e-9)
    assert point.load == pytest.approx(0.0005e-12)


def test_rise_left_out_takes_fall_9_by_12(tmp_path):
    text = without(FIXTURE.read_text(), "setup_falling", "rise_constraint")
    point = latch_point(fixture_folder(tmp_path, text), "setup_falling")
    assert point.table == "fall_constraint"
    assert point.value == pytest.approx((0.5 + 0.02 * 4 + 0.001 * 6) * 1e-9)


def test_garbled_fall_table_fails(tmp_path):
    text = FIXTURE.read_text()
    start, end = whole_group(text, "hold_falling")
    group = text[start:end].replace('"-0.0300, -0.0290, -0.0280", \\\n', "")
    assert group != text[start:end]
    fixture_folder(tmp_path, text[:start] + group + text[end:])
    with pytest.raises(CheckError, match="values are") as raised:
        latch_point(tmp_path, "hold_falling")
    assert not isinstance(raised.value, LeftOut)


@pytest.mark.parametrize("cut", ["tables", "group"])
def test_both_tables_missing_fail(tmp_path, cut):
    text = FIXTURE.read_text()
    if cut == "tables":
        text = without(text, "setup_falling", "rise_constraint", "fall_constraint")
    else:
        text = without_group(text, "setup_falling")
    fixture_folder(tmp_path, text)
    with pytest.raises(LeftOut, match="setup_falling"):
        latch_point(tmp_path, "setup_falling")
    outcome = check(DLXTP, "setup_falling", CORNER, tmp_path, tmp_path, "models.lib", tmp_path,
                    set(), "signoff/pending")
    assert not outcome.passed and not outcome.left_out
    assert "does not cover rise_constraint and fall_constraint of D:GATE:setup_falling" \
        in outcome.reason
    assert "FAIL" in outcome.line()


ARC_KEY = f"plan:accuracy:{DLXTP}/{CORNER}/D:GATE:setup_falling"


@pytest.mark.parametrize("keys, left_out", [
    ({ARC_KEY}, True),
    ({f"{ARC_KEY}:rise_constraint", f"{ARC_KEY}:fall_constraint"}, True),
    ({f"{ARC_KEY}:rise_constraint"}, False),
    ({f"{ARC_KEY}:fall_constraint"}, False),
    ({ARC_KEY.replace(CORNER, OTHER)}, False),
    ({ARC_KEY.replace("setup_falling", "hold_falling")}, False),
])
@pytest.mark.parametrize("cut", ["tables", "group"])
def test_both_tables_missing_on_pending(tmp_path, keys, left_out, cut):
    text = FIXTURE.read_text()
    if cut == "tables":
        text = without(text, "setup_falling", "rise_constraint", "fall_constraint")
    else:
        text = without_group(text, "setup_falling")
    fixture_folder(tmp_path, text)
    outcome = check(DLXTP, "setup_falling", CORNER, tmp_path, tmp_path, "models.lib", tmp_path,
                    keys, "signoff/pending")
    assert outcome.left_out is left_out
    assert not outcome.passed
    if left_out:
        assert outcome.line().endswith("  left out, on signoff/pending")
        assert "FAIL" not in outcome.line() and "PASS" not in outcome.line()
    else:
        assert "FAIL" in outcome.line()


def test_pending_not_asked_when_a_table_is_there(tmp_path):
    outcome = check(DLXTP, "hold_falling", CORNER, fixture_folder(tmp_path), tmp_path,
                    "models.lib", tmp_path, {ARC_KEY.replace("setup", "hold")}, "signoff/pending")
    assert not outcome.left_out and not outcome.passed
    assert outcome.table == "fall_constraint"
    assert "signoff extract" in outcome.reason


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def test_results_read():
    values = read_results(LATCH_HOLD_RUN, 1, 100.0)[0]
    assert values["skew"] == pytest.approx(3.66667e-9)
    assert values["edge_q"] is None
    assert values["high"] == pytest.approx(0.000319631)


def test_garbled_line_fails():
    garbled = FLOP_SETUP_RUN.replace("edge_q 4.96404E-10", "edge_q 4.96.404E-10")
    with pytest.raises(CheckError, match="garbled"):
        read_results(garbled, 1, 100.0)


def test_missing_line_fails():
    missing = FLOP_SETUP_RUN.replace("result 0 final 1.8\n", "")
    with pytest.raises(CheckError, match="no final"):
        read_results(missing, 1, 100.0)


def test_blank_required_value_fails():
    blank = FLOP_SETUP_RUN.replace("result 0 start 2.01286E-08", "result 0 start ")
    with pytest.raises(CheckError, match="did not measure start"):
        read_results(blank, 1, 100.0)


def test_missing_run_fails():
    with pytest.raises(CheckError, match="run 1"):
        read_results(FLOP_SETUP_RUN, 2, 100.0)


def test_wrong_temperature_fails():
    with pytest.raises(CheckError, match="27.0 C, requested 100.0 C"):
        read_results(FLOP_SETUP_RUN.replace("TEMP = 100.000000", "TEMP = 27.000000"), 1, 100.0)


# ----------------------------------------------------------------------------
# Stimulus and deck
# ----------------------------------------------------------------------------

KINDS = [(DFRTP, "setup_rising"), (DFRTP, "hold_rising"),
         (DLXTP, "setup_falling"), (DLXTP, "hold_falling")]

# each history branch of each kind
KIND_BRANCHES = [(cell_name, timing_type, branch) for cell_name, timing_type in KINDS
                 for branch in constraint.branches(cells.load(cell_name).kind)]
TYPE_BRANCHES = [(cell_kind, timing_type, branch)
                 for cell_kind, timing_type in [("ff", "setup_rising"), ("ff", "hold_rising"),
                                                ("latch", "setup_falling"),
                                                ("latch", "hold_falling")]
                 for branch in constraint.branches(cell_kind)]


def point_of(folder, cell_name, timing_type, branch=None):
    """Cell, kind and point of one arc; the branch is the cell's first by default, fresh
    for a flop and written for a latch."""
    cell = cells.load(cell_name)
    related = [a.related_pin for a in cell.arcs
               if a.pin == cell.data_pin and a.timing_type == timing_type]
    point = read_point(folder / f"{cell_name}.lib", cell_name, timing_type, related[0],
                       cell.outputs, cell.data_pin)
    branch = branch or constraint.branches(cell.kind)[0]
    return cell, Kind.of(cell.kind, timing_type, point.table, branch), point


@pytest.mark.parametrize("cell_kind, timing_type, branch", TYPE_BRANCHES)
def test_timeline_keeps_ramps_apart(written_folder, cell_kind, timing_type, branch):
    point = setup_point(written_folder)
    kind = Kind.of(cell_kind, timing_type, "rise_constraint", branch)
    ramp = point.related_slew / 0.6
    offsets = constraint.offsets(point)
    latest = constraint.latest_lead(point, kind)
    edges = set()
    for offset in offsets:
        probe = timeline(kind, ramp, ramp, offset, latest)
        edge = probe.related[-1][0] - ramp / 2
        edges.add(edge)
        constraint.pwl(probe.related, VDD)
        constraint.pwl(probe.data, VDD)
        start = probe.data[-2][0]
        assert start > probe.watch
        middle = start + ramp / 2
        assert (edge - middle if kind.setup else middle - edge) == pytest.approx(offset, abs=1e-15)
        assert probe.stop >= probe.data[-1][0] + constraint.TAIL_NS * 1e-9
        assert probe.stop >= probe.related[-1][0] + constraint.TAIL_NS * 1e-9
    assert offsets[0] == pytest.approx(constraint.distance(point))
    assert len(edges) == 1
    beyond = latest + 1e-12
    with pytest.raises(CheckError, match="latest lead"):
        timeline(kind, ramp, ramp, beyond if kind.setup else -beyond, latest)


@pytest.mark.parametrize("cell_kind, timing_type, branch", TYPE_BRANCHES)
@pytest.mark.parametrize("table", constraint.TABLES)
def test_timeline_data_levels(written_folder, cell_kind, timing_type, table, branch):
    point = setup_point(written_folder)
    kind = Kind.of(cell_kind, timing_type, table, branch)
    old, new = (0.0, 1.0) if table == "rise_constraint" else (1.0, 0.0)
    ramp = point.related_slew / 0.6
    probe = timeline(kind, ramp, ramp, point.value, constraint.latest_lead(point, kind))
    levels = [level for _, level in probe.data]
    if branch == "written":
        assert levels == [new, new, old, old, new]
    elif cell_kind == "latch" or branch == "held":
        assert levels == [old, old, new]
    elif timing_type.startswith("hold"):
        assert levels == [old, old, new, new, old, old, new]
    else:
        assert levels == [new, new, old, old, new]


def levels_of(text, pin):
    """Levels of the PWL that a run text alters the source of pin to."""
    found = re.search(rf"^alter @v_{pin}\[pwl\] = \[ ([^\]]+) \]", text, re.M).group(1).split()
    return [float(v) for v in found[1::2]]


# data falls, and the output edge and start level follow; the flop's decks are
# of its fresh branch and the latch's of its written branch
FALLING = [
    (DFRTP, "setup_rising",  0.0,      [0.0, 0.0, VDD, VDD, 0.0],           "fall", 0.09),
    (DFRTP, "hold_rising",   VDD,      [VDD, VDD, 0.0, 0.0, VDD, VDD, 0.0], "rise", 1.71),
    (DLXTP, "setup_falling", 0.0,      [0.0, 0.0, VDD, VDD, 0.0], "fall", 0.09),
    (DLXTP, "hold_falling",  VDD,      [0.0, 0.0, VDD, VDD, 0.0], "fall", 0.09),
]


@pytest.mark.parametrize("cell_name, timing_type, captured, data, output_edge, settled", FALLING)
def test_fall_constraint_deck_data_falls(written_folder, tmp_path, cell_name, timing_type,
                                         captured, data, output_edge, settled):
    text = (written_folder / f"{cell_name}.lib").read_text()
    (tmp_path / f"{cell_name}.lib").write_text(without(text, timing_type, "rise_constraint"))
    cell, kind, point = point_of(tmp_path, cell_name, timing_type)
    assert point.table == "fall_constraint"
    assert kind.captured_level * VDD == captured
    corner = parse_corner(CORNER)
    probes, texts = runs(point, kind, corner, cell, constraint.offsets(point), cell.data_pin)
    related, output = point.related_pin.lower(), cell.outputs[0].lower()
    for probe, run in zip(probes, texts):
        assert levels_of(run, "d") == data
        assert f"alter @v_d[pwl] = [ {constraint.pwl(probe.data, VDD)} ]" in run
        assert re.search(rf"^meas tran skew .* targ v\(d\) +val=0.9 fall=1 ", run, re.M)
        assert re.search(rf"^meas tran data_q trig v\(d\) +val=0.9 fall=1 .* "
                         rf"targ v\({output}\) val=0.9 {output_edge}=1 ", run, re.M)
        assert re.search(rf"^meas tran edge_q trig v\({related}\) .* "
                         rf"targ v\({output}\) val=0.9 {output_edge}=1 ", run, re.M)
        assert re.search(rf"^meas tran settle when v\({output}\)={settled:g} {output_edge}=1 ",
                         run, re.M)

    # the rise_constraint deck of the same arc keeps D rising
    cell, kind, point = point_of(written_folder, cell_name, timing_type)
    _, texts = runs(point, kind, corner, cell, [point.value], cell.data_pin)
    assert levels_of(texts[0], "d") == [VDD - level for level in data]
    assert re.search(r"^meas tran skew .* targ v\(d\) +val=0.9 rise=1 ", texts[0], re.M)


def test_fall_constraint_deck_source_starts_high(tmp_path):
    fixture_folder(tmp_path)
    cell, kind, point = point_of(tmp_path, DLXTP, "hold_falling", "closed")
    ports = ["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"]
    text, probes = constraint.deck(point, kind, parse_corner(CORNER), ports, "* netlist",
                                   "models.lib", cell, cell.data_pin)
    source = re.search(r"^v_d d 0 pwl\(([^)]+)\)", text, re.M).group(1).split()
    assert float(source[1]) == VDD
    assert text.count("alter @v_d[pwl]") == len(probes)


def numbered(text):
    return re.sub(r"\b(run|result) \d+\b", r"\1 N", text)


@pytest.mark.parametrize("cell_name, timing_type, branch", KIND_BRANCHES)
def test_offset_gives_one_run_text(written_folder, cell_name, timing_type, branch):
    cell, kind, point = point_of(written_folder, cell_name, timing_type, branch)
    corner = parse_corner(CORNER)
    d, v, ps = constraint.distance(point), point.value, 1e-12
    first  = runs(point, kind, corner, cell, [d, v - ps, v, v + ps], cell.data_pin)
    second = runs(point, kind, corner, cell, [d, v + 5 * ps, v], cell.data_pin)
    alone  = runs(point, kind, corner, cell, [v], cell.data_pin)
    assert first[1][2] == second[1][2]
    assert numbered(first[1][2]) == numbered(alone[1][0])

    # both sources and the stop of its own probe
    probe, text = first[0][2], first[1][2]
    assert probe == alone[0][0]
    related, data = point.related_pin.lower(), cell.data_pin.lower()
    assert f"alter @v_{related}[pwl] = [ {constraint.pwl(probe.related, VDD)} ]" in text
    assert f"alter @v_{data}[pwl] = [ {constraint.pwl(probe.data, VDD)} ]" in text
    assert re.search(rf"^tran \S+ {probe.stop:.12g} 0 ", text, re.M)
    assert re.search(rf"^tran \S+ {first[0][0].stop:.12g} 0 ", first[1][0], re.M)


@pytest.mark.parametrize("cell_name, timing_type, branch", KIND_BRANCHES)
@pytest.mark.parametrize("slews", ["point", "widest"])
def test_capture_window_after_settle(written_folder, cell_name, timing_type, branch, slews):
    cell, kind, point = point_of(written_folder, cell_name, timing_type, branch)
    if slews == "widest":
        point = dataclasses.replace(point, related_slew=1.5e-9, data_slew=1.5e-9)
    related_ramp, data_ramp = point.related_slew / 0.6, point.data_slew / 0.6
    latest = constraint.latest_lead(point, kind)
    later = point.value - 0.5e-9 if kind.setup else point.value + 0.5e-9
    probes = [timeline(kind, related_ramp, data_ramp, offset, latest)
              for offset in [*constraint.offsets(point), later]]
    first = probes[0]
    for probe in probes:
        state_end = max(probe.related[-3][0], probe.data[-3][0])
        capture = min(probe.related[-2][0], probe.data[-2][0])
        assert probe.watch - state_end >= constraint.SETTLE_NS * 1e-9 - 1e-18
        assert capture >= probe.watch + constraint.GAP_NS * 1e-9 - 1e-18

        # one stored-value age: only the constrained edge moves
        assert (probe.related, probe.data[:-2]) == (first.related, first.data[:-2])
    opening = min(min(probe.related[-2][0], probe.data[-2][0]) for probe in probes)
    assert opening == pytest.approx(first.watch + constraint.GAP_NS * 1e-9, abs=1e-18)


def test_deck_alters_both_sources_each_run(written_folder):
    cell, kind, point = point_of(written_folder, DFRTP, "hold_rising")
    corner = parse_corner(CORNER)
    ports = ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    text, probes = constraint.deck(point, kind, corner, ports, "* netlist", "models.lib",
                                   cell, cell.data_pin)
    assert text.startswith(f"* {DFRTP} hold_rising constraint check at {CORNER}\n")
    assert len(probes) == 2 * constraint.STEPS + 2
    assert text.count("alter @v_clk[pwl]") == len(probes)
    assert text.count("alter @v_d[pwl]") == len(probes)
    stops = re.findall(r"^tran \S+ (\S+) ", text, re.M)
    assert stops == [f"{probe.stop:.12g}" for probe in probes]


def test_missing_netlist_fails(written_folder, tmp_path):
    outcome = check(DFRTP, "setup_rising", CORNER, written_folder, tmp_path, "models.lib", tmp_path)
    assert not outcome.passed
    assert "signoff extract" in outcome.reason
    assert "FAIL" in outcome.line()


def test_malformed_corner_argument(capsys):
    assert main(["--corner", "tt_100C_1v80"]) == 2
    assert "NAME=FOLDER" in capsys.readouterr().err


def test_missing_folder_fails(tmp_path, capsys):
    assert main(["--corner", f"{CORNER}={tmp_path / 'none'}",
                 "--extracted", str(tmp_path), "--pending", str(PENDING)]) == 1
    output = capsys.readouterr().out
    assert output.count("FAIL") == len(constraint.CHECKS)
    assert "does not exist" in output
    assert f"0 passed, 0 left out, {len(constraint.CHECKS)} failed" in output


def lines_of(output):
    """Cell, timing_type and corner of each outcome line."""
    return [tuple(line.split()[i] for i in (0, 2, 4)) for line in output.splitlines()
            if line.startswith("sky130_fd_sc_hd__")]


def test_cells_at_limits_one_corner(tmp_path, capsys):
    assert main(["--corner", f"{CORNER}={tmp_path / 'none'}",
                 "--corner", f"{OTHER}={tmp_path / 'none'}",
                 "--cells-at", f"{OTHER}={DLXTP}",
                 "--extracted", str(tmp_path), "--pending", str(PENDING)]) == 1
    output = capsys.readouterr().out
    expected = [(cell, timing, CORNER) for cell, _, timing, _ in constraint.CHECKS]
    expected += [(DLXTP, "setup_falling", OTHER), (DLXTP, "hold_falling", OTHER)]
    expected += [(DLXTP, "hold_falling", OTHER), (DLXTP, "setup_falling", OTHER)]
    assert lines_of(output) == expected
    assert f"0 passed, 0 left out, {len(expected)} failed" in output


def test_cells_at_both_corners(tmp_path, capsys):
    assert main(["--corner", f"{CORNER}={tmp_path / 'none'}",
                 "--corner", f"{OTHER}={tmp_path / 'none'}",
                 "--cells-at", f"{CORNER}={DFRTP}", "--cells-at", f"{OTHER}={DLXTP},{DFRTP}",
                 "--extracted", str(tmp_path), "--pending", str(PENDING)]) == 1
    output = capsys.readouterr().out
    flop = [(cell, corner) for corner in (CORNER, OTHER)
            for cell, _, _, _ in constraint.CHECKS if cell == DFRTP]
    assert len(flop) == 10
    fixed = [(DFRTP, OTHER), (DLXTP, OTHER), (DLXTP, OTHER)]
    assert [line[::2] for line in lines_of(output)] == \
        flop + [(DLXTP, OTHER), (DLXTP, OTHER)] + fixed


@pytest.mark.parametrize("entries", [
    [f"{OTHER}={DLXTP}"],
    [f"{CORNER}="],
    [CORNER],
    [f"={DLXTP}"],
    [f"{CORNER}={DLXTP},"],
    [f"{CORNER}=,{DLXTP}"],
    [f"{CORNER}={DLXTP},{DLXTP}"],
    [f"{CORNER}=sky130_fd_sc_hd__dfxtp_1"],
    [f"{CORNER}={DLXTP}", f"{CORNER}={DFRTP}"],
])
def test_garbled_cells_at_fails(tmp_path, capsys, entries):
    argv = ["--corner", f"{CORNER}={tmp_path}", "--extracted", str(tmp_path),
            "--pending", str(PENDING)]
    for entry in entries:
        argv += ["--cells-at", entry]
    assert main(argv) == 2
    captured = capsys.readouterr()
    assert "--cells-at" in captured.err
    assert captured.out == ""


def test_missing_pending_file_fails(tmp_path, capsys):
    fixture_folder(tmp_path)
    assert main(["--corner", f"{CORNER}={tmp_path}", "--extracted", str(tmp_path),
                 "--pending", str(tmp_path / "pending")]) == 1
    output = capsys.readouterr().out
    assert output.startswith("FAIL  pending list")
    assert "constraint check:" not in output


def test_left_out_counted_apart(tmp_path, capsys):
    fixture_folder(tmp_path, without_group(FIXTURE.read_text(), "hold_falling"))
    (tmp_path / "pending").write_text(f"{ARC_KEY.replace('setup', 'hold')}   left out\n")
    assert main(["--corner", f"{CORNER}={tmp_path}", "--cells-at", f"{CORNER}={DLXTP}",
                 "--extracted", str(tmp_path), "--pending", str(tmp_path / "pending")]) == 1
    output = capsys.readouterr().out
    assert f"left out, on {tmp_path / 'pending'}" in output
    assert "0 passed, 1 left out, 1 failed" in output


def test_all_left_out_exits_zero(tmp_path, capsys):
    text = without_group(without_group(FIXTURE.read_text(), "hold_falling"), "setup_falling")
    fixture_folder(tmp_path, text)
    (tmp_path / "pending").write_text(f"# left out\n{ARC_KEY}   left out\n"
                                      f"{ARC_KEY.replace('setup', 'hold')}   left out\n")
    assert main(["--corner", f"{CORNER}={tmp_path}", "--cells-at", f"{CORNER}={DLXTP}",
                 "--extracted", str(tmp_path), "--pending", str(tmp_path / "pending")]) == 0
    output = capsys.readouterr().out
    assert output.count("left out, on") == 2
    assert "FAIL" not in output
    assert "0 passed, 2 left out, 0 failed" in output


def test_pending_defaults_to_signoff_pending(tmp_path, capsys, monkeypatch):
    fixture_folder(tmp_path, without_group(FIXTURE.read_text(), "hold_falling"))
    monkeypatch.chdir(tmp_path)
    assert main(["--corner", f"{CORNER}={tmp_path}", "--cells-at", f"{CORNER}={DLXTP}",
                 "--extracted", str(tmp_path)]) == 1
    assert "FAIL  pending list signoff/pending" in capsys.readouterr().out
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text(f"{ARC_KEY.replace('setup', 'hold')}  x\n")
    assert main(["--corner", f"{CORNER}={tmp_path}", "--cells-at", f"{CORNER}={DLXTP}",
                 "--extracted", str(tmp_path)]) == 1
    assert "left out, on signoff/pending" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Recovery, removal and pulse width
# ----------------------------------------------------------------------------

FLOP_FIXTURE = CASES / "constraint_dfrtp_4.lib"
EXTRACTED    = ROOT / "build" / "extracted"
FLOP_PORTS   = ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
PULSE_KEY    = f"plan:accuracy:{DFRTP}/{CORNER}/CLK:CLK:min_pulse_width"
RECOVERY_KEY = f"plan:accuracy:{DFRTP}/{CORNER}/RESET_B:CLK:recovery_rising"
SLEW         = 0.01e-9
RAMP         = SLEW / 0.6

# run 0 of the tt_100C_1v80 dfrtp_4 CLK low-pulse decks at 0.01 ns: the
# reference pulse of r + 2 ns with D low, then with D high
WIDTH_RUN_LOW = """\
Doing analysis at TEMP = 100.000000 and TNOM = 27.000000
result 0 width 2.01667E-09
result 0 lead_q 2.47503E-09
result 0 trail_q 4.58366E-10
result 0 settle 8.56024E-09
result 0 late_high 0.0785569
result 0 late_low 1.28388E-08
result 0 start 1.8
result 0 final 1.28388E-08
"""

WIDTH_RUN_HIGH = """\
Doing analysis at TEMP = 100.000000 and TNOM = 27.000000
result 0 width 2.01667E-09
result 0 lead_q 2.39216E-09
result 0 trail_q 3.75492E-10
result 0 settle 8.47875E-09
result 0 late_high 1.8
result 0 late_low 1.74193
result 0 start 1.28442E-08
result 0 final 1.8
"""


def flop_folder(folder, text=None):
    """Folder holding the dfrtp_4 fixture, or the given text of it, as the cell's library."""
    (folder / f"{DFRTP}.lib").write_text(FLOP_FIXTURE.read_text() if text is None else text)
    return folder


def flop_point(folder, timing_type, table):
    cell = cells.load(DFRTP)
    arc = constraint.constrained_arc(cell, timing_type)
    return read_point(folder / f"{DFRTP}.lib", DFRTP, timing_type, arc.related_pin,
                      cell.outputs, arc.pin, (table,))


def pulse_point(value):
    return Point(cell=DFRTP, timing_type="min_pulse_width", related_pin="CLK",
                 related_slew=SLEW, data_slew=SLEW, value=value, degrade=0.10,
                 load=0.0005e-12, table="fall_constraint")


def width_values(text, kind):
    return read_results(text, 1, 100.0, kind.measures, kind.required)[0]


# timing_type, history, recovery, captured level, clock edge before the window
CLEAR_KINDS = [
    ("recovery_rising", "clocked", True,  1.0, True),
    ("recovery_rising", "held",    True,  1.0, False),
    ("removal_rising",  "clocked", False, 0.0, True),
    ("removal_rising",  "held",    False, 0.0, False),
]


@pytest.mark.parametrize("timing_type, history, early, captured, clocked", CLEAR_KINDS)
def test_clear_kind(timing_type, history, early, captured, clocked):
    kind = Kind.of("ff", timing_type, "rise_constraint", history, 1)
    assert (kind.clear, kind.setup, kind.captured_level, kind.clocked) == \
        (True, early, captured, clocked)
    assert (kind.data_edge, kind.start_level, kind.output_start, kind.output_edge) == \
        ("rise", 0.0, 0.0, "rise")
    assert kind.measures == constraint.MEASURES and not kind.pulse
    assert kind.name.endswith(f"history {history}")


# cell kind, table, data level, output moves at the leading edge, edges, output edge
PULSE_KINDS = [
    ("ff",    "fall_constraint", 0, False, ("fall", "rise"), "fall"),
    ("ff",    "fall_constraint", 1, False, ("fall", "rise"), "rise"),
    ("ff",    "rise_constraint", 0, True,  ("rise", "fall"), "fall"),
    ("latch", "rise_constraint", 1, True,  ("rise", "fall"), "rise"),
]


@pytest.mark.parametrize("cell_kind, table, level, leading, edges, output_edge", PULSE_KINDS)
def test_pulse_kind(cell_kind, table, level, leading, edges, output_edge):
    kind = Kind.of(cell_kind, "min_pulse_width", table, level=level)
    assert kind.pulse and not kind.clear and not kind.setup
    assert (kind.leading, kind.pulse_edges, kind.output_edge) == (leading, edges, output_edge)
    assert (kind.output_start, kind.captured_level) == (1.0 - level, float(level))
    assert (kind.measures, kind.required) == (constraint.WIDTH_MEASURES,
                                              constraint.WIDTH_REQUIRED)


@pytest.mark.parametrize("cell_kind, timing_type, table, history, level, message", [
    ("ff",         "recovery_rising", "rise_constraint", None,      1,    "needs a history"),
    ("ff",         "removal_rising",  "rise_constraint", "reset",   1,    "needs a history"),
    ("ff",         "recovery_rising", "fall_constraint", "held",    1,    "release"),
    ("latch",      "removal_rising",  "rise_constraint", "held",    1,    "applies to a flop"),
    ("ff",         "recovery_rising", "rise_constraint", "clocked", 0,    "data level 1"),
    ("ff",         "removal_rising",  "rise_constraint", "clocked", None, "data level 1"),
    ("ff",         "setup_rising",    "rise_constraint", "clocked", None, "history branch"),
    ("latch",      "hold_falling",    "rise_constraint", None,      None, "history branch"),
    ("ff",         "hold_rising",     "rise_constraint", "fresh",   1,    "no data level"),
    ("ff",         "min_pulse_width", "fall_constraint", None,      None, "data level 0 or 1"),
    ("ff",         "min_pulse_width", "fall_constraint", "held",    1,    "no history"),
    ("latch",      "min_pulse_width", "fall_constraint", None,      1,    "high pulse"),
    ("clock_gate", "min_pulse_width", "fall_constraint", None,      1,    "clock gate"),
    ("ff",         "min_pulse_width", "cell_rise",       None,      1,    "cell_rise"),
    ("ff",         "skew_rising",     "rise_constraint", None,      None, "skew_rising"),
])
def test_new_kinds_reject(cell_kind, timing_type, table, history, level, message):
    with pytest.raises(CheckError, match=message):
        Kind.of(cell_kind, timing_type, table, history, level)


def test_constrained_arc_pins():
    cell = cells.load(DFRTP)
    found = [constraint.constrained_arc(cell, timing).pin
             for timing in ("setup_rising", "recovery_rising", "removal_rising", "min_pulse_width")]
    assert found == ["D", "RESET_B", "RESET_B", "CLK"]
    with pytest.raises(CheckError, match="0 recovery_rising arcs on no pin"):
        constraint.constrained_arc(cells.load(DLXTP), "recovery_rising")


# ----------------------------------------------------------------------------
# Decks of one check: histories and data levels
# ----------------------------------------------------------------------------

def test_clear_cases_are_both_histories(tmp_path):
    cell = cells.load(DFRTP)
    point = flop_point(flop_folder(tmp_path), "recovery_rising", "rise_constraint")
    arc = constraint.constrained_arc(cell, "recovery_rising")
    found = constraint.cases(cell, arc, point)
    assert [(name, side) for name, side, _ in found] == [("clocked", {"D": 1}), ("held", {"D": 1})]
    assert [kind.history for _, _, kind in found] == ["clocked", "held"]


@pytest.mark.parametrize("keep, message", [([0], "larger of clocked and held"),
                                           ([1], "larger of clocked and held"),
                                           ([0, 0], "repeat")])
def test_clear_cases_need_both_histories(tmp_path, keep, message):
    cell = cells.load(DFRTP)
    point = flop_point(flop_folder(tmp_path), "removal_rising", "rise_constraint")
    arc = constraint.constrained_arc(cell, "removal_rising")
    cut = dataclasses.replace(arc, sides=[arc.sides[i] for i in keep])
    with pytest.raises(CheckError, match=message):
        constraint.cases(cell, cut, point)


def test_pulse_cases_are_both_data_levels(tmp_path):
    cell = cells.load(DFRTP)
    point = flop_point(flop_folder(tmp_path), "min_pulse_width", "fall_constraint")
    arc = constraint.constrained_arc(cell, "min_pulse_width")
    found = constraint.cases(cell, arc, point)
    assert [(name, side) for name, side, _ in found] == [
        ("D=0", {"D": 0, "RESET_B": 1}), ("D=1", {"D": 1, "RESET_B": 1})]
    assert [kind.level for _, _, kind in found] == [0.0, 1.0]


@pytest.mark.parametrize("name", ["sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlclkp_1"])
def test_latch_pulse_in_its_histories_is_refused(tmp_path, name):
    # the pulse deck has no written or closed history; the point is not used
    cell = cells.load(name)
    arc = [a for a in cell.arcs if a.is_pulse][0]
    point = flop_point(flop_folder(tmp_path), "min_pulse_width", "fall_constraint")
    with pytest.raises(CheckError, match="steps none of them"):
        constraint.cases(cell, arc, point)


# ----------------------------------------------------------------------------
# One-axis pulse-width table
# ----------------------------------------------------------------------------

def test_pulse_point_at_smallest_slew_above_r(tmp_path):
    folder = flop_folder(tmp_path)
    low = flop_point(folder, "min_pulse_width", "fall_constraint")
    assert (low.table, low.related_pin) == ("fall_constraint", "CLK")
    assert low.related_slew == low.data_slew == pytest.approx(SLEW)
    assert low.value == pytest.approx(0.22e-9)
    assert (low.degrade, low.load) == (pytest.approx(0.10), pytest.approx(0.0005e-12))
    assert flop_point(folder, "min_pulse_width", "rise_constraint").value == \
        pytest.approx(0.2e-9)


def test_recovery_point_read_on_the_clear_pin(tmp_path):
    point = flop_point(flop_folder(tmp_path), "recovery_rising", "rise_constraint")
    assert (point.related_pin, point.table) == ("CLK", "rise_constraint")
    assert point.value == pytest.approx((-0.3 + 0.02 + 0.001) * 1e-9)
    point = flop_point(tmp_path, "removal_rising", "rise_constraint")
    assert point.value == pytest.approx((0.4 + 0.02 + 0.001) * 1e-9)


@pytest.mark.parametrize("widths, index", [
    ([0.2, 0.8333333333, 2.5],           0),
    ([0.01 / 0.6, 0.9, 2.5],             1),
    ([0.01 / 0.6, 0.8333333333, 2.6],    2),
    ([0.01 / 0.6, 0.8333333333, 2.5],    1),
])
def test_pulse_index(widths, index):
    assert constraint.pulse_index([0.01, 0.5, 1.5], widths, 1e-6) == index


def test_pulse_index_below_r_fails():
    with pytest.raises(CheckError, match="below the narrowest pulse"):
        constraint.pulse_index([0.01, 0.5, 1.5], [0.2, 0.8333, 2.5], 1e-6)


def test_pulse_point_every_width_at_r_takes_middle(tmp_path):
    text = FLOP_FIXTURE.read_text().replace('"0.2200, 0.8333333333, 2.5"',
                                            '"0.01666666667, 0.8333333333, 2.5"')
    point = flop_point(flop_folder(tmp_path, text), "min_pulse_width", "fall_constraint")
    assert point.related_slew == pytest.approx(0.5e-9)
    assert point.value == pytest.approx(0.5e-9 / 0.6)


LOW_PULSE_ROW = '"0.2200, 0.8333333333, 2.5"'


@pytest.mark.parametrize("row, message", [
    ('"0.2200, 0.8333333333"',                 "values are"),
    ('"0.2200, 0.8333333333, 2.5", "1, 2, 3"', "values are"),
    ('"0.22x0, 0.8333333333, 2.5"',            "lacks readable"),
    ('"0.0100, 0.8333333333, 2.5"',            "below the narrowest"),
])
def test_garbled_pulse_table_fails(tmp_path, row, message):
    text = FLOP_FIXTURE.read_text()
    assert text.count(LOW_PULSE_ROW) == 1
    flop_folder(tmp_path, text.replace(LOW_PULSE_ROW, row))
    with pytest.raises(CheckError, match=message) as raised:
        flop_point(tmp_path, "min_pulse_width", "fall_constraint")
    assert not isinstance(raised.value, LeftOut)


def test_pulse_table_with_two_axes_fails(tmp_path):
    text = FLOP_FIXTURE.read_text()
    start, end = whole_group(text, "min_pulse_width")
    group = text[start:end].replace('values ( \\\n                        "0.2200',
                                    'index_2 ("0.01, 0.5, 1.5");\n'
                                    '                    values ( \\\n'
                                    '                        "0.2200')
    assert group != text[start:end]
    flop_folder(tmp_path, text[:start] + group + text[end:])
    with pytest.raises(CheckError, match="one axis"):
        flop_point(tmp_path, "min_pulse_width", "fall_constraint")
    assert flop_point(tmp_path, "min_pulse_width", "rise_constraint").value == \
        pytest.approx(0.2e-9)


def test_missing_pulse_table_is_left_out(tmp_path):
    flop_folder(tmp_path, without(FLOP_FIXTURE.read_text(), "min_pulse_width", "fall_constraint"))
    with pytest.raises(LeftOut, match="holds no fall_constraint$"):
        flop_point(tmp_path, "min_pulse_width", "fall_constraint")


@pytest.mark.parametrize("keys, left_out", [
    ({PULSE_KEY}, True),
    ({f"{PULSE_KEY}:fall_constraint"}, True),
    ({f"{PULSE_KEY}:rise_constraint"}, False),
    ({PULSE_KEY.replace(CORNER, OTHER)}, False),
    ({PULSE_KEY.replace("CLK:CLK", "RESET_B:RESET_B")}, False),
    (set(), False),
])
@pytest.mark.parametrize("cut", ["table", "group"])
def test_pulse_table_left_out_on_pending(tmp_path, keys, left_out, cut):
    text = FLOP_FIXTURE.read_text()
    if cut == "table":
        text = without(text, "min_pulse_width", "fall_constraint")
    else:
        text = without_group(text, "min_pulse_width")
    flop_folder(tmp_path, text)
    outcome = check(DFRTP, "min_pulse_width", CORNER, tmp_path, tmp_path, "models.lib",
                    tmp_path, keys, "signoff/pending", ("fall_constraint",))
    assert outcome.left_out is left_out and not outcome.passed
    if left_out:
        assert outcome.line().endswith("  left out, on signoff/pending")
    else:
        assert "FAIL" in outcome.line()
        assert "does not cover fall_constraint of CLK:CLK:min_pulse_width" in outcome.reason


@pytest.mark.parametrize("keys, left_out", [({RECOVERY_KEY}, True),
                                            ({f"{RECOVERY_KEY}:rise_constraint"}, True),
                                            ({RECOVERY_KEY.replace("recovery", "removal")}, False)])
def test_recovery_group_left_out_on_pending(tmp_path, keys, left_out):
    flop_folder(tmp_path, without_group(FLOP_FIXTURE.read_text(), "recovery_rising"))
    outcome = check(DFRTP, "recovery_rising", CORNER, tmp_path, tmp_path, "models.lib",
                    tmp_path, keys, "signoff/pending", ("rise_constraint",))
    assert outcome.left_out is left_out and not outcome.passed


def test_pulse_check_reaches_the_netlist(tmp_path):
    outcome = check(DFRTP, "min_pulse_width", CORNER, flop_folder(tmp_path), tmp_path,
                    "models.lib", tmp_path, set(), "signoff/pending", ("fall_constraint",))
    assert (outcome.table, outcome.point) == ("fall_constraint", "0.01")
    assert outcome.value == pytest.approx(0.22e-9)
    assert not outcome.passed and "signoff extract" in outcome.reason


# ----------------------------------------------------------------------------
# Worst deck and limit
# ----------------------------------------------------------------------------

def test_worst_takes_larger_boundary_in_both_orders():
    assert worst([2, -STEPS]) == worst([-STEPS, 2]) == 2
    assert worst([-3, -1]) == worst([-1, -3]) == -1


def test_worst_none_when_one_deck_never_passes():
    assert worst([None, 2]) is None
    assert worst([2, None]) is None


def test_worst_of_no_deck_fails():
    with pytest.raises(CheckError, match="no deck"):
        worst([])


def passing_from(first):
    """Stepped results passing from step first up."""
    return [(k, k >= first) for k in range(-STEPS, STEPS + 1)]


# first passing step of the clocked and held decks, worst step, verdict
HISTORY_STEPS = [
    (3,          -STEPS,     3,    True),
    (-STEPS,     3,          3,    True),
    (-3,         -4,         -3,   True),
    (-4,         -3,         -3,   True),
    (4,          -STEPS,     4,    False),
    (-STEPS,     4,          4,    False),
    (-4,         -STEPS,     -4,   False),
    (-STEPS,     -STEPS,     None, False),
    (STEPS + 1,  -STEPS,     None, False),
    (-STEPS,     STEPS + 1,  None, False),
]


@pytest.mark.parametrize("clocked, held, found, passed", HISTORY_STEPS)
def test_history_boundary_judged(clocked, held, found, passed):
    decks = [boundary(passing_from(clocked)), boundary(passing_from(held))]
    notes = ", ".join(f"{name} {constraint.described(k)}"
                      for name, k in zip(("clocked", "held"), decks))
    outcome = judge(Outcome(DFRTP, "recovery_rising", CORNER, value=-0.2e-9), worst(decks), notes)
    assert outcome.passed is passed
    assert outcome.difference == (None if found is None else found * constraint.STEP_PS)
    assert notes in outcome.reason
    if found is None:
        assert outcome.boundary is None and "boundary more than 6 ps" in outcome.reason
    elif passed:
        assert outcome.boundary == pytest.approx(-0.2e-9 + found * 1e-12)
        assert "PASS" in outcome.line()
    else:
        assert outcome.reason.startswith("more than 3 ps from the table")


def test_described_boundaries():
    assert [constraint.described(k) for k in (None, -STEPS, 0, 2, -5)] == \
        ["> +6 ps", "<= -6 ps", "+0 ps", "+2 ps", "-5 ps"]


def test_widths_below_r_are_not_run():
    point = pulse_point(RAMP + 2e-12)
    found, steps = constraint.widths(point)
    assert steps == list(range(-2, STEPS + 1))
    assert found[0] == pytest.approx(RAMP + constraint.SPARE_NS * 1e-9)
    assert found[1:] == [pytest.approx(point.value + k * 1e-12) for k in steps]
    assert constraint.stepped_boundary(steps, [True] * len(steps)) == -2
    assert constraint.stepped_boundary(steps, [False] + [True] * (len(steps) - 1)) == -1
    with pytest.raises(CheckError, match="stepped runs"):
        constraint.stepped_boundary(steps, [True])


# ----------------------------------------------------------------------------
# Pass conditions of the new kinds
# ----------------------------------------------------------------------------

def test_removal_output_stands():
    kind = Kind.of("ff", "removal_rising", "rise_constraint", "held", 1)
    values = read_results(LATCH_HOLD_RUN, 1, 100.0)[0]
    assert reference_limit(kind, values, 0.10) is None
    assert passes(kind, values, None, VDD)
    assert passes(kind, dict(values, high=VDD * 0.1), None, VDD)
    assert not passes(kind, dict(values, high=VDD * 0.1 + 1e-6), None, VDD)
    assert not passes(kind, dict(values, low=-VDD * 0.1 - 1e-6), None, VDD)


def test_recovery_delay_and_capture():
    kind = Kind.of("ff", "recovery_rising", "rise_constraint", "clocked", 1)
    values = flop_setup_values()
    limit = reference_limit(kind, values, 0.10)
    assert limit == pytest.approx(values["edge_q"] * 1.1)
    assert passes(kind, dict(values, edge_q=limit), limit, VDD)
    assert not passes(kind, dict(values, edge_q=limit * (1 + 1e-6)), limit, VDD)
    assert not passes(kind, dict(values, final=VDD * 0.9 - 1e-6), limit, VDD)


@pytest.mark.parametrize("text, level", [(WIDTH_RUN_LOW, 0), (WIDTH_RUN_HIGH, 1)])
def test_pulse_delay_from_trailing_edge(text, level):
    kind = Kind.of("ff", "min_pulse_width", "fall_constraint", level=level)
    values = width_values(text, kind)
    limit = reference_limit(kind, values, 0.10)
    assert limit == pytest.approx(values["trail_q"] * 1.1)
    assert passes(kind, values, limit, VDD)
    assert passes(kind, dict(values, trail_q=limit), limit, VDD)
    assert not passes(kind, dict(values, trail_q=limit * (1 + 1e-6)), limit, VDD)
    assert not passes(kind, dict(values, trail_q=None), limit, VDD)
    assert not passes(kind, dict(values, settle=None), limit, VDD)
    assert not passes(kind, values, None, VDD)


def test_pulse_output_stays_at_new_level():
    kind = Kind.of("ff", "min_pulse_width", "fall_constraint", level=1)
    values = width_values(WIDTH_RUN_HIGH, kind)
    limit = values["trail_q"] * 1.1
    assert passes(kind, dict(values, late_low=VDD * 0.9), limit, VDD)
    assert not passes(kind, dict(values, late_low=VDD * 0.9 - 1e-6), limit, VDD)
    low = Kind.of("ff", "min_pulse_width", "fall_constraint", level=0)
    assert not passes(low, values, limit, VDD)


def test_leading_pulse_timed_from_leading_edge():
    kind = Kind.of("ff", "min_pulse_width", "rise_constraint", level=1)
    values = width_values(WIDTH_RUN_HIGH, kind)
    assert reference_limit(kind, values, 0.10) == pytest.approx(values["lead_q"] * 1.1)


def test_pulse_width_confirmed():
    kind = Kind.of("ff", "min_pulse_width", "fall_constraint", level=0)
    values = width_values(WIDTH_RUN_LOW, kind)
    width = RAMP + constraint.SPARE_NS * 1e-9
    confirm_run(kind, values, width, VDD, 0)
    with pytest.raises(CheckError, match="made a pulse of"):
        confirm_run(kind, values, width + 0.2e-12, VDD, 0)
    with pytest.raises(CheckError, match="started with the output"):
        confirm_run(kind, dict(values, start=0.0), width, VDD, 0)


def test_width_results_read_strictly():
    kind = Kind.of("ff", "min_pulse_width", "fall_constraint", level=0)
    blank = WIDTH_RUN_LOW.replace("result 0 width 2.01667E-09", "result 0 width ")
    with pytest.raises(CheckError, match="did not measure width"):
        width_values(blank, kind)
    with pytest.raises(CheckError, match="no final"):
        width_values(WIDTH_RUN_LOW.replace("result 0 final 1.28388E-08\n", ""), kind)
    with pytest.raises(CheckError, match="unexpected"):
        width_values(FLOP_SETUP_RUN, kind)


# ----------------------------------------------------------------------------
# Stimulus and deck of the new kinds
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("timing_type, history", [("recovery_rising", "clocked"),
                                                  ("recovery_rising", "held"),
                                                  ("removal_rising", "clocked"),
                                                  ("removal_rising", "held")])
def test_clear_offset_gives_one_run_text(tmp_path, timing_type, history):
    cell = cells.load(DFRTP)
    point = flop_point(flop_folder(tmp_path), timing_type, "rise_constraint")
    kind = Kind.of("ff", timing_type, "rise_constraint", history, 1)
    corner = parse_corner(CORNER)
    d, v, ps = constraint.distance(point), point.value, 1e-12
    first  = runs(point, kind, corner, cell, [d, v - ps, v, v + ps], "RESET_B")
    second = runs(point, kind, corner, cell, [d, v + 5 * ps, v], "RESET_B")
    alone  = runs(point, kind, corner, cell, [v], "RESET_B")
    assert first[1][2] == second[1][2]
    assert numbered(first[1][2]) == numbered(alone[1][0])
    assert first[0][2] == alone[0][0]

    # RESET_B released once, CLK pulsed before the window only when clocked
    text = first[1][2]
    assert levels_of(text, "reset_b") == [0.0, 0.0, VDD]
    clocked = [0.0, 0.0, VDD, VDD, 0.0, 0.0, VDD]
    assert levels_of(text, "clk") == (clocked if history == "clocked" else [0.0, 0.0, VDD])
    assert "alter @v_d[" not in text
    assert re.search(r"^meas tran skew .* targ v\(reset_b\) +val=0.9 rise=1 ", text, re.M)
    assert re.search(r"^meas tran edge_q trig v\(clk\) .* targ v\(q\) val=0.9 rise=1 ", text,
                     re.M)


@pytest.mark.parametrize("timing_type", ["recovery_rising", "removal_rising"])
@pytest.mark.parametrize("offset", [-0.5e-9, 0.5e-9])
def test_clear_window_after_settle(timing_type, offset):
    ramp = 0.5e-9 / 0.6
    for history in ("clocked", "held"):
        kind = Kind.of("ff", timing_type, "rise_constraint", history, 1)
        probe = timeline(kind, ramp, ramp, offset)
        capture = min(probe.related[-2][0], probe.data[-2][0])
        assert capture == pytest.approx(probe.watch + constraint.GAP_NS * 1e-9, abs=1e-18)
        state_end = probe.related[-3][0]
        assert capture - state_end >= constraint.SETTLE_NS * 1e-9 - 1e-18
        edge = probe.related[-1][0] - ramp / 2
        middle = probe.data[-1][0] - ramp / 2
        assert (edge - middle if kind.setup else middle - edge) == pytest.approx(offset,
                                                                                 abs=1e-15)


def test_clear_deck_sources(tmp_path):
    cell = cells.load(DFRTP)
    point = flop_point(flop_folder(tmp_path), "recovery_rising", "rise_constraint")
    kind = Kind.of("ff", "recovery_rising", "rise_constraint", "held", 1)
    text, probes = constraint.deck(point, kind, parse_corner(CORNER), FLOP_PORTS, "* netlist",
                                   "models.lib", cell, "RESET_B", {"D": 1}, "held")
    assert text.startswith(f"* {DFRTP} recovery_rising constraint check at {CORNER}, held\n")
    assert re.search(r"^v_d d 0 1.8$", text, re.M)
    assert re.search(r"^v_reset_b reset_b 0 pwl\(0 0 ", text, re.M)
    assert re.search(r"^v_clk clk 0 pwl\(0 0 ", text, re.M)
    assert len(probes) == 2 * STEPS + 2
    assert text.count("alter @v_reset_b[pwl]") == text.count("alter @v_clk[pwl]") == len(probes)


@pytest.mark.parametrize("level", [0, 1])
def test_width_gives_one_run_text(tmp_path, level):
    cell = cells.load(DFRTP)
    point = flop_point(flop_folder(tmp_path), "min_pulse_width", "fall_constraint")
    kind = Kind.of("ff", "min_pulse_width", "fall_constraint", level=level)
    corner = parse_corner(CORNER)
    reference, v, ps = RAMP + constraint.SPARE_NS * 1e-9, point.value, 1e-12
    first  = runs(point, kind, corner, cell, [reference, v - ps, v, v + ps], "D")
    second = runs(point, kind, corner, cell, [reference, v + 5 * ps, v], "D")
    alone  = runs(point, kind, corner, cell, [v], "D")
    assert first[1][2] == second[1][2]
    assert numbered(first[1][2]) == numbered(alone[1][0])
    assert first[0][2] == alone[0][0]

    # CLK edge to load the old level, D to the new one, then the low pulse
    text, probe = first[1][2], first[0][2]
    assert levels_of(text, "clk") == [0.0, 0.0, VDD, VDD, 0.0, 0.0, VDD]
    assert levels_of(text, "d") == [(1 - level) * VDD, (1 - level) * VDD, level * VDD]
    watch, edge = f"{probe.watch:.12g}", "rise" if level else "fall"
    assert re.search(rf"^meas tran width +trig v\(clk\) val=0.9 fall=1 +td={watch} "
                     rf"targ v\(clk\) +val=0.9 rise=1 +td={watch}$", text, re.M)
    assert re.search(rf"^meas tran trail_q trig v\(clk\) val=0.9 rise=1 td={watch} "
                     rf"targ v\(q\) val=0.9 {edge}=1 td={watch}$", text, re.M)
    assert re.search(rf"^tran \S+ {probe.stop:.12g} 0 ", text, re.M)


def test_pulse_deck_sources(tmp_path):
    cell = cells.load(DFRTP)
    point = flop_point(flop_folder(tmp_path), "min_pulse_width", "fall_constraint")
    kind = Kind.of("ff", "min_pulse_width", "fall_constraint", level=0)
    text, probes = constraint.deck(point, kind, parse_corner(CORNER), FLOP_PORTS, "* netlist",
                                   "models.lib", cell, "D", {"D": 0, "RESET_B": 1}, "D=0")
    assert text.startswith(f"* {DFRTP} min_pulse_width constraint check at {CORNER}, D=0\n")
    assert re.search(r"^v_reset_b reset_b 0 1.8$", text, re.M)
    assert re.search(r"^v_d d 0 pwl\(0 1.8 ", text, re.M)
    assert len(probes) == 2 * STEPS + 2
    assert text.count("alter @v_clk[pwl]") == len(probes)
    with pytest.raises(CheckError, match="no level for input RESET_B"):
        constraint.deck(point, kind, parse_corner(CORNER), FLOP_PORTS, "* netlist",
                        "models.lib", cell, "D", {"D": 0}, "D=0")


@pytest.mark.parametrize("cell_kind, table", [("ff", "fall_constraint"), ("ff", "rise_constraint"),
                                              ("latch", "rise_constraint")])
@pytest.mark.parametrize("width", [RAMP, 0.2e-9, 2.0e-9])
def test_pulse_timeline(cell_kind, table, width):
    kind = Kind.of(cell_kind, "min_pulse_width", table, level=1)
    probe = constraint.pulse_timeline(kind, RAMP, width)
    constraint.pwl(probe.related, VDD)
    constraint.pwl(probe.data, VDD)
    times, levels = zip(*probe.related)
    idle, active = (0.0, 1.0) if table == "rise_constraint" else (1.0, 0.0)
    top = 3 if width > RAMP else 2
    assert levels[-top - 1:] == (idle, active) + (active,) * (top - 2) + (idle,)
    lead = times[-top - 1] + RAMP / 2
    trail = times[-1] - RAMP / 2
    assert trail - lead == pytest.approx(width, abs=1e-18)
    assert times[-top - 1] == pytest.approx(probe.watch + constraint.GAP_NS * 1e-9, abs=1e-18)
    assert probe.watch - probe.data[-1][0] == pytest.approx(constraint.SETTLE_NS * 1e-9)
    assert probe.data[-2][0] - times[-top - 2] >= constraint.SETTLE_NS * 1e-9 - 1e-18
    assert probe.stop == pytest.approx(times[-1] + constraint.TAIL_NS * 1e-9, abs=1e-18)


def test_pulse_narrower_than_r_fails():
    kind = Kind.of("ff", "min_pulse_width", "fall_constraint", level=0)
    with pytest.raises(CheckError, match="does not reach both rails"):
        constraint.pulse_timeline(kind, RAMP, RAMP - 0.01e-12)


# ----------------------------------------------------------------------------
# History branches of setup and hold
# ----------------------------------------------------------------------------

DLCLKP      = "sky130_fd_sc_hd__dlclkp_1"
GATE_PORTS  = ["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"]
LATCH_PORTS = ["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"]
SS_LIBRARY  = ROOT / "lib" / OTHER

# slave nodes of the flop, as the held branch names them
FLOP_NETLIST = f"""\
.subckt {DFRTP} CLK D RESET_B VGND VNB VPB VPWR Q
X20 VPWR a_1108_47 a_1283_21 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X12 Q a_1283_21 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Cw0 a_1108_47 VGND 1e-17
.ends {DFRTP}"""

# cell, timing_type, ports and related pin
BRANCH_CELLS = [
    (DFRTP,  "setup_rising",  FLOP_PORTS,  "CLK"),
    (DFRTP,  "hold_rising",   FLOP_PORTS,  "CLK"),
    (DLXTP,  "setup_falling", LATCH_PORTS, "GATE"),
    (DLXTP,  "hold_falling",  LATCH_PORTS, "GATE"),
    (DLCLKP, "setup_rising",  GATE_PORTS,  "CLK"),
    (DLCLKP, "hold_rising",   GATE_PORTS,  "CLK"),
]


def branch_point(cell_name, timing_type, related_pin, table="rise_constraint"):
    return Point(cell=cell_name, timing_type=timing_type, related_pin=related_pin,
                 related_slew=0.5e-9, data_slew=0.5e-9, value=0.1e-9, degrade=0.10,
                 load=0.0005e-12, table=table)


def branch_deck(cell_name, timing_type, ports, related_pin, branch, table="rise_constraint"):
    cell = cells.load(cell_name)
    point = branch_point(cell_name, timing_type, related_pin, table)
    kind = Kind.of(cell.kind, timing_type, table, branch)
    text, probes = constraint.deck(point, kind, parse_corner(CORNER), ports, FLOP_NETLIST,
                                   "models.lib", cell, cell.data_pin, None, branch)
    return kind, text, probes


def pulses_before(probe):
    """Pulses of the related pin before the capture window."""
    levels = [level for t, level in probe.related if t <= probe.watch]
    return sum(1 for a, b in zip(levels, levels[1:]) if a != b) // 2


@pytest.mark.parametrize("cell_name, timing_type, ports, related_pin", BRANCH_CELLS)
def test_branches_give_different_decks(cell_name, timing_type, ports, related_pin):
    names = constraint.branches(cells.load(cell_name).kind)
    decks = {name: branch_deck(cell_name, timing_type, ports, related_pin, name)
             for name in names}
    texts = [text for _, text, _ in decks.values()]
    assert len(set(texts)) == len(names)
    for name, (_, text, _) in decks.items():
        assert text.startswith(f"* {cell_name} {timing_type} constraint check at {CORNER}, "
                               f"{name}\n")

    # related pulses before the window, each edge at the fast ramp
    flop = cells.load(cell_name).kind == "ff"
    pulsed = {"fresh": 2, "held": 0} if flop else {"written": 1, "closed": 1, "held": 0}
    fast = constraint.FAST_NS * 1e-9 / 0.6
    for name, (_, _, probes) in decks.items():
        assert {pulses_before(p) for p in probes} == {pulsed[name]}
        if pulsed[name]:
            first = probes[0].related
            assert first[2][0] - first[1][0] == pytest.approx(fast, abs=1e-18)
            assert first[4][0] - first[3][0] == pytest.approx(fast, abs=1e-18)

    # nodeset, opposite-value and stored-value checks
    for name, (_, text, _) in decks.items():
        assert (".nodeset" in text) is (flop and name == "held")
        assert ("meas tran opposite" in text) is (name == "fresh")
        assert ("meas tran stored" in text) is (name == "written")


@pytest.mark.parametrize("timing_type", ["setup_rising", "hold_rising"])
@pytest.mark.parametrize("table", constraint.TABLES)
def test_fresh_flop_clocks_opposite_value_first(timing_type, table):
    kind, text, probes = branch_deck(DFRTP, timing_type, FLOP_PORTS, "CLK", "fresh", table)
    stored = kind.start_level
    assert kind.opposite_first and "opposite" in kind.required
    for run, probe in enumerate(probes):
        rises = [t for (t, a), (_, b) in zip(probe.related, probe.related[1:])
                 if (a, b) == (0.0, 1.0) and t < probe.watch]
        assert len(rises) == 2
        moves = [i for i, ((_, a), (_, b)) in enumerate(zip(probe.data, probe.data[1:]))
                 if a != b]
        move = probe.data[moves[0]][0]
        assert probe.data[0][1] == 1.0 - stored
        assert rises[0] < probe.opposite == move < rises[1]
        assert probe.data[moves[0] + 1][1] == stored
        assert f"meas tran opposite find v(q) at={probe.opposite:.12g}\n" in text
        assert f'echo "result {run} opposite $&opposite"\n' in text


def test_opposite_value_confirmed():
    kind = Kind.of("ff", "setup_rising", "rise_constraint", "fresh")
    run = FLOP_SETUP_RUN + "result 0 opposite 1.8\n"
    values = read_results(run, 1, 100.0, kind.measures, kind.required)[0]
    confirm_run(kind, values, 3.66667e-9, VDD, 0)
    confirm_run(kind, dict(values, opposite=VDD * 0.9), 3.66667e-9, VDD, 0)
    with pytest.raises(CheckError, match="did not clock in the opposite value"):
        confirm_run(kind, dict(values, opposite=VDD * 0.9 - 1e-6), 3.66667e-9, VDD, 0)
    with pytest.raises(CheckError, match="did not clock in the opposite value"):
        confirm_run(kind, dict(values, opposite=0.0), 3.66667e-9, VDD, 0)
    with pytest.raises(CheckError, match="printed no opposite"):
        read_results(FLOP_SETUP_RUN, 1, 100.0, kind.measures, kind.required)
    with pytest.raises(CheckError, match="did not measure opposite"):
        read_results(FLOP_SETUP_RUN + "result 0 opposite \n", 1, 100.0, kind.measures,
                     kind.required)
    with pytest.raises(CheckError, match="garbled"):
        read_results(FLOP_SETUP_RUN + "result 0 opposite 1.8V\n", 1, 100.0, kind.measures,
                     kind.required)


@pytest.mark.parametrize("names", [("fresh", "held"), ("held", "fresh")])
@pytest.mark.parametrize("found, worse", [((2, -1), 2), ((-1, 2), 2), ((-4, -3), -3),
                                          ((-3, -4), -3), ((None, 2), None), ((2, None), None)])
def test_worse_branch_picked(names, found, worse):
    assert constraint.worse_of(list(names), list(found), constraint.BRANCHES) == worse


@pytest.mark.parametrize("names, found, message", [
    (["fresh"],                   [2],          "not the fresh and held"),
    (["held"],                    [2],          "not the fresh and held"),
    (["fresh", "fresh"],          [2, 1],       "not the fresh and held"),
    (["fresh", "clocked"],        [2, 1],       "not the fresh and held"),
    (["fresh", "held"],           [2],          "1 boundaries"),
    (["fresh", "held"],           [2, 1, 0],    "3 boundaries"),
    (["fresh", "held"],           [2, "1"],     "not a step"),
    (["fresh", "held"],           [2, 1.5],     "not a step"),
    (["fresh", "held"],           [2, True],    "not a step"),
    (["fresh", "held"],           [STEPS + 1, 0], "not a step"),
    (["fresh", "held"],           [0, -STEPS - 1], "not a step"),
])
def test_missing_or_garbled_branch_fails(names, found, message):
    with pytest.raises(CheckError, match=message):
        constraint.worse_of(names, found, constraint.BRANCHES)


def test_branch_boundaries_printed():
    value = -1.127e-9
    notes = ", ".join(constraint.noted(case, k, value) for case, k in (("fresh", 1), ("held", -4)))
    assert notes == "fresh -1126.0 ps (+1 ps), held -1131.0 ps (-4 ps)"
    outcome = judge(Outcome(DFRTP, "hold_rising", OTHER, value=value), 1, notes)
    line = outcome.line()
    assert outcome.passed and outcome.difference == 1.0
    assert "-1.1270" in line and "-1.1260" in line and notes in line
    assert constraint.noted("held", -STEPS, value) == "held <= -6 ps"
    assert constraint.noted("held", None, value) == "held > +6 ps"


def test_setup_hold_cases_are_every_branch():
    for cell_name, timing_type in KINDS + [(DLCLKP, "hold_rising")]:
        cell = cells.load(cell_name)
        arc = constraint.constrained_arc(cell, timing_type)
        point = branch_point(cell_name, timing_type, arc.related_pin)
        found = constraint.cases(cell, arc, point)
        names = constraint.BRANCHES if cell.kind == "ff" else constraint.LATCH_BRANCHES
        assert [name for name, _, _ in found] == list(names)
        assert [kind.history for _, _, kind in found] == list(names)
        assert all(side == arc.side for _, side, _ in found)


# ----------------------------------------------------------------------------
# Latch and clock-gate histories
# ----------------------------------------------------------------------------

SDLCLKP    = "sky130_fd_sc_hd__sdlclkp_4"
SCAN_PORTS = ["CLK", "GATE", "SCE", "VGND", "VNB", "VPB", "VPWR", "GCLK"]
FAST       = constraint.FAST_NS * 1e-9 / 0.6
SETTLE     = constraint.SETTLE_NS * 1e-9
CLOSED     = constraint.CLOSED_NS * 1e-9
GAP        = constraint.GAP_NS * 1e-9

# cell, constrained pin, timing_type, ports, related pin, and the related
# pin's idle (open) level
LATCH_CELLS = [
    (DLXTP,   "D",    "setup_falling", LATCH_PORTS, "GATE", 1.0),
    (DLXTP,   "D",    "hold_falling",  LATCH_PORTS, "GATE", 1.0),
    (DLCLKP,  "GATE", "setup_rising",  GATE_PORTS,  "CLK",  0.0),
    (DLCLKP,  "GATE", "hold_rising",   GATE_PORTS,  "CLK",  0.0),
    (SDLCLKP, "GATE", "setup_rising",  SCAN_PORTS,  "CLK",  0.0),
    (SDLCLKP, "SCE",  "hold_rising",   SCAN_PORTS,  "CLK",  0.0),
]


def history_deck(cell_name, pin, timing_type, ports, related_pin, branch, table):
    cell = cells.load(cell_name)
    point = branch_point(cell_name, timing_type, related_pin, table)
    kind = Kind.of(cell.kind, timing_type, table, branch)
    text, probes = constraint.deck(point, kind, parse_corner(CORNER), ports, "* netlist",
                                   "models.lib", cell, pin, None, branch)
    return kind, text, probes


def run_texts(text, count):
    """Text of each offset run of a deck."""
    starts = [text.index(f"* offset run {run}\n") for run in range(count)]
    return [text[a:b] for a, b in zip(starts, starts[1:] + [len(text)])]


def wave_of(text, pin):
    """(time, level) points of the PWL that a run text alters the source of pin to."""
    found = re.search(rf"^alter @v_{pin}\[pwl\] = \[ ([^\]]+) \]", text, re.M).group(1).split()
    return [(float(t), float(v)) for t, v in zip(found[0::2], found[1::2])]


def before(wave, watch):
    return [(t, level) for t, level in wave if t < watch]


@pytest.mark.parametrize("cell_name, pin, timing_type, ports, related_pin, idle", LATCH_CELLS)
@pytest.mark.parametrize("table", constraint.TABLES)
def test_held_history_has_no_edge(cell_name, pin, timing_type, ports, related_pin, idle, table):
    kind, text, probes = history_deck(cell_name, pin, timing_type, ports, related_pin,
                                      "held", table)
    assert kind.related_levels[0] == idle
    watch = GAP + SETTLE
    for run, probe in zip(run_texts(text, len(probes)), probes):
        assert probe.watch == pytest.approx(watch, abs=1e-18)
        assert before(wave_of(run, related_pin.lower()), watch) == [(0.0, idle * VDD)]
        assert before(wave_of(run, pin.lower()), watch) == [(0.0, kind.old_level * VDD)]
        assert "meas tran stored" not in run and "meas tran opposite" not in run


@pytest.mark.parametrize("cell_name, pin, timing_type, ports, related_pin, idle", LATCH_CELLS)
@pytest.mark.parametrize("table", constraint.TABLES)
def test_closed_history_keeps_pin_constant(cell_name, pin, timing_type, ports, related_pin,
                                           idle, table):
    kind, text, probes = history_deck(cell_name, pin, timing_type, ports, related_pin,
                                      "closed", table)
    active = 1.0 - idle
    opening = GAP + FAST + CLOSED
    watch = opening + FAST + SETTLE
    assert re.search(rf"^v_{pin.lower()} {pin.lower()} 0 pwl\(0 {kind.old_level * VDD:g} ",
                     text, re.M)
    for run, probe in zip(run_texts(text, len(probes)), probes):
        assert probe.watch == pytest.approx(watch, abs=1e-15)
        related = before(wave_of(run, related_pin.lower()), probe.watch)
        assert [level for _, level in related] == [idle * VDD, idle * VDD, active * VDD,
                                                   active * VDD, idle * VDD]
        times = [t for t, _ in related]
        assert times[1:] == [pytest.approx(t, abs=1e-15)
                             for t in (GAP, GAP + FAST, opening, opening + FAST)]
        assert before(wave_of(run, pin.lower()), probe.watch) == [(0.0, kind.old_level * VDD)]
        assert "meas tran stored" not in run


@pytest.mark.parametrize("cell_name, pin, timing_type, ports, related_pin, idle", LATCH_CELLS)
@pytest.mark.parametrize("table", constraint.TABLES)
def test_written_history_moves_pin_once(cell_name, pin, timing_type, ports, related_pin, idle,
                                        table):
    kind, text, probes = history_deck(cell_name, pin, timing_type, ports, related_pin,
                                      "written", table)
    active, old, new = 1.0 - idle, kind.old_level * VDD, kind.new_level * VDD
    shut = GAP + FAST
    opening = shut + CLOSED
    opened = opening + FAST

    # the pin starts at the new level from the operating point
    assert re.search(rf"^v_{pin.lower()} {pin.lower()} 0 pwl\(0 {new:g} ", text, re.M)
    assert "stored" in kind.required
    for run, probe in zip(run_texts(text, len(probes)), probes):
        related = before(wave_of(run, related_pin.lower()), probe.watch)
        assert [level for _, level in related] == [idle * VDD, idle * VDD, active * VDD,
                                                   active * VDD, idle * VDD]
        assert [t for t, _ in related][1:] == [pytest.approx(t, abs=1e-15)
                                               for t in (GAP, shut, opening, opened)]

        # one move of the pin, new to old, at the fast ramp
        data = before(wave_of(run, pin.lower()), probe.watch)
        assert [level for _, level in data] == [new, new, old]
        move, moved = data[1][0], data[2][0]
        assert moved - move == pytest.approx(FAST, abs=1e-15)
        if kind.gate:
            # the enable moves once the clock has opened the latch
            assert move == pytest.approx(opened + constraint.WRITE_NS * 1e-9, abs=1e-15)
            assert probe.watch == pytest.approx(moved + SETTLE, abs=1e-15)
        else:
            # D moves while the latch is closed, and the opening writes it
            assert move == pytest.approx(shut + SETTLE, abs=1e-15)
            assert shut < move < moved < opening
            assert probe.watch == pytest.approx(opened + SETTLE, abs=1e-15)

        # the output is read at the new value before the opening edge and from
        # the watch time on otherwise
        assert probe.stored == pytest.approx(opening, abs=1e-15)
        output = "q" if cell_name == DLXTP else "gclk"
        assert f"meas tran stored find v({output}) at={probe.stored:.12g}\n" in run
        assert set(re.findall(r"td=([^ \n$]+)", run)) == {f"{probe.watch:.12g}"}
        assert set(re.findall(r"from=([^ \n$]+)", run)) <= {f"{probe.watch:.12g}"}


@pytest.mark.parametrize("cell_kind, timing_type, history", [
    ("latch",      "setup_falling", "fresh"),
    ("latch",      "hold_falling",  "clocked"),
    ("latch",      "hold_falling",  "Written"),
    ("latch",      "setup_falling", None),
    ("clock_gate", "hold_rising",   "fresh"),
    ("clock_gate", "setup_rising",  "written "),
    ("ff",         "setup_rising",  "written"),
    ("ff",         "hold_rising",   "closed"),
])
def test_wrong_history_refused(cell_kind, timing_type, history):
    with pytest.raises(CheckError, match="needs a history branch"):
        Kind.of(cell_kind, timing_type, "rise_constraint", history)


def test_branches_of_unknown_kind_fail():
    assert constraint.branches("ff") == ("fresh", "held")
    assert constraint.branches("latch") == constraint.branches("clock_gate") == \
        ("written", "closed", "held")
    with pytest.raises(CheckError, match="statetable"):
        constraint.branches("statetable")


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
@pytest.mark.parametrize("values, worse", [((2, -1, -4), 2), ((-5, -3, -4), -3),
                                           ((4, STEPS, -STEPS), STEPS), ((None, 0, 1), None)])
def test_worse_of_three_histories(order, values, worse):
    names = [constraint.LATCH_BRANCHES[i] for i in order]
    found = [values[i] for i in order]
    assert constraint.worse_of(names, found, constraint.LATCH_BRANCHES) == worse


@pytest.mark.parametrize("names, found, message", [
    (["written", "closed"],                  [2, 1],       "not the written and closed and held"),
    (["written", "held"],                    [2, 1],       "not the written and closed and held"),
    (["fresh", "held"],                      [2, 1],       "not the written and closed and held"),
    (["written", "written", "held"],         [2, 1, 0],    "not the written and closed and held"),
    (["Written", "closed", "held"],          [2, 1, 0],    "not the written and closed and held"),
    (["written", "closed", "held", "fresh"], [2, 1, 0, 0], "not the written and closed and held"),
    (["written", "closed", "held"],          [2, 1],       "2 boundaries"),
    (["written", "closed", "held"],          [2, 1, "0"],  "not a step"),
])
def test_missing_or_garbled_history_fails(names, found, message):
    with pytest.raises(CheckError, match=message):
        constraint.worse_of(names, found, constraint.LATCH_BRANCHES)


def test_latch_histories_not_taken_for_a_flop():
    with pytest.raises(CheckError, match="not the fresh and held"):
        constraint.worse_of(list(constraint.LATCH_BRANCHES), [0, 0, 0], constraint.BRANCHES)


def test_written_latch_confirms_both_levels():
    kind = Kind.of("latch", "hold_falling", "rise_constraint", "written")
    assert (kind.old_level, kind.new_level, kind.data_start) == (0.0, 1.0, 1.0)
    run = LATCH_HOLD_RUN + "result 0 stored 1.8\n"
    values = read_results(run, 1, 100.0, kind.measures, kind.required)[0]
    confirm_run(kind, values, 3.66667e-9, VDD, 0)
    confirm_run(kind, dict(values, stored=VDD * 0.9), 3.66667e-9, VDD, 0)

    # Q not at the new level before the opening edge, or not at the old one after it
    with pytest.raises(CheckError, match="did not hold the new value"):
        confirm_run(kind, dict(values, stored=VDD * 0.9 - 1e-6), 3.66667e-9, VDD, 0)
    with pytest.raises(CheckError, match="started with the output"):
        confirm_run(kind, dict(values, start=VDD * 0.1 + 1e-6), 3.66667e-9, VDD, 0)

    # the stored level missing or blank
    with pytest.raises(CheckError, match="printed no stored"):
        read_results(LATCH_HOLD_RUN, 1, 100.0, kind.measures, kind.required)
    with pytest.raises(CheckError, match="did not measure stored"):
        read_results(LATCH_HOLD_RUN + "result 0 stored \n", 1, 100.0, kind.measures,
                     kind.required)
    closed = Kind.of("latch", "hold_falling", "rise_constraint", "closed")
    with pytest.raises(CheckError, match="unexpected"):
        read_results(run, 1, 100.0, closed.measures, closed.required)


# decks of every flop case, pinned: a flop's decks do not change with the
# histories of a latch or clock gate; corner, timing_type, table, and the
# related and constrained slews and the value in ns
FLOP_DECKS = [
    (CORNER, "setup_rising",    "rise_constraint", 0.5,   0.5,  0.1),
    (CORNER, "setup_rising",    "fall_constraint", 0.01,  1.5,  0.2),
    (CORNER, "hold_rising",     "rise_constraint", 1.5,   0.01, -0.05),
    (OTHER,  "hold_rising",     "fall_constraint", 0.052, 4.1,  -1.127),
    (CORNER, "recovery_rising", "rise_constraint", 0.5,   0.5,  -0.2),
    (CORNER, "removal_rising",  "rise_constraint", 0.5,   0.5,  0.4),
    (CORNER, "min_pulse_width", "fall_constraint", 0.01,  0.01, 0.22),
]


# tests/cases/constraint_flop_decks.json.gz holds these decks as flop_decks() wrote
# them with the check of commit 15c3ad4, gzipped JSON keyed as below
def flop_decks():
    cell = cells.load(DFRTP)
    found = {}
    for corner_name, timing_type, table, related, constrained, value in FLOP_DECKS:
        arc = constraint.constrained_arc(cell, timing_type)
        point = Point(cell=DFRTP, timing_type=timing_type, related_pin=arc.related_pin,
                      related_slew=related * 1e-9, data_slew=constrained * 1e-9,
                      value=value * 1e-9, degrade=0.10, load=0.0005e-12, table=table)
        data_pin = cell.data_pin if arc.is_pulse else arc.pin
        for case, side, kind in constraint.cases(cell, arc, point):
            text, _ = constraint.deck(point, kind, parse_corner(corner_name), FLOP_PORTS,
                                      FLOP_NETLIST, "models.lib", cell, data_pin, side, case)
            found[f"{corner_name} {timing_type} {table} {case}"] = text
    return found


def test_flop_decks_unchanged():
    pinned = json.loads(gzip.decompress((CASES / "constraint_flop_decks.json.gz").read_bytes()))
    found = flop_decks()
    assert len(pinned) == 14 and sorted(found) == sorted(pinned)
    for name, text in pinned.items():
        lines = zip(found[name].splitlines(), text.splitlines())
        first = next(((i, a, b) for i, (a, b) in enumerate(lines) if a != b), None)
        assert found[name] == text, f"{name}: line {first}"


def test_scan_gate_rows_name_their_pin():
    rows = [(pin, timing, tables) for cell, pin, timing, tables in constraint.CHECKS
            if cell == SDLCLKP]
    assert rows == [("GATE", "setup_rising", constraint.TABLES),
                    ("GATE", "setup_rising", ("fall_constraint",)),
                    ("GATE", "hold_rising",  ("fall_constraint",)),
                    ("SCE",  "setup_rising", ("rise_constraint",)),
                    ("SCE",  "hold_rising",  ("fall_constraint",))]
    cell = cells.load(SDLCLKP)
    for pin, timing_type, other in (("GATE", "setup_rising", "SCE"),
                                    ("SCE", "hold_rising", "GATE")):
        arc = constraint.constrained_arc(cell, timing_type, pin)
        assert (arc.pin, arc.related_pin, arc.side) == (pin, "CLK", {other: 0})
        point = branch_point(SDLCLKP, timing_type, "CLK")
        found = constraint.cases(cell, arc, point)
        assert [(name, side) for name, side, _ in found] == \
            [(name, {other: 0}) for name in constraint.LATCH_BRANCHES]
    assert constraint.constrained_arc(cell, "setup_rising").pin == "GATE"
    with pytest.raises(CheckError, match="0 setup_rising arcs on CLK"):
        constraint.constrained_arc(cell, "setup_rising", "CLK")


def test_scan_enable_deck_holds_gate_low():
    kind, text, probes = history_deck(SDLCLKP, "SCE", "setup_rising", SCAN_PORTS, "CLK",
                                      "written", "rise_constraint")
    assert re.search(r"^v_gate gate 0 0$", text, re.M)
    assert re.search(r"^v_sce sce 0 pwl\(0 1.8 ", text, re.M)
    assert text.count("alter @v_sce[pwl]") == len(probes)
    assert "alter @v_gate[" not in text


def test_held_nodeset_names_subckt_nodes():
    netlist_path = EXTRACTED / f"{DFRTP}.spice"
    assert netlist_path.is_file(), f"{netlist_path} is missing; run 'signoff extract' first"
    ports, netlist = read_netlist(netlist_path, DFRTP)
    inside = constraint.subckt_nodes(netlist)
    for node, _ in constraint.HELD_NODES[DFRTP]:
        assert node in ports or node.lower() in inside
    assert {"vgnd", "q", "a_1108_47"} <= inside and "sky130_fd_pr__nfet_01v8" not in inside
    levels = constraint.held_levels(DFRTP, ports, netlist, 1.0)
    assert levels == [("xdut.a_1108_47", 1.0), ("xdut.a_1283_21", 0.0), ("q", 1.0)]
    assert constraint.held_levels(DFRTP, ports, netlist, 0.0) == \
        [("xdut.a_1108_47", 0.0), ("xdut.a_1283_21", 1.0), ("q", 0.0)]

    # a node the subckt lacks, a cell without nodes, an element not read
    with pytest.raises(CheckError, match="no node a_1283_21"):
        constraint.held_levels(DFRTP, ports, netlist.replace("a_1283_21", "a_1283_22"), 1.0)
    with pytest.raises(CheckError, match="no storage nodes"):
        constraint.held_levels(DLXTP, ports, netlist, 1.0)
    with pytest.raises(CheckError, match="not an x, m, c, r or l element"):
        constraint.subckt_nodes(netlist.replace("\nX0 ", "\nV0 ", 1))


def test_held_deck_sets_stored_value():
    for table, stored in (("rise_constraint", 1.0), ("fall_constraint", 0.0)):
        _, text, _ = branch_deck(DFRTP, "hold_rising", FLOP_PORTS, "CLK", "held", table)
        line = (f".nodeset v(xdut.a_1108_47)={stored * VDD:g} "
                f"v(xdut.a_1283_21)={(1 - stored) * VDD:g} v(q)={stored * VDD:g}\n")
        assert f"xdut clk d reset_b vgnd vnb vpb vpwr q {DFRTP}\n\n* stored value\n{line}" in text


# ----------------------------------------------------------------------------
# Fixed point
# ----------------------------------------------------------------------------

def fixed_point(folder, at=(0.052, 4.1)):
    cell = cells.load(DFRTP)
    return read_point(folder / f"{DFRTP}.lib", DFRTP, "hold_rising", "CLK", cell.outputs, "D",
                      ("fall_constraint",), at)


def test_fixed_point_interpolated_as_opensta():
    assert (OTHER, DFRTP, "D", "hold_rising", "fall_constraint", 0.052, 4.1) in constraint.FIXED
    point = fixed_point(SS_LIBRARY)
    text = (SS_LIBRARY / f"{DFRTP}.lib").read_text()
    start, _ = group_of(text, "hold_rising")
    table = text[text.index("fall_constraint", start):]
    index_1, index_2 = numbers(table, "index_1"), numbers(table, "index_2")
    rows = [[float(v) for v in row.split(",")]
            for row in re.findall(r'"([-0-9., ]+)"', table[table.index("values"):])]
    expected = Table(index_1, index_2, rows[:len(index_1)]).at(0.052, 4.1)
    assert point.value == pytest.approx(expected * 1e-9, rel=1e-12)
    assert (point.related_slew, point.data_slew) == (pytest.approx(0.052e-9),
                                                     pytest.approx(4.1e-9))
    assert point.table == "fall_constraint"

    # on a grid point the interpolation gives the grid value
    grid = fixed_point(SS_LIBRARY, (index_1[3], index_2[5]))
    assert grid.value == pytest.approx(rows[3][5] * 1e-9, rel=1e-12)


# latch and clock-gate points at ss_125C_1v60: cell, pin, timing_type, table,
# related and constrained slews in ns
LATCH_FIXED = [
    (DLXTP,  "D",    "hold_falling",  "rise_constraint", 4.6,  4.7),
    (DLXTP,  "D",    "setup_falling", "fall_constraint", 0.05, 0.13),
    (DLCLKP, "GATE", "hold_rising",   "fall_constraint", 4.6,  4.7),
]


@pytest.mark.parametrize("cell_name, pin, timing_type, table, related, constrained",
                         LATCH_FIXED)
def test_latch_fixed_points_interpolated(cell_name, pin, timing_type, table, related,
                                         constrained):
    assert (OTHER, cell_name, pin, timing_type, table, related, constrained) in constraint.FIXED
    cell = cells.load(cell_name)
    arc = constraint.constrained_arc(cell, timing_type, pin)
    path = SS_LIBRARY / f"{cell_name}.lib"
    point = read_point(path, cell_name, timing_type, arc.related_pin, cell.outputs, pin,
                       (table,), (related, constrained))
    text = path.read_text()
    start, _ = group_of(text, timing_type)
    found = text[text.index(f"{table} (", start):]
    index_1, index_2 = numbers(found, "index_1"), numbers(found, "index_2")
    rows = [[float(v) for v in row.split(",")]
            for row in re.findall(r'"([-0-9., ]+)"', found[found.index("values"):])]
    expected = Table(index_1, index_2, rows[:len(index_1)]).at(related, constrained)
    assert point.value == pytest.approx(expected * 1e-9, rel=1e-12)
    assert point.table == table
    assert [name for name, _, _ in constraint.cases(cell, arc, point)] == \
        list(constraint.LATCH_BRANCHES)


def test_fixed_point_needs_related_axis_first(tmp_path):
    text = (SS_LIBRARY / f"{DFRTP}.lib").read_text()
    swapped = text.replace('variable_1 : "related_pin_transition";\n'
                           '        variable_2 : "constrained_pin_transition";',
                           'variable_1 : "constrained_pin_transition";\n'
                           '        variable_2 : "related_pin_transition";')
    assert swapped != text
    (tmp_path / f"{DFRTP}.lib").write_text(swapped)
    with pytest.raises(CheckError, match="has variables"):
        fixed_point(tmp_path)


def test_fixed_point_runs_at_its_corner_alone(tmp_path, capsys):
    assert main(["--corner", f"{CORNER}={tmp_path / 'none'}",
                 "--corner", f"{OTHER}={tmp_path / 'none'}",
                 "--cells-at", f"{CORNER}={DFRTP}", "--cells-at", f"{OTHER}={DFRTP}",
                 "--extracted", str(tmp_path), "--pending", str(PENDING)]) == 1
    found = lines_of(capsys.readouterr().out)
    assert found.count((DFRTP, "hold_rising", CORNER)) == 1
    assert found.count((DFRTP, "hold_rising", OTHER)) == 2
    assert len(found) == 2 * 5 + 1


# ----------------------------------------------------------------------------
# One deck end to end
# ----------------------------------------------------------------------------

# fall_constraint of dfrtp_4's CLK at 0.01 ns, the smallest slew, in the
# tt_100C_1v80 extracted build with the pulse-width arcs, where D low sets it
BUILT_LOW_PULSE = 0.2241524719e-9


@pytest.mark.slow
def test_low_pulse_deck_within_limit(tmp_path):
    netlist_path = EXTRACTED / f"{DFRTP}.spice"
    assert netlist_path.is_file(), f"{netlist_path} is missing; run 'signoff extract' first"
    cell = cells.load(DFRTP)
    kind = Kind.of("ff", "min_pulse_width", "fall_constraint", level=0)
    ports, netlist = read_netlist(netlist_path, DFRTP)
    found = constraint.step_deck(pulse_point(BUILT_LOW_PULSE), kind, parse_corner(CORNER),
                                 ports, netlist, Kit().models_path, cell, "D",
                                 {"D": 0, "RESET_B": 1}, "D=0", tmp_path / "deck")
    assert found is not None and found > -STEPS, constraint.described(found)
    assert within(found * constraint.STEP_PS), constraint.described(found)


@pytest.mark.slow
@pytest.mark.parametrize("table", constraint.TABLES)
def test_flop_branches_store_their_value(tmp_path, monkeypatch, table):
    netlist_path = EXTRACTED / f"{DFRTP}.spice"
    assert netlist_path.is_file(), f"{netlist_path} is missing; run 'signoff extract' first"
    monkeypatch.setattr(constraint, "STEPS", 0)
    cell = cells.load(DFRTP)
    point = branch_point(DFRTP, "hold_rising", "CLK", table)
    ports, netlist = read_netlist(netlist_path, DFRTP)
    for branch in constraint.BRANCHES:
        kind = Kind.of("ff", "hold_rising", table, branch)
        text, probes = constraint.deck(point, kind, parse_corner(CORNER), ports, netlist,
                                       Kit().models_path, cell, "D", None, branch)
        output = constraint.run_deck(text, tmp_path / branch)
        results = read_results(output, len(probes), 100.0, kind.measures, kind.required)
        assert len(results) == 2
        for run, (values, probe) in enumerate(zip(results, probes)):
            confirm_run(kind, values, probe.offset, VDD, run)
