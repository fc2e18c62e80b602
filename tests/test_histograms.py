# ----------------------------------------------------------------------------
# test_histograms.py : reference error histograms per arc class
# ----------------------------------------------------------------------------

import csv
import json
import shutil
from pathlib import Path

import pytest

from uvhat import cli
from uvhat.histograms import (CLASSES, HistogramError, classify, error_of, item_error,
                              largest, read_report, read_rows, spread, summary)

TESTS    = Path(__file__).resolve().parent
CASES    = TESTS / "cases" / "histograms"
REAL     = TESTS / "fixtures" / "histograms" / "real_rows.csv"
GOOD     = CASES / "reference.tt_100C_1v80.csv"
REPORT   = CASES / "report.json"
CORNER   = "tt_100C_1v80"
STEM     = f"reference_{CORNER}_extracted"


def run(csv_path=GOOD, report=REPORT, out=None, run_name="library", netlist="extracted",
        corner=CORNER):
    return cli.main(["histograms", "--run", run_name, "--corner", corner,
                     "--netlist", netlist, "--csv", str(csv_path), "--report", str(report),
                     "--out", str(out)])


def failed(capsys, out, *words):
    """The run failed, named every word on stderr and wrote nothing."""
    error = capsys.readouterr().err
    for word in words:
        assert word in error
    assert "no report was written" in error
    assert not out.exists()


# ----------------------------------------------------------------------------
# Classes
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("timing_type, arc, table, expected", [
    ("rising_edge",      "CLK-Q",       "cell_rise",       "clock-to-output delay"),
    ("falling_edge",     "CLK_N-Q",     "cell_fall",       "clock-to-output delay"),
    ("rising_edge",      "GATE-Q",      "cell_fall",       "clock-to-output delay"),
    ("combinational",    "CLK-GCLK",    "cell_rise",       "clock-to-output delay"),
    ("combinational",    "GATE_N-Q",    "cell_rise",       "clock-to-output delay"),
    ("combinational",    "D-Q",         "cell_rise",       "data-to-output delay"),
    ("combinational",    "D-Q@!GATE",   "cell_fall",       "data-to-output delay"),
    ("clear",            "RESET_B-Q",   "cell_fall",       "clear delay"),
    ("rising_edge",      "CLK-Q",       "rise_transition", "output transition"),
    ("combinational",    "D-Q",         "fall_transition", "output transition"),
    ("combinational",    "CLK-GCLK",    "rise_transition", "output transition"),
    ("clear",            "RESET_B-Q",   "fall_transition", "output transition"),
    ("setup_rising",     "CLK-D",       "rise_constraint", "setup"),
    ("setup_falling",    "GATE-D",      "fall_constraint", "setup"),
    ("hold_rising",      "CLK-SCE",     "fall_constraint", "hold"),
    ("hold_falling",     "GATE-D",      "rise_constraint", "hold"),
    ("recovery_rising",  "CLK-RESET_B", "rise_constraint", "recovery"),
    ("removal_rising",   "CLK-RESET_B", "rise_constraint", "removal"),
    ("min_pulse_width",  "CLK-CLK",     "rise_constraint", "pulse width"),
    ("min_pulse_width",  "RESET_B-RESET_B", "fall_constraint", "pulse width"),
])
def test_each_kind_of_row_maps_to_its_class(timing_type, arc, table, expected):
    assert classify(timing_type, arc, table) == expected


@pytest.mark.parametrize("timing_type, arc, table", [
    ("combinational",      "RESET_B-Q", "cell_fall"),
    ("preset",             "SET_B-Q",   "cell_rise"),
    ("three_state_enable", "TE_B-Z",    "cell_rise"),
    ("setup_rising",       "CLK-D",     "cell_rise"),
    ("rising_edge",        "CLK-Q",     "rise_constraint"),
    ("min_pulse_width",    "CLK-CLK",   "rise_transition"),
    ("rising_edge",        "CLKQ",      "cell_rise"),
    ("rising_edge",        "CLK-Q",     "rise_power"),
])
def test_row_with_no_rule_has_no_class(timing_type, arc, table):
    assert classify(timing_type, arc, table) is None


def test_real_rows_map_to_their_classes():
    with open(REAL, newline="") as stream:
        found = [classify(row["timing_type"], row["arc"], row["table"])
                 for row in csv.DictReader(stream)]
    assert found == ["clock-to-output delay", "output transition", "clock-to-output delay",
                     "data-to-output delay", "output transition", "clock-to-output delay",
                     "output transition", "setup", "hold", "setup", "hold"]


def test_real_rows_lack_the_classes_of_the_arcs_being_added():
    with pytest.raises(HistogramError, match="no rows of class clear delay, recovery, "
                                             "removal, pulse width;"):
        read_rows(REAL, CORNER)


# ----------------------------------------------------------------------------
# Errors and statistics
# ----------------------------------------------------------------------------

def test_delay_error_is_percent_of_the_kit_value():
    # first real row: (458.315 - 431.105) / 431.105 = 6.31169 %
    assert error_of("clock-to-output delay", 458.315, 431.105) == pytest.approx(6.31169,
                                                                                 abs=1e-5)


def test_constraint_error_is_ps():
    # real setup row: 5.73014 - (-8.3678) = 14.09794 ps
    assert error_of("setup", 5.73014, -8.3678) == pytest.approx(14.09794, abs=1e-9)


def test_median_and_90th_percentile_of_five_rows_by_hand():
    # data-to-output rows of the case: errors +3, +10, -2, +1, -4 %
    # magnitudes sorted 1 2 3 4 10: median 3; 90th at position 3.6, 4 + 0.6 * 6 = 7.6
    rows = read_rows(GOOD, CORNER)
    errors = [row.error for row in rows if row.group == "data-to-output delay"]
    assert errors == pytest.approx([3.0, 10.0, -2.0, 1.0, -4.0], abs=1e-9)
    assert spread(errors) == pytest.approx((3.0, 7.6), abs=1e-9)
    assert spread(errors[::-1]) == pytest.approx((3.0, 7.6), abs=1e-9)


def test_every_class_of_the_case_has_rows():
    table = summary(read_rows(GOOD, CORNER), [])
    assert [entry["class"] for entry in table] == [name for name, _, _ in CLASSES]
    assert [entry["rows"] for entry in table] == [3, 5, 1, 3, 2, 2, 1, 1, 2]


@pytest.mark.parametrize("ngspice, expected", [
    ([98.0, 102.0],  2.0408163),     # 100 against 98, the further end
    ([102.0, 98.0],  2.0408163),
    ([99.0, 103.0], -2.9126214),     # 100 against 103
    ([103.0, 99.0], -2.9126214),
    ([100.0],        0.0),
])
def test_item_error_takes_the_further_ngspice_end(ngspice, expected):
    assert item_error(100.0, ngspice) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("errors, expected", [
    ([1.0, -3.0], -3.0), ([-3.0, 1.0], -3.0), ([3.0, -1.0], 3.0), ([-1.0, 3.0], 3.0),
])
def test_largest_is_by_magnitude_in_either_order(errors, expected):
    assert largest(errors) == expected


def test_arcs_items_are_classified_through_the_delay_rows():
    rows = read_rows(GOOD, CORNER)
    items = read_report(REPORT, "library", CORNER, "extracted", rows)["items"]
    assert [(item.group, round(item.error, 6)) for item in items] == [
        ("clock-to-output delay", 2.5),
        ("output transition",     2.040816),
        ("data-to-output delay",  -0.990099),
        ("clock-to-output delay", -0.990099),
    ]


# ----------------------------------------------------------------------------
# Report and figure
# ----------------------------------------------------------------------------

def test_report_and_figure_are_written(tmp_path, capsys):
    out = tmp_path / "reports"
    assert run(out=out) == 0
    text = (out / f"{STEM}.md").read_text()
    assert text.startswith(f"# Reference errors at {CORNER}, extracted netlist\n")
    for line in ("| data-to-output delay | 5 | % | 3.00 | 7.60 | judged |",
                 "| setup | 2 | ps | 7.50 | 9.50 | reported |",
                 "| recovery | 1 | ps | 10.00 | 10.00 | reported |",
                 "| clock-to-output delay | 2 | 1.75 | 2.50 |",
                 "| clear delay | 0 | none in report.json | none in report.json |",
                 "| signoff command | `signoff run signoff/library.toml` |",
                 f"![Reference errors at {CORNER}, extracted netlist]({STEM}.png)"):
        assert line in text
    assert "numpy.percentile and its default linear method" in text
    assert "at most 10 % for an extracted netlist and 25 % for a plain one" in text

    # fixed size and dpi: 12 x 10 inches at 100 dpi
    image = (out / f"{STEM}.png").read_bytes()
    assert image[:8] == b"\x89PNG\r\n\x1a\n"
    assert int.from_bytes(image[16:20], "big") == 1200
    assert int.from_bytes(image[20:24], "big") == 1000


def test_figure_is_the_same_on_a_second_run(tmp_path):
    assert run(out=tmp_path / "a") == 0
    assert run(out=tmp_path / "b") == 0
    assert (tmp_path / "a" / f"{STEM}.png").read_bytes() == \
        (tmp_path / "b" / f"{STEM}.png").read_bytes()


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_missing_column_fails(tmp_path, capsys):
    out = tmp_path / "reports"
    assert run(CASES / "missing_column.csv", out=out) == 1
    failed(capsys, out, "missing_column.csv:1:", "no column kit_ps")


def test_non_numeric_value_fails(tmp_path, capsys):
    out = tmp_path / "reports"
    assert run(CASES / "non_numeric.csv", out=out) == 1
    failed(capsys, out, "non_numeric.csv:5:", "column own_ps", "'103ps'")


@pytest.mark.parametrize("value", ["nan", "inf", ""])
def test_value_that_is_no_finite_number_fails(tmp_path, value):
    path = tmp_path / "values.csv"
    lines = GOOD.read_text().splitlines()
    lines[2] = lines[2].rsplit(",", 1)[0] + "," + value
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(HistogramError, match=r"values.csv:3: column kit_ps"):
        read_rows(path, CORNER)


def test_class_with_no_rows_fails(tmp_path, capsys):
    out = tmp_path / "reports"
    assert run(CASES / "no_recovery.csv", out=out) == 1
    failed(capsys, out, "no_recovery.csv:", "no rows of class recovery;")


def test_unclassifiable_row_fails(tmp_path, capsys):
    out = tmp_path / "reports"
    assert run(CASES / "unclassified.csv", out=out) == 1
    failed(capsys, out, "unclassified.csv:22:", "RESET_B-Q timing_type combinational")


def test_missing_csv_fails(tmp_path, capsys):
    out = tmp_path / "reports"
    assert run(tmp_path / "absent.csv", out=out) == 1
    failed(capsys, out, "absent.csv: no such file")


def test_missing_report_fails(tmp_path, capsys):
    out = tmp_path / "reports"
    assert run(report=tmp_path / "report.json", out=out) == 1
    failed(capsys, out, "report.json: no such file")


def test_garbled_report_fails(tmp_path, capsys):
    out = tmp_path / "reports"
    garbled = tmp_path / "report.json"
    garbled.write_text(REPORT.read_text()[:200])
    assert run(report=garbled, out=out) == 1
    failed(capsys, out, f"{garbled}:")


def test_csv_named_for_another_corner_fails(tmp_path, capsys):
    out = tmp_path / "reports"
    other = tmp_path / "reference.tt_025C_1v80.csv"
    shutil.copy(GOOD, other)
    assert run(other, out=out) == 1
    failed(capsys, out, "named for corner tt_025C_1v80, not tt_100C_1v80")


def test_report_of_another_run_fails(tmp_path, capsys):
    out = tmp_path / "reports"
    assert run(run_name="library_plain", out=out) == 1
    failed(capsys, out, "the report is of run library, not library_plain")


def test_netlist_without_reference_item_fails(tmp_path, capsys):
    out = tmp_path / "reports"
    assert run(netlist="plain", out=out) == 1
    failed(capsys, out, "0 reference items named tt_100C_1v80/plain")


def test_arcs_item_without_figures_fails(tmp_path):
    data = json.loads(REPORT.read_text())
    item = data["checks"]["arcs"]["items"][2]
    del item["table_ps"]
    path = tmp_path / "report.json"
    path.write_text(json.dumps(data))
    with pytest.raises(HistogramError, match=f"arcs item {item['name']} has no table_ps"):
        read_report(path, "library", CORNER, "extracted", read_rows(GOOD, CORNER))


def test_arcs_item_of_an_arc_not_in_the_table_fails(tmp_path):
    data = json.loads(REPORT.read_text())
    data["checks"]["arcs"]["items"][2]["name"] = \
        "sky130_fd_sc_hd__dfrtp_4/tt_100C_1v80/delay/D-Q/rise"
    path = tmp_path / "report.json"
    path.write_text(json.dumps(data))
    with pytest.raises(HistogramError, match="matches 0 timing types"):
        read_report(path, "library", CORNER, "extracted", read_rows(GOOD, CORNER))
