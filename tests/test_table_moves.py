# ----------------------------------------------------------------------------
# test_table_moves.py : moves of constraint tables between two library sets
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "validate" / "table_moves.py"
spec = importlib.util.spec_from_file_location("table_moves", SCRIPT)
moves_module = importlib.util.module_from_spec(spec)
spec.loader.exec_module(moves_module)

LIBRARY = """library (nokit) {{
  cell ("c") {{
    pin ("D") {{
      direction : "input";
      timing () {{
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("t") {{
          index_1 ("{index_1}");
          index_2 ("{index_2}");
          values ({values});
        }}
      }}
    }}
  }}
}}
"""


def library(tmp_path, name, index_1, index_2, rows):
    path = tmp_path / name
    values = ", ".join('"' + ", ".join(str(v) for v in row) + '"' for row in rows)
    path.write_text(LIBRARY.format(index_1=", ".join(map(str, index_1)),
                                   index_2=", ".join(map(str, index_2)), values=values))
    return path


def compare(old, new):
    found, alone = moves_module.moves(moves_module.constraint_tables(old),
                                      moves_module.constraint_tables(new))
    return found, alone


@pytest.mark.parametrize("change, at", [(+0.004, (1.0, 0.5)), (-0.004, (0.1, 1.0))])
def test_largest_move_by_magnitude_in_both_signs(tmp_path, change, at):
    rows = [[0.10, 0.20], [0.30, 0.40]]
    moved = [[0.10 + 0.001, 0.20 + (change if at == (0.1, 1.0) else 0.0)],
             [0.30 + (change if at == (1.0, 0.5) else 0.0), 0.40 - 0.002]]
    old = library(tmp_path, "old.lib", [0.1, 1.0], [0.5, 1.0], rows)
    new = library(tmp_path, "new.lib", [0.1, 1.0], [0.5, 1.0], moved)
    (move,), alone = compare(old, new)
    assert move.largest == pytest.approx(change) and move.at == at and move.same_grid
    assert alone == []


def test_other_grid_reads_the_old_table_off_its_grid_in_both_axes(tmp_path):
    # corners all differ; the new grid point (0.55, 0.75) lies inside, (2.0, 1.5) in the
    # last interval of both axes, past the old grid
    old = library(tmp_path, "old.lib", [0.1, 1.0], [0.5, 1.0], [[0.1, 0.2], [0.4, 0.8]])
    new = library(tmp_path, "new.lib", [0.55, 2.0], [0.75, 1.5],
                  [[0.0, 0.0], [0.0, 0.0]])
    (move,), _ = compare(old, new)
    # bilinear at (2.0, 1.5): linear extrapolation from the last interval in both axes
    f1, f2 = (2.0 - 0.1) / 0.9, (1.5 - 0.5) / 0.5
    extrapolated = ((1 - f1) * (1 - f2) * 0.1 + f1 * (1 - f2) * 0.4 + (1 - f1) * f2 * 0.2 +
                    f1 * f2 * 0.8)
    assert move.largest == pytest.approx(-extrapolated) and move.at == (2.0, 1.5)
    assert not move.same_grid


def test_table_in_one_set_only_is_listed(tmp_path):
    old = library(tmp_path, "old.lib", [0.1, 1.0], [0.5, 1.0], [[0.1, 0.2], [0.3, 0.4]])
    text = old.read_text().replace("setup_rising", "hold_rising")
    new = tmp_path / "new.lib"
    new.write_text(text)
    found, alone = compare(old, new)
    assert found == [] and len(alone) == 2


@pytest.mark.parametrize("text, match", [
    (None, "is missing"),
    ('library (x) { cell ("c") { pin ("D") { timing () {', "does not parse"),
])
def test_missing_or_garbled_library_fails(tmp_path, text, match):
    path = tmp_path / "bad.lib"
    if text is not None:
        path.write_text(text)
    with pytest.raises(moves_module.MoveError, match=match):
        moves_module.constraint_tables(path)


def test_table_whose_values_miss_its_grid_fails(tmp_path):
    path = library(tmp_path, "bad.lib", [0.1, 1.0], [0.5, 1.0], [[0.1, 0.2]])
    with pytest.raises(moves_module.MoveError):
        moves_module.constraint_tables(path)


def test_command_fails_without_a_common_table(tmp_path, capsys):
    old = library(tmp_path, "old.lib", [0.1, 1.0], [0.5, 1.0], [[0.1, 0.2], [0.3, 0.4]])
    new = tmp_path / "new.lib"
    new.write_text(old.read_text().replace("setup_rising", "hold_rising"))
    assert moves_module.main([str(old), str(new)]) == 1
    assert moves_module.main([str(old), str(old)]) == 0
    assert "+0.00" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Pulse-width tables, one axis
# ----------------------------------------------------------------------------

PULSE = """library (nokit) {{
  cell ("c") {{
    pin ("GATE") {{
      direction : "input";
      timing () {{
        related_pin : "GATE";
        timing_type : "min_pulse_width";
        rise_constraint ("p") {{
          index_1 ("{index_1}");
          values ("{values}");
        }}
      }}
    }}
  }}
}}
"""


def pulse_library(tmp_path, name, index_1, values):
    path = tmp_path / name
    path.write_text(PULSE.format(index_1=", ".join(map(str, index_1)),
                                 values=", ".join(map(str, values))))
    return path


@pytest.mark.parametrize("change, at", [(+0.003, 0.5), (-0.003, 0.01)])
def test_pulse_table_move_by_magnitude_in_both_signs(tmp_path, change, at):
    old = pulse_library(tmp_path, "old.lib", [0.01, 0.5, 1.5], [0.20, 0.30, 0.90])
    moved = [0.20 + (change if at == 0.01 else 0.0), 0.30 + (change if at == 0.5 else 0.0),
             0.90 + 0.001]
    new = pulse_library(tmp_path, "new.lib", [0.01, 0.5, 1.5], moved)
    (move,), alone = compare(old, new)
    assert move.timing == "min_pulse_width" and move.points == 3 and move.same_grid
    assert move.largest == pytest.approx(change) and move.at == (at, None)
    assert alone == []


def test_pulse_table_on_another_grid_reads_the_old_one_between_and_past_its_points(tmp_path):
    # the new point 0.25 lies inside the old grid, 3.0 past it, in its last interval
    old = pulse_library(tmp_path, "old.lib", [0.01, 0.5, 1.5], [0.20, 0.30, 0.90])
    new = pulse_library(tmp_path, "new.lib", [0.25, 3.0], [0.25, 1.70])
    (move,), _ = compare(old, new)
    inside = 0.20 + (0.25 - 0.01) / 0.49 * 0.10          # 0.248979...
    past = 0.30 + (3.0 - 0.5) / 1.0 * 0.60               # 1.80
    assert move.largest == pytest.approx(1.70 - past) and move.at == (3.0, None)
    assert abs(0.25 - inside) < abs(1.70 - past) and not move.same_grid
    assert "| -100.00 | (3) |" in moves_module.report([move], [], "old", "new")


def test_pulse_table_with_two_axes_fails(tmp_path):
    old = pulse_library(tmp_path, "old.lib", [0.01, 0.5], [0.20, 0.30])
    bad = tmp_path / "bad.lib"
    bad.write_text(old.read_text().replace(
        'values ("0.2, 0.3");', 'index_2 ("0.1, 0.2");\n          values ("0.2, 0.3", "0.4, 0.5");'))
    with pytest.raises(moves_module.MoveError, match="one axis, not two"):
        moves_module.constraint_tables(bad)


def test_table_of_one_axis_against_one_of_two_fails():
    key = ("c", "GATE", "GATE", "min_pulse_width", "rise_constraint")
    one = moves_module.Table([0.01, 0.5], None, [0.2, 0.3])
    two = moves_module.Table([0.01, 0.5], [0.1, 0.2], [[0.2, 0.3], [0.4, 0.5]])
    for old, new in ((one, two), (two, one)):
        with pytest.raises(moves_module.MoveError, match="one axis in one set and two"):
            moves_module.moves({key: old}, {key: new})


def test_pulse_table_whose_values_miss_its_axis_fails(tmp_path):
    path = pulse_library(tmp_path, "bad.lib", [0.01, 0.5, 1.5], [0.20, 0.30])
    with pytest.raises(moves_module.MoveError):
        moves_module.constraint_tables(path)
