# ----------------------------------------------------------------------------
# test_method_cache.py : a search change re-judges cached probes, stales libraries
# ----------------------------------------------------------------------------

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__dlxtp_1"
ARC  = "D:GATE:setup_falling"

# simulated and cached transients of the build with one Newton step, measured;
# the latch table is searched in its three histories at its four points
ONE_STEP_COUNTS = (0, 213)

# one constraint table on two slews an axis at tt_100C_1v80, in a copy of the
# package whose sources the test changes
BUILD = """
import json, sys
from uvhat import char
from uvhat.liberty import render
job = char.Job("{cell}", "tt_100C_1v80", "extracted", "constraint", "{arc}",
               [0.01, 1.5], [0.01, 1.5], points=[[a, b] for a in (0.01, 1.5) for b in (0.01, 1.5)],
               tables=("rise_constraint",), load=0.0005)
done = char.run_job(job)
print(json.dumps({{"transients": done["transients"], "cached": done["cached"],
                  "points": done["result"]["points"]}}))
"""


def copy_of_project(tmp_path):
    for name in ("uvhat", "cells", "lib", "validate"):
        shutil.copytree(ROOT / name, tmp_path / name,
                        ignore=shutil.ignore_patterns("__pycache__", "merged"))
    (tmp_path / "build").mkdir()
    extracted = ROOT / "build" / "extracted"
    if not (extracted / f"{CELL}.spice").is_file():
        pytest.fail(f"netlist build/extracted/{CELL}.spice is missing; run 'make extract'")
    (tmp_path / "build" / "extracted").symlink_to(extracted)
    return tmp_path


def run_build(copy):
    environment = {"PYTHONPATH": str(copy), "UVHAT_CACHE": str(copy / "build" / "cache"),
                   "OMP_NUM_THREADS": "1", "PATH": "/usr/bin:/bin:/usr/local/bin"}
    import os
    environment["PATH"] = os.environ.get("PATH", environment["PATH"])
    if "PDK_ROOT" in os.environ:
        environment["PDK_ROOT"] = os.environ["PDK_ROOT"]
    done = subprocess.run([sys.executable, "-c", BUILD.format(cell=CELL, arc=ARC)],
                          cwd=copy, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return json.loads(done.stdout.strip().splitlines()[-1])


@pytest.mark.slow
def test_changed_search_stales_libraries_and_rebuild_takes_cached_probes(tmp_path):
    copy = copy_of_project(tmp_path)
    first = run_build(copy)
    assert first["transients"] > 0

    # a change to the search source, which the cache key does not hold
    search = copy / "uvhat" / "measure" / "search.py"
    search.write_text(search.read_text() + "\n# changed search source\n")
    second = run_build(copy)
    assert second["transients"] == 0
    assert second["cached"] == first["transients"] + first["cached"]
    assert second["points"] == first["points"]

    # one Newton step in place of two: the searches take other paths to the
    # same lattice values, and on this table every offset they run is cached
    search.write_text(search.read_text().replace("NEWTON_STEPS = 2", "NEWTON_STEPS = 1"))
    third = run_build(copy)
    assert third["points"] == first["points"]
    assert (third["transients"], third["cached"]) == ONE_STEP_COUNTS

    # the same change makes every library of the copy stale
    done = subprocess.run([sys.executable, "-m", "uvhat.checks.method", "--root", str(copy)],
                          cwd=copy, env={"PYTHONPATH": str(copy)}, capture_output=True,
                          text=True)
    assert done.returncode == 1, done.stdout + done.stderr
    assert f"lib/ss_125C_1v60/{CELL}.lib" in done.stdout + done.stderr
    assert "make lib" in done.stdout + done.stderr
