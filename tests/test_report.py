# ----------------------------------------------------------------------------
# test_report.py : accuracy report writing and its check
# ----------------------------------------------------------------------------

import json

import pytest

from uvhat import report


def results(error_ps, table="rise_constraint", measured=0.2):
    error = error_ps * 1e-3
    return {"cell": "sky130_fd_sc_hd__dlxtp_1", "corner": "ss_125C_1v60",
            "netlist": "extracted", "capacitance": {}, "left_out": {},
            "arcs": {"D:GATE:setup_falling": {
                "tables": {table: {"index_1": [0.01, 2.5, 5.0], "index_2": [0.01, 2.5, 5.0],
                                   "values": [[0.1] * 3] * 3}},
                "refine": {"midpoints": 12, "unmet": []},
                "unseen": [{"table": table, "point": [1.0, 1.0], "measured": measured,
                            "interpolated": measured - error, "error": error,
                            "missed": False}]}}}


def build(tmp_path, data):
    folder = tmp_path / "build" / "results" / "ss_125C_1v60_extracted"
    folder.mkdir(parents=True)
    (folder / "sky130_fd_sc_hd__dlxtp_1.json").write_text(json.dumps(data))
    library = tmp_path / "lib" / "ss_125C_1v60" / "sky130_fd_sc_hd__dlxtp_1.lib"
    library.parent.mkdir(parents=True)
    library.write_text("library (x) { }\n")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("plan:leakage  not built yet\n")
    return report.write("ss_125C_1v60", "extracted", [library], "make lib", tmp_path), library


def test_report_within_its_bound_passes(tmp_path):
    path, _ = build(tmp_path, results(3.0))
    assert report.check(path, tmp_path, set()) == []


def test_written_table_just_past_its_bound_fails(tmp_path):
    path, _ = build(tmp_path, results(3.01))
    problems = report.check(path, tmp_path, set())
    assert len(problems) == 1 and "misses 3 ps" in problems[0]


@pytest.mark.parametrize("error_ps, measured, fails", [
    (5.1, 0.100, True),      # past 5 %, past 2 ps
    (4.9, 0.100, False),     # inside 5 %
    (2.1, 0.030, True),      # past 2 ps, past 5 %
    (1.9, 0.030, False),     # inside 2 ps
])
def test_delay_bound_is_5_percent_or_2_ps(tmp_path, error_ps, measured, fails):
    path, _ = build(tmp_path, results(error_ps, table="cell_rise", measured=measured))
    assert bool(report.check(path, tmp_path, set())) == fails


def test_changed_library_fails_its_hash(tmp_path):
    path, library = build(tmp_path, results(1.0))
    library.write_text("library (y) { }\n")
    assert any("differs" in p for p in report.check(path, tmp_path, set()))


def test_left_out_arc_must_stand_on_pending(tmp_path):
    data = results(5.0)
    data["left_out"] = {"D:GATE:setup_falling:rise_constraint": {}}
    path, _ = build(tmp_path, data)
    assert any("not on signoff/pending" in p for p in report.check(path, tmp_path, set()))
    key = "plan:accuracy:sky130_fd_sc_hd__dlxtp_1/ss_125C_1v60/D:GATE:setup_falling"
    assert report.check(path, tmp_path, {key}) == []


def test_missing_section_or_garbled_line_fails(tmp_path):
    path, _ = build(tmp_path, results(1.0))
    text = path.read_text()
    path.write_text(text.replace("## 3. Left out", "## 3. Other"))
    assert any("missing" in p for p in report.check(path, tmp_path, set()))
    path.write_text(text.replace("| met |", "| met | extra |"))
    assert any("unparsed" in p for p in report.check(path, tmp_path, set()))


def test_table_without_unseen_points_cannot_be_reported(tmp_path):
    data = results(1.0)
    data["arcs"]["D:GATE:setup_falling"]["unseen"] = []
    with pytest.raises(report.ReportError):
        build(tmp_path, data)


def validation_report(tmp_path, data, corner="tt_100C_1v80", netlist="extracted"):
    folder = tmp_path / "build" / "results" / f"{corner}_{netlist}"
    folder.mkdir(parents=True)
    (folder / "cell.json").write_text(json.dumps(data))
    library = tmp_path / "validate" / f"{corner}_{netlist}" / "cell.lib"
    library.parent.mkdir(parents=True)
    library.write_text("library (x) { }\n")
    return report.write(corner, netlist, [library], "make lib", tmp_path, validation=True)


def test_constraints_at_a_validation_corner_are_reported_only(tmp_path):
    path = validation_report(tmp_path, results(5.0))
    assert "reported only" in path.read_text()
    assert report.check(path, tmp_path, set()) == []
    path.write_text(path.read_text().replace("rise_constraint", "cell_rise"))
    assert any("unknown bound" in p for p in report.check(path, tmp_path, set()))


def placed(error_ps, capped=0, worst_final_ps=1.2):
    """Results of one constraint table placed by curvature."""
    data = results(error_ps)
    entry = data["arcs"]["D:GATE:setup_falling"]
    del entry["refine"]
    entry["placement"] = {"rise_constraint": {
        "initial": [14, 13], "grown": [2, 0], "scans": 48, "evaluated": 300,
        "worst_final": worst_final_ps * 1e-3, "unmet": [],
        "checks": [{"table": "rise_constraint", "kind": "centre", "round": 0}] * 61}}
    entry["searches"] = {"rise_constraint": {"narrow": 0, "warm": 290, "cold": 10,
                                             "capped": capped, "probes": 3000,
                                             "references": 40}}
    return data


def table_line(path):
    return [l for l in path.read_text().splitlines() if l.startswith("| sky130")][0]


def test_placed_table_reports_its_checks_and_capped_searches(tmp_path):
    path, _ = build(tmp_path, placed(2.5, capped=3))
    cells = [c.strip() for c in table_line(path).strip("|").split("|")]
    assert cells[4:7] == ["curvature", "61", "1.200"]
    assert cells[10] == "3"
    assert report.check(path, tmp_path, set()) == []


def test_midpoint_table_reports_its_worst_unmet_midpoint(tmp_path):
    data = results(1.0, table="cell_rise", measured=0.5)
    data["arcs"]["D:GATE:setup_falling"]["refine"] = {
        "midpoints": 40, "unmet": [{"table": "cell_rise", "error": 0.0031},
                                   {"table": "cell_rise", "error": -0.0042}]}
    path, _ = build(tmp_path, data)
    cells = [c.strip() for c in table_line(path).strip("|").split("|")]
    assert cells[4:7] == ["midpoints", "40", "4.200"]


def test_garbled_capped_count_fails(tmp_path):
    path, _ = build(tmp_path, placed(1.0))
    text = path.read_text()
    path.write_text(text.replace("| 0 | 3 ps |", "| x | 3 ps |"))
    assert any("unparsed" in p for p in report.check(path, tmp_path, set()))


def test_left_out_table_key_on_pending(tmp_path):
    data = placed(3.5)
    data["left_out"] = {"D:GATE:setup_falling:rise_constraint": {}}
    path, _ = build(tmp_path, data)
    key = "plan:accuracy:sky130_fd_sc_hd__dlxtp_1/ss_125C_1v60/D:GATE:setup_falling"
    assert report.check(path, tmp_path, {f"{key}:rise_constraint"}) == []
    assert any("not on signoff/pending" in p
               for p in report.check(path, tmp_path, {f"{key}:fall_constraint"}))
    assert "- sky130_fd_sc_hd__dlxtp_1 D:GATE:setup_falling rise_constraint" in path.read_text()


def test_table_that_could_not_be_built_is_listed_and_must_be_pending(tmp_path):
    data = placed(1.0)
    data["arcs"]["D:GATE:setup_falling"]["failed"] = {
        "fall_constraint": "CharError: fall_constraint at related 5.0 ns: bracket does not hold"}
    path, _ = build(tmp_path, data)
    assert "- sky130_fd_sc_hd__dlxtp_1 D:GATE:setup_falling fall_constraint: not built, " \
           "CharError" in path.read_text()
    key = "plan:accuracy:sky130_fd_sc_hd__dlxtp_1/ss_125C_1v60/D:GATE:setup_falling"
    assert any("not on signoff/pending" in p for p in report.check(path, tmp_path, set()))
    assert report.check(path, tmp_path, {f"{key}:fall_constraint"}) == []


def test_written_table_still_on_pending_fails(tmp_path):
    path, _ = build(tmp_path, placed(1.0))
    key = "plan:accuracy:sky130_fd_sc_hd__dlxtp_1/ss_125C_1v60/D:GATE:setup_falling"
    for pending in ({key}, {f"{key}:rise_constraint"}):
        assert any("still stands on signoff/pending" in p
                   for p in report.check(path, tmp_path, pending))
    assert report.check(path, tmp_path, {f"{key}:fall_constraint"}) == []


def test_garbled_left_out_line_fails(tmp_path):
    data = placed(3.5)
    data["left_out"] = {"D:GATE:setup_falling:rise_constraint": {}}
    path, _ = build(tmp_path, data)
    text = path.read_text()
    path.write_text(text.replace("- sky130_fd_sc_hd__dlxtp_1 D:GATE:setup_falling rise_constraint:",
                                 "- sky130_fd_sc_hd__dlxtp_1 rise_constraint"))
    assert any("unparsed left-out line" in p for p in report.check(path, tmp_path, set()))


def test_side_state_section_is_read_and_a_garbled_line_fails(tmp_path):
    from uvhat import report
    text = "\n".join(["## 4. Side states", "", "| cell | arc | table | side states swept |",
                      "|---|---|---|---|",
                      "| sky130_fd_sc_hd__edfxtp_1 | DE:CLK:setup_rising | rise_constraint | "
                      "D=0, IQ=1; D=1, IQ=0 |"])
    good = tmp_path / "accuracy_ss_125C_1v60.md"
    good.write_text(text)
    assert not [p for p in report.check(good, tmp_path) if "side-state" in p or "outside" in p]
    bad = tmp_path / "accuracy_tt_100C_1v80.md"
    bad.write_text(text + " extra |\n")
    assert any("unparsed side-state line" in p for p in report.check(bad, tmp_path))


# ----------------------------------------------------------------------------
# Validation sets
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, corner, validation", [
    ("accuracy_tt_025C_1v80_plain.md",     "tt_025C_1v80", True),
    ("accuracy_tt_100C_1v80_extracted.md", "tt_100C_1v80", True),
    ("accuracy_ss_125C_1v60.md",           "ss_125C_1v60", False),
])
def test_corner_and_set_are_read_from_the_report_name(tmp_path, name, corner, validation):
    assert report.corner_of(tmp_path / "reports" / name) == (corner, validation)
    netlist = name.removesuffix(".md").rsplit("_", 1)[1] if validation else "extracted"
    assert report.report_path(corner, netlist, validation, tmp_path).name == name


@pytest.mark.parametrize("netlist", ["extracted", "plain"])
def test_plain_and_extracted_sets_of_one_corner_get_their_own_report(tmp_path, netlist):
    path = validation_report(tmp_path, results(1.0), "tt_025C_1v80", netlist)
    assert path == tmp_path / "reports" / f"accuracy_tt_025C_1v80_{netlist}.md"
    assert path.read_text().startswith(f"# Accuracy at tt_025C_1v80, {netlist} netlist")
    assert report.check(path, tmp_path, set()) == []


def test_table_left_out_of_a_validation_library_fails_even_when_pending(tmp_path):
    data = results(1.0)
    data["left_out"] = {"D:GATE:setup_falling:rise_constraint": {}}
    path = validation_report(tmp_path, data)
    key = "plan:accuracy:sky130_fd_sc_hd__dlxtp_1/tt_100C_1v80/D:GATE:setup_falling"
    for pending in (set(), {key}, {f"{key}:rise_constraint"}):
        problems = report.check(path, tmp_path, pending)
        # the row of section 2 and the line of section 3
        assert len(problems) == 2, problems
        assert all("left out of a validation library" in p for p in problems)


def test_table_not_built_for_a_validation_library_fails_even_when_pending(tmp_path):
    data = results(1.0)
    data["arcs"]["D:GATE:setup_falling"]["failed"] = {"fall_constraint": "SearchError: bracket"}
    path = validation_report(tmp_path, data)
    key = "plan:accuracy:sky130_fd_sc_hd__dlxtp_1/tt_100C_1v80/D:GATE:setup_falling"
    problem, = report.check(path, tmp_path, {f"{key}:fall_constraint"})
    assert "fall_constraint is left out of a validation library" in problem


# ----------------------------------------------------------------------------
# Search counts
# ----------------------------------------------------------------------------

def counted(**counts):
    data = results(1.0)
    entry = data["arcs"]["D:GATE:setup_falling"]
    entry["kind"] = "constraint"
    entry["searches"] = {"rise_constraint": {"predicted": 8, "cold": 1, "narrow": 0,
                                             "transients": 40, "cached": 5, **counts}}
    entry["confirmations"] = {"rise_constraint": [0.03, 0.01, 0.06]}
    return data


def test_search_counts_of_a_table_by_hand():
    row, = report.searches_of(counted())
    # 45 transients over 9 searched points and over the 3 by 3 grid
    assert row["searched"] == 9 and row["grid_points"] == 9
    assert row["per_point"] == pytest.approx(5.0) and row["per_grid_point"] == pytest.approx(5.0)
    assert row["confirm_median"] == pytest.approx(0.03) and row["confirm_max"] == 0.06


def test_table_without_counts_gives_no_search_row():
    data = counted()
    data["arcs"]["D:GATE:setup_falling"]["searches"] = {}
    assert report.searches_of(data) == []


def test_search_section_is_written(tmp_path):
    path, _ = build(tmp_path, counted(predicted=17))
    text = path.read_text()
    assert "## 5. Searches" in text
    assert "| sky130_fd_sc_hd__dlxtp_1 | D:GATE:setup_falling | rise_constraint | 18 | 9 | 40 | 5 | 2.50 | 5.00 |" in text


def test_search_section_passes_the_check_and_a_garbled_line_fails(tmp_path):
    path, _ = build(tmp_path, counted())
    assert report.check(path, tmp_path, set()) == []
    text = path.read_text().replace("| 40 | 5 | 5.00 |", "| forty | 5 | 5.00 |")
    path.write_text(text)
    assert any("unparsed search line" in p for p in report.check(path, tmp_path, set()))
