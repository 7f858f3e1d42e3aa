# ============================================================================
# logicbench.py    logic testbench: synthesis, model cases and reset test
# ============================================================================

import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from hebedge import model
from tb.domains import unsafe_crossings
from tb.simulation import ROOT, SimulationError, simulate, sources, TOP

PARAMETERS = ROOT / "tests" / "cases" / "logic_parameters.json"
CASES      = ("reset", "startup_960", "startup_720", "late_reference", "release_960_fast",
              "release_960_slow", "release_720_fast", "release_720_slow", "first_lock_960", "first_lock_720",
              "shifted_pattern", "calibration_limit", "loop_fast", "loop_slow", "calibration_rail",
              "calibration_dither", "relock_after_give_up", "stall_after_pass", "give_up_on_frequency",
              "reference_loss", "divider_stall", "bad_window", "count_error_search", "mode_change", "registers",
              "settings_crossing")
ARMED      = tuple(case for case in CASES if case != "reset")
LATCHES    = re.compile(r"^\s*(\d+)\s+\$(_DLATCH\w*|dlatch\w*|_SR_\w*|sr)\s*$", re.MULTILINE)
CELLS      = re.compile(r"^\s*(\d+)\s+cells\s*$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def load_parameters(path=PARAMETERS):
    """model.Parameters from the bench's JSON file (bands as mode, band, volts, hertz rows)."""
    data = json.loads(Path(path).read_text())["parameters"]
    bands = {(int(mode), int(band)): (np.array(volts), np.array(hertz))
             for mode, band, volts, hertz in data.pop("bands")}
    fields = {key: tuple(value) if isinstance(value, list) else value for key, value in data.items()}
    return model.Parameters(bands=bands, **fields)


# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

def synthesise(folder):
    """Yosys through read_slang and a flat synth; (cells, latches, unsafe crossings) of the netlist."""
    folder.mkdir(parents=True, exist_ok=True)
    files = " ".join(str(path) for path in sources())
    script = (f"read_slang {files} --top {TOP}\nsynth -flatten -top {TOP}\n"
              f"write_json {folder / 'netlist.json'}\ntee -o {folder / 'stat.txt'} stat\n")
    (folder / "synth.ys").write_text(script)
    environment = dict(os.environ, TMPDIR="/tmp")
    try:
        run = subprocess.run(["yosys", "-q", "-s", str(folder / "synth.ys")], cwd=folder, env=environment,
                             capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"yosys did not run: {error}") from error
    (folder / "synth.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"yosys failed, see {folder / 'synth.log'}")
    cells, latches = cell_counts((folder / "stat.txt").read_text())
    netlist = json.loads((folder / "netlist.json").read_text())
    return cells, latches, unsafe_crossings(netlist, TOP)


def cell_counts(text):
    """(cells, latches) from the statistics that yosys prints for the top module."""
    cells = CELLS.findall(text)
    if not cells:
        raise BenchError("no cell count in the yosys statistics")
    latches = sum(int(count) for count, _ in LATCHES.findall(text))
    return int(cells[-1]), latches


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def tally(records, cases=CASES):
    """Failed checks, with a case that left no record counted as one."""
    failures = 0
    for case in cases:
        record = records.get(case)
        if record is None:
            print(f"case {case}: no record", file=sys.stderr)
            failures += 1
            continue
        failures += len(record["failed"])
    return failures


def arm_timing_errors(records, cases=ARMED):
    """Model releases with a late arm level, summed over the cases; None if a case left no record."""
    total = 0
    for case in cases:
        record = records.get(case)
        if record is None:
            return None
        if not isinstance(record.get("arm_timing_errors"), int):
            raise BenchError(f"case {case} gives no count of arm timing errors")
        total += record["arm_timing_errors"]
    return total


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench")).resolve()
    start = time.process_time()
    try:
        cells, latches, crossings = synthesise(folder / "synthesis")
        parameters = load_parameters()
        records = simulate(folder / "simulation", "tb.cases", parameters)
    except (BenchError, SimulationError, OSError, ValueError, KeyError) as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        return 1
    if "reset" not in records:
        print("logic bench cannot run: the reset test left no record", file=sys.stderr)
        return 1
    try:
        arm_errors = arm_timing_errors(records)
    except BenchError as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        return 1

    print(f"{'case':<20} {'checks':>6} {'failed':>6}")
    for case in CASES:
        record = records.get(case)
        if record is None:
            print(f"{case:<20} {'-':>6} {'-':>6}")
            continue
        print(f"{case:<20} {record['checks']:>6} {len(record['failed']):>6}")
        for text in record["failed"]:
            print(f"    {text}")

    print(f"{'unsafe crossings':<20} {len(crossings):>6}")
    for text in crossings:
        print(f"    {text}")

    failures = tally(records) + len(crossings)
    children = os.times().children_user + os.times().children_system
    print(f"cells = {cells}")
    print(f"latches = {latches}")
    print(f"unsafe_crossings = {len(crossings)}")
    print(f"reset_unknowns = {records['reset']['reset_unknowns']}")
    # A case that left no record is already counted as failed, and no figure stands for it
    if arm_errors is not None:
        print(f"arm_timing_errors = {arm_errors}")
    print(f"failures = {failures}")
    print(f"cpu_minutes = {(time.process_time() - start + children) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
