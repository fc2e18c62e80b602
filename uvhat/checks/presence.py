# ----------------------------------------------------------------------------
# presence.py : validation corners and cells present everywhere
# ----------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.tokenized import ParserError

from uvhat.kit import text_of

SETTINGS = Path(__file__).resolve().parent.parent / "settings.toml"
PENDING  = "signoff/pending"
VALIDATE = "validate"
MERGED   = "merged"
NETLISTS = ("extracted", "plain")
PASSED   = "pass"

# signoff's kit median of delay and slew, one figure per corner and netlist
FIGURE   = "kit_median_error_{corner}_{netlist}_pct"

SET_KEYS = {"corner", "netlist", "signoff"}


class CheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class ValidationSet:
    corner:  str
    netlist: str
    signoff: str

    @property
    def folder(self):
        return f"{self.corner}_{self.netlist}"

    @property
    def figure(self):
        return FIGURE.format(corner=self.corner, netlist=self.netlist)

    def __str__(self):
        return f"{self.corner} {self.netlist} ({self.signoff})"


@dataclass
class Report:
    path:    Path
    figures: dict
    items:   list


# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

def _names(value, what):
    if (not isinstance(value, list) or not value
            or not all(isinstance(name, str) and name for name in value)):
        raise CheckError(f"{what} is not a list of names")
    if len(set(value)) != len(value):
        raise CheckError(f"{what} names one entry twice")
    return tuple(value)


def validation_settings(path=SETTINGS):
    """Cells and sets of the [validation] table."""
    try:
        table = tomllib.loads(Path(path).read_text())["validation"]
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"settings {path} are unreadable: {error}") from None
    except KeyError:
        raise CheckError(f"settings {path} hold no [validation] table") from None
    if not isinstance(table, dict) or set(table) != {"cells", "sets"}:
        raise CheckError(f"[validation] of {path} must hold cells and sets alone")
    cells = _names(table["cells"], f"[validation] cells of {path}")

    sets = table["sets"]
    if not isinstance(sets, list) or not sets:
        raise CheckError(f"[validation] sets of {path} is not a list of sets")
    found = []
    for number, entry in enumerate(sets, 1):
        if (not isinstance(entry, dict) or set(entry) != SET_KEYS
                or not all(isinstance(value, str) and value for value in entry.values())):
            raise CheckError(f"[validation] set {number} of {path} is not "
                             "corner, netlist and signoff")
        if entry["netlist"] not in NETLISTS:
            raise CheckError(f"[validation] set {number} of {path} has netlist "
                             f"{entry['netlist']!r}, not one of {', '.join(NETLISTS)}")
        found.append(ValidationSet(entry["corner"], entry["netlist"], entry["signoff"]))
    if len({entry.folder for entry in found}) != len(found):
        raise CheckError(f"[validation] sets of {path} name one corner and netlist twice")
    return cells, tuple(found)


# ----------------------------------------------------------------------------
# signoff report
# ----------------------------------------------------------------------------

def read_report(path, name):
    """Figures and liberty items of the report.json of configuration name."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CheckError(f"report {path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"report {path} is unreadable: {error}") from None
    try:
        report = json.loads(text)
    except ValueError as error:
        raise CheckError(f"report {path} does not parse as JSON: {error}") from None

    if not isinstance(report, dict):
        raise CheckError(f"report {path} is not a JSON object")
    if report.get("name") != name:
        raise CheckError(f"report {path} is the report of {report.get('name')!r}, not {name}")
    figures = report.get("figures")
    if not isinstance(figures, dict):
        raise CheckError(f"report {path} holds no figures object")
    checks = report.get("checks")
    if not isinstance(checks, dict):
        raise CheckError(f"report {path} holds no checks object")
    liberty = checks.get("liberty")
    if not isinstance(liberty, dict) or not isinstance(liberty.get("items"), list):
        raise CheckError(f"report {path} holds no items of the liberty check")

    items = []
    for number, item in enumerate(liberty["items"], 1):
        if (not isinstance(item, dict) or not isinstance(item.get("name"), str)
                or not isinstance(item.get("status"), str)):
            raise CheckError(f"report {path}: liberty item {number} has no name and status")
        items.append((item["name"], item["status"]))
    return Report(path, figures, items)


def is_number(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def _presence(report, prefix, what):
    """Findings on one corner or cell: listed as absent, or judged in no item."""
    present  = f"{prefix}/present"
    absent   = sorted({status for name, status in report.items
                       if name == present and status != PASSED})
    findings = []
    if absent:
        findings.append(f"report {report.path} lists {what} as absent "
                        f"(liberty item {present}: {', '.join(absent)})")
    if not any(name.startswith(f"{prefix}/") and name != present for name, _ in report.items):
        findings.append(f"report {report.path} judges {what} in no liberty item "
                        f"(no liberty item {prefix}/...)")
    return findings


def report_findings(report, validation_set, cells):
    """Findings on one set's corner, reference figure and cells in its report."""
    corner   = validation_set.corner
    findings = _presence(report, corner, f"corner {corner}")

    # reference figure
    figure = validation_set.figure
    if figure not in report.figures:
        findings.append(f"report {report.path} lacks the reference figure {figure}")
    elif not is_number(report.figures[figure]):
        findings.append(f"report {report.path}: reference figure {figure} is "
                        f"{report.figures[figure]!r}, not a number")

    # cells
    for cell in cells:
        findings += _presence(report, f"{cell}/{corner}", f"{cell} at {corner}")
    return findings


# ----------------------------------------------------------------------------
# Pending list
# ----------------------------------------------------------------------------

def pending_rows(path):
    """Line number and key of each row of a pending list."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise CheckError(f"pending list {path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"pending list {path} is unreadable: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.strip() and not line.lstrip().startswith("#"):
            rows.append((number, line.split()[0]))
    return rows


def validation_keys(sets, cells):
    """Keys of signoff and of the project that would leave a validation item out."""
    keys = set()
    for entry in sets:
        keys.add(f"{entry.signoff}:liberty:{entry.corner}/present")
        keys.add(f"{entry.signoff}:reference:{entry.corner}/{entry.netlist}")
        keys.add(f"plan:corner:{entry.folder}")
        for cell in cells:
            keys.add(f"{entry.signoff}:liberty:{cell}/{entry.corner}/present")
            keys.add(f"plan:cell:{cell}/{entry.corner}")
    return sorted(keys)


def _field(pattern):
    return re.compile(".*".join(re.escape(part) for part in pattern.split("*")))


def covers(key, target):
    """True when a row key, its NAME:CHECK form or its * patterns, covers a target key."""
    fields  = key.split(":", 2)
    targets = target.split(":", 2)
    if len(fields) > len(targets):
        return False
    return all(_field(field).fullmatch(part) for field, part in zip(fields, targets))


def names_corner(key, corner):
    return re.search(rf"(?<![A-Za-z0-9]){re.escape(corner)}(?![A-Za-z0-9])", key) is not None


def pending_findings(rows, sets, cells, path):
    """Findings on rows that name a validation corner or cover a validation key."""
    corners  = sorted({entry.corner for entry in sets})
    targets  = validation_keys(sets, cells)
    findings = []
    for number, key in rows:
        named = [corner for corner in corners if names_corner(key, corner)]
        if named:
            findings.append(f"{path}:{number}: row {key} names validation corner "
                            f"{', '.join(named)}, and no validation item may be pending")
            continue
        covered = [target for target in targets if covers(key, target)]
        if covered:
            more = f" and {len(covered) - 1} more" if len(covered) > 1 else ""
            findings.append(f"{path}:{number}: row {key} covers {covered[0]}{more}, "
                            "and no validation item may be pending")
    return findings


# ----------------------------------------------------------------------------
# Merged library
# ----------------------------------------------------------------------------

def library_cells(path):
    """Names of the cell groups of one Liberty file."""
    try:
        library = parse_liberty(Path(path).read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"merged library {path} is unreadable: {error}") from None
    except ParserError as error:
        raise CheckError(f"merged library {path} does not parse as Liberty: {error}") from None
    if library.group_name != "library":
        raise CheckError(f"merged library {path}: top group is {library.group_name}, "
                         "not library")
    names = []
    for group in library.get_groups("cell"):
        if len(group.args) != 1:
            raise CheckError(f"merged library {path}: a cell group has {len(group.args)} "
                             "names, not one")
        names.append(text_of(group.args[0]))
    return names


def merged_library(root, validation_set):
    """The one Liberty file under the set's merged folder."""
    folder = Path(root) / VALIDATE / validation_set.folder / MERGED
    paths  = sorted(folder.glob("*.lib")) if folder.is_dir() else []
    if not paths:
        raise CheckError(f"{folder} holds no merged library")
    if len(paths) > 1:
        raise CheckError(f"{folder} holds {len(paths)} libraries, not one: "
                         + ", ".join(path.name for path in paths))
    return paths[0]


def library_findings(root, validation_set, cells):
    """Findings on the merged library of one set, and the path and cell count read."""
    try:
        path  = merged_library(root, validation_set)
        names = library_cells(path)
    except CheckError as error:
        return [str(error)], None, 0
    findings = [f"merged library {path} lacks cell {cell}" for cell in cells
                if cell not in names]
    return findings, path, len(names)


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def _report_paths(entries, root):
    paths, findings = {}, []
    for entry in entries:
        name, separator, path = entry.partition("=")
        if not separator or not name or not path:
            findings.append(f"--report {entry!r} is not NAME=PATH")
        elif name in paths:
            findings.append(f"--report names {name} twice")
        else:
            paths[name] = Path(root) / path
    return paths, findings


def check(pending, reports, root=".", settings=SETTINGS):
    """Print findings to stderr and one line per clean set; True when every set passes."""
    try:
        cells, sets = validation_settings(settings)
    except CheckError as error:
        print(f"FAIL  {error}", file=sys.stderr)
        print("presence check: FAIL (the validation sets are unknown)", file=sys.stderr)
        return False

    root = Path(root)
    paths, findings = _report_paths(reports, root)
    configurations = list(dict.fromkeys(entry.signoff for entry in sets))
    findings += [f"--report {name} judges no validation set" for name in paths
                 if name not in configurations]

    # reports, each read once for the sets it judges
    read = {}
    for name in configurations:
        judged = ", ".join(f"{entry.corner} {entry.netlist}" for entry in sets
                           if entry.signoff == name)
        if name not in paths:
            findings.append(f"no --report names {name}, which judges {judged}")
            continue
        try:
            read[name] = read_report(paths[name], name)
        except CheckError as error:
            findings.append(f"{error} ({name} judges {judged})")

    # pending list
    pending_path = root / pending
    try:
        rows = pending_rows(pending_path)
        findings += pending_findings(rows, sets, cells, pending)
    except CheckError as error:
        rows = []
        findings.append(str(error))

    # sets
    summaries = []
    for entry in sets:
        report = read.get(entry.signoff)
        found  = report_findings(report, entry, cells) if report is not None else []
        library, path, count = library_findings(root, entry, cells)
        found += library
        findings += [f"{entry}: {finding}" for finding in found]
        if report is not None and not found:
            summaries.append(f"PASS  {entry}: {len(cells)} cells present, "
                             f"{entry.figure} = {report.figures[entry.figure]:.4g}, "
                             f"{path.name} holds {count} cells")

    for line in summaries:
        print(line)
    for finding in findings:
        print(f"FAIL  {finding}", file=sys.stderr)
    if findings:
        print(f"presence check: FAIL ({len(findings)} "
              f"{'finding' if len(findings) == 1 else 'findings'}, "
              f"{len(summaries)} of {len(sets)} sets clean)", file=sys.stderr)
        return False
    print(f"presence check: PASS ({len(sets)} validation sets, {len(cells)} cells, "
          f"{len(rows)} pending rows read)")
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(prog="uvhat check-presence",
                                     description="validation corners and cells in signoff's "
                                                 "reports, the pending list and the merged "
                                                 "libraries")
    parser.add_argument("--pending", default=PENDING, help="the pending list")
    parser.add_argument("--report", action="append", default=[], metavar="NAME=PATH",
                        help="report.json of the signoff configuration NAME")
    parser.add_argument("--root", default=".",
                        help="folder holding validate/; relative paths are taken from it")
    args = parser.parse_args(argv)
    return 0 if check(args.pending, args.report, args.root) else 1


if __name__ == "__main__":
    sys.exit(main())
