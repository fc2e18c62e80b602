# ----------------------------------------------------------------------------
# test_check_constraint.py : independent constraint check
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from uvhat import cells
from uvhat.checks import constraint
from uvhat.checks.constraint import (CheckError, Kind, boundary, check, main, passes,
                                     read_point, read_results, runs, timeline, within)
from uvhat.corner import parse as parse_corner

DFRTP  = "sky130_fd_sc_hd__dfrtp_4"
DLXTP  = "sky130_fd_sc_hd__dlxtp_1"
CORNER = "tt_100C_1v80"
VDD    = 1.8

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


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

def test_point_from_written_table(written_folder):
    point = setup_point(written_folder)
    text = (written_folder / f"{DFRTP}.lib").read_text()
    start, end = group_of(text, "setup_rising")
    table = text[text.index("rise_constraint", start):]
    rows = re.findall(r'"([-0-9., ]+)"', table[table.index("values"):])
    index = [float(v) for v in re.search(r'index_1 ?\("([^"]+)"', table).group(1).split(",")]
    assert point.related_slew == pytest.approx(index[1] * 1e-9)
    assert point.value == pytest.approx(float(rows[1].split(",")[1]) * 1e-9)
    assert point.degrade == pytest.approx(0.10)
    assert point.load > 0


def test_missing_table_fails(written_folder, tmp_path):
    text = (written_folder / f"{DFRTP}.lib").read_text()
    start, end = group_of(text, "setup_rising")
    table = text.index("rise_constraint", start)
    close = text.index("}", table)
    (tmp_path / f"{DFRTP}.lib").write_text(text[:table] + text[close + 1:])
    cell = cells.load(DFRTP)
    with pytest.raises(CheckError, match="no rise_constraint"):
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
    return cell, Kind.of(cell.kind, timing_type), point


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
                 "--extracted", str(tmp_path)]) == 1
    output = capsys.readouterr().out
    assert output.count("FAIL") == len(constraint.CHECKS)
    assert "does not exist" in output
