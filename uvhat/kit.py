# ----------------------------------------------------------------------------
# kit.py : kit files, cell areas and shipped Liberty header
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from liberty.parser import parse_liberty
from liberty.tokenized import ParserError
from liberty.types import EscapedString, Group

from uvhat.corner import kit_folder, parse

UNIT_NAMES = (
    "time_unit",
    "voltage_unit",
    "leakage_power_unit",
    "current_unit",
    "pulling_resistance_unit",
)

THRESHOLD_NAMES = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)

TEMPLATE_GROUPS = ("lu_table_template", "power_lut_template")

TABLE_NAMES = (
    "cell_rise",
    "cell_fall",
    "rise_transition",
    "fall_transition",
    "rise_constraint",
    "fall_constraint",
)

CONSTRAINT_TYPES = (
    "setup_",
    "hold_",
    "recovery_",
    "removal_",
    "skew_",
    "non_seq_",
    "nochange_",
    "min_pulse_width",
    "minimum_period",
)

CELL_START   = re.compile(r"\bcell\s*\(")
HEADER_TOKEN = re.compile(r'"(?:\\.|[^"\\])*"|/\*.*?\*/|\bcell\s*\(', re.S)
BRACE_TOKEN  = re.compile(r'"(?:\\.|[^"\\])*"|/\*.*?\*/|[{}]', re.S)


class KitError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------------

class Kit:

    def __init__(self, pdk_root=None, kit="sky130A", library="sky130_fd_sc_hd"):
        self.root      = kit_folder(kit, pdk_root)
        self.kit       = kit
        self.library   = library
        self.reference = self.root / "libs.ref" / library
        self.lef_text  = None

    def existing(self, path) -> Path:
        if not path.is_file():
            raise KitError(f"kit {self.kit} lacks {path}")
        return path

    def liberty_path(self, corner_name) -> Path:
        name = parse(corner_name).name
        return self.existing(self.reference / "lib" / f"{self.library}__{name}.lib")

    @property
    def lef_path(self) -> Path:
        return self.existing(self.reference / "lef" / f"{self.library}.lef")

    @property
    def spice_path(self) -> Path:
        return self.existing(self.reference / "spice" / f"{self.library}.spice")

    @property
    def models_path(self) -> Path:
        return self.existing(self.root / "libs.tech" / "combined" / "sky130.lib.spice")

    def area(self, cell) -> float:
        path = self.lef_path
        if self.lef_text is None:
            self.lef_text = path.read_text()

        name  = re.escape(cell)
        macro = re.search(rf"^\s*MACRO\s+{name}\s*$(.*?)^\s*END\s+{name}\s*$",
                          self.lef_text, re.M | re.S)
        if macro is None:
            raise KitError(f"{path} has no MACRO {cell}")

        size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;",
                         macro.group(1), re.M)
        if size is None:
            raise KitError(f"MACRO {cell} in {path} has no SIZE")

        # Round the product to 1e-6 um2 because LEF sizes carry three decimals.
        return round(float(size.group(1)) * float(size.group(2)), 6)


# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------

class DriverWaveform(NamedTuple):
    group: Group
    name:  str


@dataclass(frozen=True)
class Header:
    library_group:               Group
    units:                       dict
    thresholds:                  dict
    templates:                   dict
    driver_waveform:             DriverWaveform
    violation_delay_degrade_pct: float
    grids:                       dict
    max_transition:              dict
    max_capacitance:             dict


def text_of(value):
    if isinstance(value, EscapedString):
        return value.value
    return value


def number(value, what, path) -> float:
    try:
        return float(text_of(value))
    except (TypeError, ValueError):
        raise KitError(f"{path}: {what} is not a number ({value!r})") from None


def one_attribute(group, name, where, path):
    values = group.get_attributes(name)
    if not values:
        raise KitError(f"{path}: {where} lacks {name}")
    if len(values) > 1:
        raise KitError(f"{path}: {where} has {name} {len(values)} times")
    return values[0]


def index_values(table, name, where, path):
    values = table.get_attributes(name)
    if not values:
        return None
    if len(values) > 1 or not isinstance(values[0], list) or len(values[0]) != 1:
        raise KitError(f"{path}: {where} has a malformed {name}")
    try:
        return [float(item) for item in text_of(values[0][0]).split(",")]
    except ValueError:
        raise KitError(f"{path}: {where} has a malformed {name}") from None


# ----------------------------------------------------------------------------
# Slicing the shipped file
# ----------------------------------------------------------------------------

def group_end(text, start, what, path) -> int:
    depth = 0
    for token in BRACE_TOKEN.finditer(text, start):
        if token.group() == "{":
            depth += 1
        elif token.group() == "}":
            depth -= 1
            if depth == 0:
                return token.end()
    raise KitError(f"{path}: the group of {what} is not closed")


def is_word(character) -> bool:
    return character.isalnum() or character == "_"


def sliced_text(text, cells, path) -> str:
    first = None
    for token in HEADER_TOKEN.finditer(text):
        if CELL_START.match(token.group()):
            first = token.start()
            break
    if first is None:
        raise KitError(f"{path}: no cell group follows the library header "
                       "(file truncated or not Liberty)")

    pieces = [text[:first]]
    for cell in cells:
        # Leave \b off the front of the pattern, because it stops the
        # regex engine from skipping ahead on the literal "cell" and makes the
        # search twenty times slower on a 12 MB file.
        pattern = re.compile(rf'cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{')
        starts  = [m.start() for m in pattern.finditer(text)
                   if m.start() == 0 or not is_word(text[m.start() - 1])]
        if not starts:
            raise KitError(f"{path} has no cell {cell}")
        if len(starts) > 1:
            raise KitError(f"{path} has cell {cell} {len(starts)} times")
        pieces.append(text[starts[0]:group_end(text, starts[0], cell, path)])

    return "\n".join(pieces) + "\n}\n"


# ----------------------------------------------------------------------------
# Cell attributes
# ----------------------------------------------------------------------------

def cell_grids(cell, name, templates, path):
    grids   = {}
    whens   = {}
    degrade = []
    for pin in cell.get_groups("pin"):
        pin_name = text_of(pin.args[0])
        for timing in pin.get_groups("timing"):
            where = f"cell {name} pin {pin_name} timing"
            related     = text_of(one_attribute(timing, "related_pin", where, path))
            timing_type = text_of(timing.get("timing_type", "combinational"))
            when        = text_of(timing.get("when"))
            where = f"cell {name} pin {pin_name} {timing_type} timing to {related}"

            # duplicate timing groups
            arc = (pin_name, related, timing_type)
            if when in whens.setdefault(arc, []):
                raise KitError(f"{path}: {where} appears twice with the same when")
            whens[arc].append(when)

            # constraint push-out
            if timing_type.startswith(CONSTRAINT_TYPES):
                value = one_attribute(timing, "violation_delay_degrade_pct", where, path)
                degrade.append((number(value, f"{where} violation_delay_degrade_pct",
                                       path), where))

            # table indices
            for table in timing.groups:
                if table.group_name not in TABLE_NAMES:
                    continue
                what = f"{where} {table.group_name}"
                template = text_of(table.args[0]) if table.args else None
                if template != "scalar" and template not in templates:
                    raise KitError(f"{path}: {what} names template {template!r}, "
                                   "which the header does not define")
                index_1 = index_values(table, "index_1", what, path)
                index_2 = index_values(table, "index_2", what, path)
                if index_1 is None:
                    raise KitError(f"{path}: {what} lacks index_1")

                key  = (pin_name, related, timing_type, table.group_name)
                grid = (index_1, index_2)
                if key in grids and grids[key] != grid:
                    raise KitError(f"{path}: {what} has different indices "
                                   "in timing groups that differ by when")
                grids[key] = grid
    return grids, degrade


def pin_limits(cell, name, path):
    max_transition  = {}
    max_capacitance = {}
    for pin in cell.get_groups("pin"):
        pin_name  = text_of(pin.args[0])
        direction = text_of(pin.get("direction"))
        where     = f"cell {name} pin {pin_name}"
        if direction not in ("input", "output", "inout"):
            continue

        value = one_attribute(pin, "max_transition", where, path)
        max_transition[pin_name] = number(value, f"{where} max_transition", path)
        if direction == "output":
            value = one_attribute(pin, "max_capacitance", where, path)
            max_capacitance[pin_name] = number(value, f"{where} max_capacitance", path)
    return max_transition, max_capacitance


# ----------------------------------------------------------------------------
# Header reader
# ----------------------------------------------------------------------------

def read_header(liberty_path, cells, require_constraints=True) -> Header:
    path  = Path(liberty_path)
    cells = list(dict.fromkeys(cells))
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise KitError(f"Liberty file {path} does not exist") from None
    except UnicodeDecodeError as error:
        raise KitError(f"{path} is not a text file: {error}") from None

    # parse
    try:
        library = parse_liberty(sliced_text(text, cells, path))
    except ParserError as error:
        raise KitError(f"{path}: the library header or cells {', '.join(cells)} "
                       f"do not parse as Liberty ({error}, line numbers count "
                       "through the header and then the named cells)") from None
    if library.group_name != "library":
        raise KitError(f"{path}: top group is {library.group_name}, not library")

    # units
    where = "library header"
    units = {name: text_of(one_attribute(library, name, where, path))
             for name in UNIT_NAMES}
    load  = one_attribute(library, "capacitive_load_unit", where, path)
    if not isinstance(load, list) or len(load) != 2:
        raise KitError(f"{path}: capacitive_load_unit is malformed ({load!r})")
    units["capacitive_load_unit"] = (number(load[0], "capacitive_load_unit", path),
                                     text_of(load[1]))

    # thresholds
    thresholds = {name: number(one_attribute(library, name, where, path), name, path)
                  for name in THRESHOLD_NAMES}

    # templates
    templates = {}
    for group in library.groups:
        if group.group_name in TEMPLATE_GROUPS:
            name = text_of(group.args[0])
            if name in templates:
                raise KitError(f"{path}: template {name} is defined twice")
            templates[name] = group
    if not templates:
        raise KitError(f"{path}: library header has no lu_table_template")

    # driver waveform
    waveforms = library.get_groups("normalized_driver_waveform")
    if len(waveforms) != 1:
        raise KitError(f"{path}: library header has {len(waveforms)} "
                       "normalized_driver_waveform groups, expected one")
    waveform_name = one_attribute(waveforms[0], "driver_waveform_name",
                                  "normalized_driver_waveform", path)
    driver_waveform = DriverWaveform(waveforms[0], text_of(waveform_name))

    # cells
    grids           = {}
    max_transition  = {}
    max_capacitance = {}
    degrade         = []
    for name in cells:
        found = [g for g in library.get_groups("cell") if text_of(g.args[0]) == name]
        if len(found) != 1:
            raise KitError(f"{path} has no cell {name}")
        grids[name], cell_degrade = cell_grids(found[0], name, templates, path)
        degrade += cell_degrade
        max_transition[name], max_capacitance[name] = pin_limits(found[0], name, path)

    # constraint push-out
    values = sorted({value for value, _ in degrade})
    if not values and not require_constraints:
        values = [float("nan")]
    if not values:
        raise KitError(f"{path}: cells {', '.join(cells) or 'none'} have no "
                       "constraint timing group with violation_delay_degrade_pct")
    if len(values) > 1:
        listed = "; ".join(f"{value:g} in {where}" for value, where in degrade)
        raise KitError(f"{path}: violation_delay_degrade_pct differs ({listed})")

    # Drop the cell groups so that no shipped table value or capacitance can
    # reach the writer through the library group.
    library.groups = [g for g in library.groups if g.group_name != "cell"]

    return Header(
        library_group               = library,
        units                       = units,
        thresholds                  = thresholds,
        templates                   = templates,
        driver_waveform             = driver_waveform,
        violation_delay_degrade_pct = values[0],
        grids                       = grids,
        max_transition              = max_transition,
        max_capacitance             = max_capacitance,
    )
