# ----------------------------------------------------------------------------
# stability.py    Closed-loop step overshoot of the bias loops
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from bench_io import BenchDataError, check_log, read_wrdata, report

STEP_FILE = "stability_steps.txt"
LOG_FILE = "run.log"

# Step times of benches/stability.sp (s)
CTAT_STEP_S = 2e-6
CORE_STEP_S = 10e-6
STOP_S = 30e-6

# A response smaller than this is no step at all (V)
SMALLEST_STEP_V = 1e-6


def read_steps(path):
    """Time, V(PC) and V(PG) from the deck's wrdata file."""
    time, vectors = read_wrdata(path, 2, min_rows=10)
    if time[0] > CTAT_STEP_S or time[-1] < STOP_S * 0.999:
        raise BenchDataError(f"{path} runs from {time[0]:g} to {time[-1]:g} s, not over both steps")
    return time, vectors[:, 0], vectors[:, 1]


def overshoot_pct(time, signal, start, stop):
    """Peak beyond the final value, in percent of the step, either sign."""
    initial = np.interp(start, time, signal)
    final = np.interp(stop, time, signal)
    step = final - initial
    if abs(step) < SMALLEST_STEP_V:
        raise BenchDataError(f"the response between {start:g} and {stop:g} s is {step:.3g} V, no step")
    window = (time > start) & (time <= stop)
    beyond = np.max(np.sign(step) * (signal[window] - final))
    return 100 * max(beyond, 0.0) / abs(step)


def figures(time, control, output):
    """overshoot_ctat_pct from V(PC), overshoot_core_pct from V(PG)."""
    return {
        "overshoot_ctat_pct": overshoot_pct(time, control, CTAT_STEP_S, CORE_STEP_S),
        "overshoot_core_pct": overshoot_pct(time, output, CORE_STEP_S, STOP_S),
    }


def compute(folder):
    check_log(folder / LOG_FILE)
    return figures(*read_steps(folder / STEP_FILE))


def main(argv):
    if len(argv) > 1:
        folder = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        print("stability.py: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    return report("stability.py", lambda: compute(folder))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
