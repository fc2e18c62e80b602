# ----------------------------------------------------------------------------
# test_capacitance_hand.py : capacitance bench against linear capacitors
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from uvhat.cells import Cell
from uvhat.char import settings
from uvhat.corner import parse
from uvhat.kit import Kit, read_header
from uvhat.measure.bench import Bench, capacitance_point
from uvhat.ngspice import Session, SpiceError
from uvhat.testbench import NetlistError, circuit

NETLIST   = Path(__file__).parent / "cases" / "cap_probe.spice"
CORNER    = parse("tt_100C_1v80")
SLEW      = 0.1
TOLERANCE = 0.01

# capacitor from A to VGND in each probe, pF
PROBE_PF = {
    "cap_probe":        0.002,
    "cap_probe_double": 0.004,
}

# switched probe: 2 fF fixed, 2 fF more while B is high
SWITCHED    = "cap_probe_switched"
SWITCHED_PF = {0: 0.002, 1: 0.004}


# ----------------------------------------------------------------------------
# Probe sessions
# ----------------------------------------------------------------------------

def probe_cell(name, inputs=("A",)):
    pins = {pin: {"direction": "input"} for pin in inputs}
    pins["Q"] = {"direction": "output"}
    return Cell(name=name, kind="latch", pins=pins, group={}, arcs=[], settle_ns_per_pf=0.0,
                data_pin="A", states={})


def probe_bench(cell):
    if not NETLIST.is_file():
        pytest.fail(f"test input tests/cases/{NETLIST.name} is missing")
    kit = Kit()
    lines = circuit(cell, kit.models_path, CORNER.process, NETLIST, CORNER.vdd,
                    settings()["spice"]["options"])
    try:
        session = Session(lines, kit.models_path, cache_folder=None)
    except SpiceError as error:
        pytest.fail(f"ngspice session for {cell.name} did not open: {error}")
    # kit thresholds
    thresholds = read_header(kit.liberty_path(CORNER.name), ["sky130_fd_sc_hd__dlxtp_1"]).thresholds
    return Bench(session, cell, CORNER.vdd, CORNER.temp, thresholds,
                 settings()["spice"]["max_step_ps"])


@pytest.fixture(scope="module")
def measured():
    """Rise and fall capacitance of A in each fixed probe."""
    return {name: capacitance_point(probe_bench(probe_cell(name)), "A", [{}], SLEW)
            for name in PROBE_PF}


# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------

@pytest.mark.slow
@pytest.mark.parametrize("name", list(PROBE_PF))
@pytest.mark.parametrize("edge", ["rise_capacitance", "fall_capacitance"])
def test_capacitance_is_charge_over_swing(measured, name, edge):
    charge = PROBE_PF[name] * CORNER.vdd      # pC drawn over one full ramp
    expected = charge / CORNER.vdd
    value = measured[name][edge]
    assert value == pytest.approx(expected, rel=TOLERANCE), (
        f"{name} {edge}: {value * 1e3:.5f} fF measured, {expected * 1e3:.5f} fF expected")


@pytest.mark.slow
@pytest.mark.parametrize("edge", ["rise_capacitance", "fall_capacitance"])
def test_doubled_capacitor_doubles_value(measured, edge):
    ratio = measured["cap_probe_double"][edge] / measured["cap_probe"][edge]
    assert ratio == pytest.approx(2.0, rel=TOLERANCE), f"{edge}: ratio {ratio:.5f}"


# ----------------------------------------------------------------------------
# Largest state
# ----------------------------------------------------------------------------

@pytest.mark.slow
def test_largest_state_is_kept_in_either_order():
    bench = probe_bench(probe_cell(SWITCHED, inputs=("A", "B")))

    # each state alone
    for level, expected in SWITCHED_PF.items():
        alone = capacitance_point(bench, "A", [{"B": level}], SLEW)
        for edge, value in alone.items():
            assert value == pytest.approx(expected, rel=TOLERANCE), f"B={level} {edge}: {value}"

    # both orders
    largest = max(SWITCHED_PF.values())
    for states in ([{"B": 0}, {"B": 1}], [{"B": 1}, {"B": 0}]):
        both = capacitance_point(bench, "A", states, SLEW)
        for edge, value in both.items():
            assert value == pytest.approx(largest, rel=TOLERANCE), f"{states} {edge}: {value}"


# ----------------------------------------------------------------------------
# Missing and garbled netlists
# ----------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="is missing"):
        circuit(probe_cell("cap_probe"), "models", "tt", tmp_path / "absent.spice", 1.8, "")


def test_port_missing_from_netlist_fails():
    with pytest.raises(NetlistError, match=r"lacks ports \['B'\]"):
        circuit(probe_cell("cap_probe", inputs=("A", "B")), "models", "tt", NETLIST, 1.8, "")


def test_subcircuit_missing_from_netlist_fails():
    with pytest.raises(NetlistError, match="no subcircuit cap_probe_triple"):
        circuit(probe_cell("cap_probe_triple"), "models", "tt", NETLIST, 1.8, "")


def test_subcircuit_without_ends_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("* garbled probe\n.subckt cap_probe A VGND VNB VPB VPWR Q\nca A VGND 2f\n")
    with pytest.raises(NetlistError, match="has no .ends"):
        circuit(probe_cell("cap_probe"), "models", "tt", garbled, 1.8, "")
