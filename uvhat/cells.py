# ----------------------------------------------------------------------------
# cells.py : cell descriptions read from cells/CELL.toml
# ----------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"

DELAY_TYPES      = ("combinational", "rising_edge", "falling_edge")
CONSTRAINT_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling")


class CellError(ValueError):
    pass


@dataclass
class Arc:
    pin:          str
    related_pin:  str
    timing_type:  str
    timing_sense: str = ""
    side:         dict = field(default_factory=dict)

    @property
    def key(self):
        return f"{self.pin}:{self.related_pin}:{self.timing_type}"

    @property
    def is_delay(self):
        return self.timing_type in DELAY_TYPES

    @property
    def tables(self):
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

    @property
    def inputs(self):
        return [p for p, d in self.pins.items() if d["direction"] == "input"]

    @property
    def outputs(self):
        return [p for p, d in self.pins.items() if d["direction"] == "output"]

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
            if attributes.get("direction") not in ("input", "output"):
                raise CellError(f"{path}: pin {pin} has no input or output direction")
        arcs = [Arc(**entry) for entry in data["arc"]]
        kind = data["kind"]
        if kind not in ("ff", "latch"):
            raise CellError(f"{path}: kind must be ff or latch")
        for arc in arcs:
            if arc.timing_type not in DELAY_TYPES + CONSTRAINT_TYPES:
                raise CellError(f"{path}: unknown timing_type {arc.timing_type}")
            for pin in (arc.pin, arc.related_pin, *arc.side):
                if pin not in pins:
                    raise CellError(f"{path}: arc {arc.key} names unknown pin {pin}")
        cell = Cell(name=data["cell"], kind=kind, pins=pins, group=data[kind], arcs=arcs,
                    settle_ns_per_pf=float(data["settle_ns_per_pf"]),
                    data_pin=data["data_pin"], states=data.get("capacitance_states", {}),
                    source=path)
    except KeyError as error:
        raise CellError(f"{path}: missing key {error}") from None
    except TypeError as error:
        raise CellError(f"{path}: {error}") from None
    if cell.name != name:
        raise CellError(f"{path} describes {cell.name}, expected {name}")
    return cell
