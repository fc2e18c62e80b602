# ----------------------------------------------------------------------------
# test_search_ss.py : dfrtp_4 setup search at the largest ss slews
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from uvhat.cells import load
from uvhat.char import limits_from, settings
from uvhat.corner import parse
from uvhat.kit import Kit, read_header
from uvhat.measure.bench import Bench
from uvhat.measure.constraint import ConstraintBench, constraint_point, distance
from uvhat.ngspice import Session, SpiceError
from uvhat.testbench import circuit

ROOT      = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
DFRTP     = "sky130_fd_sc_hd__dfrtp_4"
ARC       = "D:CLK:setup_rising"
CORNER    = parse("ss_125C_1v60")
HEADER    = "ss_100C_1v60"

# agreement limits, ps
REFERENCE_PS = 0.5
FALLBACK_PS  = 0.1
WARM_PS      = 0.2
WRONG_NS     = 1.0


# ----------------------------------------------------------------------------
# Cold search
# ----------------------------------------------------------------------------

class Point:
    """Session, bench and cold search of one setup point."""

    def __init__(self):
        netlist = EXTRACTED / f"{DFRTP}.spice"
        if not netlist.is_file():
            pytest.fail(f"netlist build/extracted/{DFRTP}.spice is missing; "
                        "run 'signoff extract signoff/sample.toml' from the repository root")
        kit, config = Kit(), settings()
        self.cell = load(DFRTP)
        self.arc = self.cell.arc(ARC)
        self.limits = limits_from(config)

        # header of the nearest shipped corner
        header = read_header(kit.liberty_path(HEADER), [DFRTP])
        grids = header.grids[DFRTP]
        related, constrained = grids[("D", "CLK", "setup_rising", "rise_constraint")]
        loads = [index_2 for (pin, _, _, table), (_, index_2) in grids.items()
                 if pin == "Q" and table == "cell_rise"]
        if not loads:
            pytest.fail(f"{DFRTP} has no cell_rise table in the {HEADER} header")
        self.related_slew = max(related)
        self.constrained_slew = max(constrained)
        self.load = loads[0][0]
        self.push_out = header.violation_delay_degrade_pct / 100.0

        lines = circuit(self.cell, kit.models_path, CORNER.process, netlist, CORNER.vdd,
                        config["spice"]["options"], title=f"{DFRTP} {CORNER.name} search test")
        try:
            self.session = Session(lines, kit.models_path, cache_folder=None)
        except SpiceError as error:
            pytest.fail(f"ngspice session for {DFRTP} did not open: {error}")
        self.bench = Bench(self.session, self.cell, CORNER.vdd, CORNER.temp, header.thresholds,
                           config["spice"]["max_step_ps"])
        self.value, self.log = self.search()

    def constraint_bench(self):
        return ConstraintBench(self.bench, self.arc, self.related_slew, self.constrained_slew,
                               True, self.load, self.push_out, self.limits)

    def search(self, warm=None):
        return constraint_point(self.bench, self.arc, self.related_slew, self.constrained_slew,
                                True, self.load, self.push_out, self.limits, warm)


@pytest.fixture(scope="module")
def point():
    return Point()


# ----------------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------------

@pytest.mark.slow
def test_grid_reaches_five_ns_slews(point):
    assert (point.related_slew, point.constrained_slew) == (5.0, 5.0)


@pytest.mark.slow
def test_reference_distance_covers_both_full_ramps(point):
    expected = 2.0 + 5.0 / 0.6 + 5.0 / 0.6
    assert distance(point.related_slew, point.constrained_slew, point.limits) == \
        pytest.approx(expected, abs=1e-12)
    assert point.constraint_bench().d == pytest.approx(expected, abs=1e-12)


@pytest.mark.slow
def test_second_reference_confirms_t0(point):
    bench = point.constraint_bench()
    first = bench.reference()
    far = bench.d + point.limits.confirm_ns
    second = bench._simulate(far, (far, far), reference=True)

    assert second is not None, f"reference at {far:.4f} ns did not take the new value"
    difference_ps = abs(first - second) * 1e3
    assert difference_ps <= REFERENCE_PS, (
        f"t0 {first * 1e3:.4f} ps at d = {bench.d:.4f} ns, {second * 1e3:.4f} ps at "
        f"{far:.4f} ns: {difference_ps:.4f} ps apart")
    assert point.log["t0"] == pytest.approx(first, abs=1e-9)


# ----------------------------------------------------------------------------
# Warm brackets
# ----------------------------------------------------------------------------

@pytest.mark.slow
@pytest.mark.parametrize("shift", [WRONG_NS, -WRONG_NS])
def test_wrong_warm_bracket_falls_back_to_cold(point, shift):
    half = point.limits.warm_min_ps * 1e-3 / 2.0
    value, log = point.search(warm=(point.value + shift, half))

    assert log["bracket"] == "cold", f"bracket {shift:+.1f} ns away was used: {log}"
    move_ps = abs(value - point.value) * 1e3
    assert move_ps <= FALLBACK_PS, (
        f"cold {point.value * 1e3:.4f} ps, after fallback {value * 1e3:.4f} ps "
        f"({move_ps:.4f} ps apart)")


@pytest.mark.slow
def test_centred_warm_bracket_is_used(point):
    half = point.limits.warm_min_ps * 1e-3 / 2.0
    value, log = point.search(warm=(point.value, half))

    assert log["bracket"] == "warm", f"centred bracket fell back: {log}"
    move_ps = abs(value - point.value) * 1e3
    assert move_ps <= WARM_PS, (
        f"cold {point.value * 1e3:.4f} ps, warm {value * 1e3:.4f} ps ({move_ps:.4f} ps apart)")
    assert log["probes"] < point.log["probes"], (
        f"warm search took {log['probes']} probes, cold {point.log['probes']}")
