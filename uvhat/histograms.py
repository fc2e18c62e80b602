# ----------------------------------------------------------------------------
# histograms.py : reference error histograms per arc class
# ----------------------------------------------------------------------------

import argparse
import csv
import datetime
import json
import math
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")

# class             unit  judged by signoff
CLASSES = (
    ("clock-to-output delay", "%",  True),
    ("data-to-output delay",  "%",  True),
    ("clear delay",           "%",  True),
    ("output transition",     "%",  True),
    ("setup",                 "ps", False),
    ("hold",                  "ps", False),
    ("recovery",              "ps", False),
    ("removal",               "ps", False),
    ("pulse width",           "ps", False),
)
UNIT   = {name: unit for name, unit, _ in CLASSES}
JUDGED = {name: judged for name, _, judged in CLASSES}

# related pins of combinational delay arcs
CLOCK_PINS = ("CLK", "CLK_N", "GATE", "GATE_N")
DATA_PINS  = ("D", "DE", "SCD", "SCE")

DELAY_TABLES      = ("cell_rise", "cell_fall")
TRANSITION_TABLES = ("rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")

EDGE_DELAYS = ("rising_edge", "falling_edge")
CONSTRAINTS = {
    "setup_rising":     "setup",
    "setup_falling":    "setup",
    "hold_rising":      "hold",
    "hold_falling":     "hold",
    "recovery_rising":  "recovery",
    "recovery_falling": "recovery",
    "removal_rising":   "removal",
    "removal_falling":  "removal",
    "min_pulse_width":  "pulse width",
}

# median bound of signoff's reference check, per netlist
BOUND_PCT = {"extracted": 10, "plain": 25}

# figure layout
FIGURE_SIZE = (12.0, 10.0)
DPI         = 100
BINS        = 30
GRID        = (3, 3)

INDEX = re.compile(r"^\d+( \d+)*$")
NAMED = re.compile(r"^reference\.(.+)\.csv$")


class HistogramError(RuntimeError):
    pass


class Row(NamedTuple):
    line:  int
    cell:  str
    arc:   str
    kind:  str
    table: str
    index: str
    own:   float
    kit:   float
    group: str
    error: float


class Item(NamedTuple):
    name:  str
    group: str
    error: float


# ----------------------------------------------------------------------------
# Classes
# ----------------------------------------------------------------------------

def classify(timing_type, arc, table):
    """Arc class of one reference row, or None where no rule holds."""
    related, dash, pin = arc.partition("-")
    if not dash or not related or not pin:
        return None

    # delay arcs
    delay_type = timing_type in EDGE_DELAYS + ("combinational", "clear")
    if table in TRANSITION_TABLES:
        return "output transition" if delay_type else None
    if table in DELAY_TABLES:
        if timing_type in EDGE_DELAYS:
            return "clock-to-output delay"
        if timing_type == "clear":
            return "clear delay"
        if timing_type == "combinational" and related in CLOCK_PINS:
            return "clock-to-output delay"
        if timing_type == "combinational" and related in DATA_PINS:
            return "data-to-output delay"
        return None

    # constraints
    if table in CONSTRAINT_TABLES:
        return CONSTRAINTS.get(timing_type)
    return None


def rules():
    """Rows of the class table of the report, from the rules of classify."""
    clocks, data = ", ".join(CLOCK_PINS), ", ".join(DATA_PINS)
    kinds = {group: [] for group in CONSTRAINTS.values()}
    for timing_type, group in CONSTRAINTS.items():
        kinds[group].append(timing_type)
    found = {
        "clock-to-output delay": f"cell_rise and cell_fall of rising_edge and falling_edge, "
                                 f"and of combinational from a clock pin ({clocks})",
        "data-to-output delay":  f"cell_rise and cell_fall of combinational from a data pin "
                                 f"({data})",
        "clear delay":           "cell_rise and cell_fall of clear",
        "output transition":     "rise_transition and fall_transition of rising_edge, "
                                 "falling_edge, combinational and clear",
    }
    for group, timing_types in kinds.items():
        found[group] = f"rise_constraint and fall_constraint of {' and '.join(timing_types)}"
    return [(name, found[name]) for name, _, _ in CLASSES]


# ----------------------------------------------------------------------------
# Reference table
# ----------------------------------------------------------------------------

def _number(text, path, line, column):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise HistogramError(f"{path}:{line}: column {column} holds {text!r}, not a number")
    return value


def error_of(group, own, kit):
    """Signed error: percent of the kit's value for delays, ps for constraints."""
    if UNIT[group] == "ps":
        return own - kit
    return 100.0 * (own - kit) / abs(kit)


def read_rows(path, corner):
    """Classified rows of signoff's reference table of one corner."""
    path = Path(path)
    named = NAMED.match(path.name)
    if named and named.group(1) != corner:
        raise HistogramError(f"{path}: the file is named for corner {named.group(1)}, "
                             f"not {corner}")
    if not path.is_file():
        raise HistogramError(f"{path}: no such file")

    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header is None:
            raise HistogramError(f"{path}:1: the file is empty, with no header")
        missing = [name for name in COLUMNS if name not in header]
        if missing:
            raise HistogramError(f"{path}:1: no column {', '.join(missing)} in the header "
                                 f"({', '.join(header)})")
        where = {name: header.index(name) for name in COLUMNS}

        rows = []
        for fields in reader:
            line = reader.line_num
            if len(fields) != len(header):
                raise HistogramError(f"{path}:{line}: {len(fields)} fields, the header has "
                                     f"{len(header)}")
            cell, arc, kind, table, index = (fields[where[name]] for name in COLUMNS[:5])
            if not INDEX.match(index):
                raise HistogramError(f"{path}:{line}: column index holds {index!r}, not "
                                     "indices separated by spaces")
            own = _number(fields[where["own_ps"]], path, line, "own_ps")
            kit = _number(fields[where["kit_ps"]], path, line, "kit_ps")
            group = classify(kind, arc, table)
            if group is None:
                raise HistogramError(f"{path}:{line}: no arc class for {cell} {arc} "
                                     f"timing_type {kind} table {table}")
            if UNIT[group] == "%" and kit == 0:
                raise HistogramError(f"{path}:{line}: column kit_ps is 0, so the relative "
                                     "error has no value")
            rows.append(Row(line, cell, arc, kind, table, index, own, kit, group,
                            error_of(group, own, kit)))

    empty = [name for name, _, _ in CLASSES if not any(row.group == name for row in rows)]
    if empty:
        raise HistogramError(f"{path}: no rows of class {', '.join(empty)}; every class must "
                             f"have rows at a validation corner")
    return rows


# ----------------------------------------------------------------------------
# Signoff report
# ----------------------------------------------------------------------------

def _part(data, keys, path):
    for key in keys:
        if not isinstance(data, dict) or key not in data:
            raise HistogramError(f"{path}: no {'.'.join(keys)}")
        data = data[key]
    return data


def item_error(table_ps, ngspice_ps):
    """Signed percent error of a table value against the ngspice end furthest from it."""
    errors = [100.0 * (table_ps - value) / value for value in ngspice_ps]
    return max(errors, key=abs)


def read_report(path, run, corner, netlist, rows):
    """Verdict, judged reference item, figures and classified arcs items of one run."""
    path = Path(path)
    if not path.is_file():
        raise HistogramError(f"{path}: no such file")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise HistogramError(f"{path}:{error.lineno}:{error.colno}: {error.msg}") from None

    name = _part(data, ("name",), path)
    if name != run:
        raise HistogramError(f"{path}: the report is of run {name}, not {run}")
    reference = f"{corner}/{netlist}"
    found = [item for item in _part(data, ("checks", "reference", "items"), path)
             if item.get("name") == reference]
    if len(found) != 1:
        raise HistogramError(f"{path}: {len(found)} reference items named {reference}, "
                             "not one")
    for key in ("status", "text"):
        if not isinstance(found[0].get(key), str):
            raise HistogramError(f"{path}: reference item {reference} has no {key}")
    figures = _part(data, ("figures",), path)
    keys = [f"kit_median_error_{corner}_{netlist}_pct",
            f"kit_median_error_{corner}_constraints_pct"]
    for key in keys:
        if not isinstance(figures.get(key), (int, float)):
            raise HistogramError(f"{path}: no number at figures.{key}")

    timing_types = {}
    for row in rows:
        if row.table in DELAY_TABLES:
            timing_types.setdefault((row.cell, row.arc), set()).add(row.kind)

    items = []
    for item in _part(data, ("checks", "arcs", "items"), path):
        parts = str(item.get("name", "")).split("/")
        if len(parts) < 5 or parts[1] != corner or parts[2] not in ("delay", "slew"):
            continue
        table_ps, ngspice_ps = item.get("table_ps"), item.get("ngspice_ps")
        numbers = isinstance(table_ps, (int, float)) and isinstance(ngspice_ps, list) \
            and ngspice_ps and all(isinstance(v, (int, float)) and v for v in ngspice_ps)
        if not numbers:
            raise HistogramError(f"{path}: arcs item {item.get('name')} has no table_ps and "
                                 "ngspice_ps to compare")
        cell, arc = parts[0], parts[3]
        kinds = timing_types.get((cell, arc), set())
        if len(kinds) != 1:
            raise HistogramError(f"{path}: arcs item {item['name']} matches {len(kinds)} "
                                 "timing types of delay rows in the reference table, not one")
        table = "cell_rise" if parts[2] == "delay" else "rise_transition"
        group = classify(next(iter(kinds)), arc, table)
        if group is None:
            raise HistogramError(f"{path}: no arc class for arcs item {item['name']}")
        items.append(Item(item["name"], group, item_error(table_ps, ngspice_ps)))

    return {"version": data.get("version", "unknown"),
            "verdict": _part(data, ("verdict",), path),
            "reference": found[0],
            "judged_pct": figures[keys[0]],
            "constraints_pct": figures[keys[1]],
            "items": items}


# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

def spread(errors):
    """Median and 90th percentile of the error magnitudes (linear method)."""
    median, ninetieth = np.percentile(np.abs(np.asarray(errors, dtype=float)), [50, 90])
    return float(median), float(ninetieth)


def largest(errors):
    return max(errors, key=abs)


def summary(rows, items):
    table = []
    for name, unit, judged in CLASSES:
        errors = [row.error for row in rows if row.group == name]
        spot = [item.error for item in items if item.group == name]
        median, ninetieth = spread(errors)
        table.append({"class": name, "unit": unit, "judged": judged, "rows": len(errors),
                      "median": median, "ninetieth": ninetieth, "errors": errors,
                      "items": spot})
    return table


# ----------------------------------------------------------------------------
# Figure
# ----------------------------------------------------------------------------

def draw(path, corner, netlist, table):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(*GRID, figsize=FIGURE_SIZE, dpi=DPI)
    for ax, entry in zip(axes.flat, table):
        unit = entry["unit"]
        ax.hist(entry["errors"], bins=BINS, color="tab:blue")
        if entry["items"]:
            ax.plot(entry["items"], [0] * len(entry["items"]), linestyle="none", marker="|",
                    markersize=14, color="tab:red", clip_on=False)
        count = f"{entry['rows']} row" + ("s" if entry["rows"] != 1 else "")
        ax.set_title(f"{entry['class']}, {count}\n"
                     f"|error| median {entry['median']:.2f} {unit}, "
                     f"90th percentile {entry['ninetieth']:.2f} {unit}", fontsize=9)
        ax.set_xlabel("own - kit (%)" if unit == "%" else "own - kit (ps)", fontsize=8)
        ax.set_ylabel("rows", fontsize=8)
        ax.tick_params(labelsize=7)
    figure.suptitle(f"Library against the kit's tables at {corner}, {netlist} netlist\n"
                    "red marks: arcs items of signoff, table - ngspice (%)", fontsize=11)
    figure.tight_layout()

    # Drop the Software entry, so that the PNG does not change with the matplotlib version.
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    pyplot.close(figure)


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def commit():
    try:
        found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                               capture_output=True, text=True, check=True)
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                 cwd=ROOT, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise HistogramError(f"git could not name the commit: {error}") from None
    text = found.stdout.strip()
    return text + " (with uncommitted changes)" if changed.stdout.strip() else text


def _value(number):
    return f"{number:.2f}"


def document(args, table, report, image, command):
    bound = BOUND_PCT[args.netlist]
    reference = report["reference"]
    lines = [
        f"# Reference errors at {args.corner}, {args.netlist} netlist",
        "",
        "## 1. Errors and arc classes",
        "",
        "Each row of the reference table of signoff pairs one entry of the library (own) "
        "with the kit's table of the same arc at the same index, both in ps. "
        "The error of a delay or transition entry is (own - kit) / |kit| in percent. "
        "The error of a constraint entry is own - kit in ps, because the kit's constraint "
        "values are often near zero, where a relative error is not meaningful. "
        "The median and the 90th percentile are taken over the magnitude of the error with "
        "numpy.percentile and its default linear method. "
        "The histograms show the signed error.",
        "",
        "Rows are assigned to classes by their timing_type, related pin and table, as listed "
        "in the following table.",
        "",
        "| class | rows assigned |",
        "|---|---|",
    ]
    lines += [f"| {name} | {rule} |" for name, rule in rules()]

    lines += [
        "",
        "## 2. Results",
        "",
        "The error of each class is summarised in the following table.",
        "",
        "| class | rows | unit | median | 90th percentile | signoff |",
        "|---|---|---|---|---|---|",
    ]
    for entry in table:
        lines.append(f"| {entry['class']} | {entry['rows']} | {entry['unit']} | "
                     f"{_value(entry['median'])} | {_value(entry['ninetieth'])} | "
                     f"{'judged' if entry['judged'] else 'reported'} |")
    lines += [
        "",
        "Signoff judges the delay and transition entries together. Their median error "
        f"against the kit must be at most {BOUND_PCT['extracted']} % for an extracted "
        f"netlist and {BOUND_PCT['plain']} % for a plain one, so {bound} % applies here. "
        f"Its reference item {reference['name']} is {reference['status']}, "
        f"with the text \"{reference['text']}\". "
        "The constraint classes are reported only. "
        f"Signoff gives their median relative error as {report['constraints_pct']:.2f} % "
        "and does not judge it.",
        "",
        "The histograms of the classes are shown in the following figure. "
        "Arcs items of section 3 are marked in red below the bars of their class.",
        "",
        f"![Reference errors at {args.corner}, {args.netlist} netlist]({image})",
        "",
        "## 3. Library against ngspice",
        "",
        "The arcs check of signoff simulates delay and transition entries of the library "
        "again at a few points. The error of each such item is (table - ngspice) / ngspice "
        "in percent. Where ngspice gives a range over side states, the end with the larger "
        "error is taken. These items are not part of the reference table. They are "
        "summarised in the following table.",
        "",
        "| class | items | median (%) | largest (%) |",
        "|---|---|---|---|",
    ]
    for entry in table:
        if not entry["judged"]:
            continue
        if entry["items"]:
            median, _ = spread(entry["items"])
            lines.append(f"| {entry['class']} | {len(entry['items'])} | {_value(median)} | "
                         f"{_value(largest(entry['items']))} |")
        else:
            lines.append(f"| {entry['class']} | 0 | none in report.json | "
                         "none in report.json |")
    lines += [
        "",
        "The median is of the magnitudes. The largest is signed.",
        "",
        "## 4. Run",
        "",
        "The report was made from the run listed in the following table.",
        "",
        "| item | value |",
        "|---|---|",
        f"| signoff command | `{args.made_by}` |",
        f"| configuration | signoff/{args.run}.toml |",
        f"| signoff version | {report['version']} |",
        f"| signoff verdict | {report['verdict']} |",
        f"| reference table | {args.csv} |",
        f"| signoff report | {args.report} |",
        f"| commit | {commit()} |",
        f"| date | {datetime.date.today().isoformat()} |",
        f"| written by | `{command}` |",
        "",
    ]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

def _parser():
    parser = argparse.ArgumentParser(prog="uvhat histograms",
                                     description="reference error histograms per arc class")
    parser.add_argument("--run", required=True, help="signoff configuration name")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--netlist", required=True, choices=tuple(BOUND_PCT))
    parser.add_argument("--csv", required=True, help="signoff's models/reference.CORNER.csv")
    parser.add_argument("--report", required=True, help="signoff's report.json")
    parser.add_argument("--out", default="reports")
    parser.add_argument("--made-by", help="signoff command of the run")
    return parser


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    args = _parser().parse_args(argv)
    if args.made_by is None:
        args.made_by = f"signoff run signoff/{args.run}.toml"
    stem = f"reference_{args.corner}_{args.netlist}"
    out = Path(args.out)
    command = "uvhat histograms " + " ".join(argv)

    # inputs, all read before a file is written
    try:
        rows = read_rows(args.csv, args.corner)
        report = read_report(args.report, args.run, args.corner, args.netlist, rows)
        table = summary(rows, report["items"])
        text = document(args, table, report, f"{stem}.png", command)
    except HistogramError as error:
        print(f"uvhat histograms: {error}", file=sys.stderr)
        print("uvhat histograms: no report was written", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    draw(out / f"{stem}.png", args.corner, args.netlist, table)
    (out / f"{stem}.md").write_text(text)
    print(f"wrote {out / (stem + '.md')}")
    print(f"wrote {out / (stem + '.png')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
