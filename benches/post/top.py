# ----------------------------------------------------------------------------
# top.py    Codes, timing and gain of the whole-channel bench
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from bench_io import BenchDataError, check_log, read_wrdata, report

CODE_BITS = 10
HALF_SCALE_LSB = 256
COLUMNS = 3 + CODE_BITS


def read_columns(path):
    """Time and the vectors en, valid, ready, code0..code9 of a wrdata file."""
    return read_wrdata(path, COLUMNS)


def rising_edges(time, signal, threshold):
    """Times at which the signal crosses the threshold upwards, interpolated."""
    above = signal > threshold
    index = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def signed_code(bits):
    value = int(sum(int(bit) << position for position, bit in enumerate(bits)))
    return value - (1 << CODE_BITS) if value >= 1 << (CODE_BITS - 1) else value


def codes_at_valid(time, vectors, threshold, settle):
    """Each code, read a settling time after the rising edge of VALID."""
    codes = []
    for edge in rising_edges(time, vectors[:, 1], threshold):
        bits = [np.interp(edge + settle, time, vectors[:, 3 + bit]) > threshold for bit in range(CODE_BITS)]
        codes.append((edge, signed_code(bits)))
    return codes


def figures(time, vectors, settle=100e-9):
    """first_code_us, gain_error_pct and zero_code_lsb from the first three codes."""
    supply = np.max(vectors[:, 0])
    if supply < 0.5:
        raise BenchDataError("EN never rises")
    threshold = supply / 2
    enable = rising_edges(time, vectors[:, 0], threshold)
    if len(enable) != 1:
        raise BenchDataError(f"EN rises {len(enable)} times, not once")
    codes = codes_at_valid(time, vectors, threshold, settle)
    if len(codes) < 3:
        raise BenchDataError(f"only {len(codes)} codes came out, three are needed")
    (first_time, plus), (_, minus), (_, zero) = codes[:3]
    return {
        "first_code_us": (first_time - enable[0]) * 1e6,
        "code_plus": plus,
        "code_minus": minus,
        "gain_error_pct": ((plus - minus) / (2 * HALF_SCALE_LSB) - 1) * 100,
        "zero_code_lsb": zero,
    }


def checked_figures(folder):
    """Figures of a run whose transient started from a DC operating point."""
    check_log(folder / "run.log")
    return figures(*read_columns(folder / "top_codes.txt"))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    return report("top.py", lambda: checked_figures(folder))


if __name__ == "__main__":
    sys.exit(main())
