# ============================================================================
# run.py    stock OpenROAD flow of the control logic and its figures
# ============================================================================

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
CONFIG   = ROOT / "flow" / "config.mk"
DESIGN   = "hebedge_logic"
PLATFORM = "sky130hd"
CORNERS  = ("slow", "fast")
SLACK    = re.compile(r"^(\w+)\s+(setup|hold)\s+(\S+)$")
MINUTES  = 60


class FlowError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Report readers
# ----------------------------------------------------------------------------

def metric(path, key):
    """One figure of a flow step's metrics file."""
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"no metrics in {path}: {error}") from error
    if key not in metrics:
        raise FlowError(f"{Path(path).name} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{Path(path).name}: {key} is {value!r}, not a number")
    return value


def drc_count(path):
    """KLayout DRC markers counted by the flow's drc target."""
    try:
        text = Path(path).read_text().strip()
    except OSError as error:
        raise FlowError(f"no DRC count: {error}") from error
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"DRC count does not parse: {text!r}")
    return int(text)


def corner_slacks(text):
    """{(corner, 'setup' | 'hold'): worst slack in ns} from the corner report, every pair present."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = SLACK.match(line.strip())
        if match is None:
            raise FlowError(f"corner report line does not parse: {line!r}")
        corner, check, value = match.groups()
        try:
            slacks[(corner, check)] = float(value)
        except ValueError as error:
            raise FlowError(f"corner report line does not parse: {line!r}") from error
    missing = [f"{corner} {check}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"corner report lacks {', '.join(missing)}")
    return slacks


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def folders(work):
    tail = Path(PLATFORM) / DESIGN / "base"
    return {name: work / name / tail for name in ("logs", "reports", "results")}


def make(work, *targets):
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").exists():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    # More threads do not lower the flow's CPU time, and two leave the other cores to the
    # simulations that run beside it.
    threads = min(2, os.cpu_count() or 1)
    command = ["make", "-C", home, f"DESIGN_CONFIG={CONFIG}", f"PROJECT={ROOT}", f"WORK_HOME={work}",
               f"NUM_CORES={threads}", *targets]
    # abc hangs where TMPDIR is long
    environment = dict(os.environ, TMPDIR="/tmp")
    log = work / f"make_{'_'.join(targets) or 'flow'}.log"
    with log.open("w") as handle:
        try:
            run = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=environment,
                                 timeout=MINUTES * 60)
        except subprocess.TimeoutExpired as error:
            raise FlowError(f"flow timed out after {MINUTES} minutes, see {log}") from error
    if run.returncode != 0:
        raise FlowError(f"flow stopped with exit {run.returncode}, see {log}")


def figures(work):
    """Violations, slack at each corner and the size of the routed logic from the flow's reports."""
    place = folders(work)
    route = place["logs"] / "5_2_route.json"
    final = place["logs"] / "6_report.json"
    routing = metric(route, "detailedroute__route__drc_errors")
    antenna = metric(route, "detailedroute__antenna__violating__nets")
    drc = drc_count(place["reports"] / "6_drc_count.rpt")
    corner_report = place["reports"] / "6_corner_slack.rpt"
    if not corner_report.exists():
        raise FlowError(f"no corner report {corner_report}")
    return {
        "routing": int(routing),
        "drc": drc,
        "antenna": int(antenna),
        "slacks": corner_slacks(corner_report.read_text()),
        "area": metric(final, "finish__design__instance__area__stdcell"),
        "core": metric(final, "finish__design__core__area"),
        "utilisation": metric(final, "finish__design__instance__utilization"),
        "cells": int(metric(final, "finish__design__instance__count__stdcell")),
        "flops": int(metric(final, "finish__design__instance__count__class:sequential_cell")),
    }


# ----------------------------------------------------------------------------
# Routed netlist in the reset test
# ----------------------------------------------------------------------------

def reset_unknowns(work, netlist):
    """Unknown output bits after reset, the logic bench's reset test run on the routed netlist."""
    from tb.logicbench import load_parameters
    from tb.simulation import simulate

    models = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    cells = [models / "primitives.v", models / "sky130_fd_sc_hd.v"]
    for path in (*cells, netlist):
        if not path.exists():
            raise FlowError(f"missing {path}")
    records = simulate(work / "reset", "tb.cases", load_parameters(), cases=["reset_test"],
                       files=[*cells, netlist], defines={"FUNCTIONAL": 1, "UNIT_DELAY": "#1"})
    if "reset" not in records:
        raise FlowError("the reset test left no record")
    return records["reset"]["reset_unknowns"]


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work = folder / "work"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    start = time.time()
    try:
        make(work)
        make(work, "drc")
        found = figures(work)
        netlist = folders(work)["results"] / "6_final.v"
        unknowns = reset_unknowns(work, netlist)
    except Exception as error:
        print(f"flow cannot run: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    shutil.copyfile(folders(work)["results"] / "6_final.gds", folder / f"{DESIGN}.gds")

    print(f"{'corner':<8} {'setup_ns':>9} {'hold_ns':>9}")
    for corner in CORNERS:
        print(f"{corner:<8} {found['slacks'][(corner, 'setup')]:>9.3f} {found['slacks'][(corner, 'hold')]:>9.3f}")
    print(f"routing violations {found['routing']}, DRC markers {found['drc']}, antenna nets {found['antenna']}")
    print(f"cells = {found['cells']}")
    print(f"flops = {found['flops']}")
    print(f"cell_area_um2 = {found['area']:.1f}")
    print(f"core_area_um2 = {found['core']:.1f}")
    print(f"utilisation = {found['utilisation']:.3f}")
    print(f"violations = {found['routing'] + found['drc'] + found['antenna']}")
    for corner in CORNERS:
        print(f"setup_slack_ns = {found['slacks'][(corner, 'setup')]:.3f}")
    for corner in CORNERS:
        print(f"hold_slack_ns = {found['slacks'][(corner, 'hold')]:.3f}")
    print(f"reset_unknowns = {unknowns}")
    times = os.times()
    print(f"cpu_minutes = {(times.user + times.system + times.children_user + times.children_system) / 60:.2f}")
    print(f"wall_minutes = {(time.time() - start) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
