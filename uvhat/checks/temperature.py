# ----------------------------------------------------------------------------
# temperature.py : in-session temperature against a fresh batch deck
# ----------------------------------------------------------------------------

import argparse
import itertools
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path
from string import Template

import numpy as np

from uvhat import cells
from uvhat.checks import failed_lines, result_lines
from uvhat.corner import parse as parse_corner
from uvhat.kit import Kit
from uvhat.ngspice import Session
from uvhat.testbench import circuit, read_netlist

DECKS    = Path(__file__).resolve().parent / "decks"
SETTINGS = Path(__file__).resolve().parent.parent / "settings.toml"

CELL         = "sky130_fd_sc_hd__dlxtp_1"
CORNER       = "ss_125C_1v60"
FIRST_TEMP   = 27.0
LIMIT        = 0.05
RAMP_NS      = 0.1
GATE_FALL_NS = 1.0
DATA_FALL_NS = 3.0
# Hold the state for 1 us, because 20 ns after the last edge the supply current
# is still a settling tail that differs by under 2 % between 27 C and 125 C.
HOLD_NS      = 1000.0
HOLD_STEP_NS = 1.0
WINDOW_NS    = 2.0
LOAD         = 1e-15
BAND         = 0.10
RUN_LIMIT_S  = 300

LOADS  = itertools.count(1)
RESULT = re.compile(r"result\s+(\w+)(?:[ \t]+(\S+))?\s*")
TEMP   = re.compile(r"Doing analysis at TEMP\s*=\s*([-+0-9.eE]+)")


class CheckError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def stimulus():
    """Waveforms as (time, fraction of vdd) and the stop time; Q held at 1 with GATE low."""
    ramp = RAMP_NS * 1e-9
    gate_fall, data_fall = GATE_FALL_NS * 1e-9, DATA_FALL_NS * 1e-9
    waves = {"GATE": [(0.0, 1.0), (gate_fall, 1.0), (gate_fall + ramp, 0.0)],
             "D":    [(0.0, 1.0), (data_fall, 1.0), (data_fall + ramp, 0.0)]}
    stop = data_fall + ramp + HOLD_NS * 1e-9
    return waves, stop


def pwl(wave, vdd):
    return " ".join(f"{t:.12g} {level * vdd:.6g}" for t, level in wave)


def settings():
    data = tomllib.loads(SETTINGS.read_text())
    return data["spice"]["options"]


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def average(time, values, start, stop):
    """Trapezoidal mean of values over [start, stop]."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.size < 2 or time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise CheckError(f"the run covers {time[0] if time.size else 'no'} to "
                         f"{time[-1] if time.size else 'no'} s, not {start} to {stop} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, values)
    return float(np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2) / (stop - start))


def session_currents(cell, corner, models, netlist_path):
    """VPWR current in one session: a run at 27 C, then the held state at the corner."""
    options, step = settings(), HOLD_STEP_NS * 1e-9
    waves, stop = stimulus()
    title = f"{cell.name} {corner.process} temperature check {next(LOADS)}"
    lines = circuit(cell, models, corner.process, netlist_path, corner.vdd, options, title)
    session = Session(lines, models)
    output = cell.outputs[0].lower()
    controls = [*(f"alter @v_{pin.lower()}[pwl] = [ {pwl(wave, corner.vdd)} ]"
                  for pin, wave in waves.items()),
                f"alter c_{output} = {LOAD:.6g}",
                f"tran {step:.6g} {stop:.12g} 0 {step:.6g}"]
    window = stop - WINDOW_NS * 1e-9

    def measure(vectors):
        return {"current": average(vectors["time"], vectors["i(vvpwr)"], window, stop),
                "held":    float(np.interp(window, vectors["time"], vectors[f"v({output})"]))}

    currents = {}
    for temp in (FIRST_TEMP, corner.temp):
        values, echoed = session.run(controls, ["i(vvpwr)", f"v({output})"], temp, measure,
                                     label=f"temperature check {cell.name} held Q=1 {temp:g}C")
        if abs(echoed - temp) > 0.01:
            raise CheckError(f"session analysis ran at {echoed} C, requested {temp} C")
        held(values["held"], corner.vdd, f"session run at {temp:g} C")
        currents[temp] = values["current"]
    return currents[corner.temp], currents[FIRST_TEMP]


def held(level, vdd, where):
    if level is None or not abs(level - vdd) <= BAND * vdd:
        raise CheckError(f"{where} did not hold Q = 1 (Q at {level} V)")


# ----------------------------------------------------------------------------
# Fresh deck
# ----------------------------------------------------------------------------

def fresh_deck(cell, corner, models, netlist_path):
    options, step = settings(), HOLD_STEP_NS * 1e-9
    waves, stop = stimulus()
    ports, netlist = read_netlist(netlist_path, cell.name)
    output = cell.outputs[0].lower()
    sources = [f"v_{pin.lower()} {pin.lower()} 0 pwl({pwl(wave, corner.vdd)})"
               for pin, wave in waves.items()]
    return Template((DECKS / "temperature.sp").read_text()).substitute(
        title=f"{cell.name} held state at {corner.name}", models=models,
        process=corner.process, netlist=netlist, vdd=f"{corner.vdd:.6g}",
        sources="\n".join(sources), output=output, load=f"{LOAD:.6g}",
        ports=" ".join(p.lower() for p in ports), cell=cell.name, options=options,
        temp=f"{corner.temp:.4f}", step=f"{step:.6g}", stop=f"{stop:.12g}",
        max_step=f"{step:.6g}", window=f"{stop - WINDOW_NS * 1e-9:.12g}")


def start_fresh(text, folder):
    folder = Path(folder)
    (folder / "temperature.sp").write_text(text)
    # ngspice sets its own OpenMP thread count; only .spiceinit reaches it in time
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        return subprocess.Popen(["ngspice", "-b", "temperature.sp"], cwd=folder,
                                env=environment, stdout=subprocess.PIPE,
                                stderr=subprocess.PIPE, text=True, errors="replace")
    except FileNotFoundError:
        raise CheckError("ngspice is not on the path") from None


def finish_fresh(process, limit=RUN_LIMIT_S):
    try:
        stdout, stderr = process.communicate(timeout=limit)
    except subprocess.TimeoutExpired:
        process.kill()
        process.communicate()
        raise CheckError(f"ngspice ran longer than the {limit} s limit") from None
    if process.returncode != 0:
        tail = " | ".join(stderr.strip().splitlines()[-3:])
        raise CheckError(f"ngspice exited with status {process.returncode}: {tail}")
    return stdout + "\n" + stderr


def read_fresh(output, temp):
    """Averaged VPWR current and final Q of the fresh deck."""
    failed = failed_lines(output)
    if failed:
        raise CheckError("fresh simulation failed: " + " | ".join(failed[:3]))
    temps = [float(m.group(1)) for m in TEMP.finditer(output)]
    if len(temps) != 1 or abs(temps[0] - temp) > 0.01:
        raise CheckError(f"fresh deck reported analysis temperatures {temps}, requested {temp} C")

    found = {}
    for line in result_lines(output):
        match = RESULT.fullmatch(line)
        if match is None or match.group(1) not in ("current", "held"):
            raise CheckError(f"garbled ngspice result line: {line!r}")
        if match.group(1) in found:
            raise CheckError(f"ngspice result line repeated: {line!r}")
        try:
            found[match.group(1)] = float(match.group(2))
        except (TypeError, ValueError):
            raise CheckError(f"garbled ngspice result line: {line!r}") from None
    for name in ("current", "held"):
        if name not in found:
            raise CheckError(f"fresh deck printed no {name}")
    return found["current"], found["held"]


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def compare(session, fresh, limit=LIMIT):
    """Difference of the session current relative to the fresh one, and the verdict."""
    for name, value in (("session", session), ("fresh", fresh)):
        if value is None or not math.isfinite(value):
            raise CheckError(f"{name} current is {value}, not a finite number")
        if value == 0.0:
            raise CheckError(f"{name} current is zero")
    difference = abs(session - fresh) / abs(fresh)
    return difference, difference <= limit


def judge(session, fresh, first, limit=LIMIT):
    """Session against fresh within limit, and the 27 C run outside it."""
    difference, agreed = compare(session, fresh, limit)
    spread, _ = compare(first, fresh, limit)
    reason = ""
    if not agreed:
        reason = f"session and fresh deck differ by more than {limit * 100:g} %"
    elif spread <= limit:
        reason = (f"the {FIRST_TEMP:g} C run lies within {limit * 100:g} % of the corner, "
                  "so the held state cannot show a wrong temperature")
    return difference, spread, reason


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run(extracted):
    corner = parse_corner(CORNER)
    cell = cells.load(CELL)
    models = Kit().models_path
    netlist_path = Path(extracted) / f"{CELL}.spice"
    read_netlist(netlist_path, CELL)

    with tempfile.TemporaryDirectory(prefix="uvhat_temperature_") as folder:
        process = start_fresh(fresh_deck(cell, corner, models, netlist_path), folder)
        try:
            session, first = session_currents(cell, corner, models, netlist_path)
        except BaseException:
            process.kill()
            process.communicate()
            raise
        output = finish_fresh(process)
    fresh, level = read_fresh(output, corner.temp)
    held(level, corner.vdd, "fresh deck")
    return session, fresh, first


def main(argv) -> int:
    parser = argparse.ArgumentParser(prog="uvhat check-temperature",
                                     description="in-session temperature check")
    parser.add_argument("--extracted", default="build/extracted",
                        help="folder of the extracted CELL.spice netlists")
    try:
        options = parser.parse_args(argv)
    except SystemExit as exit:
        return exit.code

    print(f"{CELL} at {CORNER}, GATE low holding Q = 1 with D = 0, "
          f"VPWR current averaged over the last {WINDOW_NS:g} ns of a {HOLD_NS:g} ns hold")
    try:
        session, fresh, first = run(options.extracted)
        difference, spread, reason = judge(session, fresh, first)
    except Exception as error:
        print(f"FAIL  {type(error).__name__}: {error}")
        return 1

    rows = [(f"session, first run at {FIRST_TEMP:g} C", f"{first:.6e} A"),
            (f"session at {CORNER}", f"{session:.6e} A"),
            (f"fresh deck at {CORNER}", f"{fresh:.6e} A"),
            ("session against fresh", f"{difference * 100:.3f} % (limit {LIMIT * 100:g} %)"),
            (f"{FIRST_TEMP:g} C run against fresh", f"{spread * 100:.1f} % (must exceed the limit)")]
    for label, value in rows:
        print(f"  {label:<32} {value}")
    print(f"FAIL  {reason}" if reason else "PASS")
    return 1 if reason else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
