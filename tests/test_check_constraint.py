# ----------------------------------------------------------------------------
# test_check_constraint.py : independent constraint check
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from uvhat import cells
from uvhat.checks import constraint
from uvhat.checks.constraint import (CheckError, Kind, LeftOut, boundary, check, main, passes,
                                     read_point, read_results, runs, timeline, within)
from uvhat.corner import parse as parse_corner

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
    kind = Kind.of("ff", "setup_rising")
    values = flop_setup_values()
    assert passes(kind, values, values["edge_q"], VDD)
    assert not passes(kind, values, values["edge_q"] * (1 - 1e-6), VDD)


def test_flop_setup_final_band():
    kind = Kind.of("ff", "setup_rising")
    values = flop_setup_values()
    limit = values["edge_q"] * 1.1
    assert passes(kind, dict(values, final=VDD * 0.9), limit, VDD)
    assert not passes(kind, dict(values, final=VDD * 0.9 - 1e-6), limit, VDD)
    assert not passes(kind, dict(values, edge_q=None), limit, VDD)


def test_latch_hold_band():
    kind = Kind.of("latch", "hold_falling")
    values = read_results(LATCH_HOLD_RUN, 1, 100.0)[0]
    assert passes(kind, values, None, VDD)
    assert passes(kind, dict(values, high=VDD * 0.1), None, VDD)
    assert not passes(kind, dict(values, high=VDD * 0.1 + 1e-6), None, VDD)
    assert not passes(kind, dict(values, low=-VDD * 0.1 - 1e-6), None, VDD)


def test_flop_hold_needs_settled_output():
    kind = Kind.of("ff", "hold_rising")
    values = dict(flop_setup_values(), late_high=VDD * 0.1, late_low=0.0)
    limit = values["edge_q"] * 1.1
    assert passes(kind, values, limit, VDD)
    assert not passes(kind, dict(values, late_high=VDD * 0.1 + 1e-6), limit, VDD)
    assert not passes(kind, dict(values, settle=None), limit, VDD)


def test_kind_rejects_other_types():
    with pytest.raises(CheckError, match="recovery_rising"):
        Kind.of("ff", "recovery_rising")
    with pytest.raises(CheckError, match="statetable"):
        Kind.of("statetable", "setup_rising")
    with pytest.raises(CheckError, match="rise_transition"):
        Kind.of("ff", "setup_rising", "rise_transition")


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
    kind = Kind.of(cell_kind, timing_type, table)
    assert (kind.data_edge, kind.start_level, kind.output_edge, kind.captured_level) == \
        (data_edge, start, output_edge, captured)
    assert Kind.of(cell_kind, timing_type) == Kind.of(cell_kind, timing_type, "rise_constraint")


def test_latch_hold_band_data_falling():
    kind = Kind.of("latch", "hold_falling", "fall_constraint")
    values = dict(read_results(LATCH_HOLD_RUN, 1, 100.0)[0], high=VDD, low=VDD * 0.9)
    assert passes(kind, values, None, VDD)
    assert not passes(kind, dict(values, low=VDD * 0.9 - 1e-6), None, VDD)
    assert not passes(kind, dict(values, high=VDD * 1.1 + 1e-6), None, VDD)
    assert not passes(Kind.of("latch", "hold_falling"), values, None, VDD)


def test_flop_setup_final_band_data_falling():
    kind = Kind.of("ff", "setup_rising", "fall_constraint")
    values = flop_setup_values()
    limit = values["edge_q"] * 1.1
    assert passes(kind, dict(values, final=VDD * 0.1), limit, VDD)
    assert not passes(kind, dict(values, final=VDD * 0.1 + 1e-6), limit, VDD)
    assert not passes(kind, values, limit, VDD)


def test_flop_hold_settled_high_data_falling():
    kind = Kind.of("ff", "hold_rising", "fall_constraint")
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


def point_of(folder, cell_name, timing_type):
    cell = cells.load(cell_name)
    related = [a.related_pin for a in cell.arcs
               if a.pin == cell.data_pin and a.timing_type == timing_type]
    point = read_point(folder / f"{cell_name}.lib", cell_name, timing_type, related[0],
                       cell.outputs, cell.data_pin)
    return cell, Kind.of(cell.kind, timing_type, point.table), point


@pytest.mark.parametrize("cell_kind, timing_type", [("ff", "setup_rising"), ("ff", "hold_rising"),
                                                    ("latch", "setup_falling"),
                                                    ("latch", "hold_falling")])
def test_timeline_keeps_ramps_apart(written_folder, cell_kind, timing_type):
    point = setup_point(written_folder)
    kind = Kind.of(cell_kind, timing_type)
    ramp = point.related_slew / 0.6
    offsets = constraint.offsets(point)
    for offset in offsets:
        probe = timeline(kind, ramp, ramp, offset)
        edge = probe.related[-1][0] - ramp / 2
        constraint.pwl(probe.related, VDD)
        constraint.pwl(probe.data, VDD)
        start = probe.data[-2][0]
        assert start > probe.watch
        middle = start + ramp / 2
        assert (edge - middle if kind.setup else middle - edge) == pytest.approx(offset, abs=1e-15)
        assert probe.stop >= probe.data[-1][0] + constraint.TAIL_NS * 1e-9
        assert probe.stop >= probe.related[-1][0] + constraint.TAIL_NS * 1e-9
    assert offsets[0] == pytest.approx(constraint.distance(point))


@pytest.mark.parametrize("cell_kind, timing_type", [("ff", "setup_rising"), ("ff", "hold_rising"),
                                                    ("latch", "setup_falling"),
                                                    ("latch", "hold_falling")])
@pytest.mark.parametrize("table", constraint.TABLES)
def test_timeline_data_levels(written_folder, cell_kind, timing_type, table):
    point = setup_point(written_folder)
    kind = Kind.of(cell_kind, timing_type, table)
    old, new = (0.0, 1.0) if table == "rise_constraint" else (1.0, 0.0)
    ramp = point.related_slew / 0.6
    probe = timeline(kind, ramp, ramp, point.value)
    levels = [level for _, level in probe.data]
    if cell_kind == "ff" and timing_type.startswith("hold"):
        assert levels == [new, new, old, old, new]
    else:
        assert levels == [old, old, new]


def levels_of(text, pin):
    """Levels of the PWL that a run text alters the source of pin to."""
    found = re.search(rf"^alter @v_{pin}\[pwl\] = \[ ([^\]]+) \]", text, re.M).group(1).split()
    return [float(v) for v in found[1::2]]


# data falls, and the output edge and start level follow
FALLING = [
    (DFRTP, "setup_rising",  0.0,      [VDD, VDD, 0.0],           "fall", 0.09),
    (DFRTP, "hold_rising",   VDD,      [0.0, 0.0, VDD, VDD, 0.0], "rise", 1.71),
    (DLXTP, "setup_falling", 0.0,      [VDD, VDD, 0.0],           "fall", 0.09),
    (DLXTP, "hold_falling",  VDD,      [VDD, VDD, 0.0],           "fall", 0.09),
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
    cell, kind, point = point_of(tmp_path, DLXTP, "hold_falling")
    ports = ["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"]
    text, probes = constraint.deck(point, kind, parse_corner(CORNER), ports, "* netlist",
                                   "models.lib", cell, cell.data_pin)
    source = re.search(r"^v_d d 0 pwl\(([^)]+)\)", text, re.M).group(1).split()
    assert float(source[1]) == VDD
    assert text.count("alter @v_d[pwl]") == len(probes)


def numbered(text):
    return re.sub(r"\b(run|result) \d+\b", r"\1 N", text)


@pytest.mark.parametrize("cell_name, timing_type", KINDS)
def test_offset_gives_one_run_text(written_folder, cell_name, timing_type):
    cell, kind, point = point_of(written_folder, cell_name, timing_type)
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
    assert re.search(r"^tran \S+ (\S+) ", first[1][0], re.M).group(1) != f"{probe.stop:.12g}"


@pytest.mark.parametrize("cell_name, timing_type", KINDS)
@pytest.mark.parametrize("offset", [-0.5e-9, 0.5e-9])
@pytest.mark.parametrize("slews", ["point", "widest"])
def test_capture_window_after_settle(written_folder, cell_name, timing_type, offset, slews):
    cell, kind, point = point_of(written_folder, cell_name, timing_type)
    if slews == "point":
        related_ramp, data_ramp = point.related_slew / 0.6, point.data_slew / 0.6
    else:
        related_ramp = data_ramp = 1.5e-9 / 0.6
    probe = timeline(kind, related_ramp, data_ramp, offset)
    shared = timeline(kind, related_ramp, data_ramp, constraint.distance(point))
    assert (probe.related[:-2], probe.data[:-2]) == (shared.related[:-2], shared.data[:-2])
    state_end = max(probe.related[-3][0], probe.data[-3][0])
    capture = min(probe.related[-2][0], probe.data[-2][0])
    assert probe.watch - state_end >= constraint.SETTLE_NS * 1e-9 - 1e-18
    assert capture == pytest.approx(probe.watch + constraint.GAP_NS * 1e-9, abs=1e-18)
    assert capture - state_end >= constraint.SETTLE_NS * 1e-9
    which = probe.data if (offset > 0) == kind.setup else probe.related
    assert which[-2][0] == pytest.approx(capture, abs=1e-18)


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
    return [tuple(line.split()[i] for i in (0, 1, 3)) for line in output.splitlines()
            if line.startswith("sky130_fd_sc_hd__")]


def test_cells_at_limits_one_corner(tmp_path, capsys):
    assert main(["--corner", f"{CORNER}={tmp_path / 'none'}",
                 "--corner", f"{OTHER}={tmp_path / 'none'}",
                 "--cells-at", f"{OTHER}={DLXTP}",
                 "--extracted", str(tmp_path), "--pending", str(PENDING)]) == 1
    output = capsys.readouterr().out
    expected = [(cell, timing, CORNER) for cell, timing, _ in constraint.CHECKS]
    expected += [(DLXTP, "setup_falling", OTHER), (DLXTP, "hold_falling", OTHER)]
    assert lines_of(output) == expected
    assert f"0 passed, 0 left out, {len(expected)} failed" in output


def test_cells_at_both_corners(tmp_path, capsys):
    assert main(["--corner", f"{CORNER}={tmp_path / 'none'}",
                 "--corner", f"{OTHER}={tmp_path / 'none'}",
                 "--cells-at", f"{CORNER}={DFRTP}", "--cells-at", f"{OTHER}={DLXTP},{DFRTP}",
                 "--extracted", str(tmp_path), "--pending", str(PENDING)]) == 1
    output = capsys.readouterr().out
    assert [line[::2] for line in lines_of(output)] == [
        (DFRTP, CORNER), (DFRTP, CORNER), (DFRTP, OTHER), (DFRTP, OTHER),
        (DLXTP, OTHER), (DLXTP, OTHER)]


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
