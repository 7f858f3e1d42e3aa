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
from hebedge.loopbench import PERIOD, lock_edges, lock_probes  # noqa: E402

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


def lock_folder(folder):
    found = sorted(Path(folder).rglob("settle.txt"))
    if len(found) != 1:
        raise ValueError(f"expected one settle.txt under {folder}, found {len(found)}")
    return found[0].parent


def plot_lock(folder, out_folder):
    run = lock_folder(folder)
    corner = run.name
    vdd = float(np.percentile(measure.read_table(run / "settle.txt", lock_probes()[1])["clkout"], 99))
    table, times, errors, indices, _, _ = lock_edges(run, vdd, "settle")

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    upper.plot(table["time"] * 1e6, table["vctrl"], linewidth=0.8)
    upper.set_ylabel("vctrl (V)")
    upper.set_title(f"Settling from a 0.2 ns step at {corner}, oscillator and divider behavioural\n"
                    f"({folder})", fontsize=7)
    for k in range(6):
        chosen = indices == k
        lower.plot(times[chosen] * 1e6, errors[chosen] * 1e12, ".", markersize=2, label=f"edge {k}")
    lower.axvspan((table["time"][-1] - 10 * PERIOD) * 1e6, table["time"][-1] * 1e6, color="0.92", zorder=0)
    lower.set_ylabel("PFD time error (ps)")
    lower.set_xlabel("time (us)")
    lower.legend(fontsize=6, ncol=6, markerscale=3)
    figure.tight_layout()
    out = Path(out_folder) / f"lock_{corner}.png"
    figure.savefig(out, dpi=80)
    plt.close(figure)
    return out


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--osc", help="output folder of the osc bench at tt")
    parser.add_argument("--lock", nargs="*", default=[], help="output folders of the loop bench, one a corner")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    if not args.osc and not args.lock:
        parser.error("nothing to draw: give --osc or --lock")
    Path(args.out).mkdir(parents=True, exist_ok=True)
    if args.osc:
        plot_tuning(tuning_points(args.osc), Path(args.out) / "tuning_tt.png")
    for folder in args.lock:
        print(plot_lock(folder, args.out))


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"plots failed: {error}", file=sys.stderr)
        sys.exit(1)
