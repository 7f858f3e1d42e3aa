#!/usr/bin/env python3
# ============================================================================
# crossings.py    block benches at the corner crossings
# ============================================================================

import argparse
import datetime
import subprocess
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Crossings and benches
# ----------------------------------------------------------------------------

# Passives run against the transistors: slow devices with low R and C, fast
# devices with high R and C, both at the low supply.
CORNERS = [
    {"name": "ss_cold", "process": "ss", "vdd": 1.71, "temp": -40, "res": "low", "cap": "low"},
    {"name": "ff_hot", "process": "ff", "vdd": 1.71, "temp": 125, "res": "high", "cap": "high"},
]

# The comparator runs last, after every other bench has finished.
BENCHES = ["osc", "divider", "cp", "bbflops", "startup"]
LAST = ["comparator"]


class CrossingError(Exception):
    pass


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def write_config(folder, config):
    lines = [f'include = "{config}"', ""]
    for corner in CORNERS:
        lines.append("[[corner]]")
        for key, value in corner.items():
            text = f'"{value}"' if isinstance(value, str) else str(value)
            lines.append(f"{key:<7} = {text}")
        lines.append("")
    path = folder / "crossings.toml"
    path.write_text("\n".join(lines))
    return path


def row_names(config):
    """Map each row's 'about' text to its name, through the included files."""
    names = {}
    pending = [ROOT / config]
    while pending:
        data = tomllib.loads(pending.pop().read_text())
        include = data.get("include", [])
        for item in [include] if isinstance(include, str) else include:
            pending.append(ROOT / item)
        for spec in data.get("spec", []):
            names[spec.get("about", spec["name"])] = spec["name"]
    return names


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_bench(config, folder, bench, corner):
    out = folder / f"{bench}_{corner}"
    command = ["signoff", "sim", str(config), bench, "--corner", corner,
               "--samples", "0", "--out", str(out)]
    start = time.time()
    process = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = process.stdout + process.stderr
    (folder / f"{bench}_{corner}.log").write_text(log)
    return {"bench": bench, "corner": corner, "folder": out, "code": process.returncode,
            "log": log, "minutes": (time.time() - start) / 60}


def parse_table(path, names):
    """Rows of signoff's spec/table.md as (name, limit, value, unit, status)."""
    rows = []
    lines = path.read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("| Row |"):
        raise CrossingError(f"{path} has no results table")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise CrossingError(f"unreadable line in {path}: {line}")
        about, limit, worst, unit, _, _, _, status = cells
        rows.append((names.get(about, about), limit, worst, unit, status))
    return rows


def figures_line(log, bench, corner):
    for line in log.splitlines():
        if line.startswith(f"{bench} {corner}:"):
            return line.split(":", 1)[1].strip()
    return ""


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def table(header, rows):
    widths = [max(len(str(row[i])) for row in [header] + rows) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    body = [rule, "  ".join(f"{cell:<{widths[i]}}" for i, cell in enumerate(header)).rstrip(), rule]
    for row in rows:
        body.append("  ".join(f"{str(cell):<{widths[i]}}" for i, cell in enumerate(row)).rstrip())
    body.append(rule)
    return body


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True).stdout.strip()


def write_report(path, results, names, started):
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = git("status", "--porcelain", "--untracked-files=no")
    state = "with uncommitted changes to tracked files" if changed else "with a clean tree"

    result_rows, failures, figures, minutes = [], [], [], []
    for result in results:
        where = f"{result['bench']} at {result['corner']}"
        minutes.append((result["bench"], result["corner"], f"{result['minutes']:.1f}"))
        table_path = result["folder"] / "spec" / "table.md"
        try:
            rows = parse_table(table_path, names) if table_path.exists() else []
        except CrossingError as error:
            rows = []
            failures.append(f"{where}: {error}.")
        if not rows:
            tail = " ".join(result["log"].strip().splitlines()[-3:]) or "no output"
            failures.append(f"{where} gave no rows (exit {result['code']}): {tail}")
        for name, limit, worst, unit, status in rows:
            result_rows.append((name, result["corner"], limit, f"{worst} {unit}".strip(), status))
            if not status.startswith("met"):
                failures.append(f"{where}: row {name} is {worst} {unit} against {limit} ({status}).")
        line = figures_line(result["log"], result["bench"], result["corner"])
        if line:
            figures.append((result["bench"], result["corner"], line))

    text = ["Corner crossings", "================", ""]
    text += ["1. Design", "---------", ""]
    text += textwrap.wrap(
        "The specification's ranges allow two crossings of process, supply and "
        "temperature beyond the three signed-off corners. Each block's shortest "
        "testbench is run once at both, outside CI, by ``make crossings``. The "
        "passives are set against the transistors, so the slow devices run with "
        "low resistance and capacitance and the fast devices with high.", 76) + [""]
    text += textwrap.wrap(
        f"The results were made on {started:%Y-%m-%d %H:%M} UTC from commit {commit} "
        f"{state}, on schematics with estimated wire loads. Mismatch samples "
        "were left out (``--samples 0``), so the comparator offset rows are not "
        "judged here.", 76) + [""]
    text += ["2. Corners", "----------", "", "The crossings are set as follows.", ""]
    text += table(("corner", "process", "vdd (V)", "temp (C)", "res", "cap"),
                  [(c["name"], c["process"], c["vdd"], c["temp"], c["res"], c["cap"]) for c in CORNERS])
    text += ["", "3. Results", "----------", "",
             "Every row that a testbench printed is listed against its limit.", ""]
    text += table(("row", "corner", "limit", "figure", "status"), result_rows or [("none", "", "", "", "")])
    text += ["", "4. Failures", "-----------", ""]
    if failures:
        text += ["The following rows or runs failed at a crossing.", ""]
        text += [f"- {failure}" for failure in failures]
    else:
        text += ["No row failed and every run finished."]
    text += ["", "5. Printed figures", "------------------", "",
             "The summary line of each run lists every value it printed, rows and", "informative values alike.", ""]
    for bench, corner, line in figures:
        text += [f"``{bench}`` at {corner}", "", f"   {line}", ""]
    text += ["6. Run time", "-----------", "",
             "The wall time of each run, one ngspice thread each, is given in minutes.", ""]
    text += table(("testbench", "corner", "minutes"), minutes)
    path.write_text("\n".join(text) + "\n")
    return failures


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="run the block benches at the crossings")
    parser.add_argument("--config", default="signoff/hebedge.toml")
    parser.add_argument("--folder", default="build/crossings")
    parser.add_argument("--report", default="doc/crossings.rst")
    parser.add_argument("--benches", nargs="*", default=BENCHES + LAST)
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args()

    folder = ROOT / options.folder
    folder.mkdir(parents=True, exist_ok=True)
    config = write_config(folder, options.config)
    names = row_names(options.config)
    started = datetime.datetime.now(datetime.timezone.utc)

    first = [bench for bench in options.benches if bench not in LAST]
    last = [bench for bench in options.benches if bench in LAST]
    results = []
    for group in (first, last):
        jobs = [(bench, corner["name"]) for bench in group for corner in CORNERS]
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            results += list(pool.map(lambda job: run_bench(config, folder, *job), jobs))

    failures = write_report(ROOT / options.report, results, names, started)
    print(f"{len(results)} runs, {len(failures)} failures, written to {options.report}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
