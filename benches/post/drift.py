# ----------------------------------------------------------------------------
# drift.py    Sensitivity drift figures of the drift bench
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from bench_io import BenchDataError, check_log, report

SWEEP_FILE = "drift_sweep.txt"
LOG_FILE = "run.log"
HEADER = ["field", "celsius", "vdiff", "vbias"]

REFERENCE_C = 27.0
LOCKED_C = (-40.0, 125.0)
RANGE_C = tuple(sorted({float(celsius) for celsius in range(-40, 126, 5)} | {REFERENCE_C}))
HALF_SPAN_MT = (-75.0, -37.5, 0.0, 37.5, 75.0)
FULL_SPAN_MT = (-150.0, -75.0, 0.0, 75.0, 150.0)
MATCH_TOLERANCE = 1e-6

# A wrong bias state moves IBIAS by tens of mV, the field by a few uV
BIAS_SPREAD_V = 1e-3


def read_sweep(path):
    """Differential output by temperature and field, from the deck's echoed points."""
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path} is missing")

    sweep = {}
    bias = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if words == HEADER:
            continue
        try:
            field, celsius, vdiff, vbias = (float(word) for word in words)
        except ValueError:
            raise BenchDataError(f"{path} line {number} is garbled: {line.strip()!r}") from None
        if not all(np.isfinite((field, celsius, vdiff, vbias))):
            raise BenchDataError(f"{path} line {number} holds a value that is not a number")
        sweep.setdefault(celsius, {})[field] = vdiff
        bias.setdefault(celsius, []).append(vbias)

    if not sweep:
        raise BenchDataError(f"{path} holds no sweep")
    for celsius, values in bias.items():
        if max(values) - min(values) > BIAS_SPREAD_V:
            raise BenchDataError(f"IBIAS moved by {1e3 * (max(values) - min(values)):.3g} mV "
                                 f"between field points at {celsius:g} C, a wrong operating point")
    return sweep


def find_curve(sweep, celsius):
    for key, curve in sweep.items():
        if abs(key - celsius) < MATCH_TOLERANCE:
            return curve
    raise BenchDataError(f"no sweep at {celsius:g} C")


def slope(curve, fields):
    """Least-squares slope of the output over the given fields, in V/mT."""
    values = []
    for field in fields:
        match = [vdiff for key, vdiff in curve.items() if abs(key - field) < MATCH_TOLERANCE]
        if not match:
            raise BenchDataError(f"no point at {field:g} mT")
        values.append(match[0])
    return np.polyfit(np.array(fields), np.array(values), 1)[0]


def errors_pct(sweep, temperatures, fields):
    """S(T)/S(27 C) - 1 at each temperature, in percent, with its sign."""
    reference = slope(find_curve(sweep, REFERENCE_C), fields)
    if reference == 0:
        raise BenchDataError("sensitivity at 27 C is zero")
    return [100 * (slope(find_curve(sweep, celsius), fields) / reference - 1) for celsius in temperatures]


def worst_point(sweep, temperatures, fields):
    """Temperature and size of the worst |S(T)/S(27 C) - 1|, in C and percent."""
    errors = errors_pct(sweep, temperatures, fields)
    worst = max(range(len(errors)), key=lambda index: abs(errors[index]))
    return temperatures[worst], abs(errors[worst])


def worst_error_pct(sweep, temperatures, fields):
    """Worst |S(T)/S(27 C) - 1| over the temperatures, in percent."""
    return worst_point(sweep, temperatures, fields)[1]


def figures(sweep):
    """Figures of the drift bench: the judged ends over both spans."""
    reference = slope(find_curve(sweep, REFERENCE_C), HALF_SPAN_MT)
    return {
        "sens_27c_mv_per_mt": 1e3 * reference,
        "sens_error_pct": worst_error_pct(sweep, LOCKED_C, HALF_SPAN_MT),
        "sens_error_fullscale_pct": worst_error_pct(sweep, LOCKED_C, FULL_SPAN_MT),
    }


def range_figures(sweep):
    """Figures of the drift_range bench: the worst 5 C step over the half span."""
    reference = slope(find_curve(sweep, REFERENCE_C), HALF_SPAN_MT)
    range_celsius, range_pct = worst_point(sweep, RANGE_C, HALF_SPAN_MT)
    return {
        "sens_27c_mv_per_mt": 1e3 * reference,
        "sens_error_range_pct": range_pct,
        "sens_error_range_worst_c": range_celsius,
    }


def main(argv):
    """drift.py [--range] [SWEEP LOG], by default the files in $SIGNOFF_DIR."""
    compute = figures
    if len(argv) > 1 and argv[1] == "--range":
        compute = range_figures
        argv = argv[:1] + argv[2:]
    if len(argv) == 3:
        path, log = Path(argv[1]), Path(argv[2])
    elif len(argv) == 1 and os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        path, log = folder / SWEEP_FILE, folder / LOG_FILE
    else:
        print("drift.py: give the sweep file and the deck's log, or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    def compute_checked():
        check_log(log)
        return compute(read_sweep(path))

    return report("drift.py", compute_checked)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
