# ----------------------------------------------------------------------------
# test_history_nodes.py : node selection and settle override of the study
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from uvhat.cells import load
from uvhat.measure.bench import settle_time
from uvhat.measure.constraint import ConstraintBench, distance
from uvhat.measure.search import Limits
from uvhat.measure.waveform import MeasureError
from uvhat.testbench import NetlistError

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "validate" / "history_nodes.py"

spec = importlib.util.spec_from_file_location("history_nodes", SCRIPT)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

# a latch: D inverter, pass gate, storage inverter and a clocked feedback stack
LATCH = """
X1 n1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X2 n1 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 store CK n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 fb store VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X5 fb store VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 store ckb st VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 st fb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X8 ckb CK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X9 ckb CK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X10 Q fb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 st VGND 1e-17
"""


# ----------------------------------------------------------------------------
# Node kinds
# ----------------------------------------------------------------------------

def test_node_kinds_of_a_latch():
    kinds = study.node_kinds(study.devices(LATCH), ["CK", "D", "Q", *study.RAILS])
    assert kinds == {"n1": "driven", "store": "storage", "fb": "storage", "st": "stack",
                     "ckb": "driven"}


def test_a_device_line_that_is_not_a_fet_fails():
    with pytest.raises(NetlistError):
        study.devices(LATCH + "X11 a b c d sky130_fd_pr__res_generic_po w=1\n")
    with pytest.raises(NetlistError):
        study.devices("X0 a b c\n")


# ----------------------------------------------------------------------------
# Moving nodes
# ----------------------------------------------------------------------------

def test_a_node_just_past_the_limit_is_named():
    found = study.moved({"a": 0.100, "b": 0.200}, {"a": 0.10501, "b": 0.204990})
    assert [node for node, _, _ in found] == ["a"]
    assert found[0][1] == pytest.approx(100.0) and found[0][2] == pytest.approx(105.01)


@pytest.mark.parametrize("early, late, change", [(0.3, 0.2, -100.0), (0.2, 0.3, 100.0)])
def test_unequal_values_are_named_in_both_orders(early, late, change):
    found = study.moved({"a": early, "b": 1.0}, {"a": late, "b": 1.001})
    assert len(found) == 1
    node, first, second = found[0]
    assert node == "a" and second - first == pytest.approx(change)


def test_largest_change_comes_first():
    found = study.moved({"a": 0.0, "b": 0.0}, {"a": 0.01, "b": -0.05})
    assert [node for node, _, _ in found] == ["b", "a"]


def test_a_node_missing_from_one_run_fails():
    with pytest.raises(MeasureError, match="one run only"):
        study.moved({"a": 0.1, "b": 0.2}, {"a": 0.1})


@pytest.mark.parametrize("garbled", ["0.4V", None, float("nan"), True])
def test_an_unparsed_level_fails(garbled):
    with pytest.raises(MeasureError, match="not a finite number"):
        study.moved({"a": 0.1}, {"a": garbled})


# ----------------------------------------------------------------------------
# Saved vectors
# ----------------------------------------------------------------------------

def vectors(**extra):
    return {"time": np.array([0.0, 1.0, 2.0]), "v(q)": np.array([0.0, 0.8, 1.6]), **extra}


def test_levels_are_read_at_the_capture_edge():
    assert study.window_levels(vectors(), ["v(q)"], 1.5) == {"v(q)": pytest.approx(1.2)}


def test_a_node_missing_from_the_saved_vectors_fails():
    with pytest.raises(MeasureError, match="no saved vector"):
        study.window_levels(vectors(), ["v(q)", "v(xdut.a_651_413)"], 1.0)


@pytest.mark.parametrize("garbled", [np.array(["0", "1.2V", "1.6"]), np.array([0.0, np.nan, 1.6]),
                                     np.array([0.0, 1.6])])
def test_a_garbled_vector_fails(garbled):
    with pytest.raises(MeasureError):
        study.window_levels(vectors(**{"v(xdut.a_651_413)": garbled}), ["v(xdut.a_651_413)"],
                            1.0)


# ----------------------------------------------------------------------------
# Settle override
# ----------------------------------------------------------------------------

class Stub:
    """Bench fields that a constraint bench reads before any transient."""

    def __init__(self, cell):
        self.cell     = cell
        self.vdd      = 1.6
        self.max_step = 1e-11

    def settle(self, load):
        return settle_time(self.cell, load)


def test_settle_override_leaves_d_unchanged():
    cell = load(study.CELL)
    bench, limits = Stub(cell), Limits()
    args = (bench, cell.arc(study.ARC), study.RELATED_NS, study.CONSTRAINED_NS, False, 0.0005,
            0.1, limits)
    plain = ConstraintBench(*args)
    settled = study.SettledBench(*args, settle_ns=200.0)

    assert settled.d == plain.d == distance(study.RELATED_NS, study.CONSTRAINED_NS, limits)
    assert settled.limits.settle_ns == 200.0 and limits.settle_ns == 2.0
    for offset in (-1.1266, plain.d):
        moved = settled.timeline(offset).watch - plain.timeline(offset).watch
        assert moved == pytest.approx(198.0, abs=1e-9)
