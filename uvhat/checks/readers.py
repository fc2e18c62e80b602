# ----------------------------------------------------------------------------
# readers.py : Yosys mapping of the readers design per library
# ----------------------------------------------------------------------------

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from uvhat.cells import CellError, load as load_cell
from uvhat.pending import pending_keys

ROOT        = Path(__file__).resolve().parent.parent.parent
SCRIPT      = ROOT / "sta" / "yosys_map.tcl"
OUT         = ROOT / "build" / "readers"
PENDING     = ROOT / "signoff" / "pending"
CELLS       = ROOT / "cells"
TOP         = "yosys_map"
PREFIX      = "sky130_fd_sc_hd__"
RUN_LIMIT_S = 300

EXPECTED    = tuple(PREFIX + name for name in ("dfrtp_4", "sdfxtp_1", "edfxtp_1", "dlxtp_1"))
CLOCK_GATES = tuple(PREFIX + name for name in ("dlclkp_1", "sdlclkp_4"))

# the one warning the script demotes: the intended latch of the design
LATCH_NOTE = re.compile(r"^Suppressed Warning: Latch inferred for signal "
                        r"`\\yosys_map\.\\latched' ")

# generic state elements, coarse and fine
COARSE_STATE = {"$dff", "$dffe", "$adff", "$adffe", "$aldff", "$aldffe", "$sdff", "$sdffe",
                "$sdffce", "$dffsr", "$dffsre", "$dlatch", "$adlatch", "$dlatchsr", "$sr",
                "$ff", "$anyinit", "$mem", "$mem_v2", "$memrd", "$memrd_v2", "$memwr",
                "$memwr_v2", "$meminit", "$meminit_v2"}
FINE_STATE   = re.compile(r"^\$_(DFF|DFFE|SDFF|SDFFE|SDFFCE|DFFSR|DFFSRE|ALDFF|ALDFFE|"
                          r"DLATCH|DLATCHSR|SR)_|^\$_FF_$")

# library groups
COMMENT      = re.compile(r"/\*.*?\*/", re.S)
CELL_GROUP   = re.compile(r'^\s*cell\s*\(\s*"?([^"()\s]+)"?\s*\)\s*\{', re.M)
CONDITIONS   = re.compile(r'^\s*operating_conditions\s*\(\s*"?([^"()\s]+)"?\s*\)\s*\{', re.M)
DEFAULT      = re.compile(r'^\s*default_operating_conditions\s*:\s*"?([^";\s]+)"?\s*;', re.M)


class CheckError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Library contents and pending cells
# ----------------------------------------------------------------------------

def library_contents(text):
    """Cell names and corner of one library's text."""
    text = COMMENT.sub("", text)
    defaults = DEFAULT.findall(text)
    groups = CONDITIONS.findall(text)
    if len(defaults) != 1:
        raise CheckError(f"library names {len(defaults)} default_operating_conditions, not one")
    corner = defaults[0]
    if corner not in groups:
        raise CheckError(f"default_operating_conditions {corner} has no "
                         f"operating_conditions group")
    return set(CELL_GROUP.findall(text)), corner


def pending_covers(pending, cell, corner):
    return (f"library:liberty:{cell}/{corner}/present" in pending
            or f"plan:cell:{cell}/{corner}" in pending)


def left_out(library_cells, corner, pending):
    """Expected cells absent from the library that a pending key covers."""
    return [name for name in EXPECTED
            if name not in library_cells and pending_covers(pending, name, corner)]


def black_box(name):
    """Verilog black box with the ports of one cell description."""
    cell = load_cell(name, CELLS)
    lines = ["(* blackbox *)", f"module {name} ({', '.join(cell.inputs + cell.outputs)});"]
    lines += [f"    input  {pin};" for pin in cell.inputs]
    lines += [f"    output {pin};" for pin in cell.outputs]
    return "\n".join(lines + ["endmodule", ""])


# ----------------------------------------------------------------------------
# Log and netlist
# ----------------------------------------------------------------------------

def log_problems(text, finished):
    """Warning and error lines of a Yosys log, less the one intended latch note."""
    problems = []
    notes = 0
    for line in text.splitlines():
        if LATCH_NOTE.match(line):
            notes += 1
            continue
        if "Warning" in line or "ERROR" in line:
            problems.append(line.strip())
    if finished and notes != 1:
        problems.append(f"the latch of {TOP} was reported {notes} times, not once")
    return problems


def is_state(cell_type):
    return cell_type in COARSE_STATE or bool(FINE_STATE.match(cell_type))


def mapped_cells(netlist):
    """Cell type counts of the top module in a Yosys JSON netlist."""
    try:
        modules = json.loads(Path(netlist).read_text())["modules"]
        cells = modules[TOP]["cells"]
        types = [cell["type"] for cell in cells.values()]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CheckError(f"mapped netlist {netlist} is missing or unreadable: {error}")
    counts = {}
    for cell_type in types:
        counts[cell_type] = counts.get(cell_type, 0) + 1
    return counts


# Generic cells that stand in for an inferred cell left out of the library:
# without the enable flop, dfflibmap keeps the design's one enable flop as a
# multiplexer in front of a plain flop.
FALLBACK = {"sky130_fd_sc_hd__edfxtp_1": {"$_MUX_": 1}}


def netlist_problems(counts, excused=()):
    problems = [f"no {name}" for name in EXPECTED
                if name not in counts and name not in excused]
    if not any(name in counts for name in CLOCK_GATES):
        problems.append("no clock gate (" + " or ".join(CLOCK_GATES) + ")")
    allowed = {}
    for name in excused:
        for cell_type, count in FALLBACK.get(name, {}).items():
            allowed[cell_type] = allowed.get(cell_type, 0) + count
    for cell_type in sorted(counts):
        if not cell_type.startswith("$"):
            continue
        if counts[cell_type] == allowed.get(cell_type):
            continue
        # The design holds no logic, so a generic gate marks a pin polarity or
        # function that the library does not match.
        kind = "generic state element" if is_state(cell_type) else "generic cell"
        problems.append(f"{kind} {cell_type} x{counts[cell_type]}")
    return problems


# ----------------------------------------------------------------------------
# Mapping
# ----------------------------------------------------------------------------

def map_library(liberty, folder, pending=frozenset()):
    """Cell counts, problems and pending cells left out of one library's mapping."""
    liberty = Path(liberty)
    if not liberty.is_file():
        return {}, [f"library {liberty} is missing"], []
    yosys = shutil.which("yosys")
    if yosys is None:
        return {}, ["yosys is not on PATH"], []
    if not SCRIPT.is_file():
        return {}, [f"script {SCRIPT} is missing"], []

    # cells left out and their black boxes
    try:
        library_cells, corner = library_contents(liberty.read_text())
    except (OSError, ValueError, CheckError) as error:
        return {}, [f"library {liberty}: {error}"], []
    excused = left_out(library_cells, corner, pending)
    try:
        boxes = "".join(black_box(name) for name in excused)
    except CellError as error:
        return {}, [f"no black box for a cell left out: {error}"], excused

    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / TOP
    json_path = netlist.with_suffix(".json")
    json_path.unlink(missing_ok=True)
    boxes_path = folder / "left_out.v"
    boxes_path.unlink(missing_ok=True)
    if boxes:
        boxes_path.write_text(boxes)
    environment = {**os.environ, "LIBERTY": str(liberty.resolve()),
                   "NETLIST": str(netlist.resolve()),
                   "BLACK_BOXES": str(boxes_path.resolve()) if boxes else ""}
    try:
        run = subprocess.run([yosys, "-c", str(SCRIPT)], env=environment, cwd=folder,
                             capture_output=True, text=True, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        return {}, [f"yosys ran past {RUN_LIMIT_S} s"], excused
    except OSError as error:
        return {}, [f"yosys did not start: {error}"], excused
    text = run.stdout + run.stderr
    (folder / "yosys.log").write_text(text)

    problems = log_problems(text, finished=run.returncode == 0)
    if run.returncode != 0:
        problems.append(f"yosys exited with status {run.returncode}")
        return {}, problems, excused
    try:
        counts = mapped_cells(json_path)
    except CheckError as error:
        return {}, problems + [str(error)], excused
    problems += netlist_problems(counts, excused)

    # a black box stands in the netlist and is no mapped cell
    counts = {name: n for name, n in counts.items() if name not in excused}
    return counts, problems, excused


def _folders(libraries, out):
    taken = set()
    for liberty in libraries:
        name = Path(liberty).stem
        folder, n = name, 2
        while folder in taken:
            folder, n = f"{name}_{n}", n + 1
        taken.add(folder)
        yield liberty, Path(out) / folder


def _listing(counts):
    return ", ".join(f"{name.removeprefix(PREFIX)} x{counts[name]}" for name in sorted(counts))


def check(libraries, out=OUT, pending=PENDING):
    """Print one line per library and the verdict; True when every library passes."""
    try:
        keys = pending_keys(pending)
    except (OSError, ValueError) as error:
        print(f"readers check: FAIL (pending list {pending} is unreadable: {error})")
        return False

    failed = 0
    for liberty, folder in _folders(libraries, out):
        counts, problems, excused = map_library(liberty, folder, keys)
        found = _listing(counts) or "no cells"
        if problems:
            failed += 1
            print(f"FAIL  {liberty}: {found}")
        else:
            print(f"PASS  {liberty}: {found}")
        for name in excused:
            print(f"      {name} left out, on signoff/pending")
        for problem in problems:
            print(f"      {problem}")
    total = f"{len(libraries)} {'library' if len(libraries) == 1 else 'libraries'}"
    if failed:
        print(f"readers check: FAIL ({failed} of {total})")
        return False
    print(f"readers check: PASS ({total})")
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(prog="uvhat check-readers",
                                     description="map the readers design onto each library")
    parser.add_argument("libraries", nargs="+", metavar="LIB")
    parser.add_argument("--out", default=str(OUT), help="folder for netlists and logs")
    parser.add_argument("--pending", default=str(PENDING),
                        help="pending list whose keys excuse a cell left out")
    args = parser.parse_args(argv)
    return 0 if check(args.libraries, args.out, args.pending) else 1


if __name__ == "__main__":
    sys.exit(main())
