# ----------------------------------------------------------------------------
# cells.py : cell descriptions read from cells/CELL.toml
# ----------------------------------------------------------------------------

import itertools
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"

DELAY_TYPES      = ("combinational", "rising_edge", "falling_edge", "clear", "preset")
CONSTRAINT_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling",
                    "recovery_rising", "recovery_falling", "removal_rising", "removal_falling",
                    "min_pulse_width")
PULSE_TYPE       = "min_pulse_width"
TABLE_NAMES      = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                    "rise_constraint", "fall_constraint")
KINDS            = {"ff": "ff", "latch": "latch", "clock_gate": "statetable"}
DATA             = "data"     # side level of the pin a delay bench toggles
HISTORY          = "history"  # side key of how the stored state was reached
HISTORIES        = ("clocked", "held")              # a flop's forced state
LATCH_HISTORIES  = ("written", "closed", "held")    # a latch's or clock gate's stored value
LATCHED_TYPES    = ("setup", "hold", PULSE_TYPE)    # tables of a latch taken in every history


class CellError(ValueError):
    pass


@dataclass
class Arc:
    pin:          str
    related_pin:  str
    timing_type:  str
    timing_sense: str = ""
    side:         dict = field(default_factory=dict)
    sides:        list = field(default_factory=list)
    written:      list = field(default_factory=list)    # tables kept, where not all

    @property
    def states(self):
        """Legal side states of the arc; the table is taken at the slowest."""
        return [dict(state) for state in self.sides] if self.sides else [dict(self.side)]

    @property
    def key(self):
        return f"{self.pin}:{self.related_pin}:{self.timing_type}"

    @property
    def is_delay(self):
        return self.timing_type in DELAY_TYPES

    @property
    def is_pulse(self):
        return self.timing_type == PULSE_TYPE

    @property
    def tables(self):
        if self.written:
            return tuple(self.written)
        if self.is_delay:
            return ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
        return ("rise_constraint", "fall_constraint")


@dataclass
class Cell:
    name:             str
    kind:             str
    pins:             dict
    group:            dict
    arcs:             list
    settle_ns_per_pf: float
    data_pin:         str
    states:           dict
    source:           Path = None
    gating:           str = ""

    @property
    def state_names(self):
        if self.kind == "clock_gate":
            return [self.group["internal"]]
        return list(self.group["names"])

    @property
    def inputs(self):
        return [p for p, d in self.pins.items() if d["direction"] == "input"]

    @property
    def outputs(self):
        return [p for p, d in self.pins.items() if d["direction"] == "output"]

    @property
    def internals(self):
        return [p for p, d in self.pins.items() if d["direction"] == "internal"]

    def next_state(self, levels):
        """Stored value after the active edge, from pin levels and the state now."""
        if self.kind == "ff":
            if "clear" in self.group and evaluate(self.group["clear"], levels):
                return 0
            return evaluate(self.group["next_state"], levels)
        if self.kind == "latch":
            return levels[self.group["data_in"]]
        return evaluate(self.group["enable"], levels)

    def arc(self, key):
        for arc in self.arcs:
            if arc.key == key:
                return arc
        raise CellError(f"{self.name} has no arc {key}")


def load(name, folder=None):
    path = Path(folder or CELLS) / f"{name}.toml"
    if not path.exists():
        raise CellError(f"no cell description {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{path}: {error}") from None
    try:
        pins = data["pins"]
        for pin, attributes in pins.items():
            if attributes.get("direction") not in ("input", "output", "internal"):
                raise CellError(f"{path}: pin {pin} has no input, output or internal direction")
        arcs = [Arc(**entry) for entry in data["arc"]]
        kind = data["kind"]
        if kind not in KINDS:
            raise CellError(f"{path}: kind must be one of {', '.join(KINDS)}")
        for arc in arcs:
            if arc.timing_type not in DELAY_TYPES + CONSTRAINT_TYPES:
                raise CellError(f"{path}: unknown timing_type {arc.timing_type}")
            stored = data.get(KINDS[kind], {}).get("names", [])[:1]
            for state in arc.states:
                for pin, level in state.items():
                    if pin == HISTORY:
                        if level not in HISTORIES or kind != "ff" or \
                                not arc.timing_type.startswith(("recovery", "removal")):
                            raise CellError(f"{path}: arc {arc.key} sets {HISTORY} to {level!r}; "
                                            f"a flop's recovery or removal side takes one of "
                                            f"{HISTORIES}")
                        continue
                    if pin not in pins and pin not in stored:
                        raise CellError(f"{path}: arc {arc.key} names unknown pin {pin}")
                    if level not in (0, 1, DATA):
                        raise CellError(f"{path}: arc {arc.key} sets {pin} to {level!r}")
            for pin in (arc.pin, arc.related_pin):
                if pin not in pins:
                    raise CellError(f"{path}: arc {arc.key} names unknown pin {pin}")
            allowed = TABLE_NAMES[:4] if arc.is_delay else TABLE_NAMES[4:]
            if any(name not in allowed for name in arc.written) or \
                    len(set(arc.written)) != len(arc.written):
                raise CellError(f"{path}: arc {arc.key} writes {arc.written}, "
                                f"not distinct names of {allowed}")
            if arc.is_pulse and arc.pin != arc.related_pin:
                raise CellError(f"{path}: {PULSE_TYPE} of {arc.pin} must be related to itself")
        cell = Cell(name=data["cell"], kind=kind, pins=pins, group=data[KINDS[kind]],
                    arcs=arcs, settle_ns_per_pf=float(data["settle_ns_per_pf"]),
                    data_pin=data["data_pin"], states=data.get("capacitance_states", {}),
                    source=path, gating=data.get("clock_gating_integrated_cell", ""))
        if kind == "clock_gate" and not cell.gating:
            raise CellError(f"{path}: a clock gate needs clock_gating_integrated_cell")
        if kind in ("latch", "clock_gate"):
            for arc in arcs:
                if arc.timing_type.startswith(LATCHED_TYPES):
                    arc.sides = [{**state, HISTORY: history} for state in arc.states
                                 for history in LATCH_HISTORIES]
    except KeyError as error:
        raise CellError(f"{path}: missing key {error}") from None
    except TypeError as error:
        raise CellError(f"{path}: {error}") from None
    if cell.name != name:
        raise CellError(f"{path} describes {cell.name}, expected {name}")
    return cell


# ----------------------------------------------------------------------------
# Boolean functions
# ----------------------------------------------------------------------------

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()*+'])|(\S))")


def evaluate(expression, levels):
    """Value 0 or 1 of a Liberty function with the given pin levels."""
    words = []
    for name, operator, bad in _TOKEN.findall(expression):
        if bad:
            raise CellError(f"function {expression!r} has an unknown character {bad!r}")
        if name:
            if name not in levels:
                raise CellError(f"function {expression!r} needs a level for {name}")
            words.append(str(int(bool(levels[name]))))
        else:
            words.append({"!": " not ", "&": " and ", "*": " and ", "|": " or ", "+": " or ",
                          "^": " != ", "(": "(", ")": ")", "'": "'"}[operator])
    if "'" in words:
        raise CellError(f"function {expression!r}: postfix ' is not read")
    try:
        return int(bool(eval("".join(words), {"__builtins__": {}}, {})))
    except SyntaxError:
        raise CellError(f"function {expression!r} does not parse") from None


def assignments(pins):
    """Every 0/1 level of the given pins, in a fixed order."""
    for values in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, values))
