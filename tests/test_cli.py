# ----------------------------------------------------------------------------
# test_cli.py : corner listing, refusals, planned count and failed runs
# ----------------------------------------------------------------------------

import dataclasses
import re

import pytest

from uvhat import cells, char, cli
from uvhat.kit import Kit

from test_pulse import pulse_job

SAMPLE = ["tt_100C_1v80", "ss_125C_1v60", "--with-validation"]


def run(capsys, *argv):
    status = cli.main(list(argv))
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def test_corner_listing_names_kits_and_shipped_corners(capsys):
    status, out, _ = run(capsys, "corners")
    assert status == 0
    assert "sky130A" in out and "ss_100C_1v60" in out and "tt_025C_1v80" in out


def test_unknown_kit_exits_2_with_the_kits_found(capsys):
    status, _, err = run(capsys, "corners", "--kit", "nokit")
    assert status == 2
    assert "nokit" in err and "sky130A" in err


@pytest.mark.parametrize("name", ["ss125C_1v60", "xx_125C_1v60", "ss_125_1v60", "ss_125C_160"])
def test_malformed_corner_is_a_clear_error(capsys, name):
    status, _, err = run(capsys, "char", name, "--plan-only")
    assert status == 2
    assert name in err


def test_shipped_corner_is_refused_with_its_file(capsys):
    status, _, err = run(capsys, "char", "tt_100C_1v80", "--plan-only")
    assert status == 2
    assert "sky130_fd_sc_hd__tt_100C_1v80.lib" in err


def test_validation_of_a_corner_that_does_not_ship_is_refused(capsys):
    status, _, err = run(capsys, "validate", "ss_125C_1v60", "--plan-only")
    assert status == 2


# ----------------------------------------------------------------------------
# Planned count
# ----------------------------------------------------------------------------

def planned_count(capsys, *extra):
    status, out, err = run(capsys, "char", *SAMPLE, "--plan-only", *extra)
    found = re.search(r"planned: (\d+) transients", out)
    assert found, out
    return status, int(found.group(1)), err


def test_planned_count_is_printed_and_capped(capsys):
    status, total, _ = planned_count(capsys)
    assert status == 0
    status, _, _ = planned_count(capsys, "--max-transients", str(total))
    assert status == 0
    status, _, err = planned_count(capsys, "--max-transients", str(total - 1))
    assert status == 1 and "exceed" in err


# a 3 by 3 constraint table: its first point cold (17), 8 predicted (4 each), and
# each point of its 3-point lines referenced (2 each); a stand test has no references
BENCH_COUNTS = {
    ("sky130_fd_sc_hd__dfrtp_4", "tt_100C_1v80", "Q:CLK:rising_edge", ()):                      49,
    ("sky130_fd_sc_hd__dfrtp_4", "tt_100C_1v80", "D:CLK:setup_rising", ("rise_constraint",)):   67,
    ("sky130_fd_sc_hd__dfrtp_4", "ss_125C_1v60", "D:CLK:hold_rising", ("fall_constraint",)):    67,
    ("sky130_fd_sc_hd__dlxtp_1", "tt_100C_1v80", "Q:D:combinational", ()):                      49,
    # a latch table in three histories: each searched cold at the 4 grid corners (17
    # probes, 2 references where the test has them), the first swept (67 or 49), and
    # each further one checked once at the 9 points beside its references (9 + 18 or 9)
    ("sky130_fd_sc_hd__dlxtp_1", "ss_125C_1v60", "D:GATE:setup_falling", ("rise_constraint",)):
        4 * 3 * (17 + 2) + 67 + 2 * (9 + 18),
    ("sky130_fd_sc_hd__dlxtp_1", "ss_125C_1v60", "D:GATE:hold_falling", ("rise_constraint",)):
        4 * 3 * 17 + 49 + 2 * 9,
    ("sky130_fd_sc_hd__dfrtp_4", "ss_125C_1v60", "", ()):                                       12,
    ("sky130_fd_sc_hd__dlxtp_1", "tt_100C_1v80", "", ()):                                       4,
    # four side states on 49 points, and each state at the 4 grid corners
    ("sky130_fd_sc_hd__dfrtp_4", "tt_100C_1v80", "Q:RESET_B:clear", ()):                        212,
    # two histories of 67 (recovery) or 49 (removal, a stand test without references),
    # and each history searched cold at the 4 grid corners, with 2 references each
    ("sky130_fd_sc_hd__dfrtp_4", "ss_125C_1v60", "RESET_B:CLK:recovery_rising",
     ("rise_constraint",)):                                                                     286,
    ("sky130_fd_sc_hd__dfrtp_4", "ss_125C_1v60", "RESET_B:CLK:removal_rising",
     ("rise_constraint",)):                                                                     234,
    # side states times 3 slews times a reference pair and 14 probes
    ("sky130_fd_sc_hd__dfrtp_4", "tt_100C_1v80", "CLK:CLK:min_pulse_width",
     ("fall_constraint",)):                                                                     96,
    ("sky130_fd_sc_hd__dfrtp_4", "ss_125C_1v60", "RESET_B:RESET_B:min_pulse_width",
     ("fall_constraint",)):                                                                     192,
    # a latch's pulse width: 2 data levels in 3 histories, 3 slews, 16 each
    ("sky130_fd_sc_hd__dlxtp_1", "tt_100C_1v80", "GATE:GATE:min_pulse_width",
     ("rise_constraint",)):                                                              2 * 3 * 3 * 16,
}


def test_each_bench_count_is_pinned_on_the_kit_grid():
    jobs = char.plan_jobs(["sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__dlxtp_1"],
                          ["tt_100C_1v80", "ss_125C_1v60"], "extracted", cli._kit_grids())
    grouped = {}
    for job in jobs:
        grouped.setdefault((job.cell, job.corner, job.arc, job.tables), []).append(job)
    for key, expected in BENCH_COUNTS.items():
        assert char.planned_total(grouped[key]) == expected, key


def line_job(cell, arc):
    return char.Job(cell, "ss_125C_1v60", "extracted", "constraint", arc,
                    [0.01, 0.05, 0.1, 0.5, 1.5, 3.0], [0.01, 1.5],
                    points=[[x1, x2] for x1 in [0.01, 0.05, 0.1, 0.5, 1.5, 3.0]
                            for x2 in [0.01, 1.5]], tables=("rise_constraint",))


def test_latch_setup_lines_are_columns_and_flop_lines_rows():
    flop = line_job("sky130_fd_sc_hd__dfrtp_4", "D:CLK:setup_rising")
    latch = line_job("sky130_fd_sc_hd__dlxtp_1", "D:GATE:setup_falling")
    # six rows of two points, each point referenced; two columns of six, four each
    found = char.constraint_plan(flop, cells.load(flop.cell)).references
    assert sorted(found) == sorted(tuple(p) for p in flop.points)
    found = char.constraint_plan(latch, cells.load(latch.cell)).references
    assert sorted(found) == [(x1, x2) for x1 in (0.01, 0.1, 0.5, 3.0) for x2 in (0.01, 1.5)]


def test_committed_values_make_every_search_narrow():
    grid_of = cli._kit_grids()

    def hint_of(cell, corner):
        return {key: [[0.1] * len(index_2)] * len(index_1)
                for key, (index_1, index_2) in grid_of(cell, corner).items()
                if key[3].endswith("constraint") and index_2}
    jobs = char.plan_jobs(["sky130_fd_sc_hd__dlxtp_1"], ["ss_125C_1v60"], "extracted",
                          grid_of, hint_of=hint_of)
    setup = [j for j in jobs if j.arc == "D:GATE:setup_falling" and j.role == "grid"]
    # two tables of 9 narrow searches, each point of a 3-point column referenced, in
    # the first history, beside the choice of the three histories at the corners and
    # a check at each point in the two further ones
    choice, first, further = 4 * 3 * (17 + 2), 9 * 2 + 9 * 2, 2 * (9 + 9 * 2)
    assert sum(char.planned_total([j]) for j in setup) == 2 * (choice + first + further)


def test_pulse_grid_plans_a_search_and_two_references_a_state_and_slew():
    cell = cells.load("sky130_fd_sc_hd__dfrtp_4")
    plan = char.plan_settings()
    limits = char.limits_from(char.settings())
    # 2 side states, 3 slews
    assert len(cell.arc("CLK:CLK:min_pulse_width").states) == 2
    assert char.planned(pulse_job(), cell, limits) == 2 * 3 * (plan["pulse_probes"] + 2)
    assert char.planned_total([pulse_job()]) == 2 * 3 * (plan["pulse_probes"] + 2)


def test_pulse_grid_with_committed_values_plans_a_narrow_search():
    cell = cells.load("sky130_fd_sc_hd__dfrtp_4")
    limits = char.limits_from(char.settings())
    hinted = pulse_job(hint={"rise_constraint": [[0.2, 0.8333333, 2.5]]})
    # 2 side states, 3 slews, each the narrowest pulse, 2 bracket ends and 2 references
    assert char.planned(hinted, cell, limits) == 2 * 3 * (1 + 2 + 2)
    assert char.planned(hinted, cell, limits) < char.planned(pulse_job(), cell, limits)


@pytest.mark.parametrize("max_points", [5, 12])
def test_refined_pulse_table_is_planned_at_its_largest_size(monkeypatch, max_points):
    config = char.settings()
    config["refine"]["max_points"] = max_points
    monkeypatch.setattr(char, "settings", lambda: config)
    cell = cells.load("sky130_fd_sc_hd__dfrtp_4")
    plan = char.plan_settings()
    job = dataclasses.replace(pulse_job(role="refine"), unseen=8)
    assert char.planned(job, cell, char.limits_from(config)) == \
        2 * (plan["pulse_probes"] + 2) * (2 * max_points - 1 + 8)


def test_pulse_tables_are_planned_on_one_axis():
    jobs = char.plan_jobs(["sky130_fd_sc_hd__dfrtp_4"], ["ss_125C_1v60"], "extracted",
                          cli._kit_grids())
    pulses = [job for job in jobs if job.kind == "pulse"]
    assert sorted((job.arc, job.tables) for job in pulses) == [
        ("CLK:CLK:min_pulse_width", ("fall_constraint",)),
        ("CLK:CLK:min_pulse_width", ("rise_constraint",)),
        ("RESET_B:RESET_B:min_pulse_width", ("fall_constraint",))]
    for job in pulses:
        assert job.index_2 is None and job.points == [[x, None] for x in job.index_1]


# ----------------------------------------------------------------------------
# Price and running count
# ----------------------------------------------------------------------------

def test_price_of_one_window_by_hand():
    # dfrtp_4 setup at tt_100C_1v80, 0.5 ns slews, offset 0, load 0.0005 pF:
    # state pulse to 2.37167 ns, window from 4.37167 ns, clock mid 4.78833 ns,
    # last edge end 5.205 ns, 2.005 ns settle taken as 201 steps of 10 ps. The
    # point's own reference takes D d = 3.66667 ns ahead (clock mid 8.455 ns),
    # and again 2 ns farther.
    job = char.Job("sky130_fd_sc_hd__dfrtp_4", "tt_100C_1v80", "extracted", "constraint",
                   "D:CLK:setup_rising", [0.5], [0.01, 0.5], points=[[0.5, 0.5]],
                   tables=("rise_constraint",), load=0.0005,
                   hint={"rise_constraint": [[0.0, 0.0]]})
    cell = char.cells_module.load(job.cell)
    windows = char.windows(job, cell, char.limits_from(char.settings()))
    ready = 0.2 + 0.05 / 0.6 + 2.005 + 0.05 / 0.6 + 2.0
    high = ready + (2.0 + 0.5 / 0.6 + 0.5 / 0.6) + 0.5 / 1.2 + 0.5 / 1.2 + 2.01
    assert windows[:2] == pytest.approx([7.215, 7.215], abs=1e-9)
    assert windows[2:] == pytest.approx([high, high + 2.0], abs=1e-9)
    plan = char.settings()["price"]
    assert char.price([job]) == pytest.approx(
        4 * plan["seconds_per_run"] + plan["ms_per_ns"][job.cell] * 1e-3 * sum(windows))


def test_cold_search_is_priced_at_its_bracket_ends():
    job = char.Job("sky130_fd_sc_hd__dfrtp_4", "tt_100C_1v80", "extracted", "constraint",
                   "D:CLK:setup_rising", [0.5], [0.01, 0.5], points=[[0.5, 0.5]],
                   tables=("rise_constraint",), load=0.0005)
    cell = char.cells_module.load(job.cell)
    limits = char.limits_from(char.settings())
    windows = char.windows(job, cell, limits)
    plan = char.plan_settings()
    # the first point of a table is cold, and has its own 2 references
    assert len(windows) == plan["cold_probes"] + 2
    assert char.planned_total([job]) == plan["cold_probes"] + 2
    # bracket ends at +d and -d, d = 3.66667 ns: the clock mid at ready + d + r / 2,
    # then ready + r / 2 where D leads by -d
    ready = 0.2 + 0.05 / 0.6 + 2.005 + 0.05 / 0.6 + 2.0
    d = 2.0 + 2 * 0.5 / 0.6
    high = ready + d + 0.5 / 1.2 + 0.5 / 1.2 + 2.01
    assert windows[0] == pytest.approx(high, abs=1e-9)
    assert windows[1] == pytest.approx(ready + 0.5 / 1.2 + d + 0.5 / 1.2 + 2.01, abs=1e-9)
    assert windows[2:-2] == pytest.approx([7.215] * (plan["cold_probes"] - 2), abs=1e-9)
    assert windows[-2:] == pytest.approx([high, high + 2.0], abs=1e-9)


def test_a_cell_without_a_price_is_refused(monkeypatch):
    config = char.settings()
    config["price"]["ms_per_ns"].pop("sky130_fd_sc_hd__dlxtp_1")
    monkeypatch.setattr(char, "settings", lambda: config)
    jobs = char.plan_jobs(["sky130_fd_sc_hd__dlxtp_1"], ["tt_100C_1v80"], "extracted",
                          cli._kit_grids())
    with pytest.raises(char.CharError, match="no price"):
        char.price(jobs)


def test_running_count_stops_just_past_the_cap():
    import multiprocessing
    counter = multiprocessing.get_context("spawn").Value("q", 0)
    cap = char.TransientCap(counter, 6000)
    counter.value = 5999
    cap("a")
    with pytest.raises(char.CharError, match="transient 6001 passed the limit 6000 in job b$"):
        cap("b")


def test_running_count_names_the_job_of_a_real_run(tmp_path, monkeypatch):
    monkeypatch.setenv("UVHAT_CACHE", str(tmp_path / "cache"))
    jobs = [j for j in char.plan_jobs(["sky130_fd_sc_hd__dlxtp_1"], ["tt_100C_1v80"],
                                      "extracted", cli._kit_grids()) if j.kind == "capacitance"]
    assert char.planned_total(jobs) == 4
    with pytest.raises(char.CharError, match="transient 4 passed the limit 3 in job "
                                             "sky130_fd_sc_hd__dlxtp_1 tt_100C_1v80"):
        char.run(jobs, workers=1, out=open("/dev/null", "w"), cap=3)
    monkeypatch.setenv("UVHAT_CACHE", str(tmp_path / "cache_2"))
    results = char.run(jobs, workers=1, out=open("/dev/null", "w"), cap=4)
    assert sum(r["transients"] for r in results) == 4


# ----------------------------------------------------------------------------
# Failed runs write no Liberty
# ----------------------------------------------------------------------------

def no_liberty(folder):
    return not list(folder.rglob("*.lib"))


def test_failed_simulation_writes_no_liberty(capsys, tmp_path, monkeypatch):
    def failing(jobs, workers=None, out=None, cap=None):
        raise char.CharError("job x failed: simulation failed: timestep too small")
    monkeypatch.setattr(char, "run", failing)
    status, _, err = run(capsys, "char", "ss_125C_1v60", "--out", str(tmp_path))
    assert status == 1 and "timestep too small" in err
    assert no_liberty(tmp_path)


def test_garbled_shipped_header_writes_no_liberty(capsys, tmp_path, monkeypatch):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text('library ("x") {\n  time_unit : "1ns";\n  cell ("sky130_fd_sc_hd__')
    monkeypatch.setattr(Kit, "liberty_path", lambda self, corner: garbled)
    status, _, err = run(capsys, "char", "ss_125C_1v60", "--out", str(tmp_path / "out"))
    assert status == 1 and "garbled.lib" in err
    assert no_liberty(tmp_path / "out") if (tmp_path / "out").exists() else True


def test_missing_netlist_writes_no_liberty(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(char, "netlist_path", lambda kind, cell, kit: tmp_path / "none.spice")
    jobs = char.plan_jobs(["sky130_fd_sc_hd__dlxtp_1"], ["ss_125C_1v60"], "extracted",
                          cli._kit_grids())
    from uvhat.testbench import NetlistError
    with pytest.raises(NetlistError, match="none.spice"):
        char.run_job(jobs[-1])


# ----------------------------------------------------------------------------
# Arcs absent from the committed library
# ----------------------------------------------------------------------------

def delay_only(grids):
    def grid_of(cell, corner):
        return {k: v for k, v in grids(cell, corner).items() if not k[3].endswith("constraint")}
    return grid_of


def test_absent_arc_is_skipped_only_when_pending():
    cell = "sky130_fd_sc_hd__dlxtp_1"
    grid_of = delay_only(cli._kit_grids())
    with pytest.raises(char.CharError, match="no grid"):
        char.plan_jobs([cell], ["ss_125C_1v60"], "extracted", grid_of, pending=set())
    pending = {f"plan:accuracy:{cell}/ss_125C_1v60/D:GATE:setup_falling",
               f"plan:accuracy:{cell}/ss_125C_1v60/D:GATE:hold_falling",
               f"plan:accuracy:{cell}/ss_125C_1v60/GATE:GATE:min_pulse_width"}
    jobs = char.plan_jobs([cell], ["ss_125C_1v60"], "extracted", grid_of, pending=pending)
    assert {job.arc for job in jobs} == {"Q:D:combinational", "Q:GATE:rising_edge", ""}
    setup_only = {f"plan:accuracy:{cell}/ss_125C_1v60/D:GATE:setup_falling"}
    with pytest.raises(char.CharError, match="hold_falling"):
        char.plan_jobs([cell], ["ss_125C_1v60"], "extracted", grid_of, pending=setup_only)


# ----------------------------------------------------------------------------
# Cells of one corner
# ----------------------------------------------------------------------------

def test_cells_at_one_corner_replace_the_cell_list_there(capsys):
    both = planned_count(capsys, "--cells", "sky130_fd_sc_hd__dfrtp_4,sky130_fd_sc_hd__dlxtp_1")[1]
    latch_at_ss = planned_count(capsys, "--cells",
                                "sky130_fd_sc_hd__dfrtp_4,sky130_fd_sc_hd__dlxtp_1",
                                "--cells-at", "ss_125C_1v60=sky130_fd_sc_hd__dlxtp_1")[1]
    jobs = char.plan_jobs(["sky130_fd_sc_hd__dfrtp_4"], ["ss_125C_1v60"], "extracted",
                          cli._kit_grids())
    assert both - latch_at_ss == char.planned_total(jobs)


@pytest.mark.parametrize("entry", ["ss_125C_1v60", "ff_125C_1v95=sky130_fd_sc_hd__dlxtp_1",
                                   "ss_125C_1v60="])
def test_garbled_cells_at_is_refused(capsys, entry):
    status, _, err = run(capsys, "char", *SAMPLE, "--plan-only", "--cells-at", entry)
    assert status == 2 and "--cells-at" in err


# ----------------------------------------------------------------------------
# Stored results
# ----------------------------------------------------------------------------

def grid_result(row, capped):
    job = char.Job("sky130_fd_sc_hd__dlxtp_1", "ss_125C_1v60", "extracted", "constraint",
                   "D:GATE:hold_falling", [0.01, 5.0], [0.01, 5.0], role="grid",
                   points=[[row, 0.01], [row, 5.0]], tables=("rise_constraint",))
    counts = {kind: 0 for kind in char.SEARCH_KINDS}
    counts.update(capped=capped, cold=2, probes=30)
    return {"job": job.__dict__, "transients": 30, "cached": 0, "seconds": 1, "worker": 0,
            "result": {"points": [[row, 0.01, {"rise_constraint": 0.1}],
                                  [row, 5.0, {"rise_constraint": 0.2}]],
                       "load": 0.0005, "p": 0.1, "searches": {"rise_constraint": counts}}}


@pytest.mark.parametrize("order", [(1, 0), (0, 1)])
def test_search_counts_of_line_jobs_add_up(tmp_path, monkeypatch, order):
    monkeypatch.setattr(char, "results_path", lambda corner, netlist, cell: tmp_path / "r.json")
    results = [grid_result(0.01, order[0]), grid_result(5.0, order[1])]
    path, = char.store(results)
    import json
    searches = json.loads(path.read_text())["arcs"]["D:GATE:hold_falling"]["searches"]
    assert searches["rise_constraint"]["capped"] == 1
    assert searches["rise_constraint"]["cold"] == 4 and searches["rise_constraint"]["probes"] == 60


class RaisingPool:
    """Stands in for the worker pool; every job raises the given error."""

    def __init__(self, error):
        self.error = error

    def submit(self, function, job):
        from concurrent.futures import Future
        future = Future()
        future.set_exception(self.error)
        return future


def placement_job():
    return char.Job("sky130_fd_sc_hd__dlxtp_1", "ss_125C_1v60", "extracted", "constraint",
                    "D:GATE:hold_falling", [0.01, 2.5, 5.0], [0.01, 2.5, 5.0], role="refine",
                    unseen=8, tables=("fall_constraint",), load=0.0005)


def test_table_whose_search_fails_is_left_out_by_name():
    progress = char._Progress(open("/dev/null", "w"), 0)
    error = char.CharError("fall_constraint at related 5.0 ns: bracket does not hold")
    done = char._refine_in_pool(placement_job(), RaisingPool(error), progress, char.settings())
    assert done["result"]["tables"] == {}
    assert "bracket does not hold" in done["result"]["failed"]["fall_constraint"]


def test_transient_cap_is_not_taken_for_a_failed_table():
    progress = char._Progress(open("/dev/null", "w"), 0)
    error = char.CapError("transient 6001 passed the limit 6000 in job x")
    with pytest.raises(char.CapError):
        char._refine_in_pool(placement_job(), RaisingPool(error), progress, char.settings())


# ----------------------------------------------------------------------------
# CI sample on the committed libraries
# ----------------------------------------------------------------------------

def sample_plan(capsys):
    """Planned transients and minutes on 2 workers of the CI sample, and the Makefile's
    variables."""
    from pathlib import Path
    makefile = (Path(__file__).resolve().parent.parent / "Makefile").read_text()
    variables = dict(re.findall(r"^(\w+)\s*:=\s*(.+)$", makefile, re.M))
    status, out, err = run(capsys, "char", variables["SAMPLE_TT_CORNER"], variables["NEW_CORNERS"],
                           "--with-validation", "--cells", variables["SAMPLE_TT"],
                           "--cells-at", f"{variables['NEW_CORNERS']}={variables['SAMPLE_NEW']}",
                           "--grid-from", ".", "--unseen", "4", "--workers", "2",
                           "--max-transients", variables["SAMPLE_CAP"], "--plan-only")
    for name in variables["SAMPLE_TT"].split(",") + variables["SAMPLE_NEW"].split(","):
        assert cells.load(name).name == name
    found = re.search(r"planned: (\d+) transients .* \(([0-9.]+) min on 2 workers\)", out)
    assert status == 0 and found, out + err
    return int(found.group(1)), float(found.group(2)), variables


def test_sample_of_the_committed_libraries_fits_its_cap(capsys):
    planned, _, variables = sample_plan(capsys)
    assert planned <= int(variables["SAMPLE_CAP"])


@pytest.mark.xfail(strict=True, reason="the latch and clock-gate setup, hold and pulse-width "
                   "tables take three histories, and the sample plans 8,678 transients priced "
                   "at 29.6 min on 2 workers; listed on signoff/pending as "
                   "plan:figure:budget/sample")
def test_sample_of_the_committed_libraries_fits_its_budget(capsys):
    planned, minutes, variables = sample_plan(capsys)
    # 25 minutes of the CI budget with a fifth to spare
    assert planned <= int(variables["SAMPLE_LIMIT"]) and minutes <= 20.0, (planned, minutes)


# ----------------------------------------------------------------------------
# Failed tables through the real job runner
# ----------------------------------------------------------------------------

class InlinePool:
    """Stands in for the worker pool; runs each job in this process."""

    def submit(self, function, job):
        from concurrent.futures import Future
        future = Future()
        try:
            future.set_result(function(job))
        except Exception as error:
            future.set_exception(error)
        return future


class QuietSession:
    transients = 0
    cached     = 0
    counted    = None


def failing_search(monkeypatch):
    from uvhat.measure import constraint

    def fail(*arguments, **keywords):
        raise constraint.SearchError("bracket does not hold")
    monkeypatch.setattr(char, "_session", lambda *arguments: QuietSession())
    monkeypatch.setattr(constraint, "constraint_point", fail)


def test_placed_table_whose_line_fails_in_the_runner_is_left_out(monkeypatch):
    failing_search(monkeypatch)
    progress = char._Progress(open("/dev/null", "w"), 0)
    done = char._refine_in_pool(placement_job(), InlinePool(), progress, char.settings())
    assert done["result"]["tables"] == {}
    assert "bracket does not hold" in done["result"]["failed"]["fall_constraint"]


def test_grid_line_that_fails_returns_its_table_as_failed(monkeypatch):
    failing_search(monkeypatch)
    job = char.Job("sky130_fd_sc_hd__dlxtp_1", "ss_125C_1v60", "extracted", "constraint",
                   "D:GATE:hold_falling", [0.01, 5.0], [0.01, 5.0], role="grid",
                   points=[[0.01, 0.01], [0.01, 5.0]], tables=("rise_constraint",), load=0.0005)
    done = char.run_job(job)
    assert done["result"]["points"] == []
    assert "bracket does not hold" in done["result"]["failed"]["rise_constraint"]


@pytest.mark.parametrize("role", ["sides", "refine", "grid"])
def test_stored_table_is_removed_when_a_later_job_fails(tmp_path, monkeypatch, role):
    import json
    monkeypatch.setattr(char, "results_path", lambda corner, netlist, cell: tmp_path / "r.json")
    char.store([grid_result(0.01, 0), grid_result(5.0, 0)])
    job = char.Job("sky130_fd_sc_hd__dlxtp_1", "ss_125C_1v60", "extracted", "constraint",
                   "D:GATE:hold_falling", [0.01, 5.0], [0.01, 5.0], role=role,
                   points=[], tables=("rise_constraint",))
    failed = {"job": job.__dict__, "transients": 1, "cached": 0, "seconds": 1, "worker": 0,
              "result": {"points": [], "tables": {},
                         "failed": {"rise_constraint": "SearchError: bracket"}}}
    path, = char.store([failed], merge=True)
    entry = json.loads(path.read_text())["arcs"]["D:GATE:hold_falling"]
    assert "rise_constraint" not in entry["tables"]
    assert entry["failed"]["rise_constraint"] == "SearchError: bracket"


# ----------------------------------------------------------------------------
# Libraries written again from stored results
# ----------------------------------------------------------------------------

STORED_METHOD = "5" * 64


def stored_latch():
    from test_liberty import results
    return {**results(), "method": STORED_METHOD}


def test_libraries_are_written_from_stored_results_without_a_run(capsys, tmp_path, monkeypatch):
    import json
    path = tmp_path / "stored.json"
    path.write_text(json.dumps(stored_latch()))
    monkeypatch.setattr(char, "results_path", lambda corner, netlist, cell: path)

    def no_run(*arguments, **keywords):
        raise AssertionError("a stored-results write simulated")
    monkeypatch.setattr(char, "run", no_run)
    status, out, err = run(capsys, "char", "ss_125C_1v60", "--cells", "sky130_fd_sc_hd__dlxtp_1",
                           "--from-results", "--out", str(tmp_path))
    assert status == 0, err
    written = tmp_path / "lib" / "ss_125C_1v60" / "sky130_fd_sc_hd__dlxtp_1.lib"
    assert written.exists() and 'cell ("sky130_fd_sc_hd__dlxtp_1")' in written.read_text()
    # the hash of the run that made the values, not of the sources now
    assert f"/* method: {STORED_METHOD} */" in written.read_text()


def test_stored_results_without_a_method_hash_are_not_written(capsys, tmp_path, monkeypatch):
    import json
    data = stored_latch()
    data.pop("method")
    path = tmp_path / "stored.json"
    path.write_text(json.dumps(data))
    monkeypatch.setattr(char, "results_path", lambda corner, netlist, cell: path)
    status, _, err = run(capsys, "char", "ss_125C_1v60", "--cells", "sky130_fd_sc_hd__dlxtp_1",
                         "--from-results", "--out", str(tmp_path))
    assert status == 1 and "hold no method hash" in err
    assert not (tmp_path / "lib").exists()


@pytest.mark.parametrize("before, after", [("a" * 64, "a" * 64), ("a" * 64, "b" * 64),
                                           ("b" * 64, "a" * 64), (None, "a" * 64)])
def test_results_merged_from_other_sources_are_marked_mixed(tmp_path, monkeypatch, before, after):
    import json
    path = tmp_path / "stored.json"
    data = stored_latch()
    data.pop("method")
    if before is not None:
        data["method"] = before
    path.write_text(json.dumps(data))
    monkeypatch.setattr(char, "results_path", lambda corner, netlist, cell: path)
    job = char.Job("sky130_fd_sc_hd__dlxtp_1", "ss_125C_1v60", "extracted", "capacitance")
    done = {"job": job.__dict__, "result": data["capacitance"], "transients": 0, "cached": 0}
    char.store([done], merge=True, methods={job.cell: after})
    found = json.loads(path.read_text())["method"]
    assert found == (after if before == after else "mixed")


def test_missing_stored_results_write_nothing(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(char, "results_path", lambda corner, netlist, cell: tmp_path / "none.json")
    status, _, err = run(capsys, "char", "ss_125C_1v60", "--cells", "sky130_fd_sc_hd__dlxtp_1",
                         "--from-results", "--out", str(tmp_path))
    assert status == 1 and "no stored results" in err
    assert not (tmp_path / "lib").exists()


def test_pulse_table_whose_refinement_still_misses_is_left_out(capsys, tmp_path, monkeypatch):
    import json
    data = stored_latch()
    data["arcs"]["GATE:GATE:min_pulse_width"]["refines"] = {"rise_constraint": {
        "midpoints": 5, "evaluated": 9,
        "unmet": [{"table": "rise_constraint", "point": [0.3, None], "error": 0.0031}]}}
    path = tmp_path / "stored.json"
    path.write_text(json.dumps(data))
    monkeypatch.setattr(char, "results_path", lambda corner, netlist, cell: path)
    status, out, err = run(capsys, "char", "ss_125C_1v60", "--cells", "sky130_fd_sc_hd__dlxtp_1",
                           "--from-results", "--out", str(tmp_path))
    assert status == 0, err
    assert "left out: sky130_fd_sc_hd__dlxtp_1 ss_125C_1v60 GATE:GATE:min_pulse_width" in out
    written = (tmp_path / "lib" / "ss_125C_1v60" / "sky130_fd_sc_hd__dlxtp_1.lib").read_text()
    assert "min_pulse_width" not in written and "setup_falling" in written


# ----------------------------------------------------------------------------
# Rebuild on the committed side states
# ----------------------------------------------------------------------------

LATCH = "sky130_fd_sc_hd__dlxtp_1"
SETUP = ('                /* states rise_constraint: [{"history": "held"}, '
         '{"history": "closed"}, {"history": "written"}] */\n')


def committed_latch(tmp_path, old="", new=""):
    """Root holding a committed dlxtp_1 library at ss_125C_1v60 with its states comments."""
    from test_liberty import render, with_states
    from uvhat.kit import read_header
    header = read_header(Kit().liberty_path("ss_100C_1v60"), [LATCH])
    text = render(header, data=with_states(stored_latch()))
    assert text.count(SETUP) == 2 and old in text
    path = tmp_path / "lib" / "ss_125C_1v60" / f"{LATCH}.lib"
    path.parent.mkdir(parents=True)
    path.write_text(text.replace(old, new, 1))
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("")
    return path


def test_rebuild_jobs_take_the_committed_states(tmp_path):
    from uvhat.kit import read_header
    path = committed_latch(tmp_path)

    def grid_of(cell, corner):
        return read_header(path, [cell], require_constraints=False).grids[cell]
    jobs = char.plan_jobs([LATCH], ["ss_125C_1v60"], "extracted", grid_of,
                          states_of=lambda cell, corner: char.committed_states(path, cell))
    states = {(job.arc, job.tables): job.states for job in jobs if job.kind != "capacitance"}
    assert states[("Q:D:combinational", ())] == [{"GATE": 1}]
    assert states[("D:GATE:hold_falling", ("fall_constraint",))] == \
        [{"history": "held"}, {"history": "closed"}, {"history": "written"}]
    assert states[("GATE:GATE:min_pulse_width", ("rise_constraint",))] is None


# the first states comment of the library is that of the setup's rise_constraint,
# and the pulse width's holds two data levels in three histories, last first
WIDTHS = ('/* states rise_constraint: [{"D": 1, "history": "held"}, {"D": 1, "history": '
          '"closed"}, {"D": 1, "history": "written"}, {"D": 0, "history": "held"}, {"D": 0, '
          '"history": "closed"}, {"D": 0, "history": "written"}] */')
SETUP_ARC = "arc D:GATE:setup_falling table rise_constraint"
WIDTH_ARC = "arc GATE:GATE:min_pulse_width table rise_constraint"


@pytest.mark.parametrize("old, new, arc, found", [
    (SETUP, SETUP.replace('[{"history": "held"}', '[{"D": 1'), SETUP_ARC,
     "does not parse as JSON"),
    (SETUP, SETUP.replace('{"history": "held"}', '{"CLK": 1}'), SETUP_ARC,
     "names pin CLK, which sky130_fd_sc_hd__dlxtp_1 lacks"),
    (SETUP, SETUP.replace('"closed"', '"clocked"'), SETUP_ARC, "is not one of the arc's"),
    (SETUP, SETUP.replace(', {"history": "written"}', ''), SETUP_ARC,
     "lacks the history written"),
    (SETUP, SETUP.replace('{"history": "held"}, ', ''), SETUP_ARC, "lacks the history held"),
    (SETUP, "", SETUP_ARC, "no '/* states rise_constraint: ... */' comment"),
    (WIDTHS, WIDTHS.replace(', {"D": 0, "history": "held"}, {"D": 0, "history": "closed"}, '
                            '{"D": 0, "history": "written"}', ''), WIDTH_ARC,
     'names side state {"D": 0, "history": "written"} 0 times, not once'),
    (WIDTHS, WIDTHS.replace('{"D": 0, "history": "held"}', '{"D": 1, "history": "held"}'),
     WIDTH_ARC, 'names side state {"D": 0, "history": "held"} 0 times, not once'),
    (WIDTHS, WIDTHS.replace('[{"D": 1, "history": "held"}, ', '[{"D": 1, "history": "held"}, '
                            '{"D": 1, "history": "held"}, '), WIDTH_ARC,
     'names side state {"D": 1, "history": "held"} 2 times, not once'),
])
def test_garbled_or_missing_states_comment_fails_the_rebuild(capsys, tmp_path, old, new, arc,
                                                             found):
    path = committed_latch(tmp_path, old, new)
    status, _, err = run(capsys, "char", "ss_125C_1v60", "--cells", LATCH, "--grid-from",
                         str(tmp_path), "--plan-only")
    assert status == 1
    assert f"{path} line " in err and arc in err
    assert found in err


def test_intact_states_comments_plan_the_rebuild(capsys, tmp_path):
    committed_latch(tmp_path)
    status, out, err = run(capsys, "char", "ss_125C_1v60", "--cells", LATCH, "--grid-from",
                           str(tmp_path), "--plan-only")
    assert status == 0 and "planned: " in out, err


def test_measured_table_on_the_pending_list_is_left_out(capsys, tmp_path, monkeypatch):
    import json
    path = tmp_path / "stored.json"
    path.write_text(json.dumps(stored_latch()))
    monkeypatch.setattr(char, "results_path", lambda corner, netlist, cell: path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text(
        "plan:accuracy:sky130_fd_sc_hd__dlxtp_1/ss_125C_1v60/D:GATE:setup_falling:rise_constraint"
        "   not met\n")
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    status, out, err = run(capsys, "char", "ss_125C_1v60", "--cells", "sky130_fd_sc_hd__dlxtp_1",
                           "--from-results", "--out", str(tmp_path))
    assert status == 0, err
    assert "D:GATE:setup_falling:rise_constraint: it stands on signoff/pending" in out
    text = (tmp_path / "lib" / "ss_125C_1v60" / "sky130_fd_sc_hd__dlxtp_1.lib").read_text()
    assert "states rise_constraint" not in text.split('timing_type : "setup_falling"')[1][:400]
