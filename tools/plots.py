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


def read_table(path, columns):
    """Rows of numbers under a header line naming the columns."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path} is missing")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or line.startswith("#") or words == columns:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SystemExit(f"{path}: garbled line {line.strip()!r}") from None
        if len(values) != len(columns):
            raise SystemExit(f"{path}: expected {len(columns)} columns in {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise SystemExit(f"{path} holds no rows")
    return np.array(rows)


def drift_figure(sweep_file, range_file, schematic_file, model_file, output, label):
    sweep = drift.read_sweep(sweep_file)
    steps = drift.read_sweep(range_file)
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)

    # The half span every 5 C from drift_range, the full span at the judged
    # temperatures from drift
    judged = sorted((*drift.LOCKED_C, drift.REFERENCE_C))
    for curves, fields, points, name in ((steps, drift.HALF_SPAN_MT, sorted(steps), "75 mT, extracted"),
                                         (sweep, drift.FULL_SPAN_MT, judged, "150 mT, extracted")):
        axes.plot(points, drift.errors_pct(curves, points, fields), marker="o", markersize=3, label=name)

    if schematic_file:
        schematic = drift.read_sweep(schematic_file)
        axes.plot(sorted(schematic), drift.errors_pct(schematic, sorted(schematic), drift.HALF_SPAN_MT),
                  linestyle="--", label="75 mT, schematic")

    table = read_table(model_file, ["celsius", "transistor", "model"])
    axes.plot(table[:, 0], 100 * (table[:, 2] - 1), marker="x", linestyle="none", color="black",
              label="75 mT, model")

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


def sndr_figure(spectrum_file, output, label, sndr_db):
    table = read_table(spectrum_file, ["frequency_hz", "power_dbfs"])
    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    axes.plot(table[1:, 0] / 1e3, table[1:, 1], linewidth=0.6)
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Power (dBFS)")
    title = f"Model spectrum, -6 dBFS sine, {label}"
    if sndr_db is not None:
        title += f", SNDR {sndr_db:.1f} dB"
    axes.set_title(title, fontsize=9)
    axes.set_ylim(-130, 5)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


def transfer_figure(transfer_file, codes_file, output, label):
    table = read_table(transfer_file, ["field_mt", "code"])
    time, vectors = top.read_columns(codes_file)
    codes = top.codes_at_valid(time, vectors, np.max(vectors[:, 0]) / 2, 100e-9)
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    axes.step(table[:, 0], table[:, 1], where="mid", linewidth=0.8, label="model")

    # The top bench's first three codes are taken at +75, -75 and 0 mT
    if len(codes) < 3:
        raise SystemExit(f"{codes_file} holds {len(codes)} codes, three are needed")
    axes.plot([75.0, -75.0, 0.0], [code for _, code in codes[:3]], "o", label="transistors, top bench")
    axes.set_xlabel("Field (mT)")
    axes.set_ylabel("CODE (LSB)")
    axes.set_title(f"Calibrated codes against field, {label}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description="Datasheet figures")
    parser.add_argument("--drift", type=Path, required=True, help="drift_sweep.txt of a drift run")
    parser.add_argument("--drift-range", type=Path, required=True,
                        help="drift_sweep.txt of a drift_range run")
    parser.add_argument("--drift-schematic", type=Path, help="drift_sweep.txt of a drift_range run on the schematic")
    parser.add_argument("--model-drift", type=Path, required=True, help="model_drift.txt of a model_drift run")
    parser.add_argument("--top", type=Path, required=True, help="top_codes.txt of a top run")
    parser.add_argument("--sndr", type=Path, required=True, help="sndr_spectrum.txt of an sndr run")
    parser.add_argument("--sndr-db", type=float, help="the run's sndr_db, for the title")
    parser.add_argument("--transfer", type=Path, required=True, help="sndr_transfer.txt of an sndr run")
    parser.add_argument("--label", default="tt, extracted core")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "figures")
    arguments = parser.parse_args()

    arguments.out.mkdir(parents=True, exist_ok=True)
    drift_figure(arguments.drift, arguments.drift_range, arguments.drift_schematic, arguments.model_drift,
                 arguments.out / "drift.png", arguments.label)
    top_figure(arguments.top, arguments.out / "top_codes.png", arguments.label)
    sndr_figure(arguments.sndr, arguments.out / "sndr_spectrum.png", arguments.label, arguments.sndr_db)
    transfer_figure(arguments.transfer, arguments.top, arguments.out / "transfer.png", arguments.label)
    return 0


if __name__ == "__main__":
    sys.exit(main())
