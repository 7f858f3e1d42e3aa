#!/usr/bin/env python3
# ============================================================================
# logic_faults.py    logic testbench on deliberately broken RTL copies
# ============================================================================

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Deliberate test bugs of the control logic, outside the sign-off's faults
PATCHES = [
    "tests/faults/logic_arm_at_capture.patch",
    "tests/faults/logic_count_tolerance_wide.patch",
    "tests/faults/logic_calibration_go_back_inverted.patch",
    "tests/faults/logic_give_up_without_sync.patch",
    "tests/faults/logic_slip_keeps_arm.patch",
    "tests/faults/logic_calibration_without_pass_limit.patch",
]

FAILURES = re.compile(r"^failures = (\d+)\s*$", re.MULTILINE)
CROSSING = re.compile(r"^unsafe_crossings = (\d+)\s*$", re.MULTILINE)
CASE_ROW = re.compile(r"^(\w+)\s+(\d+)\s+(\d+)\s*$", re.MULTILINE)
COPIED   = ["rtl", "tb", "hebedge", "tests/cases"]


class FaultError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Bench output
# ----------------------------------------------------------------------------

def bench_result(text):
    """(failures, {case: failed checks}) from the logic testbench's output, the netlist's unsafe
    crossings counted as one more case."""
    found = FAILURES.findall(text)
    if len(found) != 1:
        raise FaultError(f"{len(found)} 'failures = N' lines in the testbench output, one expected")
    crossings = CROSSING.findall(text)
    if len(crossings) != 1:
        raise FaultError(f"{len(crossings)} 'unsafe_crossings = N' lines in the testbench output, one expected")
    cases = {name: int(failed) for name, _, failed in CASE_ROW.findall(text)}
    if not cases:
        raise FaultError("no case rows in the testbench output")
    cases["unsafe crossings"] = int(crossings[0])
    if sum(cases.values()) != int(found[0]):
        raise FaultError(f"case rows add up to {sum(cases.values())} failed checks, the bench printed {found[0]}")
    return int(found[0]), {name: failed for name, failed in cases.items() if failed}


# ----------------------------------------------------------------------------
# One patch on a copy
# ----------------------------------------------------------------------------

def run_patch(patch, folder):
    copy = folder / Path(patch).stem
    if copy.exists():
        shutil.rmtree(copy)
    for part in COPIED:
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__", "sim_build*"))
    applied = subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / patch)], cwd=copy, capture_output=True, text=True)
    if applied.returncode != 0:
        raise FaultError(f"{patch} does not apply: {(applied.stdout + applied.stderr).strip()}")
    done = subprocess.run([sys.executable, "-m", "tb.logicbench"], cwd=copy, capture_output=True, text=True)
    (copy / "logicbench.log").write_text(done.stdout + done.stderr)
    return bench_result(done.stdout)


def main(arguments):
    parser = argparse.ArgumentParser(description="logic testbench on each deliberate test bug")
    parser.add_argument("--out", default=str(ROOT / "build" / "logic_faults"))
    options = parser.parse_args(arguments)
    folder = Path(options.out)
    folder.mkdir(parents=True, exist_ok=True)
    missed = []
    for patch in PATCHES:
        failures, cases = run_patch(patch, folder)
        where = ", ".join(f"{name} {count}" for name, count in cases.items()) or "none"
        print(f"{Path(patch).stem:40s} failed checks {failures:3d}   ({where})")
        if failures == 0:
            missed.append(patch)
    if missed:
        print(f"logic testbench passed with {len(missed)} deliberate bug(s): {', '.join(missed)}")
        return 1
    print(f"logic testbench failed on all {len(PATCHES)} deliberate bugs")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except FaultError as error:
        print(f"logic faults: {error}", file=sys.stderr)
        sys.exit(1)
