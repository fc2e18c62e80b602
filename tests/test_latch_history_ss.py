# ----------------------------------------------------------------------------
# test_latch_history_ss.py : latch histories at ss_125C_1v60 in ngspice
# ----------------------------------------------------------------------------

import pytest

from uvhat.cells import HISTORY, LATCH_HISTORIES

from test_search_ss import Cell

P = "sky130_fd_sc_hd__"

# points where the history before the window moves the value most: cell, arc,
# rising table, slews (ns), and the value of each history (ps) measured with
# this code; the worst is the one the table must take
POINTS = [
    (P + "dlxtp_1",  "D:GATE:hold_falling",  True,  (4.6, 4.7),
     {"written": -258.8, "closed": -269.9, "held": -270.0}),
    (P + "dlxtp_1",  "D:GATE:setup_falling", False, (0.05, 0.13),
     {"written": 110.0, "closed": 124.0, "held": 116.2}),
    (P + "dlclkp_1", "GATE:CLK:hold_rising", False, (4.6, 4.7),
     {"written": -593.2, "closed": -619.8, "held": -609.7}),
]
AGREE_PS = 0.2


@pytest.fixture(scope="module")
def benches():
    return {}


@pytest.mark.slow
@pytest.mark.parametrize("name, key, rises, slews, expected", POINTS)
def test_each_history_gives_its_measured_value(benches, name, key, rises, slews, expected):
    if name not in benches:
        benches[name] = Cell(name)
    cell = benches[name]
    side = cell.cell.arc(key).side
    found = {}
    for history in LATCH_HISTORIES:
        value, _, _ = cell.search(key, *slews, rises, {**side, HISTORY: history})
        found[history] = value * 1e3
    for history in LATCH_HISTORIES:
        assert found[history] == pytest.approx(expected[history], abs=AGREE_PS), found
    # a history other than the operating point's is the worst, by more than 3 ps
    worst = max(found, key=found.get)
    assert worst != "held" and found[worst] - found["held"] > 3.0, found


# pulse widths at the smallest slew, 0.01 ns, of the side level that the table
# takes there, in each history (ps), measured with this code; at the sdlclkp_4
# point the closed history sets the table, 0.2 ps above the held one
PULSES = [
    (P + "dlxtp_1",   "GATE:GATE:min_pulse_width", True,  {"D": 1},
     {"written": 303.967, "closed": 303.767, "held": 303.967}),
    (P + "dlclkp_1",  "CLK:CLK:min_pulse_width",   False, {"GATE": 0},
     {"written": 431.867, "closed": 431.767, "held": 431.867}),
    (P + "sdlclkp_4", "CLK:CLK:min_pulse_width",   False, {"GATE": 0, "SCE": 1},
     {"written": 399.667, "closed": 399.767, "held": 399.567}),
]
PULSE_SLEW = 0.01


def committed_width(name, pin, table):
    """Value at the first slew of the committed ss_125C_1v60 pulse-width table."""
    from pathlib import Path
    from liberty.parser import parse_liberty
    path = Path(__file__).resolve().parent.parent / "lib" / "ss_125C_1v60" / f"{name}.lib"
    cell = parse_liberty(path.read_text()).get_groups("cell")[0]
    for found in cell.get_groups("pin"):
        if str(found.args[0]).strip('"') != pin:
            continue
        for timing in found.get_groups("timing"):
            if str(timing["timing_type"]).strip('"') == "min_pulse_width":
                group = timing.get_groups(table)[0]
                assert group.get_array("index_1").ravel()[0] == pytest.approx(PULSE_SLEW)
                return float(group.get_array("values").ravel()[0])
    pytest.fail(f"{path} has no {table} of {pin}'s min_pulse_width")


@pytest.mark.slow
@pytest.mark.parametrize("name, key, high, side, expected", PULSES)
def test_each_history_gives_its_pulse_width_and_the_table_the_widest(benches, name, key,
                                                                     high, side, expected):
    from uvhat.measure.pulse import pulse_point
    if name not in benches:
        benches[name] = Cell(name)
    cell = benches[name]
    arc = cell.cell.arc(key)
    found = {}
    for history in LATCH_HISTORIES:
        value, _ = pulse_point(cell.bench, arc, PULSE_SLEW, high, cell.load, cell.push_out,
                               cell.limits, {**side, HISTORY: history})
        found[history] = value * 1e3
    for history in LATCH_HISTORIES:
        assert found[history] == pytest.approx(expected[history], abs=AGREE_PS), found
    table = "rise_constraint" if high else "fall_constraint"
    written = committed_width(name, key.split(":")[0], table) * 1e3
    assert written == pytest.approx(max(found.values()), abs=0.05), (written, found)
    if max(expected.values()) > expected["held"]:
        # a history other than the operating point's sets the table
        assert written - found["held"] > 0.15, (written, found)
