import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import measure

RUNS = Path("build/signoff/pll/spec")


def newest(pattern):
    found = sorted(RUNS.glob(pattern), key=lambda path: path.stat().st_mtime)
    if not found:
        raise SystemExit(f"no run matches {RUNS / pattern}; run 'make loop' and 'make osc' first")
    return found[-1]


def lock_transient(folder, output):
    table = measure.read_table(folder / "loop.dat", 8)
    seconds, control = table[:, 0], table[:, 5]
    rows = np.loadtxt(folder / "phase_errors.csv", delimiter=",", skiprows=1)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    top.plot((rows[:, 0] - rows[0, 0]) * 1e6, rows[:, 1] * 1e12, ".-", markersize=3)
    top.set_ylabel("phase error (ps)")
    top.grid(True, alpha=0.3)
    window = seconds >= rows[0, 0]
    bottom.plot((seconds[window] - rows[0, 0]) * 1e6, control[window] * 1e3, linewidth=0.6)
    bottom.set_ylabel("VCTRL (mV)")
    bottom.set_xlabel("time after the 1 ns phase step (us)")
    bottom.grid(True, alpha=0.3)
    top.set_title("Closed loop on transistors, ratio 12, typical (extracted ring core)", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


def tuning_curves(folder, output):
    curves = {}
    with open(folder / "band_curves.csv") as handle:
        for row in csv.DictReader(handle):
            curves.setdefault(int(row["band"]), []).append((float(row["vctrl"]), float(row["MHz"])))
    figure, axes = plt.subplots(figsize=(6, 4.2), dpi=100)
    for band, points in sorted(curves.items()):
        points.sort()
        axes.plot([point[0] for point in points], [point[1] for point in points], ".-", linewidth=0.8, markersize=3)
    axes.axhspan(320, 480, color="grey", alpha=0.15)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Band curves, typical (extracted ring core); shaded: 320 to 480 MHz", fontsize=10)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--loop", type=Path, help="run folder of the loop bench")
    parser.add_argument("--osc", type=Path, help="run folder of the oscillator bench")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    lock_transient(arguments.loop or newest("loop/*tt*"), arguments.out / "lock_transient.png")
    tuning_curves(arguments.osc or newest("osc/*tt*"), arguments.out / "tuning_curves.png")


if __name__ == "__main__":
    main()
