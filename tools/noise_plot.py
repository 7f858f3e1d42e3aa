# ============================================================================
# noise_plot.py    output phase noise by source at one corner
# ============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hebedge import noise  # noqa: E402

LABELS = {"ring": "ring devices", "vco_bias": "VCO current reference", "plate_gate": "band-plate gate",
          "comparator": "comparators", "pump": "charge pump", "r1": "R1"}


def find_results(folder):
    found = sorted(Path(folder).rglob(noise.RESULTS))
    if len(found) != 1:
        raise noise.NoiseError(f"expected one {noise.RESULTS} under {folder}, found {len(found)}")
    return noise.read_results(found[0].parent)


def plot(data, out):
    modes = sorted(data["jitter"], reverse=True)
    if not modes:
        raise noise.NoiseError("the results hold no jitter of any mode")
    figure, axes = plt.subplots(1, len(modes), figsize=(5 * len(modes), 3.8), squeeze=False)
    for axis, mode in zip(axes[0], modes):
        entry = data["jitter"][mode]
        psd = entry["psd"]
        frequencies = np.asarray(psd["frequency_hz"])
        total = np.zeros_like(frequencies)
        for source, label in LABELS.items():
            if source not in psd:
                raise noise.NoiseError(f"mode {mode} lacks the {source} density")
            density = np.asarray(psd[source])
            total += density
            share = 100 * entry["shares"][source]
            axis.semilogx(frequencies, 10 * np.log10(np.maximum(density, 1e-30) / 2),
                          label=f"{label} ({share:.0f}%)")
        axis.semilogx(frequencies, 10 * np.log10(total / 2), color="k", linewidth=1.5, label="total")
        megahertz = noise.OUTPUT_HZ[int(mode)] / 1e6
        axis.set_title(f"{data['corner']}, {megahertz:.0f} MHz: {entry['rj_s'] * 1e12:.2f} ps rms, estimate",
                       fontsize=9)
        axis.set_xlabel("offset (Hz)")
        axis.set_ylabel("L(f) (dBc/Hz)")
        axis.set_ylim(-160, -60)
        axis.grid(True, which="both", color="0.9")
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Draw output phase noise by source from a noise run folder.")
    parser.add_argument("folder", help="run folder holding noise_results.json")
    parser.add_argument("--out", help="PNG path (default doc/plots/phase_noise_<corner>.png)")
    arguments = parser.parse_args()
    try:
        data = find_results(arguments.folder)
        out = Path(arguments.out or f"doc/plots/phase_noise_{data['corner']}.png")
        plot(data, out)
    except noise.NoiseError as error:
        print(f"noise_plot: {error}", file=sys.stderr)
        return 1
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
