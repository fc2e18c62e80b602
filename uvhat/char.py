# ----------------------------------------------------------------------------
# char.py : characterisation jobs, worker pool and results
# ----------------------------------------------------------------------------

import json
import math
import multiprocessing
import os
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cells as cells_module
from . import corner as corner_module
from . import tables
from .kit import Kit
from .measure import constraint as constraint_module
from .measure.bench import Bench, capacitance_point, delay_point
from .measure.sides import slowest_states
from .measure.waveform import full_ramp

ROOT     = Path(__file__).resolve().parent.parent
SETTINGS = Path(__file__).resolve().parent / "settings.toml"


class CharError(RuntimeError):
    pass


def settings():
    return tomllib.loads(SETTINGS.read_text())


def limits_from(config):
    search = config["search"]
    return constraint_module.Limits(
        settle_ns      = search["settle_ns"],
        confirm_ns     = search["confirm_ns"],
        confirm_ps     = search["confirm_ps"],
        resolution_ps  = search["resolution_ps"],
        max_bisections = search["max_bisections"],
        max_widenings  = search["max_widenings"],
        warm_min_ps    = search["warm_min_width_ps"],
        stand_fraction = search["stand_fraction"])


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
    kind:      str            # delay, constraint, capacitance
    arc:       str = ""
    index_1:   list = field(default_factory=list)
    index_2:   list = field(default_factory=list)
    refine:    bool = False
    unseen:    int = 0
    tables:    tuple = ()
    load:      float = 0.0

    @property
    def name(self):
        what = self.arc or "capacitance"
        return f"{self.cell} {self.corner} {self.netlist} {what}"


def constraint_transients(job, limits):
    """Planned transients of one search: references, bracket ends, bisection."""
    per_point = []
    for x1 in job.index_1:
        for x2 in job.index_2:
            d = constraint_module.distance(x1, x2, limits)
            steps = math.ceil(math.log2(2 * d / (limits.resolution_ps * 1e-3)))
            per_point.append(2 + 2 + min(steps, limits.max_bisections))
    return per_point


def planned(job, cell, limits):
    """Transient count of a job before refinement and retries."""
    if job.kind == "capacitance":
        return sum(len(cell.states.get(pin, [{}])) for pin in cell.inputs)
    points = len(job.index_1) * len(job.index_2)
    refine_points = 0
    if job.refine:
        n1, n2 = len(job.index_1), len(job.index_2)
        refine_points = (n1 - 1) * n2 + n1 * (n2 - 1)
    if job.kind == "delay":
        return points + refine_points + job.unseen
    searches = constraint_transients(job, limits)
    mean = sum(searches) / len(searches)
    per_table = len(job.tables) or 2
    return round(per_table * mean * (points + refine_points + job.unseen))


# ----------------------------------------------------------------------------
# Worker
# ----------------------------------------------------------------------------

_WORKER = {}


def _init_worker(queue, run_root):
    index = queue.get()
    folder = Path(run_root) / f"w{index}"
    folder.mkdir(parents=True, exist_ok=True)
    os.environ["OMP_NUM_THREADS"] = "1"
    os.chdir(folder)
    _WORKER["index"] = index


def _session(job, config, kit, cell):
    from .ngspice import Session
    from .testbench import circuit

    corner = corner_module.parse(job.corner)
    key = (job.cell, corner.process, job.netlist)
    if _WORKER.get("key") != key:
        netlist = netlist_path(job.netlist, job.cell, kit)
        lines = circuit(cell, kit.models_path, corner.process, netlist, corner.vdd,
                        config["spice"]["options"])
        _WORKER["session"] = Session(lines, kit.models_path, ROOT / "build" / "cache")
        _WORKER["key"] = key
    return _WORKER["session"]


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
    elif job.kind == "delay":
        result = _delay_job(job, bench, cell, config)
    else:
        result = _constraint_job(job, bench, cell, config, header)

    return {"job": job.__dict__, "result": result,
            "transients": session.transients - before_runs,
            "cached": session.cached - before_cached,
            "seconds": time.time() - started, "worker": _WORKER.get("index", 0)}


def _header(job, kit):
    shipped = corner_module.shipped()
    source = corner_module.nearest_shipped(corner_module.parse(job.corner), shipped)
    from .kit import read_header
    header = read_header(kit.liberty_path(source.name), [job.cell])
    return {"thresholds": header.thresholds, "p": header.violation_delay_degrade_pct / 100.0}


def _grid_result(refined_or_tables, index_1, index_2):
    return {name: {"index_1": list(map(float, table.index_1)),
                   "index_2": list(map(float, table.index_2)),
                   "values": np.asarray(table.values).tolist()}
            for name, table in refined_or_tables.items()}


def _evaluate_all(job, evaluate):
    if job.refine:
        refined = tables.refine(job.index_1, job.index_2, evaluate, misses,
                                settings()["refine"]["max_points"])
        return refined.tables, refined
    points = [(x1, x2) for x1 in job.index_1 for x2 in job.index_2]
    values = evaluate(points)
    names = list(values[0])
    grid = {}
    for name in names:
        grid[name] = tables.Table(
            np.array(job.index_1), np.array(job.index_2),
            np.array([[values[i * len(job.index_2) + j][name] for j in range(len(job.index_2))]
                      for i in range(len(job.index_1))]))
    return grid, None


def _unseen(job, grid, refined, evaluate, seed):
    if not job.unseen:
        return []
    avoid_1 = refined.avoid_1 if refined else ()
    avoid_2 = refined.avoid_2 if refined else ()
    first = next(iter(grid.values()))
    points = tables.draw_unseen(first.index_1, first.index_2, job.unseen, seed, avoid_1, avoid_2)
    measured = evaluate(points)
    records = []
    for point, values in zip(points, measured):
        for name, value in values.items():
            interpolated = grid[name].at(*point)
            records.append({"point": list(point), "table": name, "measured": value,
                            "interpolated": interpolated, "error": value - interpolated,
                            "missed": bool(misses(name, value, interpolated))})
    return records


def _refine_record(refined):
    if refined is None:
        return {}
    return {"midpoints": len(refined.midpoints),
            "evaluated": refined.evaluated,
            "unmet": [{"table": m.name, "point": list(m.point), "error": m.error}
                      for m in refined.unmet]}


# ----------------------------------------------------------------------------
# Delay job
# ----------------------------------------------------------------------------

def _delay_job(job, bench, cell, config):
    arc = cell.arc(job.arc)
    states = arc_states(arc)

    def measure(state, slew, load):
        arc_state = cells_module.Arc(arc.pin, arc.related_pin, arc.timing_type,
                                     arc.timing_sense, state)
        return delay_point(bench, arc_state, slew, load)

    # slowest side state at the four grid corners
    state = states[0]
    extra = []
    if len(states) > 1:
        corners = [(job.index_1[i], job.index_2[j]) for i in (0, -1) for j in (0, -1)]
        values = {k: [measure(s, *c)["cell_rise"] + measure(s, *c)["cell_fall"] for c in corners]
                  for k, s in enumerate(states)}
        kept, extra = slowest_states(values, DELAY_PS * 1e-3)
        state, extra = states[kept], [states[k] for k in extra]

    def evaluate(points):
        found = []
        for slew, load in points:
            values = measure(state, slew, load)
            for other in extra:
                more = measure(other, slew, load)
                values = {name: max(values[name], more[name]) for name in values}
            found.append(values)
        return found

    grid, refined = _evaluate_all(job, evaluate)
    return {"tables": _grid_result(grid, job.index_1, job.index_2),
            "state": state, "refine": _refine_record(refined),
            "unseen": _unseen(job, grid, refined, evaluate, config["unseen"]["seed"])}


def arc_states(arc):
    return [dict(arc.side)]


# ----------------------------------------------------------------------------
# Constraint job
# ----------------------------------------------------------------------------

def _constraint_job(job, bench, cell, config, header):
    arc = cell.arc(job.arc)
    limits = limits_from(config)
    load = job.load
    names = list(job.tables) or ["rise_constraint", "fall_constraint"]
    solved = {name: {} for name in names}
    logs = []

    def evaluate(points):
        found = []
        for related, constrained in points:
            values = {}
            for name in names:
                warm = warm_for(solved[name], related, constrained)
                try:
                    value, log = constraint_module.constraint_point(
                        bench, arc, related, constrained, name == "rise_constraint", load,
                        header["p"], limits, warm)
                except constraint_module.SearchError as error:
                    raise CharError(f"{name} at related {related} ns, constrained "
                                    f"{constrained} ns: {error}") from None
                solved[name][(related, constrained)] = value
                logs.append({"table": name, "point": [related, constrained], **log})
                values[name] = value
            found.append(values)
        return found

    grid, refined = _evaluate_all(job, evaluate)
    unseen = _unseen(job, grid, refined, evaluate, config["unseen"]["seed"])
    brackets = {kind: sum(1 for l in logs if l["bracket"] == kind) for kind in ("warm", "cold")}
    return {"tables": _grid_result(grid, job.index_1, job.index_2), "load": load,
            "p": header["p"], "refine": _refine_record(refined), "unseen": unseen,
            "brackets": brackets}


def warm_for(solved, related, constrained):
    """Warm bracket from the two solved points nearest along the constrained axis."""
    row = sorted((x2, v) for (x1, x2), v in solved.items() if x1 == related)
    if len(row) < 2:
        return None
    row.sort(key=lambda item: abs(item[0] - constrained))
    (xa, va), (xb, vb) = sorted(row[:2])
    return constraint_module.warm_bracket([(xa, va), (xb, vb), constrained])


# ----------------------------------------------------------------------------
# Planning
# ----------------------------------------------------------------------------

def output_load_index(grids, cell):
    for (pin, related, timing_type, table), (index_1, index_2) in grids.items():
        if table == "cell_rise" and index_2:
            return index_2
    raise CharError(f"{cell.name} has no delay table to take the load axis from")


def plan_jobs(cell_names, corner_names, netlist, grid_of, refine=False, unseen=0, only=()):
    """Jobs of a run; grid_of(cell, corner) gives the (pin, related, type, table) grids."""
    jobs = []
    for name in cell_names:
        cell = cells_module.load(name)
        for corner in corner_names:
            grids = grid_of(name, corner)
            load = output_load_index(grids, cell)[0]
            for arc in cell.arcs:
                first = arc.tables[0]
                grid = grids.get((arc.pin, arc.related_pin, arc.timing_type, first))
                if grid is None:
                    raise CharError(f"no grid for {name} {arc.key} {first} at {corner}")
                selected = tuple(t for t in arc.tables if f"{name}:{arc.key}:{t}" in only) \
                    if only else ()
                if only and not selected:
                    continue
                jobs.append(Job(name, corner, netlist, "delay" if arc.is_delay else "constraint",
                                arc.key, list(grid[0]), list(grid[1]), refine, unseen,
                                selected, load))
            if not only or f"{name}:capacitance" in only:
                jobs.append(Job(name, corner, netlist, "capacitance"))
    return jobs


def planned_total(jobs, limits=None):
    limits = limits or limits_from(settings())
    loaded = {}
    total = 0
    for job in jobs:
        if job.cell not in loaded:
            loaded[job.cell] = cells_module.load(job.cell)
        total += planned(job, loaded[job.cell], limits)
    return total


# ----------------------------------------------------------------------------
# Pool
# ----------------------------------------------------------------------------

def run(jobs, workers=None, out=sys.stdout):
    """Run every job in worker processes; any failure stops the run."""
    workers = max(1, min(workers or os.cpu_count() or 1, len(jobs)))
    context = multiprocessing.get_context("spawn")
    queue = context.Queue()
    for index in range(workers):
        queue.put(index)
    run_root = ROOT / "build" / "run"
    order = sorted(range(len(jobs)), key=lambda i: -planned_total([jobs[i]]))
    results = []
    started = time.time()
    with ProcessPoolExecutor(workers, mp_context=context, initializer=_init_worker,
                             initargs=(queue, str(run_root))) as pool:
        futures = {pool.submit(run_job, jobs[i]): jobs[i] for i in order}
        for future in as_completed(futures):
            job = futures[future]
            try:
                done = future.result()
            except Exception as error:
                pool.shutdown(wait=False, cancel_futures=True)
                raise CharError(f"job {job.name} failed: {error}") from error
            results.append(done)
            print(f"[{len(results)}/{len(jobs)} done, {len(jobs) - len(results)} left] "
                  f"{job.name}: {done['transients']} transients, {done['cached']} cached, "
                  f"{done['seconds']:.0f} s on w{done['worker']}", file=out, flush=True)
    print(f"run: {sum(r['transients'] for r in results)} transients, "
          f"{sum(r['cached'] for r in results)} cached, {time.time() - started:.0f} s wall",
          file=out, flush=True)
    return results


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def results_path(corner, netlist, cell):
    return ROOT / "build" / "results" / f"{corner}_{netlist}" / f"{cell}.json"


def store(results, merge=False):
    """Group job results by cell and corner into build/results JSON files."""
    grouped = {}
    for done in results:
        job = done["job"]
        key = (job["cell"], job["corner"], job["netlist"])
        grouped.setdefault(key, []).append(done)
    paths = []
    for (cell, corner, netlist), items in sorted(grouped.items()):
        path = results_path(corner, netlist, cell)
        data = json.loads(path.read_text()) if merge and path.exists() else \
            {"cell": cell, "corner": corner, "netlist": netlist, "arcs": {}, "capacitance": {}}
        if merge and not path.exists():
            raise CharError(f"{path} is missing; a partial run needs a whole run first")
        for done in items:
            job, result = done["job"], done["result"]
            if job["kind"] == "capacitance":
                data["capacitance"] = result
                continue
            entry = data["arcs"].setdefault(job["arc"], {"tables": {}})
            entry["tables"].update(result["tables"])
            for key in ("refine", "unseen", "state", "load", "p", "brackets"):
                if key in result:
                    entry[key] = result[key]
            entry["kind"] = job["kind"]
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(data, indent=1, sort_keys=True))
        paths.append(path)
    return paths
