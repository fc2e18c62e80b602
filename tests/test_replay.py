# ----------------------------------------------------------------------------
# test_replay.py : the table search replayed on every committed constraint table
# ----------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from uvhat import cells, char
from uvhat.measure.search import Probe, TableSearch, search
from uvhat.tables import Table, draw_unseen

ROOT   = Path(__file__).resolve().parent.parent
PINNED = ROOT / "tests" / "cases" / "replay_counts.json"
SLOPE  = -0.3     # delay residual per ns of offset near a boundary
UNSEEN = 8


def committed_tables():
    """(library, cell, arc key, table, index_1, index_2, values) of every 2-D
    constraint table of the committed per-cell libraries."""
    found = []
    paths = sorted(ROOT.glob("lib/*/*.lib")) + sorted(ROOT.glob("validate/*/*.lib"))
    for path in paths:
        library = parse_liberty(path.read_text())
        for cell in library.get_groups("cell"):
            for pin in cell.get_groups("pin"):
                for timing in pin.get_groups("timing"):
                    kind = str(timing["timing_type"]).strip('"')
                    if kind == "min_pulse_width":
                        continue
                    for group in timing.groups:
                        if not group.group_name.endswith("constraint"):
                            continue
                        key = ":".join([str(pin.args[0]).strip('"'),
                                        str(timing["related_pin"]).strip('"'), kind])
                        found.append((str(path.relative_to(ROOT)), str(cell.args[0]).strip('"'),
                                      key, group.group_name,
                                      group.get_array("index_1")[0].tolist(),
                                      group.get_array("index_2")[0].tolist(),
                                      group.get_array("values").tolist()))
    return found


def replay(cell_name, key, name, index_1, index_2, values):
    """Transients of one table searched on its grid, then its unseen points,
    with the table as the oracle: an offset passes at and above its value. A
    table whose test has a delay gives a residual of SLOPE per ns from it."""
    cell = cells.load(cell_name)
    arc = cell.arc(key)
    job = char.Job(cell_name, "ss_125C_1v60", "extracted", "constraint", key, index_1, index_2,
                   tables=(name,))
    axis = char.reference_axis(cell, arc, job)
    oracle = Table(np.array(index_1), np.array(index_2), np.array(values))
    limits = char.limits_from(char.settings())
    probes = [0]

    def solve(state, x1, x2, t0, prediction, narrow, slope):
        value = oracle.at(x1, x2)

        def probe(offset):
            probes[0] += 1
            residual = SLOPE * (offset - value) if axis is not None else None
            return Probe(offset >= value, residual)
        return search(probe, 5.0, limits, prediction, narrow, slope)

    table = TableSearch([arc.states[0]], solve, lambda *point: 1.0, axis, limits)
    table.evaluate([(x1, x2) for x1 in index_1 for x2 in index_2],
                   frames=[(index_1, index_2)])
    avoid_1 = [(a + b) / 2 for a, b in zip(index_1, index_1[1:])]
    avoid_2 = [(a + b) / 2 for a, b in zip(index_2, index_2[1:])]
    drawn = draw_unseen(index_1, index_2, UNSEEN, char.settings()["unseen"]["seed"],
                        avoid_1, avoid_2)
    table.evaluate(drawn, own=True, narrow=False)
    return probes[0] + 2 * table.counts["references"]


def label(entry):
    return " ".join(entry[:4])


TABLES = committed_tables()


def test_every_committed_table_is_replayed_and_pinned():
    pinned = json.loads(PINNED.read_text())["counts"]
    assert TABLES, "no committed constraint table was found"
    assert sorted(pinned) == sorted(label(t) for t in TABLES)


@pytest.mark.parametrize("entry", TABLES, ids=[label(t) for t in TABLES])
def test_replayed_count_is_pinned(entry):
    pinned = json.loads(PINNED.read_text())["counts"]
    count = replay(*entry[1:])
    points = len(entry[4]) * len(entry[5]) + UNSEEN
    print(f"{label(entry)}: {count} transients, {count / points:.2f} a point")
    assert count == pinned[label(entry)]


def write():
    """Writes the pinned counts from the committed tables."""
    counts = {label(t): replay(*t[1:]) for t in TABLES}
    PINNED.write_text(json.dumps({
        "generated": "by 'python3 tests/test_replay.py --write' from the committed libraries",
        "counts": counts}, indent=1, sort_keys=True) + "\n")
    print(f"wrote {PINNED}: {len(counts)} tables")


if __name__ == "__main__":
    if sys.argv[1:] != ["--write"]:
        sys.exit("usage: python3 tests/test_replay.py --write")
    write()
