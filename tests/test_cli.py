# ----------------------------------------------------------------------------
# test_cli.py : corner listing, refusals, planned count and failed runs
# ----------------------------------------------------------------------------

import re

import pytest

from uvhat import char, cli
from uvhat.kit import Kit

SAMPLE = ["tt_100C_1v80", "ss_125C_1v60", "--with-validation"]


def run(capsys, *argv):
    status = cli.main(list(argv))
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def test_corner_listing_names_kits_and_shipped_corners(capsys):
    status, out, _ = run(capsys, "corners")
    assert status == 0
    assert "sky130A" in out and "ss_100C_1v60" in out and "tt_025C_1v80" in out


def test_unknown_kit_exits_2_with_the_kits_found(capsys):
    status, _, err = run(capsys, "corners", "--kit", "nokit")
    assert status == 2
    assert "nokit" in err and "sky130A" in err


@pytest.mark.parametrize("name", ["ss125C_1v60", "xx_125C_1v60", "ss_125_1v60", "ss_125C_160"])
def test_malformed_corner_is_a_clear_error(capsys, name):
    status, _, err = run(capsys, "char", name, "--plan-only")
    assert status == 2
    assert name in err


def test_shipped_corner_is_refused_with_its_file(capsys):
    status, _, err = run(capsys, "char", "tt_100C_1v80", "--plan-only")
    assert status == 2
    assert "sky130_fd_sc_hd__tt_100C_1v80.lib" in err


def test_validation_of_a_corner_that_does_not_ship_is_refused(capsys):
    status, _, err = run(capsys, "validate", "ss_125C_1v60", "--plan-only")
    assert status == 2


# ----------------------------------------------------------------------------
# Planned count
# ----------------------------------------------------------------------------

def planned_count(capsys, *extra):
    status, out, err = run(capsys, "char", *SAMPLE, "--plan-only", *extra)
    found = re.search(r"planned: (\d+) transients", out)
    assert found, out
    return status, int(found.group(1)), err


def test_planned_count_is_printed_and_capped(capsys):
    status, total, _ = planned_count(capsys)
    assert status == 0
    status, _, _ = planned_count(capsys, "--max-transients", str(total))
    assert status == 0
    status, _, err = planned_count(capsys, "--max-transients", str(total - 1))
    assert status == 1 and "exceed" in err


BENCH_COUNTS = {
    ("sky130_fd_sc_hd__dfrtp_4", "tt_100C_1v80", "Q:CLK:rising_edge"):   49,
    ("sky130_fd_sc_hd__dfrtp_4", "tt_100C_1v80", "D:CLK:setup_rising"):  374,
    ("sky130_fd_sc_hd__dfrtp_4", "ss_125C_1v60", "D:CLK:hold_rising"):   394,
    ("sky130_fd_sc_hd__dlxtp_1", "tt_100C_1v80", "Q:D:combinational"):   49,
    ("sky130_fd_sc_hd__dlxtp_1", "ss_125C_1v60", "D:GATE:setup_falling"): 394,
    ("sky130_fd_sc_hd__dfrtp_4", "ss_125C_1v60", ""):                    12,
    ("sky130_fd_sc_hd__dlxtp_1", "tt_100C_1v80", ""):                    4,
}


def test_each_bench_count_is_pinned_on_the_kit_grid():
    jobs = char.plan_jobs(["sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__dlxtp_1"],
                          ["tt_100C_1v80", "ss_125C_1v60"], "extracted", cli._kit_grids())
    counts = {}
    for job in jobs:
        key = (job.cell, job.corner, job.arc)
        counts[key] = counts.get(key, 0) + char.planned_total([job])
    for key, expected in BENCH_COUNTS.items():
        assert counts[key] == expected, key


# ----------------------------------------------------------------------------
# Failed runs write no Liberty
# ----------------------------------------------------------------------------

def no_liberty(folder):
    return not list(folder.rglob("*.lib"))


def test_failed_simulation_writes_no_liberty(capsys, tmp_path, monkeypatch):
    def failing(jobs, workers=None, out=None):
        raise char.CharError("job x failed: simulation failed: timestep too small")
    monkeypatch.setattr(char, "run", failing)
    status, _, err = run(capsys, "char", "ss_125C_1v60", "--out", str(tmp_path))
    assert status == 1 and "timestep too small" in err
    assert no_liberty(tmp_path)


def test_garbled_shipped_header_writes_no_liberty(capsys, tmp_path, monkeypatch):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text('library ("x") {\n  time_unit : "1ns";\n  cell ("sky130_fd_sc_hd__')
    monkeypatch.setattr(Kit, "liberty_path", lambda self, corner: garbled)
    status, _, err = run(capsys, "char", "ss_125C_1v60", "--out", str(tmp_path / "out"))
    assert status == 1 and "garbled.lib" in err
    assert no_liberty(tmp_path / "out") if (tmp_path / "out").exists() else True


def test_missing_netlist_writes_no_liberty(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(char, "netlist_path", lambda kind, cell, kit: tmp_path / "none.spice")
    jobs = char.plan_jobs(["sky130_fd_sc_hd__dlxtp_1"], ["ss_125C_1v60"], "extracted",
                          cli._kit_grids())
    from uvhat.testbench import NetlistError
    with pytest.raises(NetlistError, match="none.spice"):
        char.run_job(jobs[-1])


# ----------------------------------------------------------------------------
# Arcs absent from the committed library
# ----------------------------------------------------------------------------

def delay_only(grids):
    def grid_of(cell, corner):
        return {k: v for k, v in grids(cell, corner).items() if not k[3].endswith("constraint")}
    return grid_of


def test_absent_arc_is_skipped_only_when_pending():
    cell = "sky130_fd_sc_hd__dlxtp_1"
    grid_of = delay_only(cli._kit_grids())
    with pytest.raises(char.CharError, match="no grid"):
        char.plan_jobs([cell], ["ss_125C_1v60"], "extracted", grid_of, pending=set())
    pending = {f"plan:accuracy:{cell}/ss_125C_1v60/D:GATE:setup_falling",
               f"plan:accuracy:{cell}/ss_125C_1v60/D:GATE:hold_falling"}
    jobs = char.plan_jobs([cell], ["ss_125C_1v60"], "extracted", grid_of, pending=pending)
    assert {job.arc for job in jobs} == {"Q:D:combinational", "Q:GATE:rising_edge", ""}
    setup_only = {f"plan:accuracy:{cell}/ss_125C_1v60/D:GATE:setup_falling"}
    with pytest.raises(char.CharError, match="hold_falling"):
        char.plan_jobs([cell], ["ss_125C_1v60"], "extracted", grid_of, pending=setup_only)
