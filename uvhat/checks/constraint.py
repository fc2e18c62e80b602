# ----------------------------------------------------------------------------
# constraint.py : independent constraint check in fresh batch decks
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from string import Template

from liberty.parser import parse_liberty

from uvhat import cells
from uvhat.cells import HISTORIES, HISTORY, PULSE_TYPE
from uvhat.checks import failed_lines, result_lines
from uvhat.corner import parse as parse_corner
from uvhat.kit import Kit
from uvhat.pending import covered, pending_keys
from uvhat.tables import Table, TableError
from uvhat.testbench import read_netlist

DECKS    = Path(__file__).resolve().parent / "decks"
SETTINGS = Path(__file__).resolve().parent.parent / "settings.toml"

TABLES = ("rise_constraint", "fall_constraint")

# cell, constrained pin, timing_type and the tables tried in order; a clock
# gate's hold is checked on its fall_constraint, where a late enable fall can
# cut GCLK short, and the flop's min_pulse_width on its clock's low pulse
CHECKS = (
    ("sky130_fd_sc_hd__dfrtp_4",   "D",       "setup_rising",    TABLES),
    ("sky130_fd_sc_hd__dfrtp_4",   "D",       "hold_rising",     TABLES),
    ("sky130_fd_sc_hd__dfrtp_4",   "RESET_B", "recovery_rising", ("rise_constraint",)),
    ("sky130_fd_sc_hd__dfrtp_4",   "RESET_B", "removal_rising",  ("rise_constraint",)),
    ("sky130_fd_sc_hd__dfrtp_4",   "CLK",     "min_pulse_width", ("fall_constraint",)),
    ("sky130_fd_sc_hd__dlxtp_1",   "D",       "setup_falling",   TABLES),
    ("sky130_fd_sc_hd__dlxtp_1",   "D",       "hold_falling",    TABLES),
    ("sky130_fd_sc_hd__dlclkp_1",  "GATE",    "setup_rising",    TABLES),
    ("sky130_fd_sc_hd__dlclkp_1",  "GATE",    "setup_rising",    ("fall_constraint",)),
    ("sky130_fd_sc_hd__dlclkp_1",  "GATE",    "hold_rising",     ("fall_constraint",)),
    ("sky130_fd_sc_hd__sdlclkp_4", "GATE",    "setup_rising",    TABLES),
    ("sky130_fd_sc_hd__sdlclkp_4", "GATE",    "setup_rising",    ("fall_constraint",)),
    ("sky130_fd_sc_hd__sdlclkp_4", "GATE",    "hold_rising",     ("fall_constraint",)),
    ("sky130_fd_sc_hd__sdlclkp_4", "SCE",     "setup_rising",    ("rise_constraint",)),
    ("sky130_fd_sc_hd__sdlclkp_4", "SCE",     "hold_rising",     ("fall_constraint",)),
)

# points checked beside the middle one: corner, cell, constrained pin,
# timing_type, table, and the related and constrained slews in ns,
# interpolated in the table
SS = "ss_125C_1v60"
FIXED = (
    (SS, "sky130_fd_sc_hd__dfrtp_4",  "D",    "hold_rising",   "fall_constraint", 0.052, 4.1),
    (SS, "sky130_fd_sc_hd__dlxtp_1",  "D",    "hold_falling",  "rise_constraint", 4.6,   4.7),
    (SS, "sky130_fd_sc_hd__dlxtp_1",  "D",    "setup_falling", "fall_constraint", 0.05,  0.13),
    (SS, "sky130_fd_sc_hd__dlclkp_1", "GATE", "hold_rising",   "fall_constraint", 4.6,   4.7),
)

# history branches of a setup or hold point: a flop's, and a latch's or
# clock gate's
BRANCHES       = ("fresh", "held")
LATCH_BRANCHES = ("written", "closed", "held")
CELL_WORDS     = {"ff": "flop", "latch": "latch", "clock_gate": "clock gate"}

# Set these slave nodes with .nodeset in a flop's held branch. They are read
# from the extracted subckt: a_1108_47 joins the slave's transmission gate
# and feedback and carries Q, a_1283_21 is the NAND with RESET_B that drives
# the output inverter and the feedback, and the master follows D while CLK
# is low. The level is Q's (1) or its complement (0).
HELD_NODES = {
    "sky130_fd_sc_hd__dfrtp_4": (("a_1108_47", 1),
                                 ("a_1283_21", 0),
                                 ("Q",         1)),
}

PENDING     = "signoff/pending"
STEP_PS     = 1.0
STEPS       = 6
LIMIT_PS    = 3.0
SKEW_PS     = 0.1
DISTANCE_NS = 2.0
GAP_NS      = 1.0
SETTLE_NS   = 2.0
TAIL_NS     = 10.0
BAND        = 0.10
SETTLED     = 0.05
HIGH_NS     = 3.0
PULSE       = 0.90
READ_V      = 1e-5
RUN_LIMIT_S = 300
SPARE_NS    = 2.0
NARROW_PS   = 0.001
FAST_NS     = 0.05
CLOSED_NS   = 5.0
WRITE_NS    = 0.3

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
LOAD_AXIS    = "total_output_net_capacitance"
TIME_UNITS   = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}
LOAD_UNITS   = {"ff": 1e-15, "pf": 1e-12}

MEASURES = ("skew", "edge_q", "data_q", "settle", "late_high", "late_low",
            "high", "low", "start", "final")
REQUIRED = ("skew", "high", "low", "start", "final")
GATED    = ("clock_fall", "top", "pulse_low", "out_fall")
OPPOSITE = ("opposite",)
STORED   = ("stored",)
RESULT   = re.compile(r"result\s+(\d+)\s+(\w+)(?:[ \t]+(\S+))?\s*")
TEMP     = re.compile(r"Doing analysis at TEMP\s*=\s*([-+0-9.eE]+)")

WIDTH_MEASURES = ("width", "lead_q", "trail_q", "settle", "late_high", "late_low", "start",
                  "final")
WIDTH_REQUIRED = ("width", "start", "final")


class CheckError(RuntimeError):
    pass


class LeftOut(CheckError):
    """Neither constraint table of an arc is in the library."""


# ----------------------------------------------------------------------------
# Kinds
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Kind:
    flop:        bool
    setup:       bool
    rising:      bool
    data_rising: bool = True
    gate:        bool = False
    clear:       bool = False
    pulse:       bool = False
    history:     str = None
    level:       float = None

    @classmethod
    def of(cls, cell_kind, timing_type, table="rise_constraint", history=None, level=None):
        """Kind of one deck; a history is given for every deck but a pulse width's, a
        data level for recovery, removal and pulse width alone."""
        if cell_kind not in ("ff", "latch", "clock_gate"):
            raise CheckError(f"cell kind {cell_kind!r} is not ff, latch or clock_gate")
        if table not in TABLES:
            raise CheckError(f"table {table!r} is neither {' nor '.join(TABLES)}")
        if timing_type == PULSE_TYPE:
            return cls.of_pulse(cell_kind, table, history, level)
        match = re.fullmatch(r"(setup|hold|recovery|removal)_(rising|falling)", timing_type)
        if match is None:
            raise CheckError(f"timing_type {timing_type!r} is not a setup, hold, recovery, "
                             f"removal or {PULSE_TYPE} type")
        clear = match.group(1) in ("recovery", "removal")
        if clear:
            if cell_kind != "ff":
                raise CheckError(f"{timing_type} applies to a flop, not a {cell_kind}")
            if table != "rise_constraint":
                raise CheckError(f"{timing_type} is timed on the clear pin's release, "
                                 f"a rise_constraint, not {table}")
            if history not in HISTORIES:
                raise CheckError(f"{timing_type} needs a history of the cleared state, "
                                 f"{' or '.join(HISTORIES)}, not {history!r}")
            if level != 1:
                raise CheckError(f"{timing_type} needs the data level 1, which the flop "
                                 f"captures, not {level!r}")
        else:
            names, cell = branches(cell_kind), CELL_WORDS[cell_kind]
            if history not in names:
                raise CheckError(f"{timing_type} of a {cell} needs a history branch, "
                                 f"{', '.join(names[:-1])} or {names[-1]}, not {history!r}")
            if level is not None:
                raise CheckError(f"{timing_type} takes no data level")
        return cls(cell_kind == "ff", match.group(1) in ("setup", "recovery"),
                   match.group(2) == "rising", table == "rise_constraint",
                   cell_kind == "clock_gate", clear, history=history,
                   level=None if level is None else float(level))

    @classmethod
    def of_pulse(cls, cell_kind, table, history, level):
        high = table == "rise_constraint"
        if cell_kind == "clock_gate":
            raise CheckError(f"{PULSE_TYPE} of a clock gate is not checked")
        if cell_kind == "latch" and not high:
            raise CheckError(f"a latch opens on a high pulse; its {PULSE_TYPE} has no {table}")
        if history is not None:
            raise CheckError(f"{PULSE_TYPE} takes no history, not {history!r}")
        if level not in (0, 1):
            raise CheckError(f"{PULSE_TYPE} needs the data level 0 or 1, not {level!r}")
        return cls(cell_kind == "ff", False, high, level == 1, pulse=True, level=float(level))

    @property
    def name(self):
        cell = "clock gate" if self.gate else "flop" if self.flop else "latch"
        if self.pulse:
            return f"{cell} {'high' if self.rising else 'low'} pulse, data {self.level:g}"
        if self.clear:
            return f"{cell} {'recovery' if self.setup else 'removal'}, history {self.history}"
        return (f"{cell} {'setup' if self.setup else 'hold'}, "
                f"data {'rising' if self.data_rising else 'falling'}, history {self.history}")

    @property
    def data_edge(self):
        return "rise" if self.data_rising else "fall"

    @property
    def old_level(self):
        """Level of D before its edge in the capture window."""
        return 0.0 if self.data_rising else 1.0

    @property
    def new_level(self):
        return 1.0 - self.old_level

    @property
    def output_edge(self):
        """Output edge of a capture; for a latch hold or a removal, of the failure."""
        if self.gate or self.clear:
            return "rise"
        if self.pulse:
            return "rise" if self.level == 1.0 else "fall"
        flop_hold = self.flop and not self.setup
        return "rise" if self.data_rising != flop_hold else "fall"

    @property
    def start_level(self):
        """Level of D, and of a flop's or latch's output, at time 0 and at the watch time."""
        if self.clear:
            return self.old_level
        return self.new_level if self.flop and not self.setup else self.old_level

    @property
    def captured_level(self):
        """Output level of a passing run; for a clock gate, the GATE level it latches."""
        if self.pulse:
            return self.level
        return self.new_level if self.setup else self.old_level

    @property
    def related_levels(self):
        """Idle and active level of the related pin, as fractions of vdd."""
        return (0.0, 1.0) if self.rising else (1.0, 0.0)

    @property
    def output_start(self):
        """Output level at the watch time; a clock gate's output is low while CLK is low,
        and a cleared flop's Q is low."""
        if self.pulse:
            return 1.0 - self.level
        return 0.0 if self.gate or self.clear else self.start_level

    @property
    def enables(self):
        """A clock gate whose captured enable is high, so that GCLK must pulse."""
        return self.gate and self.captured_level == 1.0

    @property
    def clocked(self):
        """A flop whose state is clocked in before the window."""
        return self.flop and self.history != "held"

    @property
    def branch(self):
        """A setup or hold deck, one history branch of its point."""
        return not (self.clear or self.pulse)

    @property
    def fresh(self):
        """A flop branch whose stored value is written by the cell's own active edge."""
        return self.branch and self.history == "fresh"

    @property
    def written(self):
        """A latch or clock-gate branch whose stored value is written through the opened
        latch after the other value was held."""
        return self.branch and self.history == "written"

    @property
    def opposite_first(self):
        """A fresh flop, which clocks in the opposite value before the stored one."""
        return self.fresh and self.flop

    @property
    def nodeset(self):
        """A held flop, whose stored value is set by .nodeset."""
        return self.branch and self.flop and self.history == "held"

    @property
    def data_start(self):
        """Level of the constrained pin at time 0."""
        if self.written:
            return self.new_level
        return 1.0 - self.start_level if self.opposite_first else self.old_level

    @property
    def leading(self):
        """The output of a pulse-width deck moves at the pulse's leading edge: a rising-edge
        flop's high pulse and a latch's high pulse."""
        return self.pulse and self.rising

    @property
    def pulse_edges(self):
        """Leading and trailing edge of a pulse."""
        return ("rise", "fall") if self.rising else ("fall", "rise")

    @property
    def history_measures(self):
        """Measures of the history before the window, every one required."""
        return OPPOSITE if self.opposite_first else STORED if self.written else ()

    @property
    def measures(self):
        if self.pulse:
            return WIDTH_MEASURES
        if self.gate:
            return MEASURES + GATED + self.history_measures
        return MEASURES + self.history_measures

    @property
    def required(self):
        if self.pulse:
            return WIDTH_REQUIRED
        if self.gate:
            return REQUIRED + ("clock_fall",) + self.history_measures
        return REQUIRED + self.history_measures


def branches(cell_kind):
    """History branches of a setup or hold point of one cell kind."""
    if cell_kind not in ("ff", "latch", "clock_gate"):
        raise CheckError(f"cell kind {cell_kind!r} is not ff, latch or clock_gate")
    return BRANCHES if cell_kind == "ff" else LATCH_BRANCHES


# ----------------------------------------------------------------------------
# Liberty point
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    cell:         str
    timing_type:  str
    related_pin:  str
    related_slew: float
    data_slew:    float
    value:        float
    degrade:      float
    load:         float
    table:        str = "rise_constraint"


def value_of(value):
    return getattr(value, "value", value)


def one(groups, what, path):
    if not groups:
        raise CheckError(f"{path}: no {what}")
    if len(groups) > 1:
        raise CheckError(f"{path}: {what} appears {len(groups)} times")
    return groups[0]


def named(group, kind, name):
    return [g for g in group.get_groups(kind) if g.args and value_of(g.args[0]) == name]


def axis(table, name, template, where, path):
    for source in (table, template):
        if source is None or not source.get_attributes(name):
            continue
        try:
            return [float(v) for v in source.get_array(name).flatten()]
        except (ValueError, TypeError):
            raise CheckError(f"{path}: {where} has a malformed {name}") from None
    raise CheckError(f"{path}: {where} lacks {name}")


def middle_index(index_1, index_2):
    """Row and column of the checked point: index n // 2 of each axis."""
    return len(index_1) // 2, len(index_2) // 2


def narrowest(slew):
    """Narrowest pulse that reaches both rails, 50 % to 50 %: the full ramp."""
    return slew / 0.6


def pulse_index(slews, widths, tolerance):
    """Index of the checked pulse width: the smallest slew whose width is above the
    narrowest pulse, else the middle one."""
    rails = [narrowest(slew) for slew in slews]
    below = [i for i, (width, r) in enumerate(zip(widths, rails)) if width < r - tolerance]
    if below:
        i = below[0]
        raise CheckError(f"width {widths[i]:g} at slew {slews[i]:g} is below the narrowest "
                         f"pulse {rails[i]:g}")
    above = [i for i, (width, r) in enumerate(zip(widths, rails)) if width > r + tolerance]
    return above[0] if above else len(slews) // 2


def pulse_entry(table, index_1, time_scale, where, path):
    """Slew and width in seconds of the checked entry of a one-axis pulse-width table."""
    if table.get_attributes("index_2"):
        raise CheckError(f"{path}: {where} has an index_2; a pulse width has one axis")
    if not index_1:
        raise CheckError(f"{path}: {where} has an empty axis")
    try:
        values = table.get_array("values")
    except (KeyError, ValueError, TypeError):
        raise CheckError(f"{path}: {where} lacks readable values") from None
    if values.shape != (1, len(index_1)):
        raise CheckError(f"{path}: {where} values are {values.shape}, "
                         f"index_1 holds {len(index_1)}")
    widths = [float(v) for v in values[0]]
    try:
        i = pulse_index(index_1, widths, NARROW_PS * 1e-12 / time_scale)
    except CheckError as error:
        raise CheckError(f"{path}: {where}: {error}") from None
    return index_1[i] * time_scale, widths[i] * time_scale


def unit(library, name, units, path):
    value = library.get(name)
    if name == "capacitive_load_unit":
        values = library.get_attributes(name)
        if len(values) != 1 or len(values[0]) != 2:
            raise CheckError(f"{path}: library lacks a capacitive_load_unit")
        scale, word = values[0]
        factor = units.get(str(value_of(word)).lower())
        if factor is None:
            raise CheckError(f"{path}: capacitive_load_unit {word} is not ff or pf")
        return float(scale) * factor
    if value is None or str(value_of(value)) not in units:
        raise CheckError(f"{path}: library {name} is missing or unknown ({value})")
    return units[str(value_of(value))]


def output_load(library, cell, outputs, path):
    templates = {value_of(g.args[0]): g for g in library.get_groups("lu_table_template") if g.args}
    loads = []
    for output in outputs:
        pin = one(named(cell, "pin", output), f"pin {output}", path)
        for timing in pin.get_groups("timing"):
            for table in timing.groups:
                if table.group_name not in DELAY_TABLES:
                    continue
                where = f"pin {output} {table.group_name}"
                template = templates.get(value_of(table.args[0])) if table.args else None
                if template is None:
                    raise CheckError(f"{path}: {where} names no lu_table_template of the library")
                variables = [value_of(template.get(f"variable_{i}")) for i in (1, 2, 3)]
                if LOAD_AXIS not in variables:
                    raise CheckError(f"{path}: {where} has no {LOAD_AXIS} axis")
                index = f"index_{variables.index(LOAD_AXIS) + 1}"
                loads += axis(table, index, template, where, path)
    if not loads:
        raise CheckError(f"{path}: outputs {', '.join(outputs)} have no delay tables")
    return min(loads)


def read_point(path, cell, timing_type, related_pin, outputs, data_pin="D", tables=TABLES,
               at=None):
    """Checked point of the first table present: the middle grid point, or the related
    and constrained slews at, in ns, interpolated in the table."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"Liberty file {path} does not exist")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise CheckError(f"{path} does not parse as Liberty: {error}") from None

    time_scale = unit(library, "time_unit", TIME_UNITS, path)
    load_scale = unit(library, "capacitive_load_unit", LOAD_UNITS, path)
    group = one(named(library, "cell", cell), f"cell {cell}", path)
    pin = one(named(group, "pin", data_pin), f"pin {data_pin} of {cell}", path)

    # constraint group
    timings = [t for t in pin.get_groups("timing")
               if value_of(t.get("related_pin")) == related_pin
               and value_of(t.get("timing_type")) == timing_type]
    where = f"{cell} pin {data_pin} {timing_type} to {related_pin}"
    if not timings:
        raise LeftOut(f"{path}: no timing group {where}")
    timing = one(timings, f"timing group {where}", path)

    # first table present, rise_constraint before fall_constraint by default
    unknown = [name for name in tables if name not in TABLES]
    if not tables or unknown:
        raise CheckError(f"tables {tables} are not drawn from {', '.join(TABLES)}")
    present = [name for name in tables if timing.get_groups(name)]
    if not present:
        raise LeftOut(f"{path}: {where} holds no {' or '.join(tables)}")
    name = present[0]
    degrade = timing.get("violation_delay_degrade_pct")
    if degrade is None:
        raise CheckError(f"{path}: {where} lacks violation_delay_degrade_pct")
    table = one(timing.get_groups(name), f"{name} in {where}", path)

    # grid point
    where = f"{where} {name}"
    index_1 = axis(table, "index_1", None, where, path)
    if timing_type == PULSE_TYPE:
        slew, value = pulse_entry(table, index_1, time_scale, where, path)
        return Point(cell=cell, timing_type=timing_type, related_pin=related_pin,
                     related_slew=slew, data_slew=slew, value=value,
                     degrade=float(value_of(degrade)) / 100.0,
                     load=output_load(library, group, outputs, path) * load_scale,
                     table=name)
    index_2 = axis(table, "index_2", None, where, path)
    if not index_1 or not index_2:
        raise CheckError(f"{path}: {where} has an empty axis")
    try:
        values = table.get_array("values")
    except (KeyError, ValueError, TypeError):
        raise CheckError(f"{path}: {where} lacks readable values") from None
    if values.shape != (len(index_1), len(index_2)):
        raise CheckError(f"{path}: {where} values are {values.shape}, "
                         f"indices {len(index_1)} by {len(index_2)}")
    if at is None:
        row, column = middle_index(index_1, index_2)
        related, constrained, value = index_1[row], index_2[column], float(values[row, column])
    else:
        related, constrained = (slew * 1e-9 / time_scale for slew in at)
        value = interpolated(library, table, index_1, index_2, values, related, constrained,
                             where, path)

    return Point(cell=cell, timing_type=timing_type, related_pin=related_pin,
                 related_slew=related * time_scale,
                 data_slew=constrained * time_scale,
                 value=value * time_scale,
                 degrade=float(value_of(degrade)) / 100.0,
                 load=output_load(library, group, outputs, path) * load_scale,
                 table=name)


def interpolated(library, table, index_1, index_2, values, related, constrained, where, path):
    """Value of a constraint table at two slews in library units, as OpenSTA reads it."""
    templates = [g for g in library.get_groups("lu_table_template")
                 if table.args and g.args and value_of(g.args[0]) == value_of(table.args[0])]
    template = one(templates, f"lu_table_template of {where}", path)
    variables = [value_of(template.get(f"variable_{i}")) for i in (1, 2)]
    if variables != ["related_pin_transition", "constrained_pin_transition"]:
        raise CheckError(f"{path}: {where} has variables {variables}, not "
                         "related_pin_transition and constrained_pin_transition")
    try:
        return Table(index_1, index_2, values).at(related, constrained)
    except TableError as error:
        raise CheckError(f"{path}: {where}: {error}") from None


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Probe:
    offset:   float
    related:  list
    data:     list
    watch:    float
    stop:     float
    fall:     float = None
    opposite: float = None
    stored:   float = None


def clear_state(kind, related_ramp):
    """State-setting waveforms of a recovery or removal run, as (time, fraction of vdd),
    and the watch time."""
    settle = SETTLE_NS * 1e-9
    idle, active = kind.related_levels
    related = [(0.0, idle)]
    data    = [(0.0, kind.data_start)]
    t = GAP_NS * 1e-9

    # state pulse, none in a held history
    if kind.clocked:
        related += [(t, idle), (t + related_ramp, active)]
        t += 2 * related_ramp + settle
        related += [(t, active), (t + related_ramp, idle)]
        t += related_ramp

    return related, data, t + settle


def related_pulse(related, t, idle, active):
    """One pulse of the related pin at the fast slew from t, active for the settle
    time; returns its end."""
    fast, high = FAST_NS * 1e-9 / 0.6, SETTLE_NS * 1e-9
    related += [(t, idle), (t + fast, active), (t + fast + high, active),
                (t + 2 * fast + high, idle)]
    return t + 2 * fast + high


def latch_state(kind, related, data, t):
    """Closed phase of a latch or clock gate from t, in its closed or written history;
    returns the watch time and the time at which the stored new value is read."""
    settle, fast = SETTLE_NS * 1e-9, FAST_NS * 1e-9 / 0.6
    idle, active = kind.related_levels

    # closed phase
    related += [(t, idle), (t + fast, active)]
    shut = t + fast
    opening = shut + CLOSED_NS * 1e-9
    related += [(opening, active), (opening + fast, idle)]
    opened = opening + fast
    if not kind.written:
        return opened + settle, None

    # old value: a latch's D moves while it is closed, a clock gate's enable
    # once the clock has fallen
    start = opened + WRITE_NS * 1e-9 if kind.gate else shut + settle
    data += [(start, kind.new_level), (start + fast, kind.old_level)]
    watch = start + fast + settle if kind.gate else opened + settle
    return watch, opening


def state(kind, related_ramp):
    """State-setting waveforms of every run, as (time, fraction of vdd), the watch time,
    the time at which a fresh flop's output is read at the opposite value, and the time
    at which a written latch's or clock gate's output is read at the new value."""
    if kind.clear:
        return *clear_state(kind, related_ramp), None, None
    settle, fast = SETTLE_NS * 1e-9, FAST_NS * 1e-9 / 0.6
    idle, active = kind.related_levels
    related = [(0.0, idle)]
    data    = [(0.0, kind.data_start)]
    t = GAP_NS * 1e-9

    # held: the levels of the operating point, no edge
    if kind.history == "held":
        return related, data, t + settle, None, None

    # closed or written: a latch's or clock gate's closed phase
    if not kind.flop:
        watch, stored = latch_state(kind, related, data, t)
        return related, data, watch, None, stored

    # opposite value
    opposite = None
    if kind.opposite_first:
        t = related_pulse(related, t, idle, active) + settle
        opposite = t
        data += [(t, kind.data_start), (t + fast, kind.start_level)]
        t += fast + settle

    # stored value, written by the active edge
    t = related_pulse(related, t, idle, active)

    # data back to the old value
    if kind.start_level != kind.old_level:
        t += settle
        data += [(t, kind.start_level), (t + fast, kind.old_level)]
        t += fast

    return related, data, t + settle, opposite, None


def lead_of(kind, offset):
    """Time by which the constrained edge leads the related edge, 50 % to 50 %."""
    return offset if kind.setup else -offset


def latest_lead(point, kind):
    """Largest lead over the offsets of a point; it places the capture edge of every
    run, so that the stored value has one age at that edge."""
    return max(lead_of(kind, offset) for offset in offsets(point))


def timeline(kind, related_ramp, data_ramp, offset, latest=None):
    """Waveforms and stop time of one offset, from the point and that offset alone; latest
    is the point's latest_lead, which a recovery or removal run does not take."""
    related, data, watch, opposite, stored = state(kind, related_ramp)
    idle, active = kind.related_levels
    lead = lead_of(kind, offset)
    if kind.clear:
        latest = lead
    elif latest is None:
        raise CheckError(f"{kind.name} needs the latest lead of its point")
    elif lead > latest + 1e-18:
        raise CheckError(f"offset {offset * 1e12:.2f} ps leads by more than the point's "
                         f"latest lead, {latest * 1e12:.2f} ps")

    # capture window
    edge   = watch + GAP_NS * 1e-9 + max(related_ramp / 2, latest + data_ramp / 2)
    middle = edge - lead
    related = related + [(edge - related_ramp / 2, idle), (edge + related_ramp / 2, active)]
    data    = data + [(middle - data_ramp / 2, kind.old_level),
                      (middle + data_ramp / 2, kind.new_level)]
    last = max(edge + related_ramp / 2, middle + data_ramp / 2)

    # Return a clock gate's CLK one ramp and HIGH_NS after both capture ramps
    # end, so that GCLK has settled high well before CLK falls.
    fall = None
    if kind.gate:
        start = last + related_ramp + HIGH_NS * 1e-9
        related = related + [(start, active), (start + related_ramp, idle)]
        fall = start + related_ramp / 2
        last = start + related_ramp
    return Probe(offset, related, data, watch, last + TAIL_NS * 1e-9, fall, opposite, stored)


def pulse_timeline(kind, ramp, width):
    """Waveforms and stop time of one pulse width, from the point and that width alone;
    the pulsed pin's wave is kept as related and D's as data."""
    if width < ramp - 1e-18:
        raise CheckError(f"a pulse of {width * 1e12:.2f} ps does not reach both rails "
                         f"with {ramp * 1e12:.2f} ps ramps")
    settle = SETTLE_NS * 1e-9
    before, after = 1.0 - kind.level, kind.level
    t = GAP_NS * 1e-9

    # old value: a flop's clock edge, or a latch closing
    if kind.flop:
        pulsed = [(0.0, 0.0), (t, 0.0), (t + ramp, 1.0)]
        t += ramp + settle
        if kind.rising:
            pulsed += [(t, 1.0), (t + ramp, 0.0)]
            t += ramp + settle
    else:
        pulsed = [(0.0, 1.0), (t, 1.0), (t + ramp, 0.0)]
        t += ramp + settle

    # data to the new value
    data  = [(0.0, before), (t, before), (t + ramp, after)]
    watch = t + ramp + settle

    # the pulse, 50 % to 50 %; at r it has no flat top
    idle, active = (0.0, 1.0) if kind.rising else (1.0, 0.0)
    start = watch + GAP_NS * 1e-9
    pulsed += [(start, idle), (start + ramp, active)]
    if width > ramp + 1e-15:
        pulsed += [(start + width, active)]
    end = start + width + ramp
    pulsed += [(end, idle)]
    return Probe(width, pulsed, data, watch, end + TAIL_NS * 1e-9)


def pwl(wave, vdd):
    times = [t for t, _ in wave]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise CheckError(f"waveform times do not rise: {times}")
    return " ".join(f"{t:.12g} {level * vdd:.6g}" for t, level in wave)


def distance(point):
    return DISTANCE_NS * 1e-9 + (point.related_slew + point.data_slew) / 0.6


def offsets(point):
    steps = [point.value + k * STEP_PS * 1e-12 for k in range(-STEPS, STEPS + 1)]
    return [distance(point), *steps]


def reaches(width, point):
    """A pulse width that reaches both rails at the point's slew."""
    return width >= narrowest(point.related_slew) - 1e-18


def widths(point):
    """Reference pulse of r + 2 ns and the stepped widths that reach both rails, with
    their steps; a narrower step is not run and fails."""
    stepped = [(k, point.value + k * STEP_PS * 1e-12) for k in range(-STEPS, STEPS + 1)]
    kept = [(k, width) for k, width in stepped if reaches(width, point)]
    reference = narrowest(point.related_slew) + SPARE_NS * 1e-9
    return [reference, *[width for _, width in kept]], [k for k, _ in kept]


def trials(point, kind):
    """Offsets or widths of one deck, the reference first, and the step of each other."""
    if kind.pulse:
        return widths(point)
    return offsets(point), list(range(-STEPS, STEPS + 1))


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def settings():
    data = tomllib.loads(SETTINGS.read_text())
    return data["spice"]["options"], data["spice"]["max_step_ps"] * 1e-12


def runs(point, kind, corner, cell, offsets, data_pin="D"):
    """Probe and deck text of each offset; a run's text depends on its own offset alone."""
    _, max_step = settings()
    vdd = corner.vdd
    outputs = cell.outputs
    if len(outputs) != 1:
        raise CheckError(f"{cell.name} has outputs {outputs}, expected one")
    settled = SETTLED if kind.output_edge == "fall" else 1.0 - SETTLED
    if kind.pulse:
        return width_runs(point, kind, cell, offsets, data_pin, vdd, max_step, settled)
    run      = Template((DECKS / "constraint_run.sp").read_text())
    pulse    = Template((DECKS / "constraint_gate.sp").read_text())
    opposite = Template((DECKS / "constraint_fresh.sp").read_text())
    written  = Template((DECKS / "constraint_written.sp").read_text())
    latest = latest_lead(point, kind) if kind.branch else None
    probes = [timeline(kind, point.related_slew / 0.6, point.data_slew / 0.6, offset, latest)
              for offset in offsets]

    def pulse_text(i, probe):
        if not kind.gate:
            return ""
        return pulse.substitute(run=i, related=point.related_pin.lower(),
                                output=outputs[0].lower(), watch=f"{probe.watch:.12g}",
                                half=f"{vdd / 2:.6g}", top=f"{PULSE * vdd:.6g}")

    def opposite_text(i, probe):
        if not kind.opposite_first:
            return ""
        return opposite.substitute(run=i, output=outputs[0].lower(),
                                   opposite=f"{probe.opposite:.12g}")

    def written_text(i, probe):
        if not kind.written:
            return ""
        return written.substitute(run=i, output=outputs[0].lower(),
                                  stored=f"{probe.stored:.12g}")

    texts = [run.substitute(
        **run_fields(i, probe, data_pin, outputs[0], vdd, max_step, settled),
        related      = point.related_pin.lower(),
        related_pwl  = pwl(probe.related, vdd),
        related_edge = "rise" if kind.rising else "fall",
        data_edge    = kind.data_edge,
        output_edge  = kind.output_edge,
        opposite     = opposite_text(i, probe),
        written      = written_text(i, probe),
        pulse        = pulse_text(i, probe)) for i, probe in enumerate(probes)]
    return probes, texts


def run_fields(i, probe, data_pin, output, vdd, max_step, settled):
    """Deck fields that every run of the check fills alike."""
    return dict(run      = i,
                data     = data_pin.lower(),
                output   = output.lower(),
                data_pwl = pwl(probe.data, vdd),
                step     = f"{max_step:.6g}",
                max_step = f"{max_step:.6g}",
                stop     = f"{probe.stop:.12g}",
                end      = f"{probe.stop - max_step:.12g}",
                watch    = f"{probe.watch:.12g}",
                half     = f"{vdd / 2:.6g}",
                settled  = f"{settled * vdd:.6g}")


def width_runs(point, kind, cell, widths, data_pin, vdd, max_step, settled):
    """Probe and deck text of each pulse width; a run's text depends on its own width alone."""
    run = Template((DECKS / "constraint_width.sp").read_text())
    probes = [pulse_timeline(kind, narrowest(point.related_slew), width) for width in widths]
    lead, trail = kind.pulse_edges
    texts = [run.substitute(
        **run_fields(i, probe, data_pin, cell.outputs[0], vdd, max_step, settled),
        pin         = point.related_pin.lower(),
        pin_pwl     = pwl(probe.related, vdd),
        lead_edge   = lead,
        trail_edge  = trail,
        output_edge = kind.output_edge) for i, probe in enumerate(probes)]
    return probes, texts


def deck(point, kind, corner, ports, netlist, models, cell, data_pin="D", side=None, case=""):
    """Deck of one kind; side holds the levels of the other inputs, the arc's own
    side by default, and case names a history or data level in the title."""
    options, _ = settings()
    vdd = corner.vdd
    probes, texts = runs(point, kind, corner, cell, trials(point, kind)[0], data_pin)
    output = cell.outputs[0].lower()

    # inputs as in run 0
    if side is None:
        side = cell.arc(f"{data_pin}:{point.related_pin}:{point.timing_type}").side
    sources = []
    for pin in cell.inputs:
        node = pin.lower()
        if pin == data_pin:
            sources.append(f"v_{node} {node} 0 pwl({pwl(probes[0].data, vdd)})")
        elif pin == point.related_pin:
            sources.append(f"v_{node} {node} 0 pwl({pwl(probes[0].related, vdd)})")
        elif pin in side:
            sources.append(f"v_{node} {node} 0 {float(side[pin]) * vdd:.6g}")
        else:
            raise CheckError(f"{cell.name} {point.timing_type} with {side} gives no level "
                             f"for input {pin}")

    # stored value of a held flop
    nodeset = ""
    if kind.nodeset:
        levels = held_levels(cell.name, ports, netlist, kind.start_level)
        nodeset = ("\n* stored value\n.nodeset "
                   + " ".join(f"v({node})={level * vdd:.6g}" for node, level in levels) + "\n")

    title = f"{cell.name} {point.timing_type} constraint check at {corner.name}"
    text = Template((DECKS / "constraint.sp").read_text()).substitute(
        title=f"{title}, {case}" if case else title,
        models=models, process=corner.process, netlist=netlist, vdd=f"{vdd:.6g}",
        sources="\n".join(sources), output=output, load=f"{point.load:.6g}",
        ports=" ".join(p.lower() for p in ports), cell=cell.name, options=options,
        nodeset=nodeset, temp=f"{corner.temp:.4f}", related=point.related_pin.lower(),
        data=data_pin.lower(), runs="\n".join(texts))
    return text, probes


def subckt_nodes(netlist):
    """Nodes named on the element lines of a subckt text, in lower case."""
    nodes = set()
    for line in netlist.splitlines():
        words = line.lower().split()
        if not words or words[0].startswith(("*", ".subckt", ".ends")):
            continue
        name = words[0]
        if name[0] in "xm":
            terminals = [w for w in words[1:] if "=" not in w][:-1]
        elif name[0] in "crl":
            terminals = words[1:3]
        else:
            raise CheckError(f"netlist line {line.strip()!r} is not an x, m, c, r or l element")
        nodes.update(terminals)
    return nodes


def held_levels(cell_name, ports, netlist, stored):
    """Nodes of the deck that .nodeset sets in a held flop, and their levels as a
    fraction of vdd, for the stored level of Q."""
    if cell_name not in HELD_NODES:
        raise CheckError(f"{cell_name} has no storage nodes for its held branch")
    inside = subckt_nodes(netlist)
    levels = []
    for node, sense in HELD_NODES[cell_name]:
        if node in ports:
            name = node.lower()
        elif node.lower() in inside:
            name = f"xdut.{node.lower()}"
        else:
            raise CheckError(f"{cell_name} subckt has no node {node} to hold")
        levels.append((name, stored if sense else 1.0 - stored))
    return levels


# ----------------------------------------------------------------------------
# Batch run
# ----------------------------------------------------------------------------

def run_deck(text, folder, limit=RUN_LIMIT_S):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "check.sp").write_text(text)
    # ngspice sets its own OpenMP thread count; only .spiceinit reaches it in time
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, errors="replace", timeout=limit)
    except FileNotFoundError:
        raise CheckError("ngspice is not on the path") from None
    except subprocess.TimeoutExpired:
        raise CheckError(f"ngspice ran longer than the {limit} s limit") from None
    output = done.stdout + "\n" + done.stderr
    (folder / "check.out").write_text(output)
    if done.returncode != 0:
        tail = " | ".join(done.stderr.strip().splitlines()[-3:])
        raise CheckError(f"ngspice exited with status {done.returncode}: {tail}")
    failed = failed_lines(output)
    if failed:
        raise CheckError("simulation failed: " + " | ".join(failed[:3]))
    return output


def read_results(output, runs, temp, measures=MEASURES, required=REQUIRED):
    """Measured values per run; a crossing that ngspice did not find is None."""
    found = {}
    for line in result_lines(output):
        match = RESULT.fullmatch(line)
        if match is None:
            raise CheckError(f"garbled ngspice result line: {line!r}")
        run, name, value = int(match.group(1)), match.group(2), match.group(3)
        if run >= runs or name not in measures:
            raise CheckError(f"unexpected ngspice result line: {line!r}")
        if (run, name) in found:
            raise CheckError(f"ngspice result line repeated: {line!r}")
        if value is None:
            found[run, name] = None
            continue
        try:
            found[run, name] = float(value)
        except ValueError:
            raise CheckError(f"garbled ngspice result line: {line!r}") from None
        if not math.isfinite(found[run, name]):
            raise CheckError(f"ngspice result is not finite: {line!r}")

    # completeness
    results = []
    for run in range(runs):
        values = {}
        for name in measures:
            if (run, name) not in found:
                raise CheckError(f"ngspice printed no {name} for run {run}")
            if found[run, name] is None and name in required:
                raise CheckError(f"ngspice did not measure {name} in run {run}")
            values[name] = found[run, name]
        results.append(values)

    # temperature
    temps = [float(m.group(1)) for m in TEMP.finditer(output)]
    if len(temps) != runs:
        raise CheckError(f"ngspice reported {len(temps)} analysis temperatures for {runs} runs")
    wrong = [t for t in temps if abs(t - temp) > 0.01]
    if wrong:
        raise CheckError(f"analysis ran at {wrong[0]} C, requested {temp} C")
    return results


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def near(value, rail, vdd):
    return value is not None and abs(value - rail) <= BAND * vdd


def delay(kind, values):
    if kind.pulse:
        return values["lead_q"] if kind.leading else values["trail_q"]
    return values["edge_q"] if kind.flop or kind.gate else values["data_q"]


def fall_delay(values):
    """GCLK's falling 50 % after CLK's falling 50 %, or None."""
    if values["out_fall"] is None or values["clock_fall"] is None:
        return None
    return values["out_fall"] - values["clock_fall"]


def pulses(values, limits, vdd):
    """An enabled clock gate's GCLK pulse against (rise, fall) limits."""
    rise, fall = values["edge_q"], fall_delay(values)
    if rise is None or fall is None or limits is None:
        return False
    if rise > limits[0] or fall > limits[1]:
        return False
    # Allow one printed digit on the 90 % hold, because its minimum can be
    # taken at the 90 % crossing itself and ngspice prints six digits.
    top, low = values["top"], values["pulse_low"]
    if top is None or low is None or top >= values["clock_fall"] or low < PULSE * vdd - READ_V:
        return False
    return near(values["final"], 0.0, vdd)


def passes(kind, values, limit, vdd):
    """Pass condition at one offset; limit is t0 (1 + p), a (rise, fall) pair for an
    enabled clock gate, None where the output must stand."""
    if kind.gate:
        if kind.enables:
            return pulses(values, limit, vdd)
        return near(values["high"], 0.0, vdd) and near(values["low"], 0.0, vdd)
    captured = kind.captured_level * vdd
    if kind.clear and not kind.setup:
        return near(values["high"], 0.0, vdd) and near(values["low"], 0.0, vdd)
    if not kind.flop and not kind.setup and not kind.pulse:
        return near(values["high"], captured, vdd) and near(values["low"], captured, vdd)
    measured = delay(kind, values)
    if measured is None or limit is None or measured > limit:
        return False
    if kind.setup:
        return near(values["final"], captured, vdd)
    return (values["settle"] is not None and near(values["late_high"], captured, vdd)
            and near(values["late_low"], captured, vdd))


def confirm_run(kind, values, offset, vdd, run, fall=None):
    if kind.pulse:
        if abs(values["width"] - offset) > SKEW_PS * 1e-12:
            raise CheckError(f"run {run} made a pulse of {values['width'] * 1e12:.2f} ps, "
                             f"intended {offset * 1e12:.2f} ps")
    else:
        skew = values["skew"] if not kind.setup else -values["skew"]
        if abs(skew - offset) > SKEW_PS * 1e-12:
            raise CheckError(f"run {run} placed D at {skew * 1e12:.2f} ps, "
                             f"intended {offset * 1e12:.2f} ps")
    if not near(values["start"], kind.output_start * vdd, vdd):
        raise CheckError(f"run {run} started with the output at {values['start']:.4g} V, "
                         f"expected {kind.output_start * vdd:.4g} V")
    if kind.gate and abs(values["clock_fall"] - fall) > SKEW_PS * 1e-12:
        raise CheckError(f"run {run} returned the clock at {values['clock_fall'] * 1e9:.4f} ns, "
                         f"intended {fall * 1e9:.4f} ns")
    opposite = (1.0 - kind.start_level) * vdd
    if kind.opposite_first and not near(values["opposite"], opposite, vdd):
        raise CheckError(f"run {run} did not clock in the opposite value first: the output "
                         f"was at {values['opposite']:.4g} V after the first clock edge, "
                         f"expected {opposite:.4g} V")
    stored = kind.new_level * vdd
    if kind.written and not near(values["stored"], stored, vdd):
        raise CheckError(f"run {run} did not hold the new value before the latch opened: "
                         f"the output was at {values['stored']:.4g} V before the opening "
                         f"edge, expected {stored:.4g} V")


def reference_limit(kind, reference, degrade):
    """t0 (1 + p) from the reference run; (rise, fall) for an enabled clock gate."""
    if kind.enables:
        t0 = (reference["edge_q"], fall_delay(reference))
        if None in t0:
            raise CheckError("the reference run did not pulse the output")
        return tuple(t * (1 + degrade) for t in t0)
    stands = kind.clear and not kind.setup
    if kind.gate or stands or not (kind.setup or kind.flop or kind.pulse):
        return None
    t0 = delay(kind, reference)
    if t0 is None:
        raise CheckError("the reference run did not switch the output")
    return t0 * (1 + degrade)


def boundary(results):
    """Smallest step that passes with every larger step passing; None when the largest fails."""
    ordered = sorted(results)
    steps = [step for step, _ in ordered]
    if len(set(steps)) != len(steps):
        raise CheckError(f"offset steps repeat: {steps}")
    found = None
    for step, passed in reversed(ordered):
        if not passed:
            break
        found = step
    return found


def stepped_boundary(steps, passed):
    """Boundary from the step of each stepped run and its pass; a step left unrun, a
    pulse narrower than r, fails."""
    if len(steps) != len(passed):
        raise CheckError(f"{len(passed)} stepped runs for {len(steps)} steps")
    judged = list(zip(steps, passed))
    judged += [(k, False) for k in range(-STEPS, STEPS + 1) if k not in steps]
    return boundary(judged)


def worst(found):
    """Largest boundary over the decks of one check (histories or data levels); None
    when the largest step of one deck fails."""
    if not found:
        raise CheckError("no deck was stepped")
    garbled = [step for step in found if step is not None
               and (type(step) is not int or not -STEPS <= step <= STEPS)]
    if garbled:
        raise CheckError(f"deck boundary {garbled[0]!r} is not a step from {-STEPS} to "
                         f"{STEPS} or None")
    if any(step is None for step in found):
        return None
    return max(found)


def worse_of(names, found, expected=()):
    """Worst boundary of the named decks of one check; expected names the decks that
    must each give one boundary."""
    if len(found) != len(names):
        raise CheckError(f"{len(found)} boundaries for the decks {', '.join(names)}")
    if expected and sorted(names) != sorted(expected):
        raise CheckError(f"decks {', '.join(names)} are not the {' and '.join(expected)} "
                         "decks the check compares")
    return worst(found)


def described(found):
    """One deck's boundary in steps, as printed."""
    if found is None:
        return f"> {STEPS * STEP_PS:+g} ps"
    if found == -STEPS:
        return f"<= {-STEPS * STEP_PS:+g} ps"
    return f"{found * STEP_PS:+g} ps"


def noted(case, found, value):
    """One deck's boundary as printed beside the outcome: in ps, and in steps from the
    table's value."""
    if found is None or found == -STEPS:
        return f"{case} {described(found)}"
    return f"{case} {(value + found * STEP_PS * 1e-12) * 1e12:.1f} ps ({described(found)})"


def within(difference_ps, limit_ps=LIMIT_PS):
    return abs(difference_ps) <= limit_ps + 1e-9


# ----------------------------------------------------------------------------
# One check
# ----------------------------------------------------------------------------

@dataclass
class Outcome:
    cell:       str
    timing:     str
    corner:     str
    pin:        str = ""
    table:      str = ""
    point:      str = ""
    value:      float = None
    boundary:   float = None
    difference: float = None
    passed:     bool = False
    left_out:   bool = False
    reason:     str = ""

    def line(self):
        value = f"{self.value * 1e9:9.4f}" if self.value is not None else f"{'-':>9}"
        found = f"{self.boundary * 1e9:9.4f}" if self.boundary is not None else f"{'-':>9}"
        difference = f"{self.difference:6.1f}" if self.difference is not None else f"{'-':>6}"
        verdict = "PASS" if self.passed else "FAIL"
        if self.left_out:
            verdict = self.reason
        elif self.reason:
            verdict += f"  {self.reason}"
        return (f"{self.cell:<26} {self.pin or '-':<7} {self.timing:<15} {self.table or '-':<16} "
                f"{self.corner:<13} {self.point or '-':<20} {value} {found} {difference}  "
                f"{verdict}")


HEADING = (f"{'cell':<26} {'pin':<7} {'timing_type':<15} {'table':<16} {'corner':<13} "
           f"{'point (ns)':<20} {'value ns':>9} {'bound ns':>9} {'ps':>6}  result")


def constrained_arc(cell, timing_type, pin=None):
    """Arc a check reads: on the given pin, else on the data pin for setup and hold, on
    the clear pin for recovery and removal, on the clock for a pulse width."""
    if pin is not None:
        pins = [pin]
    elif timing_type == PULSE_TYPE:
        pins = [p for p in cell.inputs if cell.pins[p].get("clock")]
    elif timing_type.startswith(("recovery", "removal")):
        clear = cell.group.get("clear", "") if cell.kind == "ff" else ""
        pins = [p for p in cell.inputs if re.search(rf"\b{p}\b", clear)]
    else:
        pins = [cell.data_pin]
    arcs = [a for a in cell.arcs if a.pin in pins and a.timing_type == timing_type]
    if len(arcs) != 1:
        raise CheckError(f"{cell.name} describes {len(arcs)} {timing_type} arcs on "
                         f"{', '.join(pins) or 'no pin'}")
    return arcs[0]


def cases(cell, arc, point):
    """(name, side levels, kind) of each deck of one check: one a history branch for
    setup and hold, one a history for recovery and removal, one a data level for a
    pulse width."""
    if not (arc.is_pulse or arc.timing_type.startswith(("recovery", "removal"))):
        return [(branch, dict(arc.side), Kind.of(cell.kind, point.timing_type, point.table,
                                                 branch))
                for branch in branches(cell.kind)]
    if arc.is_pulse and any(HISTORY in state for state in arc.states):
        raise CheckError(f"{cell.name} {arc.key} is taken in the histories of its stored "
                         "value, and the check's pulse deck steps none of them")
    if arc.is_pulse:
        edge = "clocked_on" if cell.kind == "ff" else "enable"
        if cell.group.get(edge) != arc.pin:
            raise CheckError(f"{cell.name} {edge} is {cell.group.get(edge)!r}; the pulse "
                             f"check times {arc.pin} as a rising-edge clock or high enable")
    found = []
    for state in arc.states:
        side = dict(state)
        history = side.pop(HISTORY, None)
        level = side.get(cell.data_pin)
        kind = Kind.of(cell.kind, point.timing_type, point.table, history, level)
        found.append((history if kind.clear else f"{cell.data_pin}={level}", side, kind))
    names = [name for name, _, _ in found]
    if len(set(names)) != len(names):
        raise CheckError(f"{arc.key} sweeps {names}, which repeat")
    if arc.timing_type.startswith(("recovery", "removal")) and sorted(names) != sorted(HISTORIES):
        raise CheckError(f"{arc.key} sweeps histories {names}; its table is the larger "
                         f"of {' and '.join(HISTORIES)}")
    return found


def step_deck(point, kind, corner, ports, netlist, models, cell, data_pin, side, case,
              deck_folder):
    """Boundary in steps of one deck; None when its largest step fails."""
    text, probes = deck(point, kind, corner, ports, netlist, models, cell, data_pin, side,
                        case)
    output = run_deck(text, deck_folder)
    results = read_results(output, len(probes), corner.temp, kind.measures, kind.required)
    for run, (values, probe) in enumerate(zip(results, probes)):
        confirm_run(kind, values, probe.offset, corner.vdd, run, probe.fall)

    # reference
    reference = results[0]
    limit = reference_limit(kind, reference, point.degrade)
    if not passes(kind, reference, limit, corner.vdd):
        raise CheckError(f"the reference run{' of ' + case if case else ''} fails its own "
                         "pass condition")

    # stepped offsets
    steps = trials(point, kind)[1]
    return stepped_boundary(steps, [passes(kind, values, limit, corner.vdd)
                                    for values in results[1:]])


def judge(outcome, found, notes=""):
    """Boundary, difference and verdict of an outcome from its worst step; notes give
    the boundary of each deck."""
    if found is None or found == -STEPS:
        reason = (f"boundary more than {STEPS * STEP_PS:g} ps from the table "
                  f"({'no' if found is None else 'every'} stepped offset passes)")
    else:
        outcome.boundary = outcome.value + found * STEP_PS * 1e-12
        outcome.difference = found * STEP_PS
        outcome.passed = within(outcome.difference)
        reason = "" if outcome.passed else f"more than {LIMIT_PS:g} ps from the table"
    outcome.reason = f"{reason} ({notes})" if reason and notes else reason or notes
    return outcome


def check(cell_name, timing_type, corner_name, folder, extracted, models, run_folder,
          pending=frozenset(), pending_name=PENDING, tables=TABLES, at=None, pin=None):
    """One arc at one corner, at the middle grid point or at the slews at in ns; pending
    holds the keys of the pending list named pending_name; pin is the constrained pin,
    by default the one constrained_arc takes for the timing_type."""
    outcome = Outcome(cell_name, timing_type, corner_name, pin or "")
    try:
        corner = parse_corner(corner_name)
        cell = cells.load(cell_name)
        arc = constrained_arc(cell, timing_type, pin)
        outcome.pin = arc.pin

        # table, or both left out on the pending list
        try:
            point = read_point(Path(folder) / f"{cell_name}.lib", cell_name, timing_type,
                               arc.related_pin, cell.outputs, arc.pin, tables, at)
        except LeftOut as missing:
            if all(covered(pending, cell_name, corner_name, arc.key, t) for t in tables):
                outcome.left_out = True
                outcome.reason = f"left out, on {pending_name}"
                return outcome
            raise LeftOut(f"{missing}, and {pending_name} does not cover "
                          f"{' and '.join(tables)} of {arc.key}") from None
        outcome.table = point.table
        outcome.point = f"{point.related_slew * 1e9:g}, {point.data_slew * 1e9:g}"
        if arc.is_pulse:
            outcome.point = f"{point.related_slew * 1e9:g}"
        outcome.value = point.value
        decks = cases(cell, arc, point)

        # one deck per history or data level; the table is the largest of them
        ports, netlist = read_netlist(Path(extracted) / f"{cell_name}.spice", cell_name)
        data_pin = cell.data_pin if arc.is_pulse else arc.pin
        name = f"{corner_name}_{cell_name}_{arc.pin}_{timing_type}_{point.table}"
        if at is not None:
            name += "_at_" + "_".join(f"{slew:g}" for slew in at)
        found = []
        for case, side, kind in decks:
            deck_folder = Path(run_folder) / f"{name}_{case.replace('=', '')}"
            found.append(step_deck(point, kind, corner, ports, netlist, models, cell, data_pin,
                                   side, case, deck_folder))
        names = [case for case, _, _ in decks]
        clear = arc.timing_type.startswith(("recovery", "removal"))
        expected = () if arc.is_pulse else HISTORIES if clear else branches(cell.kind)
        notes = ", ".join(noted(case, k, point.value) for case, k in zip(names, found))
        judge(outcome, worse_of(names, found, expected), notes)
    except Exception as error:
        outcome.reason = f"{type(error).__name__}: {error}"
    return outcome


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(prog="uvhat check-constraints",
                                     description="independent constraint check")
    parser.add_argument("--corner", action="append", required=True, metavar="NAME=FOLDER",
                        help="corner and the folder holding its CELL.lib files")
    parser.add_argument("--cells-at", action="append", default=[], metavar="NAME=CELL,CELL",
                        help="cells checked at one corner, in place of every checked cell")
    parser.add_argument("--extracted", default="build/extracted",
                        help="folder of the extracted CELL.spice netlists")
    parser.add_argument("--pending", default=PENDING,
                        help="pending list that may cover a left-out constraint arc")
    parser.add_argument("--run-folder", default=None,
                        help="folder that keeps the decks and outputs")
    return parser.parse_args(argv)


def chosen_cells(entries, names):
    """Cells of each corner named by --cells-at, from entries NAME=CELL,CELL."""
    known = list(dict.fromkeys(cell for cell, _, _, _ in CHECKS))
    chosen = {}
    for entry in entries:
        name, separator, listed = entry.partition("=")
        picked = listed.split(",")
        if not separator or not all(picked) or len(set(picked)) != len(picked):
            raise CheckError(f"--cells-at {entry!r} is not NAME=CELL,CELL")
        if name not in names:
            raise CheckError(f"--cells-at {entry!r} names no --corner NAME")
        if name in chosen:
            raise CheckError(f"--cells-at {entry!r} repeats corner {name}")
        unknown = [cell for cell in picked if cell not in known]
        if unknown:
            raise CheckError(f"--cells-at {entry!r}: {', '.join(unknown)} is not one of "
                             f"{', '.join(known)}")
        chosen[name] = picked
    return chosen


def main(argv) -> int:
    try:
        options = arguments(argv)
    except SystemExit as exit:
        return exit.code
    corners = []
    for entry in options.corner:
        name, separator, folder = entry.partition("=")
        if not separator or not name or not folder:
            print(f"--corner {entry!r} is not NAME=FOLDER", file=sys.stderr)
            return 2
        corners.append((name, folder))
    try:
        chosen = chosen_cells(options.cells_at, [name for name, _ in corners])
    except CheckError as error:
        print(error, file=sys.stderr)
        return 2

    try:
        pending = pending_keys(options.pending)
    except OSError as error:
        print(f"FAIL  pending list {options.pending} not read: {error}")
        return 1
    try:
        models = Kit().models_path
    except Exception as error:
        print(f"FAIL  models not found: {error}")
        return 1

    jobs = []
    for name, folder in corners:
        picked = chosen.get(name)
        jobs += [(cell, pin, timing, name, folder, tables, None)
                 for cell, pin, timing, tables in CHECKS if picked is None or cell in picked]
        jobs += [(cell, pin, timing, name, folder, (table,), (related, constrained))
                 for corner, cell, pin, timing, table, related, constrained in FIXED
                 if corner == name and (picked is None or cell in picked)]
    with tempfile.TemporaryDirectory(prefix="uvhat_constraint_") as scratch:
        run_folder = options.run_folder or scratch

        def run_job(job):
            cell, pin, timing, name, folder, tables, at = job
            return check(cell, timing, name, folder, options.extracted, models, run_folder,
                         pending, options.pending, tables, at, pin)

        with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
            outcomes = list(pool.map(run_job, jobs))

    print(HEADING)
    for outcome in outcomes:
        print(outcome.line())
    passed   = sum(o.passed for o in outcomes)
    left_out = sum(o.left_out for o in outcomes)
    failed   = len(outcomes) - passed - left_out
    print(f"constraint check: {passed} passed, {left_out} left out, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
