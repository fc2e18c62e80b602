# ----------------------------------------------------------------------------
# history_nodes.py : dfrtp_4 hold and internal nodes against settle time
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import math
import subprocess
import sys
import time
from dataclasses import dataclass
from numbers import Real
from pathlib import Path

import numpy as np

from uvhat.cells import load
from uvhat.char import limits_from, settings
from uvhat.corner import nearest_shipped, parse, shipped
from uvhat.kit import Kit, read_header
from uvhat.liberty import commit
from uvhat.measure.bench import Bench
from uvhat.measure.constraint import ConstraintBench, scaled
from uvhat.measure.search import search
from uvhat.measure.waveform import MeasureError, level_at
from uvhat.ngspice import Session, SpiceError
from uvhat.testbench import NetlistError, circuit, read_netlist

ROOT = Path(__file__).resolve().parent.parent

# study point
CELL            = "sky130_fd_sc_hd__dfrtp_4"
CORNER          = "ss_125C_1v60"
ARC             = "D:CLK:hold_rising"
TABLE           = "fall_constraint"
RELATED_NS      = 0.052     # CLK slew
CONSTRAINED_NS  = 4.1       # D slew
SETTLES_NS      = (2.0, 20.0, 60.0, 200.0)
NODE_SETTLES_NS = (2.0, 200.0)

# limits
MOVE_MV  = 5.0      # a node that moves by more than this is named
AGREE_PS = 0.1      # reproduced hold and t0 against the published figures
RERUN_PS = 1e-3     # a deck run again with more saved nodes against its search probe

# published hold and t0 by settle, ps
PUBLISHED_HOLD = {2.0: -1126.63, 20.0: -1132.35, 60.0: -1139.70, 200.0: -1150.66}
PUBLISHED_T0   = {2.0: 658.65, 200.0: 656.96}

RAILS  = ("VPWR", "VGND", "VPB", "VNB")
REPORT = ROOT / "reports" / "history_nodes.md"

KIND_RULES = {
    "stack":   "touches no gate and has no complementary pair to the rails, so it lies "
               "between series devices",
    "storage": "drives a gate whose channel leads back to the node (storage or feedback "
               "node of a latch loop)",
    "driven":  "static gate output outside a loop (clock and data inverters)",
    "port":    "cell output",
}


# ----------------------------------------------------------------------------
# Subckt devices and node kinds
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name:   str
    drain:  str
    gate:   str
    source: str
    model:  str

    @property
    def channel(self):
        return (self.drain, self.source)


def devices(subckt_text):
    """MOS devices of one .subckt, in netlist order."""
    found = []
    for line in subckt_text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        if len(words) < 6 or "fet" not in words[5]:
            raise NetlistError(f"device line is not a MOS instance: {line.strip()}")
        found.append(Device(words[0], words[1], words[2], words[3], words[5]))
    if not found:
        raise NetlistError("subckt holds no MOS device")
    return found


def _inverter_output(node, found):
    """A pfet to VPWR and an nfet to VGND from node, with one gate."""
    ups   = {d.gate for d in found if "pfet" in d.model and set(d.channel) == {node, "VPWR"}}
    downs = {d.gate for d in found if "nfet" in d.model and set(d.channel) == {node, "VGND"}}
    return bool(ups & downs)


def node_kinds(found, ports):
    """Kind of every internal node and output port, from the devices alone."""
    inner = {n for d in found for n in (d.drain, d.gate, d.source)} - set(ports) - set(RAILS)
    gates = {d.gate for d in found}

    # gate to channel ends, channel end to channel end
    follows = {n: set() for n in inner}
    for d in found:
        ends = [n for n in d.channel if n in follows]
        if d.gate in follows:
            follows[d.gate].update(ends)
        if len(ends) == 2:
            follows[ends[0]].add(ends[1])
            follows[ends[1]].add(ends[0])

    kinds = {}
    for node in sorted(inner):
        if node not in gates:
            kinds[node] = "driven" if _inverter_output(node, found) else "stack"
            continue
        reached = {n for d in found if d.gate == node for n in d.channel if n in follows}
        queue = list(reached)
        while queue:
            for n in follows[queue.pop()] - reached:
                reached.add(n)
                queue.append(n)
        kinds[node] = "storage" if node in reached else "driven"
    return kinds


def node_devices(node, found):
    """Devices on a node's channel, grouped by their gate net."""
    gates = {}
    for d in found:
        if node in d.channel:
            gates.setdefault(d.gate, []).append(d.name)
    return [f"{', '.join(names)} ({gate})" for gate, names in gates.items()]


# ----------------------------------------------------------------------------
# Levels and moving nodes
# ----------------------------------------------------------------------------

def _volts(value, node):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise MeasureError(f"level of {node} is not a finite number: {value!r}")
    return float(value)


def window_levels(vectors, names, at):
    """Level of each saved vector at one time, V."""
    if "time" not in vectors:
        raise MeasureError("no time vector was saved")
    levels = {}
    for name in names:
        if name not in vectors:
            raise MeasureError(f"no saved vector {name}")
        try:
            value = np.asarray(vectors[name], dtype=float)
        except (TypeError, ValueError):
            raise MeasureError(f"vector {name} holds values that are not numbers") from None
        if value.shape != np.shape(vectors["time"]) or not np.all(np.isfinite(value)):
            raise MeasureError(f"vector {name} is garbled or of another length than time")
        levels[name] = _volts(level_at(vectors["time"], value, at), name)
    return levels


def moved(early, late, limit_mv=MOVE_MV):
    """Nodes whose level changes by more than limit_mv, largest change first,
    as (node, early mV, late mV)."""
    unmatched = set(early) ^ set(late)
    if unmatched:
        raise MeasureError(f"nodes saved in one run only: {sorted(unmatched)}")
    found = []
    for node in early:
        first, second = _volts(early[node], node) * 1e3, _volts(late[node], node) * 1e3
        if abs(second - first) > limit_mv:
            found.append((node, first, second))
    return sorted(found, key=lambda row: (-abs(row[2] - row[1]), row[0]))


# ----------------------------------------------------------------------------
# Bench with another settle
# ----------------------------------------------------------------------------

class SettledBench(ConstraintBench):
    """Constraint bench whose state-setting edges end settle_ns before the
    capture window; d keeps the settle of the limits it was given."""

    def __init__(self, *args, settle_ns, **kwargs):
        super().__init__(*args, **kwargs)
        self.limits = dataclasses.replace(self.limits, settle_ns=settle_ns)


@dataclass
class Hold:
    settle:       float     # ns
    value:        float     # ns
    zero:         float     # residual zero between the boundary lattice offsets, ns
    t0:           float     # ns
    confirmation: float     # ns
    log:          dict
    transients:   int
    point:        SettledBench
    probes:       dict


def hold_point(bench, arc, load_pf, push_out, limits, settle_ns):
    """Cold hold search at one settle, with its own t0."""
    point = SettledBench(bench, arc, RELATED_NS, CONSTRAINED_NS, TABLE == "rise_constraint",
                         load_pf, push_out, limits, settle_ns=settle_ns)
    before = bench.session.transients
    t0 = point.reference()
    limit = scaled(t0, 1.0 + push_out)
    probes = {}

    def probe(offset):
        probes[offset] = point.probe(offset, limit)
        return probes[offset]

    value, log = search(probe, point.d, limits)
    failing = [o for o, p in probes.items() if not p.passed and o < value]
    zero = None
    if failing and probes[value].residual is not None:
        below = max(failing)
        low, high = probes[below].residual, probes[value].residual
        if low is not None and low > 0.0 >= high:
            zero = below + (value - below) * low / (low - high)
    return Hold(settle_ns, value, zero, t0, point.confirmation, log,
                bench.session.transients - before, point, probes)


def saved_run(point, offset, names):
    """One probe deck of the search run again with more saved nodes; its
    output reduction and the levels at the first capture edge."""
    session = point.bench.session
    run = session.run
    watch = point.timeline(offset).watch * 1e-9
    kept = {}

    def saving(controls, nodes, temp, measure, label):
        def both(vectors):
            kept["levels"] = window_levels(vectors, names, watch)
            return measure(vectors)
        return run(controls, list(dict.fromkeys([*nodes, *names])), temp, both,
                   f"{label} nodes saved")

    session.run = saving
    try:
        found = point.measure(offset)
    finally:
        session.run = run
    return found, kept["levels"]


# ----------------------------------------------------------------------------
# Held state from an operating point
# ----------------------------------------------------------------------------

def held_state(lines, models_path, temp, vdd, inputs, nodeset, names):
    """Operating point with the inputs held, started from nodeset, V."""
    end = next(i for i, line in enumerate(lines) if line.strip().lower() == ".end")
    guesses = [f".nodeset {name}={level:.6f}" for name, level in nodeset.items()]
    text = [f"* {CELL} {CORNER} held state", *lines[1:end], *guesses, *lines[end:]]
    session = Session(text, models_path, cache_folder=None)
    spice = session.spice
    spice.select(session.title)
    spice.lines.clear()
    commands = [f"option temp={temp:.4f}", f"alter vvpwr = {vdd:.6f}", f"alter vvpb = {vdd:.6f}"]
    for pin, level in inputs.items():
        commands.append(f"alter @v_{pin.lower()}[pwl] = [ 0 {level:.6f} 1e-9 {level:.6f} ]")
    commands += ["save " + " ".join(names), "op"]
    for command in commands:
        spice.command(command)
    try:
        failed = [l for l in spice.lines if l.startswith("stderr") and "rror" in l]
        if failed:
            raise SpiceError("operating point failed: " + " | ".join(failed[:5]))
        session._echo(spice.lines, temp)
        levels = {}
        for name in names:
            value = spice.vector(name)
            if value.shape != (1,):
                raise SpiceError(f"operating point gave {value.shape} values for {name}")
            levels[name] = _volts(float(value[0]), name)
    finally:
        spice.command("destroy all")
    return levels


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

def vector_name(node, kind):
    return f"v({node.lower()})" if kind == "port" else f"v(xdut.{node.lower()})"


def wave_level(wave, at):
    return float(np.interp(at, [t for t, _ in wave.points], [v for _, v in wave.points]))


def study():
    started = time.perf_counter()
    kit, config = Kit(), settings()
    cell = load(CELL)
    corner = parse(CORNER)
    header_corner = nearest_shipped(corner, shipped())
    header = read_header(kit.liberty_path(header_corner.name), [CELL])
    loads = [index_2 for (_, _, _, table), (_, index_2) in header.grids[CELL].items()
             if table == "cell_rise" and index_2]
    if not loads:
        raise MeasureError(f"{CELL} has no cell_rise table in the {header_corner.name} header")
    load_pf = loads[0][0]
    push_out = header.violation_delay_degrade_pct / 100.0
    limits = limits_from(config)
    arc = cell.arc(ARC)

    # netlist and nodes
    netlist = ROOT / "build" / "extracted" / f"{CELL}.spice"
    ports, text = read_netlist(netlist, CELL)
    found = devices(text)
    kinds = node_kinds(found, ports)
    outputs = [pin for pin in cell.outputs if pin in ports]
    kinds.update({pin: "port" for pin in outputs})
    nodes = sorted(kinds, key=lambda n: (kinds[n] == "port", n))
    names = [vector_name(n, kinds[n]) for n in nodes]

    # session
    lines = circuit(cell, kit.models_path, corner.process, netlist, corner.vdd,
                    config["spice"]["options"], title=f"{CELL} {CORNER} history study")
    session = Session(lines, kit.models_path, cache_folder=None)
    bench = Bench(session, cell, corner.vdd, corner.temp, header.thresholds,
                  config["spice"]["max_step_ps"])

    # hold at every settle
    holds = []
    for settle in SETTLES_NS:
        hold = hold_point(bench, arc, load_pf, push_out, limits, settle)
        holds.append(hold)
        print(f"settle {settle:6.1f} ns: hold {hold.value * 1e3:9.2f} ps, "
              f"t0 {hold.t0 * 1e3:8.3f} ps, {hold.transients} transients", flush=True)

    # node levels at the first capture edge, boundary and t0 decks
    levels, reruns = {}, []
    for hold in holds:
        if hold.settle not in NODE_SETTLES_NS:
            continue
        point = hold.point
        limit = scaled(hold.t0, 1.0 + push_out)
        output, at_boundary = saved_run(point, hold.value, names)
        if output["delay"] is None or hold.probes[hold.value].residual is None:
            raise MeasureError(f"the boundary deck at {hold.settle} ns of settle has no delay")
        again = (output["delay"] - limit) * 1e3
        searched = hold.probes[hold.value].residual * 1e3
        reruns.append((hold.settle, "boundary", abs(again - searched)))
        reference, at_reference = saved_run(point, point.d, names)
        reruns.append((hold.settle, "t0", abs(reference["delay"] - hold.t0) * 1e3))
        plan = point.timeline(hold.value)
        levels[hold.settle] = {"boundary": at_boundary, "t0": at_reference, "watch": plan.watch,
                               "inputs": {pin: wave_level(wave, plan.watch)
                                          for pin, wave in plan.waves.items()}}
    for settle, deck, difference in reruns:
        if difference > RERUN_PS:
            raise MeasureError(f"the {deck} deck at {settle} ns of settle gave {difference:.4f} ps "
                               f"more or less with its nodes saved than in the search")

    # held state from the longest settle
    last = levels[max(NODE_SETTLES_NS)]
    held = held_state(lines, kit.models_path, corner.temp, corner.vdd, last["inputs"],
                      last["boundary"], names)

    return {"cell": cell, "corner": corner, "header": header_corner.name, "load": load_pf,
            "push_out": push_out, "limits": limits, "holds": holds, "levels": levels,
            "reruns": reruns, "held": held, "kinds": kinds, "nodes": nodes, "names": names,
            "devices": found, "transients": session.transients, "version": session.spice.version,
            "seconds": time.perf_counter() - started}


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def _row(*cells):
    return "| " + " | ".join(str(c) for c in cells) + " |"


def _rule(count):
    return "|" + "---|" * count


def _mv(volts, sign=""):
    return f"{round(volts * 1e3, 2) + 0.0:{sign}.2f}"


def _count(number, noun):
    if number == 0:
        return f"no {noun}"
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def _source():
    found = commit()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "uvhat", "validate"],
                             cwd=ROOT, capture_output=True, text=True)
    if changed.returncode != 0:
        return f"{found} (working tree state unknown)"
    return f"{found} with uncommitted changes" if changed.stdout.strip() else found


def report(result, command):
    holds, levels, kinds = result["holds"], result["levels"], result["kinds"]
    early, late = min(NODE_SETTLES_NS), max(NODE_SETTLES_NS)
    names = dict(zip(result["nodes"], result["names"]))
    d = holds[0].point.d
    text = [f"# History before the capture window of the {CELL} hold", "",
            f"Generated by `{command}` (validate/history_nodes.py), commit {_source()}.", ""]

    # study point
    text += ["## 1. Study point", "",
             "The constrained edge of the point and its bench are given in the following table.",
             "", _row("quantity", "value"), _rule(2),
             _row("cell and netlist", f"{CELL}, extracted (build/extracted)"),
             _row("corner", f"{CORNER} (thresholds and p from the {result['header']} header)"),
             _row("arc and table", f"{ARC} {TABLE}"),
             _row("related slew (CLK)", f"{RELATED_NS} ns"),
             _row("constrained slew (D)", f"{CONSTRAINED_NS} ns"),
             _row("output load", f"{result['load']} pF"),
             _row("push-out p", f"{result['push_out'] * 100:.0f} %"),
             _row("reference distance d", f"{d:.4f} ns at every settle"),
             _row("ngspice", result["version"]), "",
             "The settle is the time from the end of the last state-setting edge to the first "
             "edge of the capture window (`ready` of the bench's timeline). Only the settle is "
             "changed. The reference distance d keeps the library's 2 ns, and every settle "
             "measures its own t0 and searches cold from [-d, d] with the project's search. "
             "The run uses no cache, so that every figure comes from its own transient.", ""]

    # hold against settle
    text += ["## 2. Hold value against settle", "",
             "The hold value, its t0 and the transients of each settle are listed in the "
             "following table. The residual zero is the offset at which delay - t0 (1 + p), "
             "interpolated linearly between the last failing and the first passing offset of "
             "the 0.1 ps lattice, is zero. The published columns are the figures of UVHAT "
             "architecture, section 5.2.", "",
             _row("settle (ns)", "hold (ps)", "residual zero (ps)", "t0 (ps)",
                  "t0 confirmation (ps)", "transients", "published hold (ps)",
                  "published t0 (ps)"), _rule(8)]
    for hold in holds:
        zero = "none" if hold.zero is None else f"{hold.zero * 1e3:.2f}"
        text.append(_row(f"{hold.settle:g}", f"{hold.value * 1e3:.1f}", zero,
                         f"{hold.t0 * 1e3:.3f}", f"{hold.confirmation * 1e3:.4f}",
                         hold.transients, f"{PUBLISHED_HOLD[hold.settle]:.2f}",
                         f"{PUBLISHED_T0[hold.settle]:.2f}" if hold.settle in PUBLISHED_T0
                         else "not given"))
    misses = [f"{h.settle:g} ns hold" for h in holds
              if abs(h.value * 1e3 - PUBLISHED_HOLD[h.settle]) > AGREE_PS] + \
             [f"{h.settle:g} ns t0" for h in holds if h.settle in PUBLISHED_T0 and
              abs(h.t0 * 1e3 - PUBLISHED_T0[h.settle]) > AGREE_PS]
    shift = (holds[-1].value - holds[0].value) * 1e3
    text += ["", f"The hold moves by {shift:.1f} ps and t0 by "
             f"{(holds[-1].t0 - holds[0].t0) * 1e3:.3f} ps between {holds[0].settle:g} ns and "
             f"{holds[-1].settle:g} ns of settle."]
    if misses:
        text.append(f"The following figures differ from the published ones by more than "
                    f"{AGREE_PS} ps: {', '.join(misses)}.")
    else:
        text.append(f"Every hold value and t0 agrees with the published figure within "
                    f"{AGREE_PS} ps. The hold is found on the 0.1 ps lattice, and the published "
                    "hold values carry two decimals.")
    text.append("")

    # node levels
    watch = levels[early]["watch"]
    inputs = ", ".join(f"{pin} at {level * 1e3:.0f} mV"
                       for pin, level in sorted(levels[early]["inputs"].items()))
    text += ["## 3. Node levels at the first capture edge", "",
             f"The levels are read at the first edge of the capture window (the start of the D "
             f"ramp, at {watch:.3f} ns in the deck with {early:g} ns of settle), with {inputs}. "
             "They are taken from the search's deck at the boundary offset of each settle, run "
             "again with every node saved. The held level is the operating point with the "
             f"inputs at these levels and a .nodeset from the {late:g} ns levels. Every internal "
             "node of the subckt and Q are listed in the following table.", "",
             _row("node", "kind", "devices on the node (gate)", f"{early:g} ns (mV)",
                  f"{late:g} ns (mV)", "change (mV)", "held (mV)"), _rule(7)]
    for node in result["nodes"]:
        name = names[node]
        first, second = levels[early]["boundary"][name], levels[late]["boundary"][name]
        text.append(_row(node, kinds[node], ", ".join(node_devices(node, result["devices"])),
                         _mv(first), _mv(second), _mv(second - first, "+"),
                         _mv(result["held"][name])))
    moving = moved({n: levels[early]["boundary"][names[n]] for n in result["nodes"]},
                   {n: levels[late]["boundary"][names[n]] for n in result["nodes"]})
    text += ["", f"The nodes that move by more than {MOVE_MV:g} mV between {early:g} ns and "
             f"{late:g} ns of settle are listed in the following table, largest change first.",
             "", _row("node", "kind", f"{early:g} ns (mV)", f"{late:g} ns (mV)", "change (mV)",
                      "held (mV)"), _rule(6)]
    for node, first, second in moving:
        text.append(_row(node, kinds[node], _mv(first * 1e-3), _mv(second * 1e-3),
                         _mv((second - first) * 1e-3, "+"), _mv(result["held"][names[node]])))
    counts = {kind: sum(kinds[node] == kind for node, _, _ in moving) for kind in KIND_RULES}
    text += ["", f"The moving nodes comprise {_count(counts['stack'], 'stack node')}, "
             f"{_count(counts['storage'], 'storage or feedback node')}, "
             f"{_count(counts['driven'], 'driven node')} and "
             f"{_count(counts['port'], 'output')}."]
    spread = max(abs(levels[s]["boundary"][n] - levels[s]["t0"][n]) * 1e3
                 for s in NODE_SETTLES_NS for n in result["names"])
    text += [f"The same levels read from the t0 deck (offset d) differ from the boundary deck "
             f"by at most {spread:.3f} mV, because the capture window has not begun.", ""]

    # node kinds
    text += ["## 4. Node kinds", "",
             "The kind of each node is read from the MOS devices of the extracted subckt by "
             "the rules listed in the following table.", "", _row("kind", "rule"), _rule(2)]
    text += [_row(kind, rule) for kind, rule in KIND_RULES.items()]
    text.append("")

    # run
    worst = max(difference for _, _, difference in result["reruns"])
    text += ["## 5. Run", "",
             "The run is summarised in the following table.", "",
             _row("quantity", "value"), _rule(2),
             _row("transients", result["transients"]),
             _row("operating points", 1),
             _row("wall time", f"{result['seconds']:.0f} s, one ngspice thread"),
             _row("searches stopped at the step cap",
                  sum(hold.log["capped"] for hold in holds)),
             _row("decks run again with nodes saved", len(result["reruns"])),
             _row("largest difference of a run again from its search or t0 run",
                  f"{worst:.2e} ps (limit {RERUN_PS} ps)"), ""]
    return "\n".join(text)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="dfrtp_4 hold and internal nodes against "
                                                 "settle time at ss_125C_1v60")
    parser.add_argument("--report", type=Path, default=REPORT)
    args = parser.parse_args(argv)
    command = " ".join(["python3", "validate/history_nodes.py",
                        *(sys.argv[1:] if argv is None else argv)])
    try:
        result = study()
    except (MeasureError, NetlistError, SpiceError) as error:
        print(f"history_nodes: {error}", file=sys.stderr)
        return 1
    text = report(result, command)
    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
