# ----------------------------------------------------------------------------
# char.py : characterisation jobs, worker pool and results
# ----------------------------------------------------------------------------

import dataclasses
import json
import math
import multiprocessing
import os
import sys
import threading
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cells as cells_module
from . import corner as corner_module
from . import tables
from .kit import Kit
from .measure import constraint as constraint_module
from .measure import pulse as pulse_module
from .measure import search as search_module
from .measure.bench import Bench, capacitance_point, delay_point, settle_time
from .measure.sides import slowest_states
from .measure.waveform import MeasureError
from .method import MIXED
from .ngspice import SpiceError
from .pending import covered

ROOT     = Path(__file__).resolve().parent.parent
SETTINGS = Path(__file__).resolve().parent / "settings.toml"


class CharError(RuntimeError):
    pass


class CapError(CharError):
    pass


def settings():
    return tomllib.loads(SETTINGS.read_text())


def default_workers():
    return len(os.sched_getaffinity(0))


def limits_from(config):
    search = config["search"]
    return search_module.Limits(**{field.name: search[field.name]
                                   for field in dataclasses.fields(search_module.Limits)})


# ----------------------------------------------------------------------------
# Accuracy bounds
# ----------------------------------------------------------------------------

DELAY_PCT = 5.0     # delay and transition, worst point
DELAY_PS  = 2.0
CONSTRAINT_PS = 3.0  # setup and hold, worst point


def misses(name, measured, interpolated):
    error = abs(measured - interpolated)
    if name.endswith("constraint"):
        return error > CONSTRAINT_PS * 1e-3
    return error > max(DELAY_PCT / 100.0 * abs(measured), DELAY_PS * 1e-3)


# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

@dataclass
class Job:
    cell:      str
    corner:    str
    netlist:   str
    kind:      str            # delay, constraint, pulse, capacitance
    arc:       str = ""
    index_1:   list = field(default_factory=list)
    index_2:   list = field(default_factory=list)
    role:      str = "grid"   # grid, unseen, refine
    points:    list = field(default_factory=list)
    unseen:    int = 0
    tables:    tuple = ()
    load:      float = 0.0
    hint:      dict = field(default_factory=dict)
    states:    list = None    # side states of a constraint table, chosen at its corners

    @property
    def name(self):
        what = f"{self.arc} {self.role}" if self.arc else "capacitance"
        if self.kind in ("constraint", "pulse") and self.tables:
            what += f" {self.tables[0]}"
        return f"{self.cell} {self.corner} {self.netlist} {what}"


def data_rises_of(job):
    return (job.tables or ("rise_constraint",))[0] == "rise_constraint"


def reference_axis(cell, arc, job):
    """Axis t0 is shared along, or None where the table's test has no reference."""
    expect = constraint_module.expectation(cell, arc, data_rises_of(job), arc.states[0])
    if expect.test == "stand":
        return None
    return constraint_module.shared_axis(cell.kind, arc.timing_type)


def lines_of(points, axis):
    """Points grouped by their value on the held axis, in order of first appearance."""
    lines = {}
    for point in points:
        lines.setdefault(point[axis - 1], []).append(tuple(point))
    return list(lines.values())


# ----------------------------------------------------------------------------
# Planned count and price
# ----------------------------------------------------------------------------

def plan_settings():
    return settings()["plan"]


def search_count(bracket, plan):
    """Planned transients of one search, references apart."""
    return {"narrow": plan["narrow_probes"], "predicted": plan["predicted_probes"],
            "cold": plan["cold_probes"]}[bracket]


@dataclass
class TablePlan:
    """Planned searches (point, bracket) and reference points of one constraint
    job in one side state, and the corners of its side-state choice."""
    searches:   list
    references: list
    corners:    list
    referenced: bool     # whether the table's test has a reference


def _placed_points(job, plan):
    """Points a placed table is planned at: its scans, a grid of placed_points
    an axis evenly spaced in the logarithm, its check centres and its unseen
    points at the grid's middle."""
    count = settings()["place"]["scan_points"]
    size = plan["placed_points"]
    low_1, high_1 = min(job.index_1), max(job.index_1)
    low_2, high_2 = min(job.index_2), max(job.index_2)
    scan_1 = tables.scan_points(low_1, high_1, count)
    scan_2 = tables.scan_points(low_2, high_2, count)
    scans = [(x1, x2) for x2 in (low_2, high_2) for x1 in scan_1] + \
        [(x1, x2) for x1 in (low_1, high_1) for x2 in scan_2]
    axis_1 = tables.scan_points(low_1, high_1, size)
    axis_2 = tables.scan_points(low_2, high_2, size)
    grid = [(x1, x2) for x1 in axis_1 for x2 in axis_2]
    centres = [((axis_1[i] + axis_1[i + 1]) / 2, (axis_2[j] + axis_2[j + 1]) / 2)
               for i, j in tables.check_cells(size, size)]
    middle = (axis_1[size // 2], axis_2[size // 2])
    return [list(dict.fromkeys(scans)), grid, centres], [middle] * job.unseen


def constraint_plan(job, cell, plan=None):
    """Planned searches and references of a constraint job: the first point of
    a table cold, every later one predicted (narrow from a committed value),
    each batch's lines referenced as the search shares them, and each unseen
    point with its own reference."""
    plan = plan or plan_settings()
    arc = cell.arc(job.arc)
    axis = reference_axis(cell, arc, job)
    limits = limits_from(settings())
    if job.role == "refine":
        batches, unseen = _placed_points(job, plan)
    else:
        batches, unseen = [[tuple(p) for p in job.points]], []
        if job.unseen:
            middle = (job.index_1[len(job.index_1) // 2], job.index_2[len(job.index_2) // 2])
            unseen = [middle] * job.unseen
    searches, references = [], []
    for batch in batches:
        for k, point in enumerate(batch):
            if job.hint and job.role != "refine":
                bracket = "narrow"
            elif not searches:
                bracket = "cold"
            else:
                bracket = "predicted"
            searches.append((point, bracket))
        if axis is not None:
            for line in lines_of(batch, axis):
                others = [p[2 - axis] for p in line]
                references += [line[i] for i in
                               search_module.reference_plan(others, limits.t0_near_ns)]
    searches += [(point, "predicted") for point in unseen]
    if axis is not None:
        references += unseen
    corners = []
    if job.states is None and len(arc.states) > 1:
        corners = [(x1, x2) for x1 in (min(job.index_1), max(job.index_1))
                   for x2 in (min(job.index_2), max(job.index_2))]
    return TablePlan(searches, references, corners, axis is not None)


def state_count(job, cell):
    """States a job sweeps: its chosen ones, or every legal one as the bound."""
    if job.states is not None:
        return len(job.states)
    return len(cell.arc(job.arc).states)


def planned(job, cell, limits, plan=None):
    """Transient count of a job before placement's growth and retries.

    A table with several side states is planned in every legal state, the bound
    of what its choice at the corners can keep."""
    plan = plan or plan_settings()
    if job.kind == "capacitance":
        return sum(len(cell.states.get(pin, [{}])) for pin in cell.inputs)
    if job.kind == "pulse":
        return pulse_count(job, cell, plan)
    states = state_count(job, cell)
    choice = 4 * states if states > 1 and job.states is None else 0
    if job.kind == "delay":
        if job.role != "refine":
            return choice + len(job.points) * states
        n1, n2 = len(job.index_1), len(job.index_2)
        mids = (n1 - 1) * n2 + (n2 - 1) * n1
        return choice + (n1 * n2 + mids + job.unseen) * states
    table = constraint_plan(job, cell, plan)
    each = sum(search_count(bracket, plan) for _, bracket in table.searches) + \
        2 * len(table.references)
    chosen = len(table.corners) * states * (plan["cold_probes"] + 2 * table.referenced)
    if latched(cell, cell.arc(job.arc)):
        # every further history: its references and one check at each point
        return chosen + each + (states - 1) * checked(table)
    return chosen + states * each


def checked(table):
    """Transients of a further swept state that passes at each point's value."""
    return len(table.searches) + 2 * len(table.references)


def pulse_count(job, cell, plan):
    """Transients of a pulse-width job: every side state at every point, each
    point a reference pair and a search, narrow where a committed value is
    given; a refined table at its largest size."""
    states = state_count(job, cell)
    # a committed value costs the narrowest pulse and a narrow bracket
    searched = plan["narrow_probes"] + 1 if job.hint else plan["pulse_probes"]
    each = searched + 2
    if job.role == "refine":
        size = settings()["refine"]["max_points"]
        return states * each * (2 * size - 1 + job.unseen)
    return states * each * len(job.points)


def table_key(job):
    return (job.cell, job.corner, job.netlist, job.arc, tuple(job.tables))


class _PriceBench:
    """Stands in for a Bench to read each transient's window without simulating."""

    def __init__(self, cell, vdd):
        self.cell     = cell
        self.vdd      = vdd
        self.max_step   = settings()["spice"]["max_step_ps"] * 1e-12
        self.thresholds = {}
        self.windows    = []

    def settle(self, load):
        return settle_time(self.cell, load)

    def retry(self, attempt):
        return attempt(1.0)

    def transient(self, waves, loads, stop, nodes, measure, label):
        self.windows.append(stop)
        return {}


def windows(job, cell, limits, plan=None):
    """Planned transient windows of a job, ns, each from its own timeline."""
    plan = plan or plan_settings()
    corner = corner_module.parse(job.corner)
    bench = _PriceBench(cell, corner.vdd)
    if job.kind == "capacitance":
        slew = settings()["capacitance"]["slew_ns"]
        for pin in cell.inputs:
            capacitance_point(bench, pin, cell.states.get(pin, [{}]), slew)
        return bench.windows
    if job.kind == "delay":
        arc = cell.arc(job.arc)
        points = job.points or [(x1, x2) for x1 in job.index_1 for x2 in job.index_2]
        count = planned(job, cell, limits, plan)
        arc = cells_module.Arc(arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense,
                               arc.states[0])
        for slew, load in points:
            delay_point(bench, arc, slew, load)
        return (bench.windows * math.ceil(count / max(len(points), 1)))[:count]
    arc = cell.arc(job.arc)
    data_rises = data_rises_of(job)
    if job.kind == "pulse":
        slews = [p[0] for p in job.points] or list(job.index_1)
        count = planned(job, cell, limits, plan)
        found = []
        for state in job.states or arc.states:
            for slew in slews:
                point = pulse_module.PulseBench(bench, arc, slew, data_rises, job.load, 0.0,
                                                limits, state)
                found.append(point.timeline(point.r + pulse_module.REFERENCE_NS).stop)
        return (found * math.ceil(count / len(found)))[:count]
    hint = tables.Table(np.array(job.index_1), np.array(job.index_2),
                        np.array(job.hint[job.tables[0]])) if job.hint else None
    table = constraint_plan(job, cell, plan)
    first = (job.states or arc.states)[0]

    def bench_at(x1, x2, state=first):
        return constraint_module.ConstraintBench(bench, arc, x1, x2, data_rises, job.load,
                                                 0.0, limits, state)

    def searched(point, bracket, state=first):
        at = bench_at(*point, state)
        count = search_count(bracket, plan)
        found = []
        if bracket == "cold":
            found += [at.timeline(at.d).stop, at.timeline(-at.d).stop]
            count -= 2
        centre = hint.at(*point) if hint is not None else 0.0
        return found + [at.timeline(centre).stop] * count

    def referenced(point, state=first):
        at = bench_at(*point, state)
        return [at.timeline(at.d).stop, at.timeline(at.d + limits.confirm_ns).stop]

    each = []
    for point, bracket in table.searches:
        each += searched(point, bracket)
    for point in table.references:
        each += referenced(point)
    found = each * state_count(job, cell)
    if latched(cell, arc):
        found = list(each)
        for state in (job.states or arc.states)[1:]:
            for point, _ in table.searches:
                found.append(bench_at(*point, state).timeline(0.0).stop)
            for point in table.references:
                found += referenced(point, state)
    for state in arc.states if table.corners else []:
        for point in table.corners:
            found += searched(point, "cold", state)
            found += referenced(point, state) if table.referenced else []
    return found


def price(jobs, plan=None):
    """Planned seconds of simulation, each transient priced from its window."""
    plan = plan or plan_settings()
    config = settings()
    limits = limits_from(config)
    rates = config["price"]["ms_per_ns"]
    loaded = {}
    total = 0.0
    for job in jobs:
        cell = loaded.setdefault(job.cell, cells_module.load(job.cell))
        if job.cell not in rates:
            raise CharError(f"no price for {job.cell} in settings.toml [price]")
        found = windows(job, cell, limits, plan)
        total += len(found) * config["price"]["seconds_per_run"] + \
            rates[job.cell] * 1e-3 * sum(found)
    return total


# ----------------------------------------------------------------------------
# Worker
# ----------------------------------------------------------------------------

_WORKER = {}


class TransientCap:
    """Running transient count shared by the workers; passing the cap stops the job."""

    def __init__(self, counter, cap):
        self.counter = counter
        self.cap     = cap

    def __call__(self, job_name):
        with self.counter.get_lock():
            self.counter.value += 1
            count = self.counter.value
        if self.cap is not None and count > self.cap:
            raise CapError(f"transient {count} passed the limit {self.cap} in job {job_name}")


def _init_worker(numbers, run_root, counter=None, cap=None):
    with numbers.get_lock():
        index = numbers.value
        numbers.value += 1
    folder = Path(run_root) / f"w{index}"
    folder.mkdir(parents=True, exist_ok=True)
    os.environ["OMP_NUM_THREADS"] = "1"
    os.chdir(folder)
    _WORKER["index"] = index
    _WORKER["cap"] = TransientCap(counter, cap) if counter is not None else None


def cache_folder():
    return Path(os.environ.get("UVHAT_CACHE") or ROOT / "build" / "cache")


def _session(job, config, kit, cell):
    from .ngspice import Session
    from .testbench import circuit

    corner = corner_module.parse(job.corner)
    key = (job.cell, corner.process, job.netlist)
    sessions = _WORKER.setdefault("sessions", {})
    if key not in sessions:
        netlist = netlist_path(job.netlist, job.cell, kit)
        lines = circuit(cell, kit.models_path, corner.process, netlist, corner.vdd,
                        config["spice"]["options"], title=" ".join(key))
        sessions[key] = Session(lines, kit.models_path, cache_folder())
    session = sessions[key]
    cap = _WORKER.get("cap")
    session.counted = (lambda: cap(job.name)) if cap else None
    return session


def netlist_path(kind, cell, kit):
    if kind == "extracted":
        return ROOT / "build" / "extracted" / f"{cell}.spice"
    if kind == "plain":
        return kit.spice_path
    raise CharError(f"unknown netlist kind {kind}")


def run_job(job):
    """Simulate one job in this worker; returns the measured fragment."""
    started = time.time()
    config = settings()
    kit = Kit()
    cell = cells_module.load(job.cell)
    session = _session(job, config, kit, cell)
    corner = corner_module.parse(job.corner)
    header = _header(job, kit)
    bench = Bench(session, cell, corner.vdd, corner.temp, header["thresholds"],
                  config["spice"]["max_step_ps"])
    before_runs, before_cached = session.transients, session.cached

    if job.kind == "capacitance":
        slew = config["capacitance"]["slew_ns"]
        result = {pin: capacitance_point(bench, pin, cell.states.get(pin, [{}]), slew)
                  for pin in cell.inputs}
    elif job.kind == "constraint":
        result = _constraint_job(job, bench, cell, config, header)
    else:
        if job.kind == "delay":
            evaluate, extra = _delay_evaluator(job, bench, cell)
        else:
            evaluate, extra = _pulse_evaluator(job, bench, cell, config, header)
        if job.role == "refine":
            result = _refine_job(job, evaluate, config)
        elif job.role == "sides":
            result = {"points": []}
        elif job.kind == "pulse":
            # a table whose point fails is left out by name; the run goes on
            try:
                values = evaluate([tuple(p) for p in job.points])
                result = {"points": [[x1, x2, v] for (x1, x2), v in zip(job.points, values)]}
            except CapError:
                raise
            except (CharError, MeasureError, SpiceError) as error:
                result = {"points": [], "failed": {name: f"{type(error).__name__}: {error}"
                                                   for name in job.tables}}
        else:
            values = evaluate([tuple(p) for p in job.points])
            result = {"points": [[x1, x2, v] for (x1, x2), v in zip(job.points, values)]}
        result.update(extra)

    return {"job": job.__dict__, "result": result,
            "transients": session.transients - before_runs,
            "cached": session.cached - before_cached,
            "seconds": time.time() - started, "worker": _WORKER.get("index", 0)}


def _constraint_job(job, bench, cell, config, header):
    """One constraint table, placed or on its grid, or its unseen points; a
    table that cannot be built is left out by name and the run goes on."""
    extra = {}
    try:
        evaluate, evaluate_unseen, frames, extra = _constraint_evaluator(job, bench, cell,
                                                                         config, header)
        if job.role == "refine":
            result = _place_job(job, evaluate, config, evaluate_unseen, frames)
        else:
            values = evaluate([tuple(p) for p in job.points])
            result = {"points": [[x1, x2, v] for (x1, x2), v in zip(job.points, values)]}
            if job.unseen:
                result["unseen"] = _unseen_of_grid(job, values, evaluate_unseen, config)
    except CapError:
        raise
    except (CharError, MeasureError, SpiceError, tables.TableError) as error:
        result = {"points": [], "tables": {},
                  "failed": {name: f"{type(error).__name__}: {error}" for name in job.tables}}
    result.update({k: v for k, v in extra.items() if k not in result})
    return result


def _unseen_of_grid(job, values, evaluate_unseen, config):
    """Unseen points of a whole grid job, searched after its grid in the same
    job so that each is predicted from the solved cell about it."""
    found = {(x1, x2): value for (x1, x2), value in zip(map(tuple, job.points), values)}
    name = job.tables[0]
    try:
        grid = tables.Table(np.array(job.index_1), np.array(job.index_2),
                            [[found[(x1, x2)][name] for x2 in job.index_2]
                             for x1 in job.index_1])
    except KeyError as missing:
        raise CharError(f"{job.name}: grid point {missing} was not simulated") from None
    avoid_1 = [(a + b) / 2 for a, b in zip(job.index_1, job.index_1[1:])]
    avoid_2 = [(a + b) / 2 for a, b in zip(job.index_2, job.index_2[1:])]
    drawn = tables.draw_unseen(job.index_1, job.index_2, job.unseen, config["unseen"]["seed"],
                               avoid_1, avoid_2)
    measured = evaluate_unseen(drawn)
    return compare_unseen([[x1, x2, v] for (x1, x2), v in zip(drawn, measured)], {name: grid})


def _header(job, kit):
    from .kit import read_header
    shipped = corner_module.shipped()
    source = corner_module.nearest_shipped(corner_module.parse(job.corner), shipped)
    header = read_header(kit.liberty_path(source.name), [job.cell])
    return {"thresholds": header.thresholds, "p": header.violation_delay_degrade_pct / 100.0}


def table_record(table):
    return {"index_1": [float(x) for x in table.index_1],
            "index_2": None if table.index_2 is None else [float(x) for x in table.index_2],
            "values": np.asarray(table.values).tolist()}


def compare_unseen(points, grid):
    """Records of unseen points against the interpolated tables."""
    records = []
    for x1, x2, values in points:
        for name, value in values.items():
            interpolated = grid[name].at(x1, x2)
            records.append({"point": [x1, x2], "table": name, "measured": value,
                            "interpolated": interpolated, "error": value - interpolated,
                            "missed": bool(misses(name, value, interpolated))})
    return records


def _check_record(check):
    return {"table": check.name, "kind": check.kind, "round": check.round,
            "point": list(check.point),
            "measured": check.measured, "interpolated": check.interpolated,
            "error": check.error, "missed": check.missed}


def _refine_job(job, evaluate, config, evaluate_unseen=None):
    if job.kind == "constraint":
        return _place_job(job, evaluate, config, evaluate_unseen)
    refined = tables.refine(job.index_1, job.index_2, evaluate, misses,
                            config["refine"]["max_points"])
    first = next(iter(refined.tables.values()))
    drawn = tables.draw_unseen(first.index_1, first.index_2, job.unseen,
                               config["unseen"]["seed"], refined.avoid_1, refined.avoid_2) \
        if job.unseen else []
    values = evaluate(drawn) if drawn else []
    unseen = compare_unseen([[x1, x2, v] for (x1, x2), v in zip(drawn, values)],
                            refined.tables)
    return {"tables": {name: table_record(t) for name, t in refined.tables.items()},
            "refine": {"midpoints": len(refined.midpoints), "evaluated": refined.evaluated,
                       "unmet": [{"table": m.name, "point": list(m.point), "error": m.error}
                                 for m in refined.unmet]},
            "unseen": unseen}


def _place_job(job, evaluate, config, evaluate_unseen=None, frames=None):
    """One constraint table placed by curvature and judged on its unseen points."""
    place = config["place"]
    share = math.sqrt(8.0 * place["axis_error_ps"] * 1e-3)
    placed = tables.place(job.index_1, job.index_2, evaluate, misses,
                          scan_count=place["scan_points"], axis_share=share,
                          grow_by=place["grow_points"], max_points=place["max_points"],
                          unseen=job.unseen, seed=config["unseen"]["seed"],
                          evaluate_unseen=evaluate_unseen, frames=frames)
    unseen = compare_unseen([[*c.point, {c.name: c.measured}] for c in placed.unseen],
                            {placed.name: placed.table})
    return {"tables": {placed.name: table_record(placed.table)},
            "placement": {placed.name: {
                "initial": list(placed.initial), "grown": placed.grown,
                "scans": placed.scans, "evaluated": placed.evaluated,
                "worst_final": max(abs(c.error) for c in placed.final),
                "checks": [_check_record(c) for c in placed.checks],
                "unmet": [_check_record(c) for c in placed.unmet]}},
            "unseen": unseen}


# ----------------------------------------------------------------------------
# Delay evaluator
# ----------------------------------------------------------------------------

def _delay_evaluator(job, bench, cell):
    arc = cell.arc(job.arc)
    states = arc_states(arc)

    def measure(state, slew, load):
        arc_state = cells_module.Arc(arc.pin, arc.related_pin, arc.timing_type,
                                     arc.timing_sense, state)
        return delay_point(bench, arc_state, slew, load)

    # slowest side state at the four grid corners, each table compared alone
    if job.states is not None:
        swept = job.states
    elif len(states) > 1:
        corners = [(job.index_1[i], job.index_2[j]) for i in (0, -1) for j in (0, -1)]
        values = {}
        for k, candidate in enumerate(states):
            found = [measure(candidate, *c) for c in corners]
            values[k] = [f[name] for f in found for name in arc.tables]
        kept, others = slowest_states(values, DELAY_PS * 1e-3)
        swept = [states[kept]] + [states[k] for k in others]
    else:
        swept = states

    def evaluate(points):
        found = []
        for slew, load in points:
            values = measure(swept[0], slew, load)
            for other in swept[1:]:
                more = measure(other, slew, load)
                values = {name: max(values[name], more[name]) for name in values}
            found.append(values)
        return found

    return evaluate, {"state": swept[0], "states": {DELAY_KEY: swept}}


def latched(cell, arc):
    """A latch's or clock gate's setup or hold arc, each of whose histories is swept
    and chosen at the corners; a pulse-width arc sweeps every state at every point."""
    return cell.kind in ("latch", "clock_gate") and not arc.is_pulse and \
        arc.timing_type.startswith(cells_module.LATCHED_TYPES)


def arc_states(arc):
    return arc.states


# ----------------------------------------------------------------------------
# Constraint evaluator
# ----------------------------------------------------------------------------

SEARCH_KINDS = ("narrowest",) + search_module.COUNTS + ("transients", "cached")
DELAY_KEY    = "delay"    # states record of a delay arc
SIDE_PS      = 0.1        # a side state slower than this at one corner is swept too


def _count_search(searches, log):
    """Adds one pulse search's record to a table's counts."""
    searches[log["bracket"]] = searches.get(log["bracket"], 0) + 1
    searches["capped"] += int(log["capped"])
    searches["probes"] += log["probes"]
    searches["references"] += log["references"]


def _one_table(job):
    """Table name, whether it is the rising one, and empty search counts of a job."""
    if len(job.tables) != 1:
        raise CharError(f"{job.name}: a {job.kind} job holds one table, not {job.tables}")
    name = job.tables[0]
    return name, name == "rise_constraint", {kind: 0 for kind in SEARCH_KINDS}


def _constraint_evaluator(job, bench, cell, config, header):
    """One constraint table in this worker: every point, its side-state choice,
    its references and its unseen points, each searched from its neighbours."""
    arc = cell.arc(job.arc)
    limits = limits_from(config)
    name, rises, searches = _one_table(job)
    committed = tables.Table(np.array(job.index_1), np.array(job.index_2),
                             np.array(job.hint[name])) if name in job.hint else None
    session = bench.session

    def solve(state, related, constrained, t0, prediction, narrow, slope):
        try:
            return constraint_module.constraint_point(
                bench, arc, related, constrained, rises, job.load, header["p"], limits, state,
                t0, prediction, narrow, slope)
        except constraint_module.SearchError as error:
            raise CharError(f"{name} at related {related} ns, constrained "
                            f"{constrained} ns with {state}: {error}") from None

    confirmations = []

    def reference(state, related, constrained):
        point = constraint_module.ConstraintBench(bench, arc, related, constrained, rises,
                                                  job.load, header["p"], limits, state)
        try:
            t0 = point.reference()
        except constraint_module.SearchError as error:
            raise CharError(f"{name} reference at related {related} ns, constrained "
                            f"{constrained} ns with {state}: {error}") from None
        confirmations.append(point.confirmation * 1e3)
        return t0

    def check(state, related, constrained, t0, offset):
        point = constraint_module.ConstraintBench(bench, arc, related, constrained, rises,
                                                  job.load, header["p"], limits, state)
        return point.probe(offset, constraint_module.scaled(t0, 1.0 + header["p"])).passed

    states = job.states if job.states is not None else arc.states
    axis = reference_axis(cell, arc, job)
    table = search_module.TableSearch(
        list(states), solve, reference, axis, limits,
        committed=None if committed is None else (lambda point: committed.at(*point)),
        check=check)
    started, cached = session.transients, session.cached

    # side states, chosen once from cold searches at the grid's corners
    if job.states is None and len(states) > 1:
        corners = [(x1, x2) for x1 in (min(job.index_1), max(job.index_1))
                   for x2 in (min(job.index_2), max(job.index_2))]
        table.choose(corners, SIDE_PS * 1e-3, every=latched(cell, arc))

    def counted():
        for kind, count in table.counts.items():
            searches[kind] = count
        searches["transients"] = session.transients - started
        searches["cached"] = session.cached - cached

    # points of a job on its grid are predicted on that grid; a placed table
    # gives its scans and grids batch by batch. A scan point takes its own t0,
    # so that a point's t0 comes from the lines of the final grid or is its own
    table.frames = [(list(job.index_1), list(job.index_2))]
    scanning = [False]

    def frames(pairs, scans):
        table.frames = [(list(a), list(b)) for a, b in pairs]
        table.cells = not scans
        scanning[0] = scans

    def evaluate(points):
        found = table.evaluate(points, own=scanning[0])
        counted()
        return [{name: value} for value in found]

    def evaluate_unseen(points):
        found = table.evaluate(points, own=True, narrow=False)
        counted()
        return [{name: value} for value in found]

    extra = {"load": job.load, "p": header["p"], "searches": {name: searches},
             "states": {name: table.states}, "confirmations": {name: confirmations}}
    return evaluate, evaluate_unseen, frames, extra


# ----------------------------------------------------------------------------
# Pulse-width evaluator
# ----------------------------------------------------------------------------

def _pulse_evaluator(job, bench, cell, config, header):
    """Pulse width at each slew: the widest over every side state of the arc."""
    arc = cell.arc(job.arc)
    limits = limits_from(config)
    name, high, searches = _one_table(job)
    hint = tables.Table(np.array(job.index_1), None, np.ravel(job.hint[name])) \
        if name in job.hint else None
    states = job.states if job.states is not None else arc.states

    def point(state, slew):
        narrow = hint.at(slew) if hint is not None else None
        try:
            value, log = pulse_module.pulse_point(bench, arc, slew, high, job.load, header["p"],
                                                  limits, state, narrow=narrow)
        except constraint_module.SearchError as error:
            raise CharError(f"{name} at {slew} ns with {state}: {error}") from None
        _count_search(searches, log)
        return value

    def evaluate(points):
        return [{name: max(point(state, slew) for state in states)} for slew, _ in points]

    return evaluate, {"load": job.load, "p": header["p"], "searches": {name: searches},
                      "states": {name: states}}


# ----------------------------------------------------------------------------
# Planning
# ----------------------------------------------------------------------------

def committed_values(path, cell):
    """Table values of one committed library, keyed (pin, related, type, table)."""
    from liberty.parser import parse_liberty
    library = parse_liberty(Path(path).read_text())
    found = {}
    for group in library.get_groups("cell"):
        if str(group.args[0]).strip('"') != cell:
            continue
        for pin in group.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                key = (str(pin.args[0]).strip('"'), str(timing["related_pin"]).strip('"'),
                       str(timing["timing_type"]).strip('"'))
                for table in timing.groups:
                    if table.group_name.endswith("constraint"):
                        found[(*key, table.group_name)] = table.get_array("values").tolist()
    return found


def _side_states(above, key, cell, arc):
    """Side states of the one comment above a table, checked against the cell;
    the reason otherwise."""
    from .liberty import STATES_LINE
    if not above:
        return None, (f"no '/* states {key}: ... */' comment before the table; a rebuild "
                      "takes the committed side states and does not choose them again")
    if len(above) > 1:
        return None, f"{len(above)} states comments before the table, not one"
    number, text = above[0]
    written = STATES_LINE.fullmatch(text)
    if written is None or "*/" in written[2]:
        return None, (f"the states comment of line {number} does not read "
                      f"'/* states {key}: JSON */'")
    if written[1] != key:
        return None, f"the states comment of line {number} names {written[1]}, not {key}"
    try:
        states = json.loads(written[2])
    except ValueError as error:
        return None, f"the states comment does not parse as JSON ({error})"
    if not isinstance(states, list) or not states or \
            not all(isinstance(state, dict) for state in states):
        return None, "the states comment is not a list of side-state dicts"

    # pins and levels, then the arc's legal states
    known = set(cell.pins) | set(cell.state_names)
    for state in states:
        for pin, level in state.items():
            if pin == cells_module.HISTORY:
                if not isinstance(level, str):
                    return None, f"the states comment sets {pin} to {level!r}, not a string"
            elif pin not in known:
                return None, f"the states comment names pin {pin}, which {cell.name} lacks"
            elif level != cells_module.DATA and (type(level) is not int or level not in (0, 1)):
                return None, (f"the states comment sets {pin} to {level!r}, not 0, 1 or "
                              f"{cells_module.DATA!r}")
        if arc is not None and state not in arc.states:
            return None, (f"side state {json.dumps(state, sort_keys=True)} is not one of the "
                          f"arc's in {cell.source.name}")

    # a latch's or clock gate's table is the worst of every legal state and history
    if arc is not None and any(cells_module.HISTORY in state for state in arc.states) and \
            cell.kind in ("latch", "clock_gate"):
        named = {state.get(cells_module.HISTORY) for state in states}
        for history in cells_module.LATCH_HISTORIES:
            if history not in named:
                return None, f"the states comment lacks the history {history}"
        for state in arc.states:
            if states.count(state) != 1:
                return None, (f"the states comment names side state "
                              f"{json.dumps(state, sort_keys=True)} {states.count(state)} "
                              "times, not once")
    return states, None


def committed_states(path, cell):
    """Side states of one committed library, keyed as committed_values for a
    constraint table and (pin, related, type, 'delay') for a delay arc.

    Every constraint table and delay arc that the library holds must carry its
    states comment, so that a rebuild never chooses again; a pulse-width
    table's comment is checked but not returned, because pulse jobs sweep
    every state."""
    from .liberty import (PIN_OPEN, STATES_MARK, TABLE_OPEN, TIMING_CLOSE, TIMING_LINE,
                          TIMING_OPEN)
    described = cells_module.load(cell)
    arcs = {arc.key: arc for arc in described.arcs}
    lines = Path(path).read_text().splitlines()
    opening = f'    cell ("{cell}") {{'
    if opening not in lines:
        raise CharError(f"{path} holds no cell {cell}")
    first = lines.index(opening) + 1

    found, pin, timing, comments, count = {}, None, None, [], 0
    for number, line in enumerate(lines[first:], first + 1):
        if line == "    }":
            break
        pin_open, attribute = PIN_OPEN.fullmatch(line), TIMING_LINE.fullmatch(line)
        table, text = TABLE_OPEN.fullmatch(line), line.strip()
        if timing is not None:
            arc = f"{pin}:{timing.get('related_pin')}:{timing.get('timing_type')}"
        if pin_open:
            pin = pin_open[1]
        elif line == TIMING_OPEN:
            timing, comments, count = {}, [], 0
        elif timing is None:
            if text.startswith(STATES_MARK):
                raise CharError(f"{path} line {number}: {cell}: a states comment stands "
                                "outside a timing group")
        elif attribute:
            timing[attribute[1]] = attribute[2]
        elif text.startswith(STATES_MARK):
            comments.append((number, text))

        # table, with the comment above it
        elif table and table[1] in cells_module.TABLE_NAMES:
            where = f"{path} line {number}: {cell} arc {arc} table {table[1]}"
            if set(timing) != {"related_pin", "timing_type"}:
                raise CharError(f"{where}: the timing group names no related_pin and "
                                "timing_type before its tables")
            kind = timing["timing_type"]
            key = DELAY_KEY if kind in cells_module.DELAY_TYPES else table[1]
            above, comments, count = comments, [], count + 1
            if key == DELAY_KEY and count > 1:
                if above:
                    raise CharError(f"{where}: a delay arc's states comment stands before "
                                    "its first table alone")
                continue
            if kind == cells_module.PULSE_TYPE and not above:
                continue
            states, why = _side_states(above, key, described, arcs.get(arc))
            if why:
                raise CharError(f"{where}: {why}")
            if kind != cells_module.PULSE_TYPE:
                found[(pin, timing["related_pin"], kind, key)] = states
        elif line == TIMING_CLOSE:
            if comments:
                raise CharError(f"{path} line {comments[0][0]}: {cell} arc {arc}: the "
                                "states comment stands before no table")
            timing = None
    return found


def output_load_index(grids, cell):
    for (pin, related, timing_type, table), (index_1, index_2) in grids.items():
        if table == "cell_rise" and index_2:
            return index_2
    raise CharError(f"{cell.name} has no delay table to take the load axis from")


def plan_jobs(cell_names, corner_names, netlist, grid_of, refine=False, unseen=0, only=(),
              hint_of=None, pending=None, kit_grid_at=(), states_of=None):
    """Jobs of a run; grid_of(cell, corner) gives the (pin, related, type, table) grids.

    hint_of(cell, corner) gives committed constraint values by the same keys; a
    search then starts from the committed value. states_of(cell, corner) gives
    committed side states by the keys of committed_states; a delay or constraint
    job then takes them and does not choose again. With pending given, an arc
    absent from the committed grids is skipped only when it stands on the
    pending list as plan:accuracy:CELL/CORNER/ARC.

    A refined delay arc is one job and a constraint table, placed or on its
    grid, one job that also searches its unseen points. Otherwise a delay or
    pulse arc is one job and its unseen points one more. At the corners of
    kit_grid_at a constraint
    table is not placed but kept on its grid, because its bound applies at new
    corners only (its figures there are reported)."""
    seed = settings()["unseen"]["seed"]
    jobs = []
    for name in cell_names:
        cell = cells_module.load(name)
        for corner in corner_names:
            grids = grid_of(name, corner)
            hints = hint_of(name, corner) if hint_of else {}
            committed = states_of(name, corner) if states_of else None
            load = output_load_index(grids, cell)[0]
            for arc in cell.arcs:
                kind = "delay" if arc.is_delay else "pulse" if arc.is_pulse else "constraint"
                selected = tuple(t for t in arc.tables if f"{name}:{arc.key}:{t}" in only) \
                    if only else arc.tables
                # a table absent from the committed grids must stand on the pending list
                if pending is not None:
                    selected = tuple(
                        t for t in selected
                        if (arc.pin, arc.related_pin, arc.timing_type, t) in grids or
                        not covered(pending, name, corner, arc.key, t))
                groups = [(t,) for t in selected] if kind != "delay" else \
                    ([selected] if selected else [])
                for group in groups:
                    grid = grids.get((arc.pin, arc.related_pin, arc.timing_type, group[0]))
                    if grid is None:
                        raise CharError(f"no grid for {name} {arc.key} {group[0]} at {corner}")
                    index_1 = list(grid[0])
                    index_2 = None if kind == "pulse" else list(grid[1])
                    if (grid[1] is None) != (kind == "pulse"):
                        raise CharError(f"{name} {arc.key} {group[0]} at {corner}: a pulse "
                                        "table has one axis and every other table two")
                    hint = {t: hints[(arc.pin, arc.related_pin, arc.timing_type, t)]
                            for t in group
                            if kind != "delay" and (arc.pin, arc.related_pin,
                                                    arc.timing_type, t) in hints}
                    states = None
                    if committed is not None and kind != "pulse":
                        key = (arc.pin, arc.related_pin, arc.timing_type,
                               DELAY_KEY if kind == "delay" else group[0])
                        if key not in committed:
                            raise CharError(f"no committed side states for {name} {arc.key} "
                                            f"{key[3]} at {corner}")
                        states = committed[key]
                    common = dict(cell=name, corner=corner, netlist=netlist, kind=kind,
                                  arc=arc.key, index_1=index_1, index_2=index_2,
                                  tables=group if kind != "delay" or only else (),
                                  load=load, hint=hint, states=states)
                    if refine and not (kind != "delay" and corner in kit_grid_at):
                        jobs.append(Job(role="refine", unseen=unseen, **common))
                        continue
                    # a constraint table is one job, its unseen points searched
                    # after its grid from the solved cell about each
                    if kind == "constraint":
                        points = [[x1, x2] for x1 in index_1 for x2 in index_2]
                        jobs.append(Job(role="grid", points=points, unseen=unseen, **common))
                        continue
                    if kind == "pulse":
                        points = [(x1, None) for x1 in index_1]
                    else:
                        points = [(x1, x2) for x1 in index_1 for x2 in index_2]
                    jobs.append(Job(role="grid", points=[list(p) for p in points], **common))
                    if unseen:
                        avoid_1 = [(a + b) / 2 for a, b in zip(index_1, index_1[1:])]
                        avoid_2 = [(a + b) / 2 for a, b in zip(index_2 or [], (index_2 or [])[1:])]
                        drawn = tables.draw_unseen(index_1, index_2, unseen, seed,
                                                   avoid_1, avoid_2)
                        jobs.append(Job(role="unseen", points=[list(p) for p in drawn],
                                        **{**common, "hint": {}}))
            if not only or f"{name}:capacitance" in only:
                jobs.append(Job(name, corner, netlist, "capacitance"))
    return jobs


def planned_total(jobs, limits=None):
    limits = limits or limits_from(settings())
    plan = plan_settings()
    loaded = {}

    def cell_of(name):
        if name not in loaded:
            loaded[name] = cells_module.load(name)
        return loaded[name]

    return sum(planned(job, cell_of(job.cell), limits, plan) for job in jobs)


# ----------------------------------------------------------------------------
# Pool
# ----------------------------------------------------------------------------

class _Progress:
    def __init__(self, out, total):
        self.out = out
        self.total = total
        self.done = []
        self.lock = threading.Lock()

    def finished(self, job, done):
        with self.lock:
            self.done.append(done)
            print(f"[{len(self.done)} done, {self.total - len(self.done)} left] "
                  f"{job.name}: {done['transients']} transients, {done['cached']} cached, "
                  f"{done['seconds']:.0f} s on w{done['worker']}", file=self.out, flush=True)

    def grow(self, count):
        with self.lock:
            self.total += count


def _merge_extra(extra, result):
    for key, value in result.items():
        if key == "points":
            continue
        if key == "searches":
            for table, counts in value.items():
                total = extra.setdefault("searches", {}).setdefault(
                    table, {kind: 0 for kind in SEARCH_KINDS})
                for kind, count in counts.items():
                    total[kind] = total.get(kind, 0) + count
        else:
            extra[key] = value


def _refine_in_pool(job, pool, progress, config):
    """Refine one delay or pulse table in the parent; each round's points run as
    jobs in the pool."""
    transients = [0, 0]
    extra = {}
    cell = cells_module.load(job.cell)

    def evaluate(points, role="grid"):
        subjobs = [Job(**{**job.__dict__, "role": role, "unseen": 0,
                          "points": [list(p) for p in line]})
                   for line in lines_of(points, 1)]
        progress.grow(len(subjobs))
        futures = {pool.submit(run_job, sub): sub for sub in subjobs}
        found = {}
        for future in as_completed(futures):
            sub = futures[future]
            done = future.result()
            progress.finished(sub, done)
            transients[0] += done["transients"]
            transients[1] += done["cached"]
            if "failed" in done["result"]:
                raise CharError(next(iter(done["result"]["failed"].values())))
            _merge_extra(extra, done["result"])
            for x1, x2, values in done["result"]["points"]:
                found[(x1, x2)] = values
        return [found[tuple(p)] for p in points]

    started = time.time()
    try:
        # side states are chosen once, before the table's lines go out
        if job.kind != "pulse" and job.states is None and len(cell.arc(job.arc).states) > 1:
            sides = Job(**{**job.__dict__, "role": "sides", "unseen": 0, "points": []})
            progress.grow(1)
            done = pool.submit(run_job, sides).result()
            progress.finished(sides, done)
            transients[0] += done["transients"]
            transients[1] += done["cached"]
            if "failed" in done["result"]:
                raise CharError(next(iter(done["result"]["failed"].values())))
            _merge_extra(extra, done["result"])
            job = Job(**{**job.__dict__, "states": done["result"]["states"][DELAY_KEY]})
        result = _refine_job(job, evaluate, config,
                             lambda points: evaluate(points, role="unseen"))
    except CapError:
        raise
    except (CharError, tables.TableError, MeasureError, SpiceError) as error:
        # a table that cannot be built is left out and named; the others go on
        result = {"tables": {}, "failed": {name: f"{type(error).__name__}: {error}"
                                           for name in job.tables}}
    _merge_extra(result, extra)
    return {"job": job.__dict__, "result": result, "transients": transients[0],
            "cached": transients[1], "seconds": time.time() - started, "worker": "parent"}


class StopRun(CharError):
    pass


class Pools:
    """One process pool per circuit, at most `active` circuits open at once and
    `workers` tasks running at once over all of them.

    A worker therefore loads one circuit. ngspice's load time grows with every
    circuit a process has loaded (10 s, 30 s, 60 s and 105 s for the first four
    cells at tt_100C_1v80 in one process, measured here, and remcirc does not
    bring it back), so one shared pool whose workers load every circuit spends
    most of a build loading."""

    def __init__(self, workers, active, cap=None):
        self.workers  = workers
        self.context  = multiprocessing.get_context("spawn")
        self.counter  = self.context.Value("q", 0)
        self.numbers  = self.context.Value("i", 0)
        self.cap      = cap
        self.slots    = threading.BoundedSemaphore(workers)
        self.active   = threading.BoundedSemaphore(active)
        self.pools    = {}
        self.lock     = threading.Lock()
        self.stopped  = False

    @staticmethod
    def key(job):
        return (job.cell, corner_module.parse(job.corner).process, job.netlist)

    def open(self, key):
        pool = ProcessPoolExecutor(self.workers, mp_context=self.context,
                                   initializer=_init_worker,
                                   initargs=(self.numbers,
                                             str(ROOT / "build" / "run" / f"p{os.getpid()}"),
                                             self.counter, self.cap))
        with self.lock:
            self.pools[key] = pool

    def close(self, key):
        with self.lock:
            pool = self.pools.pop(key)
        pool.shutdown(wait=not self.stopped, cancel_futures=self.stopped)

    def submit(self, function, job):
        while not self.slots.acquire(timeout=1.0):
            if self.stopped:
                raise StopRun("the run was stopped")
        if self.stopped:
            self.slots.release()
            raise StopRun("the run was stopped")
        try:
            with self.lock:
                pool = self.pools[self.key(job)]
            future = pool.submit(function, job)
        except BaseException:
            self.slots.release()
            raise
        future.add_done_callback(lambda _: self.slots.release())
        return future

    def stop(self):
        self.stopped = True
        with self.lock:
            pools = list(self.pools.values())
        for pool in pools:
            pool.shutdown(wait=False, cancel_futures=True)


def _run_circuit(key, jobs, pools, progress, config, out):
    """Every job of one circuit in its own pool, opened once a slot is free."""
    while not pools.active.acquire(timeout=1.0):
        if pools.stopped:
            raise StopRun("the run was stopped")
    results = []
    try:
        pools.open(key)
        refined = [job for job in jobs if job.role == "refine" and job.kind != "constraint"]
        direct = sorted((job for job in jobs if job not in refined),
                        key=lambda job: (-planned_total([job]), job.arc, job.tables))
        with ThreadPoolExecutor(max(1, len(jobs))) as threads:
            futures = {threads.submit(_refine_in_pool, job, pools, progress, config): job
                       for job in refined}
            for job in direct:
                futures[pools.submit(run_job, job)] = job
            for future in as_completed(futures):
                job = futures[future]
                try:
                    done = future.result()
                except StopRun:
                    raise
                except Exception as error:
                    raise CharError(f"job {job.name} failed: {error}") from error
                results.append(done)
                if job.role != "refine" or job.kind == "constraint":
                    progress.finished(job, done)
                else:
                    print(f"refined {job.name}: {done['transients']} transients, "
                          f"{done['seconds']:.0f} s", file=out, flush=True)
    except BaseException:
        pools.stop()
        raise
    finally:
        if key in pools.pools:
            pools.close(key)
        pools.active.release()
    return results


def run(jobs, workers=None, out=sys.stdout, cap=None, active=4):
    """Run every job in worker processes, one pool per circuit; any failure stops the run.

    cap is the most transients the whole run may simulate; the job whose
    transient passes it fails and names itself."""
    workers = max(1, workers or default_workers())
    config = settings()
    circuits = {}
    for job in jobs:
        circuits.setdefault(Pools.key(job), []).append(job)
    order = sorted(circuits, key=lambda key: -planned_total(circuits[key]))
    pools = Pools(workers, min(active, len(order)) or 1, cap)
    progress = _Progress(out, sum(job.role != "refine" for job in jobs))
    results = []
    started = time.time()
    with ThreadPoolExecutor(max(1, len(order))) as threads:
        futures = {threads.submit(_run_circuit, key, circuits[key], pools, progress, config,
                                  out): key for key in order}
        failure = None
        for future in as_completed(futures):
            try:
                results.extend(future.result())
            except StopRun:
                continue
            except Exception as error:
                failure = failure or error
        if failure is not None:
            if isinstance(failure, CharError):
                raise failure
            raise CharError(f"run failed: {failure}") from failure
    print(f"run: {sum(r['transients'] for r in results)} transients, "
          f"{sum(r['cached'] for r in results)} cached, {time.time() - started:.0f} s wall",
          file=out, flush=True)
    return results


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def results_path(corner, netlist, cell):
    return ROOT / "build" / "results" / f"{corner}_{netlist}" / f"{cell}.json"


def _merge_unseen(entry, records):
    """Unseen records of one job replace those of the same tables."""
    names = {r["table"] for r in records}
    entry["unseen"] = [r for r in entry.get("unseen", []) if r["table"] not in names] + records


def store(results, merge=False, methods=None):
    """Group job results by cell and corner into build/results JSON files.

    methods gives each cell's method hash, taken when the run started; results
    merged into those of a run on other sources are marked mixed."""
    grouped = {}
    for done in results:
        job = done["job"]
        grouped.setdefault((job["cell"], job["corner"], job["netlist"]), []).append(done)
    paths = []
    for (cell, corner, netlist), items in sorted(grouped.items()):
        path = results_path(corner, netlist, cell)
        if merge and not path.exists():
            raise CharError(f"{path} is missing; a partial run needs a whole run first")
        data = json.loads(path.read_text()) if merge else \
            {"cell": cell, "corner": corner, "netlist": netlist, "arcs": {}, "capacitance": {}}
        if methods is not None:
            current = methods[cell]
            data["method"] = current if not merge or data.get("method") == current else MIXED

        # capacitance, refined and placed tables
        points = {}
        unseen = {}
        for done in items:
            job, result = done["job"], done["result"]
            if job["kind"] == "capacitance":
                data["capacitance"] = result
                continue
            entry = data["arcs"].setdefault(job["arc"], {"tables": {}})
            entry["kind"] = job["kind"]
            for key in ("refine", "state", "load", "p"):
                if key in result:
                    entry[key] = result[key]
            if job["kind"] == "pulse" and "refine" in result:
                # each pulse table is refined by its own job
                entry.pop("refine")
                entry.setdefault("refines", {})[job["tables"][0]] = result["refine"]
            for key in ("placement", "failed", "states", "confirmations"):
                if key in result:
                    entry.setdefault(key, {}).update(result[key])
            for table, counts in result.get("searches", {}).items():
                total = entry.setdefault("searches", {}).setdefault(
                    table, {kind: 0 for kind in SEARCH_KINDS})
                for kind, count in counts.items():
                    total[kind] = total.get(kind, 0) + count
            if job["role"] == "refine":
                entry["tables"].update(result["tables"])
                _merge_unseen(entry, result.get("unseen", []))
            elif job["role"] == "sides":
                continue
            elif job["role"] == "grid":
                if "unseen" in result:
                    _merge_unseen(entry, result["unseen"])
                group = (job["arc"], tuple(job["tables"]))
                points.setdefault(group, (job, {}))[1].update(
                    {(x1, x2): values for x1, x2, values in result["points"]})
            else:
                unseen.setdefault(job["arc"], []).extend(result["points"])

        # tables from grid points; a table with a failed line or unseen job is left out
        failed = {(job["arc"], table) for done in items
                  for job in [done["job"]] if job["kind"] != "capacitance"
                  for table in done["result"].get("failed", {})}
        for (arc, tables_of), (job, found) in points.items():
            if any((arc, table) in failed for table in tables_of):
                continue
            entry = data["arcs"][arc]
            names = list(next(iter(found.values())))
            for name in names:
                try:
                    if job["index_2"] is None:
                        values = [found[(x1, None)][name] for x1 in job["index_1"]]
                    else:
                        values = [[found[(x1, x2)][name] for x2 in job["index_2"]]
                                  for x1 in job["index_1"]]
                except KeyError as missing:
                    raise CharError(f"{cell} {corner} {arc}: grid point {missing} "
                                    "was not simulated") from None
                entry["tables"][name] = {"index_1": job["index_1"], "index_2": job["index_2"],
                                         "values": values}
        for arc, table in failed:
            entry = data["arcs"][arc]
            entry["tables"].pop(table, None)
            entry["unseen"] = [u for u in entry.get("unseen", []) if u["table"] != table]
        for arc, drawn in unseen.items():
            entry = data["arcs"][arc]
            grid = {name: tables.Table(np.array(t["index_1"]),
                                       None if t["index_2"] is None else np.array(t["index_2"]),
                                       np.array(t["values"]))
                    for name, t in entry["tables"].items()}
            drawn = [[x1, x2, {k: v for k, v in values.items() if k in grid}]
                     for x1, x2, values in drawn]
            _merge_unseen(entry, compare_unseen(drawn, grid))

        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(data, indent=1, sort_keys=True))
        paths.append(path)
    return paths
