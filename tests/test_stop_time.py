# ----------------------------------------------------------------------------
# test_stop_time.py : transient stop off ngspice's step pattern
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from uvhat.cells import load
from uvhat.char import settings
from uvhat.corner import parse
from uvhat.kit import Kit, read_header
from uvhat.measure.bench import Bench, stop_time
from uvhat.measure.waveform import Wave
from uvhat.ngspice import Session, SpiceError
from uvhat.testbench import circuit

ROOT      = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
DFRTP     = "sky130_fd_sc_hd__dfrtp_4"
CORNER    = parse("ss_125C_1v60")

# A dfrtp_4 hold probe at 3.6 ns slews and offset -0.875 ns, from the first
# constraint bench: its last edge ends at 10.805 ns and its stop, 2.005 ns of
# settle later, lies on the 10 ps step pattern, where ngspice 45 aborted with
# 'Timestep too small' at 12.81 ns.
CLOCK = [(0.0, 0.0), (0.2, 0.0), (0.2833333, 1.6), (2.288333, 1.6), (2.371667, 0.0),
         (4.805, 0.0), (10.805, 1.6)]
DATA  = [(0.0, 1.6), (2.571667, 1.6), (2.655, 0.0), (3.93, 0.0), (9.93, 1.6)]
STOP  = 12.81
LOAD  = 0.0005


def wave(points):
    found = Wave(points[0][1])
    found.points = list(points)
    return found


def waves():
    return {"CLK": wave(CLOCK), "D": wave(DATA), "RESET_B": wave([(0.0, 1.6)])}


def test_stop_moves_to_whole_steps_after_the_last_breakpoint():
    assert stop_time(waves(), STOP, 0.01) == pytest.approx(10.805 + 2.01, abs=1e-12)
    assert stop_time(waves(), 10.805 + 2.01, 0.01) == pytest.approx(10.805 + 2.01, abs=1e-12)
    assert stop_time(waves(), 10.805 + 2.0, 0.01) == pytest.approx(10.805 + 2.0, abs=1e-12)
    assert stop_time(waves(), 10.0, 0.01) == 10.0


@pytest.fixture(scope="module")
def bench():
    netlist = EXTRACTED / f"{DFRTP}.spice"
    if not netlist.is_file():
        pytest.fail(f"netlist build/extracted/{DFRTP}.spice is missing; "
                    "run 'signoff extract signoff/library.toml' from the repository root")
    kit, config = Kit(), settings()
    cell = load(DFRTP)
    lines = circuit(cell, kit.models_path, CORNER.process, netlist, CORNER.vdd,
                    config["spice"]["options"], title=f"{DFRTP} stop time test")
    session = Session(lines, kit.models_path, cache_folder=None)
    header = read_header(kit.liberty_path("ss_100C_1v60"), [DFRTP])
    return Bench(session, cell, CORNER.vdd, CORNER.temp, header.thresholds,
                 config["spice"]["max_step_ps"])


def final_level(vectors):
    return {"q": float(vectors["v(q)"][-1])}


@pytest.mark.slow
def test_stop_on_the_step_pattern_aborts_and_whole_steps_run(bench):
    # the deck as the first bench sent it, stop unmoved
    lines = bench.controls.substitute(
        vdd=f"{bench.vdd:.6f}", step=f"{bench.max_step:.3e}", stop=f"{STOP * 1e-9:.6e}",
        max_step=f"{bench.max_step:.3e}", alters="\n".join(
            [f"alter @v_{pin.lower()}[pwl] = [ " +
             " ".join(f"{t * 1e-9:.6e} {v:.6f}" for t, v in w.points) + " ]"
             for pin, w in waves().items()] + [f"alter c_q = {LOAD * 1e-12:.6e}"])).splitlines()
    with pytest.raises(SpiceError, match="too small"):
        bench.session.run(lines, ["v(q)"], bench.temp, final_level, "stop time test unmoved")

    # the bench moves the stop to whole steps and the run completes; D returns
    # to 1.6 V before the clock edge, so Q ends high
    found = bench.transient(waves(), {"Q": LOAD}, STOP, ["v(q)"], final_level,
                            "stop time test")
    assert found["q"] == pytest.approx(1.6, abs=0.05)
