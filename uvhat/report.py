# ----------------------------------------------------------------------------
# report.py : accuracy report of a library build and its check
# ----------------------------------------------------------------------------

import datetime
import hashlib
import json
import re
from pathlib import Path

from . import char
from .pending import covered, pending_keys

ROOT = Path(__file__).resolve().parent.parent

TABLE_HEAD = ("| cell | arc | table | grid | grid method | checks | worst check (ps) "
              "| unseen points | worst unseen (ps) | worst unseen (%) | capped searches "
              "| bound | result |")
COLUMNS = TABLE_HEAD.count("|") - 1


class ReportError(RuntimeError):
    pass


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def bound_text(table, validation=False):
    if table.endswith("constraint"):
        return "reported only" if validation else "3 ps"
    return "5 % or 2 ps"


def within(table, error_ps, error_pct, bound):
    if bound == "reported only":
        return True
    if table.endswith("constraint"):
        return abs(error_ps) <= char.CONSTRAINT_PS
    return abs(error_ps) <= char.DELAY_PS or abs(error_pct) <= char.DELAY_PCT


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

def rows_of(data, validation=False):
    """One row a table: grid, checks and unseen figures of one results file.

    A delay table's checks are its refinement midpoints and its worst check
    the worst midpoint that still missed; a constraint table's checks are the
    centres and edge midpoints of its placement and its worst check the worst
    centre of the final grid."""
    rows = []
    left_out = data.get("left_out", {})
    for arc, entry in sorted(data["arcs"].items()):
        for table, grid in sorted(entry["tables"].items()):
            unseen = [u for u in entry.get("unseen", []) if u["table"] == table]
            if not unseen:
                raise ReportError(f"{data['cell']} {data['corner']} {arc} {table} "
                                  "has no unseen points")
            worst = max(unseen, key=lambda u: abs(u["error"]))
            placed = entry.get("placement", {}).get(table)
            refined = entry.get("refines", {}).get(table)
            if placed is not None:
                method, checks = "curvature", len(placed["checks"])
                worst_check = placed["worst_final"] * 1e3
            elif table.endswith("constraint") and refined is None:
                method, checks, worst_check = "kit grid", 0, 0.0
            else:
                refine = refined if refined is not None else entry.get("refine", {})
                unmet = [u for u in refine.get("unmet", []) if u["table"] == table]
                method, checks = "midpoints", refine.get("midpoints", 0)
                worst_check = max([abs(u["error"]) * 1e3 for u in unmet], default=0.0)
            searches = entry.get("searches", {}).get(table, {})
            rows.append({
                "cell": data["cell"], "arc": arc, "table": table,
                "grid": f"{len(grid['index_1'])}" if grid["index_2"] is None
                        else f"{len(grid['index_1'])}x{len(grid['index_2'])}",
                "method": method, "checks": checks, "worst_check_ps": worst_check,
                "unseen": len(unseen),
                "worst_ps": worst["error"] * 1e3,
                "worst_pct": 100.0 * worst["error"] / abs(worst["measured"])
                if worst["measured"] else float("inf"),
                "capped": searches.get("capped", 0) if table.endswith("constraint") else 0,
                "bound": bound_text(table, validation),
                "result": "left out" if f"{arc}:{table}" in left_out else "met"})
    return rows


def states_of(data):
    """Swept side states of every arc that has more than one legal state."""
    from . import cells
    cell = cells.load(data["cell"])
    found = []
    for arc, entry in sorted(data["arcs"].items()):
        if len(cell.arc(arc).states) < 2:
            continue
        for table, states in sorted(entry.get("states", {}).items()):
            text = "; ".join(", ".join(f"{pin}={level}" for pin, level in sorted(state.items()))
                             for state in states)
            found.append((data["cell"], arc, table, text))
    return found


def searches_of(data):
    """Search counts of every constraint table of one results file, from the run
    that built it; a table built before the counts were kept gives none."""
    import statistics
    found = []
    for arc, entry in sorted(data["arcs"].items()):
        if entry.get("kind") != "constraint":
            continue
        for table, grid in sorted(entry["tables"].items()):
            counts = entry.get("searches", {}).get(table)
            if not counts or "transients" not in counts:
                continue
            searched = counts.get("predicted", 0) + counts.get("cold", 0) + \
                counts.get("narrow", 0)
            size = len(grid["index_1"]) * len(grid["index_2"] or [1])
            spread = entry.get("confirmations", {}).get(table, [])
            found.append({
                "cell": data["cell"], "arc": arc, "table": table, "searched": searched,
                "grid_points": size, "transients": counts["transients"],
                "cached": counts.get("cached", 0),
                "per_point": (counts["transients"] + counts.get("cached", 0)) / searched
                if searched else 0.0,
                "per_grid_point": (counts["transients"] + counts.get("cached", 0)) / size,
                "predicted": counts.get("predicted", 0), "cold": counts.get("cold", 0),
                "narrow": counts.get("narrow", 0), "widenings": counts.get("widenings", 0),
                "newton": counts.get("newton", 0), "own_lines": counts.get("own_lines", 0),
                "shared_lines": counts.get("shared_lines", 0),
                "references": counts.get("references", 0),
                "confirm_median": statistics.median(spread) if spread else None,
                "confirm_max": max(spread) if spread else None})
    return found


def failed_of(data):
    """Tables that could not be built, with the error that stopped them."""
    return [(data["cell"], arc, table, message)
            for arc, entry in sorted(data["arcs"].items())
            for table, message in sorted(entry.get("failed", {}).items())
            if table not in entry["tables"]]


def report_path(corner, netlist, validation, root=ROOT):
    """reports/accuracy_CORNER.md of a new corner, accuracy_CORNER_NETLIST.md of a
    validation set, so that the plain and extracted runs of one corner never share one."""
    name = f"accuracy_{corner}_{netlist}.md" if validation else f"accuracy_{corner}.md"
    return Path(root) / "reports" / name


NETLISTS = ("extracted", "plain")


def corner_of(path):
    """Corner and validation flag named by a report's file name."""
    stem = Path(path).stem.removeprefix("accuracy_")
    for netlist in NETLISTS:
        if stem.endswith(f"_{netlist}"):
            return stem.removesuffix(f"_{netlist}"), True
    return stem, False


def write(corner, netlist, libraries, command, root=ROOT, validation=False):
    """Write the accuracy report of one corner and netlist from the results of a build."""
    root = Path(root)
    rows = []
    failed = []
    swept = []
    searched = []
    for path in sorted((root / "build" / "results" / f"{corner}_{netlist}").glob("*.json")):
        data = json.loads(path.read_text())
        rows += rows_of(data, validation)
        failed += failed_of(data)
        swept += states_of(data)
        searched += searches_of(data)
    if not rows:
        raise ReportError(f"no results of {corner} {netlist} under build/results")
    title = f"{corner}, {netlist} netlist" if validation else corner
    lines = [f"# Accuracy at {title}",
             "",
             "Generated by `uvhat accuracy` (uvhat/report.py) from the results of "
             f"`{command}`, commit {_commit()}, {datetime.date.today().isoformat()}.",
             "",
             "## 1. Libraries",
             "",
             "The libraries judged here and their SHA-256 are listed in the following table.",
             "",
             "| library | sha256 |",
             "|---|---|"]
    for library in sorted(libraries):
        lines.append(f"| {Path(library).relative_to(root)} | {sha256(library)} |")
    lines += ["",
              "## 2. Tables",
              "",
              "Each table's final grid, how it was grown, its checks, its worst check, its "
              "worst unseen point and its searches that stopped at the step cap are listed in "
              "the following table. Delay tables are refined at midpoints, and the worst check "
              "is the worst midpoint that still missed. Constraint tables of a new corner are "
              "placed by curvature, and the worst check is the worst cell centre of the final "
              "grid. Constraint tables of a validation corner stay on the kit's grid, because "
              "their figures are reported only. Where a table has several legal side states, "
              "the element-wise maximum of the swept states is written. Errors are measured "
              "minus interpolated.",
              "",
              TABLE_HEAD,
              "|" + "---|" * COLUMNS]
    for r in rows:
        lines.append(f"| {r['cell']} | {r['arc']} | {r['table']} | {r['grid']} | "
                     f"{r['method']} | {r['checks']} | {r['worst_check_ps']:.3f} | "
                     f"{r['unseen']} | {r['worst_ps']:.3f} | {r['worst_pct']:.2f} | "
                     f"{r['capped']} | {r['bound']} | {r['result']} |")
    left = [r for r in rows if r["result"] == "left out"]
    lines += ["", "## 3. Left out", ""]
    if left or failed:
        lines += ["The tables below miss their bound or could not be built, and are left out "
                  "of the library.", ""]
        lines += [f"- {r['cell']} {r['arc']} {r['table']}: worst unseen {r['worst_ps']:.3f} ps, "
                  f"worst check {r['worst_check_ps']:.3f} ps" for r in left]
        lines += [f"- {cell} {arc} {table}: not built, {message}"
                  for cell, arc, table, message in failed]
    else:
        lines.append("No table is left out.")
    lines += ["", "## 4. Side states", ""]
    if swept:
        lines += ["Where an arc has several legal side states, the tables are taken at the "
                  "states listed below, and where two are listed the element-wise maximum is "
                  "written. A select pin's stored level is the state of IQ.", "",
                  "| cell | arc | table | side states swept |", "|---|---|---|---|"]
        lines += [f"| {cell} | {arc} | {table} | {text} |" for cell, arc, table, text in swept]
    else:
        lines.append("No arc has more than one legal side state.")
    lines += ["", "## 5. Searches", ""]
    if searched:
        lines += ["The transients of each constraint table, its references, scans, check "
                  "centres, unseen points and side-state choice included, are listed in the "
                  "following table, both simulated and taken from the cache. A point is one "
                  "searched point in one side state. A line shares t0 where the straight "
                  "lines through its measured t0 pass the 0.1 ps check and takes each point's "
                  "own t0 otherwise. Confirmation is the difference of a reference and its "
                  "confirmation 2 ns farther.", "",
                  "| cell | arc | table | points | grid points | simulated | cached "
                  "| a point | a grid point | predicted | cold | narrow | widenings | Newton "
                  "| shared lines | own lines | references | confirmation median (ps) "
                  "| confirmation max (ps) |",
                  "|" + "---|" * 19]
        for r in searched:
            spread = ["-", "-"] if r["confirm_median"] is None else \
                [f"{r['confirm_median']:.4f}", f"{r['confirm_max']:.4f}"]
            lines.append(
                f"| {r['cell']} | {r['arc']} | {r['table']} | {r['searched']} | "
                f"{r['grid_points']} | {r['transients']} | {r['cached']} | "
                f"{r['per_point']:.2f} | {r['per_grid_point']:.2f} | {r['predicted']} | "
                f"{r['cold']} | {r['narrow']} | {r['widenings']} | {r['newton']} | "
                f"{r['shared_lines']} | {r['own_lines']} | {r['references']} | "
                f"{spread[0]} | {spread[1]} |")
    else:
        lines.append("No constraint table of this set carries search counts.")
    lines.append("")
    path = report_path(corner, netlist, validation, root)
    path.parent.mkdir(exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def _commit():
    from .liberty import commit
    return commit()


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

LEFT = re.compile(r"^- (\S+) (\S+) (\S+): .+$")
ROW = re.compile(r"^\| (\S+) \| (\S+) \| (\S+) \| (\d+(?:x\d+)?) \| (midpoints|curvature|kit grid) \| "
                 r"(\d+) \| ([-0-9.]+) \| (\d+) \| ([-0-9.]+) \| ([-0-9.]+|inf) \| (\d+) \| "
                 r"([^|]+) \| (met|left out) \|$")


SEARCH_ROW = re.compile(r"^\| \S+ \| \S+ \| \S+ \|(?: \d+ \|){4}(?: [0-9.]+ \|){2}(?: \d+ \|){8}"
                        r"(?: (?:[0-9.]+|-) \|){2}$")


def check(path, root=ROOT, pending=None, whole=False):
    """Problems found in one accuracy report; an empty list passes.

    With whole, every table of each listed cell's description must be listed,
    as written or left out, or stand on the pending list."""
    text = Path(path).read_text()
    problems = []
    sections = {"## 1. Libraries": False, "## 2. Tables": False, "## 3. Left out": False}
    section = None
    hashes = 0
    rows = 0
    listed = set()
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("## "):
            section = line.strip()
            if section in sections:
                sections[section] = True
            continue
        if section == "## 3. Left out" and line.startswith("- "):
            found = LEFT.match(line)
            if not found:
                problems.append(f"{path}:{number}: unparsed left-out line")
                continue
            corner, validation = corner_of(path)
            cell, arc, table = found.groups()
            listed.add((cell, arc, table))
            if validation:
                problems.append(f"{path}:{number}: {cell} {arc} {table} is left out of a "
                                "validation library")
            elif pending is not None and not covered(pending, cell, corner, arc, table):
                problems.append(f"{path}:{number}: plan:accuracy:{cell}/{corner}/{arc}:{table} "
                                "is left out but not on signoff/pending")
            continue
        if not line.startswith("|") or line.startswith("|---") or line.startswith("| library") \
                or line.startswith("| cell"):
            continue
        if section == "## 1. Libraries":
            parts = [p.strip() for p in line.strip("|").split("|")]
            if len(parts) != 2 or not re.fullmatch(r"[0-9a-f]{64}", parts[1]):
                problems.append(f"{path}:{number}: unparsed library line")
                continue
            library = Path(root) / parts[0]
            if not library.exists():
                problems.append(f"{path}:{number}: {parts[0]} is missing")
            elif sha256(library) != parts[1]:
                problems.append(f"{path}:{number}: {parts[0]} differs from the judged library")
            hashes += 1
        elif section == "## 2. Tables":
            found = ROW.match(line)
            if not found:
                problems.append(f"{path}:{number}: unparsed table line")
                continue
            rows += 1
            cell, arc, table = found.group(1), found.group(2), found.group(3)
            listed.add((cell, arc, table))
            error_ps, error_pct = float(found.group(9)), float(found.group(10))
            bound = found.group(12).strip()
            result = found.group(13)
            if bound not in ("3 ps", "5 % or 2 ps", "reported only") or \
                    (bound == "reported only" and not table.endswith("constraint")):
                problems.append(f"{path}:{number}: unknown bound '{bound}' for {table}")
                continue
            corner, validation = corner_of(path)
            if result == "met" and pending is not None and \
                    covered(pending, cell, corner, arc, table):
                problems.append(f"{path}:{number}: {cell} {arc} {table} is written but still "
                                "stands on signoff/pending")
            if result == "met" and not within(table, error_ps, error_pct, bound):
                problems.append(f"{path}:{number}: {cell} {arc} {table} is written but its "
                                f"worst unseen point misses {bound} "
                                f"({error_ps:.3f} ps, {error_pct:.2f} %)")
            if result == "left out" and validation:
                problems.append(f"{path}:{number}: {cell} {arc} {table} is left out of a "
                                "validation library")
            elif result == "left out" and pending is not None:
                if not covered(pending, cell, corner, arc, table):
                    problems.append(f"{path}:{number}: plan:accuracy:{cell}/{corner}/{arc}:"
                                    f"{table} is left out but not on signoff/pending")
        elif section == "## 4. Side states":
            if len(line.strip("|").split("|")) != 4:
                problems.append(f"{path}:{number}: unparsed side-state line")
        elif section == "## 5. Searches":
            if not SEARCH_ROW.match(line):
                problems.append(f"{path}:{number}: unparsed search line")
        else:
            problems.append(f"{path}:{number}: table line outside a known section")
    for name, seen in sections.items():
        if not seen:
            problems.append(f"{path}: section '{name}' is missing")
    if whole:
        problems += _unlisted(path, listed, pending)
    if not hashes:
        problems.append(f"{path}: no library is listed")
    if not rows:
        problems.append(f"{path}: no table is listed")
    return problems


def _unlisted(path, listed, pending):
    """Tables of a listed cell's description that the report neither lists nor leaves out."""
    from . import cells
    corner, _ = corner_of(path)
    problems = []
    for name in sorted({cell for cell, _, _ in listed}):
        try:
            cell = cells.load(name)
        except cells.CellError as error:
            problems.append(f"{path}: {error}")
            continue
        for arc in cell.arcs:
            for table in arc.tables:
                if (name, arc.key, table) in listed:
                    continue
                if pending is not None and covered(pending, name, corner, arc.key, table):
                    continue
                problems.append(f"{path}: {name} {arc.key} {table} of the cell description is "
                                "neither written nor left out, and stands on no pending row")
    return problems


def main_check(corners, root=ROOT, netlist="extracted", shipped=()):
    pending = pending_keys(Path(root) / "signoff" / "pending")
    problems = []
    for corner in corners:
        path = report_path(corner, netlist, corner in shipped, root)
        if not path.exists():
            problems.append(f"{path} is missing")
            continue
        problems += check(path, root, pending, whole=True)
    for problem in problems:
        print(f"FAIL  {problem}")
    print("accuracy reports: " + ("FAIL" if problems else "PASS"))
    return 1 if problems else 0
