# ----------------------------------------------------------------------------
# table_moves.py : constraint tables of two library sets compared
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from uvhat.tables import Table, TableError

KINDS = ("rise_constraint", "fall_constraint")


class MoveError(RuntimeError):
    pass


@dataclass
class Move:
    cell:     str
    pin:      str
    related:  str
    timing:   str
    table:    str
    largest:  float     # new minus old at the point of largest magnitude, ns
    at:       tuple     # (index_1, index_2) of that point, ns
    points:   int
    same_grid: bool


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def constraint_tables(path):
    """Constraint tables of one Liberty file, keyed (cell, pin, related, type, table)."""
    from liberty.parser import parse_liberty
    path = Path(path)
    if not path.is_file():
        raise MoveError(f"{path} is missing")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise MoveError(f"{path} does not parse: {error}") from None
    found = {}
    for cell in library.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                key = (name, str(pin.args[0]).strip('"'), str(timing["related_pin"]).strip('"'),
                       str(timing["timing_type"]).strip('"'))
                pulse = key[3] == "min_pulse_width"
                for group in timing.groups:
                    if group.group_name not in KINDS:
                        continue
                    try:
                        index_1 = np.ravel(group.get_array("index_1"))
                        if pulse:
                            # a pulse width's one axis, its pin's own slew
                            if any(a.name == "index_2" for a in group.attributes):
                                raise MoveError(f"{path}: {key} {group.group_name}: a pulse "
                                                "width has one axis, not two")
                            values = np.ravel(np.array(group.get_array("values"), dtype=float))
                            found[(*key, group.group_name)] = Table(index_1, None, values)
                            continue
                        index_2 = np.ravel(group.get_array("index_2"))
                        values = np.array(group.get_array("values"), dtype=float)
                        found[(*key, group.group_name)] = Table(index_1, index_2, values)
                    except (TableError, ValueError, TypeError, AttributeError) as error:
                        raise MoveError(f"{path}: {key} {group.group_name}: {error}") from None
    return found


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def moves(old, new):
    """Largest move of every table in both sets, new minus old at the new grid
    points, the old table read as OpenSTA reads it where the grids differ; and
    the keys found in one set only."""
    found = []
    for key in sorted(set(old) & set(new)):
        before, after = old[key], new[key]
        if (before.index_2 is None) != (after.index_2 is None):
            raise MoveError(f"{' '.join(key)} has one axis in one set and two in the other")
        same = _same_axis(before.index_1, after.index_1) and \
            (after.index_2 is None or _same_axis(before.index_2, after.index_2))
        largest, at = None, None
        for i, x1 in enumerate(after.index_1):
            for j, x2 in enumerate([None] if after.index_2 is None else after.index_2):
                index = i if x2 is None else (i, j)
                was = before.values[index] if same else before.at(x1, x2)
                change = after.values[index] - was
                if largest is None or abs(change) > abs(largest):
                    largest = float(change)
                    at = (float(x1), None if x2 is None else float(x2))
        found.append(Move(*key, largest, at, after.values.size, same))
    alone = sorted(set(old) ^ set(new))
    return found, alone


def _same_axis(one, two):
    return one.shape == two.shape and np.allclose(one, two, rtol=0, atol=1e-12)


def _at(at):
    return f"({at[0]:g})" if at[1] is None else f"({at[0]:g}, {at[1]:g})"


def report(found, alone, old_label, new_label):
    lines = [f"Constraint tables of {new_label} against {old_label}: new minus old at each new "
             "grid point, the old table interpolated where the grids differ.", "",
             "| cell | pin | related | timing_type | table | largest move (ps) | at (ns) "
             "| points | same grid |", "|---|---|---|---|---|---|---|---|---|"]
    for m in found:
        lines.append(f"| {m.cell} | {m.pin} | {m.related} | {m.timing} | {m.table} | "
                     f"{m.largest * 1e3:+.2f} | {_at(m.at)} | {m.points} | "
                     f"{'yes' if m.same_grid else 'no'} |")
    if found:
        low = min(found, key=lambda m: m.largest)
        high = max(found, key=lambda m: m.largest)
        lines += ["", f"Largest moves: {low.largest * 1e3:+.2f} ps ({low.cell} {low.pin} "
                      f"{low.timing} {low.table}) to {high.largest * 1e3:+.2f} ps ({high.cell} "
                      f"{high.pin} {high.timing} {high.table})."]
    for key in alone:
        lines.append(f"- in one set only: {' '.join(key)}")
    return "\n".join(lines)


def pairs(old, new):
    """Library files of two folders (or two files) matched by name."""
    old, new = Path(old), Path(new)
    if old.is_file() and new.is_file():
        return [(old, new)]
    if not old.is_dir() or not new.is_dir():
        raise MoveError(f"{old} and {new} must both be Liberty files or folders")
    names = sorted(p.name for p in new.glob("*.lib"))
    if not names:
        raise MoveError(f"{new} holds no .lib file")
    missing = [name for name in names if not (old / name).is_file()]
    if missing:
        raise MoveError(f"{old} lacks {', '.join(missing)}")
    return [(old / name, new / name) for name in names]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="table_moves.py",
                                     description="largest move of each constraint table")
    parser.add_argument("old", help="Liberty file or folder of the earlier set")
    parser.add_argument("new", help="Liberty file or folder of the later set")
    args = parser.parse_args(argv)
    try:
        found, alone = [], []
        for old, new in pairs(args.old, args.new):
            more, single = moves(constraint_tables(old), constraint_tables(new))
            found += more
            alone += single
    except MoveError as error:
        print(f"table_moves: {error}", file=sys.stderr)
        return 1
    if not found:
        print("table_moves: no constraint table is in both sets", file=sys.stderr)
        return 1
    print(report(found, alone, args.old, args.new))
    return 0


if __name__ == "__main__":
    sys.exit(main())
