# ----------------------------------------------------------------------------
# test_convergence.py : benches rerun with the maximum step halved
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from uvhat.cells import Arc, load
from uvhat.char import limits_from, settings
from uvhat.corner import parse
from uvhat.kit import Kit, read_header
from uvhat.measure.bench import Bench, delay_point
from uvhat.measure.constraint import constraint_point
from uvhat.measure.pulse import pulse_point
from uvhat.ngspice import Session, SpiceError
from uvhat.testbench import circuit

ROOT      = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
CORNER    = parse("tt_100C_1v80")
DFRTP     = "sky130_fd_sc_hd__dfrtp_4"
DLXTP     = "sky130_fd_sc_hd__dlxtp_1"
DLCLKP    = "sky130_fd_sc_hd__dlclkp_1"
EDFXTP    = "sky130_fd_sc_hd__edfxtp_1"
SDFXTP    = "sky130_fd_sc_hd__sdfxtp_1"
MOVE_PS   = 0.5

# grid points
DELAY_SLEW       = 0.12
DELAY_LOAD       = 0.005
RELATED_SLEW     = 0.5
CONSTRAINED_SLEW = 0.5
PULSE_SLEW       = 0.01     # a pulse at 0.5 ns is the narrowest one, r, and moves nothing

# benches, with the constrained pin rising (a high pulse) unless named; each arc in
# its first side state, or in the history named after '#'
BENCHES = [
    (DFRTP,  "Q:CLK:rising_edge",      True),
    (DFRTP,  "D:CLK:setup_rising",     True),
    (DFRTP,  "D:CLK:hold_rising",      True),
    (DFRTP,  "Q:RESET_B:clear",        True),
    (DFRTP,  "RESET_B:CLK:recovery_rising", True),
    (DFRTP,  "RESET_B:CLK:removal_rising",  True),
    (DFRTP,  "RESET_B:CLK:removal_rising#held", True),
    (DFRTP,  "CLK:CLK:min_pulse_width",     False),
    (DFRTP,  "RESET_B:RESET_B:min_pulse_width", False),
    (DLXTP,  "GATE:GATE:min_pulse_width",   True),
    (DLCLKP, "CLK:CLK:min_pulse_width",     False),
    (DLXTP,  "Q:D:combinational",      True),
    (DLXTP,  "Q:GATE:rising_edge",     True),
    (DLXTP,  "D:GATE:setup_falling",   True),
    (DLXTP,  "D:GATE:hold_falling",    True),
    (DLCLKP, "GCLK:CLK:combinational", True),
    (DLCLKP, "GATE:CLK:setup_rising",  True),
    pytest.param(DLCLKP, "GATE:CLK:hold_rising", False, marks=pytest.mark.xfail(
        strict=True, reason="GATE falling before the enable latch closes is a latch race: "
        "at tt_100C_1v80 (0.5 ns, 0.5 ns) the pulse holds in full or collapses, and the "
        "boundary moved 1.007 ps from a 10 ps to a 5 ps step; listed on signoff/pending")),
    (DLCLKP, "GATE:CLK:hold_rising",   True),
    (EDFXTP, "DE:CLK:hold_rising",     True),
    (SDFXTP, "Q:CLK:rising_edge",      True),
]


# ----------------------------------------------------------------------------
# Sessions
# ----------------------------------------------------------------------------

class Loader:
    """One session per cell, loaded on first use."""

    def __init__(self):
        self.kit    = Kit()
        self.config = settings()
        self.loaded = {}

    def get(self, name):
        if name in self.loaded:
            return self.loaded[name]
        netlist = EXTRACTED / f"{name}.spice"
        if not netlist.is_file():
            pytest.fail(f"netlist build/extracted/{name}.spice is missing; "
                        "run 'signoff extract signoff/library.toml' from the repository root")
        cell = load(name)
        lines = circuit(cell, self.kit.models_path, CORNER.process, netlist, CORNER.vdd,
                        self.config["spice"]["options"],
                        title=f"{name} {CORNER.process} convergence test")
        try:
            session = Session(lines, self.kit.models_path, cache_folder=None)
        except SpiceError as error:
            pytest.fail(f"ngspice session for {name} did not open: {error}")
        header = read_header(self.kit.liberty_path(CORNER.name), [name])
        self.loaded[name] = (cell, session, header)
        return self.loaded[name]


@pytest.fixture(scope="module")
def loader():
    return Loader()


def smallest_load(header, cell):
    grids = header.grids[cell.name]
    loads = [index_2 for (_, _, _, table), (_, index_2) in grids.items()
             if table == "cell_rise" and index_2]
    if not loads:
        pytest.fail(f"{cell.name} has no cell_rise table in the {CORNER.name} header")
    return loads[0][0]


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

@pytest.mark.slow
@pytest.mark.parametrize("name, arc_key, rises", BENCHES)
def test_halved_step_moves_point_little(loader, name, arc_key, rises):
    cell, session, header = loader.get(name)
    arc_key, _, history = arc_key.partition("#")
    arc = cell.arc(arc_key)
    state = next(s for s in arc.states if s.get("history", "") == history) if history \
        else arc.states[0]
    arc = Arc(arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense, state)
    coarse_ps = loader.config["spice"]["max_step_ps"]
    limits = limits_from(loader.config)
    push_out = header.violation_delay_degrade_pct / 100.0

    def measure(step_ps):
        bench = Bench(session, cell, CORNER.vdd, CORNER.temp, header.thresholds, step_ps)
        if arc.is_delay:
            return delay_point(bench, arc, DELAY_SLEW, DELAY_LOAD)
        if arc.is_pulse:
            value, _ = pulse_point(bench, arc, PULSE_SLEW, rises, smallest_load(header, cell),
                                   push_out, limits, state)
            return {arc.timing_type: value}
        value, _ = constraint_point(bench, arc, RELATED_SLEW, CONSTRAINED_SLEW, rises,
                                    smallest_load(header, cell), push_out, limits)
        return {arc.timing_type: value}

    coarse = measure(coarse_ps)
    fine = measure(coarse_ps / 2.0)

    assert set(coarse) == set(fine)
    moves = {key: abs(fine[key] - coarse[key]) * 1e3 for key in coarse}
    report = "; ".join(f"{key} {coarse[key] * 1e3:.3f} ps at {coarse_ps:g} ps step, "
                       f"{fine[key] * 1e3:.3f} ps at {coarse_ps / 2.0:g} ps step, "
                       f"moved {moves[key]:.3f} ps" for key in coarse)
    print(f"{name} {arc_key}: {report}")
    assert max(moves.values()) <= MOVE_PS, f"{name} {arc_key}: {report}"
