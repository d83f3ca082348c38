# ----------------------------------------------------------------------------
# bench_io.py    Error type and figure printing of the bench scripts
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model.spice import SimulationError as BenchDataError  # noqa: E402,F401
from model.spice import read_figures, require_dc  # noqa: E402,F401


def check_log(path):
    """The deck's log, which must exist and show no transient operating point."""
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path} is missing")
    return require_dc(path.read_text(errors="replace"), str(path))


def read_wrdata(path, vectors, min_rows=2):
    """Time and the vectors of an ngspice wrdata file, one column each."""
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchDataError(f"{path} is garbled: {error}") from None
    if table.shape[1] != 2 * vectors or table.shape[0] < min_rows:
        raise BenchDataError(f"{path} has {table.shape[1]} columns and {table.shape[0]} rows, not {2 * vectors} columns")
    if not np.all(np.isfinite(table)):
        raise BenchDataError(f"{path} holds a value that is not a number")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise BenchDataError(f"{path} has time that does not increase")
    return time, table[:, 1::2]


def report(script, compute):
    """Print the figures as 'name = value', or the error; return the exit code."""
    try:
        values = compute()
    except BenchDataError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0
