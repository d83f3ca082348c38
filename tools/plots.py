# ----------------------------------------------------------------------------
# plots.py    Datasheet figures from bench run folders
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))

import drift
import top


def drift_figure(sweep_file, range_file, output, label):
    sweep = drift.read_sweep(sweep_file)
    steps = drift.read_sweep(range_file)
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=110)

    # The half span every 5 C from drift_range, the full span at the judged
    # temperatures from drift
    judged = sorted((*drift.LOCKED_C, drift.REFERENCE_C))
    for curves, fields, points, name in ((steps, drift.HALF_SPAN_MT, sorted(steps), "plus and minus 75 mT"),
                                         (sweep, drift.FULL_SPAN_MT, judged, "plus and minus 150 mT")):
        axes.plot(points, drift.errors_pct(curves, points, fields), marker="o", label=name)

    for limit in (-2, 2):
        axes.axhline(limit, color="red", linewidth=0.8)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Sensitivity change (%)")
    axes.set_title(f"Sensitivity against 27 C, {label}", fontsize=9)
    axes.set_ylim(-2.5, 2.5)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def top_figure(codes_file, output, label):
    time, vectors = top.read_columns(codes_file)
    codes = top.codes_at_valid(time, vectors, np.max(vectors[:, 0]) / 2, 100e-9)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 3.8), dpi=110, sharex=True)

    upper.plot(time * 1e6, vectors[:, 0], label="EN")
    upper.plot(time * 1e6, vectors[:, 2], label="READY")
    upper.plot(time * 1e6, vectors[:, 1], label="VALID")
    upper.set_ylabel("V")
    upper.legend(fontsize=7, loc="upper left")
    upper.set_title(f"Enable, calibration and first codes, {label}", fontsize=9)

    lower.step([edge * 1e6 for edge, _ in codes], [code for _, code in codes], where="post", marker="o")
    for expected in (-256, 0, 256):
        lower.axhline(expected, color="grey", linewidth=0.5)
    lower.set_ylabel("CODE (LSB)")
    lower.set_xlabel("Time (us)")
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description="Datasheet figures")
    parser.add_argument("--drift", type=Path, required=True, help="drift_sweep.txt of a drift run")
    parser.add_argument("--drift-range", type=Path, required=True,
                        help="drift_sweep.txt of a drift_range run")
    parser.add_argument("--top", type=Path, required=True, help="top_codes.txt of a top run")
    parser.add_argument("--label", default="tt, extracted core")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "figures")
    arguments = parser.parse_args()

    arguments.out.mkdir(parents=True, exist_ok=True)
    drift_figure(arguments.drift, arguments.drift_range, arguments.out / "drift.png", arguments.label)
    top_figure(arguments.top, arguments.out / "top_codes.png", arguments.label)
    return 0


if __name__ == "__main__":
    sys.exit(main())
