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
from .measure.bench import Bench, capacitance_point, delay_point
from .measure.sides import slowest_states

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
        hint_ps        = search["hint_ps"],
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
    role:      str = "grid"   # grid, unseen, refine
    points:    list = field(default_factory=list)
    unseen:    int = 0
    tables:    tuple = ()
    load:      float = 0.0
    hint:      dict = field(default_factory=dict)

    @property
    def name(self):
        what = f"{self.arc} {self.role}" if self.arc else "capacitance"
        if self.role == "grid" and self.kind == "constraint":
            what += f" row {self.points[0][0]:g}"
        return f"{self.cell} {self.corner} {self.netlist} {what}"


def search_transients(x1, x2, limits):
    """Planned transients of one cold search: references, bracket ends, bisection."""
    d = constraint_module.distance(x1, x2, limits)
    steps = math.ceil(math.log2(2 * d / (limits.resolution_ps * 1e-3)))
    return 2 + 2 + min(steps, limits.max_bisections)


def planned(job, cell, limits):
    """Transient count of a job before refinement's insertions and retries."""
    if job.kind == "capacitance":
        return sum(len(cell.states.get(pin, [{}])) for pin in cell.inputs)
    points = list(job.points)
    if job.role == "refine":
        n1, n2 = len(job.index_1), len(job.index_2)
        mids = [((a + b) / 2, x2) for a, b in zip(job.index_1, job.index_1[1:])
                for x2 in job.index_2]
        mids += [(x1, (a + b) / 2) for a, b in zip(job.index_2, job.index_2[1:])
                 for x1 in job.index_1]
        points = [(x1, x2) for x1 in job.index_1 for x2 in job.index_2] + mids
        points += [(job.index_1[n1 // 2], job.index_2[n2 // 2])] * job.unseen
    if job.kind == "delay":
        return len(points)
    per_table = len(job.tables) or 2
    if job.hint:
        return per_table * len(points) * warm_transients(limits)
    return per_table * sum(search_transients(x1, x2, limits) for x1, x2 in points)


def warm_transients(limits):
    """Planned transients of one search whose narrow bracket holds."""
    steps = math.ceil(math.log2(2 * limits.hint_ps / limits.resolution_ps))
    return 2 + 2 + min(steps, limits.max_bisections)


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
    sessions = _WORKER.setdefault("sessions", {})
    if key not in sessions:
        netlist = netlist_path(job.netlist, job.cell, kit)
        lines = circuit(cell, kit.models_path, corner.process, netlist, corner.vdd,
                        config["spice"]["options"], title=" ".join(key))
        sessions[key] = Session(lines, kit.models_path, ROOT / "build" / "cache")
    return sessions[key]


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
        else:
            evaluate, extra = _constraint_evaluator(job, bench, cell, config, header)
        if job.role == "refine":
            result = _refine_job(job, evaluate, config)
        else:
            values = evaluate([tuple(p) for p in job.points])
            result = {"points": [[x1, x2, v] for (x1, x2), v in zip(job.points, values)]}
        result.update(extra)

    return {"job": job.__dict__, "result": result,
            "transients": session.transients - before_runs,
            "cached": session.cached - before_cached,
            "seconds": time.time() - started, "worker": _WORKER.get("index", 0)}


def _header(job, kit):
    from .kit import read_header
    shipped = corner_module.shipped()
    source = corner_module.nearest_shipped(corner_module.parse(job.corner), shipped)
    header = read_header(kit.liberty_path(source.name), [job.cell])
    return {"thresholds": header.thresholds, "p": header.violation_delay_degrade_pct / 100.0}


def table_record(table):
    return {"index_1": [float(x) for x in table.index_1],
            "index_2": [float(x) for x in table.index_2],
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


def _refine_job(job, evaluate, config):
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

    # slowest side state at the four grid corners
    state, extra = states[0], []
    if len(states) > 1:
        corners = [(job.index_1[i], job.index_2[j]) for i in (0, -1) for j in (0, -1)]
        values = {}
        for k, candidate in enumerate(states):
            found = [measure(candidate, *c) for c in corners]
            values[k] = [f["cell_rise"] + f["cell_fall"] for f in found]
        kept, others = slowest_states(values, DELAY_PS * 1e-3)
        state, extra = states[kept], [states[k] for k in others]

    def evaluate(points):
        found = []
        for slew, load in points:
            values = measure(state, slew, load)
            for other in extra:
                more = measure(other, slew, load)
                values = {name: max(values[name], more[name]) for name in values}
            found.append(values)
        return found

    return evaluate, {"state": state}


def arc_states(arc):
    return [dict(arc.side)]


# ----------------------------------------------------------------------------
# Constraint evaluator
# ----------------------------------------------------------------------------

def _constraint_evaluator(job, bench, cell, config, header):
    arc = cell.arc(job.arc)
    limits = limits_from(config)
    names = list(job.tables) or ["rise_constraint", "fall_constraint"]
    solved = {name: {} for name in names}
    brackets = {"narrow": 0, "warm": 0, "cold": 0}
    hints = {name: tables.Table(np.array(job.index_1), np.array(job.index_2),
                                np.array(job.hint[name]))
             for name in names if name in job.hint}

    def evaluate(points):
        found = []
        for related, constrained in points:
            values = {}
            for name in names:
                warm, narrow = None, None
                if name in hints:
                    centre = hints[name].at(related, constrained)
                    narrow = (centre, limits.hint_ps * 1e-3)
                    warm = (centre, 0.0)
                if warm is None:
                    warm = warm_for(solved[name], related, constrained)
                try:
                    value, log = constraint_module.constraint_point(
                        bench, arc, related, constrained, name == "rise_constraint", job.load,
                        header["p"], limits, warm, narrow)
                except constraint_module.SearchError as error:
                    raise CharError(f"{name} at related {related} ns, constrained "
                                    f"{constrained} ns: {error}") from None
                solved[name][(related, constrained)] = value
                brackets[log["bracket"]] += 1
                values[name] = value
            found.append(values)
        return found

    return evaluate, {"load": job.load, "p": header["p"], "brackets": brackets}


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
              hint_of=None, pending=None):
    """Jobs of a run; grid_of(cell, corner) gives the (pin, related, type, table) grids.

    hint_of(cell, corner) gives committed constraint values by the same keys; a
    search then starts from a narrow bracket about the committed value. With
    pending given, an arc absent from the committed grids is skipped only when
    it stands on the pending list as plan:accuracy:CELL/CORNER/ARC.

    A refined table is one job. Otherwise a delay arc is one job, a constraint
    arc one job a row, and its unseen points one more job."""
    seed = settings()["unseen"]["seed"]
    jobs = []
    for name in cell_names:
        cell = cells_module.load(name)
        for corner in corner_names:
            grids = grid_of(name, corner)
            hints = hint_of(name, corner) if hint_of else {}
            load = output_load_index(grids, cell)[0]
            for arc in cell.arcs:
                first = arc.tables[0]
                grid = grids.get((arc.pin, arc.related_pin, arc.timing_type, first))
                if grid is None and pending is not None and \
                        f"plan:accuracy:{name}/{corner}/{arc.key}" in pending:
                    continue
                if grid is None:
                    raise CharError(f"no grid for {name} {arc.key} {first} at {corner}")
                selected = tuple(t for t in arc.tables if f"{name}:{arc.key}:{t}" in only) \
                    if only else ()
                if only and not selected:
                    continue
                index_1, index_2 = list(grid[0]), list(grid[1])
                kind = "delay" if arc.is_delay else "constraint"
                hint = {t: hints[(arc.pin, arc.related_pin, arc.timing_type, t)]
                        for t in arc.tables
                        if kind == "constraint" and (arc.pin, arc.related_pin,
                                                     arc.timing_type, t) in hints}
                common = dict(cell=name, corner=corner, netlist=netlist, kind=kind,
                              arc=arc.key, index_1=index_1, index_2=index_2,
                              tables=selected, load=load, hint=hint)
                if refine:
                    jobs.append(Job(role="refine", unseen=unseen, **common))
                    continue
                rows = [[(x1, x2) for x2 in index_2] for x1 in index_1]
                if kind == "delay":
                    rows = [[p for row in rows for p in row]]
                for row in rows:
                    jobs.append(Job(role="grid", points=row, **common))
                if unseen and not only:
                    avoid_1 = [(a + b) / 2 for a, b in zip(index_1, index_1[1:])]
                    avoid_2 = [(a + b) / 2 for a, b in zip(index_2, index_2[1:])]
                    drawn = tables.draw_unseen(index_1, index_2, unseen, seed, avoid_1, avoid_2)
                    jobs.append(Job(role="unseen", points=[list(p) for p in drawn], **common))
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


def _refine_in_pool(job, pool, progress, config):
    """Refine one table in the parent; each round's points run as row jobs in the pool."""
    transients = [0, 0]
    extra = {}

    def evaluate(points):
        rows = {}
        for point in points:
            rows.setdefault(point[0], []).append(point)
        subjobs = [Job(**{**job.__dict__, "role": "grid", "points": row, "unseen": 0})
                   for row in rows.values()]
        progress.grow(len(subjobs))
        futures = [pool.submit(run_job, sub) for sub in subjobs]
        found = {}
        for sub, future in zip(subjobs, futures):
            done = future.result()
            progress.finished(sub, done)
            transients[0] += done["transients"]
            transients[1] += done["cached"]
            for key, value in done["result"].items():
                if key != "points":
                    if key == "brackets" and key in extra:
                        for kind, count in value.items():
                            extra[key][kind] = extra[key].get(kind, 0) + count
                    else:
                        extra[key] = value
            for x1, x2, values in done["result"]["points"]:
                found[(x1, x2)] = values
        return [found[tuple(p)] for p in points]

    started = time.time()
    result = _refine_job(job, evaluate, config)
    result.update(extra)
    return {"job": job.__dict__, "result": result, "transients": transients[0],
            "cached": transients[1], "seconds": time.time() - started, "worker": "parent"}


def run(jobs, workers=None, out=sys.stdout):
    """Run every job in worker processes; any failure stops the run."""
    workers = max(1, workers or os.cpu_count() or 1)
    context = multiprocessing.get_context("spawn")
    queue = context.Queue()
    for index in range(workers):
        queue.put(index)
    run_root = ROOT / "build" / "run"
    config = settings()
    refined = [job for job in jobs if job.role == "refine"]
    direct = sorted((job for job in jobs if job.role != "refine"),
                    key=lambda job: (-planned_total([job]), job.cell, job.corner))
    progress = _Progress(out, len(direct))
    results = []
    started = time.time()
    with ProcessPoolExecutor(workers, mp_context=context, initializer=_init_worker,
                             initargs=(queue, str(run_root))) as pool, \
            ThreadPoolExecutor(max(1, len(refined))) as threads:
        futures = {threads.submit(_refine_in_pool, job, pool, progress, config): job
                   for job in refined}
        futures.update({pool.submit(run_job, job): job for job in direct})
        for future in as_completed(futures):
            job = futures[future]
            try:
                done = future.result()
            except Exception as error:
                pool.shutdown(wait=False, cancel_futures=True)
                raise CharError(f"job {job.name} failed: {error}") from error
            results.append(done)
            if job.role != "refine":
                progress.finished(job, done)
            else:
                print(f"refined {job.name}: {done['transients']} transients, "
                      f"{done['seconds']:.0f} s", file=out, flush=True)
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
        grouped.setdefault((job["cell"], job["corner"], job["netlist"]), []).append(done)
    paths = []
    for (cell, corner, netlist), items in sorted(grouped.items()):
        path = results_path(corner, netlist, cell)
        if merge and not path.exists():
            raise CharError(f"{path} is missing; a partial run needs a whole run first")
        data = json.loads(path.read_text()) if merge else \
            {"cell": cell, "corner": corner, "netlist": netlist, "arcs": {}, "capacitance": {}}

        # capacitance and refined tables
        points = {}
        unseen = {}
        for done in items:
            job, result = done["job"], done["result"]
            if job["kind"] == "capacitance":
                data["capacitance"] = result
                continue
            entry = data["arcs"].setdefault(job["arc"], {"tables": {}})
            entry["kind"] = job["kind"]
            for key in ("refine", "unseen", "state", "load", "p"):
                if key in result:
                    entry[key] = result[key]
            if "brackets" in result:
                total = entry.setdefault("brackets", {})
                for kind, count in result["brackets"].items():
                    total[kind] = total.get(kind, 0) + count
            if job["role"] == "refine":
                entry["tables"].update(result["tables"])
            elif job["role"] == "grid":
                points.setdefault(job["arc"], (job, {}))[1].update(
                    {(x1, x2): values for x1, x2, values in result["points"]})
            else:
                unseen[job["arc"]] = result["points"]

        # tables from grid points
        for arc, (job, found) in points.items():
            entry = data["arcs"][arc]
            names = list(next(iter(found.values())))
            for name in names:
                try:
                    values = [[found[(x1, x2)][name] for x2 in job["index_2"]]
                              for x1 in job["index_1"]]
                except KeyError as missing:
                    raise CharError(f"{cell} {corner} {arc}: grid point {missing} "
                                    "was not simulated") from None
                entry["tables"][name] = {"index_1": job["index_1"], "index_2": job["index_2"],
                                         "values": values}
        for arc, drawn in unseen.items():
            entry = data["arcs"][arc]
            grid = {name: tables.Table(np.array(t["index_1"]), np.array(t["index_2"]),
                                       np.array(t["values"]))
                    for name, t in entry["tables"].items()}
            entry["unseen"] = compare_unseen(drawn, grid)

        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(data, indent=1, sort_keys=True))
        paths.append(path)
    return paths
