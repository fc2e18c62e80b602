# ----------------------------------------------------------------------------
# test_opensta_interp.py : Table.at against OpenSTA report_dcalc
# ----------------------------------------------------------------------------

import pathlib
import re
import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty
from liberty.types import EscapedString

from uvhat.tables import Table

CASES     = pathlib.Path(__file__).parent / "cases"
VALIDATE  = pathlib.Path(__file__).parent.parent / "validate"
TOLERANCE = 1e-4

# output edge and report line of each table
REPORTED = {
    "cell_rise":       ("^", "Delay"),
    "cell_fall":       ("v", "Delay"),
    "rise_transition": ("^", "Slew"),
    "fall_transition": ("v", "Slew"),
}

ARC_LINE = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")


# ----------------------------------------------------------------------------
# Liberty and netlist
# ----------------------------------------------------------------------------

def text(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def read_cell(liberty_path, cell_name):
    if not liberty_path.is_file():
        pytest.fail(f"Liberty file {liberty_path} is missing")
    library = parse_liberty(liberty_path.read_text())
    cells = [c for c in library.get_groups("cell") if c.args[0] == cell_name]
    if len(cells) != 1:
        pytest.fail(f"{liberty_path.name}: {len(cells)} cells named {cell_name}")
    return library, cells[0]


def read_table(library, cell, related_pin, pin_name, table_name):
    pins = [p for p in cell.get_groups("pin") if p.args[0] == pin_name]
    if len(pins) != 1:
        pytest.fail(f"{len(pins)} pins named {pin_name} in {cell.args[0]}")
    groups = [t.get_groups(table_name)[0] for t in pins[0].get_groups("timing")
              if t["related_pin"] == related_pin and t.get_groups(table_name)]
    if len(groups) != 1:
        pytest.fail(f"{len(groups)} {table_name} tables from {related_pin} to {pin_name}")
    group = groups[0]

    templates = {t.args[0]: t for t in library.get_groups("lu_table_template")}
    template = templates.get(group.args[0])
    if template is None:
        pytest.fail(f"template {group.args[0]} of {table_name} not in the library")
    variable_1 = text(template["variable_1"])

    table = Table(group.get_array("index_1")[0], group.get_array("index_2")[0],
                  group.get_array("values"))
    return table, variable_1


def write_netlist(path, cell):
    pins = [(text(p.args[0]), text(p["direction"])) for p in cell.get_groups("pin")
            if text(p["direction"]) in ("input", "output", "inout")]
    cell_name = text(cell.args[0])
    ports = ", ".join(f"p_{name}" for name, _ in pins)
    lines = [f"module top ({ports});"]
    lines += [f"  {direction} p_{name};" for name, direction in pins]
    connections = ", ".join(f".{name}(p_{name})" for name, _ in pins)
    lines += [f"  {cell_name} u1 ({connections});", "endmodule", ""]
    path.write_text("\n".join(lines))


# ----------------------------------------------------------------------------
# report_dcalc
# ----------------------------------------------------------------------------

def run_dcalc(tmp_path, liberty_path, cell, related_pin, pin_name, slew, load):
    if shutil.which("sta") is None:
        pytest.fail("sta (OpenSTA) is not on the path")

    write_netlist(tmp_path / "top.v", cell)
    script = tmp_path / "dcalc.tcl"
    script.write_text("\n".join([
        f"read_liberty {{{liberty_path.resolve()}}}",
        "read_verilog top.v",
        "link_design top",
        f"set_input_transition {slew!r} [get_ports p_{related_pin}]",
        f"set_load {load!r} [get_ports p_{pin_name}]",
        f"report_dcalc -from u1/{related_pin} -to u1/{pin_name} -digits 8",
        "",
    ]))

    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script.name],
                         cwd=tmp_path, capture_output=True, text=True)
    output = run.stdout + run.stderr
    if run.returncode != 0:
        pytest.fail(f"sta exited with status {run.returncode}:\n{output}")
    complaints = [line for line in output.splitlines() if line.startswith(("Error", "Warning"))]
    if complaints:
        pytest.fail("sta complained:\n" + "\n".join(complaints))
    return run.stdout


def reported_value(report, related_pin, pin_name, edge, keyword, slew, load):
    sections, current = [], None
    for line in report.splitlines():
        arc = ARC_LINE.match(line.strip())
        if arc:
            current = (arc.groups(), [])
            sections.append(current)
        elif current is not None:
            current[1].append(line.strip())

    chosen = [lines for (source, _, sink, sink_edge), lines in sections
              if source == related_pin and sink == pin_name and sink_edge == edge]
    if len(chosen) != 1:
        pytest.fail(f"{len(chosen)} arcs {related_pin} -> {pin_name} {edge} in:\n{report}")
    lines = chosen[0]

    slews = [float(m.group(1)) for l in lines
             if (m := re.search(r"input_net_transition = (\S+)", l))]
    loads = [float(m.group(1)) for l in lines
             if (m := re.search(r"total_output_net_capacitance = (\S+)", l))]
    values = [float(m.group(1)) for l in lines
              if (m := re.fullmatch(rf"{keyword} = (\S+)", l))]
    if not slews or not loads or len(values) != 1:
        pytest.fail(f"report_dcalc output not understood:\n{report}")
    assert all(s == pytest.approx(slew, rel=1e-6) for s in slews)
    assert all(c == pytest.approx(load, rel=1e-6) for c in loads)
    return values[0]


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("liberty_path, cell_name, related_pin, pin_name, table_name, slew, load", [
    (CASES / "interp_3x4.lib", "interp_buf", "A", "Z", "cell_rise", 0.3, 0.05),
    (CASES / "interp_3x4.lib", "interp_buf", "A", "Z", "cell_rise", 2.2, 0.0002),
    (CASES / "interp_3x4.lib", "interp_buf", "A", "Z", "fall_transition", 0.05, 0.01),
    (VALIDATE / "tt_100C_1v80_extracted" / "sky130_fd_sc_hd__dlxtp_1.lib",
     "sky130_fd_sc_hd__dlxtp_1", "D", "Q", "cell_rise", 0.2, 0.02),
])
def test_table_matches_report_dcalc(tmp_path, liberty_path, cell_name, related_pin, pin_name,
                                    table_name, slew, load):
    library, cell = read_cell(liberty_path, cell_name)
    table, variable_1 = read_table(library, cell, related_pin, pin_name, table_name)
    if variable_1 == "total_output_net_capacitance":
        point = (load, slew)
    elif variable_1 in ("input_net_transition", "input_transition_time"):
        point = (slew, load)
    else:
        pytest.fail(f"{table_name} is indexed by {variable_1}, not by slew and load")
    assert point[0] not in table.index_1 and point[1] not in table.index_2

    report = run_dcalc(tmp_path, liberty_path, cell, related_pin, pin_name, slew, load)
    edge, keyword = REPORTED[table_name]
    measured = reported_value(report, related_pin, pin_name, edge, keyword, slew, load)
    assert abs(measured - table.at(*point)) <= TOLERANCE
