# ============================================================================
# plots.py    tuning curves and lock transient for the datasheet
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hebedge import measure  # noqa: E402

TUNING = re.compile(r"^\s*f_b(\d)_v(\d)p(\d+)\s*=\s*(\S+)")


def tuning_points(folder):
    logs = sorted(Path(folder).rglob("run.log"))
    if len(logs) != 1:
        raise ValueError(f"expected one osc run.log under {folder}, found {len(logs)}")
    points = {}
    for line in logs[0].read_text().splitlines():
        found = TUNING.match(line)
        if found:
            band, volts = int(found[1]), float(f"{found[2]}.{found[3]}")
            points.setdefault(band, []).append((volts, float(found[4])))
    if len(points) != 8 or any(len(values) < 3 for values in points.values()):
        raise ValueError(f"{logs[0]} holds no full tuning table (f_bB_vV for eight bands)")
    return {band: sorted(values) for band, values in points.items()}


def plot_tuning(points, out):
    figure, axes = plt.subplots(figsize=(6, 4))
    for band, values in sorted(points.items()):
        volts, megahertz = zip(*values)
        axes.plot(volts, megahertz, marker="o", markersize=3, label=f"band {band}")
    axes.axvspan(0.5, 1.2, color="0.92", zorder=0)
    for target in (720, 960):
        axes.axhline(target, color="0.5", linestyle=":", linewidth=1)
    axes.set_xlabel("control voltage (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("VCO tuning at tt, schematic (osc bench)")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def plot_lock(folder, out):
    found = sorted(Path(folder).rglob("lock.txt"))
    if not found:
        raise ValueError(f"no lock.txt under {folder}")
    table = measure.read_table(found[0], ["refm", "div", "ref0", "clkout", "vctrl", "idd"])
    half = table["clkout"].max() / 2
    refm = measure.edge_times(table["time"], table["refm"], half, "rise")
    div = measure.edge_times(table["time"], table["div"], half, "rise")
    enabled = refm[refm > 60e-9]
    times, errors = measure.pfd_errors(enabled[:-1], div, window=3e-9)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 5))
    upper.plot(table["time"] * 1e6, table["vctrl"], linewidth=0.8)
    upper.set_ylabel("vctrl (V)")
    upper.set_title("Lock at tt, schematic, loop bench")
    lower.plot(times * 1e6, errors * 1e12, ".", markersize=2)
    lower.set_ylabel("PFD time error (ps)")
    lower.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--osc", required=True, help="output folder of the osc bench at tt")
    parser.add_argument("--lock", required=True, help="output folder of the loop bench at tt")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    Path(args.out).mkdir(parents=True, exist_ok=True)
    plot_tuning(tuning_points(args.osc), Path(args.out) / "tuning_tt.png")
    plot_lock(args.lock, Path(args.out) / "lock_tt.png")


if __name__ == "__main__":
    main()
