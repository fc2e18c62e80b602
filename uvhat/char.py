# ----------------------------------------------------------------------------
# char.py : characterisation jobs, worker pool and results
# ----------------------------------------------------------------------------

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
from .measure.bench import Bench, capacitance_point, delay_point, settle_time
from .measure.sides import slowest_states
from .measure.waveform import MeasureError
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
    return constraint_module.Limits(
        settle_ns         = search["settle_ns"],
        confirm_ns        = search["confirm_ns"],
        confirm_ps        = search["confirm_ps"],
        resolution_ps     = search["resolution_ps"],
        max_bisections    = search["max_bisections"],
        max_widenings     = search["max_widenings"],
        warm_min_ps       = search["warm_min_width_ps"],
        rebuilt_ps        = search["rebuilt_ps"],
        rebuilt_pct       = search["rebuilt_pct"],
        stand_fraction    = search["stand_fraction"])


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
    guess:     list = field(default_factory=list)     # [x1, x2, value] warm centres
    states:    list = None    # side states of a constraint table, chosen at its corners

    @property
    def name(self):
        what = f"{self.arc} {self.role}" if self.arc else "capacitance"
        if self.kind in ("constraint", "pulse") and self.tables:
            what += f" {self.tables[0]}"
        if self.role == "grid" and self.kind == "constraint" and self.points:
            if len(self.points) == 1:
                what += f" point {self.points[0][0]:g}, {self.points[0][1]:g}"
            elif len({p[0] for p in self.points}) == 1:
                what += f" row {self.points[0][0]:g}"
            else:
                what += f" column {self.points[0][1]:g}"
        return f"{self.cell} {self.corner} {self.netlist} {what}"


def data_rises_of(job):
    return (job.tables or ("rise_constraint",))[0] == "rise_constraint"


def reference_axis(cell, arc, job):
    """Axis t0 is shared along, or None where the table's test has no reference."""
    expect = constraint_module.expectation(cell, arc, data_rises_of(job), arc.states[0])
    if expect.test == "stand":
        return None
    return constraint_module.shared_axis(cell.kind, arc.timing_type)


def side_count(cell, arc):
    """Planned transients of choosing a constraint table's side state at its corners."""
    if len(arc.states) < 2:
        return 0
    plan = plan_settings()
    return len(arc.states) * 4 * (plan["cold_probes"] + 2)


def line_axis(cell, arc):
    """Axis held constant along one job's points: t0's sharing axis, else the row."""
    return constraint_module.shared_axis(cell.kind, arc.timing_type) or 1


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
    return {"narrow": plan["narrow_probes"], "warm": plan["warm_probes"],
            "cold": plan["cold_probes"]}[bracket]


def _constraint_searches(job, cell):
    """(point, bracket, references) of each planned search of a constraint job.

    references is 'line' where the point opens a line of 4 references, 'own'
    for an unseen point's 2, and None otherwise."""
    arc = cell.arc(job.arc)
    axis = reference_axis(cell, arc, job)
    found = []
    if job.role == "refine":
        return found
    for line in lines_of(job.points, line_axis(cell, arc)):
        references = set()
        for k, point in enumerate(line):
            if job.hint:
                bracket = "narrow"
            elif job.guess or (job.role == "grid" and k >= 2):
                bracket = "warm"
            else:
                bracket = "cold"
            key = None if axis is None else point[axis - 1]
            if key is None:
                kind = None
            elif job.role == "unseen":
                kind = "own"
            else:
                kind = "line" if key not in references else None
                references.add(key)
            found.append((point, bracket, kind))
    return found


def state_count(job, cell):
    """States a job sweeps: its chosen ones, or every legal one as the bound."""
    if job.states is not None:
        return len(job.states)
    return len(cell.arc(job.arc).states)


def planned(job, cell, limits, plan=None):
    """Transient count of a job before placement's growth and retries.

    A table with several side states is planned in every legal state, the bound
    of what its choice at the corners can keep; the constraint choice itself is
    planned once a table (see planned_total)."""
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
    if job.role == "refine":
        # scans start cold; a scan, grid row or centre is a line of 4 references,
        # an unseen point has its own 2
        size = plan["placed_points"]
        count = settings()["place"]["scan_points"]
        checks = len(tables.check_cells(size, size))
        searches = (4 * count - 4) * plan["cold_probes"] + \
            (size * size + checks + job.unseen) * plan["warm_probes"]
        return side_count(cell, cell.arc(job.arc)) + states * (
            searches + 4 * (count + 2 + size + checks) + 2 * job.unseen)
    return states * sum(search_count(bracket, plan) + {"line": 4, "own": 2, None: 0}[kind]
                        for _, bracket, kind in _constraint_searches(job, cell))


def pulse_count(job, cell, plan):
    """Transients of a pulse-width job: every side state at every point, each
    point a reference pair and a search, narrow where a committed value is
    given; a refined table at its largest size."""
    states = len(cell.arc(job.arc).states)
    # a committed value costs the narrowest pulse and a narrow bracket
    searched = plan["narrow_probes"] + 1 if job.hint else plan["pulse_probes"]
    each = searched + 2
    if job.role == "refine":
        size = settings()["refine"]["max_points"]
        return states * each * (2 * size - 1 + job.unseen)
    return states * each * len(job.points)


def table_key(job):
    return (job.cell, job.corner, job.netlist, job.arc, tuple(job.tables))


def chosen_once(jobs, loaded):
    """Constraint tables whose side states are chosen once before their line jobs."""
    found = {}
    for job in jobs:
        if job.kind == "constraint" and job.role in ("grid", "unseen") and \
                job.states is None and len(loaded(job.cell).arc(job.arc).states) > 1:
            found.setdefault(table_key(job), job)
    return list(found.values())


class _PriceBench:
    """Stands in for a Bench to read each transient's window without simulating."""

    def __init__(self, cell, vdd):
        self.cell     = cell
        self.vdd      = vdd
        self.max_step = settings()["spice"]["max_step_ps"] * 1e-12
        self.windows  = []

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
        for slew in slews:
            point = pulse_module.PulseBench(bench, arc, slew, data_rises, job.load, 0.0, limits,
                                            arc.states[0])
            found.append(point.timeline(point.r + pulse_module.REFERENCE_NS).stop)
        return (found * math.ceil(count / len(found)))[:count]
    if job.role == "refine":
        middle = (job.index_1[len(job.index_1) // 2], job.index_2[len(job.index_2) // 2])
        searches = [(middle, "warm", None)] * planned(job, cell, limits, plan)
        count_each = False
    else:
        searches, count_each = _constraint_searches(job, cell), True
    hint = tables.Table(np.array(job.index_1), np.array(job.index_2),
                        np.array(job.hint[job.tables[0]])) if job.hint else None
    found = []
    if job.role == "sides":
        corners = [(x1, x2) for x1 in (min(job.index_1), max(job.index_1))
                   for x2 in (min(job.index_2), max(job.index_2))]
        for state in arc.states:
            for x1, x2 in corners:
                point = constraint_module.ConstraintBench(bench, arc, x1, x2, data_rises,
                                                          job.load, 0.0, limits, state)
                if point.has_reference:
                    found += [point.timeline(point.d).stop,
                              point.timeline(point.d + limits.confirm_ns).stop]
                found += [point.timeline(point.d).stop, point.timeline(-point.d).stop]
                found += [point.timeline(0.0).stop] * (plan["cold_probes"] - 2)
        return found
    for (x1, x2), bracket, kind in searches:
        point = constraint_module.ConstraintBench(bench, arc, x1, x2, data_rises, job.load,
                                                  0.0, limits, arc.states[0])
        centre = hint.at(x1, x2) if hint is not None else 0.0
        if kind is not None:
            other = job.index_2 if point.reference_axis == 1 else job.index_1
            ends = (min(other), max(other)) if kind == "line" else (point.other_slew,)
            for end in ends:
                reference = point.reference_bench(end)
                found += [reference.timeline(reference.d).stop,
                          reference.timeline(reference.d + limits.confirm_ns).stop]
        count = search_count(bracket, plan) if count_each else 1
        if bracket == "cold" and count >= 2:
            found += [point.timeline(point.d).stop, point.timeline(-point.d).stop]
            count -= 2
        found += [point.timeline(centre).stop] * count
    if count_each:
        found *= state_count(job, cell)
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
    for job in chosen_once(jobs, lambda name: loaded.setdefault(name, cells_module.load(name))):
        found = windows(Job(**{**job.__dict__, "role": "sides"}), loaded[job.cell], limits, plan)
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
    else:
        if job.kind == "delay":
            evaluate, extra = _delay_evaluator(job, bench, cell)
        elif job.kind == "pulse":
            evaluate, extra = _pulse_evaluator(job, bench, cell, config, header)
        elif job.role in ("grid", "unseen", "sides"):
            try:
                evaluate, extra = _constraint_evaluator(job, bench, cell, config, header)
            except CapError:
                raise
            except (CharError, MeasureError, SpiceError) as error:
                message = f"{type(error).__name__}: {error}"
                evaluate, extra = _failing(message), {"failed": {t: message for t in job.tables}}
        else:
            evaluate, extra = _constraint_evaluator(job, bench, cell, config, header)
        if job.role == "refine":
            result = _refine_job(job, evaluate, config)
        elif job.role == "sides":
            result = {"points": []}
        elif job.kind in ("constraint", "pulse"):
            # a table whose point fails is left out by name; the run goes on
            try:
                values = evaluate([tuple(p) for p in job.points])
                result = {"points": [[x1, x2, v] for (x1, x2), v in zip(job.points, values)]}
            except CapError:
                raise
            except (CharError, MeasureError, SpiceError) as error:
                result = {"points": [], "failed": {name: f"{type(error).__name__}: {error}"
                                                   for name in job.tables}}
            if "failed" in extra:
                result["failed"] = extra.pop("failed")
        else:
            values = evaluate([tuple(p) for p in job.points])
            result = {"points": [[x1, x2, v] for (x1, x2), v in zip(job.points, values)]}
        result.update(extra)

    return {"job": job.__dict__, "result": result,
            "transients": session.transients - before_runs,
            "cached": session.cached - before_cached,
            "seconds": time.time() - started, "worker": _WORKER.get("index", 0)}


def _failing(message):
    def evaluate(points):
        raise CharError(message)
    return evaluate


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


def _place_job(job, evaluate, config, evaluate_unseen=None):
    """One constraint table placed by curvature and judged on its unseen points."""
    place = config["place"]
    share = math.sqrt(8.0 * place["axis_error_ps"] * 1e-3)
    placed = tables.place(job.index_1, job.index_2, evaluate, misses,
                          scan_count=place["scan_points"], axis_share=share,
                          grow_by=place["grow_points"], max_points=place["max_points"],
                          unseen=job.unseen, seed=config["unseen"]["seed"],
                          evaluate_unseen=evaluate_unseen)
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


def arc_states(arc):
    return arc.states


# ----------------------------------------------------------------------------
# Constraint evaluator
# ----------------------------------------------------------------------------

SEARCH_KINDS = ("narrow", "warm", "cold", "narrowest", "capped", "probes", "references")
DELAY_KEY    = "delay"    # states record of a delay arc
SIDE_PS      = 0.1        # a side state slower than this at one corner is swept too


def _count_search(searches, log):
    """Adds one search's record to a table's counts."""
    searches[log["bracket"]] += 1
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
    arc = cell.arc(job.arc)
    limits = limits_from(config)
    name, rises, searches = _one_table(job)
    hint = tables.Table(np.array(job.index_1), np.array(job.index_2),
                        np.array(job.hint[name])) if name in job.hint else None
    guesses = {(x1, x2): value for x1, x2, value in job.guess}
    # a grid line shares t0 between its ends; an unseen point takes its own
    axis = constraint_module.shared_axis(cell.kind, arc.timing_type)
    other = job.index_2 if axis == 1 else job.index_1
    span = (min(other), max(other)) if axis is not None and job.role != "unseen" else None

    def point(state, solved, shared, related, constrained, warm=None, narrow=None, span=span):
        try:
            value, log = constraint_module.constraint_point(
                bench, arc, related, constrained, rises, job.load, header["p"], limits,
                warm, narrow, span, shared, state)
        except constraint_module.SearchError as error:
            raise CharError(f"{name} at related {related} ns, constrained "
                            f"{constrained} ns with {state}: {error}") from None
        _count_search(searches, log)
        if solved is not None:
            solved[(related, constrained)] = value
        return value

    states = job.states if job.states is not None else \
        choose_states(arc, job, lambda state, x1, x2: point(state, None, None, x1, x2, span=None))
    books = [({}, {}) for _ in states]

    def evaluate(points):
        found = []
        for related, constrained in points:
            narrow = hint.at(related, constrained) if hint is not None else None
            values = []
            for state, (solved, shared) in zip(states, books):
                warm = warm_for(solved, related, constrained)
                if warm is None and (related, constrained) in guesses:
                    warm = (guesses[(related, constrained)], 0.0)
                values.append(point(state, solved, shared, related, constrained, warm, narrow))
            found.append({name: max(values)})
        return found

    return evaluate, {"load": job.load, "p": header["p"], "searches": {name: searches},
                      "states": {name: states}}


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


def choose_states(arc, job, solve):
    """Side states a constraint table is swept in: the slowest at the grid's corners,
    and any other that is slower by more than the search resolution at one of them,
    so that no dropped state can make the written table optimistic.

    solve(state, related, constrained) searches one corner cold, so the choice
    is the same whichever job makes it."""
    states = arc.states
    if len(states) == 1:
        return states
    corners = [(x1, x2) for x1 in (min(job.index_1), max(job.index_1))
               for x2 in (min(job.index_2), max(job.index_2))]
    values = {k: [solve(state, *corner) for corner in corners] for k, state in enumerate(states)}
    kept, others = slowest_states(values, SIDE_PS * 1e-3)
    return [states[kept]] + [states[k] for k in others]


def guess(known, point):
    """Likely value at a point from known points: along its row or column, else the nearest."""
    x1, x2 = point
    for axis, at, other in ((1, x1, x2), (0, x2, x1)):
        line = [(p[axis], v) for p, v in known.items() if p[1 - axis] == at]
        if len(line) >= 2:
            line.sort(key=lambda item: abs(item[0] - other))
            (xa, va), (xb, vb) = line[:2]
            if xa != xb:
                return vb + (vb - va) * (other - xb) / (xb - xa)
    if not known:
        return None
    nearest = min(known, key=lambda p: (math.log(p[0] / x1)) ** 2 + (math.log(p[1] / x2)) ** 2)
    return known[nearest]


def warm_for(solved, related, constrained):
    """Warm bracket from the two solved points nearest along the row, else the column."""
    for axis, at, other in ((1, related, constrained), (0, constrained, related)):
        line = sorted((point[axis], value) for point, value in solved.items()
                      if point[1 - axis] == at)
        if len(line) < 2:
            continue
        line.sort(key=lambda item: abs(item[0] - other))
        (xa, va), (xb, vb) = sorted(line[:2])
        return constraint_module.warm_bracket([(xa, va), (xb, vb), other])
    return None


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


def output_load_index(grids, cell):
    for (pin, related, timing_type, table), (index_1, index_2) in grids.items():
        if table == "cell_rise" and index_2:
            return index_2
    raise CharError(f"{cell.name} has no delay table to take the load axis from")


def plan_jobs(cell_names, corner_names, netlist, grid_of, refine=False, unseen=0, only=(),
              hint_of=None, pending=None, kit_grid_at=()):
    """Jobs of a run; grid_of(cell, corner) gives the (pin, related, type, table) grids.

    hint_of(cell, corner) gives committed constraint values by the same keys; a
    search then starts from the committed value. With pending given, an arc
    absent from the committed grids is skipped only when it stands on the
    pending list as plan:accuracy:CELL/CORNER/ARC.

    A refined delay arc is one job and a placed constraint table one job.
    Otherwise a delay arc is one job, a constraint table one job a line of
    points that share t0 (a row, or a column for the latch's setup), and its
    unseen points one more job. At the corners of kit_grid_at a constraint
    table is not placed but kept on its grid, because its bound applies at new
    corners only (its figures there are reported)."""
    seed = settings()["unseen"]["seed"]
    jobs = []
    for name in cell_names:
        cell = cells_module.load(name)
        for corner in corner_names:
            grids = grid_of(name, corner)
            hints = hint_of(name, corner) if hint_of else {}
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
                    common = dict(cell=name, corner=corner, netlist=netlist, kind=kind,
                                  arc=arc.key, index_1=index_1, index_2=index_2,
                                  tables=group if kind != "delay" or only else (),
                                  load=load, hint=hint)
                    if refine and not (kind != "delay" and corner in kit_grid_at):
                        jobs.append(Job(role="refine", unseen=unseen, **common))
                        continue
                    if kind == "pulse":
                        lines = [[(x1, None) for x1 in index_1]]
                    else:
                        points = [(x1, x2) for x1 in index_1 for x2 in index_2]
                        lines = lines_of(points, line_axis(cell, arc)) \
                            if kind == "constraint" else [points]
                    for line in lines:
                        jobs.append(Job(role="grid", points=[list(p) for p in line], **common))
                    if unseen:
                        avoid_1 = [(a + b) / 2 for a, b in zip(index_1, index_1[1:])]
                        avoid_2 = [(a + b) / 2 for a, b in zip(index_2 or [], (index_2 or [])[1:])]
                        drawn = tables.draw_unseen(index_1, index_2, unseen, seed,
                                                   avoid_1, avoid_2)
                        # an unseen point starts warm about the committed table's value
                        centres = []
                        if hint and kind == "constraint":
                            committed = tables.Table(np.array(index_1), np.array(index_2),
                                                     np.array(hint[group[0]]))
                            centres = [[x1, x2, committed.at(x1, x2)] for x1, x2 in drawn]
                        jobs.append(Job(role="unseen", points=[list(p) for p in drawn],
                                        **{**common, "hint": {}, "guess": centres}))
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

    total = sum(planned(job, cell_of(job.cell), limits, plan) for job in jobs)
    return total + sum(side_count(cell_of(job.cell), cell_of(job.cell).arc(job.arc))
                       for job in chosen_once(jobs, cell_of))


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
    """Refine one table in the parent; each round's points run as line jobs in the pool."""
    transients = [0, 0]
    extra = {}
    cell = cells_module.load(job.cell)
    axis = line_axis(cell, cell.arc(job.arc)) if job.kind == "constraint" else 1

    known = {}

    def evaluate(points, role="grid"):
        subjobs = []
        for line in lines_of(points, axis):
            centres = [[*p, guess(known, p)] for p in line] if job.kind == "constraint" else []
            subjobs.append(Job(**{**job.__dict__, "role": role, "unseen": 0,
                                  "points": [list(p) for p in line],
                                  "guess": [c for c in centres if c[2] is not None]}))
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
                if job.kind == "constraint":
                    known[(x1, x2)] = values[job.tables[0]]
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
            name = job.tables[0] if job.kind == "constraint" else DELAY_KEY
            job = Job(**{**job.__dict__, "states": done["result"]["states"][name]})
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


def _needs_sides(job):
    if job.kind != "constraint" or job.states is not None or job.role not in ("grid", "unseen"):
        return False
    return len(cells_module.load(job.cell).arc(job.arc).states) > 1


def _sides_then_lines(group, pool, progress):
    """Choose one table's side states once, then run its line and unseen jobs."""
    first = group[0]
    sides = Job(**{**first.__dict__, "role": "sides", "points": [], "unseen": 0, "hint": {},
                   "guess": []})
    progress.grow(1)
    done = pool.submit(run_job, sides).result()
    progress.finished(sides, done)
    found = [done]
    if "failed" in done["result"] or "states" not in done["result"]:
        return found
    states = done["result"]["states"][first.tables[0]]
    jobs = [Job(**{**job.__dict__, "states": states}) for job in group]
    futures = [pool.submit(run_job, job) for job in jobs]
    for job, future in zip(jobs, futures):
        done = future.result()
        progress.finished(job, done)
        found.append(done)
    return found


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
        refined = [job for job in jobs if job.role == "refine"]
        direct = sorted((job for job in jobs if job.role != "refine"),
                        key=lambda job: (-planned_total([job]), job.arc, job.tables))
        chosen = {}
        with ThreadPoolExecutor(max(1, len(jobs))) as threads:
            futures = {threads.submit(_refine_in_pool, job, pools, progress, config): job
                       for job in refined}
            for job in direct:
                if _needs_sides(job):
                    chosen.setdefault((job.arc, job.tables), []).append(job)
            for group in chosen.values():
                futures[threads.submit(_sides_then_lines, group, pools, progress)] = group[0]
            for job in direct:
                if not _needs_sides(job):
                    futures[pools.submit(run_job, job)] = job
            for future in as_completed(futures):
                job = futures[future]
                try:
                    done = future.result()
                except StopRun:
                    raise
                except Exception as error:
                    raise CharError(f"job {job.name} failed: {error}") from error
                if isinstance(done, list):
                    results.extend(done)
                    continue
                results.append(done)
                if job.role != "refine":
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


def store(results, merge=False):
    """Group job results by cell and corner into build/results JSON files."""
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
            for key in ("placement", "failed", "states"):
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
