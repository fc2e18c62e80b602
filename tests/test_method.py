# ----------------------------------------------------------------------------
# test_method.py : method hash and the stale-library check
# ----------------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import pytest

from uvhat import cells, cli, corner, liberty, merge
from uvhat.kit import Kit, read_header
from uvhat.method import method_hash

from test_merge import results

ROOT   = Path(__file__).resolve().parent.parent
FLOP   = "sky130_fd_sc_hd__dfrtp_4"
LATCH  = "sky130_fd_sc_hd__dlxtp_1"
SET    = "lib/ss_125C_1v60"
MERGED = f"{SET}/merged/sky130_fd_sc_hd__ss_125C_1v60_uvhat.lib"


def checkout(folder):
    for name in ("uvhat", "cells"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    return folder


def edit(root, name, old, new):
    path = root / name
    text = path.read_text()
    assert text.count(old) == 1, f"{name} holds {old!r} {text.count(old)} times"
    path.write_text(text.replace(old, new))


# ----------------------------------------------------------------------------
# Hash
# ----------------------------------------------------------------------------

APPENDED = "\n# appended\n"
CHANGES = {"measure":  ("uvhat/measure/constraint.py", APPENDED),
           "search":   ("uvhat/measure/search.py",     APPENDED),
           "deck":     ("uvhat/decks/transient.sp",    "\n* appended\n"),
           "tables":   ("uvhat/tables.py",             APPENDED),
           "jobs":     ("uvhat/char.py",               APPENDED),
           "session":  ("uvhat/ngspice.py",            APPENDED),
           "testbench": ("uvhat/testbench.py",         APPENDED),
           "corner":   ("uvhat/corner.py",             APPENDED),
           "kit":      ("uvhat/kit.py",                APPENDED),
           "cells":    ("uvhat/cells.py",              APPENDED),
           "cell":     (f"cells/{FLOP}.toml",          APPENDED)}


@pytest.mark.parametrize("name", ["uvhat/liberty.py", "uvhat/report.py", "uvhat/cli.py"])
def test_hash_does_not_follow_the_writer_reports_or_command_line(tmp_path, name):
    root = checkout(tmp_path)
    before = method_hash(FLOP, root)
    (root / name).write_text((root / name).read_text() + APPENDED)
    assert method_hash(FLOP, root) == before


@pytest.mark.parametrize("change", CHANGES)
def test_hash_follows_each_source_file(tmp_path, change):
    root = checkout(tmp_path)
    before = method_hash(FLOP, root)
    name, appended = CHANGES[change]
    (root / name).write_text((root / name).read_text() + appended)
    assert method_hash(FLOP, root) != before


def test_hash_follows_search_settings_alone_and_not_the_checkout_path(tmp_path):
    first = checkout(tmp_path / "a")
    before = method_hash(FLOP, first)
    moved = shutil.copytree(first, tmp_path / "b" / "moved")
    assert method_hash(FLOP, moved) == before
    edit(first, "uvhat/settings.toml", "[price]\n", "[price]\nextra = 1\n")
    assert method_hash(FLOP, first) == before
    edit(first, "uvhat/settings.toml", "[search]\n", "[search]\nextra = 1\n")
    assert method_hash(FLOP, first) != before


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def header():
    return read_header(Kit().liberty_path("ss_100C_1v60"), [FLOP, LATCH])


def project(tmp_path, header):
    """Copy of the checkout with fresh per-cell and merged libraries of two cells."""
    root = checkout(tmp_path)
    (root / SET).mkdir(parents=True)
    for name in (FLOP, LATCH):
        text = liberty.render(cells.load(name), results(name), header,
                              corner.parse("ss_125C_1v60"), Kit().area(name), "uvhat char test",
                              method=method_hash(name, root))
        (root / SET / f"{name}.lib").write_text(text)
    merge.merge([root / SET])
    return root


def check(capsys, root):
    status = cli.main(["check-method", "--root", str(root)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_current_libraries_pass(capsys, tmp_path, header):
    status, out, _ = check(capsys, project(tmp_path, header))
    assert status == 0
    assert "method check: PASS (3 libraries of 2 cells" in out


def test_changed_measurement_source_names_every_stale_file(capsys, tmp_path, header):
    root = project(tmp_path, header)
    path = root / "uvhat" / "measure" / "constraint.py"
    path.write_text(path.read_text() + APPENDED)
    status, _, err = check(capsys, root)
    assert status == 1
    for name, cell in ((f"{SET}/{FLOP}.lib", FLOP), (f"{SET}/{LATCH}.lib", LATCH),
                       (MERGED, FLOP), (MERGED, LATCH)):
        assert re.search(rf"^STALE {re.escape(name)}: .*{cell} \(method ", err, re.M), err
    assert "rebuild: make lib " in err and "judged again without being simulated" in err
    assert "method check: FAIL (3 stale, 0 other findings, 3 libraries read)" in err


@pytest.mark.parametrize("name, old, new, found", [
    (f"{SET}/{FLOP}.lib", "/* method: ", "/* other: ",
     f"{SET}/{FLOP}.lib has no '/* method: ... */' line"),
    (f"{SET}/{FLOP}.lib", "/* method: ", "/* method: x",
     f"{SET}/{FLOP}.lib line 4: '/* method: x"),
    (MERGED, f"/* method {LATCH}: ", f"/* methods {LATCH}: ",
     f"{MERGED} line 3: '/* methods {LATCH}"),
    (MERGED, f"/* method {LATCH}: ", "/* other: ", f"{MERGED} has no method line for {LATCH}")])
def test_missing_or_garbled_method_line_fails(capsys, tmp_path, header, name, old, new, found):
    root = project(tmp_path, header)
    edit(root, name, old, new)
    status, _, err = check(capsys, root)
    assert status == 1 and f"FAIL  {found}" in err


def test_no_library_and_missing_cell_description_fail(capsys, tmp_path, header):
    root = project(tmp_path, header)
    (root / "cells" / f"{LATCH}.toml").unlink()
    status, _, err = check(capsys, root)
    assert status == 1 and f"cell description {root / 'cells' / LATCH}.toml is missing" in err

    shutil.rmtree(root / "lib")
    status, _, err = check(capsys, root)
    assert status == 1 and f"FAIL  no library under {root / 'lib'}" in err
