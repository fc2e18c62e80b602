# ----------------------------------------------------------------------------
# liberty.py : Liberty writer, one library per cell and corner
# ----------------------------------------------------------------------------

import datetime
import json
import re
import subprocess
from pathlib import Path

from .method import MethodError, method_hash, per_cell_line
from .tables import Table, format_index, format_values

ROOT = Path(__file__).resolve().parent.parent

PG_PINS = (("VGND", "primary_ground", "VNB"),
           ("VNB",  "pwell",          None),
           ("VPB",  "nwell",          None),
           ("VPWR", "primary_power",  "VPB"))

DELAY_VARIABLES      = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_VARIABLES = ("related_pin_transition", "constrained_pin_transition")

# side states of a table, one comment line inside its timing group
DELAY_STATES = "delay"
STATES_LINE  = re.compile(r"/\* states (\w+): (.*) \*/")
STATES_MARK  = "/* states"

# writer's form of a cell's pins and timing groups, read back for those lines
PIN_OPEN     = re.compile(r'        pin \("(\w+)"\) \{')
TIMING_OPEN  = "            timing () {"
TIMING_CLOSE = "            }"
TIMING_LINE  = re.compile(r'                (related_pin|timing_type) : "(\w+)";')
TABLE_OPEN   = re.compile(r'                (\w+) \("\w+"\) \{')


class LibertyError(RuntimeError):
    pass


def library_name(corner, validate_netlist=None):
    if validate_netlist:
        return f"sky130_fd_sc_hd__{corner.name}_{validate_netlist}_validate"
    return f"sky130_fd_sc_hd__{corner.name}_uvhat"


def commit():
    try:
        found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                               capture_output=True, text=True, check=True)
        return found.stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


# ----------------------------------------------------------------------------
# Text helpers
# ----------------------------------------------------------------------------

def _number(value):
    return f"{value:.10g}"


def _table(name, template, table, indent):
    pad = " " * indent
    lines = [f'{pad}{name} ("{template}") {{',
             f'{pad}    index_1 ("{format_index(table.index_1)}");']
    if table.index_2 is not None:
        lines.append(f'{pad}    index_2 ("{format_index(table.index_2)}");')
    rows = format_values(table)
    body = ", \\\n".join(f'{pad}        "{row}"' for row in rows)
    lines.append(f"{pad}    values ( \\\n{body});")
    lines.append(f"{pad}}}")
    return lines


def _template_name(kind, n1, n2):
    if kind == "delay":
        return f"del_1_{n1}_{n2}"
    return f"vio_{n1}_{n2}_1" if n2 else f"constraint_{n1}_0_1"


def _size(index):
    return 0 if index is None else len(index)


def states_line(key, states, indent):
    """Comment line of the side states a table or delay arc was swept in."""
    if not isinstance(states, list) or not states or \
            not all(isinstance(state, dict) for state in states):
        raise LibertyError(f"side states of {key} are not a list of state dicts: {states!r}")
    text = json.dumps(states, sort_keys=True)
    if "*/" in text or "\n" in text:
        raise LibertyError(f"side states of {key} cannot stand in a comment: {text}")
    return f"{' ' * indent}/* states {key}: {text} */"


# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

def render(cell, results, header, corner, area, command, validate_netlist=None,
           left_out=(), method=None):
    """Text of one whole library holding one cell.

    left_out holds ARC:TABLE keys of tables that are not written; an arc whose
    tables are all left out loses its timing group. method is the method hash
    written in the header, the one stored with the results where they hold
    one, else that of the current sources."""
    arcs = {}
    for arc in cell.arcs:
        kept = [name for name in arc.tables if f"{arc.key}:{name}" not in left_out]
        if not kept:
            continue
        entry = results["arcs"].get(arc.key)
        if entry is None:
            raise LibertyError(f"{cell.name} at {corner.name}: arc {arc.key} was not measured")
        missing = set(kept) - set(entry["tables"])
        if missing:
            raise LibertyError(f"{cell.name} {arc.key}: tables {sorted(missing)} missing")
        arcs[arc.key] = {**entry, "tables": {name: entry["tables"][name] for name in kept}}
    for pin in cell.inputs:
        if pin not in results.get("capacitance", {}):
            raise LibertyError(f"{cell.name} at {corner.name}: no capacitance for {pin}")

    templates = set()
    for arc in cell.arcs:
        for table in arcs.get(arc.key, {}).get("tables", {}).values():
            templates.add(("delay" if arc.is_delay else "constraint",
                           len(table["index_1"]), _size(table["index_2"])))

    if method is None:
        method = results.get("method")
    if method is None:
        try:
            method = method_hash(cell.name)
        except MethodError as error:
            raise LibertyError(f"{cell.name}: {error}") from None

    name = library_name(corner, validate_netlist)
    lines = [f"/* Generated by uvhat (uvhat/liberty.py) from its own ngspice runs; do not edit. */",
             f"/* command: {command} */",
             f"/* commit: {commit()}, date: {datetime.date.today().isoformat()} */",
             per_cell_line(method)]
    if corner.extrapolated:
        lines.append(f"/* {corner.temp:g} C lies outside the models' -40 to 125 C range: "
                     "model extrapolation. */")
    lines += [f'library ("{name}") {{',
              '    define (violation_delay_degrade_pct, timing, string);',
              '    technology ("cmos");',
              '    delay_model : "table_lookup";']
    for unit in ("time_unit", "voltage_unit", "leakage_power_unit", "current_unit",
                 "pulling_resistance_unit"):
        lines.append(f'    {unit} : "{header.units[unit]}";')
    load_value, load_unit = header.units["capacitive_load_unit"]
    lines.append(f'    capacitive_load_unit ({_number(load_value)}, "{load_unit}");')
    for threshold in sorted(header.thresholds):
        lines.append(f"    {threshold} : {_number(header.thresholds[threshold])};")
    if corner.extrapolated:
        lines.append(f'    comment : "model extrapolation: {corner.temp:g} C lies outside '
                     '-40 to 125 C";')
    lines += [f"    nom_process : 1;",
              f"    nom_temperature : {_number(corner.temp)};",
              f"    nom_voltage : {_number(corner.vdd)};",
              f'    default_operating_conditions : "{corner.name}";',
              f'    operating_conditions ("{corner.name}") {{',
              f"        process : 1;",
              f"        temperature : {_number(corner.temp)};",
              f"        voltage : {_number(corner.vdd)};",
              f"    }}",
              f'    voltage_map ("VPWR", {_number(corner.vdd)});',
              f'    voltage_map ("VPB", {_number(corner.vdd)});',
              f'    voltage_map ("VGND", 0);',
              f'    voltage_map ("VNB", 0);',
              f'    driver_model : "{header.driver_waveform.name}";']

    # templates
    for kind, n1, n2 in sorted(templates):
        variables = DELAY_VARIABLES if kind == "delay" else CONSTRAINT_VARIABLES
        lines += [f'    lu_table_template ("{_template_name(kind, n1, n2)}") {{',
                  f'        variable_1 : "{variables[0]}";']
        if n2:
            lines.append(f'        variable_2 : "{variables[1]}";')
        lines.append(f'        index_1 ("{", ".join(str(i + 1) for i in range(n1))}");')
        if n2:
            lines.append(f'        index_2 ("{", ".join(str(i + 1) for i in range(n2))}");')
        lines.append("    }")
    slews = sorted({x for entry in arcs.values() for table in entry["tables"].values()
                    for x in table["index_1"]})
    rows = ", \\\n".join(f'            "0, {_number(s / 0.6 / 2)}, {_number(s / 0.6)}"'
                          for s in slews)
    lines += ['    lu_table_template ("driver_waveform_template") {',
              '        variable_1 : "input_net_transition";',
              '        variable_2 : "normalized_voltage";',
              '        index_1 ("1, 2");',
              '        index_2 ("1, 2, 3");',
              "    }",
              '    normalized_driver_waveform ("driver_waveform_template") {',
              f'        driver_waveform_name : "{header.driver_waveform.name}";',
              f'        index_1 ("{", ".join(_number(s) for s in slews)}");',
              '        index_2 ("0, 0.5, 1");',
              f"        values ( \\\n{rows});",
              "    }"]

    lines += _cell(cell, arcs, results, area, header)
    lines.append("}")
    return "\n".join(lines) + "\n"


def _cell(cell, arcs, results, area, header):
    lines = [f'    cell ("{cell.name}") {{',
             f"        area : {_number(area)};",
             f'        driver_waveform_rise : "{header.driver_waveform.name}";',
             f'        driver_waveform_fall : "{header.driver_waveform.name}";']
    group = cell.group
    if cell.kind == "clock_gate":
        lines.insert(2, f'        clock_gating_integrated_cell : "{cell.gating}";')
        lines += [f'        statetable ("{group["inputs"]}", "{group["internal"]}") {{',
                  f'            table : "{group["table"]}";',
                  "        }"]
    else:
        names = ", ".join(f'"{n}"' for n in group["names"])
        lines.append(f"        {cell.kind} ({names}) {{")
        for attribute in sorted(k for k in group if k != "names"):
            lines.append(f'            {attribute} : "{group[attribute]}";')
        lines.append("        }")
    for pg, pg_type, bias in PG_PINS:
        lines += [f'        pg_pin ("{pg}") {{',
                  f'            pg_type : "{pg_type}";',
                  f'            voltage_name : "{pg}";']
        if bias:
            lines.append(f'            related_bias_pin : "{bias}";')
        else:
            lines.append('            physical_connection : "device_layer";')
        lines.append("        }")

    limits = header.max_transition.get(cell.name, {})
    loads = header.max_capacitance.get(cell.name, {})
    for pin in sorted(cell.pins):
        attributes = cell.pins[pin]
        lines += [f'        pin ("{pin}") {{',
                  f'            direction : "{attributes["direction"]}";',
                  '            related_power_pin : "VPWR";',
                  '            related_ground_pin : "VGND";']
        if "clock_gate" in attributes:
            lines.append(f'            clock_gate_{attributes["clock_gate"]}_pin : true;')
        if attributes["direction"] == "internal":
            lines += [f'            internal_node : "{attributes["internal_node"]}";', "        }"]
            continue
        if pin in limits:
            lines.append(f"            max_transition : {_number(limits[pin])};")
        if attributes["direction"] == "input":
            capacitance = results["capacitance"][pin]
            rise, fall = capacitance["rise_capacitance"], capacitance["fall_capacitance"]
            lines += [f'            clock : "{"true" if attributes.get("clock") else "false"}";',
                      f"            capacitance : {_number((rise + fall) / 2)};",
                      f"            rise_capacitance : {_number(rise)};",
                      f"            fall_capacitance : {_number(fall)};"]
        else:
            if "state_function" in attributes:
                lines.append(f'            state_function : "{attributes["state_function"]}";')
            else:
                lines.append(f'            function : "{attributes["function"]}";')
            if pin in loads:
                lines.append(f"            max_capacitance : {_number(loads[pin])};")
        for arc in cell.arcs:
            if arc.pin != pin or arc.key not in arcs:
                continue
            entry = arcs[arc.key]
            lines += ["            timing () {",
                      f'                related_pin : "{arc.related_pin}";',
                      f'                timing_type : "{arc.timing_type}";']
            if arc.is_delay:
                lines.append(f'                timing_sense : "{arc.timing_sense}";')
            else:
                lines.append(f"                violation_delay_degrade_pct : "
                             f"{_number(entry['p'] * 100.0)};")
            states = entry.get("states", {})
            for k, name in enumerate([t for t in arc.tables if t in entry["tables"]]):
                key = DELAY_STATES if arc.is_delay else name
                if key in states and (k == 0 or not arc.is_delay):
                    lines.append(states_line(key, states[key], 16))
                data = entry["tables"][name]
                table = Table(data["index_1"], data["index_2"], data["values"])
                template = _template_name("delay" if arc.is_delay else "constraint",
                                          len(data["index_1"]), _size(data["index_2"]))
                lines += _table(name, template, table, 16)
            lines.append("            }")
        lines.append("        }")
    lines.append("    }")
    return lines
