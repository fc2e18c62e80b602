# ----------------------------------------------------------------------------
# test_kit.py : kit files, cell areas and shipped Liberty header
# ----------------------------------------------------------------------------

import re
import time

import pytest

from uvhat.corner import CornerError, KitNotFound, kits
from uvhat.kit import Kit, KitError, read_header

DLXTP  = "sky130_fd_sc_hd__dlxtp_1"
DFRTP  = "sky130_fd_sc_hd__dfrtp_4"
CELLS  = [DLXTP, DFRTP]
TT_HOT = "tt_100C_1v80"
SS_HOT = "ss_100C_1v60"


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def shipped_text(kit):
    return kit.liberty_path(TT_HOT).read_text()


def cell_text(text, cell):
    start = text.index(f'cell ("{cell}")')
    end   = text.index('\n    cell ("', start + 1)
    return text[start:end]


def header_text(text):
    return text[:text.index('cell ("')]


def written(tmp_path, text):
    path = tmp_path / "garbled.lib"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------------

def test_kit_paths(kit):
    assert kit.liberty_path(TT_HOT).name == f"sky130_fd_sc_hd__{TT_HOT}.lib"
    assert kit.lef_path.name    == "sky130_fd_sc_hd.lef"
    assert kit.spice_path.name  == "sky130_fd_sc_hd.spice"
    assert kit.models_path.name == "sky130.lib.spice"
    assert kit.models_path.parent.name == "combined"


def test_unshipped_corner_fails(kit):
    with pytest.raises(KitError, match="sky130_fd_sc_hd__ss_125C_1v60.lib"):
        kit.liberty_path("ss_125C_1v60")
    with pytest.raises(CornerError):
        kit.liberty_path("ss_125_1v60")


def test_missing_kit_files_fail(tmp_path):
    (tmp_path / "sky130A").mkdir()
    empty = Kit(pdk_root=tmp_path)
    for name in ("lef_path", "spice_path", "models_path"):
        with pytest.raises(KitError, match="sky130A lacks"):
            getattr(empty, name)
    with pytest.raises(KitError, match="sky130_fd_sc_hd.lef"):
        empty.area(DLXTP)


def test_nokit_lists_kits_found():
    with pytest.raises(KitNotFound) as error:
        Kit(kit="nokit")
    assert error.value.found == kits()
    assert "sky130A" in str(error.value)


@pytest.mark.parametrize("cell", CELLS)
def test_area_matches_shipped_liberty(kit, shipped_text, cell):
    shipped_area = re.search(r"area\s*:\s*([0-9.]+)", cell_text(shipped_text, cell))
    assert kit.area(cell) == pytest.approx(float(shipped_area.group(1)), abs=1e-6)


def test_area_of_missing_macro_fails(kit):
    with pytest.raises(KitError, match="no MACRO sky130_fd_sc_hd__dlxtp$"):
        kit.area("sky130_fd_sc_hd__dlxtp")


# ----------------------------------------------------------------------------
# Header of the shipped files
# ----------------------------------------------------------------------------

def test_header_read_time(kit):
    start  = time.perf_counter()
    read_header(kit.liberty_path(TT_HOT), CELLS)
    assert time.perf_counter() - start < 10.0


def test_header_units_and_thresholds(kit):
    header = read_header(kit.liberty_path(TT_HOT), CELLS)
    assert header.units == {
        "time_unit":               "1ns",
        "voltage_unit":            "1V",
        "leakage_power_unit":      "1nW",
        "current_unit":            "1mA",
        "pulling_resistance_unit": "1kohm",
        "capacitive_load_unit":    (1.0, "pf"),
    }
    for edge in ("rise", "fall"):
        assert header.thresholds[f"input_threshold_pct_{edge}"]      == 50.0
        assert header.thresholds[f"output_threshold_pct_{edge}"]     == 50.0
        assert header.thresholds[f"slew_lower_threshold_pct_{edge}"] == 20.0
        assert header.thresholds[f"slew_upper_threshold_pct_{edge}"] == 80.0
    assert header.thresholds["slew_derate_from_library"] == 1.0


def test_header_templates_and_waveform(kit):
    header = read_header(kit.liberty_path(TT_HOT), CELLS)
    assert {"vio_3_3_1", "constraint_3_0_1", "del_1_7_7",
            "power_inputs_1", "power_outputs_1"} <= set(header.templates)
    assert header.driver_waveform.name == "ramp"
    assert header.driver_waveform.group.group_name == "normalized_driver_waveform"
    assert header.violation_delay_degrade_pct == 10.0
    assert header.library_group.group_name == "library"
    assert header.library_group.get_groups("cell") == []


@pytest.mark.parametrize("corner, slews", [
    (TT_HOT, [0.01, 0.5, 1.5]),
    (SS_HOT, [0.01, 2.5, 5.0]),
])
def test_header_grids(kit, corner, slews):
    header = read_header(kit.liberty_path(corner), CELLS)
    latch  = header.grids[DLXTP]
    flop   = header.grids[DFRTP]
    assert latch[("D", "GATE", "setup_falling", "rise_constraint")] == (slews, slews)
    assert latch[("GATE", "GATE", "min_pulse_width", "rise_constraint")] == (slews, None)
    assert flop[("RESET_B", "CLK", "recovery_rising", "rise_constraint")] == (slews, slews)

    index_1, index_2 = flop[("Q", "CLK", "rising_edge", "cell_rise")]
    assert (len(index_1), len(index_2)) == (7, 7)
    assert index_2[-1] > index_2[0]
    assert ("Q", "RESET_B", "clear", "cell_fall") in flop
    assert ("Q", "RESET_B", "clear", "cell_rise") not in flop


def test_header_pin_limits(kit, shipped_text):
    header = read_header(kit.liberty_path(TT_HOT), CELLS)
    shipped_cap = re.search(r"max_capacitance\s*:\s*([0-9.]+)",
                            cell_text(shipped_text, DFRTP))
    assert header.max_capacitance[DFRTP] == {"Q": float(shipped_cap.group(1))}
    assert set(header.max_transition[DFRTP]) == {"CLK", "D", "Q", "RESET_B"}
    assert header.max_transition[DLXTP]["D"] == 1.5


# ----------------------------------------------------------------------------
# Garbled and missing input
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(KitError, match="absent.lib does not exist"):
        read_header(tmp_path / "absent.lib", CELLS)


def test_truncated_header_fails(tmp_path, shipped_text):
    header = header_text(shipped_text)
    path   = written(tmp_path, header[:len(header) // 2])
    with pytest.raises(KitError, match="no cell group"):
        read_header(path, CELLS)


def test_unbalanced_header_fails(tmp_path, shipped_text):
    header = header_text(shipped_text).replace("tree_type", "}\n    tree_type", 1)
    path   = written(tmp_path, header + cell_text(shipped_text, DLXTP) + "}\n")
    with pytest.raises(KitError, match="do not parse as Liberty"):
        read_header(path, [DLXTP])


def test_truncated_cell_fails(tmp_path, shipped_text):
    cell = cell_text(shipped_text, DLXTP)
    path = written(tmp_path, header_text(shipped_text) + cell[:len(cell) // 2])
    with pytest.raises(KitError, match=f"group of {DLXTP} is not closed"):
        read_header(path, [DLXTP])


@pytest.mark.parametrize("name", ["time_unit", "capacitive_load_unit",
                                  "slew_upper_threshold_pct_fall"])
def test_missing_header_attribute_fails(tmp_path, shipped_text, name):
    header = re.sub(rf"\n\s*{name}\b[^;]*;", "\n", header_text(shipped_text))
    path   = written(tmp_path, header + cell_text(shipped_text, DLXTP) + "}\n")
    with pytest.raises(KitError, match=f"library header lacks {name}"):
        read_header(path, [DLXTP])


def test_missing_cell_fails(kit):
    with pytest.raises(KitError, match="has no cell sky130_fd_sc_hd__dlxtp$"):
        read_header(kit.liberty_path(TT_HOT), [DLXTP, "sky130_fd_sc_hd__dlxtp"])


def test_cell_without_constraints_fails(kit):
    with pytest.raises(KitError, match="no constraint timing group"):
        read_header(kit.liberty_path(TT_HOT), ["sky130_fd_sc_hd__inv_1"])


def test_differing_push_out_fails(tmp_path, shipped_text):
    cell = cell_text(shipped_text, DLXTP).replace(
        "violation_delay_degrade_pct : 10.000000000",
        "violation_delay_degrade_pct : 5.0000000000", 1)
    path = written(tmp_path, header_text(shipped_text) + cell + "}\n")
    with pytest.raises(KitError, match="violation_delay_degrade_pct differs"):
        read_header(path, [DLXTP])


# ----------------------------------------------------------------------------
# Timing groups that differ by when
# ----------------------------------------------------------------------------

def twin_setup_groups(shipped_text, first_when, second_when, second_index=None):
    cell   = cell_text(shipped_text, DLXTP)
    start  = cell.index("            timing () {")
    close  = "\n            }\n"
    end    = cell.index(close, cell.index('timing_type : "setup_falling"')) + len(close)
    group  = cell[start:end]
    first  = group.replace("timing () {\n",
                           f'timing () {{\n                when : "{first_when}";\n', 1)
    second = group.replace("timing () {\n",
                           f'timing () {{\n                when : "{second_when}";\n', 1)
    if second_index is not None:
        second = second.replace("0.5000000000", second_index)
    return header_text(shipped_text) + cell[:start] + first + second + cell[end:] + "}\n"


def test_when_twins_with_one_grid_kept(tmp_path, shipped_text):
    path   = written(tmp_path, twin_setup_groups(shipped_text, "Q", "!Q"))
    header = read_header(path, [DLXTP])
    assert header.grids[DLXTP][("D", "GATE", "setup_falling", "fall_constraint")] == (
        [0.01, 0.5, 1.5], [0.01, 0.5, 1.5])


def test_when_twins_with_different_grids_fail(tmp_path, shipped_text):
    path = written(tmp_path, twin_setup_groups(shipped_text, "Q", "!Q", "0.2823110000"))
    with pytest.raises(KitError, match="different indices"):
        read_header(path, [DLXTP])


def test_twins_with_same_when_fail(tmp_path, shipped_text):
    path = written(tmp_path, twin_setup_groups(shipped_text, "Q", "Q"))
    with pytest.raises(KitError, match="twice with the same when"):
        read_header(path, [DLXTP])
