# ----------------------------------------------------------------------------
# test_memory.py : resident size over 1,000 transients in one session
# ----------------------------------------------------------------------------

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
DLXTP     = "sky130_fd_sc_hd__dlxtp_1"
CORNER    = "tt_100C_1v80"
ARC       = "Q:D:combinational"

WARM_UP   = 50
TOTAL     = 1000
GROWTH_MB = 50.0

# short delay points
SLEW      = 0.01
LOAD      = 0.0005
LOAD_STEP = 1e-7


# ----------------------------------------------------------------------------
# Child process
# ----------------------------------------------------------------------------

def resident_kb():
    for line in Path("/proc/self/status").read_text().splitlines():
        if line.startswith("VmRSS:"):
            return int(line.split()[1])
    raise RuntimeError("/proc/self/status holds no VmRSS line")


def child():
    from uvhat.cells import load
    from uvhat.char import settings
    from uvhat.corner import parse
    from uvhat.kit import Kit, read_header
    from uvhat.measure.bench import Bench, delay_point
    from uvhat.ngspice import Session
    from uvhat.testbench import circuit

    kit, config, corner = Kit(), settings(), parse(CORNER)
    cell = load(DLXTP)
    arc = cell.arc(ARC)
    header = read_header(kit.liberty_path(CORNER), [DLXTP])
    lines = circuit(cell, kit.models_path, corner.process, EXTRACTED / f"{DLXTP}.spice",
                    corner.vdd, config["spice"]["options"])
    session = Session(lines, kit.models_path, cache_folder=None)
    bench = Bench(session, cell, corner.vdd, corner.temp, header.thresholds,
                  config["spice"]["max_step_ps"])

    # each point a new load, so no run repeats
    count = 0

    def run_until(target):
        nonlocal count
        while session.transients < target:
            delay_point(bench, arc, SLEW, LOAD + count * LOAD_STEP)
            count += 1

    run_until(WARM_UP)
    warm = resident_kb(), session.transients
    run_until(TOTAL)
    end = resident_kb(), session.transients
    print(json.dumps({"warm_kb": warm[0], "warm_transients": warm[1],
                      "end_kb": end[0], "end_transients": end[1], "points": count}))


# ----------------------------------------------------------------------------
# Test
# ----------------------------------------------------------------------------

@pytest.mark.slow
def test_resident_size_stays_flat():
    if not Path("/proc/self/status").is_file():
        pytest.fail("/proc/self/status is missing; resident size cannot be read")
    if not (EXTRACTED / f"{DLXTP}.spice").is_file():
        pytest.fail(f"netlist build/extracted/{DLXTP}.spice is missing; "
                    "run 'signoff extract signoff/library.toml' from the repository root")

    environment = dict(os.environ, OMP_NUM_THREADS="1",
                       PYTHONPATH=os.pathsep.join(filter(None, [str(ROOT),
                                                               os.environ.get("PYTHONPATH")])))
    run = subprocess.run([sys.executable, __file__, "child"], cwd=ROOT, env=environment,
                         capture_output=True, text=True)
    if run.returncode != 0:
        pytest.fail(f"child exited with status {run.returncode}:\n{run.stderr[-3000:]}")
    records = [line for line in run.stdout.splitlines() if line.startswith("{")]
    if len(records) != 1:
        pytest.fail(f"child printed no result line:\n{run.stdout[-3000:]}")
    result = json.loads(records[0])
    print(result)

    growth_mb = (result["end_kb"] - result["warm_kb"]) / 1024.0
    assert result["end_transients"] >= TOTAL, f"only {result['end_transients']} transients ran"
    assert growth_mb <= GROWTH_MB, (
        f"resident size grew by {growth_mb:.1f} MB from {result['warm_kb']} kB after "
        f"{result['warm_transients']} transients to {result['end_kb']} kB after "
        f"{result['end_transients']}")


if __name__ == "__main__" and sys.argv[1:] == ["child"]:
    child()
