# ----------------------------------------------------------------------------
# test_check_temperature.py : in-session temperature check
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from uvhat.checks import temperature
from uvhat.checks.temperature import (CheckError, average, compare, judge, main,
                                      read_fresh, stimulus)
from uvhat.testbench import NetlistError

ROOT      = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"

# currents of one run of the check at ss_125C_1v60 (A)
FRESH = -5.948050e-11
FIRST = -6.524454e-12

# output of the fresh deck of that run
FRESH_OUTPUT = """\
Doing analysis at TEMP = 125.000000 and TNOM = 27.000000
result current -5.94805E-11
result held 1.6
"""


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("factor, passed", [(1.049, True), (1.051, False),
                                            (0.951, True), (0.949, False), (1.0, True)])
def test_limit_is_five_percent(factor, passed):
    difference, agreed = compare(FRESH * factor, FRESH)
    assert agreed is passed
    assert difference == pytest.approx(abs(factor - 1.0))


def test_opposite_sign_fails():
    assert not compare(-FRESH, FRESH)[1]


@pytest.mark.parametrize("bad", [0.0, float("nan"), float("inf"), None])
def test_unusable_current_fails(bad):
    with pytest.raises(CheckError):
        compare(bad, FRESH)
    with pytest.raises(CheckError):
        compare(FRESH, bad)


def test_first_run_must_differ():
    difference, spread, reason = judge(FRESH, FRESH, FIRST)
    assert reason == ""
    assert spread > temperature.LIMIT
    difference, spread, reason = judge(FRESH, FRESH, FRESH * 1.049)
    assert "cannot show a wrong temperature" in reason
    difference, spread, reason = judge(FRESH, FRESH, FRESH * 1.051)
    assert reason == ""


def test_session_past_limit_fails():
    difference, spread, reason = judge(FRESH * 1.051, FRESH, FIRST)
    assert "differ by more than 5 %" in reason


# ----------------------------------------------------------------------------
# Measurement and output
# ----------------------------------------------------------------------------

def test_average_of_a_ramp():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 2.0, 3.0]
    assert average(time, values, 1.5, 3.0) == pytest.approx(2.25)
    assert average(time, values, 0.0, 3.0) == pytest.approx(1.5)


def test_average_outside_run_fails():
    with pytest.raises(CheckError, match="covers"):
        average([0.0, 1.0], [0.0, 1.0], 0.5, 2.0)


def test_stimulus_holds_after_last_edge():
    waves, stop = stimulus()
    last = max(wave[-1][0] for wave in waves.values())
    assert stop - last == pytest.approx(temperature.HOLD_NS * 1e-9)
    assert waves["GATE"][-1][0] < waves["D"][1][0]


def test_fresh_output_read():
    assert read_fresh(FRESH_OUTPUT, 125.0) == (pytest.approx(FRESH), 1.6)


def test_garbled_fresh_line_fails():
    garbled = FRESH_OUTPUT.replace("-5.94805E-11", "-5.948O5E-11")
    with pytest.raises(CheckError, match="garbled"):
        read_fresh(garbled, 125.0)


def test_missing_fresh_line_fails():
    with pytest.raises(CheckError, match="no held"):
        read_fresh(FRESH_OUTPUT.replace("result held 1.6\n", ""), 125.0)
    with pytest.raises(CheckError, match="garbled"):
        read_fresh(FRESH_OUTPUT.replace("result current -5.94805E-11", "result current"), 125.0)


def test_fresh_at_wrong_temperature_fails():
    with pytest.raises(CheckError, match="27.0"):
        read_fresh(FRESH_OUTPUT.replace("TEMP = 125.000000", "TEMP = 27.000000"), 125.0)


def test_missing_netlist_fails(tmp_path, capsys):
    with pytest.raises(NetlistError, match="signoff extract"):
        temperature.run(tmp_path)
    assert main(["--extracted", str(tmp_path)]) == 1
    assert "FAIL" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# End to end
# ----------------------------------------------------------------------------

@pytest.mark.slow
def test_session_matches_fresh_deck(capsys):
    assert EXTRACTED.is_dir(), f"{EXTRACTED} is missing; run 'signoff extract' first"
    assert main(["--extracted", str(EXTRACTED)]) == 0
    assert capsys.readouterr().out.rstrip().endswith("PASS")
