# ----------------------------------------------------------------------------
# test_check_clock_gate.py : clock-gate points of the constraint check
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from uvhat import cells
from uvhat.checks import constraint
from uvhat.checks.constraint import (CheckError, Kind, LeftOut, Point, check, confirm_run, main,
                                     passes, read_point, read_results, reference_limit, runs,
                                     timeline)
from uvhat.corner import parse as parse_corner

ROOT      = Path(__file__).resolve().parent.parent
CASES     = Path(__file__).resolve().parent / "cases"
PENDING   = ROOT / "signoff" / "pending"
EXTRACTED = ROOT / "build" / "extracted"
DLCLKP    = "sky130_fd_sc_hd__dlclkp_1"
DFRTP     = "sky130_fd_sc_hd__dfrtp_4"
DLXTP     = "sky130_fd_sc_hd__dlxtp_1"
SDLCLKP   = "sky130_fd_sc_hd__sdlclkp_4"
CORNER    = "tt_100C_1v80"
LIBRARY   = ROOT / "validate" / f"{CORNER}_extracted"
VDD       = 1.8

# run 0 of the tt_100C_1v80 dlclkp_1 setup_rising rise_constraint deck at the
# middle grid point: the reference, GATE 3.67 ns before CLK
PULSE_RUN = """\
Doing analysis at TEMP = 100.000000 and TNOM = 27.000000
result 0 skew -3.66667E-09
result 0 edge_q 1.73911E-10
result 0 data_q 3.84058E-09
result 0 settle 8.29885E-09
result 0 late_high 1.83703
result 0 late_low 1.66934E-08
result 0 high 1.83703
result 0 low -0.0209567
result 0 start 1.52104E-08
result 0 final 1.66919E-08
result 0 clock_fall 1.275E-08
result 0 top 8.28746E-09
result 0 pulse_low 1.64073
result 0 out_fall 1.29991E-08
"""

# run 1 of the tt_100C_1v80 dlclkp_1 hold_rising fall_constraint deck, GATE
# falling 6 ps before the table value: GCLK rises in time and is cut short
CUT_RUN = """\
Doing analysis at TEMP = 100.000000 and TNOM = 27.000000
result 0 skew -1.70658E-10
result 0 edge_q 1.73933E-10
result 0 data_q 3.44591E-10
result 0 settle 4.80166E-09
result 0 late_high 1.82733
result 0 late_low -0.000148058
result 0 high 1.82733
result 0 low -0.0211777
result 0 start 1.52104E-08
result 0 final 1.52278E-08
result 0 clock_fall 9.25399E-09
result 0 top 4.79188E-09
result 0 pulse_low -0.000148058
result 0 out_fall 
"""

ENABLED  = Kind.of("clock_gate", "setup_rising", "rise_constraint", "closed")
DISABLED = Kind.of("clock_gate", "setup_rising", "fall_constraint", "closed")


def pulse_values(text=PULSE_RUN):
    return read_results(text, 1, 100.0, ENABLED.measures, ENABLED.required)[0]


def limits():
    return reference_limit(ENABLED, pulse_values(), 0.10)


def gate_point(timing_type="setup_rising", table="rise_constraint", value=0.2139e-9):
    return Point(cell=DLCLKP, timing_type=timing_type, related_pin="CLK",
                 related_slew=0.5e-9, data_slew=0.5e-9, value=value, degrade=0.10,
                 load=0.0005e-12, table=table)


# ----------------------------------------------------------------------------
# Kinds and chosen points
# ----------------------------------------------------------------------------

# GATE edge, GATE level at time 0, GCLK pulses
GATE_KINDS = [
    ("setup_rising", "rise_constraint", "rise", 0.0, True),
    ("setup_rising", "fall_constraint", "fall", 1.0, False),
    ("hold_rising",  "rise_constraint", "rise", 0.0, False),
    ("hold_rising",  "fall_constraint", "fall", 1.0, True),
]


@pytest.mark.parametrize("timing_type, table, data_edge, start, enables", GATE_KINDS)
@pytest.mark.parametrize("branch", constraint.LATCH_BRANCHES)
def test_gate_kind(timing_type, table, data_edge, start, enables, branch):
    kind = Kind.of("clock_gate", timing_type, table, branch)
    assert (kind.data_edge, kind.start_level, kind.enables) == (data_edge, start, enables)
    assert (kind.output_edge, kind.output_start, kind.rising) == ("rise", 0.0, True)
    assert kind.name.startswith("clock gate")
    assert set(constraint.GATED) <= set(kind.measures)


def test_other_kinds_never_enable():
    for cell_kind, timing_type in (("ff", "setup_rising"), ("latch", "hold_falling")):
        for table in constraint.TABLES:
            for branch in constraint.branches(cell_kind):
                kind = Kind.of(cell_kind, timing_type, table, branch)
                assert not kind.enables
                assert set(kind.measures) - set(constraint.MEASURES) <= {"opposite", "stored"}


@pytest.mark.parametrize("cell_name", [DLCLKP, SDLCLKP])
def test_gate_points_are_two_pulse_cases_and_one_disabled_case(cell_name):
    gates = [(pin, timing, tables) for cell, pin, timing, tables in constraint.CHECKS
             if cell == cell_name and pin == "GATE"]
    assert gates == [("GATE", "setup_rising", constraint.TABLES),
                     ("GATE", "setup_rising", ("fall_constraint",)),
                     ("GATE", "hold_rising", ("fall_constraint",))]
    for branch in constraint.LATCH_BRANCHES:
        assert [Kind.of("clock_gate", timing, tables[0], branch).enables
                for _, timing, tables in gates] == [True, False, True]


def test_named_table_taken_before_rise(tmp_path):
    (tmp_path / f"{DLXTP}.lib").write_text((CASES / "constraint_dlxtp_1.lib").read_text())
    outputs = cells.load(DLXTP).outputs
    both  = read_point(tmp_path / f"{DLXTP}.lib", DLXTP, "setup_falling", "GATE", outputs)
    named = read_point(tmp_path / f"{DLXTP}.lib", DLXTP, "setup_falling", "GATE", outputs,
                       tables=("fall_constraint",))
    assert (both.table, named.table) == ("rise_constraint", "fall_constraint")
    assert named.value != both.value


def test_named_table_missing_is_left_out(tmp_path):
    (tmp_path / f"{DLXTP}.lib").write_text((CASES / "constraint_dlxtp_1.lib").read_text())
    outputs = cells.load(DLXTP).outputs
    with pytest.raises(LeftOut, match="holds no rise_constraint$"):
        read_point(tmp_path / f"{DLXTP}.lib", DLXTP, "hold_falling", "GATE", outputs,
                   tables=("rise_constraint",))
    with pytest.raises(CheckError, match="not drawn from"):
        read_point(tmp_path / f"{DLXTP}.lib", DLXTP, "hold_falling", "GATE", outputs,
                   tables=("cell_rise",))


@pytest.mark.parametrize("covered_table, left_out", [("rise_constraint", True),
                                                     ("fall_constraint", False)])
def test_named_table_on_pending(tmp_path, covered_table, left_out):
    (tmp_path / f"{DLXTP}.lib").write_text((CASES / "constraint_dlxtp_1.lib").read_text())
    key = f"plan:accuracy:{DLXTP}/{CORNER}/D:GATE:hold_falling:{covered_table}"
    outcome = check(DLXTP, "hold_falling", CORNER, tmp_path, tmp_path, "models.lib", tmp_path,
                    {key}, "signoff/pending", ("rise_constraint",))
    assert outcome.left_out is left_out
    assert not outcome.passed


# ----------------------------------------------------------------------------
# Pulse rule
# ----------------------------------------------------------------------------

def test_reference_limits():
    rise, fall = limits()
    assert rise == pytest.approx(1.73911e-10 * 1.1)
    assert fall == pytest.approx((1.29991e-8 - 1.275e-8) * 1.1)
    assert passes(ENABLED, pulse_values(), limits(), VDD)


def test_rise_delay_limit():
    rise, _ = limits()
    values = pulse_values()
    assert passes(ENABLED, dict(values, edge_q=rise * (1 - 1e-6)), limits(), VDD)
    assert not passes(ENABLED, dict(values, edge_q=rise * (1 + 1e-6)), limits(), VDD)


def test_fall_delay_limit():
    _, fall = limits()
    values = pulse_values()
    start = values["clock_fall"]
    assert passes(ENABLED, dict(values, out_fall=start + fall * (1 - 1e-6)), limits(), VDD)
    assert not passes(ENABLED, dict(values, out_fall=start + fall * (1 + 1e-6)), limits(), VDD)


def test_pulse_holds_ninety_percent():
    values = pulse_values()
    assert passes(ENABLED, dict(values, pulse_low=1.62), limits(), VDD)
    assert not passes(ENABLED, dict(values, pulse_low=1.6199), limits(), VDD)


def test_pulse_must_reach_ninety_percent_before_clock_falls():
    values = pulse_values()
    late = dict(values, top=values["clock_fall"])
    assert not passes(ENABLED, late, limits(), VDD)
    assert not passes(ENABLED, dict(values, top=None), limits(), VDD)
    assert not passes(ENABLED, dict(values, pulse_low=None), limits(), VDD)


def test_cut_pulse_fails():
    values = read_results(CUT_RUN, 1, 100.0, ENABLED.measures, ENABLED.required)[0]
    assert values["edge_q"] < limits()[0]
    assert values["out_fall"] is None
    assert not passes(ENABLED, values, limits(), VDD)
    assert not passes(ENABLED, dict(values, out_fall=values["clock_fall"] + 1e-12), limits(), VDD)


def test_pulse_ends_low():
    values = pulse_values()
    assert passes(ENABLED, dict(values, final=VDD * 0.1), limits(), VDD)
    assert not passes(ENABLED, dict(values, final=VDD * 0.1 + 1e-6), limits(), VDD)


def test_pulse_without_limits_fails():
    assert not passes(ENABLED, pulse_values(), None, VDD)


@pytest.mark.parametrize("timing_type, table", [("setup_rising", "fall_constraint"),
                                                ("hold_rising", "rise_constraint")])
def test_disabled_output_band(timing_type, table):
    kind = Kind.of("clock_gate", timing_type, table, "held")
    values = dict(pulse_values(), high=VDD * 0.1, low=-VDD * 0.1)
    assert reference_limit(kind, values, 0.10) is None
    assert passes(kind, values, None, VDD)
    assert not passes(kind, dict(values, high=VDD * 0.1 + 1e-6), None, VDD)
    assert not passes(kind, dict(values, low=-VDD * 0.1 - 1e-6), None, VDD)
    assert not passes(kind, dict(values, high=None), None, VDD)


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def test_reference_without_fall_fails():
    values = dict(pulse_values(), out_fall=None)
    with pytest.raises(CheckError, match="did not pulse"):
        reference_limit(ENABLED, values, 0.10)


def test_gate_line_missing_fails():
    missing = PULSE_RUN.replace("result 0 out_fall 1.29991E-08\n", "")
    with pytest.raises(CheckError, match="no out_fall"):
        pulse_values(missing)


def test_clock_fall_blank_fails():
    blank = PULSE_RUN.replace("clock_fall 1.275E-08", "clock_fall ")
    with pytest.raises(CheckError, match="did not measure clock_fall"):
        pulse_values(blank)


def test_gate_line_garbled_fails():
    garbled = PULSE_RUN.replace("pulse_low 1.64073", "pulse_low 1.64.073")
    with pytest.raises(CheckError, match="garbled"):
        pulse_values(garbled)


def test_gate_line_in_flop_output_fails():
    with pytest.raises(CheckError, match="unexpected"):
        read_results(PULSE_RUN, 1, 100.0)


def test_written_gate_confirms_stored_enable():
    kind = Kind.of("clock_gate", "setup_rising", "rise_constraint", "written")
    assert "stored" in kind.required and set(constraint.GATED) <= set(kind.measures)
    values = read_results(PULSE_RUN + "result 0 stored 1.8\n", 1, 100.0, kind.measures,
                          kind.required)[0]
    confirm_run(kind, values, 3.66667e-9, VDD, 0, 1.275e-8)
    confirm_run(kind, dict(values, stored=VDD * 0.9), 3.66667e-9, VDD, 0, 1.275e-8)
    with pytest.raises(CheckError, match="did not hold the new value"):
        confirm_run(kind, dict(values, stored=VDD * 0.9 - 1e-6), 3.66667e-9, VDD, 0, 1.275e-8)

    # a disabling capture stores GATE low, so GCLK stands low in the closed phase
    disabled = Kind.of("clock_gate", "setup_rising", "fall_constraint", "written")
    confirm_run(disabled, dict(values, stored=VDD * 0.1), 3.66667e-9, VDD, 0, 1.275e-8)
    with pytest.raises(CheckError, match="did not hold the new value"):
        confirm_run(disabled, dict(values, stored=VDD * 0.1 + 1e-6), 3.66667e-9, VDD, 0,
                    1.275e-8)
    with pytest.raises(CheckError, match="printed no stored"):
        read_results(PULSE_RUN, 1, 100.0, kind.measures, kind.required)


def test_clock_return_confirmed():
    values = pulse_values()
    confirm_run(ENABLED, values, 3.66667e-9, VDD, 0, 1.275e-8)
    with pytest.raises(CheckError, match="returned the clock"):
        confirm_run(ENABLED, values, 3.66667e-9, VDD, 0, 1.275e-8 + 0.2e-12)
    with pytest.raises(CheckError, match="started with the output"):
        confirm_run(ENABLED, dict(values, start=VDD), 3.66667e-9, VDD, 0, 1.275e-8)


# ----------------------------------------------------------------------------
# Stimulus and deck
# ----------------------------------------------------------------------------

def levels_of(text, pin):
    """Times and levels of the PWL that a run text alters the source of pin to."""
    found = re.search(rf"^alter @v_{pin}\[pwl\] = \[ ([^\]]+) \]", text, re.M).group(1).split()
    return [float(v) for v in found[0::2]], [float(v) for v in found[1::2]]


@pytest.mark.parametrize("branch", constraint.LATCH_BRANCHES)
def test_deck_returns_the_clock(branch):
    point, cell = gate_point(), cells.load(DLCLKP)
    kind = Kind.of("clock_gate", "setup_rising", "rise_constraint", branch)
    ports = ["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"]
    text, probes = constraint.deck(point, kind, parse_corner(CORNER), ports, "* netlist",
                                   "models.lib", cell, cell.data_pin)
    assert text.startswith(f"* {DLCLKP} setup_rising constraint check at {CORNER}\n")
    assert re.search(r"^v_clk clk 0 pwl\(", text, re.M)
    assert re.search(r"^v_gate gate 0 pwl\(", text, re.M)
    ramp = point.related_slew / 0.6
    for run, probe in enumerate(probes):
        part = text[text.index(f"* offset run {run}\n"):]
        part = part[:part.index("destroy all")]
        times, levels = levels_of(part, "clk")
        set_up = [] if branch == "held" else [0.0, VDD, VDD, 0.0]
        assert levels == [0.0, *set_up, 0.0, VDD, VDD, 0.0]
        assert times[-1] - times[-2] == pytest.approx(ramp, abs=1e-18)
        assert times[-3] - times[-4] == pytest.approx(ramp, abs=1e-18)
        gate_end = levels_of(part, "gate")[0][-1]
        assert times[-2] - max(times[-3], gate_end) >= ramp + constraint.HIGH_NS * 1e-9 - 1e-18
        assert probe.fall == pytest.approx((times[-2] + times[-1]) / 2, abs=1e-18)
        watch = f"{probe.watch:.12g}"
        assert f"meas tran clock_fall when v(clk)=0.9 fall=1 td={watch}\n" in part
        assert f"meas tran top        when v(gclk)=1.62 rise=1 td={watch}\n" in part
        assert "meas tran pulse_low  min  v(gclk) from=$&top to=$&clock_fall\n" in part
        assert "meas tran out_fall   when v(gclk)=0.9 fall=1 td=$&clock_fall\n" in part
        for name in constraint.GATED:
            assert f'echo "result {run} {name} $&{name}"\n' in part


def test_flop_deck_has_no_return_edge():
    cell = cells.load(DFRTP)
    point = Point(cell=DFRTP, timing_type="setup_rising", related_pin="CLK",
                  related_slew=0.5e-9, data_slew=0.5e-9, value=0.1e-9, degrade=0.10,
                  load=0.0005e-12)
    kind = Kind.of("ff", "setup_rising", "rise_constraint", "held")
    probes, texts = runs(point, kind, parse_corner(CORNER), cell, [point.value], "D")
    assert probes[0].fall is None
    assert "clock_fall" not in texts[0]
    assert texts[0].endswith('echo "result 0 final $&final"\ndestroy all\n')


@pytest.mark.parametrize("offset", [-0.2e-9, 0.2e-9, 4e-9])
@pytest.mark.parametrize("branch", constraint.LATCH_BRANCHES)
def test_clock_falls_after_gate_edge(offset, branch):
    kind = Kind.of("clock_gate", "hold_rising", "fall_constraint", branch)
    ramp = 0.5e-9 / 0.6
    probe = timeline(kind, ramp, ramp, offset, 0.2e-9)
    rise_end, fall_start = probe.related[-3][0], probe.related[-2][0]
    gate_end = probe.data[-1][0]
    high = ramp + constraint.HIGH_NS * 1e-9
    assert fall_start == pytest.approx(max(rise_end, gate_end) + high, abs=1e-18)
    assert probe.stop == pytest.approx(fall_start + ramp + constraint.TAIL_NS * 1e-9, abs=1e-18)


# ----------------------------------------------------------------------------
# End to end
# ----------------------------------------------------------------------------

@pytest.mark.slow
def test_gate_points_judged(capsys):
    assert EXTRACTED.is_dir(), f"{EXTRACTED} is missing; run 'signoff extract' first"
    library = LIBRARY / f"{DLCLKP}.lib"
    assert library.is_file(), f"{library} is missing; build the libraries first"

    # the hold row's worst history is the written one, which its table takes
    assert main(["--corner", f"{CORNER}={LIBRARY}", "--cells-at", f"{CORNER}={DLCLKP}",
                 "--extracted", str(EXTRACTED), "--pending", str(PENDING)]) == 0
    output = capsys.readouterr().out
    lines = [line for line in output.splitlines() if line.startswith(DLCLKP)]
    assert [line.split()[2:4] for line in lines] == [["setup_rising", "rise_constraint"],
                                                     ["setup_rising", "fall_constraint"],
                                                     ["hold_rising", "fall_constraint"]]
    assert all("  PASS  " in line for line in lines)
    assert "written -157.6 ps (+0 ps)" in lines[2]
    assert "3 passed, 0 left out, 0 failed" in output
