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
