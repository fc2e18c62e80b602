# ----------------------------------------------------------------------------
# test_readers.py : Yosys mapping check of the readers design
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from uvhat import cli
from uvhat.checks import readers
from uvhat.checks.readers import (CheckError, black_box, check, is_state, left_out,
                                  library_contents, log_problems, main, mapped_cells,
                                  netlist_problems)

CASES   = Path(__file__).resolve().parent / "cases"
LIBRARY = CASES / "readers_six_cells.lib"
PREFIX  = "sky130_fd_sc_hd__"

SCAN_FLOP  = PREFIX + "sdfxtp_1"
SS         = "ss_125C_1v60"
PRESENT    = f"library:liberty:{SCAN_FLOP}/{SS}/present"
LEFT_OUT   = f"      {SCAN_FLOP} left out, on signoff/pending"

LATCH_LINE = ("Suppressed Warning: Latch inferred for signal `\\yosys_map.\\latched' from "
              "process `\\yosys_map.$proc$yosys_map.v:45$4': $auto$proc_dlatch.cc:547$23")

# ----------------------------------------------------------------------------
# Library copies
# ----------------------------------------------------------------------------

def without_cell(text, cell):
    """Library text with one cell group cut out by brace matching."""
    start = text.index(f'    cell ("{PREFIX}{cell}") {{')
    depth, i = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
        if depth == 0:
            break
    return text[:start] + text[i:].lstrip("\n")


def copy(tmp_path, name, text):
    path = tmp_path / f"{name}.lib"
    path.write_text(text)
    return path


def at_ss(text):
    return text.replace("tt_100C_1v80", SS)


def pending_list(tmp_path, keys=()):
    path = tmp_path / "pending"
    path.write_text("".join(f"{key}  left out\n" for key in keys))
    return path


def run(libraries, tmp_path, capsys, keys=()):
    passed = check([str(path) for path in libraries], tmp_path / "out",
                   pending_list(tmp_path, keys))
    return passed, capsys.readouterr().out


# ----------------------------------------------------------------------------
# Mapping
# ----------------------------------------------------------------------------

def test_design_maps(tmp_path, capsys):
    passed, out = run([LIBRARY], tmp_path, capsys)
    assert passed, out
    lines = out.splitlines()
    assert lines[0].startswith(f"PASS  {LIBRARY}: ")
    for cell in ("dfrtp_4", "dlclkp_1", "dlxtp_1", "edfxtp_1", "sdfxtp_1"):
        assert f"{cell} x" in lines[0]
    assert lines[-1] == "readers check: PASS (1 library)"

    folder = tmp_path / "out" / LIBRARY.stem
    counts = mapped_cells(folder / "yosys_map.json")
    assert counts[PREFIX + "dfrtp_4"] == 5
    assert counts[PREFIX + "dlclkp_1"] == 1
    assert "scan_flop" in (folder / "yosys_map.v").read_text()


@pytest.mark.parametrize("cell, reason", [
    ("dfrtp_4",  "$_DFF_PN0_) cannot be legalized"),
    ("dlxtp_1",  "$_DLATCH_P_) cannot be legalized"),
    ("edfxtp_1", "no sky130_fd_sc_hd__edfxtp_1"),
    ("sdfxtp_1", "sky130_fd_sc_hd__sdfxtp_1' referenced in module"),
])
def test_missing_cell_fails(tmp_path, capsys, cell, reason):
    library = copy(tmp_path, f"no_{cell}", without_cell(LIBRARY.read_text(), cell))
    passed, out = run([library], tmp_path, capsys)
    assert not passed
    assert reason in out
    assert out.splitlines()[0].startswith(f"FAIL  {library}")
    assert out.splitlines()[-1] == "readers check: FAIL (1 of 1 library)"


@pytest.mark.parametrize("removed, picked", [("dlclkp_1", "sdlclkp_4"),
                                             ("sdlclkp_4", "dlclkp_1")])
def test_either_clock_gate_passes(tmp_path, capsys, removed, picked):
    library = copy(tmp_path, f"no_{removed}", without_cell(LIBRARY.read_text(), removed))
    passed, out = run([library], tmp_path, capsys)
    assert passed, out
    assert f"{picked} x1" in out and f"{removed} x" not in out


def test_no_clock_gate_fails(tmp_path, capsys):
    text = without_cell(without_cell(LIBRARY.read_text(), "dlclkp_1"), "sdlclkp_4")
    passed, out = run([copy(tmp_path, "no_gates", text)], tmp_path, capsys)
    assert not passed
    assert "no clock gate" in out


def test_log_warning_fails(tmp_path, capsys):
    # an SCE pin without clock_gate_test_pin: the mapping still succeeds
    text = LIBRARY.read_text().replace('            clock_gate_test_pin : "true";\n', "")
    passed, out = run([copy(tmp_path, "extra_pin", text)], tmp_path, capsys)
    assert not passed
    assert "extra pin SCE" in out
    assert "dlclkp_1 x1" in out


def test_flipped_clear_fails(tmp_path, capsys):
    text = LIBRARY.read_text().replace('clear : "!RESET_B";', 'clear : "RESET_B";')
    passed, out = run([copy(tmp_path, "flipped", text)], tmp_path, capsys)
    assert not passed
    assert "generic cell $_NOT_" in out


def test_garbled_library_fails(tmp_path, capsys):
    text = LIBRARY.read_text()
    passed, out = run([copy(tmp_path, "cut", text[:len(text) // 2])], tmp_path, capsys)
    assert not passed
    assert "ERROR" in out and "yosys exited with status" in out


def test_missing_library_fails(tmp_path, capsys):
    passed, out = run([tmp_path / "absent.lib"], tmp_path, capsys)
    assert not passed
    assert "absent.lib is missing" in out


def test_yosys_missing_fails(tmp_path, capsys, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    passed, out = run([LIBRARY], tmp_path, capsys)
    assert not passed
    assert "yosys is not on PATH" in out


def test_script_missing_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(readers, "SCRIPT", tmp_path / "absent.tcl")
    passed, out = run([LIBRARY], tmp_path, capsys)
    assert not passed
    assert "absent.tcl is missing" in out


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_one_failure_fails_all(tmp_path, capsys, order):
    broken = copy(tmp_path, "no_dfrtp_4", without_cell(LIBRARY.read_text(), "dfrtp_4"))
    libraries = [(LIBRARY, broken)[i] for i in order]
    passed, out = run(libraries, tmp_path, capsys)
    assert not passed
    assert out.splitlines()[-1] == "readers check: FAIL (1 of 2 libraries)"


def test_main_exit_status(tmp_path, capsys):
    pending = str(pending_list(tmp_path))
    assert main([str(LIBRARY), "--out", str(tmp_path / "a"), "--pending", pending]) == 0
    assert main([str(tmp_path / "absent.lib"), "--out", str(tmp_path / "b"),
                 "--pending", pending]) == 1
    assert main([str(LIBRARY), "--out", str(tmp_path / "c"),
                 "--pending", str(tmp_path / "absent")]) == 1


def test_uvhat_subcommand(tmp_path, capsys):
    assert cli.main(["check-readers", str(LIBRARY), "--out", str(tmp_path),
                     "--pending", str(pending_list(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "readers check: PASS (1 library)"


def test_pending_default():
    assert readers.PENDING == readers.ROOT / "signoff" / "pending"


# ----------------------------------------------------------------------------
# Cells left out, on the pending list
# ----------------------------------------------------------------------------

def test_left_out_scan_flop_needs_pending_row(tmp_path, capsys):
    library = copy(tmp_path, "no_sdfxtp_1", at_ss(without_cell(LIBRARY.read_text(), "sdfxtp_1")))
    passed, out = run([library], tmp_path, capsys)
    assert not passed
    assert "is not part of the design" in out and "left out" not in out

    passed, out = run([library], tmp_path, capsys, [PRESENT])
    assert passed, out
    lines = out.splitlines()
    assert lines[0] == f"PASS  {library}: dfrtp_4 x5, dlclkp_1 x1, dlxtp_1 x1, edfxtp_1 x1"
    assert lines[1] == LEFT_OUT
    assert lines[-1] == "readers check: PASS (1 library)"

    # the instance stays in the netlist as the black box
    folder = tmp_path / "out" / library.stem
    assert mapped_cells(folder / "yosys_map.json")[SCAN_FLOP] == 1
    assert f"module {SCAN_FLOP} (CLK, D, SCD, SCE, Q);" in (folder / "left_out.v").read_text()


def test_plan_cell_row_covers(tmp_path, capsys):
    library = copy(tmp_path, "no_sdfxtp_1", without_cell(LIBRARY.read_text(), "sdfxtp_1"))
    passed, out = run([library], tmp_path, capsys, [f"plan:cell:{SCAN_FLOP}/tt_100C_1v80"])
    assert passed, out
    assert LEFT_OUT in out.splitlines()


@pytest.mark.parametrize("key", [
    f"library:liberty:{SCAN_FLOP}/tt_100C_1v80/present",
    f"library:liberty:{PREFIX}edfxtp_1/{SS}/present",
    f"library:liberty:{SCAN_FLOP}/{SS}",
    f"plan:arc:{SCAN_FLOP}/min_pulse_width",
    f"plan:cell:{PREFIX}edfxtp_1/{SS}",
    f"plan:cell:{SCAN_FLOP}",
    f"plan:cell:{SCAN_FLOP}/tt_100C_1v80",
])
def test_other_rows_do_not_cover(tmp_path, capsys, key):
    library = copy(tmp_path, "no_sdfxtp_1", at_ss(without_cell(LIBRARY.read_text(), "sdfxtp_1")))
    passed, out = run([library], tmp_path, capsys, [key])
    assert not passed
    assert "is not part of the design" in out and "left out" not in out


def test_row_of_other_corner_does_not_cover(tmp_path, capsys):
    library = copy(tmp_path, "no_sdfxtp_1", without_cell(LIBRARY.read_text(), "sdfxtp_1"))
    passed, out = run([library], tmp_path, capsys, [PRESENT])
    assert not passed
    assert "is not part of the design" in out


def test_one_library_left_out_of(tmp_path, capsys):
    library = copy(tmp_path, "no_sdfxtp_1", at_ss(without_cell(LIBRARY.read_text(), "sdfxtp_1")))
    passed, out = run([LIBRARY, library], tmp_path, capsys, [PRESENT])
    assert passed, out
    assert out.count("left out") == 1
    assert out.splitlines()[-1] == "readers check: PASS (2 libraries)"


@pytest.mark.parametrize("cell, reason", [
    ("dfrtp_4",  "$_DFF_PN0_) cannot be legalized"),
    ("dlxtp_1",  "$_DLATCH_P_) cannot be legalized"),
])
def test_left_out_cell_still_needs_clean_mapping(tmp_path, capsys, cell, reason):
    library = copy(tmp_path, f"no_{cell}", without_cell(LIBRARY.read_text(), cell))
    passed, out = run([library], tmp_path, capsys, [f"plan:cell:{PREFIX}{cell}/tt_100C_1v80"])
    assert not passed
    assert reason in out
    assert f"      {PREFIX}{cell} left out, on signoff/pending" in out.splitlines()
    assert f"no {PREFIX}{cell}" not in out


def test_row_of_present_cell_changes_nothing(tmp_path, capsys):
    keys = [f"library:liberty:{SCAN_FLOP}/tt_100C_1v80/present", f"plan:cell:{SCAN_FLOP}/tt_100C_1v80"]
    passed, out = run([LIBRARY], tmp_path, capsys, keys)
    assert passed, out
    assert "sdfxtp_1 x1" in out and "left out" not in out
    assert not (tmp_path / "out" / LIBRARY.stem / "left_out.v").exists()


def test_present_cell_still_required(tmp_path, capsys):
    # an edfxtp_1 whose function dfflibmap cannot use stays required
    text = LIBRARY.read_text().replace('next_state : "(D&DE) | (IQ&!DE)";',
                                       'next_state : "(D&DE) | (IQ&DE)";')
    passed, out = run([copy(tmp_path, "odd_edfxtp_1", text)], tmp_path, capsys,
                      [f"plan:cell:{PREFIX}edfxtp_1/tt_100C_1v80"])
    assert not passed
    assert f"no {PREFIX}edfxtp_1" in out and "left out" not in out


def test_left_out_without_description_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(readers, "CELLS", tmp_path)
    library = copy(tmp_path, "no_sdfxtp_1", without_cell(LIBRARY.read_text(), "sdfxtp_1"))
    passed, out = run([library], tmp_path, capsys, [f"plan:cell:{SCAN_FLOP}/tt_100C_1v80"])
    assert not passed
    assert "no black box for a cell left out: no cell description" in out


def test_missing_pending_list_fails(tmp_path, capsys):
    passed = check([str(LIBRARY)], tmp_path / "out", tmp_path / "absent")
    out = capsys.readouterr().out
    assert not passed
    assert out.startswith("readers check: FAIL (pending list ")
    assert "No such file" in out


@pytest.mark.parametrize("kind", ["folder", "binary"])
def test_unreadable_pending_list_fails(tmp_path, capsys, kind):
    path = tmp_path / "pending"
    if kind == "folder":
        path.mkdir()
    else:
        path.write_bytes(b"plan:cell:\xff\xfe\n")
    assert not check([str(LIBRARY)], tmp_path / "out", path)
    assert "is unreadable" in capsys.readouterr().out


@pytest.mark.parametrize("old, new, reason", [
    ('    default_operating_conditions : "tt_100C_1v80";\n', "",
     "names 0 default_operating_conditions"),
    ('default_operating_conditions : "tt_100C_1v80";',
     'default_operating_conditions : "tt_100C_1v80";\n'
     '    default_operating_conditions : "tt_100C_1v80";',
     "names 2 default_operating_conditions"),
    ('operating_conditions ("tt_100C_1v80") {', 'operating_conditions ("tt_025C_1v80") {',
     "default_operating_conditions tt_100C_1v80 has no operating_conditions group"),
])
def test_library_without_corner_fails(tmp_path, capsys, old, new, reason):
    text = LIBRARY.read_text()
    assert old in text
    passed, out = run([copy(tmp_path, "no_corner", text.replace(old, new, 1))], tmp_path, capsys)
    assert not passed
    assert reason in out


# ----------------------------------------------------------------------------
# Library and pending reading
# ----------------------------------------------------------------------------

def test_library_contents():
    names, corner = library_contents(LIBRARY.read_text())
    assert corner == "tt_100C_1v80"
    assert names == {PREFIX + name for name in ("dfrtp_4", "dlxtp_1", "dlclkp_1", "sdlclkp_4",
                                                "sdfxtp_1", "edfxtp_1")}


def test_commented_cell_is_absent():
    text = without_cell(LIBRARY.read_text(), "sdfxtp_1")
    text = text.replace("library (", f'/* cell ("{SCAN_FLOP}") {{ */\nlibrary (', 1)
    assert SCAN_FLOP not in library_contents(text)[0]


def test_left_out():
    present = {PREFIX + name for name in ("dfrtp_4", "dlxtp_1", "edfxtp_1")}
    assert left_out(present, SS, {PRESENT}) == [SCAN_FLOP]
    assert left_out(present, "tt_100C_1v80", {PRESENT}) == []
    assert left_out(present | {SCAN_FLOP}, SS, {PRESENT, f"plan:cell:{SCAN_FLOP}/{SS}"}) == []
    assert left_out(set(), SS, {f"plan:cell:{PREFIX}dlxtp_1/{SS}"}) == [PREFIX + "dlxtp_1"]


def test_black_box_ports():
    box = black_box(SCAN_FLOP)
    assert box.splitlines()[:2] == ["(* blackbox *)", f"module {SCAN_FLOP} (CLK, D, SCD, SCE, Q);"]
    assert "    output Q;" in box and "    input  SCE;" in box


def test_black_box_leaves_out_internal_pins():
    box = black_box(PREFIX + "dlclkp_1")
    assert "M0" not in box
    assert f"module {PREFIX}dlclkp_1 (CLK, GATE, GCLK);" in box


def test_left_out_cell_not_required():
    counts = {name: n for name, n in _good().items() if name != SCAN_FLOP}
    assert netlist_problems(counts) == [f"no {SCAN_FLOP}"]
    assert netlist_problems(counts, excused=[SCAN_FLOP]) == []


# ----------------------------------------------------------------------------
# Log and netlist reading
# ----------------------------------------------------------------------------

def test_latch_note_once_passes():
    assert log_problems(f"1. Executing PROC\n{LATCH_LINE}\nEnd of script.\n", True) == []


@pytest.mark.parametrize("notes", [0, 2])
def test_latch_note_not_once_fails(notes):
    text = "\n".join([LATCH_LINE] * notes)
    assert any("reported" in p for p in log_problems(text, True))


def test_other_latch_fails():
    other = LATCH_LINE.replace("\\latched'", "\\loaded'")
    problems = log_problems(f"{LATCH_LINE}\n{other}\n", True)
    assert problems == [other]


@pytest.mark.parametrize("line", [
    "Warning: Malformed liberty file - extra pin SCE in cell sky130_fd_sc_hd__sdlclkp_4",
    "Warnings: 1 unique messages, 1 total",
    "ERROR: Syntax error in liberty file on line 12.",
])
def test_warning_and_error_lines_fail(line):
    assert log_problems(f"{LATCH_LINE}\n{line}\n", True) == [line]


def test_unfinished_run_skips_latch_count():
    assert log_problems("ERROR: Missing or invalid direction for pin M0.\n", False) == \
        ["ERROR: Missing or invalid direction for pin M0."]


@pytest.mark.parametrize("cell_type", ["$_DFF_P_", "$_DFFE_PP_", "$_DFF_PN0_", "$_SDFF_PP0_",
                                       "$_DLATCH_P_", "$_DFFSR_PNN_", "$_FF_", "$dff",
                                       "$adff", "$dlatch", "$sdffe", "$mem_v2"])
def test_state_types(cell_type):
    assert is_state(cell_type)
    assert netlist_problems({**_good(), cell_type: 1}) == \
        [f"generic state element {cell_type} x1"]


@pytest.mark.parametrize("cell_type", ["$_NOT_", "$_MUX_", "$and", "$sub"])
def test_generic_logic_fails(cell_type):
    assert not is_state(cell_type)
    assert netlist_problems({**_good(), cell_type: 2}) == [f"generic cell {cell_type} x2"]


def test_good_netlist_passes():
    assert netlist_problems(_good()) == []


def _good():
    return {PREFIX + name: 1 for name in ("dfrtp_4", "sdfxtp_1", "edfxtp_1", "dlxtp_1",
                                          "dlclkp_1")}


def test_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "yosys_map.json"
    netlist.write_text('{"modules": {"yosys_map": ')
    with pytest.raises(CheckError):
        mapped_cells(netlist)
    netlist.write_text(json.dumps({"modules": {"other": {"cells": {}}}}))
    with pytest.raises(CheckError):
        mapped_cells(netlist)


def test_left_out_enable_flop_maps_as_one_multiplexer(tmp_path, capsys):
    library = copy(tmp_path, "no_edfxtp_1", without_cell(LIBRARY.read_text(), "edfxtp_1"))
    passed, out = run([library], tmp_path, capsys, [f"plan:cell:{PREFIX}edfxtp_1/tt_100C_1v80"])
    assert passed, out
    assert f"      {PREFIX}edfxtp_1 left out, on signoff/pending" in out.splitlines()
    passed, out = run([library], tmp_path, capsys, [])
    assert not passed and "generic cell $_MUX_ x1" in out


@pytest.mark.parametrize("counts, excused, expected", [
    ({"$_MUX_": 1}, (f"{PREFIX}edfxtp_1",), []),
    ({"$_MUX_": 2}, (f"{PREFIX}edfxtp_1",), ["generic cell $_MUX_ x2"]),
    ({"$_MUX_": 1}, (), ["generic cell $_MUX_ x1"]),
    ({"$_MUX_": 1}, (SCAN_FLOP,), ["generic cell $_MUX_ x1"]),
])
def test_multiplexer_is_excused_only_for_the_left_out_enable_flop(counts, excused, expected):
    present = {name: 1 for name in readers.EXPECTED if name not in excused}
    present[readers.CLOCK_GATES[0]] = 1
    assert readers.netlist_problems({**present, **counts}, excused) == expected
