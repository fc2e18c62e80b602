# ----------------------------------------------------------------------------
# test_review_arcs.py : review cases of the recovery, removal and pulse build
# ----------------------------------------------------------------------------

import json

import numpy as np
import pytest

from uvhat import cells, char, cli, merge, report, tables
from uvhat.kit import Kit, read_header
from uvhat.measure.search import Limits, TableSearch
from uvhat.measure.pulse import PulseBench
from uvhat.measure.waveform import full_ramp

import test_liberty
from test_pulse import LOAD, FakeBench, crossings

LIMITS  = Limits()
LATCH   = "sky130_fd_sc_hd__dlxtp_1"
FLOP    = "sky130_fd_sc_hd__dfrtp_4"
CORNER  = "ss_125C_1v60"
PULSE   = "GATE:GATE:min_pulse_width"

# recovery and removal in ps at the four corners of the kit grid (related,
# constrained: 0.01 and 1.5 ns), searched cold in both histories at
# tt_100C_1v80 with this code
HISTORY_PS = {
    "RESET_B:CLK:recovery_rising": {
        "clocked": [-173.03, 343.14, -388.47, 21.98],
        "held":    [-203.58, 343.36, -426.73, 21.91]},
    "RESET_B:CLK:removal_rising": {
        "clocked": [209.30, 511.86, 414.48, 690.59],
        "held":    [272.22, 629.50, 480.16, 817.11]},
}
CORNERS = [(0.01, 0.01), (0.01, 1.5), (1.5, 0.01), (1.5, 1.5)]


# ----------------------------------------------------------------------------
# Clock-gate stand test
# ----------------------------------------------------------------------------

def gated_clock(dips_to, rises_to):
    """GCLK of a disabled clock gate: it falls toward dips_to with CLK, rises toward
    rises_to after the trailing edge, and settles low 0.3 ns later (levels of vdd)."""
    def respond(waves):
        lead, trail = crossings(waves["CLK"])[-2:]
        return 1, [(lead + 0.1, dips_to), (trail + 0.1, rises_to), (trail + 0.4, 0)]
    return respond


def stand(dips_to, rises_to, history):
    bench = FakeBench("dlclkp_1", gated_clock(dips_to, rises_to))
    point = PulseBench(bench, bench.cell.arc("CLK:CLK:min_pulse_width"), 0.5, False, LOAD,
                       0.1, LIMITS, {"GATE": 0, "history": history})
    assert point.expect.test == "stand"
    return point.measure(point.r + 0.5)["held"]


@pytest.mark.parametrize("history", ["written", "closed", "held"])
@pytest.mark.parametrize("rises_to, held", [(0.9, False), (0.11, False), (0.09, True)])
def test_stand_fails_a_glitch_after_the_output_enters_its_band(rises_to, held, history):
    assert stand(dips_to=0.0, rises_to=rises_to, history=history) is held


@pytest.mark.parametrize("history", ["written", "closed", "held"])
def test_stand_fails_a_glitch_before_the_output_enters_its_band(history):
    assert stand(dips_to=0.5, rises_to=0.9, history=history) is False


# ----------------------------------------------------------------------------
# Arcs of a library against its cell description
# ----------------------------------------------------------------------------

def latch_report(tmp_path, drop=None):
    """Accuracy report of a dlxtp_1 library whose results lack table drop (arc, table)."""
    data = test_liberty.results()
    if drop is not None:
        arc, table = drop
        del data["arcs"][arc]["tables"][table]
        data["arcs"][arc]["unseen"] = [u for u in data["arcs"][arc]["unseen"]
                                       if u["table"] != table]
        if not data["arcs"][arc]["tables"]:
            del data["arcs"][arc]
    folder = tmp_path / "build" / "results" / f"{CORNER}_extracted"
    folder.mkdir(parents=True)
    (folder / f"{LATCH}.json").write_text(json.dumps(data))
    library = tmp_path / "lib" / CORNER / f"{LATCH}.lib"
    library.parent.mkdir(parents=True)
    library.write_text("library (x) { }\n")
    return report.write(CORNER, "extracted", [library], "make lib", tmp_path)


def test_library_with_every_arc_of_its_cell_passes(tmp_path):
    written = {(arc.key, table) for arc in cells.load(LATCH).arcs for table in arc.tables}
    found = {(arc, table) for arc, entry in test_liberty.results()["arcs"].items()
             for table in entry["tables"]}
    assert written == found
    assert report.check(latch_report(tmp_path), tmp_path, set(), whole=True) == []


@pytest.mark.parametrize("drop", [(PULSE, "rise_constraint"),
                                  ("D:GATE:hold_falling", "fall_constraint")])
def test_missing_table_passes_only_when_pending(tmp_path, drop):
    path = latch_report(tmp_path, drop)
    key = f"plan:accuracy:{LATCH}/{CORNER}/{drop[0]}:{drop[1]}"
    assert report.check(path, tmp_path, {key}, whole=True) == []


@pytest.mark.parametrize("drop", [(PULSE, "rise_constraint"),
                                  ("D:GATE:hold_falling", "fall_constraint")])
def test_missing_table_that_is_not_pending_fails(tmp_path, drop):
    problems = report.check(latch_report(tmp_path, drop), tmp_path, set(), whole=True)
    assert any(drop[0] in p and drop[1] in p for p in problems), problems


# ----------------------------------------------------------------------------
# One-axis pulse table through merge and --grid-from
# ----------------------------------------------------------------------------

def test_pulse_table_keeps_one_axis_through_merge_and_grid_from(tmp_path):
    header = read_header(Kit().liberty_path("ss_100C_1v60"), [LATCH])
    folder = tmp_path / "lib" / CORNER
    folder.mkdir(parents=True)
    (folder / f"{LATCH}.lib").write_text(test_liberty.render(header))
    merged, = merge.merge([folder])
    key = ("GATE", "GATE", "min_pulse_width", "rise_constraint")
    for path in (folder / f"{LATCH}.lib", merged):
        grids = read_header(path, [LATCH], require_constraints=False).grids[LATCH]
        assert grids[key] == ([0.01, 0.5, 1.5], None)
        assert char.committed_values(path, LATCH)[key] == [[0.25, 0.8333333, 2.5]]

    def grid_of(cell, corner):
        return read_header(merged, [cell], require_constraints=False).grids[cell]

    def hint_of(cell, corner):
        return char.committed_values(merged, cell)
    jobs = char.plan_jobs([LATCH], [CORNER], "extracted", grid_of, hint_of=hint_of)
    pulse, = [job for job in jobs if job.kind == "pulse"]
    assert pulse.index_2 is None and pulse.points == [[x, None] for x in (0.01, 0.5, 1.5)]
    hint = tables.Table(np.array(pulse.index_1), None, np.ravel(pulse.hint["rise_constraint"]))
    assert hint.at(0.5) == pytest.approx(full_ramp(0.5), abs=1e-6)


# ----------------------------------------------------------------------------
# Job names
# ----------------------------------------------------------------------------

def test_each_pulse_job_has_its_own_name():
    jobs = char.plan_jobs([FLOP], [CORNER], "extracted", cli._kit_grids(), unseen=4)
    names = [job.name for job in jobs if job.kind == "pulse"]
    assert len(names) == 6 and len(set(names)) == len(names), names


# ----------------------------------------------------------------------------
# Histories of recovery and removal
# ----------------------------------------------------------------------------

def choose_states(arc, solve):
    """Side states a table keeps, each corner solved by solve(state, x1, x2)."""
    def search(state, x1, x2, t0, prediction, narrow, slope):
        return solve(state, x1, x2), {"bracket": "cold", "capped": False, "probes": 1}
    table = TableSearch(list(arc.states), search, None, None, LIMITS)
    return table.choose(CORNERS, char.SIDE_PS * 1e-3)


@pytest.mark.parametrize("arc_key, swept", [
    ("RESET_B:CLK:recovery_rising", ["clocked", "held"]),
    ("RESET_B:CLK:removal_rising",  ["held"]),
])
def test_measured_histories_choose_the_swept_states(arc_key, swept):
    arc = cells.load(FLOP).arc(arc_key)

    def solve(state, related, constrained):
        return HISTORY_PS[arc_key][state["history"]][CORNERS.index((related, constrained))] * 1e-3
    assert [s["history"] for s in choose_states(arc, solve)] == swept
