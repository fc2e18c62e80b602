# ----------------------------------------------------------------------------
# test_presence.py : validation presence check
# ----------------------------------------------------------------------------

import copy
import json
import math
import tomllib
from pathlib import Path

import pytest

from uvhat import cli
from uvhat.checks import presence
from uvhat.checks.presence import (CheckError, ValidationSet, check, covers, library_cells,
                                   pending_findings, read_report, validation_settings)

ROOT     = Path(__file__).resolve().parent.parent
FIXTURE  = Path(__file__).resolve().parent / "fixtures" / "presence" / "report.json"
LIBRARY  = Path(__file__).resolve().parent / "cases" / "presence_six_cells.lib"
PREFIX   = "sky130_fd_sc_hd__"

HOT      = "tt_100C_1v80"
COOL     = "tt_025C_1v80"
SCAN     = PREFIX + "sdfxtp_1"
FIRST    = PREFIX + "dfrtp_4"
LAST     = PREFIX + "edfxtp_1"

CELLS, SETS = validation_settings()

# rows of the committed pending list that name no validation item
OTHER_ROWS = [
    f"plan:cell:{SCAN}/ss_125C_1v60",
    f"plan:arc:{FIRST}/recovery_rising",
    "plan:corner:ff_125C_1v95",
    "plan:check:validation-presence",
    f"plan:figure:convergence/{PREFIX}dlclkp_1/GATE:CLK:hold_rising:fall_constraint",
]


# ----------------------------------------------------------------------------
# Fixture copies
# ----------------------------------------------------------------------------

def fixture():
    return json.loads(FIXTURE.read_text())


def at_corner(report, corner, netlist):
    """Liberty items and reference figure of the fixture's corner renamed to corner."""
    items = [dict(item, name=item["name"].replace(HOT, corner))
             for item in report["checks"]["liberty"]["items"]]
    value = report["figures"][f"kit_median_error_{HOT}_extracted_pct"]
    return items, {f"kit_median_error_{corner}_{netlist}_pct": value}


def library_report(corners=(HOT, COOL)):
    """The fixture with the liberty items and figures of each extracted corner."""
    base   = fixture()
    report = copy.deepcopy(base)
    report["checks"]["liberty"]["items"] = []
    report["figures"] = {}
    for corner in corners:
        items, figures = at_corner(base, corner, "extracted")
        report["checks"]["liberty"]["items"] += items
        report["figures"].update(figures)
    return report


def plain_report():
    base   = fixture()
    report = copy.deepcopy(base)
    report["name"] = "library_plain"
    items, figures = at_corner(base, COOL, "plain")
    report["checks"]["liberty"]["items"] = items
    report["figures"] = figures
    return report


def write_json(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1))
    return path


def write_libraries(root, cut=()):
    """The merged library of every set under root, less the cells in cut."""
    text = LIBRARY.read_text()
    for cell in cut:
        text = text.replace(f'    cell ("{cell}") {{\n    }}\n', "")
    for entry in SETS:
        folder = root / "validate" / entry.folder / "merged"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{PREFIX}{entry.folder}_validate.lib").write_text(text)


def write_pending(root, keys=()):
    path = root / "signoff" / "pending"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{key}  not built yet\n" for key in [*OTHER_ROWS, *keys]))
    return path


@pytest.fixture
def tree(tmp_path):
    """A root holding both reports, a clean pending list and every merged library."""
    write_json(tmp_path / "build/signoff/library/report.json", library_report())
    write_json(tmp_path / "build/signoff/library_plain/report.json", plain_report())
    write_pending(tmp_path)
    write_libraries(tmp_path)
    return tmp_path


REPORTS = ["library=build/signoff/library/report.json",
           "library_plain=build/signoff/library_plain/report.json"]


def run(root, capsys, reports=REPORTS, settings=presence.SETTINGS):
    passed = check("signoff/pending", reports, root, settings)
    out, err = capsys.readouterr()
    return passed, out, err


def findings(err):
    return sorted(line for line in err.splitlines() if line.startswith("FAIL  "))


# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

def test_settings_name_the_three_sets_and_six_cells():
    assert [(entry.corner, entry.netlist, entry.signoff) for entry in SETS] == [
        (HOT, "extracted", "library"), (COOL, "extracted", "library"),
        (COOL, "plain", "library_plain")]
    library = tomllib.loads((ROOT / "signoff" / "library.toml").read_text())
    assert CELLS == tuple(library["library"]["cells"])


@pytest.mark.parametrize("table", [
    "",
    "[validation]\ncells = []\nsets = []\n",
    '[validation]\ncells = ["a", "a"]\nsets = [{corner = "c", netlist = "plain", signoff = "s"}]\n',
    '[validation]\ncells = ["a"]\nsets = [{corner = "c", netlist = "nokit", signoff = "s"}]\n',
    '[validation]\ncells = ["a"]\nsets = [{corner = "c", netlist = "plain"}]\n',
    '[validation]\ncells = ["a"]\nsets = [{corner = "c", netlist = "plain", signoff = "s"},\n'
    '    {corner = "c", netlist = "plain", signoff = "t"}]\n',
    "[validation\n",
])
def test_garbled_settings_fail(tmp_path, tree, capsys, table):
    path = tmp_path / "settings.toml"
    path.write_text(table)
    with pytest.raises(CheckError):
        validation_settings(path)
    passed, out, err = run(tree, capsys, settings=path)
    assert not passed
    assert err.splitlines()[-1] == "presence check: FAIL (the validation sets are unknown)"


# ----------------------------------------------------------------------------
# Whole check
# ----------------------------------------------------------------------------

def test_full_set_passes(tree, capsys):
    passed, out, err = run(tree, capsys)
    assert passed, err
    assert err == ""
    lines = out.splitlines()
    assert [line.split(":")[0] for line in lines[:3]] == [
        f"PASS  {HOT} extracted (library)", f"PASS  {COOL} extracted (library)",
        f"PASS  {COOL} plain (library_plain)"]
    assert "kit_median_error_tt_025C_1v80_plain_pct = 4.213" in lines[2]
    assert lines[3] == ("presence check: PASS (3 validation sets, 6 cells, "
                        f"{len(OTHER_ROWS)} pending rows read)")


def test_cli_runs_the_check(tree, capsys):
    arguments = ["check-presence", "--root", str(tree), "--pending", "signoff/pending"]
    arguments += [word for report in REPORTS for word in ("--report", report)]
    assert cli.main(arguments) == 0
    (tree / "build/signoff/library_plain/report.json").unlink()
    assert cli.main(arguments) == 1
    assert "library_plain/report.json is missing" in capsys.readouterr().err


def test_report_without_the_cool_corner_fails(tree, capsys):
    write_json(tree / "build/signoff/library/report.json", library_report(corners=(HOT,)))
    passed, out, err = run(tree, capsys)
    assert not passed
    found = findings(err)
    assert any(f"judges corner {COOL} in no liberty item" in line for line in found)
    assert any(f"lacks the reference figure kit_median_error_{COOL}_extracted_pct" in line
               for line in found)
    assert sum(f"at {COOL} in no liberty item" in line for line in found) == 6
    assert f"PASS  {HOT} extracted (library)" in out


def test_missing_report_fails(tree, capsys):
    (tree / "build/signoff/library/report.json").unlink()
    passed, out, err = run(tree, capsys)
    assert not passed
    assert findings(err) == [
        "FAIL  report " + str(tree / "build/signoff/library/report.json") + " is missing "
        f"(library judges {HOT} extracted, {COOL} extracted)"]
    assert [line.split(":")[0] for line in out.splitlines()] == [
        f"PASS  {COOL} plain (library_plain)"]


@pytest.mark.parametrize("reports, says", [
    (REPORTS[:1], "no --report names library_plain"),
    (REPORTS + ["library_ss=build/signoff/library/report.json"],
     "--report library_ss judges no validation set"),
    (REPORTS + [REPORTS[0]], "--report names library twice"),
    (REPORTS + ["library"], "--report 'library' is not NAME=PATH"),
    (["library=build/signoff/library_plain/report.json", REPORTS[1]],
     "is the report of 'library_plain', not library"),
])
def test_report_arguments_that_miss_fail(tree, capsys, reports, says):
    passed, out, err = run(tree, capsys, reports=reports)
    assert not passed
    assert any(says in line for line in findings(err))


@pytest.mark.parametrize("text", [
    "",
    '{"name": "library", "figures": {',
    "[]",
    '{"name": "library", "checks": {"liberty": {"items": []}}}',
    '{"name": "library", "figures": {}}',
    '{"name": "library", "figures": {}, "checks": {}}',
    '{"name": "library", "figures": {}, "checks": {"liberty": {"status": "pass"}}}',
    '{"name": "library", "figures": {}, "checks": {"liberty": {"items": [{"name": "x"}]}}}',
    '{"name": "library", "figures": {}, "checks": {"liberty": {"items": ["x"]}}}',
])
def test_garbled_report_fails(tree, capsys, text):
    path = tree / "build/signoff/library/report.json"
    path.write_text(text)
    with pytest.raises(CheckError):
        read_report(path, "library")
    passed, out, err = run(tree, capsys)
    assert not passed
    assert any(str(path) in line for line in findings(err))
    assert "(library)" not in out


def test_unreadable_report_fails(tree, capsys):
    path = tree / "build/signoff/library/report.json"
    path.write_bytes(b"\xff\xfe{")
    passed, out, err = run(tree, capsys)
    assert not passed
    assert any("is unreadable" in line for line in findings(err))


# ----------------------------------------------------------------------------
# Reference figure
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("netlist", ["extracted", "plain"])
def test_report_missing_the_reference_figure_fails(tree, capsys, netlist):
    name, report = ("library", library_report()) if netlist == "extracted" else \
        ("library_plain", plain_report())
    del report["figures"][f"kit_median_error_{COOL}_{netlist}_pct"]
    write_json(tree / f"build/signoff/{name}/report.json", report)
    passed, out, err = run(tree, capsys)
    assert not passed
    assert findings(err) == [
        f"FAIL  {COOL} {netlist} ({name}): report {tree}/build/signoff/{name}/report.json "
        f"lacks the reference figure kit_median_error_{COOL}_{netlist}_pct"]


def test_figure_of_the_other_netlist_does_not_stand_in(tree, capsys):
    report = plain_report()
    report["figures"] = {f"kit_median_error_{COOL}_extracted_pct": 4.0}
    write_json(tree / "build/signoff/library_plain/report.json", report)
    passed, out, err = run(tree, capsys)
    assert not passed
    assert any(f"lacks the reference figure kit_median_error_{COOL}_plain_pct" in line
               for line in findings(err))


@pytest.mark.parametrize("value", ["4.2", None, True, [4.2], {"value": 4.2}, math.nan,
                                   math.inf])
def test_reference_figure_that_is_no_number_fails(tree, capsys, value):
    report = library_report()
    report["figures"][f"kit_median_error_{COOL}_extracted_pct"] = value
    write_json(tree / "build/signoff/library/report.json", report)
    passed, out, err = run(tree, capsys)
    assert not passed
    assert any("not a number" in line for line in findings(err))


@pytest.mark.parametrize("value", [0, 0.0, 4, 99.5])
def test_reference_figure_of_any_number_is_present(tree, capsys, value):
    report = library_report()
    report["figures"][f"kit_median_error_{COOL}_extracted_pct"] = value
    write_json(tree / "build/signoff/library/report.json", report)
    passed, out, err = run(tree, capsys)
    assert passed, err


# ----------------------------------------------------------------------------
# Cells and corners listed as absent
# ----------------------------------------------------------------------------

def absent_item(name):
    return {"name": name, "status": "fail", "text": "the library has no such cell"}


@pytest.mark.parametrize("cell", [FIRST, LAST])
def test_cell_listed_absent_fails(tree, capsys, cell):
    report = library_report()
    report["checks"]["liberty"]["items"].append(absent_item(f"{cell}/{COOL}/present"))
    write_json(tree / "build/signoff/library/report.json", report)
    passed, out, err = run(tree, capsys)
    assert not passed
    assert findings(err) == [
        f"FAIL  {COOL} extracted (library): report {tree}/build/signoff/library/report.json "
        f"lists {cell} at {COOL} as absent (liberty item {cell}/{COOL}/present: fail)"]


@pytest.mark.parametrize("order", ["pass first", "fail first"])
def test_one_failing_present_item_among_passing_ones_fails(tree, capsys, order):
    name  = f"{SCAN}/{COOL}/present"
    pair  = [{"name": name, "status": "pass", "text": ""}, absent_item(name)]
    items = pair if order == "pass first" else pair[::-1]
    report = library_report()
    report["checks"]["liberty"]["items"] += items
    write_json(tree / "build/signoff/library/report.json", report)
    passed, out, err = run(tree, capsys)
    assert not passed
    assert any(f"lists {SCAN} at {COOL} as absent" in line for line in findings(err))


def test_passing_present_item_passes(tree, capsys):
    report = library_report()
    report["checks"]["liberty"]["items"].append(
        {"name": f"{SCAN}/{COOL}/present", "status": "pass", "text": ""})
    write_json(tree / "build/signoff/library/report.json", report)
    passed, out, err = run(tree, capsys)
    assert passed, err


def test_cell_with_no_liberty_item_fails(tree, capsys):
    report = library_report()
    items  = report["checks"]["liberty"]["items"]
    report["checks"]["liberty"]["items"] = [item for item in items
                                            if not item["name"].startswith(f"{LAST}/{COOL}/")]
    write_json(tree / "build/signoff/library/report.json", report)
    passed, out, err = run(tree, capsys)
    assert not passed
    assert [line.split(": ", 1)[1] for line in findings(err)] == [
        f"report {tree}/build/signoff/library/report.json judges {LAST} at {COOL} in no "
        f"liberty item (no liberty item {LAST}/{COOL}/...)"]


def test_corner_listed_absent_fails(tree, capsys):
    report = plain_report()
    report["checks"]["liberty"]["items"].append(absent_item(f"{COOL}/present"))
    write_json(tree / "build/signoff/library_plain/report.json", report)
    passed, out, err = run(tree, capsys)
    assert not passed
    assert any(f"lists corner {COOL} as absent" in line for line in findings(err))


@pytest.mark.parametrize("cut", [FIRST, LAST])
def test_findings_do_not_depend_on_the_order_of_cells_or_items(tree, capsys, tmp_path, cut):
    report = library_report()
    report["checks"]["liberty"]["items"] = [
        item for item in report["checks"]["liberty"]["items"]
        if not item["name"].startswith(f"{cut}/{COOL}/")]
    report["checks"]["liberty"]["items"].append(absent_item(f"{cut}/{COOL}/present"))
    write_json(tree / "build/signoff/library/report.json", report)
    passed, out, err = run(tree, capsys)
    forward = findings(err)

    report["checks"]["liberty"]["items"].reverse()
    write_json(tree / "build/signoff/library/report.json", report)
    settings = tomllib.loads(presence.SETTINGS.read_text())["validation"]
    cells = ", ".join(f'"{cell}"' for cell in reversed(settings["cells"]))
    sets  = ", ".join("{ " + ", ".join(f'{key} = "{value}"' for key, value in entry.items())
                      + " }" for entry in settings["sets"])
    path = tmp_path / "reversed.toml"
    path.write_text(f"[validation]\ncells = [{cells}]\nsets = [{sets}]\n")
    passed_reversed, _, err = run(tree, capsys, settings=path)

    assert not passed and not passed_reversed
    assert findings(err) == forward
    assert len(forward) == 2


# ----------------------------------------------------------------------------
# Pending list
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("key", [
    f"library:liberty:{SCAN}/{COOL}/present",
    f"library_plain:liberty:{SCAN}/{COOL}/present",
    f"library:liberty:{LAST}/{HOT}/present",
    f"library:liberty:{COOL}/present",
    f"plan:cell:{FIRST}/{COOL}",
    f"plan:cell:{SCAN}/{HOT}",
    f"plan:corner:{COOL}_extracted",
    f"plan:corner:{COOL}_plain",
    f"plan:accuracy:{FIRST}/{HOT}/CLK:Q:rising_edge",
    f"library:goals:kit_median_error_{COOL}_extracted_pct",
    "library:liberty:*/present",
    "library_plain:liberty",
    "*:reference:*",
    "plan:cell:*",
])
def test_pending_row_naming_a_validation_item_fails(tree, capsys, key):
    write_pending(tree, [key])
    passed, out, err = run(tree, capsys)
    assert not passed
    found = findings(err)
    assert len(found) == 1
    assert found[0].startswith(f"FAIL  signoff/pending:{len(OTHER_ROWS) + 1}: row {key} ")


@pytest.mark.parametrize("key", [
    f"library_ss:liberty:{SCAN}/ss_125C_1v60/present",
    f"plan:cell:{SCAN}/ss_125C_1v60",
    f"plan:arc:{FIRST}/min_pulse_width",
    "library_ss:liberty:*/present",
    "plan:corner:ff_*",
    "plan:leakage",
])
def test_pending_row_of_another_corner_passes(tree, capsys, key):
    write_pending(tree, [key])
    passed, out, err = run(tree, capsys)
    assert passed, err


def test_comment_and_blank_lines_of_the_pending_list_are_no_rows(tree, capsys):
    path = write_pending(tree)
    path.write_text(f"# plan:cell:{SCAN}/{COOL}\n\n" + path.read_text())
    passed, out, err = run(tree, capsys)
    assert passed, err


def test_missing_pending_list_fails(tree, capsys):
    (tree / "signoff" / "pending").unlink()
    passed, out, err = run(tree, capsys)
    assert not passed
    assert findings(err) == [f"FAIL  pending list {tree}/signoff/pending is missing"]


def test_committed_pending_list_names_no_validation_item():
    rows = [(number, line.split()[0]) for number, line in
            enumerate((ROOT / "signoff" / "pending").read_text().splitlines(), 1)
            if line.strip() and not line.startswith("#")]
    assert pending_findings(rows, SETS, CELLS, "signoff/pending") == []


@pytest.mark.parametrize("key, target, covered", [
    ("library:liberty", "library:liberty:x/present", True),
    ("library", "library:liberty:x/present", True),
    ("library:liberty:x/present", "library:liberty:x/present", True),
    ("library:liberty:x/presen", "library:liberty:x/present", False),
    ("library:liberty:x/present:y", "library:liberty:x/present", False),
    ("librar", "library:liberty:x/present", False),
    ("library:*:x/*", "library:liberty:x/present", True),
    ("library:*:y/*", "library:liberty:x/present", False),
    ("library:arcs", "library:liberty:x/present", False),
])
def test_row_covers_a_key_by_fields_and_patterns(key, target, covered):
    assert covers(key, target) is covered


# ----------------------------------------------------------------------------
# Merged libraries
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", [FIRST, LAST])
def test_merged_library_missing_one_cell_fails(tree, capsys, cell):
    write_libraries(tree, cut=[cell])
    assert len(library_cells(next((tree / "validate").glob("*/merged/*.lib")))) == 5
    passed, out, err = run(tree, capsys)
    assert not passed
    assert [line.split(" lacks cell ")[1] for line in findings(err)] == [cell] * 3


@pytest.mark.parametrize("text", ["", "library (x) {", "library (x) { cell (a) { } } junk",
                                  'cell ("x") { }', "library (x) { cell (a, b) { } }"])
def test_garbled_merged_library_fails(tree, capsys, text):
    path = next((tree / "validate" / f"{COOL}_plain" / "merged").glob("*.lib"))
    path.write_text(text)
    passed, out, err = run(tree, capsys)
    assert not passed
    assert [line.split(": ", 1)[0] for line in findings(err)] == [
        f"FAIL  {COOL} plain (library_plain)"]


def test_merged_library_missing_fails(tree, capsys):
    folder = tree / "validate" / f"{COOL}_extracted" / "merged"
    for path in folder.glob("*.lib"):
        path.unlink()
    passed, out, err = run(tree, capsys)
    assert not passed
    assert findings(err) == [
        f"FAIL  {COOL} extracted (library): {folder} holds no merged library"]


def test_two_merged_libraries_of_one_set_fail(tree, capsys):
    folder = tree / "validate" / f"{HOT}_extracted" / "merged"
    (folder / "second.lib").write_text(LIBRARY.read_text())
    passed, out, err = run(tree, capsys)
    assert not passed
    assert any("holds 2 libraries, not one" in line for line in findings(err))


def test_committed_merged_library_holds_the_six_cells():
    entry = ValidationSet(HOT, "extracted", "library")
    found, path, count = presence.library_findings(ROOT, entry, CELLS)
    assert found == []
    assert count == 6
